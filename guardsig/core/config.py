# --------------------------------------------------------------------------
# config.py   bench configuration reader
# --------------------------------------------------------------------------

from __future__ import annotations

import copy
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from .configbase import differences  # noqa: F401, read as config.differences
from .configbase import named_by_holder, resolve
from .errors import ConfigError
from .names import TABLES


# --------------------------------------------------------------------------
# Data
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    """A PVT point; the name is a label and is never parsed."""

    name: str
    process: str
    nominal: str
    mismatch: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Kit:
    liberty: Path
    shipped: str
    netlist: Path
    models: Path
    lef: Path


@dataclass(frozen=True)
class Simulator:
    """Options of every deck and the mode that ngspice reads before the deck."""

    options: dict
    behavior: str
    model_check: bool

    @property
    def init(self) -> str:
        """Text of the initialisation file written beside every deck."""
        lines = [] if self.behavior == NO_BEHAVIOR else [f"set ngbehavior={self.behavior}"]
        if not self.model_check:
            lines.append("set ng_nomodcheck")
        lines.append("set num_threads=1")
        return "\n".join(lines) + "\n"

    @property
    def mode(self) -> str:
        """The initialisation lines as one comment for the head of a deck."""
        return "* simulator mode in the .spiceinit beside this deck: " \
            + "; ".join(self.init.splitlines())


@dataclass(frozen=True)
class Grid:
    slew_ns: tuple[float, ...]
    load_min_pf: float
    load_search_pf: tuple[float, ...]
    start_loads: int
    max_points: int
    split_pct: float
    split_ps: float
    final_pct: float
    final_ps: float
    step_fraction: float


@dataclass(frozen=True)
class Windows:
    """How far a window sized from an estimate runs past it, and the coarse pass."""

    margin: float
    coarse_every: int


@dataclass(frozen=True)
class SigmaCheck:
    """One entry simulated again with a fresh seed to check the library's sigma."""

    corner: str
    cell: str
    arc: str
    table: str
    samples: int
    seed: int


@dataclass(frozen=True)
class MonteCarlo:
    samples: int
    seed: int
    check: SigmaCheck
    cells: tuple[str, ...] = ()


@dataclass(frozen=True)
class CrossCheckSettings:
    samples: int
    seed: int


@dataclass(frozen=True)
class LeftOut:
    """An arc that signoff's own runs found beyond the bound, kept out of the library."""

    corner: str
    cell: str
    arc: str
    table: str
    error_ps: float
    run: str


@dataclass(frozen=True)
class Config:
    path: Path
    kit: Kit
    simulator: Simulator
    cells: tuple[str, ...]
    corners: tuple[Corner, ...]
    grid: Grid
    jobs: int
    montecarlo: MonteCarlo
    windows: Windows
    crosscheck: CrossCheckSettings
    sensitivity_step: float
    left_out: tuple[LeftOut, ...] = ()
    raw: dict = field(repr=False, compare=False, default_factory=dict)
    base: Path | None = None
    base_raw: dict | None = field(repr=False, compare=False, default=None)

    @property
    def options(self) -> dict:
        return self.simulator.options

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"{self.path}: no corner named {name}")


# --------------------------------------------------------------------------
# Schema
# --------------------------------------------------------------------------

# Each key maps to its type; a dict is a table, a list of one dict an array of tables.
SCHEMA = {
    "kit": {"liberty": str, "shipped": str, "netlist": str, "models": str, "lef": str},
    "simulator": {"options": dict, "behavior": str, "model_check": bool},
    "cells": {"names": list},
    "corner": [{"name": str, "process": str, "nominal": str, "mismatch": str,
                "vdd": float, "temp": float}],
    "grid": {"slew_ns": list, "load_min_pf": float, "load_search_pf": list,
             "start_loads": int, "max_points": int, "split_pct": float, "split_ps": float,
             "final_pct": float, "final_ps": float, "step_fraction": float},
    "windows": {"margin": float, "coarse_every": int},
    "jobs": int,
    "montecarlo": {"samples": int, "seed": int, "cells": list,
                   "check": {"corner": str, "cell": str, "arc": str, "table": str,
                             "samples": int, "seed": int}},
    "crosscheck": {"samples": int, "seed": int},
    "sensitivity": {"step_fraction": float},
    "left_out": [{"corner": str, "cell": str, "arc": str, "table": str, "error_ps": float,
                  "run": str}],
}
OPTIONAL = frozenset({"left_out", "montecarlo.cells"})
MARGIN_MAX = 1.0
SAMPLES = (50, 200)

OPTION_TYPES = (int, float, str)

# ngspice's compatibility flags as the kit and the bench use them; none writes
# no ngbehavior line and leaves ngspice in its own mode
NO_BEHAVIOR = "none"
BEHAVIORS   = (NO_BEHAVIOR, "hs", "hsa", "ps", "psa", "lt", "lta", "ltps", "ltpsa", "ki", "kia",
               "spe", "s3")


def _type_ok(value, kind) -> bool:
    if kind is float:
        return isinstance(value, (int, float)) and not isinstance(value, bool) \
            and math.isfinite(value)
    if kind is int:
        return isinstance(value, int) and not isinstance(value, bool)
    return isinstance(value, kind)


def _item(name: str, position: int, item: dict) -> dict:
    """Where a table of an array stands in messages: a corner by its name where it has one."""
    if name == "corner" and isinstance(item.get("name"), str):
        return {"lead": f'corner "{item["name"]}": ', "prefix": ""}
    return {"lead": "", "prefix": f"{name}[{position}]."}


def _unknown_keys(path: Path, data: dict, schema: dict, prefix: str = "", lead: str = "") -> None:
    for key, value in data.items():
        if key not in schema:
            raise ConfigError(f"{path}: {lead}unknown key {prefix}{key}")
        kind = schema[key]
        if isinstance(kind, dict) and isinstance(value, dict):
            _unknown_keys(path, value, kind, f"{prefix}{key}.", lead)
        elif isinstance(kind, list) and isinstance(value, list):
            for position, item in enumerate(value):
                if isinstance(item, dict):
                    _unknown_keys(path, item, kind[0], **_item(prefix + key, position, item))


def _check(path: Path, data: dict, schema: dict, prefix: str = "", lead: str = "",
           partial: bool = False) -> None:
    """Types of every key; partial leaves out the missing keys, as a file with a base may."""
    for key, kind in schema.items():
        name = f"{prefix}{key}"
        if key not in data:
            if name in OPTIONAL or partial:
                continue
            raise ConfigError(f"{path}: {lead}missing key {name}")
        value = data[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise ConfigError(f"{path}: {lead}key {name} must be a table")
            _check(path, value, kind, name + ".", lead, partial)
        elif isinstance(kind, list):
            if not isinstance(value, list) or not value:
                raise ConfigError(f"{path}: key {name} must be a non-empty array of tables")
            for position, item in enumerate(value):
                if not isinstance(item, dict):
                    raise ConfigError(f"{path}: key {name}[{position}] must be a table")
                _check(path, item, kind[0], **_item(name, position, item), partial=partial)
        elif not _type_ok(value, kind):
            raise ConfigError(f"{path}: {lead}key {name} must be of type {kind.__name__}, "
                              f"not {type(value).__name__} {value!r}")


def _numbers(path: Path, name: str, values: list) -> tuple[float, ...]:
    if not values or not all(_type_ok(value, float) for value in values):
        raise ConfigError(f"{path}: key {name} must be a non-empty array of numbers")
    if any(value <= 0 for value in values) or list(values) != sorted(set(values)):
        raise ConfigError(f"{path}: key {name} must be positive and strictly increasing")
    return tuple(float(value) for value in values)


def expand(text: str) -> str:
    """Expand $PDK_ROOT and other environment variables; an unset one is an error."""
    expanded = os.path.expandvars(text)
    if "$" in expanded:
        raise ConfigError(f"unset environment variable in {text}")
    return expanded


def sample_count(value: int, name: str) -> int:
    low, high = SAMPLES
    if not low <= value <= high:
        raise ConfigError(f"{name} must lie between {low} and {high}, got {value}")
    return value


def _montecarlo(path: Path, data: dict, corners: list[str], cells) -> MonteCarlo:
    samples = sample_count(data["samples"], f"{path}: key montecarlo.samples")
    check_samples = sample_count(data["check"]["samples"], f"{path}: key montecarlo.check.samples")
    check = data["check"]
    # ngspice takes seeds from 1 to 2**31 - 1 and draws unseeded, with a
    # warning only, outside that range.
    for name, first, count in (("montecarlo.seed", data["seed"], samples),
                               ("montecarlo.check.seed", check["seed"], check_samples)):
        if first < 1 or first + count - 1 > 2**31 - 1:
            raise ConfigError(f"{path}: key {name} must lie between 1 and "
                              f"{2**31 - count} for {count} samples")
    first, last = data["seed"], data["seed"] + samples - 1
    if first <= check["seed"] + check_samples - 1 and check["seed"] <= last:
        raise ConfigError(f"{path}: key montecarlo.check.seed overlaps the library's seeds "
                          f"{first} to {last}; the check needs fresh ones")
    if check["corner"] not in corners:
        raise ConfigError(f"{path}: key montecarlo.check.corner names no corner "
                          f"({check['corner']})")
    sampled = _cell_list(path, "montecarlo.cells", data["cells"], cells) \
        if "cells" in data else tuple(cells)
    if check["cell"] not in sampled:
        where = "montecarlo.cells" if "cells" in data else "cells.names"
        raise ConfigError(f"{path}: key montecarlo.check.cell is not in {where} "
                          f"({check['cell']})")
    if check["table"] not in TABLES:
        raise ConfigError(f"{path}: key montecarlo.check.table must be one of {TABLES}")
    if "->" not in check["arc"]:
        raise ConfigError(f"{path}: key montecarlo.check.arc must read RELATED->OUTPUT")
    return MonteCarlo(samples=samples, seed=data["seed"],
                      check=SigmaCheck(corner=check["corner"], cell=check["cell"],
                                       arc=check["arc"], table=check["table"],
                                       samples=check_samples, seed=check["seed"]),
                      cells=sampled)


def _crosscheck(path: Path, data: dict, montecarlo: MonteCarlo) -> CrossCheckSettings:
    """Seeds apart from a library's of up to 200 samples and the check's."""
    samples = sample_count(data["samples"], f"{path}: key crosscheck.samples")
    first, last = data["seed"], data["seed"] + samples - 1
    if first < 1 or last > 2**31 - 1:
        raise ConfigError(f"{path}: key crosscheck.seed must lie between 1 and "
                          f"{2**31 - samples} for {samples} samples")
    check = montecarlo.check
    for name, start, count in (("montecarlo.seed", montecarlo.seed, SAMPLES[1]),
                               ("montecarlo.check.seed", check.seed, check.samples)):
        if first <= start + count - 1 and start <= last:
            raise ConfigError(f"{path}: key crosscheck.seed overlaps the seeds {start} to "
                              f"{start + count - 1} of {name}; it needs fresh ones")
    return CrossCheckSettings(samples=samples, seed=first)


def _cell_list(path: Path, name: str, values: list, known=None) -> tuple[str, ...]:
    """A non-empty list of distinct cell names, each among known where given."""
    if not values:
        raise ConfigError(f"{path}: key {name}: the cells list is empty")
    for position, cell in enumerate(values):
        if not isinstance(cell, str):
            raise ConfigError(f"{path}: key {name}[{position}] must be a cell name string, "
                              f"not {type(cell).__name__} {cell!r}")
        if cell in values[:position]:
            raise ConfigError(f"{path}: key {name} lists {cell} twice")
        if known is not None and cell not in known:
            raise ConfigError(f"{path}: key {name} names {cell}, which is not in cells.names")
    return tuple(values)


def _windows(path: Path, data: dict) -> Windows:
    windows = Windows(margin=float(data["margin"]), coarse_every=data["coarse_every"])
    if not 0 <= windows.margin <= MARGIN_MAX:
        raise ConfigError(f"{path}: key windows.margin must lie between 0 and {MARGIN_MAX:g}, "
                          f"got {windows.margin:g}")
    if windows.coarse_every < 1:
        raise ConfigError(f"{path}: key windows.coarse_every must be 1 (every point) or more, "
                          f"got {windows.coarse_every}")
    return windows


# --------------------------------------------------------------------------
# Loader
# --------------------------------------------------------------------------

def _own_keys(path: Path, data: dict) -> None:
    _unknown_keys(path, data, SCHEMA)
    _check(path, data, SCHEMA, partial=True)


def load(path: str | Path) -> Config:
    path = Path(path)
    data, base, base_raw = resolve(path, _own_keys)
    _check(path, data, SCHEMA)
    try:
        return _settings(path, data, base, base_raw)
    except ConfigError as error:
        raise named_by_holder(error, path) from None


def _settings(path: Path, data: dict, base: Path | None, base_raw: dict | None) -> Config:
    paths = {}
    for key in ("liberty", "shipped", "netlist", "models", "lef"):
        try:
            paths[key] = expand(data["kit"][key])
        except ConfigError as error:
            raise ConfigError(f"{path}: key kit.{key}: {error}") from None
    kit = Kit(liberty=Path(paths["liberty"]), shipped=paths["shipped"],
              netlist=Path(paths["netlist"]), models=Path(paths["models"]),
              lef=Path(paths["lef"]))

    options = data["simulator"]["options"]
    for key, value in options.items():
        if not isinstance(value, OPTION_TYPES) or isinstance(value, bool):
            raise ConfigError(f"{path}: key simulator.options.{key} must be a number or a string")
    behavior = data["simulator"]["behavior"]
    if behavior not in BEHAVIORS:
        raise ConfigError(f"{path}: key simulator.behavior must be one of {', '.join(BEHAVIORS)}, "
                          f"not {behavior!r}")
    simulator = Simulator(options=dict(options), behavior=behavior,
                          model_check=data["simulator"]["model_check"])

    cells = _cell_list(path, "cells.names", data["cells"]["names"])

    corners = []
    for item in data["corner"]:
        corner = Corner(name=item["name"], process=item["process"], nominal=item["nominal"],
                        mismatch=item["mismatch"], vdd=float(item["vdd"]),
                        temp=float(item["temp"]))
        if corner.vdd <= 0:
            raise ConfigError(f'{path}: corner "{corner.name}": vdd must be positive, '
                              f"got {corner.vdd:g}")
        if corner.name in [other.name for other in corners]:
            raise ConfigError(f'{path}: corner "{corner.name}" is given twice')
        corners.append(corner)
    names = [corner.name for corner in corners]

    grid_data = data["grid"]
    grid = Grid(slew_ns=_numbers(path, "grid.slew_ns", grid_data["slew_ns"]),
                load_min_pf=float(grid_data["load_min_pf"]),
                load_search_pf=_numbers(path, "grid.load_search_pf", grid_data["load_search_pf"]),
                start_loads=grid_data["start_loads"], max_points=grid_data["max_points"],
                split_pct=float(grid_data["split_pct"]), split_ps=float(grid_data["split_ps"]),
                final_pct=float(grid_data["final_pct"]), final_ps=float(grid_data["final_ps"]),
                step_fraction=float(grid_data["step_fraction"]))
    if grid.start_loads < 2 or grid.max_points < max(grid.start_loads, len(grid.slew_ns)):
        raise ConfigError(f"{path}: key grid.max_points must be at least the starting point count")
    for key in ("split_pct", "split_ps", "final_pct", "final_ps"):
        if getattr(grid, key) <= 0:
            raise ConfigError(f"{path}: key grid.{key} must be positive")
    if grid.load_min_pf <= 0:
        raise ConfigError(f"{path}: key grid.load_min_pf must be positive")
    for key, value in (("grid.step_fraction", grid.step_fraction),
                       ("sensitivity.step_fraction", data["sensitivity"]["step_fraction"])):
        if not 0 < value < 1:
            raise ConfigError(f"{path}: key {key} must lie between 0 and 1")

    jobs = data["jobs"]
    if jobs < 0:
        raise ConfigError(f"{path}: key jobs must be 0 (one per core) or more")

    montecarlo = _montecarlo(path, data["montecarlo"], names, cells)
    windows = _windows(path, data["windows"])
    crosscheck = _crosscheck(path, data["crosscheck"], montecarlo)

    left_out = []
    for position, item in enumerate(data.get("left_out", [])):
        name = f"left_out[{position}]"
        entry = LeftOut(corner=item["corner"], cell=item["cell"], arc=item["arc"],
                        table=item["table"], error_ps=float(item["error_ps"]), run=item["run"])
        if entry.corner not in names:
            raise ConfigError(f"{path}: key {name}.corner names no corner ({entry.corner})")
        if entry.cell not in cells:
            raise ConfigError(f"{path}: key {name}.cell is not in cells.names ({entry.cell})")
        if "->" not in entry.arc:
            raise ConfigError(f"{path}: key {name}.arc must read RELATED->OUTPUT ({entry.arc})")
        if entry.table not in TABLES:
            raise ConfigError(f"{path}: key {name}.table must be one of {TABLES}")
        if entry.error_ps <= 0 or not entry.run.strip():
            raise ConfigError(f"{path}: key {name} needs a positive error_ps and the run "
                              f"that measured it")
        if any((other.corner, other.cell, other.arc) == (entry.corner, entry.cell, entry.arc)
               for other in left_out):
            raise ConfigError(f"{path}: key {name} lists {entry.cell}/{entry.arc} at "
                              f"{entry.corner} twice")
        left_out.append(entry)

    return Config(path=path, kit=kit, simulator=simulator, cells=tuple(cells),
                  corners=tuple(corners), grid=grid, jobs=jobs, montecarlo=montecarlo,
                  windows=windows, crosscheck=crosscheck,
                  sensitivity_step=float(data["sensitivity"]["step_fraction"]),
                  left_out=tuple(left_out), raw=copy.deepcopy(data), base=base,
                  base_raw=copy.deepcopy(base_raw))
