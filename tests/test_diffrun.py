# --------------------------------------------------------------------------
# test_diffrun.py   configuration B simulated on A's indices
# --------------------------------------------------------------------------

import csv
import shutil

import pytest
from click.testing import CliRunner

from guardsig import cli
from guardsig.runner import Runner
from test_record import CELL, small_config

CORNERS = ("typical", "hot_slow")


def run(*arguments):
    return CliRunner().invoke(cli.main, [*map(str, arguments), "--jobs", "2", "--quiet"])


@pytest.fixture(scope="module")
def side_a(tmp_path_factory):
    """The small configuration at typical and hot_slow, characterised."""
    folder = tmp_path_factory.mktemp("diff")
    config = small_config(folder, "small", corners=CORNERS)
    grids = folder / "grids" / "small.toml"
    build = folder / "build"
    for command in (["grid", config, "--build", build, "--record", grids],
                    ["characterize", config, "--build", build, "--record", grids]):
        result = run(*command)
        assert result.exit_code == 0, result.output
    return folder, config, grids, build


def hot_125(text):
    return text.replace("temp     = 150", "temp     = 125")


def rows(folder):
    with open(folder / "entries.csv", newline="") as stream:
        return list(csv.DictReader(stream))


def test_single_corner_change(side_a, tmp_path, monkeypatch):
    folder, config, grids, build = side_a
    changed = small_config(tmp_path, "hot125", text_edit=hot_125, corners=CORNERS)
    simulated = []
    original = Runner.simulate

    def spy(self, deck):
        simulated.append(deck.name)
        return original(self, deck)

    monkeypatch.setattr(Runner, "simulate", spy)
    out = tmp_path / "report"
    result = run("diff", config, changed, "--build", build, "--record", grids, "--out", out)
    assert result.exit_code == 0, result.output

    # typical decks are identical in both, so nothing of typical ran again
    assert simulated and all(name.startswith("hot_slow/") for name in simulated)
    entries = rows(out)
    typical = [row for row in entries if row["corner"] == "typical"]
    hot = [row for row in entries if row["corner"] == "hot_slow"]
    assert typical and all(row["a_ns"] == row["b_ns"] for row in typical)
    assert all(row["verdict"] == "held" for row in typical)
    assert any(row["verdict"] == "moved" for row in hot)
    assert any(row["quantity"].startswith("ocv_sigma") for row in typical)


def test_check_fails_naming_the_arc(side_a, tmp_path):
    folder, config, grids, build = side_a
    changed = small_config(tmp_path, "hot125", text_edit=hot_125, corners=CORNERS)
    result = run("diff", config, changed, "--build", build, "--record", grids, "--out",
                 tmp_path / "report", "--corners", "hot_slow", "--nominal", "--check")
    assert result.exit_code != 0
    assert "entries moved (--check)" in result.output
    assert f"A->Y" in result.output


def test_unchanged_configuration_holds_everything(side_a, tmp_path):
    folder, config, grids, build = side_a
    same = tmp_path / "same.toml"
    shutil.copy(config, same)
    result = run("diff", config, same, "--build", build, "--record", grids, "--out",
                 tmp_path / "report", "--check")
    assert result.exit_code == 0, result.output
    assert all(row["a_ns"] == row["b_ns"] for row in rows(tmp_path / "report"))


def test_library_as_side_a(side_a, tmp_path):
    folder, config, grids, build = side_a
    library = build / "lib" / "guardsig_typical.lib"
    result = run("diff", library, config, "--build", build, "--out", tmp_path / "report",
                 "--nominal", "--check")
    assert result.exit_code == 0, result.output
    assert {row["corner"] for row in rows(tmp_path / "report")} == {"typical"}


def test_library_for_a_corner_b_lacks(side_a, tmp_path):
    folder, config, grids, build = side_a
    only_typical = small_config(tmp_path, "typical_only")
    library = build / "lib" / "guardsig_hot_slow.lib"
    result = run("diff", library, only_typical, "--build", build, "--out", tmp_path / "report")
    assert result.exit_code != 0
    assert "corner hot_slow" in result.output and "is not defined by" in result.output
    assert not (tmp_path / "report" / "summary.txt").exists()


def test_unreadable_library_fails_naming_it(side_a, tmp_path):
    _, config, _, build = side_a
    library = tmp_path / "guardsig_typical.lib"
    library.write_text('library ("guardsig_typical") {\n  cell ("x") {\n')
    result = run("diff", library, config, "--build", build, "--out", tmp_path / "report")
    assert result.exit_code != 0
    assert f"library {library} cannot be read" in result.output


def test_different_cell_lists_fail(side_a, tmp_path):
    folder, config, grids, build = side_a
    other = tmp_path / "other.toml"
    other.write_text(config.read_text().replace(
        f'names = ["{CELL}"]', f'names = ["{CELL}", "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"]'))
    result = run("diff", config, other, "--build", build, "--record", grids, "--out",
                 tmp_path / "report")
    assert result.exit_code != 0
    assert "characterise different cells" in result.output
