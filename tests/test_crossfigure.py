# --------------------------------------------------------------------------
# test_crossfigure.py   class figures and verdicts of the cross-check
# --------------------------------------------------------------------------

import dataclasses
import math
from statistics import NormalDist

import pytest

from guardsig.core.sigmas import Change, sensitivity_sigma
from guardsig.stages.crosscheck import CrossCheck, summary
from guardsig.stages.crossfigure import (ClassFigure, CrossCheckError, Point, classes, derive,
                                         judge, quantile, relative_error, verdict)

PS     = 1e-3
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_8"


def point(sensitivity, montecarlo=None, **changes):
    """A combinational late delay comparison at typical, sigmas in ns."""
    fields = dict(corner="typical", cell=CLKINV, arc="A->Y", kind="combinational",
                  table="cell_rise", quantity="delay", side="late", slew=0.0230506,
                  load=0.0005, sensitivity=sensitivity, nonlinearity=0.0,
                  montecarlo=sensitivity if montecarlo is None else montecarlo)
    fields.update(changes)
    return Point(**fields)


def derived(members, samples, z):
    return derive(ClassFigure("combinational", "delay", "typical", 1, list(members)), samples, z)


def only(figures, corner="typical"):
    found = [figure for figure in figures if figure.corner == corner]
    assert len(found) == 1
    return found[0]


def verdict_of(verdicts, wanted):
    found = [entry for entry in verdicts if entry.point is wanted]
    assert len(found) == 1
    return found[0]


# --------------------------------------------------------------------------
# Relative error and quantile
# --------------------------------------------------------------------------

@pytest.mark.parametrize("samples, expected", [(50, 0.1429), (200, 0.0709), (2, 1.0)])
def test_relative_error(samples, expected):
    assert relative_error(samples) == pytest.approx(1 / math.sqrt(samples - 1), rel=1e-15)
    assert relative_error(samples) == pytest.approx(expected, abs=5e-5)


@pytest.mark.parametrize("samples", [1, 0, True, 50.0, "50"])
def test_relative_error_refuses_bad_counts(samples):
    with pytest.raises(CrossCheckError, match="sample count"):
        relative_error(samples)


@pytest.mark.parametrize("comparisons, expected", [(144, 3.98), (384, 4.2)])
def test_quantile_is_bonferroni(comparisons, expected):
    z = quantile(comparisons)
    assert z == NormalDist().inv_cdf(1 - 0.01 / (2 * comparisons))
    assert z == pytest.approx(expected, abs=0.01)


def test_quantile_rises_with_the_comparison_count():
    counts = [1, 2, 36, 144, 145, 384, 10_000]
    values = [quantile(count) for count in counts]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))
    assert values[0] == pytest.approx(2.5758, abs=1e-4)


@pytest.mark.parametrize("comparisons", [0, -1, True, 144.0])
def test_quantile_refuses_bad_counts(comparisons):
    with pytest.raises(CrossCheckError, match="comparison count"):
        quantile(comparisons)


@pytest.mark.parametrize("false_alarm", [0.0, 1.0, -0.01])
def test_quantile_refuses_bad_rates(false_alarm):
    with pytest.raises(CrossCheckError, match="false-alarm rate"):
        quantile(144, false_alarm)


# --------------------------------------------------------------------------
# Class figure
# --------------------------------------------------------------------------

def test_figure_by_hand():
    # 144 comparisons at 50 samples and the class's largest 10 ps; the largest
    # nonlinearity, 0.3 ps on the smaller member, is reported and not added
    big = point(10 * PS)
    small = point(6 * PS, nonlinearity=0.3 * PS, side="early")
    filler = [point(8 * PS, corner="hot_slow") for _ in range(142)]
    figures, verdicts, z = judge([big, small, *filler], 50)
    figure = only(figures)
    assert z == quantile(144)
    assert figure.largest == 10 * PS and figure.nonlinearity == 0.3 * PS
    assert figure.figure == pytest.approx(z / 7 * 10 * PS, rel=1e-12)
    assert figure.figure == pytest.approx(5.69 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("factor, passed", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("direction", [1, -1])
def test_difference_just_inside_and_just_past_the_figure(factor, passed, direction):
    # 9 ps keeps the ratio within 1/3 when the Monte Carlo sigma lies a
    # 5.69 ps figure below it
    big = point(10 * PS)
    tested = point(9 * PS, side="early")
    filler = [point(8 * PS, corner="hot_slow") for _ in range(142)]
    figure = only(judge([big, tested, *filler], 50)[0]).figure
    tested = dataclasses.replace(tested, montecarlo=9 * PS + direction * factor * figure)
    figures, verdicts, _ = judge([big, tested, *filler], 50)
    result = verdict_of(verdicts, tested)
    assert only(figures).figure == figure
    assert result.passed is passed
    if not passed:
        assert result.problems == (result.problems[0],)
        assert "past the class figure" in result.problems[0]


@pytest.mark.parametrize("montecarlo, passed", [
    (1.5 * 2**-7, True),
    (math.nextafter(1.5 * 2**-7, 1.0), False),
    (0.5 * 2**-7, True),
    (0.5 * 2**-7 - 2**-60, False),
])
def test_difference_exactly_at_the_figure(montecarlo, passed):
    # Binary fractions of a ns and samples 17 with z 2 make every step exact,
    # so the figure is half the largest sigma to the last bit. Below half the
    # largest the difference is exact only on the coarser grid of 2**-60, so
    # the low case steps down by that rather than by one float.
    largest = 2**-7
    tested = point(largest, montecarlo)
    figure = derived([tested], 17, 2.0)
    assert figure.figure == largest / 2
    result = verdict(tested, figure)
    assert result.passed is passed
    if passed:
        assert abs(result.difference) == figure.figure
    else:
        assert abs(result.difference) > figure.figure
        assert [problem for problem in result.problems if "past the class figure" in problem]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_the_class_in_both_orders(order):
    big = point(10 * PS, nonlinearity=0.1 * PS)
    small = point(7 * PS, nonlinearity=0.4 * PS, cell=ISOBUF)
    figure = only(judge([big, small][::order], 50)[0])
    assert figure.largest == 10 * PS and figure.nonlinearity == 0.4 * PS
    assert figure.figure == pytest.approx(quantile(2) / 7 * 10 * PS, rel=1e-12)


def test_same_figure_in_both_orders():
    members = [point(10 * PS, nonlinearity=0.1 * PS), point(7 * PS, nonlinearity=0.4 * PS)]
    forward = only(judge(members, 50)[0])
    backward = only(judge(members[::-1], 50)[0])
    assert forward.figure == backward.figure


# --------------------------------------------------------------------------
# Bands
# --------------------------------------------------------------------------

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_bands_cut_at_half_the_largest(order):
    sigmas = [10 * PS, 6 * PS, 4.9 * PS]
    found = classes([point(sigmas[position]) for position in order])
    assert [(figure.band, [member.sensitivity for member in figure.members])
            for figure in found] == [(1, [10 * PS, 6 * PS]), (2, [4.9 * PS])]


@pytest.mark.parametrize("smallest, bands", [(5 * PS, 1), (4.99 * PS, 2)])
def test_band_edge(smallest, bands):
    assert len(classes([point(10 * PS), point(smallest)])) == bands


def test_second_band_takes_its_own_largest():
    members = [point(10 * PS), point(4.9 * PS), point(2.5 * PS), point(2.4 * PS)]
    found = classes(members)
    assert [[member.sensitivity for member in figure.members] for figure in found] == \
        [[10 * PS], [4.9 * PS, 2.5 * PS], [2.4 * PS]]


@pytest.mark.parametrize("field, other", [("corner", "hot_slow"), ("quantity", "transition"),
                                          ("kind", "latch data to output")])
def test_classes_part_by_kind_quantity_and_corner(field, other):
    found = classes([point(10 * PS), point(9 * PS, **{field: other})])
    assert len(found) == 2
    assert all(len(figure.members) == 1 for figure in found)


# --------------------------------------------------------------------------
# Verdicts
# --------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passed", [(2.9, True), (3.1, False), (1 / 2.9, True),
                                           (1 / 3.1, False)])
def test_ratio_limits(ratio, passed):
    # z 6.86 at 50 samples puts the figure at 9.8 ps, within the 10 ps
    # largest; the 5 ps member then keeps every low ratio within the figure
    largest = point(10 * PS)
    tested = point(5 * PS, ratio * 5 * PS, cell=ISOBUF)
    figure = derived([largest, tested], 50, 6.86)
    assert figure.figure == pytest.approx(9.8 * PS, rel=1e-12) and figure.zero_outside
    result = verdict(tested, figure)
    assert result.ratio == pytest.approx(ratio, rel=1e-12)
    ratio_problems = [problem for problem in result.problems if problem.startswith("ratio")]
    assert bool(ratio_problems) is not passed
    if passed or ratio < 1:
        assert list(result.problems) == ratio_problems


def test_zero_montecarlo_at_the_largest_fails_by_the_figure():
    largest = point(10 * PS, 0.0)
    other = point(8 * PS, cell=ISOBUF)
    figures, verdicts, _ = judge([largest, other], 50)
    assert only(figures).zero_outside
    result = verdict_of(verdicts, largest)
    assert any("past the class figure" in problem for problem in result.problems)
    assert verdict_of(verdicts, other).passed


def test_zero_montecarlo_at_a_small_member_fails_only_by_the_ratio():
    # 144 comparisons at 50 samples give a figure of 5.69 ps at a 10 ps
    # largest, so a zero Monte Carlo sigma at the 5.5 ps member lies inside it
    largest = point(10 * PS, 10.4 * PS)
    small = point(5.5 * PS, 0.0, cell=ISOBUF, arc="A->X", table="cell_fall", side="early",
                  slew=0.0531329, load=0.002)
    filler = [point(8 * PS, corner="hot_slow") for _ in range(142)]
    figures, verdicts, z = judge([largest, small, *filler], 50)
    figure = only(figures)
    assert figure.figure == pytest.approx(5.69 * PS, abs=0.01 * PS)
    assert abs(0.0 - 5.5 * PS) < figure.figure < figure.largest

    result = verdict_of(verdicts, small)
    assert len(result.problems) == 1
    assert result.problems[0].startswith("ratio 0.000 lies outside 1/3 to 3")
    assert verdict_of(verdicts, largest).passed

    report = summary(CrossCheck(samples=50, seeds=range(2207, 2257), quantile=z,
                                figures=figures, verdicts=verdicts, stage={}))
    failures = [line for line in report.splitlines() if line.startswith("FAIL")]
    assert len(failures) == 1
    for text in (ISOBUF, "A->X", "cell_fall", "early", "slew 0.0531329 ns", "load 0.002 pF"):
        assert text in failures[0]
    assert "ratio 0.000" in failures[0]


def test_zero_sensitivity_sigma_fails():
    largest = point(10 * PS)
    zero = point(0.0, 0.0, cell=ISOBUF)
    figures, verdicts, _ = judge([largest, zero], 50)
    result = verdict_of(verdicts, zero)
    assert result.ratio is None
    assert any("sensitivity sigma 0" in problem for problem in result.problems)


def test_figure_past_the_largest_fails_every_member():
    # 17 samples give a one-sided error of a quarter, so z = 4.5 takes the
    # figure past the largest
    members = [point(10 * PS), point(8 * PS, cell=ISOBUF)]
    figure = derived(members, 17, 4.5)
    assert not figure.zero_outside
    for result in (verdict(member, figure) for member in members):
        assert not result.passed
        assert any("a Monte Carlo sigma of zero would pass" in problem
                   for problem in result.problems)


@pytest.mark.parametrize("z, outside", [(4.0, False), (math.nextafter(4.0, 0.0), True)])
def test_figure_equal_to_the_largest_fails(z, outside):
    # A quarter of the largest from 17 samples, times z = 4, lands exactly on
    # the largest; one step of z lower it lies below
    largest = 2**-7
    member = point(largest)
    figure = derived([member], 17, z)
    assert (figure.figure == largest) is not outside
    assert figure.zero_outside is outside
    result = verdict(member, figure)
    assert result.passed is outside


# --------------------------------------------------------------------------
# Garbled points
# --------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [
    ("sensitivity", -1 * PS),
    ("montecarlo", math.nan),
    ("nonlinearity", math.inf),
    ("montecarlo", -0.1 * PS),
    ("slew", -0.01),
    ("load", math.nan),
    ("sensitivity", True),
    ("montecarlo", "0.01"),
    ("kind", "flop"),
    ("side", "middle"),
    ("quantity", "power"),
])
def test_garbled_point_fails(field, value):
    garbled = dataclasses.replace(point(8 * PS), **{field: value})
    with pytest.raises(CrossCheckError, match="typical sky130_fd_sc_hd__lpflow_clkinvkapwr_2"):
        judge([point(10 * PS), garbled], 50)


def test_no_points_fail():
    with pytest.raises(CrossCheckError, match="no points to compare"):
        judge([], 50)


# --------------------------------------------------------------------------
# A sign lost in the -1 run
# --------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason=(
    "the second-order sensitivity reads a -1 change stored with its sign flipped as "
    "curvature of the same size, so the cross-check passes it: clkinvkapwr_2 A->Y cell_fall "
    "at typical, 1.5 ns and 0.409 pF, in the CI run of a6a8fc0 gives early and late of 87.9 "
    "and 146.5 ps against Monte Carlo 97.8 and 99.3 ps, inside the figure of 83 ps and the "
    "ratio of three"))
def test_flipped_minus_run_fails():
    changes = [Change(3, 0.000034, 0.000030), Change(2, 0.060999, 0.059703)]
    sigma = sensitivity_sigma(changes, "flipped")
    points = [point(getattr(sigma, side), montecarlo, side=side, table="cell_fall",
                    slew=1.5, load=0.4094354)
              for side, montecarlo in (("early", 0.0977653), ("late", 0.0993166))]
    filler = [point(0.001, corner="hot_slow") for _ in range(142)]
    _, verdicts, _ = judge(points + filler, 50)
    assert not all(result.passed for result in verdicts if result.point in points)
