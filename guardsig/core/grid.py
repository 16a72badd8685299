# --------------------------------------------------------------------------
# grid.py   table indices, lookup and interval splitting
# --------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping, NamedTuple, Sequence

import numpy as np

# An interval whose final midpoint misses 80 % of the bound may be split past
# grid.max_points, up to this count on that axis.
EXTENDED_POINTS = 21


# --------------------------------------------------------------------------
# Input checks
# --------------------------------------------------------------------------

def _axis(values, label: str, minimum: int = 1) -> np.ndarray:
    try:
        axis = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{label} is not a list of numbers: {exc}") from None
    if axis.ndim != 1:
        raise ValueError(f"{label} must be one-dimensional, got shape {axis.shape}")
    if axis.size < minimum:
        raise ValueError(f"{label} has {axis.size} points, at least {minimum} needed")
    finite = np.isfinite(axis)
    if not finite.all():
        k = int(np.argmin(finite))
        raise ValueError(f"{label}[{k}] is {axis[k]}")
    rising = np.diff(axis) > 0
    if not rising.all():
        k = int(np.argmin(rising)) + 1
        raise ValueError(f"{label} is not increasing at point {k} "
                         f"({float(axis[k - 1])!r} then {float(axis[k])!r})")
    return axis


def _table(values, rows: int, columns: int, label: str) -> np.ndarray:
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{label} is not a table of numbers: {exc}") from None
    if table.shape != (rows, columns):
        raise ValueError(f"{label} has shape {table.shape}, expected ({rows}, {columns})")
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        i, j = bad[0]
        raise ValueError(f"{label}[{i}][{j}] is {table[i, j]}")
    return table


def _number(value, label: str, positive: bool = False) -> float:
    if isinstance(value, bool):
        raise ValueError(f"{label} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{label} is {number}")
    if positive and number <= 0:
        raise ValueError(f"{label} must be positive, got {number!r}")
    return number


# --------------------------------------------------------------------------
# Table lookup
# --------------------------------------------------------------------------

def _segment(axis: np.ndarray, value: float) -> tuple[int, int, float]:
    # Same interval choice as OpenSTA's TableAxis::findAxisIndex, so a value
    # beyond either end extrapolates along the end interval.
    if axis.size == 1:
        return 0, 0, 0.0
    last = axis.size - 1
    if value <= axis[0]:
        lower = 0
    elif value >= axis[last]:
        lower = last - 1
    else:
        lower = int(np.searchsorted(axis, value, side="right")) - 1
    fraction = (value - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, lower + 1, fraction


def _lookup(index_1: np.ndarray, index_2: np.ndarray, values: np.ndarray,
            x: float, y: float) -> float:
    i0, i1, dx = _segment(index_1, x)
    j0, j1, dy = _segment(index_2, y)
    return float((1 - dx) * (1 - dy) * values[i0, j0]
                 + dx * (1 - dy) * values[i1, j0]
                 + dx * dy * values[i1, j1]
                 + (1 - dx) * dy * values[i0, j1])


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear lookup at slew x (ns) and load y (pF) as OpenSTA's Table2 makes it."""
    slews = _axis(index_1, "index_1")
    loads = _axis(index_2, "index_2")
    table = _table(values, slews.size, loads.size, "values")
    return _lookup(slews, loads, table, _number(x, "slew"), _number(y, "load"))


# --------------------------------------------------------------------------
# Axes
# --------------------------------------------------------------------------

def geometric_axis(low: float, high: float, count: int) -> list[float]:
    low = _number(low, "low", positive=True)
    high = _number(high, "high", positive=True)
    if high <= low:
        raise ValueError(f"high {high!r} must exceed low {low!r}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise ValueError(f"count must be an integer of at least 2, got {count!r}")

    ratio = high / low
    points = [low * ratio ** (k / (count - 1)) for k in range(count)]
    points[-1] = high
    for k in range(1, count):
        if points[k] <= points[k - 1]:
            raise ValueError(f"{count} points between {low!r} and {high!r} do not increase at point {k}")
    return points


def midpoints(index) -> list[float]:
    axis = _axis(index, "index", minimum=2)
    return [float((axis[k] + axis[k + 1]) / 2) for k in range(axis.size - 1)]


# --------------------------------------------------------------------------
# Refinement
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class PointError:
    """Measured against interpolated value at one off-grid point, in ns."""

    table: str
    slew: float
    load: float
    measured: float
    interpolated: float
    absolute: float
    relative: float
    allowed: float

    @property
    def out(self) -> bool:
        return self.absolute > self.allowed

    @property
    def margin(self) -> float:
        return self.absolute / self.allowed


@dataclass(frozen=True)
class Miss:
    """An interval out of bound that the point limit left unsplit."""

    axis: str
    interval: int
    low: float
    high: float
    error: PointError


@dataclass
class Refinement:
    """New indices after one pass; worst is the point with the largest margin."""

    index_1: list[float]
    index_2: list[float]
    split: bool
    worst: PointError
    misses: list[Miss]


def _error(table: str, slew: float, load: float, measured: float, interpolated: float,
           bound_pct: float, bound_ps: float) -> PointError:
    absolute = abs(measured - interpolated)
    if absolute == 0:
        relative = 0.0
    elif measured == 0:
        relative = math.inf
    else:
        relative = absolute / abs(measured)
    allowed = max(bound_pct / 100 * abs(measured), bound_ps / 1000)
    return PointError(table, slew, load, measured, interpolated, absolute, relative, allowed)


def point_error(table: str, slew: float, load: float, measured: float, interpolated: float,
                bound_pct: float, bound_ps: float) -> PointError:
    """A measured value against its interpolation, allowed bound_pct of the
    measured value or bound_ps, whichever is larger; values in ns."""
    return _error(table, _number(slew, "slew"), _number(load, "load"),
                  _number(measured, "measured"), _number(interpolated, "interpolated"),
                  _number(bound_pct, "bound_pct", positive=True),
                  _number(bound_ps, "bound_ps", positive=True))


def _flag(flags: dict[int, PointError], interval: int, error: PointError):
    held = flags.get(interval)
    if held is None or error.margin > held.margin:
        flags[interval] = error


def _choose(axis: np.ndarray, flags: dict[int, PointError], max_points: int,
            name: str) -> tuple[list[float], list[Miss]]:
    # Rank by margin, never by relative error. Near a delay's zero crossing the
    # relative error is unbounded while the absolute error is a fraction of a
    # picosecond, and a relative ranking spent every point at small loads.
    room = max_points - axis.size
    ranked = sorted(flags, key=lambda k: (-flags[k].margin, k))
    chosen = ranked[:room]
    left = sorted(ranked[room:])

    points = [float(value) for value in axis]
    points += [float((axis[k] + axis[k + 1]) / 2) for k in chosen]
    misses = [Miss(name, k, float(axis[k]), float(axis[k + 1]), flags[k]) for k in left]
    return sorted(points), misses


def _off_grid(index_1, index_2, measured, slew_midpoints, load_midpoints, centre_points):
    """Every off-grid point as (table, interval_1, interval_2, slew, load, measured, lookup).

    An interval number is None where the point lies on a grid line of that axis.
    """
    slews = _axis(index_1, "index_1", minimum=2)
    loads = _axis(index_2, "index_2", minimum=2)
    if not measured:
        raise ValueError("measured holds no tables")
    groups = {"slew_midpoints": slew_midpoints, "load_midpoints": load_midpoints,
              "centre_points": centre_points}
    for label, group in groups.items():
        for name in measured:
            if name not in group:
                raise ValueError(f"{label} has no table {name!r}")
        for name in group:
            if name not in measured:
                raise ValueError(f"{label} has table {name!r}, which measured lacks")

    n, m = slews.size, loads.size
    slew_centres = midpoints(slews)
    load_centres = midpoints(loads)
    points = []
    for name in measured:
        grid = _table(measured[name], n, m, f"measured[{name!r}]")
        across_slew = _table(slew_midpoints[name], n - 1, m, f"slew_midpoints[{name!r}]")
        across_load = _table(load_midpoints[name], n, m - 1, f"load_midpoints[{name!r}]")
        centres = _table(centre_points[name], n - 1, m - 1, f"centre_points[{name!r}]")

        # slew interval midpoints
        for i in range(n - 1):
            for j in range(m):
                x, y = slew_centres[i], float(loads[j])
                points.append((name, i, None, x, y, float(across_slew[i, j]),
                               _lookup(slews, loads, grid, x, y)))

        # load interval midpoints
        for i in range(n):
            for j in range(m - 1):
                x, y = float(slews[i]), load_centres[j]
                points.append((name, None, j, x, y, float(across_load[i, j]),
                               _lookup(slews, loads, grid, x, y)))

        # cell centres
        for i in range(n - 1):
            for j in range(m - 1):
                x, y = slew_centres[i], load_centres[j]
                points.append((name, i, j, x, y, float(centres[i, j]),
                               _lookup(slews, loads, grid, x, y)))
    return slews, loads, points


def refine(index_1, index_2,
           measured: Mapping[str, Sequence],
           slew_midpoints: Mapping[str, Sequence],
           load_midpoints: Mapping[str, Sequence],
           centre_points: Mapping[str, Sequence],
           split_pct: float, split_ps: float, max_points: int) -> Refinement:
    """Split every interval whose off-grid points miss the interpolation bound."""
    slews = _axis(index_1, "index_1", minimum=2)
    loads = _axis(index_2, "index_2", minimum=2)
    split_pct = _number(split_pct, "split_pct", positive=True)
    split_ps = _number(split_ps, "split_ps", positive=True)
    if isinstance(max_points, bool) or not isinstance(max_points, (int, np.integer)):
        raise ValueError(f"max_points must be an integer, got {max_points!r}")
    if max_points < max(slews.size, loads.size):
        raise ValueError(f"max_points {max_points} is below the current index "
                         f"({slews.size} slews, {loads.size} loads)")

    slews, loads, points = _off_grid(slews, loads, measured, slew_midpoints, load_midpoints,
                                     centre_points)
    flags_1: dict[int, PointError] = {}
    flags_2: dict[int, PointError] = {}
    worst = None
    for name, interval_1, interval_2, x, y, value, lookup in points:
        error = _error(name, x, y, value, lookup, split_pct, split_ps)
        if worst is None or error.margin > worst.margin:
            worst = error
        if error.out:
            if interval_1 is not None:
                _flag(flags_1, interval_1, error)
            if interval_2 is not None:
                _flag(flags_2, interval_2, error)

    new_1, misses_1 = _choose(slews, flags_1, max_points, "index_1")
    new_2, misses_2 = _choose(loads, flags_2, max_points, "index_2")
    split = len(new_1) > slews.size or len(new_2) > loads.size
    return Refinement(new_1, new_2, split, worst, misses_1 + misses_2)


def final_pass(index_1, index_2,
               measured: Mapping[str, Sequence],
               slew_midpoints: Mapping[str, Sequence],
               load_midpoints: Mapping[str, Sequence],
               centre_points: Mapping[str, Sequence],
               bound_pct: float, bound_ps: float) -> PointError:
    """The off-grid point of the final index with the largest margin against the bound."""
    bound_pct = _number(bound_pct, "bound_pct", positive=True)
    bound_ps = _number(bound_ps, "bound_ps", positive=True)
    _, _, points = _off_grid(index_1, index_2, measured, slew_midpoints, load_midpoints,
                             centre_points)
    worst = None
    for name, _, _, x, y, value, lookup in points:
        error = _error(name, x, y, value, lookup, bound_pct, bound_ps)
        if worst is None or error.margin > worst.margin:
            worst = error
    return worst


def refine_axis(index, measured: Sequence, midpoint_values: Sequence, bound_pct: float,
                bound_ps: float, max_points: int, table: str) -> Refinement:
    """Split every interval of a one-axis table whose midpoint misses the bound,
    ranked by margin; the interpolation is OpenSTA's linear one."""
    axis = _axis(index, "index", minimum=2)
    values = _axis_values(measured, axis.size, f"{table} values")
    centres = _axis_values(midpoint_values, axis.size - 1, f"{table} midpoint values")
    bound_pct = _number(bound_pct, "bound_pct", positive=True)
    bound_ps = _number(bound_ps, "bound_ps", positive=True)
    if isinstance(max_points, bool) or not isinstance(max_points, (int, np.integer)) \
            or max_points < axis.size:
        raise ValueError(f"max_points {max_points!r} is not an integer of at least "
                         f"{axis.size}, the current index")

    flags: dict[int, PointError] = {}
    worst = None
    for k, (x, value) in enumerate(zip(midpoints(axis), centres)):
        lower, upper, fraction = _segment(axis, x)
        lookup = float((1 - fraction) * values[lower] + fraction * values[upper])
        error = _error(table, x, 0.0, float(value), lookup, bound_pct, bound_ps)
        if worst is None or error.margin > worst.margin:
            worst = error
        if error.out:
            flags[k] = error
    points, misses = _choose(axis, flags, max_points, "index_1")
    return Refinement(points, [], len(points) > axis.size, worst, misses)


# --------------------------------------------------------------------------
# Load limits
# --------------------------------------------------------------------------

class Crossing(NamedTuple):
    load: float
    reached: bool


def crossing_load(loads, worst_transitions, limit: float) -> Crossing:
    """Load (pF) where the worst transition first reaches limit (ns)."""
    sweep = _axis(loads, "loads")
    transitions = _axis_values(worst_transitions, sweep.size, "worst_transitions")
    limit = _number(limit, "limit", positive=True)

    if transitions[0] > limit:
        raise ValueError(f"worst transition {float(transitions[0])!r} ns at the first load "
                         f"{float(sweep[0])!r} pF already exceeds the limit {limit!r} ns")
    for k in range(sweep.size):
        if transitions[k] >= limit:
            if k == 0:
                return Crossing(float(sweep[0]), True)
            share = (limit - transitions[k - 1]) / (transitions[k] - transitions[k - 1])
            return Crossing(float(sweep[k - 1] + share * (sweep[k] - sweep[k - 1])), True)
    return Crossing(float(sweep[-1]), False)


def _axis_values(values, count: int, label: str) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{label} is not a list of numbers: {exc}") from None
    if array.shape != (count,):
        raise ValueError(f"{label} has shape {array.shape}, expected ({count},)")
    for k, value in enumerate(array):
        if not math.isfinite(value):
            raise ValueError(f"{label}[{k}] is {value}")
    return array


def max_capacitance(index_2, transitions, limit: float) -> float:
    """Last load of the index before any transition table first passes limit."""
    loads = _axis(index_2, "index_2")
    limit = _number(limit, "limit", positive=True)
    try:
        tables = list(transitions)
    except TypeError:
        raise ValueError(f"transitions must be a list of tables, got {transitions!r}") from None
    if not tables:
        raise ValueError("no transition tables given")

    checked = []
    for t, values in enumerate(tables):
        try:
            table = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"transitions[{t}] is not a table of numbers: {exc}") from None
        if table.ndim != 2 or table.shape[0] == 0:
            raise ValueError(f"transitions[{t}] has shape {table.shape}, "
                             f"expected (slews, {loads.size})")
        checked.append(_table(table, table.shape[0], loads.size, f"transitions[{t}]"))

    # A load past the first failing one is not taken even if its own column
    # passes, so every load up to max_capacitance is within the limit.
    for j in range(loads.size):
        for t, table in enumerate(checked):
            row = int(np.argmax(table[:, j]))
            if table[row, j] > limit:
                if j == 0:
                    raise ValueError(f"transitions[{t}][{row}][0] is {float(table[row, 0])!r} ns, over "
                                     f"the limit {limit!r} ns at the first load {float(loads[0])!r} pF")
                return float(loads[j - 1])
    return float(loads[-1])
