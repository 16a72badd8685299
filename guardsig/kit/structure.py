# --------------------------------------------------------------------------
# structure.py   cell structure from the kit's Liberty
# --------------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.types import Group

from ..core.names import plain
from .conventions import CELL_START, KitError, parse_text, string_attributes

BRACE_TOKEN = re.compile(r'[{}"]|/\*')


# --------------------------------------------------------------------------
# Cell structure data
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class ArcStructure:
    """One timing group without its tables; tables names the kinds it holds."""

    related_pin: str
    timing_type: str | None
    timing_sense: str | None = None
    when: str | None = None
    sdf_cond: str | None = None
    related_output_pin: str | None = None
    tables: tuple[str, ...] = ()
    violation_delay_degrade_pct: float | None = None


@dataclass(frozen=True)
class PulseStructure:
    when: str | None
    sdf_cond: str | None
    constraints: tuple[str, ...]


@dataclass
class PinStructure:
    name: str
    attributes: dict[str, str]
    timing: list[ArcStructure] = field(default_factory=list)
    min_pulse_width: list[PulseStructure] = field(default_factory=list)

    @property
    def direction(self) -> str:
        return self.attributes["direction"]

    @property
    def function(self) -> str | None:
        return self.attributes.get("function")


@dataclass(frozen=True)
class SequentialStructure:
    """A latch or ff group: its state names and its string attributes."""

    kind: str
    names: tuple[str, ...]
    attributes: dict[str, str]


@dataclass(frozen=True)
class LatchPins:
    data: str
    enable: str
    output: str


@dataclass
class CellStructure:
    name: str
    attributes: dict[str, str]
    pg_pins: dict[str, dict[str, str]]
    pins: dict[str, PinStructure]
    sequential: list[SequentialStructure] = field(default_factory=list)
    leakage_when: list[str | None] = field(default_factory=list)

    def pin(self, name: str) -> PinStructure:
        if name not in self.pins:
            raise KitError(f"{self.name}: no pin {name}")
        return self.pins[name]

    @property
    def inputs(self) -> list[PinStructure]:
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self) -> list[PinStructure]:
        return [pin for pin in self.pins.values() if pin.direction == "output"]

    def latch_pins(self) -> LatchPins:
        """Data, enable and output pin of the cell's one latch group."""
        groups = self.sequential
        if len(groups) != 1 or groups[0].kind != "latch":
            raise KitError(f"{self.name}: one latch group is supported, found "
                           f"{[group.kind for group in groups]}")
        latch = groups[0]
        data, enable = latch.attributes.get("data_in"), latch.attributes.get("enable")
        inputs = {pin.name for pin in self.inputs}
        if data not in inputs or enable not in inputs or data == enable or len(inputs) != 2:
            raise KitError(f"{self.name}: latch data_in {data!r} and enable {enable!r} must "
                           f"be the cell's two input pins")
        outputs = self.outputs
        if len(outputs) != 1 or outputs[0].function != latch.names[0]:
            raise KitError(f"{self.name}: one output is supported, with the function "
                           f"{latch.names[0]} of the latch state, not "
                           f"{[(pin.name, pin.function) for pin in outputs]}")
        return LatchPins(data=data, enable=enable, output=outputs[0].name)


# --------------------------------------------------------------------------
# Liberty text access
# --------------------------------------------------------------------------

def _read_text(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read Liberty file ({error.strerror})") from None


def _group_end(path: Path, text: str, start: int) -> int:
    """Index just past the brace that closes the group opened at text[start]."""
    depth = 0
    position = start
    while True:
        match = BRACE_TOKEN.search(text, position)
        if match is None:
            raise KitError(f"{path}: unbalanced braces after offset {start}")
        token = match.group()
        if token == '"':
            close = text.find('"', match.end())
            if close < 0:
                raise KitError(f"{path}: unterminated string after offset {start}")
            position = close + 1
            continue
        if token == "/*":
            close = text.find("*/", match.end())
            if close < 0:
                raise KitError(f"{path}: unterminated comment after offset {start}")
            position = close + 2
            continue
        depth += 1 if token == "{" else -1
        position = match.end()
        if depth == 0:
            return position


# --------------------------------------------------------------------------
# Cell structure reader
# --------------------------------------------------------------------------

CELL_GROUPS = {"leakage_power", "pg_pin", "pin", "latch", "ff"}
PIN_GROUPS = {"timing", "internal_power", "min_pulse_width"}


def _arc(path: Path, where: str, group: Group) -> ArcStructure:
    strings = string_attributes(group)
    if "related_pin" not in strings:
        raise KitError(f"{path}: {where} timing group lacks attribute related_pin")
    return ArcStructure(related_pin=strings["related_pin"],
                        timing_type=strings.get("timing_type"),
                        timing_sense=strings.get("timing_sense"),
                        when=strings.get("when"),
                        sdf_cond=strings.get("sdf_cond"),
                        related_output_pin=strings.get("related_output_pin"),
                        tables=tuple(table.group_name for table in group.groups),
                        violation_delay_degrade_pct=_number(path, where, group,
                                                            "violation_delay_degrade_pct"))


def _number(path: Path, where: str, group: Group, name: str) -> float | None:
    values = group.get_attributes(name)
    if not values:
        return None
    if len(values) > 1 or isinstance(values[0], (bool, list)) \
            or not isinstance(values[0], (int, float)):
        raise KitError(f"{path}: {where} timing group attribute {name} is not one number "
                       f"({values})")
    return float(values[0])


def _pin(path: Path, cell: str, group: Group) -> PinStructure:
    name = plain(group.args[0])
    where = f"cell {cell} pin {name}"
    pin = PinStructure(name=name, attributes=string_attributes(group))
    if "direction" not in pin.attributes:
        raise KitError(f"{path}: {where} lacks attribute direction")

    for child in group.groups:
        if child.group_name not in PIN_GROUPS:
            raise KitError(f"{path}: {where} holds unsupported group {child.group_name}")
        if child.group_name == "timing":
            pin.timing.append(_arc(path, where, child))
        elif child.group_name == "min_pulse_width":
            strings = string_attributes(child)
            pin.min_pulse_width.append(PulseStructure(
                when=strings.get("when"), sdf_cond=strings.get("sdf_cond"),
                constraints=tuple(sorted({attribute.name for attribute in child.attributes}
                                         - {"when", "sdf_cond"}))))
    return pin


def _cell(path: Path, group: Group) -> CellStructure:
    name = plain(group.args[0])
    cell = CellStructure(name=name, attributes=string_attributes(group), pg_pins={}, pins={})

    for child in group.groups:
        kind = child.group_name
        if kind not in CELL_GROUPS:
            raise KitError(f"{path}: cell {name} holds unsupported group {kind}")
        if kind == "leakage_power":
            cell.leakage_when.append(string_attributes(child).get("when"))
        elif kind == "pg_pin":
            cell.pg_pins[plain(child.args[0])] = string_attributes(child)
        elif kind == "pin":
            pin = _pin(path, name, child)
            cell.pins[pin.name] = pin
        else:
            cell.sequential.append(SequentialStructure(
                kind=kind, names=tuple(plain(arg) for arg in child.args),
                attributes=string_attributes(child)))

    if not cell.pins:
        raise KitError(f"{path}: cell {name} has no pins")
    return cell


def read_cells(path: str | Path, names) -> dict[str, CellStructure]:
    path = Path(path)
    text = _read_text(path)
    starts = {match.group(1): match for match in CELL_START.finditer(text)}

    pieces = []
    for name in names:
        if name not in starts:
            raise KitError(f"{path}: no cell {name}")
        match = starts[name]
        pieces.append(text[match.start():_group_end(path, text, match.end() - 1)])

    library = parse_text(path, "library (cells) {\n" + "\n".join(pieces) + "\n}\n", "cell groups")
    cells = {}
    for group in library.get_groups("cell"):
        cell = _cell(path, group)
        cells[cell.name] = cell
    return {name: cells[name] for name in names}
