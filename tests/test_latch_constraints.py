# --------------------------------------------------------------------------
# test_latch_constraints.py   latch setup, hold and pulse width searches
# --------------------------------------------------------------------------

from __future__ import annotations

import copy
import dataclasses
import math
import re
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.spice.decks import render
from guardsig.spice.measure import MeasureError, collect
from guardsig.spice.runner import Deck, RunError, Runner
from guardsig.stages.latch import batches, searches as latch, tables
from guardsig.stages.latch.searches import Entry, Found
from guardsig.stages.session import CharacterizeError, Session

ROOT     = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
LATCH    = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CONFIG   = BASELINE if LATCH in BASELINE.cells else \
    dataclasses.replace(BASELINE, cells=BASELINE.cells + (LATCH,))
TYPICAL  = CONFIG.corner("typical")
JOBS     = 2

SETUP = Entry("setup", "rise", 1.5, 1.5)
HOLD  = Entry("hold", "fall", 0.01, 0.5)
PULSE = Entry("pulse", "rise", 1.5, None)
SETUP_LABEL = latch.describe(LATCH, "typical", SETUP)

# Of each kind and corner, the entry that moved most from 2.5 to 1.25 ps in
# tests/cases/latch_step_sweep.json, the first in the sweep's order of
# equal moves. Every one moved one resolution but the pulses, which held.
STEPS        = (latch.STEP_S, latch.STEP_S / 2)
STEP_ENTRIES = [
    ("cold_fast", Entry("setup", "rise", 1.5,  0.01)),
    ("cold_fast", Entry("hold",  "rise", 0.01, 0.01)),
    ("cold_fast", Entry("pulse", "rise", 0.01, None)),
    ("typical",   Entry("setup", "rise", 0.01, 1.5)),
    ("typical",   Entry("hold",  "rise", 0.01, 1.5)),
    ("typical",   Entry("pulse", "rise", 0.01, None)),
    ("hot_slow",  Entry("setup", "rise", 0.01, 0.01)),
    ("hot_slow",  Entry("hold",  "rise", 0.01, 0.5)),
    ("hot_slow",  Entry("pulse", "rise", 0.01, None)),
]


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def session(tmp_path_factory):
    runner = Runner(tmp_path_factory.mktemp("latch"), jobs=JOBS, progress=False)
    return Session(CONFIG, runner.build, runner)


@pytest.fixture(scope="module")
def context(session):
    return session.cell_context(LATCH, TYPICAL)


@pytest.fixture(scope="module")
def subset(session):
    return session.subset(TYPICAL.nominal)


@pytest.fixture(scope="module")
def found(session, context, subset):
    return latch.search(session, context, TYPICAL, subset, [SETUP, PULSE])


@pytest.fixture(scope="module")
def step_searches(session):
    """Searches of a corner's STEP_ENTRIES at both steps, run on first use."""
    searched = {}

    def at(corner_name: str) -> tuple[dict, dict]:
        if corner_name not in searched:
            corner = CONFIG.corner(corner_name)
            context = session.cell_context(LATCH, corner)
            subset = session.subset(corner.nominal)
            chosen = [entry for name, entry in STEP_ENTRIES if name == corner_name]
            searched[corner_name] = tuple(
                latch.search(session, context, corner, subset, chosen, step_s=step)
                for step in STEPS)
        return searched[corner_name]

    return at


class CannedRunner:
    """Hands every deck the same printed values, under each entry's prefix in
    a deck of many entries."""

    def __init__(self, values: dict):
        self.values = values

    def run(self, decks, label="", keep_failures=False):
        return [{name: self.values[re.sub(r"^e\d+_", "", name)] for name in deck.expected
                 if re.sub(r"^e\d+_", "", name) in self.values} for deck in decks]


def canned(session, values: dict):
    fake = copy.copy(session)
    fake.runner = CannedRunner(values)
    return fake


def search_values(**changes) -> dict:
    values = {"reference": 2.5e-10, "pass_high": 1.0, "pass_low": 0.0,
              "low": -0.196289e-9, "high": -0.1953125e-9}
    return {**values, **changes}


# --------------------------------------------------------------------------
# Read-out
# --------------------------------------------------------------------------

@pytest.mark.parametrize("high, low, gave", [
    (1.0, 1.0, "agree: +4 ns passed and -4 ns passed"),
    (0.0, 0.0, "agree: +4 ns failed and -4 ns failed"),
    (0.0, 1.0, "are reversed: +4 ns failed and -4 ns passed"),
])
def test_bracket_ends_must_differ(high, low, gave):
    with pytest.raises(CharacterizeError) as error:
        latch.read_search(SETUP_LABEL, SETUP, search_values(pass_high=high, pass_low=low),
                          1.8, latch.OFFSET_BRACKET_S)
    message = str(error.value)
    assert f"{LATCH} typical setup_falling D rise, related 1.5 ns, constrained 1.5 ns" in message
    assert gave in message


@pytest.mark.parametrize("changes, message", [
    ({"high": None}, "high is None"),
    ({"low": math.nan}, "low is nan"),
    ({"pass_high": 0.5}, "pass_high is 0.5, not a verdict"),
    ({"low": -0.2e-9}, "is not 9.76563e-13 s wide"),
    ({"high": 4.1e-9, "low": 4.099e-9}, "is not 9.76563e-13 s wide"),
    ({"reference": -1e-12}, "reference delay -1e-12 s is not positive"),
])
def test_garbled_search_values_fail(changes, message):
    with pytest.raises(CharacterizeError, match=message):
        latch.read_search(SETUP_LABEL, SETUP, search_values(**changes), 1.8,
                          latch.OFFSET_BRACKET_S)


@pytest.mark.parametrize("line", ["high = -1.953125e-1O", None])
def test_missing_or_garbled_printout_fails(session, context, subset, line):
    deck = latch.constraint_deck(session, context, TYPICAL, subset, SETUP)
    printed = ["reference = 2.5e-10", "pass_high = 1", "pass_low = 0", "low = -1.962891e-10"]
    if line is not None:
        printed.append(line)
    with pytest.raises(MeasureError, match="missing measure high"):
        collect("\n".join(printed) + "\n", deck.expected, deck.name)


@pytest.mark.parametrize("electrical_ns, value_ns", [(0.178, 2.5), (3.1, 3.1)])
def test_pulse_takes_the_larger_of_floor_and_electrical(electrical_ns, value_ns):
    bracket = (-2e-9, 4e-9)
    resolution = latch.resolution_s(bracket)
    values = {"reference": 2.8e-10, "pass_high": 1.0, "pass_low": 0.0,
              "low": electrical_ns * 1e-9 - resolution, "high": electrical_ns * 1e-9,
              "q_before": 0.0, "d_before": 1.8}
    result = latch.read_search("pulse", PULSE, values, 1.8, bracket, floor_ns=2.5)
    assert result.value_ns == pytest.approx(value_ns)
    assert result.electrical_ns == pytest.approx(electrical_ns)


# --------------------------------------------------------------------------
# Criteria on a synthetic Q
# --------------------------------------------------------------------------

T_EDGE    = 1e-9
REFERENCE = 200e-12


def criterion_deck(name: str, criterion: dict, pwl: str) -> Deck:
    text = "\n".join([
        f"* criterion {name}",
        f"vq q 0 pwl({pwl})",
        "rq q 0 1k",
        ".control",
        f"let t_edge = {T_EDGE}",
        f"let reference = {REFERENCE}",
        "tran 1p 3n",
        render("constraint.sp", part="criterion", criterion=criterion),
        "print verdict",
        ".endc",
        ".end",
    ])
    return Deck(name=f"criterion/{name}", text=text, includes=[], expected=["verdict"],
                init=BASELINE.simulator.init)


def test_criteria_at_their_limits(session, context):
    vdd = TYPICAL.vdd
    pct = latch.degrade_pct(context, "setup")
    assert pct == 10.0
    decks, wanted = [], []

    # Q crosses 9 % and 11 % late, on a 20 ps ramp
    for edge in ("rise", "fall"):
        old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        criterion = latch.criterion_values(Entry("setup", edge, 0.5, 0.5), "q", vdd, pct,
                                           session.thresholds)
        for degrade, passes in ((0.09, True), (0.11, False)):
            cross = T_EDGE + (1 + degrade) * REFERENCE
            pwl = f"0 {old} {cross - 10e-12} {old} {cross + 10e-12} {new}"
            decks.append(criterion_deck(f"delay_{edge}_{degrade}", criterion, pwl))
            wanted.append(passes)

    # Q bumps by 9 % and 11 % of the swing towards the new level
    for edge in ("rise", "fall"):
        old = 0.0 if edge == "rise" else vdd
        criterion = latch.criterion_values(Entry("hold", edge, 0.5, 0.5), "q", vdd, pct,
                                           session.thresholds)
        for share, passes in ((0.09, True), (0.11, False)):
            peak = old + share * vdd if edge == "rise" else old - share * vdd
            pwl = f"0 {old} 1n {old} 1.1n {peak} 1.3n {old}"
            decks.append(criterion_deck(f"disturbance_{edge}_{share}", criterion, pwl))
            wanted.append(passes)

    results = session.runner.run(decks, label="criteria")
    assert [values["verdict"] == 1.0 for values in results] == wanted


# --------------------------------------------------------------------------
# Searches in ngspice
# --------------------------------------------------------------------------

def test_setup_is_negative_at_the_largest_slews(found):
    # measured -0.1953 ns at typical
    assert found[SETUP].value_ns < 0
    assert found[SETUP].resolution_ns == pytest.approx(8 / 2**13)


def test_pulse_entry_is_at_least_its_floor(session, found):
    assert found[PULSE].floor_ns == pytest.approx(session.full_swing(1.5) / 1e-9)
    assert found[PULSE].floor_ns >= 2.5 - 1e-9
    assert found[PULSE].value_ns >= found[PULSE].floor_ns


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("corner_name", ["cold_fast", "typical", "hot_slow"])
def test_q_differs_from_d_before_the_pulse(session, corner_name, edge):
    corner = CONFIG.corner(corner_name)
    context = session.cell_context(LATCH, corner)
    entry = Entry("pulse", edge, 0.01, None)
    deck = latch.constraint_deck(session, context, corner, session.subset(corner.nominal),
                                 entry, probes=[("ample", latch.WIDTH_LIMIT_S)])
    values, = session.runner.run([deck], label=f"{corner_name} pulse sequence")
    assert abs(values["q_before"] - values["d_before"]) > (1 - 2 * latch.DISTURBANCE) * corner.vdd


def test_check_passes_at_a_setup_entry(session, context, subset, found):
    batches.check(session, context, TYPICAL, subset, {SETUP: found[SETUP]})


@pytest.mark.parametrize("corner_name, entry", STEP_ENTRIES,
                         ids=[f"{name}-{entry.tag}" for name, entry in STEP_ENTRIES])
def test_halved_step_moves_at_most_a_resolution(step_searches, corner_name, entry):
    coarse, fine = step_searches(corner_name)
    latch.check_step(latch.describe(LATCH, corner_name, entry), coarse.get(entry),
                     fine.get(entry))


def test_probe_cut_short_fails(session, context, subset, monkeypatch):
    monkeypatch.setattr(latch, "window_count", lambda tstop, step: 200)
    deck = latch.constraint_deck(session, context, TYPICAL, subset, HOLD,
                                 probes=[("inside", 0.0)])
    with pytest.raises(RunError, match="error: .*hold_falling D fall.*: probe at 0 s stopped at"):
        session.runner.run([deck], label="cut short")


# --------------------------------------------------------------------------
# Step convergence read-out
# --------------------------------------------------------------------------

RESOLUTION = 8 / 2**13
HOLD_LABEL = latch.describe(LATCH, "typical", HOLD)


def hold_found(value_ns: float, resolution_ns: float = RESOLUTION) -> Found:
    return Found(value_ns=value_ns, resolution_ns=resolution_ns, electrical_ns=value_ns,
                 floor_ns=None, reference_delay_ns=None)


@pytest.mark.parametrize("fine_first", [False, True])
@pytest.mark.parametrize("move, passes", [
    (0.0,    True),
    (1.0,    True),
    (1.0009, True),
    (1.0011, False),
    (2.0,    False),
])
def test_step_move_of_one_resolution_at_most(move, passes, fine_first):
    low = hold_found(-0.2890625)
    high = hold_found(-0.2890625 + move * RESOLUTION)
    coarse, fine = (high, low) if fine_first else (low, high)
    if passes:
        assert latch.check_step(HOLD_LABEL, coarse, fine) == pytest.approx(move)
    else:
        with pytest.raises(CharacterizeError, match=f"{HOLD_LABEL}: moves {move:.4g} "
                                                    f"resolutions .* more than one"):
            latch.check_step(HOLD_LABEL, coarse, fine)


@pytest.mark.parametrize("coarse, fine, message", [
    (None,                        hold_found(-0.2890625), "no value from the coarse step"),
    (hold_found(-0.2890625),      None,                   "no value from the fine step"),
    (hold_found(math.nan),        hold_found(-0.2890625), "value_ns of the coarse step is nan"),
    (hold_found(-0.2890625, 0.0), hold_found(-0.2890625, 0.0),
     "resolution of the coarse step is 0 ns"),
    (hold_found(-0.2890625),      hold_found(-0.2890625, RESOLUTION / 2),
     "searched at resolutions 0.000976562 and 0.000488281 ns"),
])
def test_step_move_of_missing_or_garbled_values_fails(coarse, fine, message):
    with pytest.raises(CharacterizeError, match=message):
        latch.check_step(HOLD_LABEL, coarse, fine)


# --------------------------------------------------------------------------
# Check read-out
# --------------------------------------------------------------------------

WRITTEN = Found(value_ns=-0.1953125, resolution_ns=8 / 2**13, electrical_ns=-0.1953125,
                floor_ns=None, reference_delay_ns=0.2485)


@pytest.mark.parametrize("inside, outside, message", [
    (0.0, 0.0, "fails at its value -0.195312 ns"),
    (1.0, 1.0, "passes outside at -0.197266 ns"),
])
def test_check_fails_on_a_wrong_probe(session, context, subset, inside, outside, message):
    fake = canned(session, {"reference": 2.5e-10, "ample": 1.0, "inside": inside,
                            "outside": outside})
    with pytest.raises(CharacterizeError) as error:
        batches.check(fake, context, TYPICAL, subset, {SETUP: WRITTEN})
    assert f"{SETUP_LABEL}: {message}" in str(error.value)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("pass_high, pass_low, outside, gave", [
    (1.0, 0.0, 0.0, None),
    (1.0, 0.0, 1.0, "passes outside at"),
    (0.0, 0.0, 0.0, "moved"),
    (1.0, 1.0, 1.0, "moved"),
])
def test_seeded_deck_holds_the_check(session, context, subset, monkeypatch, kind, pass_high,
                                     pass_low, outside, gave):
    entry = Entry(kind, "rise", 0.5, 0.5)
    seed_ns = -0.1953125
    fake = canned(session, {"reference": 2.5e-10, "ample": 1.0, "pass_high": pass_high,
                            "pass_low": pass_low, "outside": outside})
    monkeypatch.setattr(latch, "search", lambda *arguments, **options: {entry: WRITTEN})
    if gave == "passes outside at":
        with pytest.raises(CharacterizeError,
                           match=f"{latch.describe(LATCH, 'typical', entry)}: {gave}"):
            batches.search(fake, context, TYPICAL, subset, {entry: seed_ns})
        return

    seeded = batches.search(fake, context, TYPICAL, subset, {entry: seed_ns})
    moved = gave == "moved"
    assert seeded.moved == ([entry] if moved else [])
    assert seeded.checked == (set() if moved else {entry})
    assert seeded.found[entry].value_ns == pytest.approx(WRITTEN.value_ns if moved else seed_ns,
                                                         abs=1e-9)


def test_pulse_check_names_the_part_that_failed(session, context, subset):
    values = {"reference": 2.8e-10, "ample": 1.0, "inside": 1.0, "outside": 1.0,
              "q_before": 0.0, "d_before": 1.8}
    at_floor = Found(value_ns=2.5, resolution_ns=0.000732, electrical_ns=0.178,
                     floor_ns=2.5, reference_delay_ns=0.28)
    batches.check(canned(session, values), context, TYPICAL, subset, {PULSE: at_floor})

    electrical = dataclasses.replace(at_floor, value_ns=2.7, electrical_ns=2.7)
    with pytest.raises(CharacterizeError, match="outside 2.69854 ns passed electrically and "
                                                "is at least the floor 2.5 ns"):
        batches.check(canned(session, values), context, TYPICAL, subset, {PULSE: electrical})


# --------------------------------------------------------------------------
# Liberty groups
# --------------------------------------------------------------------------

STARTING = [tables.starting(kind, edge) for kind, edge in tables.TABLES]


def test_constraint_arcs_by_pin(context):
    found = {entry: Found(value_ns=10 * entry.related_ns + (entry.constrained_ns or 0)
                          + (0.5 if entry.edge == "fall" else 0)
                          - (1.0 if entry.kind == "pulse" and entry.edge == "fall" else 0),
                          resolution_ns=0.001, electrical_ns=0.0, floor_ns=None,
                          reference_delay_ns=None)
             for table in STARTING for entry in tables.table_entries(table)}
    arcs = tables.constraint_arcs(context, STARTING, found, time_scale=1e-9)
    setup, hold = arcs["D"]
    assert (setup.timing_type, hold.timing_type) == ("setup_falling", "hold_falling")
    assert setup.related_pin == "SLEEP_B"
    assert setup.rise_constraint.values[2][0] == pytest.approx(15.01)
    assert hold.fall_constraint.values[0][2] == pytest.approx(0.1 + 1.5 + 0.5)
    pulse, = arcs["SLEEP_B"]
    assert pulse.rise_constraint.values == [pytest.approx([0.1, 5.0, 15.0])]
    assert pulse.rise_constraint.index_2 == []
    assert pulse.related_output_pin == "Q"

    del found[Entry("hold", "rise", 0.5, 0.01)]
    with pytest.raises(CharacterizeError, match="hold_rise_r0.5_c0.01"):
        tables.constraint_arcs(context, STARTING, found)


def pulse_found(rise_ns: float, fall_ns: float) -> dict:
    found = {}
    for related in latch.CONSTRAINT_SLEWS_NS:
        for edge, value in (("rise", rise_ns), ("fall", fall_ns)):
            found[Entry("pulse", edge, related, None)] = Found(
                value_ns=value, resolution_ns=0.0005, electrical_ns=value, floor_ns=0.0167,
                reference_delay_ns=0.2)
    return found


@pytest.mark.parametrize("rise_ns, fall_ns, kept", [(0.057, 0.168, "fall"),
                                                    (0.168, 0.057, "rise")])
def test_wider_of_the_two_pulses_is_written(rise_ns, fall_ns, kept):
    chosen = tables.written([tables.starting("pulse", "rise")], pulse_found(rise_ns, fall_ns))
    assert sorted(entry.edge for entry in chosen) == [kept] * 3
    assert all(value.value_ns == 0.168 for value in chosen.values())


def test_pulse_without_its_partner_fails():
    found = pulse_found(0.057, 0.168)
    del found[Entry("pulse", "rise", 0.5, None)]
    with pytest.raises(CharacterizeError, match="pulse width at 0.5 ns needs"):
        tables.written([tables.starting("pulse", "rise")], found)
