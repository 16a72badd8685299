# --------------------------------------------------------------------------
# test_grid_extension.py   splits past grid.max_points on the final bound
# --------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest

from guardsig.core import config, grid
from guardsig.core.names import TABLES
from guardsig.stages.refine import grid_settings, next_index, wanted_points
from guardsig.stages.session import ArcJob, CellContext

SETTINGS = SimpleNamespace(split_pct=2.5, split_ps=1.0, max_points=15,
                           final_pct=4.0, final_ps=1.6)
LABEL = "cell/A->Y"
BASELINE = Path(__file__).resolve().parents[1] / "configs" / "baseline.toml"


def job_with(slews: int, loads: int = 4) -> ArcJob:
    context = CellContext(cell="cell", structure=None, ports=(), netlist=None, supplies=[],
                          area=1.0)
    job = ArcJob(cell=context, output="Y", related_pin="A", sense="negative_unate",
                 timing_type="combinational", when=None, sides=[])
    job.index_1 = [0.01 * (k + 1) for k in range(slews)]
    job.index_2 = [0.001 * (k + 1) for k in range(loads)]
    return job


def fill(job: ArcJob, bumps: dict[float, tuple[float, float]]) -> None:
    """Planar tables with a triangular bump of given height (ns) and half width
    at given slews.

    A bump centred on an interval midpoint, half as wide as the interval, is
    exact once the midpoint becomes a grid point.
    """
    for slew, load in wanted_points(job):
        if (slew, load) in job.points:
            continue
        value = 0.010 + 0.01 * slew + 0.1 * load
        for at, (height, half_width) in bumps.items():
            value += height * max(0.0, 1.0 - abs(slew - at) / half_width)
        job.points[(slew, load)] = {table: value for table in TABLES}


def bump(job: ArcJob, interval: int, height: float) -> tuple[float, tuple[float, float]]:
    low, high = job.index_1[interval], job.index_1[interval + 1]
    return (low + high) / 2, (height, (high - low) / 2)


def midpoint(job: ArcJob, interval: int) -> float:
    return float(grid.midpoints(job.index_1)[interval])


# --------------------------------------------------------------------------
# Extension
# --------------------------------------------------------------------------

def test_final_miss_at_fifteen_points_splits_past_them():
    job = job_with(15, 15)
    # 1.61 ps at a slew midpoint: past 1.60 ps (80 % of the bound) and past 1 ps
    at, shape = bump(job, 6, 0.00161)
    fill(job, {at: shape})
    extending, misses = set(), {}
    assert next_index(job, SETTINGS, extending, misses)
    assert len(job.index_1) == 16 and at in job.index_1
    assert LABEL in extending and LABEL in misses and job.final is None

    # the bump is exact on the extended index, which then passes
    fill(job, {at: shape})
    assert not next_index(job, SETTINGS, extending, misses)
    assert not job.final.out and len(job.index_1) == 16


def test_miss_just_inside_the_final_bound_is_not_extended():
    job = job_with(15, 15)
    at, shape = bump(job, 6, 0.00159)
    fill(job, {at: shape})
    extending = set()
    assert not next_index(job, SETTINGS, extending, {})
    assert not job.final.out and len(job.index_1) == 15 and not extending


def test_twenty_first_point_is_the_last():
    # 21 loads, so that the centre points cannot spend points on the load axis
    job = job_with(20, 21)
    first, first_shape = bump(job, 3, 0.0020)
    second, second_shape = bump(job, 12, 0.0030)
    fill(job, {first: first_shape, second: second_shape})
    extending = {LABEL}
    assert next_index(job, SETTINGS, extending, {})
    assert len(job.index_1) == 21
    # the larger margin takes the one place left
    assert second in job.index_1 and first not in job.index_1

    # the interval still past 80 % of the bound after it stays a miss
    fill(job, {first: first_shape, second: second_shape})
    assert not next_index(job, SETTINGS, extending, {})
    assert job.final.out and len(job.index_1) == 21
    assert job.final.slew == pytest.approx(first)


@pytest.mark.parametrize("larger", ["first", "second"])
def test_larger_margin_wins_in_both_orders(larger):
    job = job_with(20, 21)
    heights = {"first": (0.0030, 0.0020), "second": (0.0020, 0.0030)}[larger]
    first, first_shape = bump(job, 3, heights[0])
    second, second_shape = bump(job, 12, heights[1])
    fill(job, {first: first_shape, second: second_shape})
    assert next_index(job, SETTINGS, {LABEL}, {})
    kept, dropped = (first, second) if larger == "first" else (second, first)
    assert kept in job.index_1 and dropped not in job.index_1


def test_missing_midpoint_fails():
    job = job_with(15, 15)
    fill(job, {})
    del job.points[(midpoint(job, 2), job.index_2[0])]
    with pytest.raises(Exception, match="no midpoint result"):
        next_index(job, SETTINGS, set(), {})


def test_extension_count_enters_the_record_hash():
    settings = config.load(BASELINE)
    session = SimpleNamespace(config=settings,
                              header=SimpleNamespace(default_max_transition=1.5))
    assert grid_settings(session)["extended_points"] == grid.EXTENDED_POINTS == 21
