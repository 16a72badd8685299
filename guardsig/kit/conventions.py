# --------------------------------------------------------------------------
# conventions.py   Liberty header conventions, shipped span and LEF area
# --------------------------------------------------------------------------

from __future__ import annotations

import glob
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Group

from ..core.config import Corner
from ..core.errors import GuardsigError
from ..core.names import plain


class KitError(GuardsigError):
    pass


# --------------------------------------------------------------------------
# Header data
# --------------------------------------------------------------------------

UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                   "pulling_resistance_unit")

THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")

# Non-numeric library attributes that are handled on their own, or that name
# groups (wire loads, operating conditions) which a written library replaces.
HANDLED_ATTRIBUTES = set(UNIT_ATTRIBUTES) | {
    "delay_model", "driver_model", "default_arc_mode", "default_operating_conditions",
    "default_wire_load", "default_wire_load_mode", "default_wire_load_selection",
}

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


@dataclass(frozen=True)
class DriverWaveform:
    name: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]
    template: str
    template_variables: tuple[str, ...]


@dataclass(frozen=True)
class KitHeader:
    path: Path
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    slew_derate_from_library: float
    delay_templates: dict[str, tuple[str, str]]
    constraint_templates: dict[str, tuple[str, ...]]
    driver_model: str
    normalized_driver_waveform: DriverWaveform
    voltage_map: dict[str, float]
    default_max_transition: float
    delay_model: str
    default_arc_mode: str
    defines: tuple[tuple[str, str, str], ...]
    attributes: dict[str, str] = field(default_factory=dict)
    complex_attributes: dict[str, tuple[str, ...]] = field(default_factory=dict)
    tree_type: str | None = None

    def time_scale(self) -> float:
        """Seconds per library time unit."""
        return _scale(self.path, "time_unit", self.time_unit, "s")

    def capacitance_scale(self) -> float:
        """Farads per library capacitance unit."""
        number, unit = self.capacitive_load_unit
        return number * _scale(self.path, "capacitive_load_unit", unit, "f")

    def leakage_scale(self) -> float:
        """Watts per library leakage power unit."""
        return _scale(self.path, "leakage_power_unit", self.leakage_power_unit, "w")

    def ramp_full_swing(self, slew: float) -> float:
        """The 0 % to 100 % time of the driver waveform at an index slew."""
        waveform = self.normalized_driver_waveform
        slews = np.array(waveform.index_1)
        if not slews[0] <= slew <= slews[-1]:
            raise KitError(f"{self.path}: slew {slew} lies outside the normalized_driver_waveform "
                           f"index_1 range {slews[0]} to {slews[-1]}")
        voltages = np.array(waveform.index_2)
        swings = [np.interp(1.0, voltages, row) - np.interp(0.0, voltages, row)
                  for row in waveform.values]
        return float(np.interp(slew, slews, swings))


@dataclass(frozen=True)
class Span:
    temp_min: float
    temp_max: float
    vdd_min: float
    vdd_max: float


# --------------------------------------------------------------------------
# Liberty text access
# --------------------------------------------------------------------------

CELL_START = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)[ \t]*\{', re.M)


def _header_text(path: Path) -> str:
    """The library text up to its first cell group, closed as a library."""
    lines = []
    try:
        with path.open() as stream:
            for line in stream:
                if CELL_START.match(line):
                    return "".join(lines) + "\n}\n"
                lines.append(line)
    except OSError as error:
        raise KitError(f"{path}: cannot read Liberty file ({error.strerror})") from None
    return "".join(lines)


def parse_text(path: Path, text: str, what: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"{path}: cannot parse the {what} ({error})") from None


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def string_attributes(group: Group) -> dict[str, str]:
    """Simple attributes of a group that are not numbers, in file order."""
    return {attribute.name: plain(attribute.value) for attribute in group.attributes
            if not _is_number(attribute.value) and not isinstance(attribute.value, list)}


# --------------------------------------------------------------------------
# Header reader
# --------------------------------------------------------------------------

def _scale(path: Path, name: str, text: str, base: str) -> float:
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnumk]?)" + base + r"\s*", text.lower())
    if match is None:
        raise KitError(f"{path}: attribute {name} value {text!r} is not a {base} unit")
    number = float(match.group(1)) if match.group(1) else 1.0
    return number * PREFIXES[match.group(2)]


def _require(path: Path, group: Group, name: str, where: str = "library"):
    values = group.get_attributes(name)
    if not values:
        raise KitError(f"{path}: {where} lacks attribute {name}")
    if len(values) > 1:
        raise KitError(f"{path}: {where} holds attribute {name} {len(values)} times")
    return values[0]


def _number(path: Path, group: Group, name: str, where: str = "library") -> float:
    value = _require(path, group, name, where)
    if not _is_number(value):
        raise KitError(f"{path}: {where} attribute {name} is not a number ({value})")
    return float(value)


def _string(path: Path, group: Group, name: str, where: str = "library") -> str:
    value = _require(path, group, name, where)
    if _is_number(value) or isinstance(value, list):
        raise KitError(f"{path}: {where} attribute {name} is not a string ({value})")
    return plain(value)


def _number_list(path: Path, group: Group, name: str, where: str) -> list[list[float]]:
    value = _require(path, group, name, where)
    if not isinstance(value, list):
        raise KitError(f"{path}: {where} attribute {name} is not a list")
    rows = []
    for row in value:
        try:
            rows.append([float(item) for item in plain(row).replace("\\", "").split(",")])
        except ValueError:
            raise KitError(f"{path}: {where} attribute {name} holds a non-number ({row})") from None
    return rows


def _templates(path: Path, library: Group) -> tuple[dict, dict]:
    delay = {}
    constraint = {}
    for template in library.get_groups("lu_table_template"):
        name = plain(template.args[0]) if template.args else ""
        variables = tuple(plain(template.get_attributes(f"variable_{index}")[0])
                          for index in (1, 2, 3) if template.get_attributes(f"variable_{index}"))
        where = f"lu_table_template {name}"
        if "normalized_voltage" in variables:
            continue
        if set(variables) & set(DELAY_VARIABLES):
            if variables != DELAY_VARIABLES:
                raise KitError(f"{path}: {where} has variables {', '.join(variables)}, "
                               f"expected {', '.join(DELAY_VARIABLES)}")
            delay[name] = variables
        elif set(variables) & set(CONSTRAINT_VARIABLES):
            if variables != CONSTRAINT_VARIABLES[:len(variables)]:
                raise KitError(f"{path}: {where} has variables {', '.join(variables)}, "
                               f"expected {', '.join(CONSTRAINT_VARIABLES)}")
            constraint[name] = variables
    if not delay:
        raise KitError(f"{path}: library lacks a delay lu_table_template "
                       f"({', '.join(DELAY_VARIABLES)})")
    if not constraint:
        raise KitError(f"{path}: library lacks a constraint lu_table_template")
    return delay, constraint


def _driver_waveform(path: Path, library: Group) -> DriverWaveform:
    groups = library.get_groups("normalized_driver_waveform")
    if not groups:
        raise KitError(f"{path}: library lacks group normalized_driver_waveform")
    group = groups[0]
    where = "normalized_driver_waveform"
    index_1 = _number_list(path, group, "index_1", where)[0]
    index_2 = _number_list(path, group, "index_2", where)[0]
    values = _number_list(path, group, "values", where)
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise KitError(f"{path}: {where} values do not match index_1 and index_2")
    if index_2[0] > 0.0 or index_2[-1] < 1.0:
        raise KitError(f"{path}: {where} index_2 does not span normalized voltage 0 to 1")

    template = plain(group.args[0]) if group.args else ""
    templates = library.get_groups("lu_table_template", template)
    if not templates:
        raise KitError(f"{path}: {where} names lu_table_template {template!r}, which is missing")
    variables = tuple(plain(templates[0].get_attributes(f"variable_{index}")[0])
                      for index in (1, 2) if templates[0].get_attributes(f"variable_{index}"))

    return DriverWaveform(name=_string(path, group, "driver_waveform_name", where),
                          index_1=tuple(index_1), index_2=tuple(index_2),
                          values=tuple(tuple(row) for row in values),
                          template=template, template_variables=variables)


def read_header(path: str | Path) -> KitHeader:
    path = Path(path)
    library = parse_text(path, _header_text(path), "library header")

    units = {name: _string(path, library, name) for name in UNIT_ATTRIBUTES}
    load_unit = _require(path, library, "capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2 or not _is_number(load_unit[0]):
        raise KitError(f"{path}: library attribute capacitive_load_unit is garbled ({load_unit})")

    thresholds = {name: _number(path, library, name) for name in THRESHOLD_ATTRIBUTES}
    delay, constraint = _templates(path, library)

    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if len(entry) != 2 or not _is_number(entry[1]):
            raise KitError(f"{path}: library attribute voltage_map is garbled ({entry})")
        voltage_map[plain(entry[0])] = float(entry[1])
    if not voltage_map:
        raise KitError(f"{path}: library lacks attribute voltage_map")

    conditions = library.get_groups("operating_conditions")
    tree_type = string_attributes(conditions[0]).get("tree_type") if conditions else None

    attributes = {name: value for name, value in string_attributes(library).items()
                  if name not in HANDLED_ATTRIBUTES}
    complex_attributes = {attribute.name: tuple(plain(item) for item in attribute.value)
                          for attribute in library.attributes
                          if isinstance(attribute.value, list)
                          and attribute.name in ("technology", "library_features")}

    header = KitHeader(
        path=path,
        capacitive_load_unit=(float(load_unit[0]), plain(load_unit[1])),
        thresholds=thresholds,
        slew_derate_from_library=_number(path, library, "slew_derate_from_library"),
        delay_templates=delay,
        constraint_templates=constraint,
        driver_model=_string(path, library, "driver_model"),
        normalized_driver_waveform=_driver_waveform(path, library),
        voltage_map=voltage_map,
        default_max_transition=_number(path, library, "default_max_transition"),
        delay_model=_string(path, library, "delay_model"),
        default_arc_mode=_string(path, library, "default_arc_mode"),
        defines=tuple((define.attribute_name, define.group_name, define.attribute_type)
                      for define in library.defines),
        attributes=attributes,
        complex_attributes=complex_attributes,
        tree_type=tree_type,
        **units,
    )

    header.time_scale()
    header.capacitance_scale()
    header.leakage_scale()
    return header


# --------------------------------------------------------------------------
# Validated range
# --------------------------------------------------------------------------

def shipped_span(pattern: str) -> Span:
    paths = sorted(glob.glob(pattern))
    if not paths:
        raise KitError(f"no Liberty file matches {pattern}")

    temps = []
    vdds = []
    for name in paths:
        path = Path(name)
        library = parse_text(path, _header_text(path), "library header")
        conditions = library.get_groups("operating_conditions")
        if not conditions:
            raise KitError(f"{path}: library lacks group operating_conditions")
        for group in conditions:
            where = f"operating_conditions {plain(group.args[0]) if group.args else ''}".strip()
            temps.append(_number(path, group, "temperature", where))
            vdds.append(_number(path, group, "voltage", where))

    return Span(temp_min=min(temps), temp_max=max(temps), vdd_min=min(vdds), vdd_max=max(vdds))


def range_flags(corner: Corner, span: Span) -> list[str]:
    checks = (("temperature", corner.temp, span.temp_min, span.temp_max, "C", "coldest", "hottest"),
              ("supply", corner.vdd, span.vdd_min, span.vdd_max, "V", "lowest", "highest"))
    flags = []
    for quantity, value, low, high, unit, least, most in checks:
        if value > high:
            flags.append(f"{quantity} {value:g} {unit} lies above the {most} shipped corner, "
                         f"{high:g} {unit}")
        elif value < low:
            flags.append(f"{quantity} {value:g} {unit} lies below the {least} shipped corner, "
                         f"{low:g} {unit}")
    return flags


# --------------------------------------------------------------------------
# LEF
# --------------------------------------------------------------------------

def lef_area(lef_path: str | Path, cell: str) -> float:
    path = Path(lef_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read LEF file ({error.strerror})") from None

    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if macro is None:
        raise KitError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", macro.group(1), re.M)
    if size is None:
        raise KitError(f"{path}: MACRO {cell} lacks SIZE")
    return float(size.group(1)) * float(size.group(2))
