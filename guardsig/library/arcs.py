# --------------------------------------------------------------------------
# arcs.py   tables, delay arcs and corner of a written library
# --------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Group

from ..core.errors import GuardsigError
from ..core.names import SIGMA_TYPES, TABLES, plain
from ..kit.conventions import CELL_START, KitError, read_header
from .liberty import DELAY_TYPES, LibertyError
from .results import ConstraintTable, Table

LIBRARY_NAME = re.compile(r'^\s*library\s*\(\s*"?guardsig_(\w+)"?\s*\)', re.M)

# pin comment that the Liberty writer gives every arc it leaves out
LEFT_OUT_NOTE = re.compile(r"/\*\s*arc from (\S+) left out: (.*?)\s*\*/")
PIN_START     = re.compile(r'^[ \t]*pin[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)[ \t]*\{')


class WrittenLibraryError(GuardsigError):
    pass


def library_corner(path: Path) -> str:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WrittenLibraryError(f"library {path} cannot be read: {error.strerror}") from None
    match = LIBRARY_NAME.search(text)
    if not match:
        raise WrittenLibraryError(f"library {path} is not named guardsig_CORNER")
    return match.group(1)


def time_scale(path: Path) -> float:
    """Seconds a time unit of a Liberty file, from its header."""
    try:
        return read_header(path).time_scale()
    except KitError as error:
        raise WrittenLibraryError(str(error)) from None


# --------------------------------------------------------------------------
# Readback
# --------------------------------------------------------------------------

def _floats(where: str, group: Group, name: str) -> list[list[float]]:
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibertyError(f"{where}: expected one {name}, found {len(values)}")
    rows = []
    for row in values[0]:
        try:
            rows.append([float(item) for item in plain(row).split(",")])
        except ValueError:
            raise LibertyError(f"{where}: {name} holds a non-number ({row})") from None
    return rows


def read_tables(path: str | Path) -> dict:
    """cell -> pin -> related_pin -> table -> Table from a written library.

    Nominal tables are keyed by their name (cell_rise), sigma tables by their
    name and sigma type (("ocv_sigma_cell_rise", "late")). A sigma table
    without sigma_type is read as early_and_late, the Liberty default.
    Constraint tables are read as ConstraintTable under their timing type and
    name (setup_falling.rise_constraint), a 1-D table with one row of values.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read library ({error.strerror})") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse library ({error})") from None

    tables = {}
    for cell in library.get_groups("cell"):
        cell_name = plain(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = plain(pin.args[0])
            for timing in pin.get_groups("timing"):
                related = timing.get_attributes("related_pin")
                if len(related) != 1:
                    raise LibertyError(f"{path}: cell {cell_name} pin {pin_name} has a timing "
                                       f"group without one related_pin")
                related_pin = plain(related[0])
                timing_type = plain(timing.get("timing_type", "combinational"))
                kind, prefix = (Table, "") if timing_type in DELAY_TYPES else \
                    (ConstraintTable, f"{timing_type}.")
                entry = tables.setdefault(cell_name, {}).setdefault(pin_name, {}) \
                              .setdefault(related_pin, {})

                for group in timing.groups:
                    where = f"{path}: cell {cell_name} pin {pin_name} arc from {related_pin} " \
                            f"{group.group_name}"
                    name = prefix + group.group_name
                    if group.group_name.startswith("ocv_sigma_"):
                        sigma_type = plain(group.get("sigma_type", "early_and_late"))
                        if sigma_type not in (*SIGMA_TYPES, "early_and_late"):
                            raise LibertyError(f"{where}: unknown sigma_type {sigma_type}")
                        name = (name, sigma_type)
                        where += f" {sigma_type}"
                    if name in entry:
                        raise LibertyError(f"{where}: table appears twice")
                    index_1 = _floats(where, group, "index_1")[0]
                    index_2 = _floats(where, group, "index_2")[0] \
                        if kind is Table or group.get_attributes("index_2") else []
                    try:
                        entry[name] = kind(index_1, index_2, _floats(where, group, "values"))
                    except ValueError as error:
                        raise LibertyError(f"{where}: {error}") from None
    if not tables:
        raise LibertyError(f"{path}: no timing tables")
    return tables


# --------------------------------------------------------------------------
# Written arcs
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class WrittenArc:
    """One delay arc of a written library, its four tables on one index."""

    cell: str
    output: str
    related_pin: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    tables: dict[str, tuple[tuple[float, ...], ...]]

    @property
    def arc(self) -> str:
        return f"{self.related_pin}->{self.output}"

    def values_at(self, slew: float, load: float) -> dict[str, float]:
        row, column = self.index_1.index(slew), self.index_2.index(load)
        return {name: self.tables[name][row][column] for name in TABLES}


@dataclass(frozen=True)
class WrittenArcs:
    """Delay arcs of one written library by (cell, arc), and the arcs it leaves out."""

    path: Path
    corner: str
    time_scale: float
    capacitance_scale: float
    cells: frozenset[str]
    arcs: dict[tuple[str, str], WrittenArc]
    left_out: dict[tuple[str, str], str]


def _finite(values) -> bool:
    return all(math.isfinite(value) for value in values)


def written_arc(cell: str, output: str, related_pin: str, groups: dict,
                problems: list[str]) -> WrittenArc | None:
    where = f"cell {cell} arc {related_pin}->{output}"
    missing = [name for name in TABLES if name not in groups]
    if missing:
        problems.append(f"{where} lacks {', '.join(missing)}")
        return None
    first = groups[TABLES[0]]
    index_1, index_2 = tuple(first.index_1), tuple(first.index_2)
    if not index_1 or not index_2 or not _finite(index_1 + index_2):
        problems.append(f"{where} {TABLES[0]} has an empty or non-finite index")
        return None

    tables = {}
    for name in TABLES:
        table = groups[name]
        if tuple(table.index_1) != index_1 or tuple(table.index_2) != index_2:
            problems.append(f"{where} {name} has another index than {TABLES[0]}")
        elif not all(_finite(row) for row in table.values):
            problems.append(f"{where} {name} holds a value that is not a finite number")
        else:
            tables[name] = tuple(tuple(row) for row in table.values)
    if len(tables) != len(TABLES):
        return None
    return WrittenArc(cell, output, related_pin, index_1, index_2, tables)


def left_out_notes(text: str) -> dict[tuple[str, str], str]:
    """Reason of every left-out arc by (cell, arc), from the comments of its pin."""
    found = {}
    cell = pin = None
    for line in text.splitlines():
        if match := CELL_START.match(line):
            cell, pin = match.group(1), None
        elif match := PIN_START.match(line):
            pin = match.group(1)
        elif (match := LEFT_OUT_NOTE.search(line)) and cell and pin:
            found[(cell, f"{match.group(1)}->{pin}")] = match.group(2)
    return found


def read_arcs(path: Path) -> WrittenArcs:
    """Delay arcs of a written library; any garbled part fails the whole library."""
    path = Path(path)
    try:
        tables = read_tables(path)
        header = read_header(path)
        time_scale, capacitance_scale = header.time_scale(), header.capacitance_scale()
        corner = library_corner(path)
        text = path.read_text()
    except (LibertyError, KitError) as error:
        raise WrittenLibraryError(str(error)) from None

    problems, arcs, cells = [], {}, set()
    for cell, pins in tables.items():
        cells.add(cell)
        for output, related in pins.items():
            for related_pin, groups in related.items():
                # setup, hold and pulse width are keyed "timing_type.table" and are no delay arc
                if all(isinstance(name, str) and "." in name for name in groups):
                    continue
                arc = written_arc(cell, output, related_pin, groups, problems)
                if arc is not None:
                    arcs[(cell, arc.arc)] = arc
    if problems:
        raise WrittenLibraryError(f"library {path} is garbled:\n"
                             + "\n".join(f"  {problem}" for problem in problems))
    return WrittenArcs(path, corner, time_scale, capacitance_scale, frozenset(cells), arcs,
                       left_out_notes(text))
