# --------------------------------------------------------------------------
# liberty.py   Liberty library writer
# --------------------------------------------------------------------------

from __future__ import annotations

import math
from pathlib import Path

from liberty.types import Attribute, Define, EscapedString, Group

from ..core.config import Corner
from ..core.errors import GuardsigError
from ..core.names import SIGMA_TABLES, SIGMA_TYPES, TABLES, printed
from ..kit.conventions import CONSTRAINT_VARIABLES, KitHeader
from ..kit.structure import ArcStructure, CellStructure, PinStructure
from .results import CellResult, ConstraintArc, ConstraintTable, PinResult, Table, TimingArc


class LibertyError(GuardsigError):
    pass


DELAY_TYPES = {None, "combinational", "rising_edge", "falling_edge", "three_state_enable",
               "three_state_disable", "preset", "clear"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
PULSE_TYPES       = {"min_pulse_width"}
INDENT = "  "


# --------------------------------------------------------------------------
# Formatting
# --------------------------------------------------------------------------

class NotedGroup(Group):
    """A liberty-parser group that prints comment lines after its opening line."""

    def __init__(self, group_name: str, args=None, notes=(), **keywords):
        super().__init__(group_name, args=args, **keywords)
        self.notes = [_comment_safe(note) for note in notes]

    def _format(self, indent: str = INDENT) -> list[str]:
        lines = super()._format(indent=indent)
        return lines[:1] + [f"{indent}/* {note} */" for note in self.notes] + lines[1:]


def _comment_safe(text: str) -> str:
    return text.replace("*/", "* /").replace("\n", " ")


def _number(value: float) -> str:
    """Seven significant digits, enough for a 0.1 % comparison."""
    return printed(value)


def _exact(value: float) -> str:
    """Shortest text that reads back as the same float."""
    return repr(float(value))


def _quoted(value: str) -> EscapedString:
    return EscapedString(value)


def _row(values, style=_number) -> EscapedString:
    return EscapedString(", ".join(style(value) for value in values))


# --------------------------------------------------------------------------
# Header
# --------------------------------------------------------------------------

def _shape(table: Table | ConstraintTable) -> tuple[int, ...]:
    return (len(table.index_1), len(table.index_2)) if table.index_2 else (len(table.index_1),)


def _template(prefix: str, shape: tuple[int, ...]) -> str:
    return prefix + "_".join(str(count) for count in shape)


def _placeholder(count: int) -> EscapedString:
    return EscapedString(", ".join(str(position) for position in range(1, count + 1)))


def _header(library_name: str, header: KitHeader, corner: Corner, shapes: set,
            sigma_shapes: set, constraint_shapes: set) -> Group:
    library = Group("library", [_quoted(library_name)],
                    defines=[Define(*define) for define in header.defines])
    attributes = library.attributes

    def add(name, value):
        attributes.append(Attribute(name, value))

    if "technology" in header.complex_attributes:
        add("technology", list(header.complex_attributes["technology"]))
    add("delay_model", _quoted(header.delay_model))
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                 "pulling_resistance_unit"):
        add(name, _quoted(getattr(header, name)))
    number, unit = header.capacitive_load_unit
    add("capacitive_load_unit", [_exact(number), unit])

    add("default_max_transition", _exact(header.default_max_transition))
    add("default_arc_mode", _quoted(header.default_arc_mode))
    for name, value in header.attributes.items():
        add(name, _quoted(value))
    if "library_features" in header.complex_attributes:
        add("library_features", list(header.complex_attributes["library_features"]))

    add("driver_model", _quoted(header.driver_model))
    for name, value in header.thresholds.items():
        add(name, _exact(value))
    add("slew_derate_from_library", _exact(header.slew_derate_from_library))

    # Supplies follow the corner, grounds stay at the kit's 0 V.
    for name, value in header.voltage_map.items():
        add("voltage_map", [name, "0" if value == 0.0 else _exact(corner.vdd)])

    add("nom_process", "1.0")
    add("nom_temperature", _exact(corner.temp))
    add("nom_voltage", _exact(corner.vdd))
    add("default_operating_conditions", _quoted(corner.name))

    # Operating conditions and templates
    conditions = Group("operating_conditions", [_quoted(corner.name)])
    conditions.attributes += [Attribute("process", "1.0"),
                              Attribute("temperature", _exact(corner.temp)),
                              Attribute("voltage", _exact(corner.vdd))]
    if header.tree_type:
        conditions.attributes.append(Attribute("tree_type", _quoted(header.tree_type)))
    library.groups.append(conditions)

    # Sigma tables get lu_table_template groups of their own, because OpenSTA
    # looks the template of an ocv_sigma table up among the delay templates.
    delay = next(iter(header.delay_templates.values()))
    waveform = header.normalized_driver_waveform
    templates = [(_template(prefix, shape), delay, shape)
                 for prefix, group in (("del_1_", shapes), ("sigma_", sigma_shapes))
                 for shape in sorted(group)]
    for shape in sorted(constraint_shapes):
        variables = CONSTRAINT_VARIABLES[:len(shape)]
        if variables not in header.constraint_templates.values():
            raise LibertyError(f"{header.path}: no constraint lu_table_template with variables "
                               f"{', '.join(variables)}")
        templates.append((_template("constraint_", shape), variables, shape))
    templates.append((waveform.template, waveform.template_variables,
                      (len(waveform.index_1), len(waveform.index_2))))
    for name, variables, shape in templates:
        template = Group("lu_table_template", [_quoted(name)])
        template.attributes += [Attribute(f"variable_{position}", _quoted(variable))
                                for position, variable in enumerate(variables, start=1)]
        template.attributes += [Attribute(f"index_{position}", [_placeholder(count)])
                                for position, count in enumerate(shape, start=1)]
        library.groups.append(template)

    driver = Group("normalized_driver_waveform", [_quoted(waveform.template)])
    driver.attributes += [Attribute("index_1", [_row(waveform.index_1, _exact)]),
                          Attribute("index_2", [_row(waveform.index_2, _exact)]),
                          Attribute("driver_waveform_name", _quoted(waveform.name)),
                          Attribute("values", [_row(row, _exact) for row in waveform.values])]
    library.groups.append(driver)
    return library


# --------------------------------------------------------------------------
# Cells
# --------------------------------------------------------------------------

def _check_table(where: str, table: Table | ConstraintTable, pulse: bool = False,
                 names: tuple[str, str] = ("slew", "load")) -> None:
    if pulse and table.index_2:
        raise LibertyError(f"{where}: a pulse-width table has no index_2")
    for axis, index in (("index_1", table.index_1), ("index_2", table.index_2))[:1 if pulse else 2]:
        if not index or any(not math.isfinite(value) for value in index) \
                or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where}: {axis} must be finite and strictly increasing")
    for row, values in enumerate(table.values):
        for column, value in enumerate(values):
            place = f"{names[0]} {table.index_1[column if pulse else row]:.6g}"
            if not pulse:
                place += f", {names[1]} {table.index_2[column]:.6g}"
            if not math.isfinite(value):
                raise LibertyError(f"{where}: value at {place} is {value}")
            if pulse and value <= 0:
                raise LibertyError(f"{where}: pulse width at {place} is {value}, not positive")


def _check_sigma(where: str, arc: TimingArc) -> None:
    expected = {(SIGMA_TABLES[kind], sigma_type) for kind in TABLES
                for sigma_type in SIGMA_TYPES}
    missing = sorted(expected - arc.sigma.keys())
    if missing:
        raise LibertyError(f"{where}: sigma tables incomplete, no "
                           + ", ".join(f"{name} {sigma_type}" for name, sigma_type in missing))
    for name, sigma_type in sorted(arc.sigma.keys() - expected):
        raise LibertyError(f"{where}: unknown sigma table {name} {sigma_type}")

    for (name, sigma_type), table in arc.sigma.items():
        table_where = f"{where} {name} {sigma_type}"
        _check_table(table_where, table)
        for row, values in enumerate(table.values):
            for column, value in enumerate(values):
                if value < 0:
                    raise LibertyError(f"{table_where}: sigma at slew {table.index_1[row]:.6g}, "
                                       f"load {table.index_2[column]:.6g} is negative ({value})")


def _notes(range_flags: list[str]) -> list[str]:
    flags = "; ".join(range_flags)
    return [f"outside the span of the kit's shipped corners: {flags}"] if flags else []


def _table(kind: str, prefix: str, table: Table | ConstraintTable, notes: list[str],
           sigma_type: str | None = None) -> Group:
    group = NotedGroup(kind, [_quoted(_template(prefix, _shape(table)))], notes=notes)
    if sigma_type:
        group.attributes.append(Attribute("sigma_type", sigma_type))
    group.attributes.append(Attribute("index_1", [_row(table.index_1)]))
    if table.index_2:
        group.attributes.append(Attribute("index_2", [_row(table.index_2)]))
    group.attributes.append(Attribute("values", [_row(row) for row in table.values]))
    return group


def _arc_key(related_pin, timing_type, timing_sense, when) -> tuple:
    return (related_pin, timing_type or "combinational", timing_sense, when)


def _timing(where: str, arc: TimingArc, sdf_cond: str | None, range_flags: list[str]) -> Group:
    notes = _notes(range_flags)
    group = Group("timing", [])
    group.attributes += [Attribute("related_pin", _quoted(arc.related_pin)),
                         Attribute("timing_sense", _quoted(arc.timing_sense)),
                         Attribute("timing_type", _quoted(arc.timing_type))]
    if arc.when:
        group.attributes.append(Attribute("when", _quoted(arc.when)))
    if sdf_cond:
        group.attributes.append(Attribute("sdf_cond", _quoted(sdf_cond)))

    if arc.sigma:
        _check_sigma(where, arc)
    for kind in TABLES:
        table = getattr(arc, kind)
        _check_table(f"{where} {kind}", table)
        group.groups.append(_table(kind, "del_1_", table, notes))

        # Sigma tables beside their nominal table
        if arc.sigma:
            name = SIGMA_TABLES[kind]
            for sigma_type in SIGMA_TYPES:
                group.groups.append(_table(name, "sigma_", arc.sigma[name, sigma_type], notes,
                                           sigma_type))
    return group


def _constraint_timing(where: str, expected: ArcStructure, arc: ConstraintArc,
                       range_flags: list[str]) -> Group:
    tables = {kind: getattr(arc, kind) for kind in CONSTRAINT_TABLES if getattr(arc, kind)}
    if sorted(tables) != sorted(expected.tables):
        raise LibertyError(f"{where}: tables {', '.join(tables)} differ from the kit's "
                           f"{', '.join(expected.tables)}")
    if arc.related_output_pin != expected.related_output_pin:
        raise LibertyError(f"{where}: related_output_pin {arc.related_output_pin} differs from "
                           f"the kit's {expected.related_output_pin}")

    group = Group("timing", [])
    group.attributes.append(Attribute("related_pin", _quoted(arc.related_pin)))
    if arc.related_output_pin:
        group.attributes.append(Attribute("related_output_pin", _quoted(arc.related_output_pin)))
    group.attributes.append(Attribute("timing_type", _quoted(arc.timing_type)))
    if expected.violation_delay_degrade_pct is not None:
        group.attributes.append(Attribute("violation_delay_degrade_pct",
                                          _number(expected.violation_delay_degrade_pct)))
    for kind, table in tables.items():
        _check_table(f"{where} {kind}", table, arc.timing_type in PULSE_TYPES,
                     ("related transition", "constrained transition"))
        group.groups.append(_table(kind, "constraint_", table, _notes(range_flags)))
    return group


def _input_pin(where: str, structure: PinStructure, result: PinResult,
               range_flags: list[str]) -> Group:
    for name in ("rise_capacitance", "fall_capacitance"):
        value = getattr(result, name)
        if value is None or not math.isfinite(value):
            raise LibertyError(f"{where}: {name} is {value}")
    rise, fall = result.rise_capacitance, result.fall_capacitance

    # Kit groups against measured groups
    expected = {(arc.related_pin, arc.timing_type): arc for arc in structure.timing}
    measured = {(arc.related_pin, arc.timing_type): arc for arc in result.constraints}
    if structure.min_pulse_width or len(expected) != len(structure.timing) \
            or any(timing_type in DELAY_TYPES for _, timing_type in expected):
        raise LibertyError(f"{where}: the kit's groups on this input pin are not supported")
    if result.timing or len(measured) != len(result.constraints):
        raise LibertyError(f"{where}: delay arcs or a repeated constraint group are measured")
    for related_pin, timing_type in [*expected, *measured]:
        if (related_pin, timing_type) not in measured:
            raise LibertyError(f"{where}: no measured {timing_type} group from {related_pin}")
        if (related_pin, timing_type) not in expected:
            raise LibertyError(f"{where}: measured {timing_type} group from {related_pin} is not "
                               f"in the kit's structure")

    group = Group("pin", [_quoted(structure.name)])
    group.attributes += [Attribute(name, _quoted(value))
                         for name, value in structure.attributes.items()]
    group.attributes += [Attribute("capacitance", _number((rise + fall) / 2)),
                         Attribute("rise_capacitance", _number(rise)),
                         Attribute("fall_capacitance", _number(fall))]
    for key, arc in expected.items():
        group.groups.append(_constraint_timing(f"{where} {key[1]} group from {key[0]}", arc,
                                               measured[key], range_flags))
    return group


def _output_pin(where: str, structure: PinStructure, result: PinResult,
                range_flags: list[str]) -> Group:
    if result.max_capacitance is None or not math.isfinite(result.max_capacitance):
        raise LibertyError(f"{where}: max_capacitance is {result.max_capacitance}")
    if result.constraints or any(arc.timing_type not in DELAY_TYPES for arc in structure.timing):
        raise LibertyError(f"{where}: constraint groups on an output pin are not supported")

    expected = {_arc_key(arc.related_pin, arc.timing_type, arc.timing_sense, arc.when): arc
                for arc in structure.timing}
    measured = {_arc_key(arc.related_pin, arc.timing_type, arc.timing_sense, arc.when): arc
                for arc in result.timing}
    if len(measured) != len(result.timing):
        raise LibertyError(f"{where}: the same arc is measured twice")
    for key in expected.keys() - measured.keys():
        if key[0] not in result.left_out:
            raise LibertyError(f"{where}: no measured arc from {key[0]} ({key[1]}, {key[2]})")
    for related_pin in result.left_out:
        if any(key[0] == related_pin for key in measured):
            raise LibertyError(f"{where}: arc from {related_pin} is both measured and left out")
        if not any(key[0] == related_pin for key in expected):
            raise LibertyError(f"{where}: left-out arc from {related_pin} is not in the kit's "
                               f"structure")
    for key in measured.keys() - expected.keys():
        raise LibertyError(f"{where}: measured arc from {key[0]} ({key[1]}, {key[2]}) "
                           f"is not in the kit's structure")

    notes = [f"arc from {related_pin} left out: {reason}"
             for related_pin, reason in sorted(result.left_out.items())]
    group = NotedGroup("pin", [_quoted(structure.name)], notes=notes)
    group.attributes += [Attribute(name, _quoted(value))
                         for name, value in structure.attributes.items()]
    group.attributes.append(Attribute("max_capacitance", _number(result.max_capacitance)))
    for key, arc in measured.items():
        group.groups.append(_timing(f"{where} arc from {arc.related_pin}", arc,
                                    expected[key].sdf_cond, range_flags))
    return group


def _cell(cell: CellResult, structure: CellStructure, config_hash: str,
          range_flags: list[str]) -> Group:
    where = f"cell {cell.name}"
    if not math.isfinite(cell.area) or cell.area <= 0:
        raise LibertyError(f"{where}: area is {cell.area}")

    measured_when = [state.when for state in cell.leakage]
    if sorted(measured_when, key=str) != sorted(structure.leakage_when, key=str):
        raise LibertyError(f"{where}: leakage states {measured_when} differ from the kit's "
                           f"{structure.leakage_when}")
    for state in cell.leakage:
        if not math.isfinite(state.value):
            raise LibertyError(f"{where}: leakage at {state.when} is {state.value}")

    group = NotedGroup("cell", [_quoted(cell.name)], notes=[f"configuration {config_hash}"])
    group.attributes.append(Attribute("area", _number(cell.area)))
    group.attributes += [Attribute(name, _quoted(value))
                         for name, value in structure.attributes.items()]
    group.attributes.append(Attribute("cell_leakage_power", _number(cell.cell_leakage_power)))

    for state in cell.leakage:
        leakage = Group("leakage_power", [])
        if state.when:
            leakage.attributes.append(Attribute("when", _quoted(state.when)))
        leakage.attributes.append(Attribute("value", _number(state.value)))
        group.groups.append(leakage)

    for name, attributes in structure.pg_pins.items():
        pg_pin = Group("pg_pin", [_quoted(name)])
        pg_pin.attributes += [Attribute(key, _quoted(value)) for key, value in attributes.items()]
        group.groups.append(pg_pin)

    for sequential in structure.sequential:
        state = Group(sequential.kind, [_quoted(name) for name in sequential.names])
        state.attributes += [Attribute(key, _quoted(value))
                             for key, value in sequential.attributes.items()]
        group.groups.append(state)

    results = {pin.name: pin for pin in cell.pins}
    for name in results.keys() - structure.pins.keys():
        raise LibertyError(f"{where}: measured pin {name} is not in the kit's structure")
    for pin in structure.pins.values():
        if pin.name not in results:
            raise LibertyError(f"{where}: pin {pin.name} has no measured figures")
        pin_where = f"{where} pin {pin.name}"
        if pin.direction == "input":
            group.groups.append(_input_pin(pin_where, pin, results[pin.name], range_flags))
        elif pin.direction == "output":
            group.groups.append(_output_pin(pin_where, pin, results[pin.name], range_flags))
        else:
            raise LibertyError(f"{pin_where}: direction {pin.direction} is not supported")
    return group


# --------------------------------------------------------------------------
# Writer
# --------------------------------------------------------------------------

def write_library(path: str | Path, *, library_name: str, header: KitHeader, corner: Corner,
                  cells: list[CellResult], structures: dict[str, CellStructure],
                  range_flags: list[str], config_hash: str, command: str) -> Path:
    path = Path(path)
    if not cells:
        raise LibertyError(f"{path}: no cells to write")

    shapes, sigma_shapes, constraint_shapes = set(), set(), set()
    for pin in (pin for cell in cells for pin in cell.pins):
        shapes.update(_shape(getattr(arc, kind)) for arc in pin.timing for kind in TABLES)
        sigma_shapes.update(_shape(table) for arc in pin.timing for table in arc.sigma.values())
        constraint_shapes.update(_shape(table) for arc in pin.constraints
                                 for table in (arc.rise_constraint, arc.fall_constraint) if table)

    library = _header(library_name, header, corner, shapes, sigma_shapes, constraint_shapes)
    for cell in cells:
        if cell.name not in structures:
            raise LibertyError(f"{path}: no kit structure for cell {cell.name}")
        library.groups.append(_cell(cell, structures[cell.name], config_hash, range_flags))

    banner = [f"Generated by guardsig ({command}). Do not edit this file.",
              f"configuration {config_hash}",
              f"corner {corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C"]
    banner += _notes(range_flags)

    text = "\n".join(f"/* {_comment_safe(line)} */" for line in banner)
    text += "\n" + "\n".join(library._format(indent=INDENT)) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
