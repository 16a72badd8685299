# --------------------------------------------------------------------------
# test_grid.py   table lookup, axes, refinement and load limits
# --------------------------------------------------------------------------

import copy
import math

import numpy as np
import pytest

from guardsig.core.grid import (Crossing, crossing_load, final_pass, geometric_axis, interpolate,
                                max_capacitance, midpoints, point_error, refine, refine_axis)


# --------------------------------------------------------------------------
# interpolate
# --------------------------------------------------------------------------

# Corners differ and the twist y00 + y11 - y10 - y01 is not zero, so a
# swapped corner or axis gives another value.
SLEWS  = [0.01, 0.05, 0.25]
LOADS  = [0.001, 0.004, 0.016]
VALUES = [[0.020, 0.035, 0.090],
          [0.030, 0.050, 0.110],
          [0.070, 0.100, 0.180]]


def lookup(x, y):
    return interpolate(SLEWS, LOADS, VALUES, x, y)


def test_inside_last_interval_of_both_axes():
    # dx = 0.25, dy = 0.75 on corners 0.050, 0.100, 0.110, 0.180
    expected = (0.75 * 0.25 * 0.050 + 0.25 * 0.25 * 0.100
                + 0.25 * 0.75 * 0.180 + 0.75 * 0.75 * 0.110)
    assert expected == pytest.approx(0.11125, abs=1e-15)
    assert lookup(0.10, 0.013) == pytest.approx(0.11125, abs=1e-12)


def test_inside_first_interval():
    # dx = 0.25, dy = 0.75 on corners 0.020, 0.030, 0.035, 0.050
    assert lookup(0.02, 0.00325) == pytest.approx(0.0346875, abs=1e-12)


def test_beyond_both_upper_ends():
    # dx = 1.5, dy = 4/3, weights 1/6, -1/2, 2, -2/3
    assert lookup(0.35, 0.020) == pytest.approx(0.245, abs=1e-12)


def test_below_both_lower_ends():
    # dx = -0.25, dy = -1/3, weights 5/3, -1/3, 1/12, -5/12
    assert lookup(0.0, 0.0) == pytest.approx(0.155 / 12, abs=1e-12)


def test_beyond_each_end_of_one_axis():
    assert lookup(0.45, 0.004) == pytest.approx(-1 * 0.050 + 2 * 0.100, abs=1e-12)
    assert lookup(0.0, 0.016) == pytest.approx(1.25 * 0.090 - 0.25 * 0.110, abs=1e-12)
    assert lookup(0.05, 0.028) == pytest.approx(-1 * 0.050 + 2 * 0.110, abs=1e-12)
    assert lookup(0.25, 0.0) == pytest.approx((4 * 0.070 - 0.100) / 3, abs=1e-12)


def test_on_grid_lines_and_nodes():
    assert lookup(0.05, 0.010) == pytest.approx(0.5 * 0.050 + 0.5 * 0.110, abs=1e-12)
    assert lookup(0.10, 0.004) == pytest.approx(0.75 * 0.050 + 0.25 * 0.100, abs=1e-12)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert lookup(slew, load) == pytest.approx(VALUES[i][j], abs=1e-15)


def test_one_point_axis_is_constant():
    assert interpolate([0.1], LOADS, [VALUES[1]], 7.0, 0.010) == pytest.approx(0.080, abs=1e-12)
    assert interpolate(SLEWS, [0.004], [[v[1]] for v in VALUES], 0.10, 9.0) == \
        pytest.approx(0.0625, abs=1e-12)
    assert interpolate([0.1], [0.004], [[0.3]], -1.0, 5.0) == 0.3


@pytest.mark.parametrize("index_1, index_2, values, match", [
    (SLEWS[:2], LOADS, VALUES, r"values has shape \(3, 3\), expected \(2, 3\)"),
    (SLEWS, LOADS, [VALUES[0], VALUES[1], VALUES[2][:2]], "values is not a table"),
    ([0.01, 0.05, 0.05], LOADS, VALUES, "index_1 is not increasing at point 2"),
    (SLEWS, [0.016, 0.004, 0.001], VALUES, "index_2 is not increasing at point 1"),
    (SLEWS, LOADS, [VALUES[0], [0.03, math.nan, 0.11], VALUES[2]], r"values\[1\]\[1\] is nan"),
    (SLEWS, [0.001, math.inf, 0.016], VALUES, r"index_2\[1\] is inf"),
    ([], LOADS, VALUES, "index_1 has 0 points"),
])
def test_interpolate_garbled_input(index_1, index_2, values, match):
    with pytest.raises(ValueError, match=match):
        interpolate(index_1, index_2, values, 0.1, 0.01)


def test_interpolate_garbled_point():
    with pytest.raises(ValueError, match="slew is nan"):
        lookup(math.nan, 0.01)
    with pytest.raises(ValueError, match="load must be a number"):
        lookup(0.1, None)


# --------------------------------------------------------------------------
# geometric_axis and midpoints
# --------------------------------------------------------------------------

def test_geometric_axis():
    axis = geometric_axis(0.01, 1.5, 7)
    assert axis[0] == 0.01 and axis[-1] == 1.5 and len(axis) == 7
    ratios = [axis[k + 1] / axis[k] for k in range(6)]
    assert max(ratios) - min(ratios) < 1e-12
    assert geometric_axis(0.01, 1.0, 3) == pytest.approx([0.01, 0.1, 1.0], rel=1e-12)
    assert geometric_axis(0.5, 0.5000001, 2) == [0.5, 0.5000001]


@pytest.mark.parametrize("low, high, count, match", [
    (0.0, 1.0, 5, "low must be positive"),
    (-0.1, 1.0, 5, "low must be positive"),
    (1.0, 1.0, 5, "must exceed low"),
    (1.0, 0.5, 5, "must exceed low"),
    (0.1, 1.0, 1, "count must be an integer of at least 2"),
    (0.1, 1.0, 5.0, "count must be an integer"),
    (0.1, 1.0, True, "count must be an integer"),
    (math.nan, 1.0, 5, "low is nan"),
    (0.1, "x", 5, "high must be a number"),
    (1.0, 1.0 + 1e-15, 40, "do not increase"),
])
def test_geometric_axis_bad_input(low, high, count, match):
    with pytest.raises(ValueError, match=match):
        geometric_axis(low, high, count)


def test_midpoints():
    assert midpoints([0.01, 0.05, 0.25]) == pytest.approx([0.03, 0.15], abs=1e-15)
    with pytest.raises(ValueError, match="index has 1 points"):
        midpoints([0.1])
    with pytest.raises(ValueError, match="index is not increasing"):
        midpoints([0.1, 0.3, 0.2])


# --------------------------------------------------------------------------
# refine
# --------------------------------------------------------------------------

GRID_SLEWS = [0.01, 0.05, 0.25, 1.25]
GRID_LOADS = [0.001, 0.004, 0.016, 0.064]
TABLES     = ("cell_rise", "rise_transition")


def surface(name, slew, load):
    # A bilinear surface interpolates exactly, so every point starts in bound.
    if name == "cell_rise":
        return 0.02 + 0.3 * slew + 4.0 * load + 20.0 * slew * load
    return 0.03 + 0.1 * slew + 6.0 * load + 5.0 * slew * load


def clean_case(slews=GRID_SLEWS, loads=GRID_LOADS):
    mid_slews, mid_loads = midpoints(slews), midpoints(loads)
    case = {"measured": {}, "slew_midpoints": {}, "load_midpoints": {}, "centre_points": {}}
    for name in TABLES:
        case["measured"][name] = [[surface(name, s, l) for l in loads] for s in slews]
        case["slew_midpoints"][name] = [[surface(name, s, l) for l in loads] for s in mid_slews]
        case["load_midpoints"][name] = [[surface(name, s, l) for l in mid_loads] for s in slews]
        case["centre_points"][name] = [[surface(name, s, l) for l in mid_loads] for s in mid_slews]
    return case


def run(case, split_pct=2.5, split_ps=1.0, max_points=15, slews=GRID_SLEWS, loads=GRID_LOADS):
    return refine(slews, loads, case["measured"], case["slew_midpoints"],
                  case["load_midpoints"], case["centre_points"],
                  split_pct, split_ps, max_points)


def with_relative(case, group, name, i, j, relative):
    # measured m with |m - p| = relative * |m|, p the exact bilinear value
    case = copy.deepcopy(case)
    exact = case[group][name][i][j]
    case[group][name][i][j] = exact / (1 - relative)
    return case


def with_absolute(case, group, name, i, j, offset):
    case = copy.deepcopy(case)
    case[group][name][i][j] += offset
    return case


def test_clean_grid_is_kept():
    result = run(clean_case())
    assert result.split is False
    assert result.index_1 == GRID_SLEWS and result.index_2 == GRID_LOADS
    assert result.misses == []
    assert result.worst.absolute < 1e-12


def test_split_pct_just_past_and_just_within():
    # split_ps 0.001 ps keeps the percentage in charge
    out = with_relative(clean_case(), "slew_midpoints", "cell_rise", 1, 2, 0.025 * 1.0001)
    result = run(out, split_ps=0.001)
    assert result.split is True
    assert result.index_1 == pytest.approx([0.01, 0.05, 0.15, 0.25, 1.25], abs=1e-15)
    assert result.index_2 == GRID_LOADS
    assert result.worst.table == "cell_rise"
    assert (result.worst.slew, result.worst.load) == pytest.approx((0.15, 0.016))
    assert result.worst.relative == pytest.approx(0.025 * 1.0001, rel=1e-9)

    within = with_relative(clean_case(), "slew_midpoints", "cell_rise", 1, 2, 0.025 * 0.9999)
    result = run(within, split_ps=0.001)
    assert result.split is False
    assert result.index_1 == GRID_SLEWS
    assert result.worst.margin == pytest.approx(0.9999, rel=1e-9)


def test_split_ps_just_past_and_just_within():
    # near 0.03 ns, 2.5 % is 0.75 ps, so the 5 ps floor is in charge
    out = with_absolute(clean_case(), "load_midpoints", "rise_transition", 0, 0, 0.005 * 1.0001)
    result = run(out, split_ps=5.0)
    assert result.split is True
    assert result.index_1 == GRID_SLEWS
    assert result.index_2 == pytest.approx([0.001, 0.0025, 0.004, 0.016, 0.064], abs=1e-15)
    assert result.worst.table == "rise_transition"
    assert result.worst.absolute == pytest.approx(0.005 * 1.0001, rel=1e-9)

    within = with_absolute(clean_case(), "load_midpoints", "rise_transition", 0, 0, -0.005 * 0.9999)
    result = run(within, split_ps=5.0)
    assert result.split is False
    assert result.index_2 == GRID_LOADS


def test_centre_flags_both_intervals():
    out = with_relative(clean_case(), "centre_points", "cell_rise", 2, 1, 0.05)
    result = run(out)
    assert result.index_1 == pytest.approx([0.01, 0.05, 0.25, 0.75, 1.25], abs=1e-15)
    assert result.index_2 == pytest.approx([0.001, 0.004, 0.01, 0.016, 0.064], abs=1e-15)


def test_error_in_second_table_only():
    out = with_relative(clean_case(), "slew_midpoints", "rise_transition", 0, 3, 0.04)
    result = run(out)
    assert result.index_1 == pytest.approx([0.01, 0.03, 0.05, 0.25, 1.25], abs=1e-15)
    assert result.worst.table == "rise_transition"


@pytest.mark.parametrize("first, last, kept", [(0.05, 0.03, 0), (0.03, 0.05, 2)])
def test_one_place_goes_to_the_larger_error(first, last, kept):
    case = with_relative(clean_case(), "slew_midpoints", "cell_rise", 0, 1, first)
    case = with_relative(case, "slew_midpoints", "cell_rise", 2, 1, last)
    result = run(case, max_points=5)
    missed = 2 - kept
    split_at = (GRID_SLEWS[kept] + GRID_SLEWS[kept + 1]) / 2
    assert result.split is True
    assert result.index_1 == pytest.approx(sorted(GRID_SLEWS + [split_at]), abs=1e-15)
    assert result.worst.relative == pytest.approx(0.05, rel=1e-9)

    assert len(result.misses) == 1
    miss = result.misses[0]
    assert (miss.axis, miss.interval) == ("index_1", missed)
    assert (miss.low, miss.high) == (GRID_SLEWS[missed], GRID_SLEWS[missed + 1])
    assert miss.error.relative == pytest.approx(min(first, last), rel=1e-9)


def test_equal_errors_split_by_position():
    # A flat table gives both points the same measured and interpolated
    # values, so the two errors tie exactly.
    flat = [[0.1] * 4 for _ in range(4)]
    case = {group: {"cell_rise": copy.deepcopy(flat)}
            for group in ("measured", "slew_midpoints", "load_midpoints", "centre_points")}
    case["slew_midpoints"]["cell_rise"] = [row[:] for row in flat[:3]]
    case["load_midpoints"]["cell_rise"] = [row[:3] for row in flat]
    case["centre_points"]["cell_rise"] = [row[:3] for row in flat[:3]]
    case["slew_midpoints"]["cell_rise"][2][1] = 0.11
    case["slew_midpoints"]["cell_rise"][1][1] = 0.11
    result = run(case, max_points=5)
    assert result.misses[0].error.relative == result.worst.relative
    assert result.index_1 == pytest.approx([0.01, 0.05, 0.15, 0.25, 1.25], abs=1e-15)
    assert [(miss.axis, miss.interval) for miss in result.misses] == [("index_1", 2)]


def test_interval_ranked_by_its_largest_error():
    # interval 0 has a 3 % and a 6 % point, interval 1 a 5 % point
    case = with_relative(clean_case(), "slew_midpoints", "cell_rise", 0, 0, 0.03)
    case = with_relative(case, "centre_points", "rise_transition", 0, 2, 0.06)
    case = with_relative(case, "slew_midpoints", "cell_rise", 1, 3, 0.05)
    result = run(case, max_points=5)
    assert result.index_1 == pytest.approx([0.01, 0.03, 0.05, 0.25, 1.25], abs=1e-15)
    assert result.index_2 == pytest.approx([0.001, 0.004, 0.016, 0.04, 0.064], abs=1e-15)
    assert [(miss.axis, miss.interval) for miss in result.misses] == [("index_1", 1)]
    assert result.misses[0].error.relative == pytest.approx(0.05, rel=1e-9)


def test_full_axis_lists_every_flagged_interval():
    case = with_relative(clean_case(), "slew_midpoints", "cell_rise", 0, 0, 0.03)
    case = with_relative(case, "slew_midpoints", "cell_rise", 2, 0, 0.04)
    result = run(case, max_points=4)
    assert result.split is False
    assert result.index_1 == GRID_SLEWS
    assert [(miss.interval, miss.low) for miss in result.misses] == [(0, 0.01), (2, 0.25)]


@pytest.mark.parametrize("larger", TABLES)
def test_worst_is_the_larger_error_in_either_table(larger):
    smaller = TABLES[1 - TABLES.index(larger)]
    case = with_relative(clean_case(), "load_midpoints", larger, 3, 2, 0.02)
    case = with_relative(case, "load_midpoints", smaller, 1, 0, 0.01)
    result = run(case)
    assert result.split is False
    assert result.worst.table == larger
    assert (result.worst.slew, result.worst.load) == pytest.approx((1.25, 0.04))
    assert result.worst.margin == pytest.approx(0.8, rel=1e-9)


def test_refine_garbled_input():
    case = clean_case()

    missing = copy.deepcopy(case)
    del missing["centre_points"]["rise_transition"]
    with pytest.raises(ValueError, match="centre_points has no table 'rise_transition'"):
        run(missing)

    extra = copy.deepcopy(case)
    extra["load_midpoints"]["fall_transition"] = extra["load_midpoints"]["cell_rise"]
    with pytest.raises(ValueError, match="load_midpoints has table 'fall_transition'"):
        run(extra)

    short = copy.deepcopy(case)
    short["slew_midpoints"]["cell_rise"].pop()
    with pytest.raises(ValueError,
                       match=r"slew_midpoints\['cell_rise'\] has shape \(2, 4\), expected \(3, 4\)"):
        run(short)

    broken = copy.deepcopy(case)
    broken["centre_points"]["cell_rise"][1][2] = math.nan
    with pytest.raises(ValueError, match=r"centre_points\['cell_rise'\]\[1\]\[2\] is nan"):
        run(broken)

    with pytest.raises(ValueError, match="measured holds no tables"):
        refine(GRID_SLEWS, GRID_LOADS, {}, {}, {}, {}, 2.5, 1.0, 15)


@pytest.mark.parametrize("changes, match", [
    ({"split_pct": 0.0}, "split_pct must be positive"),
    ({"split_ps": -1.0}, "split_ps must be positive"),
    ({"split_pct": math.nan}, "split_pct is nan"),
    ({"max_points": 3}, "max_points 3 is below the current index"),
    ({"max_points": 15.0}, "max_points must be an integer"),
    ({"slews": [0.01, 0.05, 0.05, 1.25]}, "index_1 is not increasing"),
])
def test_refine_bad_settings(changes, match):
    with pytest.raises(ValueError, match=match):
        run(clean_case(), **changes)


def test_refine_needs_two_points_per_axis():
    with pytest.raises(ValueError, match="index_2 has 1 points"):
        refine(GRID_SLEWS, [0.004], {}, {}, {}, {}, 2.5, 1.0, 15)


# --------------------------------------------------------------------------
# crossing_load
# --------------------------------------------------------------------------

SWEEP_LOADS = [0.0005, 0.01, 0.02, 0.04]
SWEEP_WORST = [0.1, 0.3, 0.7, 1.6]


def test_crossing_between_points():
    crossing = crossing_load(SWEEP_LOADS, SWEEP_WORST, 1.5)
    assert isinstance(crossing, Crossing)
    assert crossing.reached is True
    assert crossing.load == pytest.approx(0.02 + 0.02 * 0.8 / 0.9, abs=1e-15)


def test_crossing_exactly_at_a_point():
    assert crossing_load(SWEEP_LOADS, SWEEP_WORST, 0.7) == (0.02, True)
    assert crossing_load(SWEEP_LOADS, SWEEP_WORST, 1.6) == (0.04, True)


def test_crossing_at_first_point_and_just_past():
    assert crossing_load(SWEEP_LOADS, [1.5, 1.7, 1.9, 2.1], 1.5) == (0.0005, True)
    with pytest.raises(ValueError, match="first load 0.0005 pF already exceeds the limit 1.5 ns"):
        crossing_load(SWEEP_LOADS, [1.5 * (1 + 1e-9), 1.7, 1.9, 2.1], 1.5)


def test_limit_never_reached():
    assert crossing_load(SWEEP_LOADS, SWEEP_WORST, 1.6 * (1 + 1e-9)) == (0.04, False)


def test_first_crossing_of_a_bumpy_sweep():
    crossing = crossing_load(SWEEP_LOADS, [0.1, 0.8, 0.6, 1.6], 0.7)
    assert crossing.load == pytest.approx(0.0005 + 0.0095 * 0.6 / 0.7, abs=1e-15)


@pytest.mark.parametrize("loads, worst, limit, match", [
    (SWEEP_LOADS, SWEEP_WORST[:3], 1.5, r"worst_transitions has shape \(3,\), expected \(4,\)"),
    ([0.0005, 0.02, 0.01, 0.04], SWEEP_WORST, 1.5, "loads is not increasing at point 2"),
    (SWEEP_LOADS, [0.1, math.nan, 0.7, 1.6], 1.5, r"worst_transitions\[1\] is nan"),
    ([], [], 1.5, "loads has 0 points"),
    (SWEEP_LOADS, SWEEP_WORST, 0.0, "limit must be positive"),
    (SWEEP_LOADS, None, 1.5, "worst_transitions has shape"),
])
def test_crossing_garbled_input(loads, worst, limit, match):
    with pytest.raises(ValueError, match=match):
        crossing_load(loads, worst, limit)


# --------------------------------------------------------------------------
# max_capacitance
# --------------------------------------------------------------------------

CAP_LOADS = [0.001, 0.004, 0.016, 0.064]
RISE      = [[0.05, 0.2, 0.9, 1.4],
             [0.10, 0.3, 1.2, 1.5]]
FALL      = [[0.04, 0.1, 0.8, 1.2],
             [0.06, 0.2, 1.0, 1.3]]


def test_all_within():
    assert max_capacitance(CAP_LOADS, [RISE, FALL], 1.5) == 0.064


def test_exactly_at_limit_and_just_past():
    assert max_capacitance(CAP_LOADS, [RISE, FALL], 1.2) == 0.016
    assert max_capacitance(CAP_LOADS, [RISE, FALL], 1.2 * (1 - 1e-9)) == 0.004


@pytest.mark.parametrize("order", [0, 1])
def test_either_table_sets_the_limit(order):
    late = [[0.05, 0.2, 0.9, 1.4], [0.10, 0.3, 1.0, 1.6]]
    early = [[0.04, 0.1, 1.5 * (1 + 1e-9), 1.2], [0.06, 0.2, 1.0, 1.3]]
    tables = [late, early] if order == 0 else [early, late]
    assert max_capacitance(CAP_LOADS, tables, 1.5) == 0.004


@pytest.mark.parametrize("row", [0, 1])
def test_either_slew_row_sets_the_limit(row):
    table = [[0.05, 0.2, 0.9, 1.4], [0.10, 0.3, 1.0, 1.4]]
    table[row][3] = 1.5 * (1 + 1e-9)
    assert max_capacitance(CAP_LOADS, [table, FALL], 1.5) == 0.016


def test_load_past_a_failing_one_is_not_taken():
    table = [[0.05, 0.2, 1.6, 1.4]]
    assert max_capacitance(CAP_LOADS, [table], 1.5) == 0.004


def test_first_load_over_limit_fails():
    table = [[0.05, 0.2, 0.9, 1.4], [0.1 * (1 + 1e-9), 0.3, 1.2, 1.5]]
    assert max_capacitance(CAP_LOADS, [[[0.1, 0.2, 0.3, 0.4]]], 0.1) == 0.001
    with pytest.raises(ValueError, match=r"transitions\[1\]\[1\]\[0\] .* first load 0.001 pF"):
        max_capacitance(CAP_LOADS, [FALL, table], 0.1)


@pytest.mark.parametrize("loads, tables, limit, match", [
    (CAP_LOADS, [RISE, [row[:3] for row in FALL]], 1.5,
     r"transitions\[1\] has shape \(2, 3\), expected \(2, 4\)"),
    (CAP_LOADS, [RISE, [0.1, 0.2, 0.3, 0.4]], 1.5, r"transitions\[1\] has shape \(4,\)"),
    (CAP_LOADS, [RISE, [[0.1, 0.2, math.nan, 0.4]]], 1.5, r"transitions\[1\]\[0\]\[2\] is nan"),
    (CAP_LOADS, [], 1.5, "no transition tables given"),
    (CAP_LOADS, None, 1.5, "transitions must be a list of tables"),
    ([0.001, 0.004, 0.004, 0.064], [RISE], 1.5, "index_2 is not increasing at point 2"),
    (CAP_LOADS, [RISE], -1.0, "limit must be positive"),
])
def test_max_capacitance_garbled_input(loads, tables, limit, match):
    with pytest.raises(ValueError, match=match):
        max_capacitance(loads, tables, limit)


def test_numpy_tables_are_accepted():
    tables = np.array([RISE, FALL])
    assert max_capacitance(np.array(CAP_LOADS), tables, 1.2) == 0.016


# --------------------------------------------------------------------------
# margin ranking
# --------------------------------------------------------------------------

def flat_case(value):
    flat = [[value] * 4 for _ in range(4)]
    case = {group: {"cell_rise": copy.deepcopy(flat)}
            for group in ("measured", "slew_midpoints", "load_midpoints", "centre_points")}
    case["slew_midpoints"]["cell_rise"] = [row[:] for row in flat[:3]]
    case["load_midpoints"]["cell_rise"] = [row[:3] for row in flat]
    case["centre_points"]["cell_rise"] = [row[:3] for row in flat[:3]]
    return case


@pytest.mark.parametrize("zero_at, large_at", [(0, 2), (2, 0)])
def test_margin_outranks_infinite_relative_error(zero_at, large_at):
    # 1.2 ps off a zero crossing has an infinite relative error and a margin
    # of 1.2; 2 ps off 3.2 ps has a relative error of 0.625 and a margin of 2
    case = flat_case(0.0012)
    case["slew_midpoints"]["cell_rise"][zero_at][1] = 0.0
    case["slew_midpoints"]["cell_rise"][large_at][1] = 0.0032
    result = run(case, max_points=5)
    split_at = (GRID_SLEWS[large_at] + GRID_SLEWS[large_at + 1]) / 2
    assert result.index_1 == pytest.approx(sorted(GRID_SLEWS + [split_at]), abs=1e-15)
    assert [(miss.axis, miss.interval) for miss in result.misses] == [("index_1", zero_at)]
    assert result.misses[0].error.relative == math.inf
    assert result.misses[0].error.margin == pytest.approx(1.2, rel=1e-9)
    assert result.worst.margin == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("first, last", [(0.0030, 0.0040), (0.0040, 0.0030)])
def test_unequal_margins_in_both_orders(first, last):
    # both in the picosecond regime, so margin and relative error disagree
    # only in scale; the larger absolute error must take the one place
    case = flat_case(0.0012)
    case["slew_midpoints"]["cell_rise"][0][2] = 0.0012 + first
    case["slew_midpoints"]["cell_rise"][2][2] = 0.0012 + last
    result = run(case, max_points=5)
    kept = 0 if first > last else 2
    split_at = (GRID_SLEWS[kept] + GRID_SLEWS[kept + 1]) / 2
    assert result.index_1 == pytest.approx(sorted(GRID_SLEWS + [split_at]), abs=1e-15)
    assert result.misses[0].interval == 2 - kept


# --------------------------------------------------------------------------
# final pass
# --------------------------------------------------------------------------

def judge(case, bound_pct=4.0, bound_ps=1.6, slews=GRID_SLEWS, loads=GRID_LOADS):
    return final_pass(slews, loads, case["measured"], case["slew_midpoints"],
                      case["load_midpoints"], case["centre_points"], bound_pct, bound_ps)


def test_final_pass_clean():
    worst = judge(clean_case())
    assert worst.out is False
    assert worst.absolute < 1e-12


@pytest.mark.parametrize("group, i, j", [("slew_midpoints", 2, 3), ("load_midpoints", 3, 2),
                                         ("centre_points", 2, 2)])
def test_final_pass_percentage_just_inside_and_past(group, i, j):
    # the last interval of either axis, with the 4 % term in charge
    past = with_relative(clean_case(), group, "cell_rise", i, j, 0.04 * 1.0001)
    worst = judge(past, bound_ps=0.001)
    assert worst.out is True
    assert worst.margin == pytest.approx(1.0001, rel=1e-9)
    inside = with_relative(clean_case(), group, "cell_rise", i, j, 0.04 * 0.9999)
    assert judge(inside, bound_ps=0.001).out is False


def test_final_pass_picoseconds_just_inside_and_past():
    # at 1.2 ps the 1.6 ps floor is in charge
    past = flat_case(0.0012)
    past["centre_points"]["cell_rise"][1][1] = 0.0012 + 0.0016 * 1.0001
    worst = judge(past)
    assert worst.out is True
    assert worst.absolute == pytest.approx(0.0016 * 1.0001, rel=1e-9)
    inside = flat_case(0.0012)
    inside["centre_points"]["cell_rise"][1][1] = 0.0012 + 0.0016 * 0.9999
    assert judge(inside).out is False


@pytest.mark.parametrize("larger", TABLES)
def test_final_pass_worst_in_either_table(larger):
    smaller = TABLES[1 - TABLES.index(larger)]
    case = with_relative(clean_case(), "load_midpoints", larger, 3, 2, 0.05)
    case = with_relative(case, "load_midpoints", smaller, 1, 0, 0.045)
    worst = judge(case, bound_ps=0.001)
    assert worst.table == larger
    assert worst.margin == pytest.approx(1.25, rel=1e-9)


def test_final_pass_missing_midpoint_fails():
    case = clean_case()
    case["centre_points"]["cell_rise"][1] = case["centre_points"]["cell_rise"][1][:-1]
    with pytest.raises(ValueError, match=r"centre_points\['cell_rise'\]"):
        judge(case)
    case = clean_case()
    del case["load_midpoints"]["rise_transition"]
    with pytest.raises(ValueError, match="load_midpoints has no table 'rise_transition'"):
        judge(case)
    case = clean_case()
    case["slew_midpoints"]["cell_rise"][0][0] = float("nan")
    with pytest.raises(ValueError, match="is nan"):
        judge(case)


# --------------------------------------------------------------------------
# point_error
# --------------------------------------------------------------------------

@pytest.mark.parametrize("measured", [0.5, -0.5])
@pytest.mark.parametrize("share, out", [(0.9999, False), (1.0001, True)])
def test_point_error_percentage_just_inside_and_past(measured, share, out):
    # 4 % of 0.5 ns is 20 ps, above the 1 ps floor; a negative setup value
    # is allowed the same
    error = point_error("setup_falling.rise_constraint", 0.255, 0.75, measured,
                        measured - share * 0.02, 4.0, 1.0)
    assert error.allowed == pytest.approx(0.02, rel=1e-12)
    assert error.absolute == pytest.approx(share * 0.02, rel=1e-9)
    assert error.margin == pytest.approx(share, rel=1e-9)
    assert error.out is out
    assert (error.slew, error.load) == (0.255, 0.75)


@pytest.mark.parametrize("share, out", [(0.9999, False), (1.0001, True)])
def test_point_error_picoseconds_just_inside_and_past(share, out):
    # 4 % of 1.2 ps is 0.048 ps, so the 1.6 ps floor is in charge
    error = point_error("hold_falling.fall_constraint", 0.255, 0.75, 0.0012,
                        0.0012 + share * 0.0016, 4.0, 1.6)
    assert error.allowed == pytest.approx(0.0016, rel=1e-12)
    assert error.margin == pytest.approx(share, rel=1e-9)
    assert error.out is out


@pytest.mark.parametrize("position, value, match", [
    ("measured",     None,     "measured must be a number, got None"),
    ("measured",     "x",      "measured must be a number, got 'x'"),
    ("measured",     math.nan, "measured is nan"),
    ("interpolated", math.inf, "interpolated is inf"),
    ("interpolated", True,     "interpolated must be a number, got True"),
    ("slew",         "x",      "slew must be a number, got 'x'"),
    ("load",         None,     "load must be a number, got None"),
    ("bound_pct",    0.0,      "bound_pct must be positive, got 0.0"),
    ("bound_pct",    math.nan, "bound_pct is nan"),
    ("bound_ps",     -1.0,     "bound_ps must be positive, got -1.0"),
    ("bound_ps",     None,     "bound_ps must be a number, got None"),
])
def test_point_error_garbled_input(position, value, match):
    arguments = dict(slew=0.255, load=0.75, measured=0.5, interpolated=0.49, bound_pct=4.0,
                     bound_ps=1.6)
    arguments[position] = value
    with pytest.raises(ValueError, match=match):
        point_error("setup_falling.rise_constraint", **arguments)


# --------------------------------------------------------------------------
# refine_axis
# --------------------------------------------------------------------------

AXIS           = [0.01, 0.2, 0.5, 1.5]
AXIS_VALUES    = [0.12, 0.15, 0.23, 0.47]
AXIS_MIDPOINTS = [0.105, 0.35, 1.0]
AXIS_LOOKUPS   = [0.135, 0.19, 0.35]
PULSE          = "min_pulse_width.rise_constraint"


def axis_run(centres, bound_pct=4.0, bound_ps=1.0, max_points=21, index=AXIS,
             values=AXIS_VALUES):
    return refine_axis(index, values, centres, bound_pct, bound_ps, max_points, PULSE)


def axis_with_relative(interval, relative, centres=AXIS_LOOKUPS):
    # measured m with |m - p| = relative * |m|, p the linear value
    centres = list(centres)
    centres[interval] = centres[interval] / (1 - relative)
    return centres


def test_axis_linear_table_is_kept():
    result = axis_run(AXIS_LOOKUPS)
    assert result.split is False
    assert result.index_1 == AXIS and result.index_2 == []
    assert result.misses == []
    assert result.worst.absolute < 1e-15


@pytest.mark.parametrize("interval", [0, 1, 2])
def test_axis_lookup_at_each_midpoint(interval):
    # a 1 ps offset stays in bound and makes its midpoint the worst
    centres = list(AXIS_LOOKUPS)
    centres[interval] += 0.001
    result = axis_run(centres)
    assert result.split is False
    assert result.worst.table == PULSE
    assert (result.worst.slew, result.worst.load) == pytest.approx((AXIS_MIDPOINTS[interval], 0.0))
    assert result.worst.interpolated == pytest.approx(AXIS_LOOKUPS[interval], abs=1e-15)
    assert result.worst.measured == pytest.approx(AXIS_LOOKUPS[interval] + 0.001, abs=1e-15)


@pytest.mark.parametrize("interval", [0, 2])
def test_axis_percentage_just_past_and_inside(interval):
    past = axis_run(axis_with_relative(interval, 0.04 * 1.0001), bound_ps=0.001)
    assert past.split is True
    assert past.index_1 == pytest.approx(sorted(AXIS + [AXIS_MIDPOINTS[interval]]), abs=1e-15)
    assert past.worst.margin == pytest.approx(1.0001, rel=1e-9)

    inside = axis_run(axis_with_relative(interval, 0.04 * 0.9999), bound_ps=0.001)
    assert inside.split is False
    assert inside.index_1 == AXIS
    assert inside.worst.margin == pytest.approx(0.9999, rel=1e-9)


@pytest.mark.parametrize("interval", [0, 2])
def test_axis_picoseconds_just_past_and_inside(interval):
    # 0.001 % of 0.35 ns is 3.5 fs, so the 1 ps floor is in charge
    for share, split in ((1.0001, True), (0.9999, False)):
        centres = list(AXIS_LOOKUPS)
        centres[interval] -= share * 0.001
        result = axis_run(centres, bound_pct=0.001, bound_ps=1.0)
        assert result.split is split
        assert result.worst.margin == pytest.approx(share, rel=1e-6)


@pytest.mark.parametrize("first, last", [(0.05, 0.06), (0.06, 0.05)])
def test_axis_one_place_goes_to_the_larger_margin(first, last):
    centres = axis_with_relative(2, last, axis_with_relative(0, first))
    result = axis_run(centres, bound_ps=0.001, max_points=5)
    kept, missed = (0, 2) if first > last else (2, 0)
    assert result.split is True
    assert result.index_1 == pytest.approx(sorted(AXIS + [AXIS_MIDPOINTS[kept]]), abs=1e-15)
    assert result.worst.slew == pytest.approx(AXIS_MIDPOINTS[kept])
    assert result.worst.margin == pytest.approx(0.06 / 0.04, rel=1e-9)

    miss, = result.misses
    assert (miss.axis, miss.interval) == ("index_1", missed)
    assert (miss.low, miss.high) == (AXIS[missed], AXIS[missed + 1])
    assert miss.error.margin == pytest.approx(0.05 / 0.04, rel=1e-9)


@pytest.mark.parametrize("first, last", [(0.02, 0.03), (0.03, 0.02)])
def test_axis_worst_is_the_larger_margin_in_either_order(first, last):
    centres = axis_with_relative(2, last, axis_with_relative(0, first))
    result = axis_run(centres, bound_ps=0.001)
    assert result.split is False
    assert result.worst.slew == pytest.approx(AXIS_MIDPOINTS[0 if first > last else 2])
    assert result.worst.margin == pytest.approx(0.03 / 0.04, rel=1e-9)


def test_axis_full_index_lists_every_flagged_interval():
    centres = axis_with_relative(2, 0.05, axis_with_relative(0, 0.06))
    result = axis_run(centres, bound_ps=0.001, max_points=4)
    assert result.split is False
    assert result.index_1 == AXIS
    assert [(miss.interval, miss.low) for miss in result.misses] == [(0, 0.01), (2, 0.5)]


@pytest.mark.parametrize("changes, match", [
    ({"values": AXIS_VALUES[:3]},
     rf"{PULSE} values has shape \(3,\), expected \(4,\)"),
    ({"centres": AXIS_LOOKUPS + [0.4]},
     rf"{PULSE} midpoint values has shape \(4,\), expected \(3,\)"),
    ({"values": [0.12, 0.15, math.nan, 0.47]}, rf"{PULSE} values\[2\] is nan"),
    ({"centres": [0.135, math.nan, 0.35]}, rf"{PULSE} midpoint values\[1\] is nan"),
    ({"values": None}, rf"{PULSE} values has shape \(\)"),
    ({"centres": [0.135, "x", 0.35]}, rf"{PULSE} midpoint values is not a list of numbers"),
    ({"index": [0.01, 0.5, 0.2, 1.5]}, "index is not increasing at point 2"),
    ({"index": [0.01, 0.2, 0.5, math.nan]}, r"index\[3\] is nan"),
    ({"index": [0.5], "values": [0.2], "centres": []}, "index has 1 points, at least 2"),
    ({"max_points": 3}, "max_points 3 is not an integer of at least 4"),
    ({"max_points": 21.0}, "max_points 21.0 is not an integer"),
    ({"bound_pct": 0.0}, "bound_pct must be positive"),
    ({"bound_ps": -1.0}, "bound_ps must be positive"),
    ({"bound_ps": math.nan}, "bound_ps is nan"),
])
def test_axis_garbled_input(changes, match):
    arguments = dict(centres=AXIS_LOOKUPS, bound_pct=4.0, bound_ps=1.0, max_points=21,
                     index=AXIS, values=AXIS_VALUES)
    arguments.update(changes)
    with pytest.raises(ValueError, match=match):
        axis_run(**arguments)
