# --------------------------------------------------------------------------
# test_difflatch.py   the latch's constraint groups in B's diff library
# --------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.core.names import SIGMA_TABLES, SIGMA_TYPES, TABLES, printed
from guardsig.diff import libraries_b as difflib, sides as diff
from guardsig.kit import conventions as kit
from guardsig.kit.structure import read_cells
from guardsig.library import liberty, readback
from guardsig.library.arcs import read_tables
from guardsig.library.results import (CellResult, ConstraintArc, ConstraintTable, LeakageState,
                                      PinResult, Table, TimingArc)
from guardsig.spice.runner import Runner
from guardsig.stages.latch import batches, searches as latch, tables as latch_tables
from guardsig.stages.latch.searches import Entry
from guardsig.stages.session import CharacterizeError, Session

ROOT     = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
LATCH    = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CORNER   = "typical"

SLEWS    = [0.01, 0.1, 0.5]
LOADS    = [0.0005, 0.005, 0.02]
FASTEST  = (min(latch.CONSTRAINT_SLEWS_NS),)
SAMPLES  = 3
JOBS     = 2

# A's delay, sigma and constraint values (ns)
A_DELAY      = 0.2
A_SIGMA      = 0.003
A_CONSTRAINT = 0.9

GROUPS = {("D", "SLEEP_B"): {f"{timing_type}.{kind}"
                             for timing_type in ("setup_falling", "hold_falling")
                             for kind in ("rise_constraint", "fall_constraint")},
          ("SLEEP_B", "SLEEP_B"): {"min_pulse_width.rise_constraint"}}

# Both latch arcs, each table early and late, on the 3 by 3 sigma grid
SIGMA_ENTRIES = 2 * len(TABLES) * len(SIGMA_TYPES) * 9


# --------------------------------------------------------------------------
# Side A
# --------------------------------------------------------------------------

def side_a_cell(structure) -> CellResult:
    """The latch with flat made-up tables on a 3 by 3 index, sigma on every
    arc so that B samples the cell."""
    def table(value):
        return Table(list(SLEWS), list(LOADS), [[value] * len(LOADS) for _ in SLEWS])

    slews = list(FASTEST)
    pins = []
    for pin in structure.pins.values():
        if pin.direction == "output":
            arcs = [TimingArc(arc.related_pin, arc.timing_sense, arc.timing_type,
                              *(table(A_DELAY) for _ in TABLES),
                              sigma={(SIGMA_TABLES[name], side): table(A_SIGMA)
                                     for name in TABLES for side in SIGMA_TYPES})
                    for arc in pin.timing]
            pins.append(PinResult(pin.name, "output", max_capacitance=0.1, timing=arcs))
            continue
        constraints = []
        for arc in pin.timing:
            if arc.timing_type == "min_pulse_width":
                pulse = ConstraintTable(slews, [], [[A_CONSTRAINT] * len(slews)])
                constraints.append(ConstraintArc(arc.related_pin, arc.timing_type, pulse,
                                                 related_output_pin=arc.related_output_pin))
            else:
                square = ConstraintTable(slews, slews, [[A_CONSTRAINT] * len(slews)
                                                        for _ in slews])
                constraints.append(ConstraintArc(arc.related_pin, arc.timing_type, square,
                                                 square))
        pins.append(PinResult(pin.name, "input", rise_capacitance=0.002, fall_capacitance=0.002,
                              constraints=constraints))
    leakage = [LeakageState(when, 0.004) for when in structure.leakage_when]
    return CellResult(LATCH, 13.5, pins, leakage)


def side_a_library(folder: Path) -> Path:
    structures = read_cells(BASELINE.kit.liberty, [LATCH])
    return liberty.write_library(folder / f"guardsig_{CORNER}.lib",
                                 library_name=f"guardsig_{CORNER}",
                                 header=kit.read_header(BASELINE.kit.liberty),
                                 corner=BASELINE.corner(CORNER),
                                 cells=[side_a_cell(structures[LATCH])], structures=structures,
                                 range_flags=[], config_hash="0" * 16, command="test")


# B takes 3 samples where a configuration file allows no fewer than 50, so
# the diff runs through diff.run and not the command. The readback needs two.
def config_b() -> config.Config:
    return dataclasses.replace(
        BASELINE, cells=(LATCH,), corners=(BASELINE.corner(CORNER),),
        montecarlo=dataclasses.replace(BASELINE.montecarlo, samples=SAMPLES))


# --------------------------------------------------------------------------
# Diff run
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """B's diff against A's library at typical, the searches and checks recorded."""
    folder = tmp_path_factory.mktemp("difflatch")
    side_a = side_a_library(folder / "a")
    b = config_b()
    build = folder / "build"
    searches, checks = [], []
    search, check = latch.search, batches.check

    def searched(session, context, corner, subset, entries, **options):
        found = search(session, context, corner, subset, entries, **options)
        searches.append((session.config, corner, context.cell, found))
        return found

    def checked(session, context, corner, subset, found, **options):
        checks.append((session.config, corner, context.cell, dict(found)))
        return check(session, context, corner, subset, found, **options)

    # The searches run at the fastest slew only, 6 searches and 5 checks in
    # place of 42 and 39, and the diff took 32 s of ngspice CPU against 159 s
    # with every slew. The decks of those entries are the product's own, as the
    # pulse deck takes its fast edge from the fastest slew, which stays.
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(latch, "CONSTRAINT_SLEWS_NS", FASTEST)
        patch.setattr(latch, "search", searched)
        patch.setattr(batches, "check", checked)
        result = diff.run(side_a, Session(b, build, Runner(build, jobs=JOBS, progress=False)),
                          folder / "no_record.toml", (LATCH,), (CORNER,), False,
                          out=folder / "report", command="guardsig diff (test)")
    return side_a, b, result, searches, checks


def kit_entries() -> list[Entry]:
    return [entry for kind, edge in latch_tables.TABLES
            for entry in latch_tables.table_entries(latch_tables.starting(kind, edge))]


def constraint_tables(library: Path) -> dict:
    tables = read_tables(library)[LATCH]
    return {(pin, related): tables.get(pin, {}).get(related, {}) for pin, related in GROUPS}


# --------------------------------------------------------------------------
# B's library
# --------------------------------------------------------------------------

def test_constraint_groups_written_with_values(run):
    _, _, result, _, _ = run
    (written,) = result.libraries
    assert written.corner == CORNER
    tables = constraint_tables(written.library)
    for where, names in GROUPS.items():
        assert set(tables[where]) == names, where
        for name in names:
            table = tables[where][name]
            assert table.index_1 == list(FASTEST), (where, name)
            assert table.index_2 == ([] if name.startswith("min_pulse") else list(FASTEST))
            assert len(table.values) == 1 and len(table.values[0]) == 1, (where, name)
            assert math.isfinite(table.values[0][0]), (where, name)


def test_constraints_are_those_of_b_searches(run):
    side_a, b, result, searches, checks = run

    # one search and one check of the latch, both on B's session at B's corner
    assert [(found_config, corner, cell) for found_config, corner, cell, _ in searches] == \
        [(b, b.corner(CORNER), LATCH)]
    (_, _, _, found), = searches
    assert {entry.tag for entry in found} == {entry.tag for entry in kit_entries()
                                             if entry.related_ns in FASTEST
                                             and entry.constrained_ns in (None, *FASTEST)}
    slew = FASTEST[0]
    pulses = [Entry("pulse", edge, slew, None) for edge in latch.EDGES]
    widest = max(pulses, key=lambda entry: found[entry].value_ns)
    (check_config, check_corner, _, checked), = checks
    assert (check_config, check_corner) == (b, b.corner(CORNER))
    assert checked == {entry: value for entry, value in found.items()
                       if entry.kind != "pulse" or entry == widest}

    # setup and hold from their own entries, the pulse the wider of its two
    tables = constraint_tables(result.libraries[0].library)
    for timing_type, kind in (("setup_falling", "setup"), ("hold_falling", "hold")):
        for edge in latch.EDGES:
            value = found[Entry(kind, edge, slew, slew)].value_ns
            written = tables["D", "SLEEP_B"][f"{timing_type}.{edge}_constraint"].values[0][0]
            assert written == float(printed(value)), (timing_type, edge)
    pulse = tables["SLEEP_B", "SLEEP_B"]["min_pulse_width.rise_constraint"].values[0][0]
    assert pulse == float(printed(found[widest].value_ns))

    # none of A's made-up constraints reached B's library
    assert all(table.values == [[A_CONSTRAINT]] for groups in constraint_tables(side_a).values()
               for table in groups.values())
    assert all(table.values[0][0] != A_CONSTRAINT for groups in tables.values()
               for table in groups.values())


def test_b_library_reads_back(run):
    _, _, result, _, _ = run
    (written,) = result.libraries
    assert written.read_back == SIGMA_ENTRIES
    assert readback.readback(written.library, written.statistics) == SIGMA_ENTRIES
    assert "ocv_sigma_cell_rise" in written.library.read_text()


# --------------------------------------------------------------------------
# Refused search printouts
# --------------------------------------------------------------------------

class CannedRunner:
    """Hands every deck the same printed values."""

    def __init__(self, values: dict):
        self.values = values

    def run(self, decks, label="", keep_failures=False):
        return [dict(self.values) for _ in decks]


SEARCH_VALUES = {"reference": 2.5e-10, "pass_high": 1.0, "pass_low": 0.0,
                 "low": -0.196289e-9, "high": -0.1953125e-9}


@pytest.mark.parametrize("changes, dropped, message", [
    ({"pass_high": 0.5}, None, "pass_high is 0.5, not a verdict of 0 or 1"),
    ({}, "high", "high is None, not a finite number"),
])
def test_garbled_or_missing_search_value_fails(tmp_path, changes, dropped, message):
    values = {name: value for name, value in {**SEARCH_VALUES, **changes}.items()
              if name != dropped}
    b = config_b()
    session = Session(b, tmp_path / "build", CannedRunner(values))
    corner = b.corner(CORNER)
    jobs = session.arc_jobs(session.cell_context(LATCH, corner), corner)
    out = tmp_path / "report"
    count = len(kit_entries())
    with pytest.raises(CharacterizeError) as error:
        difflib.write(session, corner, jobs, {}, {}, 0, out, "test")
    text = str(error.value)
    assert f"{count} of {count} constraint searches failed" in text
    assert f"{LATCH} {CORNER} setup_falling D rise, related 0.01 ns, constrained 0.01 ns: " \
        f"{message}" in text
    assert not (out / "lib" / f"guardsig_{CORNER}.lib").exists()
