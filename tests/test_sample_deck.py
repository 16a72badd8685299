# --------------------------------------------------------------------------
# test_sample_deck.py   Monte Carlo sample decks on a kit cell
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.core.names import EDGES, output_tables
from guardsig.spice.decks import (ArcPoint, DeckError, SEED_MAX, START_S, SampleArc, number,
                                  sample_deck)
from guardsig.spice.runner import Deck, RunError, Runner
from guardsig.stages.montecarlo import sigma_axis
from guardsig.stages.session import Session

ROOT = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
CORNER = BASELINE.corner("typical")
CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
JOBS = 3

SEED = 1101
OTHER_SEED = 1102
SLEWS = (0.01, 0.122474)
LOADS = (0.0005, 0.01088064)
NOMINAL_PS = 0.1

WINDOW = re.compile(r"^\* point (\S+) (\S+) (rise|fall)$", re.MULTILINE)


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    build = tmp_path_factory.mktemp("sample_deck")
    runner = Runner(build, jobs=JOBS, progress=False)
    return Session(BASELINE, runner.build, runner)


@pytest.fixture(scope="module")
def context(product):
    return product.cell_context(CELL, CORNER)


@pytest.fixture(scope="module")
def jobs(product, context):
    found = {job.related_pin: job for job in product.arc_jobs(context, CORNER)}
    assert sorted(found) == ["A", "SLEEP"]
    return [found["A"], found["SLEEP"]]


@pytest.fixture(scope="module")
def subsets(product):
    return {section: product.subset(section) for section in (CORNER.nominal, CORNER.mismatch)}


@pytest.fixture(scope="module")
def nominal(product, jobs, subsets):
    """Estimates from a coarse nominal pass, then the nominal arc decks' own values."""
    grid = [(slew, load) for slew in SLEWS for load in LOADS]
    coarse = product.run_points([(job, grid, None) for job in jobs], CORNER,
                                subsets[CORNER.nominal], "sample_coarse")
    estimates = []
    for job, measured in zip(jobs, coarse):
        estimates.append({point: product.estimates(values, job.sense)
                          for point, values in zip(grid, measured)})
    fine = product.run_points([(job, grid, found) for job, found in zip(jobs, estimates)],
                              CORNER, subsets[CORNER.nominal], "sample_fine")
    points = []
    for found in estimates:
        points.append([ArcPoint(label=f"s{slew:g}_l{load:g}", slew_ns=slew, load_pf=load,
                                full_swing_s=product.full_swing(slew),
                                rise=found[(slew, load)][0], fall=found[(slew, load)][1])
                       for slew, load in grid])
    return points, fine


def sample_arcs(jobs, points, picks=None) -> list[SampleArc]:
    """Both arcs at the given points, or (arc, point positions) pairs in order."""
    picks = picks or [(position, range(len(points[position]))) for position in range(len(jobs))]
    return [SampleArc(related_pin=jobs[arc].related_pin, output=jobs[arc].output,
                      sense=jobs[arc].sense, sides=tuple(jobs[arc].sides),
                      points=tuple(points[arc][position] for position in positions))
            for arc, positions in picks]


def deck_of(product, context, models_path, arcs, seed=SEED, name=None, simulator=None,
            retry=None) -> Deck:
    return sample_deck(
        name=name or f"typical/{CELL}/sample{seed}", cell=CELL, ports=context.ports,
        corner=CORNER, models=models_path, netlist=context.netlist,
        simulator=BASELINE.simulator if simulator is None else simulator,
        supplies=context.supplies, thresholds=product.thresholds, arcs=arcs, seed=seed,
        step_fraction=BASELINE.grid.step_fraction, margin=BASELINE.windows.margin,
        retry=retry)


def run(product, decks: list[Deck], folder: str) -> list[dict]:
    """Run in a runner of its own, so no value comes from another test's cache."""
    runner = Runner(product.build / folder, jobs=JOBS, progress=False)
    return runner.run(decks, label=folder)


# --------------------------------------------------------------------------
# Sigma grid
# --------------------------------------------------------------------------

def test_sigma_axis_odd_and_even():
    assert sigma_axis([1, 2, 3]) == (1.0, 2.0, 3.0)
    assert sigma_axis([0.01, 0.02, 0.05, 0.1, 0.2]) == (0.01, 0.05, 0.2)
    assert sigma_axis([0.01, 0.02, 0.05, 0.1]) == (0.01, 0.02, 0.1)


@pytest.mark.parametrize("index", [[], [0.01, 0.02], [0.02, 0.01, 0.05], [0.01, 0.05, 0.02],
                                   [0.01, 0.01, 0.02], [0.01, float("nan"), 0.05],
                                   [0.01, 0.02, float("inf")]])
def test_sigma_axis_refuses(index):
    with pytest.raises(DeckError, match="three or more increasing"):
        sigma_axis(index)


@pytest.mark.parametrize("index", [["0.01", "nokit", "1.5"], [0.01, None, 1.5], 0.01])
def test_sigma_axis_garbled(index):
    with pytest.raises(DeckError, match="is not a list of numbers"):
        sigma_axis(index)


# --------------------------------------------------------------------------
# Rendered deck
# --------------------------------------------------------------------------

def test_layout(product, context, jobs, nominal, subsets):
    points, _ = nominal
    deck = deck_of(product, context, subsets[CORNER.mismatch].of(CELL), sample_arcs(jobs, points))
    text = deck.text
    lines = text.splitlines()

    assert lines[0] == f"* guardsig sample {CELL} at typical seed {SEED}"
    assert lines.count(f".option seed={SEED}") == 1
    assert f'.include "{subsets[CORNER.mismatch].of(CELL)}"' in text
    assert deck.includes == [subsets[CORNER.mismatch].of(CELL), context.netlist]
    assert [line for line in lines if line.startswith("xdut ")] == \
        [f"xdut a sleep vgnd vnb vpb vpwr x {CELL}"]
    assert "va a 0 pwl(0 0)" in lines and "vsleep sleep 0 pwl(0 0)" in lines
    assert not re.search(r"^\s*(reset|alterparam)\b", text, re.MULTILINE)
    assert text.count("\ntran ") == len(deck.windows) == 16

    # side levels are set once per arc, before its first window
    first, second = text.split("* arc a1 ")
    assert first.count("alter @vsleep[pwl] = [ 0 0.000000e+00 ]") == 1
    assert second.count("alter @va[pwl] = [ 0 1.800000e+00 ]") == 1
    assert second.index("alter @va[pwl] = [ 0 1.800000e+00 ]") < second.index("\ntran ")
    assert "alter @va[pwl] = [ 0.0" in first and "alter @vsleep[pwl] = [ 0.0" in second


def test_names(product, context, jobs, nominal, subsets):
    points, _ = nominal
    deck = deck_of(product, context, subsets[CORNER.mismatch].of(CELL), sample_arcs(jobs, points))
    expected = [f"a{arc}_p{point}_{edge}_{quantity}" for arc in range(2) for point in range(4)
                for edge in "rf" for quantity in "dt"]
    assert deck.expected == expected
    assert [window.end_measure for window in deck.windows] == \
        [f"a{arc}_p{point}_{edge}_end" for arc in range(2) for point in range(4) for edge in "rf"]
    assert deck.windows[0].point == "A->X s0.01_l0.0005 input rise"
    assert deck.windows[-1].point == "SLEEP->X s0.122474_l0.0108806 input fall"
    for name in expected:
        assert len(re.findall(rf"^meas tran {name} ", deck.text, re.MULTILINE)) == 1
    labels = [f"s{slew:g}_l{load:g}" for slew in SLEWS for load in LOADS]
    assert [match.groups() for match in WINDOW.finditer(deck.text)] == \
        [(f"a{arc}", label, edge) for arc in range(2) for label in labels
         for edge in ("rise", "fall")]


def test_window_sizes_follow_arc_deck(product, context, jobs, nominal, subsets):
    """Each window ends where the nominal arc deck's window at the same point
    ends, with the same margin and step."""
    points, _ = nominal
    deck = deck_of(product, context, subsets[CORNER.mismatch].of(CELL), sample_arcs(jobs, points))
    for position, job in enumerate(jobs):
        arc = product.deck(job, CORNER, subsets[CORNER.nominal], points[position], "check")
        ours = deck.windows[position * 8:(position + 1) * 8]
        assert [window.tstop for window in ours] == [window.tstop for window in arc.windows]
        assert steps(deck.text)[position * 8:(position + 1) * 8] == steps(arc.text)


def steps(text: str) -> list[str]:
    return [line.split()[1] for line in text.splitlines() if line.startswith("tran ")]


# --------------------------------------------------------------------------
# Retry decks
# --------------------------------------------------------------------------

def test_retry_repeats_the_window_it_shares(product, context, jobs, nominal, subsets):
    """A window measured in the first deck and in its longer retry gives the
    same values, because the retry draws the same devices and runs the same steps."""
    points, _ = nominal
    arcs = sample_arcs(jobs, points)
    first = deck_of(product, context, subsets[CORNER.mismatch].of(CELL), arcs)
    shared = frozenset({"a0_p0_r", "a0_p3_f", "a1_p2_r"})
    retry = deck_of(product, context, subsets[CORNER.mismatch].of(CELL), arcs,
                    name=f"typical/{CELL}/sample{SEED}_retry", retry=shared)
    assert len(retry.windows) == 3 and not retry.may_fail
    assert all(later.tstop > window.tstop for window in first.windows for later in retry.windows
               if later.end_measure == window.end_measure)

    ours, again = run(product, [first, retry], "retry_shared")
    names = sorted(f"{name}_{kind}" for name in shared for kind in ("d", "t"))
    assert [ours[name] for name in names] == [again[name] for name in names]
    assert all(value is not None for value in again.values())


def test_retry_of_a_window_the_deck_lacks_fails(product, context, jobs, nominal, subsets):
    points, _ = nominal
    with pytest.raises(DeckError, match="retry names windows that the deck lacks"):
        deck_of(product, context, subsets[CORNER.mismatch].of(CELL), sample_arcs(jobs, points),
                retry=frozenset({"a0_p0_r", "a0_p99_r"}))


# --------------------------------------------------------------------------
# Seeds
# --------------------------------------------------------------------------

def test_seed_repeats_and_differs(product, context, jobs, nominal, subsets):
    points, _ = nominal
    arcs = sample_arcs(jobs, points)
    models = subsets[CORNER.mismatch].of(CELL)
    deck = deck_of(product, context, models, arcs)
    first, other = run(product, [deck, deck_of(product, context, models, arcs, seed=OTHER_SEED)],
                       "seed_first")
    again, = run(product, [deck], "seed_again")

    assert first == again
    assert [name for name in deck.expected if first[name] == other[name]] == []


def test_no_redraw_inside_deck(product, context, jobs, nominal, subsets):
    """One point first and last, with other points and the other arc between."""
    points, _ = nominal
    arcs = sample_arcs(jobs, points, picks=[(0, [0, 3]), (1, [0, 3]), (0, [1, 0])])
    values, = run(product, [deck_of(product, context, subsets[CORNER.mismatch].of(CELL), arcs)],
                  "no_redraw")
    assert arcs[0].points[0] == arcs[2].points[-1]
    for edge in "rf":
        for quantity in "dt":
            assert values[f"a0_p0_{edge}_{quantity}"] == values[f"a2_p1_{edge}_{quantity}"]


def test_sample_kept_across_decks(product, context, jobs, nominal, subsets):
    """A seed gives the same devices whichever arcs and points its deck holds."""
    points, _ = nominal
    whole = deck_of(product, context, subsets[CORNER.mismatch].of(CELL), sample_arcs(jobs, points))
    part = deck_of(product, context, subsets[CORNER.mismatch].of(CELL),
                   sample_arcs(jobs, points, picks=[(1, [3, 2])]))
    whole_values, part_values = run(product, [whole, part], "sample_split")
    for edge in "rf":
        for quantity in "dt":
            assert part_values[f"a0_p0_{edge}_{quantity}"] == \
                whole_values[f"a1_p3_{edge}_{quantity}"]
            assert part_values[f"a0_p1_{edge}_{quantity}"] == \
                whole_values[f"a1_p2_{edge}_{quantity}"]


def test_seed_option_refused_fails(product, context, jobs, nominal, subsets):
    points, _ = nominal
    deck = deck_of(product, context, subsets[CORNER.mismatch].of(CELL),
                   sample_arcs(jobs, points, picks=[(0, [0])]), name="typical/seed_zero")
    assert deck.text.count(f".option seed={SEED}\n") == 1
    refused = dataclasses.replace(deck, text=deck.text.replace(f".option seed={SEED}\n",
                                                               ".option seed=0\n"))
    with pytest.raises(RunError, match=rf"deck typical/seed_zero:(.|\n)*drew with seed 1 and "
                                       rf"not {SEED}"):
        run(product, [refused], "seed_zero")


# --------------------------------------------------------------------------
# Model sections
# --------------------------------------------------------------------------

def test_subset_matches_full_section(product, context, jobs, nominal, subsets):
    points, _ = nominal
    arcs = sample_arcs(jobs, points, picks=[(0, [1]), (1, [1])])
    deck = deck_of(product, context, subsets[CORNER.mismatch].of(CELL), arcs,
                   name="typical/subset")
    include = f'.include "{subsets[CORNER.mismatch].of(CELL)}"\n'
    assert deck.text.count(include) == 1
    full = Deck(name="typical/full", includes=[BASELINE.kit.models, context.netlist],
                text=deck.text.replace(include,
                                       f'.lib "{BASELINE.kit.models}" {CORNER.mismatch}\n'),
                expected=deck.expected, init=BASELINE.simulator.init, windows=deck.windows)

    subset_values, full_values = run(product, [deck, full], "full_section")
    assert subset_values == full_values


def test_nominal_section_matches_arc_deck(product, context, jobs, nominal, subsets):
    points, arc_values = nominal
    values, mismatch = run(product, [
        deck_of(product, context, subsets[CORNER.nominal].of(CELL), sample_arcs(jobs, points)),
        deck_of(product, context, subsets[CORNER.mismatch].of(CELL), sample_arcs(jobs, points))],
        "nominal_section")

    moved = 0
    for arc, job in enumerate(jobs):
        for point, reference in enumerate(arc_values[arc]):
            for edge in EDGES:
                for quantity, table in zip("dt", output_tables(edge, job.sense)):
                    name = f"a{arc}_p{point}_{edge[0]}_{quantity}"
                    measured = values[name] / product.time_scale
                    if quantity == "t":
                        measured /= product.thresholds.derate
                    assert abs(measured - reference[table]) * 1000 <= NOMINAL_PS, name
                    moved += values[name] != mismatch[name]
    assert moved == 16 * 2


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

def test_unknown_sense(product, context, jobs, nominal, subsets):
    points, _ = nominal
    arcs = sample_arcs(jobs, points)
    arcs[1] = dataclasses.replace(arcs[1], sense="non_unate")
    with pytest.raises(DeckError, match=r"deck typical/bad: arc SLEEP->X: timing_sense "
                                        r"non_unate is not supported"):
        deck_of(product, context, subsets[CORNER.mismatch].of(CELL), arcs, name="typical/bad")


def test_empty_point_list(product, context, jobs, nominal, subsets):
    points, _ = nominal
    arcs = sample_arcs(jobs, points)
    arcs[0] = dataclasses.replace(arcs[0], points=())
    with pytest.raises(DeckError, match=r"deck typical/bad: arc A->X: no points"):
        deck_of(product, context, subsets[CORNER.mismatch].of(CELL), arcs, name="typical/bad")


def test_no_arcs(product, context, subsets):
    with pytest.raises(DeckError, match=r"deck typical/bad: no arcs"):
        deck_of(product, context, subsets[CORNER.mismatch].of(CELL), [], name="typical/bad")


@pytest.mark.parametrize("seed", [-1, 0, SEED_MAX + 1, 2**32 + 1, True, 1101.0, "1101"])
def test_seed_out_of_range(product, context, jobs, nominal, subsets, seed):
    points, _ = nominal
    with pytest.raises(DeckError, match=r"deck typical/bad: seed .* lies outside 1 to 2147483647"):
        deck_of(product, context, subsets[CORNER.mismatch].of(CELL), sample_arcs(jobs, points),
                seed=seed, name="typical/bad")


@pytest.mark.parametrize("seed", [1, SEED_MAX])
def test_seed_at_limits(product, context, jobs, nominal, subsets, seed):
    points, _ = nominal
    deck = deck_of(product, context, subsets[CORNER.mismatch].of(CELL), sample_arcs(jobs, points),
                   seed=seed)
    assert f"\n.option seed={seed}\n" in deck.text


def test_seed_in_simulator_options(product, context, jobs, nominal, subsets):
    points, _ = nominal
    with pytest.raises(DeckError, match=r"deck typical/bad: simulator option seed"):
        deck_of(product, context, subsets[CORNER.mismatch].of(CELL), sample_arcs(jobs, points),
                name="typical/bad",
                simulator=dataclasses.replace(BASELINE.simulator,
                                              options=dict(BASELINE.options, SEED=7)))


def test_point_without_estimate(product, context, jobs, nominal, subsets):
    points, _ = nominal
    arcs = sample_arcs(jobs, points)
    coarse = dataclasses.replace(arcs[0].points[2], fall=None)
    arcs[0] = dataclasses.replace(arcs[0], points=arcs[0].points[:2] + (coarse,))
    with pytest.raises(DeckError, match=r"deck typical/bad: arc A->X: point s0.122474_l0.0005 "
                                        r"has no estimate"):
        deck_of(product, context, subsets[CORNER.mismatch].of(CELL), arcs, name="typical/bad")


@pytest.mark.parametrize("sides", [(), (("SLEEP", 0.0), ("A", 0.0)), (("NOKIT", 0.0),)])
def test_sides_must_cover_inputs(product, context, jobs, nominal, subsets, sides):
    points, _ = nominal
    arcs = sample_arcs(jobs, points)
    arcs[0] = dataclasses.replace(arcs[0], sides=sides)
    with pytest.raises(DeckError, match=r"deck typical/bad: arc A->X drives .* but the cell's "
                                        r"inputs are a, sleep"):
        deck_of(product, context, subsets[CORNER.mismatch].of(CELL), arcs, name="typical/bad")
