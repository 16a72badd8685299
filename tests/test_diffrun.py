# --------------------------------------------------------------------------
# test_diffrun.py   configuration B simulated on A's indices
# --------------------------------------------------------------------------

import csv
import re
import shutil

import pytest
from click.testing import CliRunner

from guardsig import cli
from guardsig.core import config as configuration
from guardsig.diff import sides as diff
from guardsig.diff.compare import DiffError
from guardsig.library import readback
from guardsig.library.arcs import read_tables
from guardsig.spice.runner import Runner
from guardsig.stages import record
from guardsig.stages.session import Session
from test_record import CELL, entry, small_config

CORNERS = ("typical", "hot_slow")
TWO_ARCS = "sky130_fd_sc_hd__lpflow_inputiso1p_1"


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


def max_capacitance(library):
    for line in library.read_text().splitlines():
        if line.strip().startswith("max_capacitance"):
            return line.split(":")[1].strip(" ;")
    raise AssertionError(f"{library} holds no max_capacitance")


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

    # settings, then B's libraries read back
    summary = (out / "summary.txt").read_text()
    assert "corner.hot_slow.temp" in summary.split("moved and held")[0]
    for corner in CORNERS:
        library = out / "lib" / f"guardsig_{corner}.lib"
        assert "guardsig diff" in library.read_text().splitlines()[0]
        count = readback.readback(library, out / "lvf" / f"guardsig_{corner}.json")
        assert count == 4 * 9 * 2
        assert re.search(rf"guardsig_{corner}\.json +{count} sigma entries read back", summary)
        tables = read_tables(library)
        compared = {(row["cell"], row["arc"]) for row in entries if row["corner"] == corner}
        assert {(cell, f"{related}->{pin}") for cell, pins in tables.items()
                for pin, arcs in pins.items() for related in arcs} == compared
        limits = {row["b_max_capacitance_pf"] for row in entries if row["corner"] == corner}
        assert limits == {max_capacitance(library)}

    # typical is unchanged, so B's library holds A's tables
    assert read_tables(out / "lib" / "guardsig_typical.lib") == \
        read_tables(build / "lib" / "guardsig_typical.lib")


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
    assert "No resolved setting differs between A and B." in result.output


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


def test_nominal_diff_writes_library_without_sigma(side_a, tmp_path):
    folder, config, grids, build = side_a
    changed = small_config(tmp_path, "hot125", text_edit=hot_125, corners=CORNERS)
    out = tmp_path / "report"
    result = run("diff", config, changed, "--build", build, "--record", grids, "--out", out,
                 "--corners", "hot_slow", "--nominal")
    assert result.exit_code == 0, result.output
    library = out / "lib" / "guardsig_hot_slow.lib"
    assert "ocv_sigma" not in library.read_text()
    assert "no sigma readback, since no Monte Carlo ran" in result.output
    assert not (out / "lib" / "guardsig_typical.lib").exists()

    # the statistics file holds no sample, so a readback cannot pass on it
    with pytest.raises(readback.ReadbackError, match="samples is 0"):
        readback.readback(library, out / "lvf" / "guardsig_hot_slow.json")


def test_library_as_side_a_lists_settings_against_base(side_a, tmp_path):
    folder, config, grids, build = side_a
    changed = tmp_path / "jobs3.toml"
    changed.write_text(f'base = "{config}"\njobs = 3\n')
    library = build / "lib" / "guardsig_typical.lib"
    result = run("diff", library, changed, "--build", build, "--out", tmp_path / "report",
                 "--nominal")
    assert result.exit_code == 0, result.output
    head = result.output.split("moved and held")[0]
    assert "The resolved settings below differ between A and B." in head
    assert [line.split() for line in head.splitlines() if line.startswith("jobs")] == \
        [["jobs", str(configuration.load(config).jobs), "3"]]


def test_library_as_side_a_without_base_lists_no_settings(side_a, tmp_path):
    folder, config, grids, build = side_a
    library = build / "lib" / "guardsig_typical.lib"
    result = run("diff", library, config, "--build", build, "--out", tmp_path / "report",
                 "--nominal")
    assert result.exit_code == 0, result.output
    assert "The settings of A are not known, so none are compared." in result.output


def test_record_missing_an_entry_fails_naming_it(side_a, tmp_path):
    folder, config, grids, build = side_a
    kept = record.read(grids)
    cut = tmp_path / "cut.toml"
    record.write(cut, kept.ngspice, [item for key, item in kept.entries.items()
                                     if key != ("hot_slow", CELL, "A->Y")], "cut by a test")
    result = run("diff", config, config, "--build", build, "--record", cut, "--out",
                 tmp_path / "report", "--nominal")
    assert result.exit_code != 0
    assert f"indices of record {cut} lack 1 arcs" in result.output
    assert f"corner hot_slow, cell {CELL}, arc A->Y" in result.output
    assert not (tmp_path / "report" / "summary.txt").exists()


# --------------------------------------------------------------------------
# Completeness of the indices of record
# --------------------------------------------------------------------------

LEFT_OUT = f"""
[[left_out]]
corner   = "typical"
cell     = "{TWO_ARCS}"
arc      = "SLEEP->X"
table    = "cell_rise"
error_ps = 1.5
run      = "direct run of a test"
"""


def two_arcs(listed=False):
    def edit(text):
        text = text.replace(CELL, TWO_ARCS).replace('"A->Y"', '"A->X"')
        return text + LEFT_OUT if listed else text
    return edit


def session_of(tmp_path, listed=False):
    config = configuration.load(small_config(tmp_path, "two", text_edit=two_arcs(listed)))
    build = tmp_path / "build"
    return Session(config, build, Runner(build, jobs=1, progress=False))


def record_of(tmp_path, *items):
    return record.Record(path=tmp_path / "grids.toml", ngspice="ngspice-test",
                         entries={item.key: item for item in items})


def test_complete_record_gives_every_arc(tmp_path):
    session = session_of(tmp_path)
    indices = record_of(tmp_path, entry(cell=TWO_ARCS, arc="A->X"),
                        entry(cell=TWO_ARCS, arc="SLEEP->X"))
    found = diff.record_indices(session, indices, "typical", [TWO_ARCS])
    assert sorted(found) == [(TWO_ARCS, "A->X"), (TWO_ARCS, "SLEEP->X")]


def test_record_lacking_one_arc_fails_naming_it(tmp_path):
    session = session_of(tmp_path)
    indices = record_of(tmp_path, entry(cell=TWO_ARCS, arc="A->X"))
    with pytest.raises(DiffError) as error:
        diff.record_indices(session, indices, "typical", [TWO_ARCS])
    message = str(error.value)
    assert f"indices of record {tmp_path / 'grids.toml'} lack 1 arcs" in message
    assert f"corner typical, cell {TWO_ARCS}, arc SLEEP->X" in message
    assert "A->X" not in message


def test_arc_listed_in_left_out_needs_no_entry(tmp_path):
    session = session_of(tmp_path, listed=True)
    indices = record_of(tmp_path, entry(cell=TWO_ARCS, arc="A->X"))
    found = diff.record_indices(session, indices, "typical", [TWO_ARCS])
    assert sorted(found) == [(TWO_ARCS, "A->X")]


@pytest.mark.parametrize("margin, compared", [(1.0, True), (1.001, False)])
def test_arc_past_its_final_bound_is_not_compared(tmp_path, margin, compared):
    session = session_of(tmp_path)
    indices = record_of(tmp_path, entry(cell=TWO_ARCS, arc="A->X"),
                        entry(cell=TWO_ARCS, arc="SLEEP->X", margin=margin))
    found = diff.record_indices(session, indices, "typical", [TWO_ARCS])
    assert ((TWO_ARCS, "SLEEP->X") in found) is compared


def test_every_arc_left_out_fails(tmp_path):
    session = session_of(tmp_path, listed=True)
    indices = record_of(tmp_path, entry(cell=TWO_ARCS, arc="A->X", margin=2.0))
    with pytest.raises(DiffError, match="leaves every arc at typical out"):
        diff.record_indices(session, indices, "typical", [TWO_ARCS])
