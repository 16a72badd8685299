# --------------------------------------------------------------------------
# models.py   device model subset of the kit library
# --------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import os
import re
import tempfile
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from ..core.errors import GuardsigError

# Bumped whenever the written subset changes form, so old subsets are not reused.
FORMAT = "guardsig-models-1"

KEPT_STATEMENTS = frozenset({".param", ".option", ".options", ".opt", ".func", ".global", ".temp"})
INCLUDE_STATEMENTS = frozenset({".include", ".inc"})
NAME = re.compile(r"[a-z_][a-z0-9_.]*")
BIN_SUFFIX = re.compile(r"\.\d+$")
RANDOM_CALL = re.compile(r"\b(?:a?gauss|a?unif|limit)\s*\(", re.IGNORECASE)


class ModelError(GuardsigError):
    pass


# --------------------------------------------------------------------------
# Statements
# --------------------------------------------------------------------------

@dataclass
class Statement:
    path: Path
    line: int
    lines: list[str]
    numbers: list[int] = field(default_factory=list)

    @cached_property
    def text(self) -> str:
        """Statement with its continuations joined and inline comments cut."""
        parts = [self.lines[0]] + [line.lstrip()[1:] for line in self.lines[1:]]
        return " ".join(strip_comment(part) for part in parts).strip()

    @cached_property
    def words(self) -> list[str]:
        return self.text.split()

    @cached_property
    def head(self) -> str:
        return self.words[0].lower()

    def where(self) -> str:
        return f"{self.path}:{self.line}"


@dataclass
class Block:
    """A .subckt ... .ends definition, kept or dropped whole."""

    name: str
    statements: list[Statement] = field(default_factory=list)


def strip_comment(text: str) -> str:
    text = text.split(";", 1)[0]
    text = re.split(r"\s\$", text, maxsplit=1)[0]
    return text.split("//", 1)[0]


def read_statements(path: Path) -> tuple[list[Statement], bytes]:
    """Statements of one file, with comment and blank lines dropped."""
    try:
        content = path.read_bytes()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None

    statements = []
    for number, raw in enumerate(content.decode("utf-8", errors="replace").splitlines(), start=1):
        line = raw.rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise ModelError(f"{path}:{number}: continuation line without a statement")
            statements[-1].lines.append(line)
            statements[-1].numbers.append(number)
            continue
        statements.append(Statement(path, number, [line], [number]))
    return [statement for statement in statements if statement.text], content


def unquote(word: str) -> str:
    return word.strip("\"'")


# --------------------------------------------------------------------------
# Library walk
# --------------------------------------------------------------------------

class Library:
    """Top-level items of one .lib section in the order ngspice reads them."""

    def __init__(self, path: Path, section: str):
        self.path = Path(path)
        self.section = section
        self.items: list[Statement | Block] = []
        self.files: list[tuple[Path, bytes]] = []
        self.read_section(self.path, section, ())

    def read_section(self, path: Path, section: str, chain: tuple) -> None:
        if not path.is_file():
            raise ModelError(f"{path}: model file not found (section {section})")
        statements, content = read_statements(path)
        self.files.append((path, content))

        body = None
        for index, statement in enumerate(statements):
            words = statement.words
            if statement.head == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                body = []
                for inner in statements[index + 1:]:
                    if inner.head == ".endl":
                        break
                    body.append(inner)
                else:
                    raise ModelError(f"{statement.where()}: section {section} has no .endl")
                break
        if body is None:
            raise ModelError(f"{path}: no section {section}")
        self.read_body(body, chain + ((path, section),))

    def read_include(self, path: Path, origin: Statement, chain: tuple) -> None:
        if not path.is_file():
            raise ModelError(f"{origin.where()}: included file {path} not found "
                             f"(section {self.section} of {self.path})")
        if any(path == seen for seen, _ in chain):
            raise ModelError(f"{origin.where()}: {path} includes itself")
        statements, content = read_statements(path)
        self.files.append((path, content))
        self.read_body(statements, chain + ((path, None),))

    def read_body(self, statements: list[Statement], chain: tuple) -> None:
        block = None
        depth = 0
        for statement in statements:
            head = statement.head
            words = statement.words

            # subcircuit blocks
            if head == ".subckt":
                if len(words) < 2:
                    raise ModelError(f"{statement.where()}: .subckt without a name")
                if depth == 0:
                    block = Block(words[1].lower())
                depth += 1
                block.statements.append(statement)
                continue
            if head == ".ends":
                if depth == 0:
                    raise ModelError(f"{statement.where()}: .ends outside a subcircuit")
                block.statements.append(statement)
                depth -= 1
                if depth == 0:
                    self.items.append(block)
                    block = None
                continue
            if depth:
                if head in INCLUDE_STATEMENTS or head in (".lib", ".endl"):
                    raise ModelError(f"{statement.where()}: {head} inside subcircuit {block.name}")
                block.statements.append(statement)
                continue

            # nested files
            if head in INCLUDE_STATEMENTS:
                if len(words) != 2:
                    raise ModelError(f"{statement.where()}: cannot read include line")
                target = (statement.path.parent / unquote(words[1])).resolve()
                self.read_include(target, statement, chain)
                continue
            if head == ".lib":
                if len(words) != 3:
                    raise ModelError(f"{statement.where()}: .lib definition where a call was expected")
                target = (statement.path.parent / unquote(words[1])).resolve()
                if any(target == seen and words[2].lower() == name for seen, name in chain):
                    raise ModelError(f"{statement.where()}: section {words[2]} calls itself")
                self.read_section(target, words[2], chain)
                continue

            # top-level statements
            if head == ".model" or head in KEPT_STATEMENTS:
                self.items.append(statement)
                continue
            raise ModelError(f"{statement.where()}: unexpected {words[0]} outside a subcircuit")

        if depth:
            raise ModelError(f"{statements[-1].path}: subcircuit {block.name} has no .ends")

    # ----------------------------------------------------------------------
    # Selection
    # ----------------------------------------------------------------------

    def needed(self, devices: set[str]) -> list[Statement | Block]:
        """Items to keep, the needed definitions closed over the names they use."""
        subckts: dict[str, list[Block]] = {}
        models: dict[str, list[Statement]] = {}
        for item in self.items:
            if isinstance(item, Block):
                subckts.setdefault(item.name, []).append(item)
            elif item.head == ".model":
                if len(item.words) < 2:
                    raise ModelError(f"{item.where()}: .model without a name")
                name = item.words[1].lower()
                models.setdefault(name, []).append(item)
                models.setdefault(BIN_SUFFIX.sub("", name), []).append(item)

        wanted = {device.lower() for device in devices}
        missing = sorted(name for name in wanted if name not in subckts and name not in models)
        if missing:
            raise ModelError(f"{self.path}: section {self.section} defines no "
                             + ", ".join(missing))

        kept: set[int] = set()
        pending = sorted(wanted)
        seen = set(pending)
        while pending:
            name = pending.pop()
            for definition in subckts.get(name, []) + models.get(name, []):
                if id(definition) in kept:
                    continue
                kept.add(id(definition))
                statements = definition.statements if isinstance(definition, Block) else [definition]
                for statement in statements:
                    for word in NAME.findall(statement.text.lower()):
                        for used in (word, BIN_SUFFIX.sub("", word)):
                            if used not in seen and (used in subckts or used in models):
                                seen.add(used)
                                pending.append(used)

        # ngspice 45 draws the mismatch numbers as the cell's instances are
        # expanded, in instance order. An unused top-level .param or .model
        # with a random call drew nothing, and a used .param drew again at each
        # use. Every top-level statement is kept anyway, and a .model with a
        # random call too, so that the draws do not rest on that behaviour.
        return [item for item in self.items
                if id(item) in kept
                or isinstance(item, Statement)
                and (item.head != ".model" or RANDOM_CALL.search(item.text))]


# --------------------------------------------------------------------------
# Public calls
# --------------------------------------------------------------------------

def devices_of(netlist_path: Path, cells) -> set[str]:
    """Device names that the named cells instantiate, through nested subcircuits."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise ModelError(f"{netlist_path}: cell netlist not found")
    statements, _ = read_statements(netlist_path)

    bodies: dict[str, list[Statement]] = {}
    current = None
    for statement in statements:
        if statement.head == ".subckt":
            if len(statement.words) < 2:
                raise ModelError(f"{statement.where()}: .subckt without a name")
            current = statement.words[1].lower()
            bodies[current] = []
        elif statement.head == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(statement)

    devices: set[str] = set()
    visited: set[str] = set()

    def visit(cell: str) -> None:
        if cell in visited:
            return
        visited.add(cell)
        for statement in bodies[cell]:
            if statement.head.startswith("."):
                continue
            words = re.sub(r"\s*=\s*", "=", statement.text).split()
            positional = [word for word in words if "=" not in word]
            letter = words[0][0].lower()
            if letter == "x" and len(positional) >= 3:
                name = positional[-1].lower()
            elif letter == "m" and len(positional) >= 6:
                name = positional[5].lower()
            elif letter == "d" and len(positional) >= 4:
                name = positional[3].lower()
            else:
                raise ModelError(f"{statement.where()}: cannot read instance in {cell}")
            if letter == "x" and name in bodies:
                visit(name)
            else:
                devices.add(name)

    for cell in cells:
        if cell.lower() not in bodies:
            raise ModelError(f"{netlist_path}: no subcircuit {cell}")
        visit(cell.lower())
    return devices


def write_subset(models_lib: Path, section: str, devices, out_dir: Path) -> Path:
    """Flat file with the section's parameters, options and the needed definitions."""
    models_lib = Path(models_lib).resolve()
    library = Library(models_lib, section)
    devices = sorted({device.lower() for device in devices})
    items = library.needed(set(devices))

    digest = hashlib.sha256()
    for part in (FORMAT, str(models_lib), section.lower(), " ".join(devices)):
        digest.update(part.encode() + b"\0")
    for path, content in library.files:
        digest.update(str(path).encode() + b"\0")
        digest.update(hashlib.sha256(content).digest())
    hexdigest = digest.hexdigest()

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"models_{section.lower()}_{hexdigest[:16]}.spice"
    if target.is_file():
        return target

    lines = [
        f"* generated by guardsig from {models_lib} section {section}",
        f"* devices {' '.join(devices)}",
        f"* inputs {hexdigest}",
    ]
    origin = None
    for item in items:
        statements = item.statements if isinstance(item, Block) else [item]
        if statements[0].path != origin:
            origin = statements[0].path
            lines.append(f"* from {origin}")
        for statement in statements:
            lines.extend(statement.lines)
    text = "\n".join(lines) + "\n"

    # Several workers may ask for the same subset, so each writes its own
    # temporary file and renames it into place.
    handle, temporary = tempfile.mkstemp(dir=out_dir, prefix=f".{target.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return target


def cell_subsets(models_lib: Path, section: str, devices: dict[str, set[str]],
                 out_dir: Path) -> dict[str, Path]:
    """One subset per cell, given each cell's devices; cells with the same
    devices share one file, and the section is read once a device set."""
    written = {}
    for group in {frozenset(names) for names in devices.values()}:
        written[group] = write_subset(models_lib, section, group, out_dir)
    return {cell: written[frozenset(names)] for cell, names in devices.items()}
