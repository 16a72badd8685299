# --------------------------------------------------------------------------
# test_sensitivity_hand.py   one sensitivity against a hand threshold shift
# --------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.spice.decks import ArcPoint, START_S, SampleArc, SensitivityRun, sensitivity_deck
from guardsig.spice.netlist import subcircuit
from guardsig.spice.runner import Runner
from guardsig.stages.sensitivity import cell_model, window_values
from guardsig.stages.session import Session

ROOT = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
CORNER = BASELINE.corner("typical")
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
DECK = ROOT / "tests" / "cases" / "sensitivity_hand.sp"

SLEW_NS  = 0.282311
LOAD_PF  = 0.0094929
VARIABLE = "z_x3_swx_vth"
TABLE    = "cell_fall"

# X3 as the kit netlist sizes it, in the units the device block sees
LENGTH = 0.15
WIDTH  = 0.42
MULT   = 1

STEP_S    = 0.5e-12
SETTLE_S  = 0.3e-9
TOLERANCE = 0.25

SWX_VTH = ("sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
           "/sqrt(l*w*mult)")
DELVTO = "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"
MEASURE = re.compile(r"^(zero_d|plus_d|minus_d) = (\S+)$", re.MULTILINE)


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    build = tmp_path_factory.mktemp("sensitivity_hand")
    runner = Runner(build, jobs=2, progress=False)
    return Session(BASELINE, runner.build, runner)


@pytest.fixture(scope="module")
def subset(product):
    return product.subset(CORNER.nominal)


@pytest.fixture(scope="module")
def shift(subset) -> float:
    """Threshold move of X3 at +1 sigma, from the text of the cell's tt subset."""
    text = subset.of(CELL).read_text()
    assert SWX_VTH in text and DELVTO in text
    sigma = float(re.search(r"^\+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = (\S+)", text,
                            re.MULTILINE).group(1))
    factor = float(re.search(r"^\.param mismatch_factor=(\S+)$", text, re.MULTILINE).group(1))
    assert (sigma, factor) == (3.356e-3, 1.0)

    swx_vth = sigma * factor / math.sqrt(LENGTH * WIDTH * MULT)
    return swx_vth * ((0.008 * 8 / LENGTH + 0.992) * (0.035 * 7 / WIDTH + 0.965)
                      * (0.001 * 56 / (WIDTH * LENGTH) + 0.999))


@pytest.fixture(scope="module")
def bench(product, subset):
    """Cell fall of the bench's base run and of both runs of the variable, in ns."""
    context = product.cell_context(CELL, CORNER)
    [job] = product.arc_jobs(context, CORNER)
    points = [(SLEW_NS, LOAD_PF)]
    [[values]] = product.run_points([(job, points, None)], CORNER, subset, "hand_coarse")
    rise, fall = product.estimates(values, job.sense)
    point = ArcPoint(label=f"s{SLEW_NS:g}_l{LOAD_PF:g}", slew_ns=SLEW_NS, load_pf=LOAD_PF,
                     full_swing_s=product.full_swing(SLEW_NS), rise=rise, fall=fall)
    arc = SampleArc(related_pin=job.related_pin, output=job.output, sense=job.sense,
                    sides=tuple(job.sides), points=(point,), sequence=job.sequence)
    model = cell_model(product, CELL, subset)

    def deck(name, runs):
        return sensitivity_deck(
            name=name, cell=CELL, ports=context.ports, corner=CORNER, models=subset.of(CELL),
            copies=model.copies, netlist=model.netlist, simulator=BASELINE.simulator,
            supplies=context.supplies, thresholds=product.thresholds, arcs=[arc],
            parameters=model.parameters, runs=runs, step_fraction=BASELINE.grid.step_fraction,
            margin=BASELINE.windows.margin)

    decks = [deck("hand_base", [SensitivityRun("b")]),
             deck("hand_moved", [SensitivityRun("p", ((VARIABLE, 1.0),)),
                                 SensitivityRun("m", ((VARIABLE, -1.0),))])]
    results = product.runner.run(decks, label="hand")
    key = (job.label, TABLE, SLEW_NS, LOAD_PF)
    found = {run: window_values(product, job, 0, points, run, values, made)[key]
             for run, values, made in (("b", results[0], decks[0]), ("p", results[1], decks[1]),
                                       ("m", results[1], decks[1]))}
    return model, found


@pytest.fixture(scope="module")
def hand(product, subset, shift, tmp_path_factory):
    """Output fall delay in ns with X3's threshold at 0, +dV and -dV."""
    vdd = CORNER.vdd
    swing = product.full_swing(SLEW_NS)
    ramp = f"0 0 {START_S:.6e} 0 {START_S + swing:.6e} {vdd}"
    text = DECK.read_text().format(
        cell=CELL, corner=CORNER.name, models=subset.of(CELL), temp=CORNER.temp,
        options=" ".join(f"{key}={value}" for key, value in sorted(BASELINE.options.items())),
        vdd=vdd, ramp=ramp, load=f"{LOAD_PF * 1e-12:.6e}", step=f"{STEP_S:.3e}",
        tstop=f"{START_S + swing + SETTLE_S:.6e}",
        input_level=product.thresholds.input_rise * vdd,
        output_level=product.thresholds.output_fall * vdd,
        plus_shift=f"{-shift:.9e}", minus_shift=f"{shift:.9e}")

    folder = tmp_path_factory.mktemp("hand_deck")
    (folder / ".spiceinit").write_text(BASELINE.simulator.init)
    (folder / "hand.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=120)
    (folder / "hand.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice exited {result.returncode}, log in {folder}"
    found = {name: float(value) * 1e9 for name, value in MEASURE.findall(result.stdout)}
    assert sorted(found) == ["minus_d", "plus_d", "zero_d"], f"log in {folder}"
    return found


def agrees(bench_change: float, hand_change: float) -> bool:
    return (bench_change * hand_change > 0
            and abs(bench_change - hand_change) <= TOLERANCE * abs(hand_change))


# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------

def test_hand_shift_from_the_model_text(shift):
    print(f"dV = {shift * 1e3:.4f} mV")
    assert shift == pytest.approx(0.05545, rel=1e-3)


def test_hand_deck_holds_the_kit_transistors():
    """The deck's devices are the kit cell's, with X3's gate on its own node."""
    kit = [line.lower().split() for line in
           subcircuit(BASELINE.kit.netlist, CELL).text.splitlines()[1:-1]]
    deck = [line.split() for line in DECK.read_text().splitlines()
            if re.match(r"x\d ", line)]
    assert len(deck) == len(kit) == 5
    kit[3][2] = "g3"
    assert deck == kit


def test_variable_stands_for_both_nfets(bench):
    model, _ = bench
    [variable] = [variable for variable in model.variables if variable.name == VARIABLE]
    assert (variable.count, variable.members) == (2, ("X3", "X4"))


def test_nominal_delays_agree(bench, hand):
    _, found = bench
    print(f"cell_fall at 0: bench {found['b'] * 1e3:.3f} ps, hand {hand['zero_d'] * 1e3:.3f} ps")
    assert hand["zero_d"] == pytest.approx(found["b"], rel=0.005)


def test_bench_changes_agree_with_hand_changes(bench, hand):
    """+1 sigma slows the output fall, -1 sigma speeds it up, each within 25 %."""
    _, found = bench
    bench_plus, bench_minus = found["p"] - found["b"], found["m"] - found["b"]
    hand_plus, hand_minus = hand["plus_d"] - hand["zero_d"], hand["minus_d"] - hand["zero_d"]
    print(f"cell_fall change at +1: bench {bench_plus * 1e3:+.3f} ps, hand "
          f"{hand_plus * 1e3:+.3f} ps, ratio {bench_plus / hand_plus:.3f}")
    print(f"cell_fall change at -1: bench {bench_minus * 1e3:+.3f} ps, hand "
          f"{hand_minus * 1e3:+.3f} ps, ratio {bench_minus / hand_minus:.3f}")
    assert hand_plus > 0 > hand_minus
    assert agrees(bench_plus, hand_plus)
    assert agrees(bench_minus, hand_minus)


def test_comparison_refuses_factor_two_and_swapped_sign(bench, hand):
    _, found = bench
    for run, measure in (("p", "plus_d"), ("m", "minus_d")):
        bench_change = found[run] - found["b"]
        hand_change = hand[measure] - hand["zero_d"]
        for wrong in (2 * hand_change, hand_change / 2, -hand_change):
            assert not agrees(wrong, hand_change)
        for wrong in (2 * bench_change, bench_change / 2, -bench_change):
            assert not agrees(wrong, hand_change)
    assert not agrees(found["m"] - found["b"], hand["plus_d"] - hand["zero_d"])
