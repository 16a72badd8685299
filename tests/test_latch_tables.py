# --------------------------------------------------------------------------
# test_latch_tables.py   seeded latch brackets and constraint table indices
# --------------------------------------------------------------------------

from __future__ import annotations

import copy
import dataclasses
import math
from pathlib import Path

import pytest

from guardsig.core import config, grid
from guardsig.core.grid import PointError
from guardsig.spice.decks import number
from guardsig.spice.runner import Runner, ngspice_version
from guardsig.stages import record
from guardsig.stages.latch import batches, searches, tables
from guardsig.stages.latch.searches import Entry, Found
from guardsig.stages.session import CharacterizeError, Session

ROOT     = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
LATCH    = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CONFIG   = BASELINE if LATCH in BASELINE.cells else \
    dataclasses.replace(BASELINE, cells=BASELINE.cells + (LATCH,))
TYPICAL  = CONFIG.corner("typical")
JOBS     = 2
NS       = 1e-9

RELATED     = [0.01, 0.255, 0.5, 1.5]
CONSTRAINED = [0.01, 0.5, 1.5]


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def session(tmp_path_factory):
    runner = Runner(tmp_path_factory.mktemp("latch_tables"), jobs=JOBS, progress=False)
    return Session(CONFIG, runner.build, runner)


@pytest.fixture(scope="module")
def context(session):
    return session.cell_context(LATCH, TYPICAL)


@pytest.fixture(scope="module")
def subset(session):
    return session.subset(TYPICAL.nominal)


class NoRunner:
    def run(self, decks, label=""):
        raise AssertionError(f"{label}: {len(decks)} decks run where none should be")


@pytest.fixture
def quiet(session):
    """The session with a runner that fails on any deck."""
    fake = copy.copy(session)
    fake.runner = NoRunner()
    return fake


def found_at(value_ns: float) -> Found:
    return Found(value_ns=value_ns, resolution_ns=8 / 2**13, electrical_ns=value_ns,
                 floor_ns=None, reference_delay_ns=None)


# --------------------------------------------------------------------------
# Seeded brackets
# --------------------------------------------------------------------------

SETUP = Entry("setup", "rise", 1.5, 0.5)
HOLD  = Entry("hold", "fall", 0.01, 1.5)
PULSE = Entry("pulse", "fall", 1.5, None)

# failing end and resolution in ns; a 1.5 ns pulse starts at 80 % of its
# 2.5 ns swing below zero
LATTICES = [(SETUP, -4.0, 8 / 2**13),
            (HOLD,  -4.0, 8 / 2**13),
            (PULSE, -2.0, 6 / 2**13)]
KINDS    = [entry.kind for entry, _, _ in LATTICES]


def test_pulse_lattice_from_the_full_swing(session):
    assert session.full_swing(1.5) == pytest.approx(2.5e-9, rel=1e-9)
    start, resolution = batches.lattice(session, PULSE)
    assert start == pytest.approx(-2e-9, rel=1e-9)
    assert resolution == pytest.approx(6e-9 / 2**13, rel=1e-9)


@pytest.mark.parametrize("offset", [0.0, 1 / 3, -1 / 3])
@pytest.mark.parametrize("steps", [1, 3001, 2**13])
@pytest.mark.parametrize("entry, start_ns, step_ns", LATTICES, ids=KINDS)
def test_seeded_bracket_is_one_resolution_on_the_lattice(session, entry, start_ns, step_ns,
                                                         steps, offset):
    seed_ns = start_ns + (steps + offset) * step_ns
    low, high = batches.seeded_bracket(session, entry, seed_ns)
    slack = 1e-6 * step_ns * NS
    assert high == pytest.approx((start_ns + steps * step_ns) * NS, abs=slack)
    assert low == pytest.approx((start_ns + (steps - 1) * step_ns) * NS, abs=slack)
    assert abs(high / NS - seed_ns) <= step_ns / 2


def test_seeded_bracket_of_a_pulse_at_the_smallest_slew(session):
    entry = Entry("pulse", "rise", 0.01, None)
    # the lattice of the ends as the full search's deck prints them
    start, end = (float(number(end)) for end in searches.bracket_s(entry, session.full_swing(0.01)))
    resolution = (end - start) / 2**13
    assert start > -2e-11
    seed_ns = (start + (100 + 1 / 3) * resolution) / NS
    low, high = batches.seeded_bracket(session, entry, seed_ns)
    assert (low, high) == pytest.approx((start + 99 * resolution, start + 100 * resolution),
                                        abs=1e-6 * resolution)


@pytest.mark.parametrize("entry, start_ns, step_ns", LATTICES, ids=KINDS)
def test_seeded_bracket_at_the_ends_of_the_full_bracket(session, entry, start_ns, step_ns):
    end_ns = start_ns + 2**13 * step_ns
    slack = 1e-6 * step_ns * NS

    # failing end
    low, high = batches.seeded_bracket(session, entry, start_ns + 0.51 * step_ns)
    assert (low, high) == pytest.approx((start_ns * NS, (start_ns + step_ns) * NS), abs=slack)
    with pytest.raises(CharacterizeError, match="lies outside the full bracket"):
        batches.seeded_bracket(session, entry, start_ns + 0.49 * step_ns)

    # passing end
    low, high = batches.seeded_bracket(session, entry, end_ns + 0.49 * step_ns)
    assert (low, high) == pytest.approx(((end_ns - step_ns) * NS, end_ns * NS), abs=slack)
    with pytest.raises(CharacterizeError, match="lies outside the full bracket"):
        batches.seeded_bracket(session, entry, end_ns + 0.51 * step_ns)


@pytest.mark.parametrize("seed, match", [
    (-5.0,     "seed -5 ns lies outside the full bracket"),
    (5.0,      "seed 5 ns lies outside the full bracket"),
    (math.nan, "seed nan is not a finite number"),
    (math.inf, "seed inf is not a finite number"),
    (None,     "seed None is not a finite number"),
    ("0.1",    "seed '0.1' is not a finite number"),
    (True,     "seed True is not a finite number"),
])
def test_garbled_or_outside_seed_fails(session, seed, match):
    with pytest.raises(CharacterizeError, match=match) as caught:
        batches.seeded_bracket(session, SETUP, seed)
    assert str(caught.value).startswith(searches.title(SETUP))


# --------------------------------------------------------------------------
# Deck order and shared reference
# --------------------------------------------------------------------------

MIXED = [(1.5, 0.5), (0.01, 1.5), (0.5, 0.01), (0.01, 0.5), (1.5, 0.01), (0.5, 1.5)]


@pytest.mark.parametrize("reverse", [False, True])
def test_ordered_groups_equal_constrained_slews(reverse):
    entries = [Entry("setup", "rise", related, constrained) for related, constrained in MIXED]
    if reverse:
        entries.reverse()
    assert [(entry.constrained_ns, entry.related_ns) for entry in batches.ordered(entries)] == \
        [(0.01, 0.5), (0.01, 1.5), (0.5, 0.01), (0.5, 1.5), (1.5, 0.01), (1.5, 0.5)]


def test_ordered_pulses_by_related_slew():
    entries = [Entry("pulse", "rise", related, None) for related in (1.5, 0.01, 0.5)]
    assert [entry.related_ns for entry in batches.ordered(entries)] == [0.01, 0.5, 1.5]


@pytest.mark.parametrize("previous, entry, shares", [
    (None,                                Entry("setup", "rise", 1.5,  0.5),  False),
    (Entry("setup", "rise", 0.01, 0.5),   Entry("setup", "rise", 1.5,  0.5),  True),
    (Entry("setup", "rise", 1.5,  0.5),   Entry("setup", "rise", 0.01, 0.5),  True),
    (Entry("setup", "rise", 1.5,  0.01),  Entry("setup", "rise", 1.5,  0.5),  False),
    (Entry("setup", "rise", 1.5,  0.5),   Entry("setup", "rise", 1.5,  0.01), False),
    (Entry("hold",  "fall", 0.01, 0.5),   Entry("hold",  "fall", 1.5,  0.5),  False),
    (Entry("pulse", "rise", 0.01, None),  Entry("pulse", "rise", 1.5,  None), False),
])
def test_shares_reference(previous, entry, shares):
    assert batches.shares_reference(previous, entry) is shares


def test_one_reference_a_constrained_slew():
    # the rule of batches.search and batches.check, one deck a table
    entries = [entry for kind, edge in tables.TABLES
               for entry in tables.table_entries(tables.starting(kind, edge))][::-1]
    measuring = {}
    for key, table in batches.by_table(entries).items():
        previous, measuring[key] = None, []
        for entry in batches.ordered(table):
            if entry.kind != "hold" and not batches.shares_reference(previous, entry):
                measuring[key].append((entry.related_ns, entry.constrained_ns))
            previous = entry

    setup = [(0.01, 0.01), (0.01, 0.5), (0.01, 1.5)]
    pulse = [(0.01, None), (0.5, None), (1.5, None)]
    assert measuring == {("setup", "rise"): setup, ("setup", "fall"): setup,
                         ("hold", "rise"): [], ("hold", "fall"): [],
                         ("pulse", "rise"): pulse, ("pulse", "fall"): pulse}


# --------------------------------------------------------------------------
# Written values
# --------------------------------------------------------------------------

@pytest.mark.parametrize("rise_ns, fall_ns", [(0.057, 0.168), (0.168, 0.057)])
def test_pulse_value_is_the_wider_search(rise_ns, fall_ns):
    found = {Entry("pulse", "rise", 0.5, None): found_at(rise_ns),
             Entry("pulse", "fall", 0.5, None): found_at(fall_ns)}
    assert tables.value_at("pulse", "rise", found, 0.5, None) == 0.168


def test_setup_and_hold_value_is_their_own():
    found = {Entry("setup", "rise", 0.5, 1.5): found_at(-0.12),
             Entry("setup", "fall", 0.5, 1.5): found_at(-0.08),
             Entry("hold", "rise", 0.5, 1.5): found_at(0.21)}
    assert tables.value_at("setup", "rise", found, 0.5, 1.5) == -0.12
    assert tables.value_at("setup", "fall", found, 0.5, 1.5) == -0.08
    assert tables.value_at("hold", "rise", found, 0.5, 1.5) == 0.21


def test_value_without_its_search_fails():
    with pytest.raises(KeyError):
        tables.value_at("pulse", "rise", {Entry("pulse", "rise", 0.5, None): found_at(0.1)},
                        0.5, None)
    with pytest.raises(KeyError):
        tables.value_at("setup", "rise", {}, 0.5, 1.5)


# related slew: D rise and D fall pulse width in ns, the wider in turn
PULSES = {0.01:  (0.061, 0.052),
          0.255: (0.083, 0.112),
          0.5:   (0.204, 0.151),
          1.5:   (2.5,   2.612)}


def test_written_keeps_setup_hold_and_the_wider_pulse():
    setup = tables.TableIndex("setup", "rise", list(RELATED), list(CONSTRAINED))
    pulse = tables.TableIndex("pulse", "rise", list(RELATED), [])
    indices = [setup] + [tables.starting(kind, edge) for kind, edge in tables.TABLES[1:4]] \
        + [pulse]

    # setup and hold, then pulses
    found = {entry: found_at(0.1 * entry.related_ns + 0.01 * entry.constrained_ns)
             for table in indices[:4] for entry in tables.wanted(table)}
    for entry in tables.wanted(pulse):
        found[entry] = found_at(0.3 + 0.1 * entry.related_ns + (0.01 if entry.edge == "fall"
                                                                 else 0.0))
    for related, (rise_ns, fall_ns) in PULSES.items():
        found[Entry("pulse", "rise", related, None)] = found_at(rise_ns)
        found[Entry("pulse", "fall", related, None)] = found_at(fall_ns)

    chosen = tables.written(indices, found)
    wider = {Entry("pulse", "rise" if rise_ns > fall_ns else "fall", related, None)
             for related, (rise_ns, fall_ns) in PULSES.items()}
    setup_hold = {entry for table in indices[:4] for entry in tables.table_entries(table)}
    assert len(setup_hold) == 4 * 3 + 3 * 3 * 3
    assert set(chosen) == setup_hold | wider
    assert all(chosen[entry] is found[entry] for entry in chosen)


# --------------------------------------------------------------------------
# Judging a table
# --------------------------------------------------------------------------

def bilinear(related: float, constrained: float) -> float:
    # corners -0.197, 0.2507, 0.0288, 0.5375 ns; exact under bilinear lookup
    return -0.2 + 0.15 * related + 0.3 * constrained + 0.05 * related * constrained


def small(related: float, constrained: float) -> float:
    # at most 0.01 ns, so 4 % is below the 1.6 ps floor
    return 0.001 + 0.002 * related + 0.003 * constrained + 0.001 * related * constrained


def refined_table(kind: str = "setup", edge: str = "rise") -> tables.TableIndex:
    return tables.TableIndex(kind, edge, list(RELATED), list(CONSTRAINED))


def table_found(table: tables.TableIndex, surface=bilinear) -> dict:
    return {entry: found_at(surface(entry.related_ns, entry.constrained_ns))
            for entry in tables.wanted(table)}


def moved(found: dict, entry: Entry, side: str, share: float) -> dict:
    """found with entry's value off its surface by share of the bound."""
    found = dict(found)
    exact = found[entry].value_ns
    if side == "pct":
        found[entry] = found_at(exact / (1 - 0.04 * share))
    else:
        found[entry] = found_at(exact + 0.0016 * share)
    return found


def test_final_bound_of_the_baseline():
    assert (CONFIG.grid.final_pct, CONFIG.grid.final_ps) == (4.0, 1.6)


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_bilinear_table_is_kept(session, kind, edge):
    table = refined_table(kind, edge)
    outcome = tables.judge(session, table, table_found(table))
    assert outcome.split is False
    assert (outcome.index_1, outcome.index_2) == (RELATED, CONSTRAINED)
    assert outcome.misses == []
    assert outcome.worst.absolute == pytest.approx(0.0, abs=1e-12)
    assert outcome.worst.table == table.label


@pytest.mark.parametrize("side, surface", [("pct", bilinear), ("ps", small)])
def test_centre_just_past_the_bound_is_split(session, side, surface):
    table = refined_table()
    centre = Entry("setup", "rise", grid.midpoints(RELATED)[-1], grid.midpoints(CONSTRAINED)[-1])
    assert (centre.related_ns, centre.constrained_ns) == (1.0, 1.0)

    past = tables.judge(session, table, moved(table_found(table, surface), centre, side, 1.0001))
    assert past.split is True
    assert past.index_1 == pytest.approx([0.01, 0.255, 0.5, 1.0, 1.5], abs=1e-15)
    assert past.index_2 == pytest.approx([0.01, 0.5, 1.0, 1.5], abs=1e-15)
    assert (past.worst.slew, past.worst.load) == (1.0, 1.0)
    assert past.worst.interpolated == pytest.approx(surface(1.0, 1.0), abs=1e-12)
    assert past.worst.margin == pytest.approx(1.0001, rel=1e-6)

    inside = tables.judge(session, table,
                          moved(table_found(table, surface), centre, side, 0.9999))
    assert inside.split is False
    assert (inside.index_1, inside.index_2) == (RELATED, CONSTRAINED)
    assert inside.worst.margin == pytest.approx(0.9999, rel=1e-6)


@pytest.mark.parametrize("related, constrained, index_1, index_2", [
    (0, None, [0.01, 0.1325, 0.255, 0.5, 1.5], CONSTRAINED),
    (None, 0, RELATED, [0.01, 0.255, 0.5, 1.5]),
])
def test_midpoint_splits_its_own_axis(session, related, constrained, index_1, index_2):
    table = refined_table()
    point = Entry("setup", "rise",
                  RELATED[0] if related is None else grid.midpoints(RELATED)[related],
                  CONSTRAINED[0] if constrained is None
                  else grid.midpoints(CONSTRAINED)[constrained])
    outcome = tables.judge(session, table, moved(table_found(table), point, "pct", 1.5))
    assert outcome.split is True
    assert outcome.index_1 == pytest.approx(index_1, abs=1e-15)
    assert outcome.index_2 == pytest.approx(index_2, abs=1e-15)


def test_table_without_a_wanted_value_fails(session):
    table = refined_table()
    found = table_found(table)
    del found[Entry("setup", "rise", 1.0, 1.0)]
    with pytest.raises(KeyError):
        tables.judge(session, table, found)


def pulse_found(table: tables.TableIndex, wider: str, share: float) -> dict:
    """Pulses linear in the related slew, the other edge 50 ps narrower, but
    at the last midpoint wider by share of the bound."""
    found = {}
    for entry in tables.wanted(table):
        value = 0.3 + 1.2 * entry.related_ns
        found[entry] = found_at(value if entry.edge == wider else value - 0.05)
    narrow = Entry("pulse", "fall" if wider == "rise" else "rise", 1.0, None)
    found[narrow] = found_at((0.3 + 1.2) / (1 - 0.04 * share))
    return found


@pytest.mark.parametrize("wider", ["rise", "fall"])
def test_pulse_table_judged_on_the_wider_search(session, wider):
    table = tables.starting("pulse", "rise")
    assert grid.midpoints(table.index_1)[-1] == 1.0

    kept = tables.judge(session, table, pulse_found(table, wider, 0.9999))
    assert kept.split is False and kept.index_1 == [0.01, 0.5, 1.5] and kept.index_2 == []
    assert kept.worst.margin == pytest.approx(0.9999, rel=1e-6)

    split = tables.judge(session, table, pulse_found(table, wider, 1.0001))
    assert split.split is True
    assert split.index_1 == pytest.approx([0.01, 0.5, 1.0, 1.5], abs=1e-15)
    assert split.worst.interpolated == pytest.approx(1.5, abs=1e-12)


# --------------------------------------------------------------------------
# Record of a table
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hashes(session, context, subset):
    return {(kind, edge): tables.input_hash(session, context, TYPICAL, subset, kind, edge)
            for kind, edge in tables.TABLES}


def recorded_table(kind: str, edge: str, hash_: str) -> tables.TableIndex:
    pulse = kind == "pulse"
    table = tables.TableIndex(kind, edge, list(RELATED), [] if pulse else list(CONSTRAINED),
                              hash=hash_)
    table.seeds = {entry: -0.3 + 0.011 * k
                   for k, entry in enumerate(tables.table_entries(table))}
    table.worst = PointError(table.label, 0.255, 0.0 if pulse else 1.0, 0.1, 0.0992, 0.0008,
                             0.008, 0.0016)
    return table


def delay_entry() -> record.Entry:
    worst = PointError("cell_fall", 0.3, 0.02, 0.1, 0.0992, 0.0008, 0.008, 0.0016)
    return record.Entry(corner="typical", cell="sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
                        arc="A->Y", hash="ab" * 32, index_1=[0.01, 0.1, 1.5],
                        index_2=[0.0005, 0.01, 0.2], max_capacitance=0.2, worst=worst)


def test_input_hash_of_each_table(hashes):
    assert len(set(hashes.values())) == len(tables.TABLES)
    assert all(len(value) == 64 and int(value, 16) >= 0 for value in hashes.values())


def test_input_hash_holds_the_final_bound(tmp_path, hashes):
    changed = dataclasses.replace(CONFIG, grid=dataclasses.replace(CONFIG.grid, final_ps=2.0))
    runner = Runner(tmp_path / "build", jobs=JOBS, progress=False)
    other = Session(changed, runner.build, runner)
    value = tables.input_hash(other, other.cell_context(LATCH, TYPICAL), TYPICAL,
                              other.subset(TYPICAL.nominal), "setup", "rise")
    assert value != hashes["setup", "rise"]


def test_record_entry_rows(hashes):
    setup = recorded_table("setup", "fall", hashes["setup", "fall"])
    entry = tables.record_entry("typical", LATCH, setup)
    assert entry.key == ("typical", LATCH, "setup_falling", "fall_constraint")
    assert [len(row) for row in entry.seeds] == [3, 3, 3, 3]
    assert entry.seeds[1][2] == setup.seeds[Entry("setup", "fall", 0.255, 1.5)]

    pulse = recorded_table("pulse", "rise", hashes["pulse", "rise"])
    entry = tables.record_entry("typical", LATCH, pulse)
    assert entry.key == ("typical", LATCH, "min_pulse_width", "rise_constraint")
    assert entry.index_2 == [] and [len(row) for row in entry.seeds] == [4, 4]
    assert entry.seeds[1][0] == pulse.seeds[Entry("pulse", "fall", 0.01, None)]


def test_record_entry_without_a_seed_fails(hashes):
    table = recorded_table("hold", "rise", hashes["hold", "rise"])
    del table.seeds[Entry("hold", "rise", 1.5, 0.5)]
    with pytest.raises(KeyError):
        tables.record_entry("typical", LATCH, table)


def test_classify_takes_index_and_seeds_of_record(quiet, context, subset, hashes, tmp_path):
    written = [recorded_table(kind, edge, hashes[kind, edge])
               for kind, edge in (("setup", "fall"), ("pulse", "rise"))]
    path = tmp_path / "grids" / "case.toml"
    record.write(path, ngspice_version(), [delay_entry()], "guardsig grid case.toml",
                 [tables.record_entry("typical", LATCH, table) for table in written])

    classified = {table.key: table
                  for table in tables.classify(quiet, context, TYPICAL, subset,
                                               record.read(path))}
    for table in written:
        again = classified[table.key]
        assert again.stale is None
        assert (again.index_1, again.index_2) == (table.index_1, table.index_2)
        assert again.seeds == table.seeds
        assert again.hash == table.hash
        assert again.worst.margin == pytest.approx(table.worst.margin, rel=1e-12)
    for key in (("setup", "rise"), ("hold", "rise"), ("hold", "fall")):
        assert classified[key].stale == f"no entry in {path}"
        assert classified[key].index_1 == list(searches.CONSTRAINT_SLEWS_NS)
        assert classified[key].seeds == {}


@pytest.mark.parametrize("case", ["hash", "ngspice", "missing", "corner", "none"])
def test_classify_marks_stale_with_its_reason(quiet, context, subset, hashes, case):
    running = ngspice_version()
    table = recorded_table("hold", "fall", "0" * 64 if case == "hash" else hashes["hold", "fall"])
    entry = tables.record_entry("hot_slow" if case == "corner" else "typical", LATCH, table)
    path = Path("grids/case.toml")
    indices = record.Record(path=path, ngspice="ngspice-44 : older" if case == "ngspice"
                            else running, entries={},
                            constraints={} if case == "missing" else {entry.key: entry})
    reasons = {"hash":    "the hash of its starting decks differs",
               "ngspice": f"recorded with ngspice-44 : older, running {running}",
               "missing": f"no entry in {path}",
               "corner":  f"no entry in {path}",
               "none":    "no indices of record given"}

    classified = tables.classify(quiet, context, TYPICAL, subset,
                                 None if case == "none" else indices)
    again, = [table for table in classified if table.key == ("hold", "fall")]
    assert again.stale == reasons[case]
    assert (again.index_1, again.index_2) == ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
    assert again.seeds == {} and again.worst is None
    assert again.hash == hashes["hold", "fall"]
