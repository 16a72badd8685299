# --------------------------------------------------------------------------
# mismatch.py   mismatch variables of a cell for the sensitivity decks
# --------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..core.errors import GuardsigError
from .models import Block, ModelError, read_statements, strip_comment
from .netlist import subcircuit

# The kit draws every mismatch term as MC_MM_SWITCH times a unit normal
# number. Any other random call in a used device model is refused, so that
# no term goes uncounted.
TERM = re.compile(r"MC_MM_SWITCH\s*\*\s*AGAUSS\s*\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)",
                  re.IGNORECASE)
RANDOM = re.compile(r"\b(?:MC_MM_SWITCH|a?gauss|a?unif|limit)\b", re.IGNORECASE)
ASSIGNED = re.compile(r"([a-z_][a-z0-9_]*)\s*=", re.IGNORECASE)
BOUND = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
SCALE = re.compile(r"\bscale\s*=\s*([-+0-9.eE]+[a-z]*)", re.IGNORECASE)
SIZE = re.compile(r"^([wl])=(\S+)$", re.IGNORECASE)

SUFFIX = "__sensitivity"
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
BIN_TOLERANCE = 1e-9


class MismatchError(GuardsigError):
    pass


# --------------------------------------------------------------------------
# Device models
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Term:
    """One live mismatch term of a device model, named by the parameter it sits in."""

    name: str
    model_bin: str | None
    where: str


@dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, length: float, width: float) -> bool:
        low = 1 - BIN_TOLERANCE
        high = 1 + BIN_TOLERANCE
        return (self.lmin * low <= length <= self.lmax * high
                and self.wmin * low <= width <= self.wmax * high)


@dataclass
class DeviceModel:
    name: str
    block: Block
    terms: list[Term]
    bins: list[Bin]

    @property
    def term_names(self) -> list[str]:
        return sorted({term.name for term in self.terms})

    def names_for(self, length: float, width: float, device: str) -> list[str]:
        """Terms that a device of this size reads: those outside any bin and
        those of every bin that its length and width may select.

        A size on the border of two bins gets the terms of both, and ngspice's
        own choice of bin then reads the one it picks.
        """
        chosen = {item.name for item in self.bins if item.holds(length, width)}
        if self.bins and not chosen:
            raise MismatchError(f"{device}: no bin of {self.name} holds l = {length:g} m, "
                                f"w = {width:g} m")
        return sorted({term.name for term in self.terms
                       if term.model_bin is None or term.model_bin in chosen})


def spice_number(text: str) -> float:
    text = text.strip().lower()
    for suffix, factor in SUFFIXES:
        if text.endswith(suffix):
            head = text[:-len(suffix)]
            try:
                return float(head) * factor
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise MismatchError(f"cannot read the number {text!r}") from None


def terms_of(block: Block) -> list[Term]:
    """Live mismatch terms of a device block, each named by the parameter it
    sits in, on the same line. A term in a binned .model belongs to that bin."""
    terms = []
    for statement in block.statements:
        found = TERM.findall(statement.text)
        if not found and not RANDOM.search(statement.text):
            continue
        model_bin = None
        if statement.head == ".model" and BOUND.search(statement.text):
            model_bin = statement.words[1].lower()
        numbers = statement.numbers or [statement.line] * len(statement.lines)
        lines = [(strip_comment(line), f"{statement.path}:{number}")
                 for line, number in zip(statement.lines, numbers)]
        if sum(len(TERM.findall(line)) for line, _ in lines) != len(found):
            raise MismatchError(f"{statement.where()}: a mismatch term spans two lines")
        for line, where in lines:
            if len(RANDOM.findall(line)) != 2 * len(TERM.findall(line)):
                raise MismatchError(f"{where}: a random term of {block.name} that is not "
                                    f"MC_MM_SWITCH*AGAUSS(0,1.0,1)")
            terms += [Term(name, model_bin, where) for name in _line_terms(line, where)]

    # A name outside every bin is read by every device, so it may not recur.
    outside = {term.name for term in terms if term.model_bin is None}
    keys = [(term.model_bin, term.name) for term in terms]
    repeated = sorted({key for key in keys if keys.count(key) > 1}
                      | {key for key in keys if key[0] is not None and key[1] in outside},
                      key=str)
    if repeated:
        raise MismatchError(f"{block.name}: parameters {repeated} hold two mismatch terms "
                            f"that a device would read")
    return terms


def _line_terms(line: str, where: str) -> list[str]:
    """Names of the parameters that the terms of one line sit in."""
    names = []
    for match in TERM.finditer(line):
        assigned = ASSIGNED.findall(line[:match.start()])
        if not assigned:
            raise MismatchError(f"{where}: a mismatch term whose parameter is named on an "
                                f"earlier line")
        names.append(assigned[-1].lower())
    return names


def bins_of(block: Block) -> list[Bin]:
    found = []
    for statement in block.statements:
        if statement.head != ".model":
            continue
        bounds = {key.lower(): float(value) for key, value in BOUND.findall(statement.text)}
        if not bounds:
            continue
        if set(bounds) != {"lmin", "lmax", "wmin", "wmax"}:
            raise MismatchError(f"{statement.where()}: bin bounds {sorted(bounds)} are "
                                f"incomplete")
        found.append(Bin(statement.words[1].lower(), **bounds))
    return found


def read_models(subset: Path, devices) -> tuple[dict[str, DeviceModel], float]:
    """The named device blocks of a model subset, and its length scale."""
    statements, _ = read_statements(Path(subset))
    blocks: dict[str, Block] = {}
    scales = set()
    current = None
    depth = 0
    for statement in statements:
        if statement.head == ".subckt":
            if depth == 0:
                current = Block(statement.words[1].lower())
            depth += 1
        if current is not None:
            current.statements.append(statement)
        elif statement.head in (".option", ".options"):
            scales |= {spice_number(value) for value in SCALE.findall(statement.text)}
        if statement.head == ".ends":
            depth -= 1
            if depth == 0:
                blocks[current.name] = current
                current = None
    if len(scales) > 1:
        raise MismatchError(f"{subset}: several scale options {sorted(scales)}")

    found = {}
    for device in sorted({device.lower() for device in devices}):
        if device not in blocks:
            raise MismatchError(f"{subset}: no subcircuit {device}")
        block = blocks[device]
        found[device] = DeviceModel(device, block, terms_of(block), bins_of(block))
    return found, scales.pop() if scales else 1.0


def model_copy(model: DeviceModel) -> str:
    """The device block renamed, each term replaced by the parameter mm_NAME,
    which the subcircuit line declares at 0."""
    parameters = [f"mm_{name}" for name in model.term_names]
    joined = " ".join(statement.text for statement in model.block.statements).lower()
    for parameter in parameters:
        if re.search(rf"\b{parameter}\b", joined):
            raise MismatchError(f"{model.name} already uses the name {parameter}")

    lines = []
    for statement in model.block.statements:
        replaced = []
        for line in statement.lines:
            line = strip_comment(line).rstrip()
            for name in _line_terms(line, statement.where()):
                line = TERM.sub(f"mm_{name}", line, count=1)
            replaced.append(line)
        if statement.head == ".subckt" and statement.words[1].lower() == model.name:
            replaced[0] = re.sub(re.escape(statement.words[1]), model.name + SUFFIX,
                                 replaced[0], count=1) \
                + "".join(f" {parameter}=0" for parameter in parameters)
        elif statement.head == ".ends" and len(statement.words) > 1:
            replaced[0] = f".ends {model.name}{SUFFIX}"
        lines += replaced
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Cell copy and variables
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    instance: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    length: float
    width: float
    names: tuple[str, ...]

    def variable(self, name: str) -> str:
        return f"z_{self.instance.lower()}_{name}"

    @property
    def group_key(self) -> tuple:
        return (self.model, self.length, self.width, self.gate, self.bulk,
                frozenset((self.drain, self.source)))


@dataclass(frozen=True)
class Variable:
    """One mismatch term of a group's first device, standing for all count devices."""

    name: str
    device: str
    term: str
    model: str
    count: int
    members: tuple[str, ...]


@dataclass(frozen=True)
class CellMismatch:
    cell: str
    devices: tuple[Device, ...]
    variables: tuple[Variable, ...]
    copies: Path
    netlist: Path

    @property
    def parameters(self) -> list[str]:
        """Every variable of every device, each set to 0 in the decks."""
        return [device.variable(name) for device in self.devices for name in device.names]


def devices_of(netlist: Path, cell: str, models: dict[str, DeviceModel],
               scale: float) -> tuple[list[Device], list[str]]:
    """The cell's devices with the terms each reads, and its subcircuit lines."""
    text = subcircuit(netlist, cell).text
    lines = [line for line in text.splitlines() if line.strip()
             and not line.lstrip().startswith("*")]
    if any(line.lstrip().startswith("+") for line in lines):
        raise MismatchError(f"{cell}: continuation lines in the kit subcircuit")
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            raise MismatchError(f"{cell}: cannot read the device line {line!r}")
        instance, drain, gate, source, bulk, model = words[:6]
        sizes = {}
        for word in words[6:]:
            match = SIZE.match(word)
            if not match:
                raise MismatchError(f"{cell}: {instance} has the parameter {word!r}; only w "
                                    f"and l are read")
            sizes[match.group(1).lower()] = spice_number(match.group(2)) * scale
        if set(sizes) != {"w", "l"}:
            raise MismatchError(f"{cell}: {instance} lacks w or l")
        model = model.lower()
        if model not in models:
            raise MismatchError(f"{cell}: {instance} uses {model}, which has no model block")
        names = models[model].names_for(sizes["l"], sizes["w"], f"{cell} {instance}")
        devices.append(Device(instance, drain, gate, source, bulk, model, sizes["l"],
                              sizes["w"], tuple(names)))
    return devices, lines


def grouped(devices: list[Device]) -> list[Variable]:
    """Variables of the first device of each group, in netlist order."""
    groups: dict[tuple, list[Device]] = {}
    for device in devices:
        groups.setdefault(device.group_key, []).append(device)
    variables = []
    for members in groups.values():
        first = members[0]
        for name in first.names:
            variables.append(Variable(
                name=first.variable(name), device=first.instance, term=name, model=first.model,
                count=len(members), members=tuple(member.instance for member in members)))
    return variables


def cell_copy(cell: str, lines: list[str], devices: list[Device]) -> str:
    out = [f"* {cell} with one mismatch variable per device and term", lines[0]]
    for line, device in zip(lines[1:-1], devices, strict=True):
        words = line.split()
        words[5] = device.model + SUFFIX
        words += [f"mm_{name}={{{device.variable(name)}}}" for name in device.names]
        out.append(" ".join(words))
    out.append(lines[-1])
    return "\n".join(out) + "\n"


def _write(folder: Path, stem: str, text: str) -> Path:
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    path = Path(folder) / f"{stem}_{digest}.spice"
    if not path.is_file():
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".tmp{os.getpid()}")
        temporary.write_text(text)
        temporary.replace(path)
    return path


def cell_mismatch(subset: Path, netlist: Path, cell: str, device_names,
                  folder: Path) -> CellMismatch:
    """Model copies and the cell copy that carry the cell's mismatch variables."""
    try:
        models, scale = read_models(subset, device_names)
    except ModelError as error:
        raise MismatchError(str(error)) from None
    devices, lines = devices_of(netlist, cell, models, scale)
    used = sorted({device.model for device in devices})
    copies = "".join(f"* {name} with its mismatch terms as parameters\n"
                     + model_copy(models[name]) for name in used)
    section = Path(subset).stem
    return CellMismatch(
        cell=cell, devices=tuple(devices), variables=tuple(grouped(devices)),
        copies=_write(folder, f"{section}_copies", copies),
        netlist=_write(folder, cell, cell_copy(cell, lines, devices)))
