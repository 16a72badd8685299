# --------------------------------------------------------------------------
# sigmas.py   mean, sigma and one-sided sigmas of samples
# --------------------------------------------------------------------------

from __future__ import annotations

import functools
import math
import numbers
from dataclasses import dataclass

import numpy as np

from .errors import GuardsigError


class StatisticsError(GuardsigError):
    pass


@dataclass(frozen=True)
class Statistic:
    """One table entry: mean, sample sigma and the early and late sigmas."""

    mean: float
    sigma: float
    early: float
    late: float
    count: int


def reduce_samples(samples, expected: int, label: str) -> Statistic:
    """Reduce the samples of one table entry, numbered from 0 in the order given.

    The one-sided sums of squares are divided by (N - 1) / 2, half the
    denominator of the sample variance, so that early^2 + late^2 = 2 sigma^2
    and both equal sigma for a sample that is symmetric about its mean.
    Dividing each side by its own count of samples would not hold that: for
    two samples each side holds one deviation d while sigma is d * sqrt(2).
    """
    try:
        values = list(samples)
    except TypeError:
        raise StatisticsError(f"{label}: samples are not a sequence ({samples!r})") from None

    if len(values) < 2:
        raise StatisticsError(f"{label}: {len(values)} samples, at least two needed")
    if len(values) != expected:
        raise StatisticsError(f"{label}: {len(values)} samples, expected {expected}")

    for number, value in enumerate(values):
        if value is None:
            raise StatisticsError(f"{label}: sample {number} is None")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise StatisticsError(f"{label}: sample {number} is not a number ({value!r})")
        if not math.isfinite(value):
            raise StatisticsError(f"{label}: sample {number} is {value}")

    # Moments
    count = len(values)
    mean = math.fsum(values) / count
    deviations = [float(value) - mean for value in values]
    half = (count - 1) / 2
    sigma = math.sqrt(math.fsum(deviation ** 2 for deviation in deviations) / (count - 1))
    late = math.sqrt(math.fsum(deviation ** 2 for deviation in deviations if deviation > 0) / half)
    early = math.sqrt(math.fsum(deviation ** 2 for deviation in deviations if deviation < 0) / half)
    return Statistic(mean=mean, sigma=sigma, early=early, late=late, count=count)


# --------------------------------------------------------------------------
# Sensitivity sigma
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Change:
    """Change of one measure when one device of a group has its term at +1
    and at -1, for a group of count such devices."""

    count: int
    plus: float
    minus: float


@dataclass(frozen=True)
class SensitivitySigma:
    early: float
    late: float
    nonlinearity: float
    shift: float


# Draws of the second-order response, and their fixed seed. At 100,000 draws
# a one-sided sigma lies within about 0.3 % of its value for a normal
# response and 1.2 % for a strongly skewed one, against the 14 % standard
# error of a 50-sample Monte Carlo.
SURROGATE_DRAWS = 100_000
SURROGATE_SEED  = 20_070


@functools.lru_cache(maxsize=16)
def unit_draws(devices: int) -> np.ndarray:
    """Unit normal numbers, one column per device, the same for every call."""
    generator = np.random.Generator(np.random.PCG64(SURROGATE_SEED))
    return generator.standard_normal((SURROGATE_DRAWS, devices))


def sensitivity_sigma(changes, label: str) -> SensitivitySigma:
    """Early and late sigma from the +1 and -1 changes a and b of every variable.

    Each device of a variable's group adds s x + q x^2 to the measure, with
    s = (a - b) / 2, q = (a + b) / 2 and x its own unit normal number. The
    one-sided sigmas are taken about the mean of that response over fixed
    draws, with the normalisation of reduce_samples, so that they are what a
    Monte Carlo run would give for a response of this form. For a linear
    response both equal the root sum of squares n s^2. The nonlinearity
    sqrt(sum n q^2) and the shift of the mean, sum n q, are reported apart.
    """
    changes = list(changes)
    if not changes:
        raise StatisticsError(f"{label}: no variables")
    slopes, curves = [], []
    for number, change in enumerate(changes):
        values = (change.count, change.plus, change.minus)
        if isinstance(change.count, bool) or not isinstance(change.count, int) \
                or change.count < 1:
            raise StatisticsError(f"{label}: variable {number} stands for {change.count!r} "
                                  f"devices")
        if not all(isinstance(value, numbers.Real) and not isinstance(value, bool)
                   and math.isfinite(value) for value in values[1:]):
            raise StatisticsError(f"{label}: variable {number} changes by {values[1:]}")
        slopes += [(change.plus - change.minus) / 2] * change.count
        curves += [(change.plus + change.minus) / 2] * change.count

    # response over the draws, about its own mean
    draws = unit_draws(len(slopes))
    response = draws @ np.array(slopes) + (draws * draws) @ np.array(curves)
    deviations = response - response.mean()
    half = (len(response) - 1) / 2
    late = math.sqrt(float(np.sum(np.where(deviations > 0, deviations ** 2, 0.0))) / half)
    early = math.sqrt(float(np.sum(np.where(deviations < 0, deviations ** 2, 0.0))) / half)
    return SensitivitySigma(early=early, late=late,
                            nonlinearity=math.sqrt(math.fsum(q * q for q in curves)),
                            shift=math.fsum(curves))
