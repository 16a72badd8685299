# --------------------------------------------------------------------------
# test_sigmas.py   mean, sigma and one-sided sigmas
# --------------------------------------------------------------------------

import math

import numpy as np
import pytest

from guardsig.core.sigmas import Change, StatisticsError, reduce_samples, sensitivity_sigma

LABEL = "sky130_fd_sc_hd__lpflow_isobufsrc_8 A->X cell_rise typical slew 0.01 load 0.0005"


# --------------------------------------------------------------------------
# Values
# --------------------------------------------------------------------------

def test_hand_worked_sample():
    # Deviations -3, -2, -1, +6 about the mean 4
    statistic = reduce_samples([1.0, 2.0, 3.0, 10.0], 4, LABEL)
    assert statistic.mean == 4.0
    assert statistic.sigma == pytest.approx(math.sqrt(50 / 3), rel=1e-15)
    assert statistic.late == pytest.approx(math.sqrt(36 / 1.5), rel=1e-15)
    assert statistic.early == pytest.approx(math.sqrt(14 / 1.5), rel=1e-15)
    assert statistic.count == 4


def test_mirrored_sample_exchanges_early_and_late():
    upward = reduce_samples([1.0, 2.0, 3.0, 10.0], 4, LABEL)
    downward = reduce_samples([-1.0, -2.0, -3.0, -10.0], 4, LABEL)
    assert downward.early == upward.late
    assert downward.late == upward.early
    assert downward.sigma == upward.sigma


@pytest.mark.parametrize("samples", [[-1.0, 1.0], [-3.0, -1.0, 0.0, 1.0, 3.0],
                                     [0.2, 0.25, 0.3, 0.35, 0.4, 0.45]])
def test_symmetric_sample_gives_equal_sigmas(samples):
    statistic = reduce_samples(samples, len(samples), LABEL)
    assert statistic.early == pytest.approx(statistic.sigma, rel=1e-12)
    assert statistic.late == pytest.approx(statistic.sigma, rel=1e-12)


def test_sample_sigma_divides_by_n_minus_one():
    samples = np.random.default_rng(1101).normal(0.12, 0.004, 50)
    statistic = reduce_samples(samples, 50, LABEL)
    assert statistic.mean == pytest.approx(np.mean(samples), rel=1e-14)
    assert statistic.sigma == pytest.approx(np.std(samples, ddof=1), rel=1e-12)


def test_one_sided_variances_average_to_the_variance():
    samples = np.random.default_rng(2207).lognormal(0.0, 0.6, 200)
    statistic = reduce_samples(samples, 200, LABEL)
    assert (statistic.early ** 2 + statistic.late ** 2) / 2 == pytest.approx(statistic.sigma ** 2,
                                                                            rel=1e-12)


def test_large_normal_sample():
    # A sigma from N samples has a standard error of sigma / sqrt(2 (N - 1)),
    # and a one-sided sigma about 1.4 times that; five of them are allowed.
    count, mean, sigma = 200_000, 0.35, 0.012
    samples = np.random.default_rng(1000).normal(mean, sigma, count)
    statistic = reduce_samples(samples, count, LABEL)
    error = sigma / math.sqrt(2 * (count - 1))
    assert statistic.mean == pytest.approx(mean, abs=5 * sigma / math.sqrt(count))
    assert statistic.sigma == pytest.approx(sigma, abs=5 * error)
    assert statistic.early == pytest.approx(sigma, abs=5 * 1.4 * error)
    assert statistic.late == pytest.approx(sigma, abs=5 * 1.4 * error)


def test_skewed_up_sample_has_the_larger_late_sigma():
    samples = 0.2 + np.random.default_rng(1001).exponential(0.01, 400)
    statistic = reduce_samples(samples, 400, LABEL)
    assert statistic.late > 1.3 * statistic.early


def test_skewed_down_sample_has_the_larger_early_sigma():
    samples = 0.2 - np.random.default_rng(1001).exponential(0.01, 400)
    statistic = reduce_samples(samples, 400, LABEL)
    assert statistic.early > 1.3 * statistic.late


def test_constant_sample_has_zero_sigmas():
    statistic = reduce_samples([0.5] * 50, 50, LABEL)
    assert (statistic.mean, statistic.sigma, statistic.early, statistic.late) == (0.5, 0, 0, 0)


# --------------------------------------------------------------------------
# Refused samples
# --------------------------------------------------------------------------

@pytest.mark.parametrize("samples", [[], [0.1]])
def test_fewer_than_two_samples_fail(samples):
    with pytest.raises(StatisticsError, match=f"{LABEL}: {len(samples)} samples, at least two"):
        reduce_samples(samples, len(samples), LABEL)


@pytest.mark.parametrize("count", [49, 51])
def test_count_other_than_expected_fails(count):
    with pytest.raises(StatisticsError, match=f"{LABEL}: {count} samples, expected 50"):
        reduce_samples([0.1 + k * 1e-4 for k in range(count)], 50, LABEL)


@pytest.mark.parametrize("bad, shown", [(None, "is None"), (math.nan, "is nan"),
                                        (math.inf, "is inf"), (-math.inf, "is -inf"),
                                        ("0.1", "is not a number"), (True, "is not a number")])
def test_bad_sample_fails_naming_it(bad, shown):
    samples = [0.1 + k * 1e-4 for k in range(50)]
    samples[37] = bad
    with pytest.raises(StatisticsError, match=f"{LABEL}: sample 37 {shown}"):
        reduce_samples(samples, 50, LABEL)


def test_samples_not_a_sequence_fail():
    with pytest.raises(StatisticsError, match=f"{LABEL}: samples are not a sequence"):
        reduce_samples(None, 50, LABEL)


# --------------------------------------------------------------------------
# Sensitivity sigma
# --------------------------------------------------------------------------

def sides(changes):
    sigma = sensitivity_sigma(changes, LABEL)
    return sigma.early, sigma.late, sigma.nonlinearity


def by_hand(slope: float, curve: float) -> tuple[float, float]:
    """One-sided sigmas of slope x + curve x^2 about its mean, x unit normal,
    by integration over a fine grid of x."""
    x = np.linspace(-12, 12, 480_001)
    weight = np.exp(-x * x / 2) / math.sqrt(2 * math.pi) * (x[1] - x[0])
    deviation = slope * x + curve * (x * x - 1)
    late = math.sqrt(2 * float(np.sum(weight * np.where(deviation > 0, deviation ** 2, 0))))
    early = math.sqrt(2 * float(np.sum(weight * np.where(deviation < 0, deviation ** 2, 0))))
    return early, late


# the draws hold a one-sided sigma to about 0.3 % for a normal response and
# about 1.2 % for the skewed ones below
DRAWN = 0.02


@pytest.mark.parametrize("plus, minus", [(0.003, -0.002), (-0.002, 0.003)])
def test_opposite_changes_in_either_order(plus, minus):
    early, late, curve = sides([Change(1, plus, minus)])
    hand = by_hand((plus - minus) / 2, (plus + minus) / 2)
    assert (early, late) == pytest.approx(hand, rel=DRAWN)
    assert curve == pytest.approx(0.0005, rel=1e-12)


@pytest.mark.parametrize("plus, minus", [(0.003, 0.001), (0.001, 0.003)])
def test_both_changes_up(plus, minus):
    early, late, curve = sides([Change(1, plus, minus)])
    assert (early, late) == pytest.approx(by_hand((plus - minus) / 2, 0.002), rel=DRAWN)
    assert late > 1.5 * early
    assert curve == pytest.approx(0.002, rel=1e-12)


@pytest.mark.parametrize("plus, minus", [(-0.003, -0.001), (-0.001, -0.003)])
def test_both_changes_down(plus, minus):
    early, late, curve = sides([Change(1, plus, minus)])
    assert (early, late) == pytest.approx(by_hand((plus - minus) / 2, -0.002), rel=DRAWN)
    assert early > 1.5 * late
    assert curve == pytest.approx(0.002, rel=1e-12)


def test_pure_curve_by_hand():
    early, late, _ = sides([Change(1, 1.0, 1.0)])
    hand_early, hand_late = by_hand(0.0, 1.0)
    assert early == pytest.approx(hand_early, rel=DRAWN)
    assert late == pytest.approx(hand_late, rel=DRAWN)
    assert sensitivity_sigma([Change(3, 1.0, 1.0)], LABEL).shift == 3.0


@pytest.mark.parametrize("count", [1, 4, 22])
def test_linear_pair(count):
    early, late, curve = sides([Change(count, 0.0015, -0.0015)])
    assert early == pytest.approx(math.sqrt(count) * 0.0015, rel=DRAWN)
    assert late == pytest.approx(math.sqrt(count) * 0.0015, rel=DRAWN)
    assert curve == 0.0


def test_linear_response_adds_in_squares():
    early, late, curve = sides([Change(2, 3.0, -3.0), Change(1, -4.0, 4.0)])
    assert late == pytest.approx(math.sqrt(2 * 9 + 16), rel=DRAWN)
    assert early == pytest.approx(math.sqrt(2 * 9 + 16), rel=DRAWN)
    assert curve == 0.0


def test_count_equals_repeated_variables():
    grouped = sides([Change(4, 0.002, -0.001)])
    repeated = sides([Change(1, 0.002, -0.001)] * 4)
    assert grouped == pytest.approx(repeated, rel=1e-12)


def test_order_of_variables_does_not_matter():
    changes = [Change(2, 0.003, -0.001), Change(6, -0.0005, 0.0002), Change(1, 0.004, 0.001)]
    assert sides(changes) == pytest.approx(sides(changes[::-1]), rel=2 * DRAWN)


def test_same_changes_give_the_same_sigmas():
    changes = [Change(2, 0.003, -0.001), Change(1, 0.004, 0.001)]
    assert sensitivity_sigma(changes, LABEL) == sensitivity_sigma(changes, LABEL)


def test_no_variables_fail():
    with pytest.raises(StatisticsError, match=f"{LABEL}: no variables"):
        sensitivity_sigma([], LABEL)


@pytest.mark.parametrize("count", [0, -1, True, False, 2.0, "2", None])
def test_bad_device_count_fails(count):
    changes = [Change(2, 0.001, -0.001), Change(count, 0.001, -0.001)]
    with pytest.raises(StatisticsError, match=f"{LABEL}: variable 1 stands for"):
        sensitivity_sigma(changes, LABEL)


@pytest.mark.parametrize("plus, minus", [(math.nan, -0.001), (0.001, math.inf),
                                         (-math.inf, 0.001), ("0.001", -0.001),
                                         (0.001, None)])
def test_bad_change_fails(plus, minus):
    changes = [Change(2, 0.001, -0.001), Change(1, plus, minus)]
    with pytest.raises(StatisticsError, match=f"{LABEL}: variable 1 changes by"):
        sensitivity_sigma(changes, LABEL)


def test_bool_change_fails():
    with pytest.raises(StatisticsError, match=f"{LABEL}: variable 0 changes by"):
        sensitivity_sigma([Change(1, True, -0.001)], LABEL)
