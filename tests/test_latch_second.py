# --------------------------------------------------------------------------
# test_latch_second.py   latch setup and hold boundaries by a sweep
# --------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.spice.runner import Runner
from guardsig.stages.latch import searches as latch
from guardsig.stages.session import Session

ROOT = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
CORNER = BASELINE.corner("typical")
CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
PORTS = ("D", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "Q")
DECK = ROOT / "tests" / "cases" / "latch_constraint_sweep.sp"

ENTRIES = [latch.Entry(kind="setup", edge="rise", related_ns=0.5, constrained_ns=0.5),
           latch.Entry(kind="hold", edge="fall", related_ns=0.5, constrained_ns=0.5)]

SLEW_LOWER  = 0.2       # kit's slew thresholds
SLEW_UPPER  = 0.8
HALF        = 0.5
DEGRADE     = 0.10      # violation_delay_degrade_pct of the kit
DISTURBANCE = 0.10      # share of the swing
REFERENCE_S = 4e-9      # lead of D for the delay with ample separation
LEAD_IN_S   = 0.2e-9
SETTLE_S    = 3e-9
STEP_S      = 2e-12
SIDE        = 10        # offsets each side of the value
INSIDE      = 2         # resolutions around the value left undecided
COUNT       = 4         # time points allowed per largest step

MEASURE = re.compile(r"^(t_sleep|t_data|q_end|q_low|q_high|t_q)\s*=\s*(\S+)", re.MULTILINE)
PROBE = re.compile(r"^probe (\S+)$", re.MULTILINE)


@dataclass
class Run:
    offset_ns: float
    delay_ns: float | None
    end: float
    low: float
    high: float
    passed: bool = False


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    build = tmp_path_factory.mktemp("latch_second")
    runner = Runner(build, jobs=2, progress=False)
    return Session(BASELINE, runner.build, runner)


@pytest.fixture(scope="module")
def context(product):
    made = product.cell_context(CELL, CORNER)
    vdd = CORNER.vdd
    assert made.ports == PORTS
    assert dict(made.supplies) == {"VGND": 0.0, "VNB": 0.0, "VPB": vdd, "VPWR": vdd}
    return made


@pytest.fixture(scope="module")
def subset(product):
    return product.subset(CORNER.nominal)


@pytest.fixture(scope="module")
def found(product, context, subset):
    return latch.search(product, context, CORNER, subset, ENTRIES)


def test_kit_thresholds(product):
    """The sweep's ramps and crossings assume these thresholds."""
    thresholds = product.thresholds
    assert (thresholds.input_rise, thresholds.input_fall) == (HALF, HALF)
    assert (thresholds.output_rise, thresholds.output_fall) == (HALF, HALF)
    assert (thresholds.lower_rise, thresholds.upper_rise) == (SLEW_LOWER, SLEW_UPPER)
    assert (thresholds.lower_fall, thresholds.upper_fall) == (SLEW_LOWER, SLEW_UPPER)


# --------------------------------------------------------------------------
# Sweep deck
# --------------------------------------------------------------------------

def text(value: float) -> str:
    return f"{value:.9e}"


def sweep_deck(entry, leads: list[float], models: Path, netlist: Path) -> str:
    vdd = CORNER.vdd
    data_swing = entry.constrained_ns * 1e-9 / (SLEW_UPPER - SLEW_LOWER)
    close_swing = entry.related_ns * 1e-9 / (SLEW_UPPER - SLEW_LOWER)
    close_middle = LEAD_IN_S + max(close_swing / 2, max(leads) + data_swing / 2)
    window_end = close_middle + max(close_swing / 2, data_swing / 2 - min(leads)) + SETTLE_S
    window_end = math.ceil(window_end / 1e-12) * 1e-12
    run_end = window_end + STEP_S
    data_old, data_new = (0.0, vdd) if entry.edge == "rise" else (vdd, 0.0)
    options = " ".join(f"{key}={value}" for key, value in sorted(BASELINE.options.items()))

    return DECK.read_text().format(
        cell=CELL, label=f"{entry.kind} {entry.edge} at {CORNER.name}", models=models,
        netlist=netlist, temp=CORNER.temp, options=options, vdd=vdd,
        load=text(BASELINE.grid.load_min_pf * 1e-12),
        close_start=text(close_middle - close_swing / 2),
        close_end=text(close_middle + close_swing / 2), close_middle=text(close_middle),
        data_old=data_old, data_new=data_new, data_half=text(data_swing / 2),
        data_swing=text(data_swing), data_edge=entry.edge, half=vdd * HALF,
        leads=" ".join(text(lead) for lead in leads), step=text(STEP_S),
        count=COUNT * math.ceil(run_end / STEP_S), run_end=text(run_end),
        window_end=text(window_end))


def simulate(deck: str, folder: Path, leads: list[float]) -> list[dict[str, float]]:
    """Measures of each run in lead order. t_q is absent where Q never crossed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(BASELINE.simulator.init)
    (folder / "sweep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=300)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice exited {result.returncode}, log in {folder}"

    blocks = PROBE.split(result.stdout)[1:]
    printed = [float(lead) for lead in blocks[0::2]]
    assert printed == [float(text(lead)) for lead in leads], f"runs missing, log in {folder}"
    runs = []
    for lead, block in zip(leads, blocks[1::2]):
        values = {name: float(value) for name, value in MEASURE.findall(block)}
        missing = {"t_sleep", "t_data", "q_end", "q_low", "q_high"} - set(values)
        assert not missing, f"lead {lead:.6e} s lacks {sorted(missing)}, log in {folder}"
        # a linear ramp crosses exactly where it was placed
        assert abs(values["t_sleep"] - values["t_data"] - lead) < 0.01e-12, \
            f"lead {lead:.6e} s was simulated as {values['t_sleep'] - values['t_data']:.6e} s"
        runs.append(values)
    return runs


# --------------------------------------------------------------------------
# Verdicts
# --------------------------------------------------------------------------

def judged(entry, offsets_ns: list[float], values: list[dict], reference_s: float | None
           ) -> list[Run]:
    vdd = CORNER.vdd
    old, new = (0.0, vdd) if entry.edge == "rise" else (vdd, 0.0)
    runs = []
    for offset, measured in zip(offsets_ns, values, strict=True):
        crossed = "t_q" in measured
        delay = measured["t_q"] - measured["t_data"] if crossed else None
        run = Run(offset_ns=offset, delay_ns=None if delay is None else delay * 1e9,
                  end=measured["q_end"], low=measured["q_low"], high=measured["q_high"])
        if entry.kind == "setup":
            run.passed = (crossed and delay <= (1 + DEGRADE) * reference_s
                          and abs(run.end - new) <= DISTURBANCE * vdd)
        else:
            strayed = vdd - run.low if old == vdd else run.high
            run.passed = strayed < DISTURBANCE * vdd
        runs.append(run)
    return runs


def table(entry, value_ns: float, resolution_ns: float, runs: list[Run]) -> str:
    lines = [f"{entry.kind} {entry.edge}, value {value_ns:.6f} ns, resolution "
             f"{resolution_ns * 1000:.4f} ps",
             f"{'offset ns':>12} {'steps':>6} {'delay ps':>9} {'Q end':>8} {'Q low':>8} "
             f"{'Q high':>8}  verdict"]
    for run in runs:
        steps = (run.offset_ns - value_ns) / resolution_ns
        delay = "none" if run.delay_ns is None else f"{run.delay_ns * 1000:.2f}"
        lines.append(f"{run.offset_ns:12.6f} {steps:6.1f} {delay:>9} {run.end:8.4f} "
                     f"{run.low:8.4f} {run.high:8.4f}  {'pass' if run.passed else 'fail'}")
    return "\n".join(lines)


def boundary(runs: list[Run]) -> str:
    """Midpoint between the last failing and the first passing offset."""
    verdicts = [run.passed for run in runs]
    changes = [index for index in range(1, len(runs)) if verdicts[index] != verdicts[index - 1]]
    if len(changes) != 1 or verdicts[0]:
        return f"verdicts change {len(changes)} times, first {verdicts[0]}"
    middle = (runs[changes[0] - 1].offset_ns + runs[changes[0]].offset_ns) / 2
    return f"boundary {middle:.6f} ns"


# --------------------------------------------------------------------------
# Boundary of the written value
# --------------------------------------------------------------------------

@pytest.mark.parametrize("entry", ENTRIES, ids=lambda entry: entry.tag)
def test_boundary_near_written_value(entry, found, context, subset, tmp_path):
    value, resolution = found[entry].value_ns, found[entry].resolution_ns
    assert resolution == pytest.approx(8 / 2**13, rel=1e-9)
    # The offsets lie halfway between the search's own grid points, so none
    # repeats one of its probes.
    offsets = [value + (step + 0.5) * resolution for step in range(-SIDE, SIDE)]

    # A setup offset is how far D leads the closing edge, a hold offset how far it trails.
    sign = 1 if entry.kind == "setup" else -1
    leads = [sign * offset * 1e-9 for offset in offsets]
    if entry.kind == "setup":
        leads.insert(0, REFERENCE_S)
    values = simulate(sweep_deck(entry, leads, subset.of(CELL), context.netlist), tmp_path,
                      leads)

    reference = None
    if entry.kind == "setup":
        first = values.pop(0)
        new = CORNER.vdd if entry.edge == "rise" else 0.0
        assert "t_q" in first and abs(first["q_end"] - new) <= DISTURBANCE * CORNER.vdd, \
            "Q did not switch with ample separation"
        reference = first["t_q"] - first["t_data"]
    runs = judged(entry, offsets, values, reference)
    report = table(entry, value, resolution, runs)
    print(report)

    passing = [run for run in runs if run.offset_ns >= value + INSIDE * resolution]
    violating = [run for run in runs if run.offset_ns <= value - INSIDE * resolution]
    assert len(passing) == len(violating) == SIDE - INSIDE
    assert all(run.passed for run in passing), f"{boundary(runs)}\n{report}"
    assert not any(run.passed for run in violating), f"{boundary(runs)}\n{report}"
