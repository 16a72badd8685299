# --------------------------------------------------------------------------
# measure.py   ngspice output to named measures
# --------------------------------------------------------------------------

from __future__ import annotations

import re

from ..core.errors import GuardsigError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([a-z][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)", re.IGNORECASE)

# ngspice prints these when a run went wrong but still exits 0
ERROR_PATTERNS = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
)

# A failed meas is reported like this; the template decides whether it may fail.
FAILED_MEASURE = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!", re.IGNORECASE)


class MeasureError(GuardsigError):
    pass


def parse_values(text: str) -> dict[str, float]:
    """Every `name = number` line, the last one of each name winning."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def errors_in(text: str, may_fail: frozenset[str] = frozenset()) -> list[str]:
    """Error lines of a run, less the failures of measures that are allowed to fail."""
    found = []
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed and failed.group(1).lower() in may_fail:
            continue
        if "out of interval" in line.lower() and any(name in line.lower() for name in may_fail):
            continue
        if failed or any(pattern.search(line) for pattern in ERROR_PATTERNS):
            found.append(line.strip())
    return found


def collect(text: str, expected: list[str], deck: str,
            may_fail: frozenset[str] = frozenset()) -> dict[str, float | None]:
    """Read every expected measure; a missing one fails unless the template allows it."""
    values = parse_values(text)
    problems = errors_in(text, may_fail)
    missing = [name for name in expected if name not in values and name not in may_fail]
    if problems or missing:
        lines = [f"deck {deck}:"]
        lines += [f"  missing measure {name}" for name in missing]
        lines += [f"  ngspice: {line}" for line in problems[:10]]
        raise MeasureError("\n".join(lines))
    return {name: values.get(name) for name in expected}


def check_window(values: dict[str, float | None], end_name: str, tstop: float,
                 deck: str, point: str, points_name: str | None = None,
                 count: int | None = None) -> None:
    """A window short of tstop, or one that used every point of its count, hit its limit.

    ngspice 45 keeps the `stop after` interrupt of a window that used exactly
    its count and stops the next tran after one point, so such a window fails
    here although it reached tstop.
    """
    end = values.get(end_name)
    if end is None:
        raise MeasureError(f"deck {deck}: point {point}: no end time {end_name}")
    if end < tstop * (1 - 1e-9):
        raise MeasureError(f"deck {deck}: point {point}: stopped at {end:.6g} s before "
                           f"the window end {tstop:.6g} s (step count limit reached)")
    if points_name is None:
        return
    points = values.get(points_name)
    if points is None:
        raise MeasureError(f"deck {deck}: point {point}: no time point count {points_name}")
    if count is None or points >= count:
        raise MeasureError(f"deck {deck}: point {point}: {points:.0f} time points used of "
                           f"{count} (step count limit reached)")
