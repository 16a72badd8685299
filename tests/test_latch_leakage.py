# --------------------------------------------------------------------------
# test_latch_leakage.py   latch leakage states and pin capacitance
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
import re
import subprocess
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.kit.structure import SequentialStructure
from guardsig.spice.decks import DeckError, START_S
from guardsig.spice.measure import collect
from guardsig.spice.runner import RunError, Runner
from guardsig.stages import nominal
from guardsig.stages.latch.decks import SETTLE_S, enable_lead, latch_capacitance_deck
from guardsig.stages.latch.states import (Held, LATCH_LEVEL_FRACTION, check_held, latch_held,
                                          latch_readout, latch_side_levels, latch_states)
from guardsig.stages.session import CharacterizeError, Session

ROOT = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SETTINGS = dataclasses.replace(BASELINE, cells=(LATCH,))
CORNER = SETTINGS.corner("typical")
OPERATING_POINT = ROOT / "tests" / "cases" / "latch_leakage_op.sp"

HELD = "D&!SLEEP_B&!Q"
PARTNER = "D&!SLEEP_B&Q"


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

class Keeping(Runner):
    """A runner that keeps each deck, its ngspice output and its values."""

    def __init__(self, build: Path):
        super().__init__(build, jobs=1, progress=False)
        self.outputs: dict[str, str] = {}
        self.kept: dict[str, tuple] = {}

    def simulate(self, deck):
        output = super().simulate(deck)
        self.outputs[deck.name] = output
        return output

    def run_one(self, deck):
        values = super().run_one(deck)
        self.kept[deck.name] = (deck, values)
        return values


class Replaying(Runner):
    """A runner that answers every deck with the same ngspice output."""

    def __init__(self, build: Path, output: str):
        super().__init__(build, jobs=1, progress=False)
        self.output = output
        (self.build / "run").mkdir(parents=True, exist_ok=True)

    def simulate(self, deck):
        return self.output


class Answering(Runner):
    """A runner that answers every deck with made-up values."""

    def __init__(self, build: Path, values: dict):
        super().__init__(build, jobs=1, progress=False)
        self.values = values

    def run_one(self, deck):
        return dict(self.values)


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    build = tmp_path_factory.mktemp("latch_leakage")
    return Session(SETTINGS, build, Keeping(build))


@pytest.fixture(scope="module")
def context(product):
    return product.cell_context(LATCH, CORNER)


@pytest.fixture(scope="module")
def subset(product):
    return product.subset(CORNER.nominal)


@pytest.fixture(scope="module")
def leakage(product, context, subset):
    states, moves = nominal.leakage(product, context, CORNER, subset)
    deck, values = product.runner.kept[f"{CORNER.name}/{LATCH}/leakage"]
    return {state.when: state.value for state in states}, moves, deck, values


def state_position(context, when: str) -> int:
    return context.structure.leakage_when.index(when)


# --------------------------------------------------------------------------
# Leakage states
# --------------------------------------------------------------------------

def test_every_state_is_positive_with_q_at_its_level(leakage, context):
    values, moves, _, raw = leakage
    assert list(values) == context.structure.leakage_when
    assert all(value > 0 for value in values.values())
    for when in values:
        position = state_position(context, when)
        level = CORNER.vdd if not when.endswith("!Q") else 0.0
        assert abs(raw[f"s{position}_q"] - level) < 0.1 * CORNER.vdd, when
    assert max(move for move, _ in moves) < 0.01


@pytest.mark.parametrize("when, measure", [(HELD, "q"), (PARTNER, "cq")])
def test_q_off_its_level_fails(leakage, context, when, measure):
    _, _, _, raw = leakage
    position = state_position(context, when)
    changed = dict(raw)
    changed[f"s{position}_{measure}"] = CORNER.vdd / 2
    states = latch_states(context.structure, CORNER.vdd)
    with pytest.raises(CharacterizeError, match=re.escape(f"leakage state {when} ends with Q")):
        latch_readout(LATCH, "Q", states, changed, CORNER.vdd, 1.0)


@pytest.mark.parametrize("edit", ["missing", "garbled"])
def test_missing_or_garbled_measure_fails(leakage, product, context, tmp_path, edit):
    _, _, deck, _ = leakage
    output = product.runner.outputs[deck.name]
    name = f"s{state_position(context, HELD)}_q"
    line = re.search(rf"^{name} = .*$", output, re.MULTILINE)
    assert line
    replaced = "" if edit == "missing" else f"{name} = 2.1e-0g"
    runner = Replaying(tmp_path, output.replace(line.group(0), replaced))
    with pytest.raises(RunError, match=f"missing measure {name}"):
        runner.run([deck])


# --------------------------------------------------------------------------
# Operating-point cross-check
# --------------------------------------------------------------------------

def test_cross_check_with_operating_point_deck(leakage, product, context, subset, tmp_path):
    values, _, _, _ = leakage
    (tmp_path / ".spiceinit").write_text(BASELINE.simulator.init)
    (tmp_path / "deck.sp").write_text(OPERATING_POINT.read_text())
    (tmp_path / "models.spice").symlink_to(subset.of(LATCH))
    (tmp_path / "cell.spice").symlink_to(context.netlist)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    second = collect(run.stdout + run.stderr, ["high_p", "low_p", "high_q", "low_q"],
                     OPERATING_POINT.name)
    assert second["high_q"] > 0.9 * CORNER.vdd and second["low_q"] < 0.1 * CORNER.vdd

    scale = product.header.leakage_scale()
    written = {when: values[when] * scale for when in (HELD, PARTNER)}
    simulated = {PARTNER: second["high_p"], HELD: second["low_p"]}
    assert 0.5 < written[HELD] / simulated[HELD] < 2
    assert (written[HELD] > written[PARTNER]) == (simulated[HELD] > simulated[PARTNER])


# --------------------------------------------------------------------------
# Pin capacitance
# --------------------------------------------------------------------------

def test_capacitance_of_data_and_enable(product, context, subset):
    found = nominal.capacitance(product, context, CORNER, subset)
    assert sorted(found) == ["D", "SLEEP_B"]
    assert all(value > 0 and math.isfinite(value) for pair in found.values() for value in pair)


@pytest.fixture(scope="module")
def capacitance(product, context, subset):
    found = nominal.capacitance(product, context, CORNER, subset)
    deck, values = product.runner.kept[f"{CORNER.name}/{LATCH}/capacitance"]
    return found, deck, values


def pwl_of(text: str, source: str, window: str) -> list[float]:
    """The levels and times that one window of the deck gives a source."""
    part = text.split(f"* {window}\n")[1].split("\n\n")[0]
    found = re.search(rf"^alter @{source}\[pwl\] = \[ (.*) \]$", part, re.MULTILINE)
    return [float(value) for value in found.group(1).split()]


def test_enable_held_at_its_level_before_each_edge(capacitance):
    _, deck, values = capacitance
    for edge in ("r", "f"):
        assert abs(values[f"sleep_b_{edge}_held"]) < 1e-3, edge
    assert [name for name in deck.expected if name.endswith("_held")] == \
        ["sleep_b_r_held", "sleep_b_f_held"]

    # the latch opens at the op and closes, and the measured edge follows a settle
    rise = pwl_of(deck.text, "vsleep_b", "SLEEP_B rise")
    times, levels = rise[::2], rise[1::2]
    assert levels == [CORNER.vdd, CORNER.vdd, 0.0, 0.0, CORNER.vdd]
    assert times[3] - times[2] == pytest.approx(SETTLE_S)
    assert f"sleep_b_r_held find v(q) at={times[3]:.6e}" in deck.text
    assert f"integ i(vsleep_b) from={times[3] - START_S:.6e}" in deck.text

    fall = pwl_of(deck.text, "vsleep_b", "SLEEP_B fall")
    assert fall[1::2] == [CORNER.vdd, CORNER.vdd, 0.0]
    assert f"sleep_b_f_held find v(q) at={START_S:.6e}" in deck.text
    assert pwl_of(deck.text, "vd", "D rise")[1::2] == [0.0, 0.0, CORNER.vdd]


def answered(tmp_path, context, subset, values: dict) -> dict:
    session = Session(SETTINGS, tmp_path, Answering(tmp_path, values))
    return nominal.capacitance(session, context, CORNER, subset)


@pytest.mark.parametrize("measure", ["sleep_b_r_held", "sleep_b_f_held"])
@pytest.mark.parametrize("sign", [1, -1])
def test_q_just_inside_the_tolerance_passes(capacitance, context, subset, tmp_path, measure,
                                            sign):
    found, _, values = capacitance
    tolerance = LATCH_LEVEL_FRACTION * CORNER.vdd
    changed = dict(values, **{measure: sign * (tolerance - 1e-6)})
    assert answered(tmp_path, context, subset, changed) == found


@pytest.mark.parametrize("measure, edge", [("sleep_b_r_held", "rise"),
                                           ("sleep_b_f_held", "fall")])
@pytest.mark.parametrize("sign", [1, -1])
def test_q_just_past_the_tolerance_fails(capacitance, context, subset, tmp_path, measure, edge,
                                         sign):
    _, _, values = capacitance
    tolerance = LATCH_LEVEL_FRACTION * CORNER.vdd
    changed = dict(values, **{measure: sign * (tolerance + 1e-6)})
    message = (f"{LATCH} pin SLEEP_B {edge} at typical: Q at {sign * 0.18:g} V where the edge "
               f"starts, not within 0.18 V of its set level 0 V")
    with pytest.raises(CharacterizeError, match=re.escape(message)):
        answered(tmp_path, context, subset, changed)


@pytest.mark.parametrize("found", [None, math.nan])
def test_missing_or_garbled_q_fails_the_readout(capacitance, context, subset, tmp_path, found):
    _, _, values = capacitance
    changed = dict(values, sleep_b_r_held=found)
    with pytest.raises(CharacterizeError, match=re.escape(
            f"{LATCH} pin SLEEP_B rise at typical: Q was not measured where the edge starts")):
        answered(tmp_path, context, subset, changed)


def test_missing_q_fails_the_run(capacitance, product, tmp_path):
    _, deck, _ = capacitance
    output = product.runner.outputs[deck.name]
    line = re.search(r"^sleep_b_r_held\s*=.*$", output, re.MULTILINE)
    assert line
    runner = Replaying(tmp_path, output.replace(line.group(0), ""))
    with pytest.raises(RunError, match="missing measure sleep_b_r_held"):
        runner.run([deck])


def test_held_level_names_the_enable_only(context):
    structure = context.structure
    assert latch_held(structure, "SLEEP_B", CORNER.vdd) == Held(
        "Q", 0.0, LATCH_LEVEL_FRACTION * CORNER.vdd)
    assert latch_held(structure, "D", CORNER.vdd) is None
    combinational = dataclasses.replace(structure, sequential=[])
    assert latch_held(combinational, "SLEEP_B", CORNER.vdd) is None


@pytest.mark.parametrize("found, passes", [(1.8 - 0.18 + 1e-6, True), (1.8 - 0.18 - 1e-6, False),
                                           (1.8 + 0.18 - 1e-6, True), (1.8 + 0.18 + 1e-6, False),
                                           ("1.8", False), (True, False)])
def test_held_limits_on_both_sides_of_a_high_level(found, passes):
    held = Held("Q", 1.8, 0.18)
    if passes:
        check_held(held, "label", found)
        return
    with pytest.raises(CharacterizeError, match="^label: Q "):
        check_held(held, "label", found)


def test_capacitance_deck_of_an_enable_that_is_no_input_fails(context, subset):
    with pytest.raises(DeckError, match="enable EN is not an input of"):
        latch_capacitance_deck(
            name="typical/latch/capacitance", cell=LATCH, ports=context.ports, corner=CORNER,
            models=subset.of(LATCH), netlist=context.netlist, simulator=SETTINGS.simulator,
            supplies=context.supplies, inputs=["D", "SLEEP_B"], outputs=["Q"],
            side_levels=latch_side_levels(context.structure, CORNER.vdd), enable="EN",
            output="Q", full_swing_s=0.2e-9, load_pf=0.0005)


def test_enable_closes_before_its_rising_edge_only():
    lead, start = enable_lead(1.8, "rise", 20e-12, 0.2e-9, 1e-9)
    assert lead == [1.8, 20e-12, 1.8, 20e-12 + 0.2e-9, 0.0]
    assert start == pytest.approx(1.22e-9)
    assert enable_lead(1.8, "fall", 20e-12, 0.2e-9, 1e-9) == ([1.8], 20e-12)
    with pytest.raises(DeckError, match="enable edge 'up' is neither rise nor fall"):
        enable_lead(1.8, "up", 20e-12, 0.2e-9, 1e-9)


def test_side_levels_follow_the_latch_group(context):
    structure = context.structure
    assert latch_side_levels(structure, CORNER.vdd) == {
        "D": [("SLEEP_B", CORNER.vdd)], "SLEEP_B": [("D", 0.0)]}

    latch = structure.sequential[0]
    swapped = dataclasses.replace(structure, sequential=[SequentialStructure(
        kind=latch.kind, names=latch.names,
        attributes=dict(latch.attributes, data_in="SLEEP_B", enable="D"))])
    assert latch_side_levels(swapped, CORNER.vdd) == {
        "SLEEP_B": [("D", CORNER.vdd)], "D": [("SLEEP_B", 0.0)]}
