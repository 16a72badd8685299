# --------------------------------------------------------------------------
# netlist.py   cell subcircuits of the kit netlist
# --------------------------------------------------------------------------

from __future__ import annotations

import functools
import hashlib
import os
from dataclasses import dataclass
from pathlib import Path

from ..core.errors import GuardsigError


class NetlistError(GuardsigError):
    pass


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    text: str


@functools.lru_cache(maxsize=8)
def _read(path: str, mtime_ns: int) -> dict[str, Subcircuit]:
    subcircuits = {}
    name = None
    lines: list[str] = []
    ports: list[str] = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, ports, lines = words[1], words[2:], [line]
        elif name is not None:
            lines.append(line)
            if keyword == ".ends":
                subcircuits[name] = Subcircuit(name, tuple(ports), "\n".join(lines) + "\n")
                name = None
    return subcircuits


def subcircuit(netlist: Path, cell: str) -> Subcircuit:
    netlist = Path(netlist)
    try:
        stat = netlist.stat()
    except FileNotFoundError:
        raise NetlistError(f"kit netlist {netlist} does not exist") from None
    found = _read(str(netlist), stat.st_mtime_ns)
    if cell not in found:
        raise NetlistError(f"kit netlist {netlist} has no subcircuit {cell}")
    return found[cell]


def write_cell(netlist: Path, cell: str, folder: Path) -> Path:
    """Copy the cell's subcircuit, unchanged, into a small file the decks include."""
    text = subcircuit(netlist, cell).text
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    path = Path(folder) / f"{cell}.{digest}.spice"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".tmp{os.getpid()}")
        temporary.write_text(f"* {cell} from {netlist}, unchanged\n" + text)
        temporary.replace(path)
    return path
