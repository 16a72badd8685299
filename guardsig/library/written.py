# --------------------------------------------------------------------------
# written.py   pin capacitance and leakage of a written library
# --------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from ..core.config import Corner
from ..core.names import plain
from ..kit.logic import state_levels
from ..kit.structure import CellStructure

FARADS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
WATTS  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# --------------------------------------------------------------------------
# Written libraries
# --------------------------------------------------------------------------

@dataclass
class WrittenCell:
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)
    leakage: dict[str, float] = field(default_factory=dict)
    cell_leakage: float | None = None


@dataclass
class WrittenLibrary:
    path: Path
    cells: dict[str, WrittenCell]
    problems: list[str]


def _one(group, name: str, where: str, problems: list[str]):
    values = group.get_attributes(name)
    if len(values) != 1:
        problems.append(f"{where} holds {len(values)} {name} attributes, not one")
        return None
    return values[0]


def _value(group, name: str, where: str, problems: list[str]) -> float | None:
    value = _one(group, name, where, problems)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        problems.append(f"{where} {name} is not a number ({plain(value)!r})")
        return None
    return float(value)


def _scales(library, where: str, problems: list[str]) -> tuple[float, float] | None:
    """Farads per capacitance unit and watts per leakage unit of a library."""
    load = _one(library, "capacitive_load_unit", where, problems)
    power = _one(library, "leakage_power_unit", where, problems)
    if load is None or power is None:
        return None
    farads = watts = None
    if isinstance(load, list) and len(load) == 2 and isinstance(load[0], (int, float)):
        farads = float(load[0]) * FARADS.get(plain(load[1]).lower(), math.nan)
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnum]?)w\s*", plain(power).lower())
    if match:
        try:
            watts = float(match.group(1) or 1) * WATTS[match.group(2)]
        except ValueError:
            watts = None
    if farads is None or not math.isfinite(farads):
        problems.append(f"{where} capacitive_load_unit cannot be read ({load})")
    if watts is None:
        problems.append(f"{where} leakage_power_unit cannot be read ({plain(power)})")
    if farads is None or watts is None or not math.isfinite(farads):
        return None
    return farads, watts


def read_library(path: Path, corner: Corner,
                 structures: dict[str, CellStructure]) -> WrittenLibrary:
    """Pin capacitances and leakage of the cells, in farads and watts, with every problem."""
    problems = []
    written = WrittenLibrary(path=path, cells={}, problems=problems)
    try:
        text = Path(path).read_text()
    except OSError as error:
        problems.append(f"library {path} cannot be read ({error.strerror})")
        return written
    try:
        library = parse_liberty(text)
    except Exception as error:
        problems.append(f"library {path} cannot be parsed ({error})")
        return written

    where = f"library {path}"
    scales = _scales(library, where, problems)
    voltage = _value(library, "nom_voltage", where, problems)
    temperature = _value(library, "nom_temperature", where, problems)
    if voltage is not None and not math.isclose(voltage, corner.vdd, rel_tol=1e-9):
        problems.append(f"{where} nom_voltage {voltage:g} differs from corner {corner.name} "
                        f"({corner.vdd:g} V)")
    if temperature is not None and not math.isclose(temperature, corner.temp, abs_tol=1e-9):
        problems.append(f"{where} nom_temperature {temperature:g} differs from corner "
                        f"{corner.name} ({corner.temp:g} C)")
    if scales is None:
        return written
    farads, watts = scales

    groups = {}
    for group in library.get_groups("cell"):
        groups.setdefault(plain(group.args[0]) if group.args else "", []).append(group)
    for name, structure in structures.items():
        found = groups.get(name, [])
        if len(found) != 1:
            problems.append(f"{where} holds {len(found)} cells {name}, not one")
            continue
        cell = WrittenCell()
        written.cells[name] = cell
        cell_where = f"{where} cell {name}"

        pins = {}
        for group in found[0].get_groups("pin"):
            pins.setdefault(plain(group.args[0]) if group.args else "", []).append(group)
        for pin in structure.inputs:
            if len(pins.get(pin.name, [])) != 1:
                problems.append(f"{cell_where} holds {len(pins.get(pin.name, []))} pins "
                                f"{pin.name}, not one")
                continue
            pin_where = f"{cell_where} pin {pin.name}"
            rise = _value(pins[pin.name][0], "rise_capacitance", pin_where, problems)
            fall = _value(pins[pin.name][0], "fall_capacitance", pin_where, problems)
            if rise is not None and fall is not None:
                cell.capacitance[pin.name] = (rise * farads, fall * farads)

        total = _value(found[0], "cell_leakage_power", cell_where, problems)
        cell.cell_leakage = None if total is None else total * watts
        seen = set()
        for group in found[0].get_groups("leakage_power"):
            when = group.get_attributes("when")
            if len(when) != 1:
                problems.append(f"{cell_where} has a leakage_power group with {len(when)} when "
                                f"attributes, not one")
                continue
            when = plain(when[0])
            if when in seen:
                problems.append(f"{cell_where} holds leakage_power {when} twice")
                cell.leakage.pop(when, None)
                continue
            seen.add(when)
            value = _value(group, "value", f"{cell_where} leakage_power {when}", problems)
            if value is not None:
                cell.leakage[when] = value * watts
        for when in structure.leakage_when:
            if when not in seen:
                problems.append(f"{cell_where} lacks leakage_power {when}")
        for when in seen - set(structure.leakage_when):
            problems.append(f"{cell_where} holds leakage_power {when}, which the kit's "
                            f"cell lacks")
    return written


# --------------------------------------------------------------------------
# Leakage states
# --------------------------------------------------------------------------

def when_assignment(structure: CellStructure, when: str) -> dict[str, bool]:
    """The one assignment of the inputs, and of a latch's output, in which a
    leakage group's when holds."""
    names = [pin.name for pin in structure.inputs]
    if structure.sequential:
        names.append(structure.latch_pins().output)
    return state_levels(when, names)
