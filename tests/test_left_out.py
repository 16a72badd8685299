# --------------------------------------------------------------------------
# test_left_out.py   arcs left out by the final pass
# --------------------------------------------------------------------------

from pathlib import Path

import pytest
from click.testing import CliRunner

from guardsig import cli, liberty
from guardsig.characterize import Characterizer, liberty_table
from guardsig.grid import PointError

ROOT = Path(__file__).resolve().parents[1]
BASELINE = ROOT / "configs" / "baseline.toml"
LABEL = "sky130_fd_sc_hd__lpflow_isobufsrc_8/SLEEP->X"
KEY = "grid:typical:sky130_fd_sc_hd__lpflow_isobufsrc_8:SLEEP->X"


@pytest.mark.parametrize("key, sense, table", [
    ("r_d", "positive_unate", "cell_rise"),
    ("f_d", "positive_unate", "cell_fall"),
    ("r_t", "positive_unate", "rise_transition"),
    ("f_t", "positive_unate", "fall_transition"),
    ("r_d", "negative_unate", "cell_fall"),
    ("f_d", "negative_unate", "cell_rise"),
    ("r_t", "negative_unate", "fall_transition"),
    ("f_t", "negative_unate", "rise_transition"),
])
def test_liberty_table_of_each_measure(key, sense, table):
    assert liberty_table(key, sense) == table


def test_left_out_key():
    assert cli.left_out_key("typical", LABEL) == KEY


def test_pending_keys_skip_comments(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"# header\n\n{KEY}   reason words\nplan:x  more\n")
    assert cli._pending_keys(pending) == {KEY, "plan:x"}


def run_with_left_out(tmp_path, monkeypatch, pending_text):
    """characterize with the corner stubbed to leave one arc out at typical."""
    miss = PointError("r_d", 1.39, 0.078, 0.0279, 0.0263, 0.0016, 0.0577, 0.0016 * 0.99)

    def corner(self, corner, cells=None):
        return [], {}, {LABEL: ("cell_fall", miss)}

    def write_library(path, **_):
        Path(path).write_text("library (stub) { }\n")

    monkeypatch.setattr(Characterizer, "corner", corner)
    monkeypatch.setattr(liberty, "write_library", write_library)
    arguments = ["characterize", str(BASELINE), "--build", str(tmp_path / "build"),
                 "--corner", "typical", "--quiet"]
    if pending_text is not None:
        pending = tmp_path / "pending"
        pending.write_text(pending_text)
        arguments += ["--pending", str(pending)]
    return CliRunner().invoke(cli.main, arguments)


def test_left_out_arc_is_reported(tmp_path, monkeypatch):
    result = run_with_left_out(tmp_path, monkeypatch, None)
    assert result.exit_code == 0, result.output
    assert "left out, cell_fall off by 1.60 ps" in result.output
    assert KEY in result.output


def test_left_out_arc_on_pending_list_passes(tmp_path, monkeypatch):
    result = run_with_left_out(tmp_path, monkeypatch, f"{KEY}  cell_fall 1.60 ps\n")
    assert result.exit_code == 0, result.output


def test_left_out_arc_missing_from_pending_list_fails(tmp_path, monkeypatch):
    result = run_with_left_out(tmp_path, monkeypatch, "plan:latch  not built\n")
    assert result.exit_code != 0
    assert f"arcs left out but not on {tmp_path / 'pending'}: {KEY}" in result.output


def test_unreadable_pending_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(Characterizer, "corner", lambda *_: pytest.fail("ran a corner"))
    result = CliRunner().invoke(cli.main, ["characterize", str(BASELINE), "--build",
                                           str(tmp_path / "build"), "--pending",
                                           str(tmp_path / "absent"), "--quiet"])
    assert result.exit_code != 0
    assert f"pending list {tmp_path / 'absent'} cannot be read" in result.output
