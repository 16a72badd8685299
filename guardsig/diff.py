# --------------------------------------------------------------------------
# diff.py   entry by entry comparison of two configurations
# --------------------------------------------------------------------------

from __future__ import annotations

import csv
import io
import math
import os
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

DIGITS = 7                                  # significant digits the writer prints
SHOWN  = 10                                 # entries listed in one message

MEANS  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMAS = tuple(f"ocv_sigma_{table}/{side}" for table in MEANS for side in ("early", "late"))
QUANTITIES = MEANS + SIGMAS

# Moved limits (ns)
MEAN_RELATIVE  = 0.01
MEAN_ABSOLUTE  = 0.5e-3
SIGMA_RELATIVE = 0.02
SIGMA_ABSOLUTE = 0.1e-3

# Report
BINS      = 16
BAR_WIDTH = 40
CSV_NAME  = "entries.csv"
MEAN_PNG  = "mean_shift.png"
SIGMA_PNG = "sigma_shift.png"
SUMMARY   = "summary.txt"
BEYOND    = "beyond B's max_capacitance"


class DiffError(Exception):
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
    return float(f"{value:.{DIGITS}g}")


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


# --------------------------------------------------------------------------
# Text report
# --------------------------------------------------------------------------

def _short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def _percent_text(value: float) -> str:
    return f"{value:+.2f}" if math.isfinite(value) else ("+inf" if value > 0 else "-inf")


def _table(header: list[str], body: list[list[str]]) -> list[str]:
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(len(header))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
              for line in body]
    return lines


def _percents(result: DiffResult, sigma: bool) -> tuple[np.ndarray, int]:
    values = [row.percent for row in result.rows if row.sigma == sigma]
    finite = np.asarray([value for value in values if math.isfinite(value)], dtype=float)
    return finite, len(values) - finite.size


def _edges(values: np.ndarray) -> np.ndarray:
    low, high = float(values.min()), float(values.max())
    if low == high:
        low, high = low - 0.5, high + 0.5
    return np.linspace(low, high, BINS + 1)


def histogram_text(result: DiffResult, sigma: bool) -> list[str]:
    kind = "sigma" if sigma else "mean"
    values, infinite = _percents(result, sigma)
    lines = [f"{kind} shift histogram (%)"]
    if values.size == 0 and infinite == 0:
        return lines + ["  no entries"]
    if values.size:
        counts, edges = np.histogram(values, bins=_edges(values))
        largest = int(counts.max())
        for count, low, high in zip(counts, edges[:-1], edges[1:]):
            bar = "#" * math.ceil(BAR_WIDTH * count / largest) if count else ""
            lines.append(f"  {low:+9.3f} .. {high:+9.3f}  {int(count):6d}  {bar}".rstrip())
    if infinite:
        lines.append(f"  {infinite} entries with A at zero and B not, left out of the bars")
    return lines


def summary_text(result: DiffResult, title: str) -> str:
    lines = [title, ""]

    # Counts per corner
    lines.append("moved and held entries per corner")
    body = [[count.corner, str(count.mean_moved), str(count.mean_held), str(count.sigma_moved),
             str(count.sigma_held), str(count.identical), str(count.beyond), count.range_flag]
            for count in result.counts]
    lines += _table(["corner", "means moved", "means held", "sigmas moved", "sigmas held",
                     "identical", BEYOND, "range flag"], body)
    lines.append("")
    lines.append(f"limits: mean {MEAN_RELATIVE * 100:g} % or {MEAN_ABSOLUTE * 1e3:g} ps, sigma "
                 f"{SIGMA_RELATIVE * 100:g} % or {SIGMA_ABSOLUTE * 1e3:g} ps, whichever is larger")
    lines.append("")

    # Ranked arcs
    lines.append("arcs ranked by margin (largest shift over its own limit)")
    body = []
    for place, shift in enumerate(result.ranking, start=1):
        cells = [str(place), shift.corner, _short(shift.cell), shift.arc, f"{shift.margin:.3g}",
                 "moved" if shift.moved else "held"]
        for row in (shift.mean, shift.sigma):
            if row is None:
                cells += ["-", "-", "-"]
            else:
                cells += [f"{row.shift * 1e3:+.3f}", _percent_text(row.percent),
                          f"{row.quantity} at {row.slew:.4g} ns, {row.load:.4g} pF"]
        cells.append(shift.range_flag)
        body.append(cells)
    lines += _table(["rank", "corner", "cell", "arc", "margin", "verdict", "mean (ps)",
                     "mean (%)", "mean entry", "sigma (ps)", "sigma (%)", "sigma entry",
                     "range flag"], body)
    lines.append("")

    # Histograms
    lines += histogram_text(result, sigma=False)
    lines.append("")
    lines += histogram_text(result, sigma=True)
    lines.append("")

    moved = result.moved
    lines.append(f"{moved} of {len(result.rows)} entries moved" if moved
                 else f"all {len(result.rows)} entries held")
    return "\n".join(lines) + "\n"


def csv_text(result: DiffResult) -> str:
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["corner", "cell", "arc", "quantity", "slew_ns", "load_pf", "a_ns", "b_ns",
                     "shift_ps", "shift_percent", "threshold_ps", "margin", "verdict", BEYOND,
                     "b_max_capacitance_pf", "range_flag"])
    for row in result.rows:
        writer.writerow([row.corner, row.cell, row.arc, row.quantity, f"{row.slew:.{DIGITS}g}",
                         f"{row.load:.{DIGITS}g}", repr(row.a), repr(row.b),
                         f"{row.shift * 1e3:.6g}", f"{row.percent:.6g}",
                         f"{row.threshold * 1e3:.6g}", f"{row.margin:.6g}",
                         "moved" if row.moved else "held", "yes" if row.beyond else "no",
                         f"{row.max_capacitance:.{DIGITS}g}", row.range_flag])
    return stream.getvalue()


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def _plot(path: Path, result: DiffResult, sigma: bool, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    kind = "sigma" if sigma else "mean"
    limit = (SIGMA_RELATIVE if sigma else MEAN_RELATIVE) * 100
    values, infinite = _percents(result, sigma)
    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    try:
        if values.size:
            axes.hist(values, bins=_edges(values), color="#9db4d0", edgecolor="#3b5b80",
                      label=f"{values.size} entries")
            for side in (-limit, limit):
                axes.axvline(side, color="#b03a2e", linewidth=0.8, linestyle="--")
            axes.plot([], [], color="#b03a2e", linewidth=0.8, linestyle="--",
                      label=f"relative limit, {limit:g} %")
            axes.legend(fontsize=7)
        else:
            axes.text(0.5, 0.5, "no finite shifts", ha="center", va="center",
                      transform=axes.transAxes)
        note = f", {infinite} with A at zero left out" if infinite else ""
        axes.set_xlabel(f"{kind} shift B - A (% of A){note}", fontsize=8)
        axes.set_ylabel("entries")
        axes.set_title(f"{title}: {kind} shifts", fontsize=8)
        figure.tight_layout()
        figure.savefig(path, format="png")
    finally:
        pyplot.close(figure)


# --------------------------------------------------------------------------
# Report folder
# --------------------------------------------------------------------------

def _partial(folder: Path, name: str) -> Path:
    return folder / f".{name}.partial"


def write_report(result: DiffResult, folder: str | Path, title: str) -> str:
    """Write the report and return the summary text for the terminal."""
    folder = Path(folder)
    names = (CSV_NAME, MEAN_PNG, SIGMA_PNG, SUMMARY)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        # Drop the old summary first, so a failure below leaves no folder that
        # reads as a finished report.
        (folder / SUMMARY).unlink(missing_ok=True)
    except OSError as error:
        raise DiffError(f"report folder {folder} cannot be written: "
                        f"{error.strerror or error}") from None

    summary = summary_text(result, title)
    try:
        _partial(folder, CSV_NAME).write_text(csv_text(result))
        _plot(_partial(folder, MEAN_PNG), result, False, title)
        _plot(_partial(folder, SIGMA_PNG), result, True, title)
        _partial(folder, SUMMARY).write_text(summary)

        # Summary last, as the mark of a finished report
        for name in names:
            os.replace(_partial(folder, name), folder / name)
    except BaseException as error:
        for name in names:
            try:
                _partial(folder, name).unlink(missing_ok=True)
            except OSError:
                pass
        if isinstance(error, OSError):
            raise DiffError(f"report folder {folder} cannot be written: "
                            f"{error.strerror or error}") from None
        raise
    return summary
