# --------------------------------------------------------------------------
# readback.py   written sigma tables against their statistics
# --------------------------------------------------------------------------

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from liberty.parser import parse_liberty

from ..core.errors import GuardsigError
from ..core.names import DIGITS, SIGMA_TYPES, TABLES, plain, printed

PREFIX      = "ocv_sigma_"

TOP_KEYS    = {"corner": str, "samples": int, "seed": int, "entries": list}
ENTRY_KEYS  = {"cell": str, "arc": str, "table": str, "slew": float, "load": float,
               "mean": float, "sigma": float, "early": float, "late": float}
SHOWN       = 10                     # misses listed in one message


class ReadbackError(GuardsigError):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    early: float
    late: float


# --------------------------------------------------------------------------
# Statistics file
# --------------------------------------------------------------------------

def _typed(where: str, data: dict, keys: dict) -> None:
    for key in keys.keys() - data.keys():
        raise ReadbackError(f"{where}: no {key}")
    for key in data.keys() - keys.keys():
        raise ReadbackError(f"{where}: unknown key {key}")
    for key, kind in keys.items():
        value = data[key]
        if isinstance(value, bool):
            raise ReadbackError(f"{where}: {key} is {value!r}, not {kind.__name__}")
        if kind is float:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ReadbackError(f"{where}: {key} is {value!r}, not a finite number")
        elif not isinstance(value, kind):
            raise ReadbackError(f"{where}: {key} is {value!r}, not {kind.__name__}")


def _rounded(value: float) -> float:
    return float(printed(value))


def load_statistics(path: str | Path) -> tuple[str, dict]:
    """corner and (cell, arc, table, slew, load) -> Entry, slew and load rounded as printed."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReadbackError(f"{path}: cannot read statistics ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReadbackError(f"{path}: cannot parse statistics ({error})") from None
    if not isinstance(data, dict):
        raise ReadbackError(f"{path}: statistics are not a JSON object")
    _typed(f"{path}", data, TOP_KEYS)
    if data["samples"] < 2:
        raise ReadbackError(f"{path}: samples is {data['samples']}, at least two needed")
    if not data["entries"]:
        raise ReadbackError(f"{path}: no entries")

    entries = {}
    for number, item in enumerate(data["entries"]):
        where = f"{path}: entry {number}"
        if not isinstance(item, dict):
            raise ReadbackError(f"{where} is not a JSON object")
        _typed(where, item, ENTRY_KEYS)
        if item["table"] not in TABLES:
            raise ReadbackError(f"{where}: unknown table {item['table']}")
        if item["arc"].count("->") != 1:
            raise ReadbackError(f"{where}: arc {item['arc']} is not RELATED->OUTPUT")
        for key in ("sigma", "early", "late"):
            if item[key] < 0:
                raise ReadbackError(f"{where}: {key} is negative ({item[key]!r})")

        key = (item["cell"], item["arc"], item["table"], _rounded(item["slew"]),
               _rounded(item["load"]))
        if key in entries:
            raise ReadbackError(f"{where}: {item['cell']} {item['arc']} {item['table']} at slew "
                                f"{item['slew']:g} ns, load {item['load']:g} pF appears twice")
        entries[key] = Entry(item["cell"], item["arc"], item["table"], float(item["slew"]),
                             float(item["load"]), float(item["early"]), float(item["late"]))
    return data["corner"], entries


# --------------------------------------------------------------------------
# Library
# --------------------------------------------------------------------------

def _tokens(where: str, group, name: str) -> list[list[str]]:
    values = group.get_attributes(name)
    if len(values) != 1:
        raise ReadbackError(f"{where}: expected one {name}, found {len(values)}")
    rows = [[token.strip() for token in plain(row).split(",")] for row in values[0]]
    for row in rows:
        for token in row:
            try:
                number = Decimal(token)
            except InvalidOperation:
                raise ReadbackError(f"{where}: {name} holds a non-number ({token!r})") from None
            if not number.is_finite():
                raise ReadbackError(f"{where}: {name} holds {token}")
    return rows


def _allowed(statistic: float) -> Decimal:
    """Half a unit in the last printed digit of the statistic."""
    if statistic == 0:
        return Decimal(0)
    exponent = Decimal(statistic).adjusted()
    return Decimal(5) * Decimal(10) ** (exponent - DIGITS)


def _units(path: Path, library) -> None:
    time_unit = plain(library.get("time_unit", "")).strip().lower()
    if time_unit != "1ns":
        raise ReadbackError(f"{path}: time_unit is {time_unit!r}; the statistics are in ns")
    load_unit = [[plain(item).strip().lower() for item in value]
                 for value in library.get_attributes("capacitive_load_unit")]
    if load_unit not in ([["1", "pf"]], [["1.0", "pf"]]):
        raise ReadbackError(f"{path}: capacitive_load_unit is {load_unit}, not (1, pf); the "
                            f"statistics are in pF")


# The library is parsed here, not through arcs.read_tables, so that this check
# reads the sigma groups with code that no other command shares.
def _sigma_groups(path: Path, library):
    """(cell, arc, table, sigma type, group) of every sigma table, in library order."""
    for cell in library.get_groups("cell"):
        cell_name = plain(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = plain(pin.args[0])
            for timing in pin.get_groups("timing"):
                related = timing.get_attributes("related_pin")
                if len(related) != 1:
                    raise ReadbackError(f"{path}: cell {cell_name} pin {pin_name} has a timing "
                                        f"group without one related_pin")
                arc = f"{plain(related[0])}->{pin_name}"
                for group in timing.groups:
                    if not group.group_name.startswith(PREFIX):
                        continue
                    where = f"{path}: cell {cell_name}, arc {arc}, {group.group_name}"
                    table = group.group_name[len(PREFIX):]
                    if table not in TABLES:
                        raise ReadbackError(f"{where}: not one of the written sigma tables")
                    sigma_type = plain(group.get("sigma_type", ""))
                    if sigma_type not in SIGMA_TYPES:
                        raise ReadbackError(f"{where}: sigma_type is {sigma_type!r}, "
                                            f"not early or late")
                    yield cell_name, arc, table, sigma_type, group


def readback(library_path: str | Path, statistics_path: str | Path) -> int:
    """Compare every sigma entry of a written library with its statistic.

    Returns the number of entries compared. Raises ReadbackError that lists
    the first misses in library order and counts them all.
    """
    library_path = Path(library_path)
    corner, entries = load_statistics(statistics_path)
    try:
        text = library_path.read_text()
    except OSError as error:
        raise ReadbackError(f"{library_path}: cannot read library ({error.strerror})") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ReadbackError(f"{library_path}: cannot parse library ({error})") from None

    conditions = plain(library.get("default_operating_conditions", ""))
    if conditions != corner:
        raise ReadbackError(f"{library_path}: corner {conditions!r} differs from the statistics' "
                            f"{corner!r} in {statistics_path}")
    _units(library_path, library)

    def place(cell, arc, table, sigma_type, slew, load) -> str:
        return (f"{library_path}: cell {cell}, arc {arc}, {PREFIX}{table} ({table}), corner "
                f"{corner}, sigma_type {sigma_type}, slew {printed(slew)} ns, load "
                f"{printed(load)} pF")

    # Every sigma entry of the library
    misses = []
    tables = set()
    matched = set()
    for cell, arc, table, sigma_type, group in _sigma_groups(library_path, library):
        where = (f"{library_path}: cell {cell}, arc {arc}, {group.group_name}, "
                 f"sigma_type {sigma_type}")
        if (cell, arc, table, sigma_type) in tables:
            misses.append(f"{where}: extra table, the same name and sigma_type appear twice")
            continue
        tables.add((cell, arc, table, sigma_type))

        slews = _tokens(where, group, "index_1")[0]
        loads = _tokens(where, group, "index_2")[0]
        rows = _tokens(where, group, "values")
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise ReadbackError(f"{where}: values are not {len(slews)} rows of {len(loads)}")

        for slew_token, row in zip(slews, rows):
            for load_token, token in zip(loads, row):
                slew, load = float(slew_token), float(load_token)
                key = (cell, arc, table, _rounded(slew), _rounded(load))
                if key not in entries:
                    misses.append(f"{place(cell, arc, table, sigma_type, slew, load)}: extra "
                                  f"entry, no statistic in {statistics_path}")
                    continue
                matched.add((key, sigma_type))
                statistic = getattr(entries[key], sigma_type)
                error = abs(Decimal(token) - Decimal(statistic))
                allowed = _allowed(statistic)
                if error > allowed:
                    misses.append(f"{place(cell, arc, table, sigma_type, slew, load)}: library "
                                  f"{token} against statistic {statistic!r}, off by "
                                  f"{float(error):.3g}, past the printed precision "
                                  f"{float(allowed):.3g}")

    # Every statistic in the library
    for key, entry in entries.items():
        for sigma_type in SIGMA_TYPES:
            if (key, sigma_type) in matched:
                continue
            where = place(entry.cell, entry.arc, entry.table, sigma_type, entry.slew, entry.load)
            if (entry.cell, entry.arc, entry.table, sigma_type) in tables:
                misses.append(f"{where}: missing entry, the table has no such point")
            else:
                misses.append(f"{where}: missing table, no {PREFIX}{entry.table} with "
                              f"sigma_type {sigma_type}")

    if misses:
        rest = len(misses) - SHOWN
        lines = misses[:SHOWN] + ([f"... and {rest} more"] if rest > 0 else [])
        count = f"{len(misses)} miss" + ("es" if len(misses) > 1 else "")
        raise ReadbackError(f"readback of {library_path} against {statistics_path}: {count}\n"
                            + "\n".join(lines))
    return len(matched)
