# --------------------------------------------------------------------------
# test_convergence.py   step count limit and step halving on kit cells
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.core.names import output_tables
from guardsig.spice.decks import ArcPoint, Estimate, START_S
from guardsig.spice.measure import parse_values
from guardsig.spice.runner import Deck, RunError, Runner
from guardsig.stages.session import Session

ROOT = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
JOBS = 2

LIMIT_CELL   = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
LIMIT_CORNER = "typical"
LIMIT_SLEW   = BASELINE.grid.slew_ns[3]
WORST_POINT  = (max(BASELINE.grid.slew_ns), BASELINE.grid.load_min_pf)

STEP_PCT = 0.1
STEP_PS  = 0.1

STOP_LINE = re.compile(r"^stop after (\d+)$", re.MULTILINE)
TRAN_LINE = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)
EDGES = {"rise": 0, "fall": 1}
QUANTITIES = ("delay", "transition")


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("convergence"), jobs=JOBS, progress=False)


@pytest.fixture(scope="module")
def product(runner):
    return Session(BASELINE, runner.build, runner)


@pytest.fixture(scope="module")
def halved(runner):
    grid = dataclasses.replace(BASELINE.grid, step_fraction=BASELINE.grid.step_fraction / 2)
    return Session(dataclasses.replace(BASELINE, grid=grid), runner.build, runner)


@pytest.fixture(scope="module")
def subsets(product):
    written = {}

    def subset(corner):
        if corner.name not in written:
            written[corner.name] = product.subset(corner.nominal)
        return written[corner.name]

    return subset


def coarse_estimates(bench, jobs, corner, subset, point) -> list[tuple[Estimate, Estimate]]:
    """Window estimates from a run without estimates, as the grid refinement makes them."""
    measured = bench.run_points([(job, [point], None) for job in jobs], corner, subset, "coarse")
    return [bench.estimates(values, job.sense) for job, [values] in zip(jobs, measured)]


def point_deck(bench, job, corner, subset, point, estimate, tag) -> Deck:
    slew, load = point
    arc_point = ArcPoint(label=f"s{slew:g}_l{load:g}", slew_ns=slew, load_pf=load,
                         full_swing_s=bench.full_swing(slew), rise=estimate[0], fall=estimate[1])
    return bench.deck(job, corner, subset, [arc_point], tag)


# --------------------------------------------------------------------------
# Deck copies
# --------------------------------------------------------------------------

def count_name(window) -> str:
    return window.points_measure


def with_count(deck: Deck, position: int, count: int) -> Deck:
    """Copy whose window at position stops after count time points."""
    matches = list(STOP_LINE.finditer(deck.text))
    assert len(matches) == len(deck.windows), \
        f"deck {deck.name}: {len(matches)} stop lines for {len(deck.windows)} windows"
    assert int(matches[position].group(1)) == deck.windows[position].count
    start, end = matches[position].span(1)
    text = deck.text[:start] + str(count) + deck.text[end:]
    windows = list(deck.windows)
    windows[position] = dataclasses.replace(windows[position], count=count)
    return dataclasses.replace(deck, name=f"{deck.name}/stop{position}_{count}", text=text,
                               windows=windows)


def tran_lines(deck: Deck) -> list[tuple[float, float]]:
    """Largest step and end time of every window, as rendered."""
    found = [(float(step), float(tstop)) for step, tstop, tmax in TRAN_LINE.findall(deck.text)
             if step == tmax]
    assert len(found) == len(deck.windows), \
        f"deck {deck.name}: {len(found)} tran lines for {len(deck.windows)} windows"
    return found


# --------------------------------------------------------------------------
# Count limit
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def limit(product, subsets):
    corner = BASELINE.corner(LIMIT_CORNER)
    context = product.cell_context(LIMIT_CELL, corner)
    [job] = product.arc_jobs(context, corner)
    subset = subsets(corner)
    point = (LIMIT_SLEW, BASELINE.grid.load_min_pf)
    [estimate] = coarse_estimates(product, [job], corner, subset, point)
    deck = point_deck(product, job, corner, subset, point, estimate, "limit")
    assert len(deck.windows) == 2

    [values] = product.runner.run([deck], label="limit")
    needs = []
    for window in deck.windows:
        points = values[count_name(window)]
        assert points == int(points) and points > 2, f"{window.point}: {points} time points"
        needs.append(int(points))
    return deck, values, needs


def test_counts_cover_need(limit):
    deck, _, needs = limit
    counts = [int(count) for count in STOP_LINE.findall(deck.text)]
    for window, count, need in zip(deck.windows, counts, needs):
        assert count > need, f"{window.point}: stop after {count}, {need} time points needed"


# ngspice 45 counts stored (accepted) time points with the t = 0 point
# included, never Newton iterations or rejected steps.
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("shortfall", [1, 2])
def test_stop_after_counts_time_points(product, limit, edge, shortfall):
    deck, _, needs = limit
    position = EDGES[edge]
    count = needs[position] - shortfall
    output = product.runner.simulate(with_count(deck, position, count))
    values = parse_values(output)
    for other, window in enumerate(deck.windows):
        expected = count if other == position else needs[other]
        assert values.get(count_name(window)) == expected, \
            f"{window.point}: {values.get(count_name(window))} time points, {expected} expected"
    stopped = deck.windows[position]
    assert values[stopped.end_measure] < stopped.tstop


@pytest.mark.parametrize("edge", EDGES)
def test_count_one_below_need_fails(product, limit, edge):
    deck, _, needs = limit
    position = EDGES[edge]
    limited = with_count(deck, position, needs[position] - 1)
    with pytest.raises(RunError) as failure:
        product.runner.run([limited], label="limit short")
    message = str(failure.value)
    assert limited.name in message
    assert "step count limit" in message
    for other, window in enumerate(deck.windows):
        assert (window.point in message) == (other == position), message


@pytest.mark.parametrize("edge", EDGES)
def test_count_before_edge_names_limit(product, limit, edge):
    deck, _, _ = limit
    position = EDGES[edge]
    count = 10
    step, _ = tran_lines(deck)[position]
    assert (count - 1) * step < START_S, "the stop must fall before the input ramp"
    limited = with_count(deck, position, count)
    with pytest.raises(RunError) as failure:
        product.runner.run([limited], label="limit early")
    message = str(failure.value)
    assert limited.name in message
    assert deck.windows[position].point in message, message
    assert "step count limit" in message, message


# In ngspice 45 a count equal to the need lets the window finish, but the
# interrupt is kept and stops the next tran after its first point, so the
# product fails such a window on its own point.
@pytest.mark.parametrize("edge", EDGES)
def test_count_equal_to_need_fails_on_its_point(product, limit, edge):
    deck, _, needs = limit
    position = EDGES[edge]
    limited = with_count(deck, position, needs[position])
    with pytest.raises(RunError) as failure:
        product.runner.run([limited], label="limit exact")
    message = str(failure.value)
    assert "step count limit" in message
    assert f"{needs[position]} time points used of {needs[position]}" in message
    for other, window in enumerate(deck.windows):
        assert (window.point in message) == (other == position), message


@pytest.mark.parametrize("edge", EDGES)
def test_count_one_above_need_passes(product, limit, edge):
    deck, values, needs = limit
    position = EDGES[edge]
    [spare] = product.runner.run([with_count(deck, position, needs[position] + 1)],
                                 label="limit spare")
    assert spare == values


# --------------------------------------------------------------------------
# Step halving
# --------------------------------------------------------------------------

def step_shift(step_value: float, half_value: float) -> tuple[float, float]:
    """Move of a measure between the two steps and the move allowed, in ps."""
    for value in (step_value, half_value):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"measure {value!r} is not a number")
    return step_value - half_value, max(STEP_PCT / 100 * abs(half_value), STEP_PS)


def within_step_bound(step_value: float, half_value: float) -> bool:
    moved, allowed = step_shift(step_value, half_value)
    return abs(moved) < allowed


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("half_value, allowed", [(1000.0, 1.0), (20.0, STEP_PS)])
def test_step_bound_edges(sign, half_value, allowed):
    assert within_step_bound(half_value + sign * allowed * 0.999, half_value)
    assert not within_step_bound(half_value + sign * allowed * 1.001, half_value)


@pytest.mark.parametrize("step_value, half_value", [
    (None, 50.0), (50.0, None), (math.nan, 50.0), (50.0, math.inf), ("50.0", 50.0)])
def test_step_bound_refuses_garbage(step_value, half_value):
    with pytest.raises(ValueError, match="not a number"):
        within_step_bound(step_value, half_value)


def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


@pytest.mark.parametrize("corner_name", [corner.name for corner in BASELINE.corners])
@pytest.mark.parametrize("cell", BASELINE.cells, ids=short)
def test_step_halving(product, halved, subsets, cell, corner_name):
    corner = BASELINE.corner(corner_name)
    context = product.cell_context(cell, corner)
    jobs = product.arc_jobs(context, corner)
    subset = subsets(corner)
    estimates = coarse_estimates(product, jobs, corner, subset, WORST_POINT)
    step_decks = [point_deck(product, job, corner, subset, WORST_POINT, estimate, "step")
                  for job, estimate in zip(jobs, estimates)]
    half_decks = [point_deck(halved, job, corner, subset, WORST_POINT, estimate, "half step")
                  for job, estimate in zip(jobs, estimates)]

    # windows halved
    steps = {}
    for job, step_deck, half_deck in zip(jobs, step_decks, half_decks):
        for window, (step, tstop), (half, half_tstop) in zip(
                step_deck.windows, tran_lines(step_deck), tran_lines(half_deck)):
            assert half_tstop == tstop, f"{job.label} {window.point}: window end moved"
            assert half == pytest.approx(step / 2, rel=2e-6), \
                f"{job.label} {window.point}: step {step:.4g} s, half step {half:.4g} s"
            steps[(job.label, window.point.split()[-1])] = step

    # measures
    results = product.runner.run(step_decks + half_decks, label=f"{corner.name} halving")
    scale = product.time_scale * 1e12
    misses = []
    for job, step_values, half_values in zip(jobs, results[:len(jobs)], results[len(jobs):]):
        step_library = product.measures(step_values, "p0", job.sense)
        half_library = product.measures(half_values, "p0", job.sense)
        for edge in EDGES:
            for quantity, table in zip(QUANTITIES, output_tables(edge, job.sense)):
                step_ps, half_ps = step_library[table] * scale, half_library[table] * scale
                moved, allowed = step_shift(step_ps, half_ps)
                if abs(moved) >= allowed:
                    step = steps[(job.label, edge)] * 1e12
                    misses.append(f"{job.label} {quantity}, input {edge}: {step_ps:.4f} ps at "
                                  f"a {step:.4f} ps step, {half_ps:.4f} ps at half the step, "
                                  f"moved {moved:+.4f} ps (allowed {allowed:.4f} ps)")
    assert not misses, (f"{short(cell)} at {corner.name}, slew {WORST_POINT[0]} ns, "
                        f"load {WORST_POINT[1]} pF:\n" + "\n".join(misses))
