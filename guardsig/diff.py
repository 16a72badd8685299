# --------------------------------------------------------------------------
# diff.py   entry by entry comparison of two configurations
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from . import config as configuration
from . import difflib, kit, liberty, montecarlo, nominal, record
from .config import Config, Corner
from .difflib import CornerLibrary
from .errors import GuardsigError
from .names import DIGITS, SIGMA_TABLES, SIGMA_TYPES, TABLES, printed
from .runner import Runner
from .session import ArcJob, Session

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


# --------------------------------------------------------------------------
# Side A from a written library
# --------------------------------------------------------------------------

LIBRARY_NAME = re.compile(r'^\s*library\s*\(\s*"?guardsig_(\w+)"?\s*\)', re.M)


def library_corner(path: Path) -> str:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DiffError(f"library {path} cannot be read: {error.strerror}") from None
    match = LIBRARY_NAME.search(text)
    if not match:
        raise DiffError(f"library {path} is not named guardsig_CORNER")
    return match.group(1)


def library_entries(path: Path, cells, nominal_only: bool) -> tuple[str, dict, dict]:
    """Entries and indices of a written library, narrowed to cells."""
    corner = library_corner(path)
    try:
        tables = liberty.read_tables(path)
    except liberty.LibertyError as error:
        raise DiffError(f"library {path} cannot be read: {error}") from None
    entries, indices = {}, {}
    for cell, pins in tables.items():
        if cells and cell not in cells:
            continue
        for pin, arcs in pins.items():
            for related, groups in arcs.items():
                if TABLES[0] not in groups:
                    continue
                arc = f"{related}->{pin}"
                first = groups[TABLES[0]]
                indices[(cell, arc)] = (list(first.index_1), list(first.index_2))
                for name, table in groups.items():
                    if isinstance(name, tuple):
                        if nominal_only:
                            continue
                        quantity = f"{name[0]}/{name[1]}"
                    elif name in TABLES:
                        quantity = name
                    else:
                        continue
                    for i, slew in enumerate(table.index_1):
                        for j, load in enumerate(table.index_2):
                            entries[(corner, cell, arc, quantity, slew, load)] = table.values[i][j]
    if not entries:
        raise DiffError(f"library {path} holds no timing tables for {sorted(cells or [])}")
    return corner, entries, indices


def sigma_cells(entries: dict) -> set[str]:
    """Cells with sigma entries, whose Monte Carlo the other side repeats."""
    return {key[1] for key in entries if "/" in key[3]}


# --------------------------------------------------------------------------
# Simulated sides
# --------------------------------------------------------------------------

@dataclass
class Simulated:
    """One side at one corner.

    Entries are keyed (corner, cell, arc, quantity, slew, load), quantity a
    nominal table name or ocv_sigma_TABLE/early and /late. max_capacitance
    maps (corner, cell, output pin) to the pin's limit on these indices.
    """

    entries: dict
    max_capacitance: dict
    jobs: list[ArcJob]
    statistics: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)


def values_on(session: Session, corner: Corner, indices: dict[tuple[str, str], tuple[list, list]],
              samples: int, seed: int, sampled=()) -> Simulated:
    """The arcs named in indices, simulated on those indices and never refined,
    with samples of the cells in sampled."""
    config = session.config
    cells = sorted({cell for cell, _ in indices})
    unknown = [cell for cell in cells if cell not in config.cells]
    if unknown:
        raise DiffError(f"{config.path} does not characterise {unknown}")
    subset = session.subset(corner.nominal)
    jobs = []
    for cell in cells:
        context = session.cell_context(cell, corner)
        for job in session.arc_jobs(context, corner):
            if (cell, job.arc) in indices:
                job.index_1, job.index_2 = (list(axis) for axis in indices[(cell, job.arc)])
                jobs.append(job)
    missing = sorted(set(indices) - {(job.cell.cell, job.arc) for job in jobs})
    if missing:
        raise DiffError(f"{config.path} has no arc {missing} at {corner.name}")
    nominal.recorded_points(session, jobs, corner, subset)

    entries = {}
    by_pin: dict[tuple[str, str], list] = {}
    for job in jobs:
        for table in TABLES:
            for slew in job.index_1:
                for load in job.index_2:
                    entries[(corner.name, job.cell.cell, job.arc, table, slew, load)] = \
                        job.points[(slew, load)][table]
        by_pin.setdefault((job.cell.cell, job.output), []).append(job)
    max_capacitance = {(corner.name, cell, pin): nominal.max_capacitance(session, pin_jobs)
                       for (cell, pin), pin_jobs in by_pin.items()}

    statistics, raw = {}, {}
    sampled_jobs = [job for job in jobs if job.cell.cell in sampled]
    if samples and sampled_jobs:
        statistics, raw = montecarlo.run(session, sampled_jobs, corner, samples, seed)
        for (label, table, slew, load), value in statistics.items():
            cell, arc = label.split("/", 1)
            for sigma_type in SIGMA_TYPES:
                entries[(corner.name, cell, arc, f"{SIGMA_TABLES[table]}/{sigma_type}", slew,
                         load)] = getattr(value, sigma_type)
    return Simulated(entries, max_capacitance, jobs, statistics, raw)


def record_indices(session: Session, indices: record.Record, corner: str,
                   cells: Sequence[str]) -> dict[tuple[str, str], tuple[list, list]]:
    """Recorded indices of every arc that the configuration characterises at
    the corner, less the arcs that its own library leaves out."""
    config = session.config
    definition = config.corner(corner)
    listed = {(item.cell, item.arc) for item in config.left_out if item.corner == corner}
    found, missing = {}, []
    for cell in cells:
        for job in session.arc_jobs(session.cell_context(cell, definition), definition):
            if (cell, job.arc) in listed:
                continue
            entry = indices.lookup(corner, cell, job.arc)
            if entry is None:
                missing.append(f"  corner {corner}, cell {cell}, arc {job.arc}")
            elif not entry.worst.out:
                found[(cell, job.arc)] = (entry.index_1, entry.index_2)
    if missing:
        more = len(missing) - SHOWN
        tail = [f"  and {more} more"] if more > 0 else []
        raise DiffError(f"indices of record {indices.path} lack {len(missing)} arcs that "
                        f"{config.path} characterises; rerun guardsig grid:\n"
                        + "\n".join(missing[:SHOWN] + tail))
    if not found:
        raise DiffError(f"{config.path} leaves every arc at {corner} out of its library, so "
                        f"nothing is compared")
    return found


def run(side_a: Path, config_b: Config, build: Path, runner: Runner, record_path: Path,
        cells: tuple[str, ...], corners: tuple[str, ...], nominal_only: bool, *,
        out: Path, command: str) -> DiffResult:
    """Configuration B simulated on the indices of side A, a configuration or a
    written library, compared entry by entry; B's libraries go under out."""
    for cell in cells:
        if cell not in config_b.cells:
            raise DiffError(f"{config_b.path} does not characterise {cell}")
    session_b = Session(config_b, build, runner)
    span = kit.shipped_span(config_b.kit.shipped)

    # side A and its indices per corner
    sides: dict[str, tuple[dict, dict]] = {}
    if side_a.suffix == ".lib":
        corner, entries, indices = library_entries(side_a, set(cells), nominal_only)
        if corners and corner not in corners:
            raise DiffError(f"library {side_a} is for corner {corner}, not {list(corners)}")
        sides[corner] = (entries, indices)
    else:
        config_a = configuration.load(side_a)
        if set(config_a.cells) != set(config_b.cells):
            raise DiffError(f"{side_a} and {config_b.path} characterise different cells: "
                            f"{sorted(set(config_a.cells) ^ set(config_b.cells))}")
        session_a = Session(config_a, build, runner)
        indices_a = record.read(record_path)
        for name in corners or [corner.name for corner in config_a.corners]:
            indices = record_indices(session_a, indices_a, name, cells or config_a.cells)
            samples = 0 if nominal_only else config_a.montecarlo.samples
            simulated = values_on(session_a, config_a.corner(name), indices, samples,
                                  config_a.montecarlo.seed, config_a.montecarlo.cells)
            sides[name] = (simulated.entries, indices)

    # side B on A's indices, and its library
    entries_a, entries_b, max_capacitance, flags, libraries = {}, {}, {}, {}, []
    for name, (entries, indices) in sides.items():
        try:
            corner_b = config_b.corner(name)
        except configuration.ConfigError:
            raise DiffError(f"corner {name} of {side_a} is not defined by {config_b.path}") from None
        sampled = sigma_cells(entries)
        samples = config_b.montecarlo.samples if sampled else 0
        simulated = values_on(session_b, corner_b, indices, samples, config_b.montecarlo.seed,
                              sampled)
        libraries.append(difflib.write(session_b, corner_b, simulated.jobs, simulated.statistics,
                                       simulated.samples, samples, out, span, command))
        entries_a.update(entries)
        entries_b.update(simulated.entries)
        max_capacitance.update(simulated.max_capacitance)
        flags[name] = "; ".join(kit.range_flags(corner_b, span))
    result = compare(entries_a, entries_b, max_capacitance, flags)
    return dataclasses.replace(result, libraries=tuple(libraries))
