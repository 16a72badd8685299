# --------------------------------------------------------------------------
# test_sensitivity.py   parameterised copy and sensitivity decks in ngspice
# --------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.spice.decks import ArcPoint, DeckError, SampleArc, SensitivityRun, sensitivity_deck
from guardsig.spice.runner import Runner
from guardsig.stages.sensitivity import cell_model
from guardsig.stages.session import Session

ROOT = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
CORNER = BASELINE.corner("typical")
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
POINTS = ((0.01, 0.0005), (0.5, 0.02))


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    build = tmp_path_factory.mktemp("sensitivity")
    runner = Runner(build, jobs=2, progress=False)
    return Session(BASELINE, runner.build, runner)


@pytest.fixture(scope="module")
def latch(product):
    """The latch's two arcs at two points, windows sized from a nominal run."""
    subset = product.subset(CORNER.nominal)
    context = product.cell_context(LATCH, CORNER)
    jobs = product.arc_jobs(context, CORNER)
    points = list(POINTS)
    coarse = product.run_points([(job, points, None) for job in jobs], CORNER, subset,
                                "sensitivity_coarse")
    arcs = []
    for job, measured in zip(jobs, coarse):
        arc_points = []
        for (slew, load), values in zip(points, measured):
            rise, fall = product.estimates(values, job.sense)
            arc_points.append(ArcPoint(label=f"s{slew:g}_l{load:g}", slew_ns=slew,
                                       load_pf=load, full_swing_s=product.full_swing(slew),
                                       rise=rise, fall=fall))
        arcs.append(SampleArc(related_pin=job.related_pin, output=job.output, sense=job.sense,
                              sides=tuple(job.sides), points=tuple(arc_points),
                              sequence=job.sequence))
    return context, subset, arcs, cell_model(product, LATCH, subset)


def deck(product, latch, name, runs, netlist=None, copies=None, parameters=None,
         step_fraction=None):
    context, subset, arcs, model = latch
    return sensitivity_deck(
        name=name, cell=LATCH, ports=context.ports, corner=CORNER, models=subset.of(LATCH),
        copies=copies or model.copies, netlist=netlist or model.netlist,
        simulator=BASELINE.simulator, supplies=context.supplies, thresholds=product.thresholds,
        arcs=arcs, parameters=model.parameters if parameters is None else parameters,
        runs=runs, step_fraction=step_fraction or BASELINE.grid.step_fraction,
        margin=BASELINE.windows.margin)


# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------

def test_copy_at_zero_equals_the_kit_netlist(product, latch, tmp_path):
    """Every window of both latch arcs, the enable sequence among them, gives
    the same printed values on the copy with every variable at 0 as on the
    kit's own subcircuit and models."""
    context = latch[0]
    empty = tmp_path / "no_copies.spice"
    empty.write_text("* no copies\n")
    copy, kit = product.runner.run([
        deck(product, latch, "copy", [SensitivityRun("b")]),
        deck(product, latch, "kit", [SensitivityRun("b")], netlist=context.netlist,
             copies=empty, parameters=[])], label="identity")
    assert copy.keys() == kit.keys()
    assert len([name for name in copy if name.endswith("_d")]) == 2 * len(POINTS) * 2
    assert copy == kit


def test_a_variable_moves_only_where_it_is_set(product, latch):
    """The Q driver's nfet X6 at +1 slows Q falling and leaves Q rising within
    a small fraction of its own move; the runs of one deck are apart."""
    variable = "z_x6_swx_vth"
    base, moved = product.runner.run([
        deck(product, latch, "base", [SensitivityRun("b")]),
        deck(product, latch, "moved", [SensitivityRun("p", ((variable, 1.0),)),
                                       SensitivityRun("m", ((variable, -1.0),))])],
        label="moved")
    fall = moved["p_a0_p1_f_d"] - base["b_a0_p1_f_d"]
    back = moved["m_a0_p1_f_d"] - base["b_a0_p1_f_d"]
    rise = moved["p_a0_p1_r_d"] - base["b_a0_p1_r_d"]
    assert fall > 0.5e-12 and back < -0.5e-12
    assert abs(rise) < 0.2 * fall


def test_unknown_variable_is_refused(product, latch):
    with pytest.raises(DeckError, match="z_x99_vth0"):
        deck(product, latch, "bad", [SensitivityRun("p", (("z_x99_vth0", 1.0),))])


def test_latch_has_twenty_two_variables(latch):
    model = latch[3]
    assert len(model.variables) == 22
    assert len(model.parameters) == 22
    assert sorted({variable.term for variable in model.variables}) == \
        ["delvto", "swx_vth", "toxe", "voff", "vth0"]


def test_sensitivity_step_moves_the_changes_little(product, latch):
    """Three variables of the latch at the sensitivity step and at the nominal
    decks' step give +1 and -1 changes within 5 % or 0.05 ps of each other."""
    changes = {}
    for fraction in (BASELINE.grid.step_fraction, BASELINE.sensitivity_step):
        decks = [deck(product, latch, f"step{fraction}_base", [SensitivityRun("b")],
                      step_fraction=fraction)]
        for variable in ("z_x6_swx_vth", "z_x2_vth0", "z_x8_delvto"):
            decks.append(deck(product, latch, f"step{fraction}_{variable}",
                              [SensitivityRun("p", ((variable, 1.0),)),
                               SensitivityRun("m", ((variable, -1.0),))],
                              step_fraction=fraction))
        base, *moved = product.runner.run(decks, label=f"step {fraction}")
        for variable, values in zip(("x6", "x2", "x8"), moved):
            for name, value in values.items():
                run, window = name.split("_", 1)
                if run in ("p", "m") and window.endswith(("_d", "_t")):
                    changes.setdefault((variable, name), []).append(value - base[f"b_{window}"])
    assert len(changes) == 3 * 2 * 2 * len(POINTS) * 2 * 2
    for key, (fine, coarse) in changes.items():
        assert abs(coarse - fine) <= max(0.05 * abs(fine), 0.05e-12), (key, fine, coarse)
