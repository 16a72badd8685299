# --------------------------------------------------------------------------
# test_left_out.py   arcs left out by the final pass
# --------------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import pytest
from click.testing import CliRunner

from guardsig import cli
from guardsig.core import config as configuration
from guardsig.core.grid import PointError
from guardsig.core.names import output_tables
from guardsig.library import liberty
from guardsig.stages import characterize, nominal
from guardsig.stages.characterize import CornerOutcome
from guardsig.stages.nominal import LeftOut
from guardsig.stages.session import CharacterizeError

ROOT = Path(__file__).resolve().parents[1]
BASELINE = ROOT / "configs" / "baseline.toml"
RECORD = ROOT / "grids" / "baseline.toml"
LABEL = "sky130_fd_sc_hd__lpflow_isobufsrc_8/SLEEP->X"
STAGE = {"workers": 1, "wall_s": 0.0, "ngspice_cpu_s": 0.0, "python_cpu_s": 0.0,
         "decks_simulated": 0, "edges_simulated": 0, "retries": 0}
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
    edge, quantity = key.split("_")
    delay, transition = output_tables("rise" if edge == "r" else "fall", sense)
    assert (delay if quantity == "d" else transition) == table


def test_left_out_key():
    assert characterize.left_out_key("typical", LABEL) == KEY


def test_pending_keys_skip_comments(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"# header\n\n{KEY}   reason words\nplan:x  more\n")
    assert cli.pending_keys(pending) == {KEY, "plan:x"}


def run_with_left_out(tmp_path, monkeypatch, pending_text):
    """characterize with the corner stubbed to leave one arc out at typical."""
    miss = PointError("cell_fall", 1.39, 0.078, 0.0279, 0.0263, 0.0016, 0.0577, 0.0016 * 0.99)

    def corner(session, corner, cells=None, indices=None, **_):
        reason = "cell_fall off its interpolation by 1.60 ps"
        return CornerOutcome(cells=[], misses={}, left_out={LABEL: LeftOut("cell_fall", reason,
                                                                           miss)},
                             entries=[], stale={}, stages={"nominal": STAGE})

    def write_library(path, **_):
        # the writer makes its own folder, as liberty.write_library does
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text("library (stub) { }\n")

    monkeypatch.setattr(characterize, "run_corner", corner)
    monkeypatch.setattr(liberty, "write_library", write_library)
    arguments = ["characterize", str(BASELINE), "--build", str(tmp_path / "build"),
                 "--record", str(RECORD), "--corner", "typical", "--quiet"]
    if pending_text is not None:
        pending = tmp_path / "pending"
        pending.write_text(pending_text)
        arguments += ["--pending", str(pending)]
    return CliRunner().invoke(cli.main, arguments)


def test_left_out_arc_is_reported(tmp_path, monkeypatch):
    result = run_with_left_out(tmp_path, monkeypatch, None)
    assert result.exit_code == 0, result.output
    assert "left out, cell_fall off its interpolation by 1.60 ps" in result.output
    assert KEY in result.output


def test_left_out_arc_on_pending_list_passes(tmp_path, monkeypatch):
    result = run_with_left_out(tmp_path, monkeypatch, f"{KEY}  cell_fall 1.60 ps\n")
    assert result.exit_code == 0, result.output


def test_left_out_arc_missing_from_pending_list_fails(tmp_path, monkeypatch):
    result = run_with_left_out(tmp_path, monkeypatch, "plan:latch  not built\n")
    assert result.exit_code != 0
    assert f"arcs left out but not on {tmp_path / 'pending'}: {KEY}" in result.output


def test_unreadable_pending_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterize, "run_corner", lambda *_, **__: pytest.fail("ran a corner"))
    result = CliRunner().invoke(cli.main, ["characterize", str(BASELINE), "--build",
                                           str(tmp_path / "build"), "--record", str(RECORD),
                                           "--pending",
                                           str(tmp_path / "absent"), "--quiet"])
    assert result.exit_code != 0
    assert f"pending list {tmp_path / 'absent'} cannot be read" in result.output


# --------------------------------------------------------------------------
# Arcs listed in the configuration
# --------------------------------------------------------------------------

LISTED = """
[[left_out]]
corner   = "typical"
cell     = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
arc      = "SLEEP->X"
table    = "cell_fall"
error_ps = 2.4
run      = "signoff run of the baseline build"
"""


def listed_config(tmp_path, text=LISTED):
    path = tmp_path / "listed.toml"
    path.write_text(BASELINE.read_text() + text)
    return configuration.load(path)


def fake_job(label, margin):
    final = PointError("cell_fall", 0.3, 0.02, 0.1, 0.1 - margin * 0.0016, margin * 0.0016, 0.01,
                       0.0016)
    return SimpleNamespace(label=label, final=final, sense="negative_unate")


def test_listed_arc_is_left_out_with_its_run(tmp_path):
    bench = SimpleNamespace(config=listed_config(tmp_path))
    jobs = [fake_job(LABEL, 0.5), fake_job("sky130_fd_sc_hd__lpflow_isobufsrc_8/A->X", 0.5)]
    typical = bench.config.corner("typical")
    left_out = nominal.left_out_of(bench, jobs, typical)
    assert list(left_out) == [LABEL]
    assert left_out[LABEL].reason == ("cell_fall 2.40 ps beyond the bound in signoff's direct "
                                      "run (signoff run of the baseline build)")
    assert nominal.left_out_of(bench, jobs, bench.config.corner("hot_slow")) == {}


def test_final_pass_miss_and_listed_arc_are_both_left_out(tmp_path):
    bench = SimpleNamespace(config=listed_config(tmp_path))
    other = "sky130_fd_sc_hd__lpflow_isobufsrc_8/A->X"
    jobs = [fake_job(LABEL, 0.5), fake_job(other, 1.01)]
    left_out = nominal.left_out_of(bench, jobs, bench.config.corner("typical"))
    assert sorted(left_out) == sorted([LABEL, other])
    assert "off its interpolation" in left_out[other].reason


def test_listed_arc_that_does_not_exist_fails(tmp_path):
    bench = SimpleNamespace(config=listed_config(tmp_path))
    with pytest.raises(CharacterizeError, match="left_out names .*SLEEP->X at typical"):
        nominal.left_out_of(bench, [fake_job("other/A->X", 0.5)],
                                  bench.config.corner("typical"))


@pytest.mark.parametrize("old, new, message", [
    ('corner   = "typical"', 'corner   = "warm"', "left_out[0].corner names no corner"),
    ('table    = "cell_fall"', 'table    = "cell_fell"', "left_out[0].table must be one of"),
    ('error_ps = 2.4', 'error_ps = 0.0', "left_out[0] needs a positive error_ps"),
    ('run      = "signoff run of the baseline build"', 'run      = " "',
     "left_out[0] needs a positive error_ps and the run"),
    ('arc      = "SLEEP->X"', 'arc      = "SLEEP"', "left_out[0].arc must read RELATED->OUTPUT"),
    ('run      = "signoff run of the baseline build"\n', '', "missing key left_out[0].run"),
])
def test_bad_listed_arc_fails(tmp_path, old, new, message):
    with pytest.raises(configuration.ConfigError, match=re.escape(message)):
        listed_config(tmp_path, LISTED.replace(old, new))


def test_arc_listed_twice_fails(tmp_path):
    with pytest.raises(configuration.ConfigError, match="twice"):
        listed_config(tmp_path, LISTED + LISTED)
