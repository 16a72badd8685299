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
from guardsig.spice.measure import collect
from guardsig.spice.runner import RunError, Runner
from guardsig.stages import nominal
from guardsig.stages.latch.states import latch_readout, latch_side_levels, latch_states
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
