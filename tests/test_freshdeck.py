# --------------------------------------------------------------------------
# test_freshdeck.py   written tables against single-point fresh decks
# --------------------------------------------------------------------------

import dataclasses
import math
import sys
from pathlib import Path

import pytest
from click.testing import CliRunner

from guardsig.checks.freshdeck import (Row, allowed_error, centre, check, command,
                                       compare, fresh_folder, plan_corner, plan_rows, worst)
from guardsig.core import config
from guardsig.core.names import TABLES
from guardsig.library import figuresfile
from guardsig.library.arcs import WrittenLibraryError, left_out_notes, read_arcs
from guardsig.spice.runner import Runner
from guardsig.stages.session import Session, config_hash

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fakes import fresh_version, install_ngspice  # noqa: E402,F401

ROOT      = Path(__file__).resolve().parents[1]
CI_PATH   = ROOT / "configs" / "ci.toml"
CI        = config.load(CI_PATH)
COLD_FAST = CI.corner("cold_fast")
LIBRARY   = ROOT / "lib" / "guardsig_cold_fast.lib"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
SLEEP_ARC = "SLEEP->X"
NS        = 1e-9

# ngspice that prints its version and fails every deck
FAILING_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then
    printf '******\\n** ngspice-45 : Circuit level simulation program\\n******\\n'
    exit 0
fi
echo "$PWD" >> "$FAILING_NGSPICE_CALLS"
exit 1
"""


def values(cell_rise=0.1, cell_fall=0.2, rise_transition=0.05, fall_transition=0.04):
    return {"cell_rise": cell_rise, "cell_fall": cell_fall, "rise_transition": rise_transition,
            "fall_transition": fall_transition}


def row_of(rows, table):
    return next(row for row in rows if row.table == table)


def timing_group(text, cell, related_pin):
    """Start and end of the timing group of a cell from related_pin."""
    cell_start = text.index(f'cell ("{cell}")')
    related = text.index(f'related_pin : "{related_pin}";', cell_start)
    start = text.rindex("timing () {", cell_start, related)
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return start, position + 1
    raise AssertionError(f"timing group of {cell} from {related_pin} is not closed")


def edited(tmp_path, old, new, count=1):
    text = LIBRARY.read_text()
    assert text.count(old) == count
    path = tmp_path / LIBRARY.name
    path.write_text(text.replace(old, new))
    return path


def without_sleep_arc(tmp_path, note=None):
    text = LIBRARY.read_text()
    start, end = timing_group(text, ISOLATION, "SLEEP")
    text = text[:start] + text[end:]
    if note is not None:
        pin = text.index('pin ("X") {', text.index(f'cell ("{ISOLATION}")'))
        pin = text.index("\n", pin) + 1
        text = text[:pin] + f"      /* arc from SLEEP left out: {note} */\n" + text[pin:]
    path = tmp_path / LIBRARY.name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    build = tmp_path_factory.mktemp("plan")
    return Session(CI, build, Runner(build, jobs=1, progress=False))


# --------------------------------------------------------------------------
# Bound
# --------------------------------------------------------------------------

# 0.1 % of 1 ns is 1 ps, past the 0.1 ps floor
@pytest.mark.parametrize("offset_ps, verdict", [(0.999, "PASS"), (1.001, "FAIL"),
                                                (-0.999, "PASS"), (-1.001, "FAIL")])
def test_bound_on_the_relative_side(offset_ps, verdict):
    fresh = values(cell_rise=1.0 + offset_ps * 1e-3)
    rows = compare("cold_fast", ISOLATION, SLEEP_ARC, 0.466527, 0.0034, values(cell_rise=1.0),
                   fresh, NS)
    row = row_of(rows, "cell_rise")
    assert row.verdict == verdict
    assert row.allowed == pytest.approx(1e-3, rel=1e-12)
    assert [row.verdict for row in rows if row.table != "cell_rise"] == ["PASS"] * 3


# 0.1 % of 0.05 ns is 0.05 ps, under the 0.1 ps floor
@pytest.mark.parametrize("offset_ps, verdict", [(0.099, "PASS"), (0.101, "FAIL"),
                                                (-0.099, "PASS"), (-0.101, "FAIL")])
def test_bound_on_the_absolute_side(offset_ps, verdict):
    fresh = values(fall_transition=0.05 + offset_ps * 1e-3)
    rows = compare("cold_fast", ISOLATION, SLEEP_ARC, 0.466527, 0.0034,
                   values(fall_transition=0.05), fresh, NS)
    row = row_of(rows, "fall_transition")
    assert row.verdict == verdict
    assert row.allowed == pytest.approx(1e-4, rel=1e-12)


def test_bound_follows_the_time_unit_and_the_sign():
    assert allowed_error(0.05, NS) == pytest.approx(1e-4, rel=1e-12)
    assert allowed_error(50.0, 1e-12) == pytest.approx(0.1, rel=1e-12)
    # a delay past its zero crossing is negative, and its bound is taken on the magnitude
    assert allowed_error(-1.0, NS) == pytest.approx(1e-3, rel=1e-12)
    assert allowed_error(0.0, NS) == pytest.approx(1e-4, rel=1e-12)


@pytest.mark.parametrize("written, fresh", [
    (values(cell_fall=math.nan), values()),
    (values(), values(cell_fall=math.nan)),
    (values(), values(cell_fall=None)),
    (values(), {name: value for name, value in values().items() if name != "cell_fall"}),
    (values(cell_fall="0.2"), values()),
])
def test_value_that_is_not_a_number_is_an_error(written, fresh):
    rows = compare("cold_fast", ISOLATION, SLEEP_ARC, 0.466527, 0.0034, written, fresh, NS)
    row = row_of(rows, "cell_fall")
    assert row.verdict == "ERROR"
    assert row.error is None and "not a number" in row.note


def test_worst_row_in_both_orders():
    small = Row("cold_fast", ISOLATION, "A->X", "cell_rise", 0.4, 0.003, 1.0, 1.0015,
                0.0015, 1e-3, "FAIL")
    large = Row("cold_fast", ISOLATION, SLEEP_ARC, "rise_transition", 0.4, 0.003, 0.04, 0.0403,
                3e-4, 1e-4, "FAIL")
    unchecked = Row("cold_fast", ISOLATION, "A->X", "cell_fall", 0.4, 0.003, 0.2,
                    note="deck failed")
    assert worst([small, large, unchecked]) is large
    assert worst([unchecked, large, small]) is large
    assert worst([unchecked]) is None


def test_point_is_the_centre_of_the_index():
    arcs = read_arcs(LIBRARY).arcs
    arc = arcs[(ISOLATION, SLEEP_ARC)]
    assert (len(arc.index_1), len(arc.index_2)) == (12, 15)
    assert centre(arc) == (arc.index_1[6], arc.index_2[7]) == (0.466527, 0.003394443)
    assert arc.values_at(*centre(arc))["cell_rise"] == 0.07513564


# --------------------------------------------------------------------------
# Written library
# --------------------------------------------------------------------------

def test_committed_library_reads():
    library = read_arcs(LIBRARY)
    assert library.corner == "cold_fast"
    assert library.time_scale == pytest.approx(1e-9, rel=1e-12)
    assert library.left_out == {}
    assert len(library.cells) == 5
    # the latch's setup, hold and pulse width groups are no delay arc
    assert sorted(arc for cell, arc in library.arcs if "inputisolatch" in cell) == \
        ["D->Q", "SLEEP_B->Q"]
    assert len(library.arcs) == 8


def test_missing_library_fails(tmp_path):
    with pytest.raises(WrittenLibraryError, match="cannot read library"):
        read_arcs(tmp_path / "guardsig_cold_fast.lib")


def test_unparsed_library_fails(tmp_path):
    path = tmp_path / LIBRARY.name
    text = LIBRARY.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(WrittenLibraryError, match="cannot parse library"):
        read_arcs(path)


def test_row_cut_short_fails(tmp_path):
    path = edited(tmp_path, ', 1.045168"', '"')
    with pytest.raises(WrittenLibraryError) as error:
        read_arcs(path)
    assert f"cell {ISOLATION} pin X arc from A cell_rise" in str(error.value)
    assert "table row has 14 values for 15 loads" in str(error.value)


def test_nan_value_fails(tmp_path):
    path = edited(tmp_path, "0.07513564,", "nan,")
    with pytest.raises(WrittenLibraryError) as error:
        read_arcs(path)
    assert f"cell {ISOLATION} arc SLEEP->X cell_rise holds a value that is not a finite " \
        f"number" in str(error.value)


def test_missing_table_fails(tmp_path):
    text = LIBRARY.read_text()
    start, end = timing_group(text, ISOLATION, "SLEEP")
    group = text[start:end].replace("fall_transition (", "fall_transitoin (")
    path = tmp_path / LIBRARY.name
    path.write_text(text[:start] + group + text[end:])
    with pytest.raises(WrittenLibraryError, match=f"cell {ISOLATION} arc SLEEP->X lacks "
                                             f"fall_transition"):
        read_arcs(path)


def test_missing_index_fails(tmp_path):
    text = LIBRARY.read_text()
    start = text.index("index_2 (", text.index(f'cell ("{ISOLATION}")'))
    end = text.index(");", start) + 2
    path = tmp_path / LIBRARY.name
    path.write_text(text[:start] + text[end:])
    with pytest.raises(WrittenLibraryError, match="expected one index_2, found 0"):
        read_arcs(path)


def test_left_out_note_is_read():
    text = ('  cell ("one") {\n    pin ("A") {\n    }\n    pin ("X") {\n'
            '      /* arc from A left out: cell_fall 1.61 ps off its interpolation */\n'
            '    }\n  }\n  cell ("two") {\n    pin ("Y") {\n    }\n  }\n')
    assert left_out_notes(text) == {("one", "A->X"): "cell_fall 1.61 ps off its interpolation"}


# --------------------------------------------------------------------------
# Arcs against jobs
# --------------------------------------------------------------------------

def test_arc_missing_from_the_library_fails(tmp_path, session):
    library = read_arcs(without_sleep_arc(tmp_path))
    plans, rows, problems = plan_corner(session, COLD_FAST, library, [ISOLATION])
    assert [plan.job.arc for plan in plans] == ["A->X"]
    assert rows == []
    assert problems == [f"corner cold_fast: library {library.path} lacks arc SLEEP->X of cell "
                        f"{ISOLATION}"]


def test_left_out_arc_is_listed_and_not_checked(tmp_path, session):
    library = read_arcs(without_sleep_arc(tmp_path, "cell_rise 1.61 ps off its interpolation"))
    plans, rows, problems = plan_corner(session, COLD_FAST, library, [ISOLATION])
    assert problems == []
    assert [plan.job.arc for plan in plans] == ["A->X"]
    assert [(row.arc, row.verdict) for row in rows] == [(SLEEP_ARC, "LEFT OUT")]
    assert "not checked (cell_rise 1.61 ps off its interpolation)" in rows[0].note


def test_arc_without_a_job_fails(tmp_path, session):
    text = LIBRARY.read_text()
    start, end = timing_group(text, ISOLATION, "SLEEP")
    group = text[start:end].replace('related_pin : "SLEEP";', 'related_pin : "VPWR";')
    path = tmp_path / LIBRARY.name
    path.write_text(text[:start] + group + text[end:])
    _, _, problems = plan_corner(session, COLD_FAST, read_arcs(path), [ISOLATION])
    assert f"corner cold_fast: library {path} holds arc VPWR->X of cell {ISOLATION}, which " \
        f"the kit's cell does not define" in problems
    assert f"corner cold_fast: library {path} lacks arc SLEEP->X of cell {ISOLATION}" \
        in problems


def test_library_of_another_corner_fails(session):
    path = ROOT / "lib" / "guardsig_typical.lib"
    plans, _, problems = plan_corner(session, COLD_FAST, read_arcs(path), [ISOLATION])
    assert plans == []
    assert problems == [f"corner cold_fast: library {path} is written for corner typical"]


def test_missed_window_is_an_error(session):
    plans, _, _ = plan_corner(session, COLD_FAST, read_arcs(LIBRARY), [ISOLATION])
    plan = next(plan for plan in plans if plan.job.arc == SLEEP_ARC)
    measured = {name: None for name in plan.deck.expected}
    rows = plan_rows(session, plan, measured)
    assert [(row.table, row.verdict) for row in rows] == [(table, "ERROR") for table in TABLES]
    assert rows[0].written == 0.07513564
    assert f"deck {plan.deck.name}: windows p0_f, p0_r missed their edge" in rows[0].note


def test_failed_deck_is_an_error(tmp_path, monkeypatch):
    calls = install_ngspice(tmp_path, monkeypatch, FAILING_NGSPICE, "FAILING_NGSPICE_CALLS")
    build = fresh_folder(tmp_path / "build")
    result = check(CI, [COLD_FAST], {"cold_fast": LIBRARY}, [ISOLATION],
                   Runner(build, jobs=1, progress=False), build)
    assert len(calls.read_text().splitlines()) == result.decks == 2
    assert result.problems == []
    assert {row.verdict for row in result.rows} == {"ERROR"}
    assert len(result.rows) == 8
    failed = row_of([row for row in result.rows if row.arc == SLEEP_ARC], "cell_rise")
    assert f"deck cold_fast/{ISOLATION}/SLEEP->X/fresh: ngspice exited 1" in failed.note


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def invoke(build, *arguments):
    return CliRunner().invoke(command, [str(CI_PATH), "--build", str(build), "--corner",
                                        "cold_fast", "--cell", ISOLATION, "--jobs", "2",
                                        "--quiet", *arguments])


def test_fresh_folder_is_emptied(tmp_path):
    stale = tmp_path / "build" / "fresh" / "cache" / "ab" / "entry.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    folder = fresh_folder(tmp_path / "build")
    assert folder == tmp_path / "build" / "fresh"
    assert list(folder.iterdir()) == []


def test_command_names_a_missing_library(tmp_path):
    result = invoke(tmp_path / "build", "--lib", str(tmp_path / "none"))
    assert result.exit_code != 0
    assert f"corner cold_fast: {tmp_path / 'none'}/guardsig_cold_fast.lib: cannot read " \
        f"library (No such file or directory)" in result.output


def test_command_refuses_a_corner_of_another_configuration(tmp_path):
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / LIBRARY.name).write_text(LIBRARY.read_text())
    figuresfile.record_corner(build, "cold_fast", "0123456789abcdef",
                              {"library": str(build / "lib" / LIBRARY.name)})
    result = invoke(build)
    assert result.exit_code != 0
    assert "corner cold_fast was written under configuration hash 0123456789abcdef" \
        in result.output
    assert not (build / "fresh").exists()


def given_library(tmp_path, banner_hash):
    """The committed cold_fast library in a folder of its own, its banner hash replaced."""
    folder = tmp_path / "given"
    folder.mkdir()
    text = (ROOT / "lib" / "guardsig_cold_fast.lib").read_text()
    written = figuresfile.library_hash(ROOT / "lib" / "guardsig_cold_fast.lib")
    replaced = text.replace(f"/* configuration {written} */",
                            "" if banner_hash is None else f"/* configuration {banner_hash} */", 1)
    (folder / "guardsig_cold_fast.lib").write_text(replaced)
    return folder


def test_command_refuses_a_given_library_of_another_configuration(tmp_path):
    expected = config_hash(CI)
    other = expected[:-1] + ("0" if expected[-1] != "0" else "1")
    folder = given_library(tmp_path, other)
    result = invoke(tmp_path / "build", "--lib", str(folder))
    assert result.exit_code != 0
    assert f"library {folder / 'guardsig_cold_fast.lib'} carries configuration hash {other}, " \
        f"not {expected} of {CI_PATH}" in result.output
    assert not (tmp_path / "build" / "fresh").exists()


def test_command_refuses_a_given_library_without_its_hash(tmp_path):
    folder = given_library(tmp_path, None)
    result = invoke(tmp_path / "build", "--lib", str(folder))
    assert result.exit_code != 0
    assert "holds 0 configuration lines in its banner" in result.output


def test_command_refuses_a_corner_never_written(tmp_path):
    result = invoke(tmp_path / "build")
    assert result.exit_code != 0
    assert "has no corner cold_fast" in result.output


def test_command_refuses_a_garbled_figures_file(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    (build / "characterize.json").write_text('{"corners": {"cold_fast": ')
    result = invoke(build)
    assert result.exit_code != 0
    assert "is not JSON" in result.output and "characterize.json" in result.output


# --------------------------------------------------------------------------
# Simulation
# --------------------------------------------------------------------------

def test_committed_library_is_reproduced(tmp_path):
    result = invoke(tmp_path / "build", "--lib", str(ROOT / "lib"))
    assert result.exit_code == 0, result.output
    assert "simulated 2 decks, 0 from the cache" in result.output
    lines = [line for line in result.output.splitlines() if line.startswith("cold_fast ")]
    assert len(lines) == 8
    assert all(" PASS" in line for line in lines)


def test_mode_without_hsa_fails_on_sleep_to_x(tmp_path):
    changed = dataclasses.replace(CI, simulator=dataclasses.replace(CI.simulator,
                                                                    behavior="none"))
    build = fresh_folder(tmp_path / "build")
    result = check(changed, [COLD_FAST], {"cold_fast": LIBRARY}, [ISOLATION],
                   Runner(build, jobs=2, progress=False), build)
    assert result.problems == []
    failed = [row for row in result.rows if row.verdict == "FAIL"]
    assert any(row.arc == SLEEP_ARC for row in failed)
    assert {row.verdict for row in result.rows} <= {"PASS", "FAIL"}
