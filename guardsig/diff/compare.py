# --------------------------------------------------------------------------
# compare.py   entry by entry comparison of two configurations
# --------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Mapping, Sequence

import numpy as np

from ..core.errors import GuardsigError
from ..core.names import DIGITS, SIGMA_TABLES, SIGMA_TYPES, TABLES, printed
from .libraries_b import CornerLibrary

SHOWN = 10                                  # entries listed in one message

SIGMAS     = tuple(f"{SIGMA_TABLES[table]}/{side}" for table in TABLES for side in SIGMA_TYPES)
QUANTITIES = TABLES + SIGMAS

# Moved limits (ns)
MEAN_RELATIVE  = 0.01
MEAN_ABSOLUTE  = 0.5e-3
SIGMA_RELATIVE = 0.02
SIGMA_ABSOLUTE = 0.1e-3


class DiffError(GuardsigError):
    pass


# --------------------------------------------------------------------------
# Result
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    corner: str
    cell: str
    arc: str
    quantity: str
    slew: float
    load: float
    a: float
    b: float
    threshold: float
    max_capacitance: float
    range_flag: str

    @property
    def sigma(self) -> bool:
        return self.quantity in SIGMAS

    @property
    def shift(self) -> float:
        return self.b - self.a

    @property
    def percent(self) -> float:
        if self.shift == 0:
            return 0.0
        if self.a == 0:
            return math.copysign(math.inf, self.shift)
        return self.shift / abs(self.a) * 100

    @property
    def signed_margin(self) -> float:
        return self.shift / self.threshold

    @property
    def margin(self) -> float:
        return abs(self.shift) / self.threshold

    @property
    def moved(self) -> bool:
        return abs(self.shift) > self.threshold

    @property
    def beyond(self) -> bool:
        # Both sides as the Liberty writer prints them, so a load equal to the
        # limit in print is not flagged.
        return self.load > _rounded(self.max_capacitance)


@dataclass(frozen=True)
class CornerCount:
    corner: str
    range_flag: str
    mean_moved: int
    mean_held: int
    sigma_moved: int
    sigma_held: int
    identical: int
    beyond: int


@dataclass(frozen=True)
class ArcShift:
    corner: str
    cell: str
    arc: str
    mean: Row | None                        # mean entry of largest margin
    sigma: Row | None                       # sigma entry of largest margin
    range_flag: str

    @property
    def margin(self) -> float:
        return max(row.margin for row in (self.mean, self.sigma) if row is not None)

    @property
    def moved(self) -> bool:
        return any(row.moved for row in (self.mean, self.sigma) if row is not None)


@dataclass(frozen=True)
class DiffResult:
    corners: tuple[str, ...]
    rows: tuple[Row, ...]
    libraries: tuple[CornerLibrary, ...] = ()
    counts: tuple[CornerCount, ...] = field(init=False)
    ranking: tuple[ArcShift, ...] = field(init=False)

    def __post_init__(self):
        object.__setattr__(self, "counts", tuple(_count(self, corner) for corner in self.corners))
        object.__setattr__(self, "ranking", _rank(self))

    @property
    def moved(self) -> int:
        return sum(row.moved for row in self.rows)


# --------------------------------------------------------------------------
# Keys and values
# --------------------------------------------------------------------------

def _rounded(value: float) -> float:
    return float(printed(value))


def describe(key) -> str:
    corner, cell, arc, quantity, slew, load = key
    return f"{corner} {cell} {arc} {quantity} slew {slew:.{DIGITS}g} ns load {load:.{DIGITS}g} pF"


def _finite(value, label: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise DiffError(f"{label} is {value!r}, not a number")
    number = float(value)
    if not math.isfinite(number):
        raise DiffError(f"{label} is {number}")
    return number


def _key(raw, side: str) -> tuple:
    if not isinstance(raw, tuple) or len(raw) != 6:
        raise DiffError(f"{side}: key {raw!r} is not (corner, cell, arc, quantity, slew, load)")
    corner, cell, arc, quantity, slew, load = raw
    for label, text in (("corner", corner), ("cell", cell), ("arc", arc)):
        if not isinstance(text, str) or not text:
            raise DiffError(f"{side}: key {raw!r} has {label} {text!r}")
    if arc.count("->") != 1 or not all(arc.split("->")):
        raise DiffError(f"{side}: key {raw!r} has arc {arc!r}, not of the form A->X")
    if quantity not in QUANTITIES:
        raise DiffError(f"{side}: key {raw!r} has unknown quantity {quantity!r}")
    slew = _finite(slew, f"{side}: slew of {raw!r}")
    load = _finite(load, f"{side}: load of {raw!r}")
    return corner, cell, arc, quantity, _rounded(slew), _rounded(load)


def _side(entries: Mapping, side: str) -> dict[tuple, float]:
    if not isinstance(entries, Mapping):
        raise DiffError(f"{side}: entries are {type(entries).__name__}, not a mapping")
    matched: dict[tuple, float] = {}
    originals: dict[tuple, tuple] = {}
    for raw, value in entries.items():
        key = _key(raw, side)
        if key in matched:
            first = originals[key]
            raise DiffError(f"{side}: keys {first[:4]} slew {first[4]!r} load {first[5]!r} and "
                            f"{raw[:4]} slew {raw[4]!r} load {raw[5]!r} collide after rounding "
                            f"to {DIGITS} significant digits")
        matched[key] = _finite(value, f"{side}: value of {describe(key)}")
        originals[key] = raw
    return matched


def threshold(quantity: str, a: float) -> float:
    if quantity in SIGMAS:
        return max(SIGMA_RELATIVE * abs(a), SIGMA_ABSOLUTE)
    return max(MEAN_RELATIVE * abs(a), MEAN_ABSOLUTE)


def _flag(text) -> str:
    if text is None:
        return ""
    if isinstance(text, str):
        return text
    if isinstance(text, (list, tuple)) and all(isinstance(part, str) for part in text):
        return "; ".join(text)
    raise DiffError(f"range flag {text!r} is not text")


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def compare(a: Mapping, b: Mapping, max_capacitance_b: Mapping,
            range_flags: Mapping, corners: Sequence[str] | None = None) -> DiffResult:
    """range_flags maps every corner to its flag text, empty inside the shipped span;
    corners gives the report order and defaults to the order of range_flags."""
    left = _side(a, "A")
    right = _side(b, "B")
    if not left and not right:
        raise DiffError("A and B hold no entries to compare")

    flags = {corner: _flag(text) for corner, text in range_flags.items()}
    order = tuple(corners) if corners is not None else tuple(flags)
    if len(set(order)) != len(order):
        raise DiffError(f"corner list {list(order)} names a corner twice")
    for corner in order:
        if corner not in flags:
            raise DiffError(f"corner {corner} has no range flag entry")
    present = {key[0] for key in (*left, *right)}
    for corner in sorted(present - set(order)):
        raise DiffError(f"corner {corner} holds entries but is not in the corner list "
                        f"{list(order)}")
    for corner in order:
        if corner not in present:
            raise DiffError(f"corner {corner} holds no entry in A or B")

    # Partners
    unpartnered = [(key, "B") for key in sorted(left.keys() - right.keys())]
    unpartnered += [(key, "A") for key in sorted(right.keys() - left.keys())]
    if unpartnered:
        listed = "\n".join(f"  {describe(key)}: no partner in {lacking}"
                           for key, lacking in unpartnered[:SHOWN])
        more = len(unpartnered) - SHOWN
        tail = f"\n  and {more} more" if more > 0 else ""
        raise DiffError(f"{len(unpartnered)} entries without a partner:\n{listed}{tail}")

    # Limits of B's own pins
    limits = {}
    for raw, value in max_capacitance_b.items():
        if not isinstance(raw, tuple) or len(raw) != 3:
            raise DiffError(f"max_capacitance key {raw!r} is not (corner, cell, pin)")
        limit = _finite(value, f"B max_capacitance of {' '.join(map(str, raw))}")
        if limit <= 0:
            raise DiffError(f"B max_capacitance of {' '.join(map(str, raw))} is {limit!r}, "
                            f"not positive")
        limits[raw] = limit

    rank = {corner: position for position, corner in enumerate(order)}
    quantity_rank = {quantity: position for position, quantity in enumerate(QUANTITIES)}
    rows = []
    for key in sorted(left, key=lambda key: (rank[key[0]], key[1], key[2],
                                             quantity_rank[key[3]], key[4], key[5])):
        corner, cell, arc, quantity, slew, load = key
        pin = arc.split("->")[1]
        if (corner, cell, pin) not in limits:
            raise DiffError(f"no B max_capacitance for {corner} {cell} pin {pin}, needed by "
                            f"{describe(key)}")
        rows.append(Row(corner=corner, cell=cell, arc=arc, quantity=quantity, slew=slew,
                        load=load, a=left[key], b=right[key],
                        threshold=threshold(quantity, left[key]),
                        max_capacitance=limits[(corner, cell, pin)],
                        range_flag=flags[corner]))
    return DiffResult(corners=order, rows=tuple(rows))


def _count(result: DiffResult, corner: str) -> CornerCount:
    rows = [row for row in result.rows if row.corner == corner]
    means = [row for row in rows if not row.sigma]
    sigmas = [row for row in rows if row.sigma]
    flags = {row.range_flag for row in rows}
    return CornerCount(corner=corner, range_flag=flags.pop() if flags else "",
                       mean_moved=sum(row.moved for row in means),
                       mean_held=sum(not row.moved for row in means),
                       sigma_moved=sum(row.moved for row in sigmas),
                       sigma_held=sum(not row.moved for row in sigmas),
                       identical=sum(row.a == row.b for row in rows),
                       beyond=sum(row.beyond for row in rows))


def _largest(rows: list[Row]) -> Row | None:
    # Ties go to the first row in report order, so the pick is stable.
    best = None
    for row in rows:
        if best is None or row.margin > best.margin:
            best = row
    return best


def _rank(result: DiffResult) -> tuple[ArcShift, ...]:
    arcs: dict[tuple, list[Row]] = {}
    for row in result.rows:
        arcs.setdefault((row.corner, row.cell, row.arc), []).append(row)
    shifts = [ArcShift(corner=corner, cell=cell, arc=arc,
                       mean=_largest([row for row in rows if not row.sigma]),
                       sigma=_largest([row for row in rows if row.sigma]),
                       range_flag=rows[0].range_flag)
              for (corner, cell, arc), rows in arcs.items()]
    position = {corner: index for index, corner in enumerate(result.corners)}
    shifts.sort(key=lambda shift: (-shift.margin, position[shift.corner], shift.cell, shift.arc))
    return tuple(shifts)
