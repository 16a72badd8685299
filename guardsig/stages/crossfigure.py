# --------------------------------------------------------------------------
# crossfigure.py   class figures and verdicts of the sigma cross-check
# --------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field
from statistics import NormalDist

from ..core.errors import GuardsigError

FALSE_ALARM = 0.01   # of all comparisons of one run together
RATIO       = 3.0    # Monte Carlo sigma within this factor of its own sensitivity sigma
BAND        = 2.0    # members of a class lie within this factor of its largest
KINDS       = ("combinational", "latch data to output", "latch enable to output")
QUANTITIES  = ("delay", "transition")
SIDES       = ("early", "late")


class CrossCheckError(GuardsigError):
    pass


@dataclass(frozen=True)
class Point:
    """One comparison: one side of one table entry of the check set."""

    corner: str
    cell: str
    arc: str
    kind: str
    table: str
    quantity: str
    side: str
    slew: float
    load: float
    sensitivity: float
    nonlinearity: float
    montecarlo: float

    @property
    def where(self) -> str:
        return (f"{self.corner} {self.cell} {self.arc} {self.table} {self.side} at slew "
                f"{self.slew:g} ns, load {self.load:g} pF")


@dataclass
class ClassFigure:
    """One class: an arc kind, a quantity and a corner, members within BAND."""

    kind: str
    quantity: str
    corner: str
    band: int
    members: list[Point]
    largest: float = 0.0
    nonlinearity: float = 0.0
    sampling: float = 0.0
    figure: float = 0.0

    @property
    def name(self) -> str:
        return f"{self.kind} {self.quantity} at {self.corner}, band {self.band}"

    @property
    def zero_outside(self) -> bool:
        """A Monte Carlo sigma of zero at the largest member lies beyond the figure."""
        return self.largest > self.figure


@dataclass(frozen=True)
class Verdict:
    point: Point
    figure: float
    difference: float
    ratio: float | None
    problems: tuple[str, ...] = field(default=())

    @property
    def passed(self) -> bool:
        return not self.problems


# --------------------------------------------------------------------------
# Derivation
# --------------------------------------------------------------------------

def relative_error(samples: int) -> float:
    """Standard error of a one-sided sigma over the sigma, 1 / sqrt(N - 1).

    A sample sigma has the relative error 1 / sqrt(2 (N - 1)). A one-sided
    sigma rests on about half of the samples, which raises that by sqrt(2).
    """
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise CrossCheckError(f"sample count {samples!r}, at least 2 needed")
    return 1 / math.sqrt(samples - 1)


def quantile(comparisons: int, false_alarm: float = FALSE_ALARM) -> float:
    """Two-sided normal quantile that holds the false-alarm rate of all
    comparisons of a run together to false_alarm (Bonferroni)."""
    if isinstance(comparisons, bool) or not isinstance(comparisons, int) or comparisons < 1:
        raise CrossCheckError(f"comparison count {comparisons!r}, at least 1 needed")
    if not 0 < false_alarm < 1:
        raise CrossCheckError(f"false-alarm rate {false_alarm!r} lies outside 0 to 1")
    return NormalDist().inv_cdf(1 - false_alarm / (2 * comparisons))


def check_point(point: Point) -> None:
    if point.kind not in KINDS or point.quantity not in QUANTITIES or point.side not in SIDES:
        raise CrossCheckError(f"{point.where}: kind {point.kind!r}, quantity "
                              f"{point.quantity!r} or side {point.side!r} is unknown")
    for name in ("sensitivity", "nonlinearity", "montecarlo", "slew", "load"):
        value = getattr(point, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise CrossCheckError(f"{point.where}: {name} is {value!r}")


def classes(points: list[Point]) -> list[ClassFigure]:
    """Points grouped by arc kind, quantity and corner, each group cut into
    bands whose members lie within BAND of the band's largest sensitivity
    sigma, the largest band first."""
    groups: dict[tuple[str, str, str], list[Point]] = {}
    for point in points:
        check_point(point)
        groups.setdefault((point.kind, point.quantity, point.corner), []).append(point)
    found = []
    for (kind, quantity, corner), members in groups.items():
        members = sorted(members, key=lambda point: -point.sensitivity)
        band = 0
        while members:
            top = members[0].sensitivity
            inside = [point for point in members if point.sensitivity * BAND >= top]
            members = members[len(inside):]
            band += 1
            found.append(ClassFigure(kind, quantity, corner, band, inside))
    return found


def derive(figure: ClassFigure, samples: int, z: float) -> ClassFigure:
    """The class figure: z times the one-sided standard error at the class's
    largest sensitivity sigma.

    The sensitivity sigma is taken from the second-order response about its
    mean, so its curvature is no longer a term of the figure, and the class's
    largest nonlinearity is kept for the report only.
    """
    figure.largest = max(point.sensitivity for point in figure.members)
    figure.nonlinearity = max(point.nonlinearity for point in figure.members)
    figure.sampling = z * relative_error(samples) * figure.largest
    figure.figure = figure.sampling
    return figure


# --------------------------------------------------------------------------
# Verdicts
# --------------------------------------------------------------------------

def verdict(point: Point, figure: ClassFigure) -> Verdict:
    difference = point.montecarlo - point.sensitivity
    problems = []
    if abs(difference) > figure.figure:
        problems.append(f"differs by {difference * 1000:+.3f} ps, past the class figure "
                        f"{figure.figure * 1000:.3f} ps")
    ratio = None
    if point.sensitivity > 0:
        ratio = point.montecarlo / point.sensitivity
        if not 1 / RATIO <= ratio <= RATIO:
            problems.append(f"ratio {ratio:.3f} lies outside 1/{RATIO:g} to {RATIO:g}")
    else:
        problems.append("sensitivity sigma 0, so the ratio decides nothing")
    if not figure.zero_outside:
        problems.append(f"class {figure.name}: a Monte Carlo sigma of zero would pass its "
                        f"figure {figure.figure * 1000:.3f} ps")
    return Verdict(point, figure.figure, difference, ratio, tuple(problems))


def judge(points: list[Point], samples: int) -> tuple[list[ClassFigure], list[Verdict], float]:
    """Class figures and a verdict for every point; the figure is derived from
    the sensitivity side and the sample count alone, before any Monte Carlo
    sigma is compared with it."""
    if not points:
        raise CrossCheckError("no points to compare")
    z = quantile(len(points))
    figures = [derive(figure, samples, z) for figure in classes(points)]
    verdicts = [verdict(point, figure) for figure in figures for point in figure.members]
    return figures, verdicts, z
