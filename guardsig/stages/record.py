# --------------------------------------------------------------------------
# record.py   indices of record and the hash of their inputs
# --------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..core.errors import GuardsigError
from ..core.grid import PointError
from ..core.names import TABLES
from ..spice.runner import Deck, canonical_text

# Part of every hash, so that a change of the refinement method or of the
# window sizing makes every entry stale even where the starting decks are
# unchanged.
METHOD = "guardsig-grid-3 margin-ranked, final pass at 80 % of the bound, window to 4 transitions"

ENTRY_KEYS = ("corner", "cell", "arc", "hash", "index_1", "index_2", "max_capacitance", "worst")
WORST_KEYS = ("table", "slew", "load", "measured", "interpolated", "error_ps", "allowed_ps",
              "margin")

CONSTRAINT_KEYS = ("corner", "cell", "group", "table", "hash", "index_1", "index_2", "seeds",
                   "worst")
CONSTRAINT_WORST_KEYS = ("related", "constrained", "measured", "interpolated", "error_ps",
                         "allowed_ps", "margin")
CONSTRAINT_GROUPS = {"setup_falling": ("rise_constraint", "fall_constraint"),
                     "hold_falling": ("rise_constraint", "fall_constraint"),
                     "min_pulse_width": ("rise_constraint",)}


class RecordError(GuardsigError):
    pass


# --------------------------------------------------------------------------
# Canonical hash
# --------------------------------------------------------------------------

def inputs_hash(decks: list[Deck], settings: dict) -> str:
    if not decks:
        raise RecordError("no starting decks to hash")
    digest = hashlib.sha256()
    digest.update(METHOD.encode() + b"\0")
    digest.update(json.dumps(settings, sort_keys=True).encode() + b"\0")
    for deck in decks:
        digest.update(canonical_text(deck).encode() + b"\0")
        digest.update(deck.init.encode() + b"\0")
    return digest.hexdigest()


# --------------------------------------------------------------------------
# Entries
# --------------------------------------------------------------------------

@dataclass
class Entry:
    corner: str
    cell: str
    arc: str
    hash: str
    index_1: list[float]
    index_2: list[float]
    max_capacitance: float
    worst: PointError

    @property
    def key(self) -> tuple[str, str, str]:
        return self.corner, self.cell, self.arc


@dataclass
class ConstraintEntry:
    """A latch constraint table's index and the values found on it when it was
    refined, in ns, which place the brackets of later searches. A pulse table
    holds two rows of seeds, D rising and D falling, and no index_2."""

    corner: str
    cell: str
    group: str
    table: str
    hash: str
    index_1: list[float]
    index_2: list[float]
    seeds: list[list[float]]
    worst: PointError

    @property
    def key(self) -> tuple[str, str, str, str]:
        return self.corner, self.cell, self.group, self.table

    def seed_list(self) -> list[float]:
        return [value for row in self.seeds for value in row]


def seed_rows(pulse: bool, rows: int, columns: int, values: list[float]) -> list[list[float]]:
    """Seeds in the order of their entries as the rows of the record."""
    width = rows if pulse else columns
    count = 2 if pulse else rows
    if len(values) != width * count:
        raise RecordError(f"{len(values)} seeds for a table of {count} by {width}")
    return [list(values[k * width:(k + 1) * width]) for k in range(count)]


@dataclass
class Record:
    path: Path
    ngspice: str
    entries: dict[tuple[str, str, str], Entry]
    constraints: dict[tuple[str, str, str, str], ConstraintEntry] = None

    def lookup(self, corner: str, cell: str, arc: str) -> Entry | None:
        return self.entries.get((corner, cell, arc))

    def constraint(self, corner: str, cell: str, group: str,
                   table: str) -> ConstraintEntry | None:
        return (self.constraints or {}).get((corner, cell, group, table))


def stale_reason(indices: Record | None, entry, digest: str, version: str) -> str | None:
    """Why a delay or constraint entry of the record cannot be used, or None."""
    if indices is None:
        return "no indices of record given"
    if entry is None:
        return f"no entry in {indices.path}"
    if indices.ngspice != version:
        return f"recorded with {indices.ngspice}, running {version}"
    if entry.hash != digest:
        return "the hash of its starting decks differs"
    return None


def _where(path: Path, position: int, table: dict) -> str:
    names = [str(table.get(name, "?")) for name in ("corner", "cell", "arc")]
    return f"{path}: entry {position + 1} ({'/'.join(names)})"


def _float(value, where: str, name: str, positive: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{where}: {name} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise RecordError(f"{where}: {name} is {value!r}")
    return value


def _axis(value, where: str, name: str) -> list[float]:
    if not isinstance(value, list) or len(value) < 2:
        raise RecordError(f"{where}: {name} must be a list of at least two numbers")
    axis = [_float(item, where, f"{name}[{k}]", positive=True) for k, item in enumerate(value)]
    for k in range(1, len(axis)):
        if axis[k] <= axis[k - 1]:
            raise RecordError(f"{where}: {name} does not increase at point {k}")
    return axis


def _worst_error(where: str, numbers: dict) -> tuple[float, float]:
    """Error and allowed error of a worst midpoint in ns, each recorded figure
    checked against the others."""
    absolute = abs(numbers["measured"] - numbers["interpolated"])
    allowed = numbers["allowed_ps"] / 1000
    if allowed <= 0:
        raise RecordError(f"{where}: worst.allowed_ps {numbers['allowed_ps']} is not positive")
    if not math.isclose(absolute * 1000, numbers["error_ps"], rel_tol=1e-6, abs_tol=1e-9):
        raise RecordError(f"{where}: worst.error_ps {numbers['error_ps']} does not match "
                          f"measured less interpolated ({absolute * 1000} ps)")
    if not math.isclose(absolute / allowed, numbers["margin"], rel_tol=1e-6, abs_tol=1e-9):
        raise RecordError(f"{where}: worst.margin {numbers['margin']} does not match "
                          f"error_ps over allowed_ps ({absolute / allowed})")
    return absolute, allowed


def _entry(path: Path, position: int, table) -> Entry:
    if not isinstance(table, dict):
        raise RecordError(f"{path}: entry {position + 1} is not a table")
    where = _where(path, position, table)
    missing = [name for name in ENTRY_KEYS if name not in table]
    unknown = [name for name in table if name not in ENTRY_KEYS]
    if missing:
        raise RecordError(f"{where}: missing {', '.join(missing)}")
    if unknown:
        raise RecordError(f"{where}: unknown key {', '.join(unknown)}")
    for name in ("corner", "cell", "arc", "hash"):
        if not isinstance(table[name], str) or not table[name]:
            raise RecordError(f"{where}: {name} must be a non-empty string")
    if not re.fullmatch(r"[0-9a-f]{64}", table["hash"]):
        raise RecordError(f"{where}: hash is not a SHA-256 digest")

    worst = table["worst"]
    if not isinstance(worst, dict):
        raise RecordError(f"{where}: worst is not a table")
    missing = [name for name in WORST_KEYS if name not in worst]
    if missing:
        raise RecordError(f"{where}: worst midpoint result lacks {', '.join(missing)}")
    unknown = [name for name in worst if name not in WORST_KEYS]
    if unknown:
        raise RecordError(f"{where}: worst midpoint result has unknown key {', '.join(unknown)}")
    numbers = {name: _float(worst[name], where, f"worst.{name}")
               for name in WORST_KEYS if name != "table"}
    if worst["table"] not in TABLES:
        raise RecordError(f"{where}: worst.table {worst['table']!r} is not a timing table")
    absolute, allowed = _worst_error(where, numbers)
    relative = absolute / abs(numbers["measured"]) if numbers["measured"] else math.inf
    error = PointError(table=worst["table"], slew=numbers["slew"], load=numbers["load"],
                       measured=numbers["measured"], interpolated=numbers["interpolated"],
                       absolute=absolute, relative=relative, allowed=allowed)
    return Entry(corner=table["corner"], cell=table["cell"], arc=table["arc"],
                 hash=table["hash"], index_1=_axis(table["index_1"], where, "index_1"),
                 index_2=_axis(table["index_2"], where, "index_2"),
                 max_capacitance=_float(table["max_capacitance"], where, "max_capacitance",
                                        positive=True),
                 worst=error)


def _constraint(path: Path, position: int, table) -> ConstraintEntry:
    if not isinstance(table, dict):
        raise RecordError(f"{path}: constraint {position + 1} is not a table")
    names = [str(table.get(name, "?")) for name in ("corner", "cell", "group", "table")]
    where = f"{path}: constraint {position + 1} ({'/'.join(names)})"
    missing = [name for name in CONSTRAINT_KEYS if name not in table]
    unknown = [name for name in table if name not in CONSTRAINT_KEYS]
    if missing:
        raise RecordError(f"{where}: missing {', '.join(missing)}")
    if unknown:
        raise RecordError(f"{where}: unknown key {', '.join(unknown)}")
    for name in ("corner", "cell", "group", "table", "hash"):
        if not isinstance(table[name], str) or not table[name]:
            raise RecordError(f"{where}: {name} must be a non-empty string")
    if table["table"] not in CONSTRAINT_GROUPS.get(table["group"], ()):
        raise RecordError(f"{where}: {table['group']} {table['table']} is not a constraint "
                          f"table that is written")
    if not re.fullmatch(r"[0-9a-f]{64}", table["hash"]):
        raise RecordError(f"{where}: hash is not a SHA-256 digest")

    pulse = table["group"] == "min_pulse_width"
    index_1 = _axis(table["index_1"], where, "index_1")
    if pulse:
        if table["index_2"] != []:
            raise RecordError(f"{where}: a pulse table has no index_2, so index_2 = []")
        index_2, shape = [], (2, len(index_1))
    else:
        index_2 = _axis(table["index_2"], where, "index_2")
        shape = (len(index_1), len(index_2))
    seeds = table["seeds"]
    if not isinstance(seeds, list) or len(seeds) != shape[0] \
            or any(not isinstance(row, list) or len(row) != shape[1] for row in seeds):
        raise RecordError(f"{where}: seeds must be {shape[0]} rows of {shape[1]} numbers")
    seeds = [[_float(value, where, f"seeds[{i}][{j}]") for j, value in enumerate(row)]
             for i, row in enumerate(seeds)]

    worst = table["worst"]
    if not isinstance(worst, dict):
        raise RecordError(f"{where}: worst is not a table")
    expected = [name for name in CONSTRAINT_WORST_KEYS if not (pulse and name == "constrained")]
    missing = [name for name in expected if name not in worst]
    unknown = [name for name in worst if name not in expected]
    if missing or unknown:
        raise RecordError(f"{where}: worst midpoint result "
                          + (f"lacks {', '.join(missing)}" if missing
                             else f"has unknown key {', '.join(unknown)}"))
    numbers = {name: _float(worst[name], where, f"worst.{name}") for name in expected}
    absolute, allowed = _worst_error(where, numbers)
    relative = absolute / abs(numbers["measured"]) if numbers["measured"] else math.inf
    error = PointError(table=f"{table['group']}.{table['table']}", slew=numbers["related"],
                       load=numbers.get("constrained", 0.0), measured=numbers["measured"],
                       interpolated=numbers["interpolated"], absolute=absolute,
                       relative=relative, allowed=allowed)
    return ConstraintEntry(corner=table["corner"], cell=table["cell"], group=table["group"],
                           table=table["table"], hash=table["hash"], index_1=index_1,
                           index_2=index_2, seeds=seeds, worst=error)


def read(path: Path) -> Record:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"indices of record {path} do not exist; run guardsig grid") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"indices of record {path} cannot be read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"indices of record {path} are garbled: {error}") from None
    if not isinstance(data.get("ngspice"), str):
        raise RecordError(f"{path}: no ngspice version line")
    unknown = [name for name in data
               if name not in ("ngspice", "entries", "entry", "constraints", "constraint")]
    if unknown:
        raise RecordError(f"{path}: unknown key {', '.join(unknown)}")
    count = data.get("entries")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise RecordError(f"{path}: no entry count (entries = N) in its header")
    tables = data.get("entry", [])
    if not isinstance(tables, list) or not tables:
        raise RecordError(f"{path}: no [[entry]] tables")
    # a file cut between two entries still parses, so the count finds the cut
    if len(tables) != count:
        raise RecordError(f"{path} holds {len(tables)} entries where its header names "
                          f"{count}; the file is cut or was edited, so write it again with "
                          f"guardsig grid")
    entries = {}
    for position, table in enumerate(tables):
        entry = _entry(path, position, table)
        if entry.key in entries:
            raise RecordError(f"{_where(path, position, table)}: recorded twice")
        entries[entry.key] = entry

    count = data.get("constraints", 0)
    tables = data.get("constraint", [])
    if isinstance(count, bool) or not isinstance(count, int) or count < 0 \
            or not isinstance(tables, list) or len(tables) != count:
        raise RecordError(f"{path} holds {len(tables) if isinstance(tables, list) else '?'} "
                          f"constraint tables where its header names {count!r}; write it "
                          f"again with guardsig grid")
    constraints = {}
    for position, table in enumerate(tables):
        entry = _constraint(path, position, table)
        if entry.key in constraints:
            raise RecordError(f"{path}: constraint {position + 1} ({'/'.join(entry.key)}) "
                              f"recorded twice")
        constraints[entry.key] = entry
    return Record(path=path, ngspice=data["ngspice"], entries=entries, constraints=constraints)


# --------------------------------------------------------------------------
# Writer
# --------------------------------------------------------------------------

def _quote(text: str) -> str:
    return json.dumps(text)


def _list(values: list[float]) -> str:
    return "[" + ", ".join(repr(float(value)) for value in values) + "]"


def write(path: Path, ngspice: str, entries: list[Entry], command: str,
          constraints: list[ConstraintEntry] = ()) -> None:
    lines = [f"# generated by `{command}`; rerun it rather than edit this file",
             f"ngspice = {_quote(ngspice)}",
             f"entries = {len(entries)}",
             f"constraints = {len(constraints)}"]
    for entry in sorted(entries, key=lambda item: item.key):
        worst = entry.worst
        lines += [
            "",
            "[[entry]]",
            f"corner          = {_quote(entry.corner)}",
            f"cell            = {_quote(entry.cell)}",
            f"arc             = {_quote(entry.arc)}",
            f"hash            = {_quote(entry.hash)}",
            f"index_1         = {_list(entry.index_1)}",
            f"index_2         = {_list(entry.index_2)}",
            f"max_capacitance = {float(entry.max_capacitance)!r}",
            "",
            "[entry.worst]",
            f"table        = {_quote(worst.table)}",
            f"slew         = {float(worst.slew)!r}",
            f"load         = {float(worst.load)!r}",
            f"measured     = {float(worst.measured)!r}",
            f"interpolated = {float(worst.interpolated)!r}",
            f"error_ps     = {float(worst.absolute * 1000)!r}",
            f"allowed_ps   = {float(worst.allowed * 1000)!r}",
            f"margin       = {float(worst.margin)!r}",
        ]
    for entry in sorted(constraints, key=lambda item: item.key):
        worst = entry.worst
        point = [f"related      = {float(worst.slew)!r}"]
        if entry.index_2:
            point.append(f"constrained  = {float(worst.load)!r}")
        lines += [
            "",
            "[[constraint]]",
            f"corner  = {_quote(entry.corner)}",
            f"cell    = {_quote(entry.cell)}",
            f"group   = {_quote(entry.group)}",
            f"table   = {_quote(entry.table)}",
            f"hash    = {_quote(entry.hash)}",
            f"index_1 = {_list(entry.index_1)}",
            f"index_2 = {_list(entry.index_2)}",
            "seeds   = [",
            *[f"    {_list(row)}," for row in entry.seeds],
            "]",
            "",
            "[constraint.worst]",
            *point,
            f"measured     = {float(worst.measured)!r}",
            f"interpolated = {float(worst.interpolated)!r}",
            f"error_ps     = {float(worst.absolute * 1000)!r}",
            f"allowed_ps   = {float(worst.allowed * 1000)!r}",
            f"margin       = {float(worst.margin)!r}",
        ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)
