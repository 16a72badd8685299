# --------------------------------------------------------------------------
# test_sparse_coarse.py   coarse pass over a sparse subset of the index
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import itertools
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.spice.runner import Runner, ngspice_version
from guardsig.stages import nominal, record, refine
from guardsig.stages.nominal import interpolated, sparse_axis
from guardsig.stages.session import CharacterizeError, Session

ROOT = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
INDICES = ROOT / "grids" / "baseline.toml"
CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
ARC = "A->X"

# step test bounds of the nominal tables, in ns
RELATIVE = 1e-3
ABSOLUTE = 1e-4


# --------------------------------------------------------------------------
# Sparse axis
# --------------------------------------------------------------------------

@pytest.mark.parametrize("length, every, positions", [
    (15, 3, [0, 3, 6, 9, 12, 14]),
    (7, 3, [0, 3, 6]),
    (8, 3, [0, 3, 6, 7]),
    (7, 1, [0, 1, 2, 3, 4, 5, 6]),
    (7, 6, [0, 6]),
    (7, 7, [0, 6]),
    (3, 50, [0, 2]),
])
def test_sparse_axis(length, every, positions):
    index = [0.5 * 1.7 ** k for k in range(length)]
    assert sparse_axis(index, every) == [index[k] for k in positions]


@pytest.mark.parametrize("every", [0, -3, 2.0, True, "3"])
def test_sparse_axis_bad_step(every):
    with pytest.raises(CharacterizeError, match="coarse pass step"):
        sparse_axis([0.01, 0.1, 1.5], every)


def test_sparse_axis_empty_index():
    with pytest.raises(CharacterizeError, match="empty index"):
        sparse_axis([], 3)


# --------------------------------------------------------------------------
# Interpolated estimates
# --------------------------------------------------------------------------

SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.001, 0.01, 0.1]


def corners_differ(slew_index: int, load_index: int, scale: float) -> float:
    # every entry differs, and so does every cell's corner set
    return scale * (1 + slew_index * 3.1 + load_index * 0.7 + slew_index * load_index * 0.37)


def coarse(scale=None) -> list[dict]:
    values = []
    for row, column in itertools.product(range(3), range(3)):
        values.append({"cell_rise": corners_differ(row, column, 0.02),
                       "cell_fall": corners_differ(row, column, 0.03),
                       "rise_transition": corners_differ(row, column, 0.011),
                       "fall_transition": corners_differ(row, column, 0.013)})
    return values


def bilinear(x0, x1, y0, y1, q00, q01, q10, q11, x, y):
    tx, ty = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return (q00 * (1 - tx) * (1 - ty) + q10 * tx * (1 - ty) + q01 * (1 - tx) * ty
            + q11 * tx * ty)


@pytest.mark.parametrize("slew, load, rows, columns", [
    (0.05, 0.004, (0, 1), (0, 1)),
    (0.7, 0.04, (1, 2), (1, 2)),
    (0.1, 0.05, (1, 2), (1, 2)),
    (0.4, 0.01, (1, 2), (1, 2)),
])
def test_interpolated_off_the_grid(slew, load, rows, columns):
    values = coarse()
    found = interpolated(SLEWS, LOADS, values, slew, load)
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        q = {(row, column): values[row * 3 + column][table]
             for row in rows for column in columns}
        expected = bilinear(SLEWS[rows[0]], SLEWS[rows[1]], LOADS[columns[0]], LOADS[columns[1]],
                            q[(rows[0], columns[0])], q[(rows[0], columns[1])],
                            q[(rows[1], columns[0])], q[(rows[1], columns[1])], slew, load)
        assert found[table] == pytest.approx(expected, rel=1e-12, abs=1e-15), table


def test_interpolated_on_a_coarse_point_is_its_value():
    values = coarse()
    assert interpolated(SLEWS, LOADS, values, 1.5, 0.01) == values[7]


def test_interpolated_transition_keeps_a_floor():
    values = coarse()
    for entry in values:
        entry["fall_transition"] = -entry["fall_transition"]
    found = interpolated(SLEWS, LOADS, values, 0.05, 0.004)
    assert found["fall_transition"] == nominal.TRANSITION_FLOOR_NS


def test_interpolated_short_table_fails():
    with pytest.raises(IndexError):
        interpolated(SLEWS, LOADS, coarse()[:8], 0.05, 0.004)


# --------------------------------------------------------------------------
# Sparse against full coarse pass, in ngspice
# --------------------------------------------------------------------------

def recorded_tables(build: Path, every: int, corner_name: str) -> tuple[dict, int]:
    """Table values of the arc's recorded points with windows from a coarse
    pass over every every-th point, and the windows retried."""
    settings = dataclasses.replace(BASELINE, windows=dataclasses.replace(
        BASELINE.windows, coarse_every=every))
    runner = Runner(build, jobs=2, progress=False)
    session = Session(settings, build, runner)
    corner = settings.corner(corner_name)
    subset = session.subset(corner.nominal)
    context = session.cell_context(CELL, corner)
    job = next(job for job in session.arc_jobs(context, corner) if job.arc == ARC)
    # coarse_every enters the record hash, so the entry is looked up as the baseline's
    baseline = Session(BASELINE, build, runner)
    refine.classify(baseline, [job], corner, baseline.subset(corner.nominal),
                    record.read(INDICES), ngspice_version())
    assert job.stale is None, job.stale
    nominal.recorded_points(session, [job], corner, subset)
    return dict(job.points), runner.retries


@pytest.mark.parametrize("corner", ["cold_fast", "typical", "hot_slow"])
def test_sparse_pass_gives_the_full_pass_values(tmp_path, corner):
    full, _ = recorded_tables(tmp_path / "full", 1, corner)
    sparse, retries = recorded_tables(tmp_path / "sparse", 3, corner)
    assert sorted(full) == sorted(sparse)
    off = []
    for point, values in full.items():
        for table, value in values.items():
            moved = abs(sparse[point][table] - value)
            if moved > max(RELATIVE * abs(value), ABSOLUTE):
                off.append((point, table, value, sparse[point][table]))
    assert not off, f"{corner}: {len(off)} values moved, {retries} windows retried: {off[:5]}"
