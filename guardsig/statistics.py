# --------------------------------------------------------------------------
# statistics.py   mean, sigma and one-sided sigmas of samples
# --------------------------------------------------------------------------

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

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


def sensitivity_sigma(changes, label: str) -> SensitivitySigma:
    """Early and late sigma from the +1 and -1 changes of every variable.

    late = sqrt(sum n max(a, b, 0)^2) and early = sqrt(sum n max(-a, -b, 0)^2),
    both the root sum of squares of the slopes when the response is linear.
    The nonlinearity sqrt(sum n ((a + b) / 2)^2) is the part that a straight
    line through the two runs leaves out.
    """
    changes = list(changes)
    if not changes:
        raise StatisticsError(f"{label}: no variables")
    late = early = curve = 0.0
    for number, change in enumerate(changes):
        values = (change.count, change.plus, change.minus)
        if isinstance(change.count, bool) or not isinstance(change.count, int) \
                or change.count < 1:
            raise StatisticsError(f"{label}: variable {number} stands for {change.count!r} "
                                  f"devices")
        if not all(isinstance(value, numbers.Real) and not isinstance(value, bool)
                   and math.isfinite(value) for value in values[1:]):
            raise StatisticsError(f"{label}: variable {number} changes by {values[1:]}")
        late += change.count * max(change.plus, change.minus, 0.0) ** 2
        early += change.count * max(-change.plus, -change.minus, 0.0) ** 2
        curve += change.count * ((change.plus + change.minus) / 2) ** 2
    return SensitivitySigma(early=math.sqrt(early), late=math.sqrt(late),
                            nonlinearity=math.sqrt(curve))
