# --------------------------------------------------------------------------
# sensitivityreport.py   sensitivity sigma and cross-check tables
# --------------------------------------------------------------------------

from __future__ import annotations

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

from ..core.config import Config
from ..core.errors import GuardsigError
from ..core.names import TABLES
from ..spice.runner import source_state
from ..stages.crossfigure import ClassFigure, CrossCheckError, Point, RATIO, classes

SIGMA_TABLE = "sensitivity_table.rst"
SIGMA_PLOT  = "sensitivity_sigma.png"
CROSS_TABLE = "crosscheck_table.rst"
PREFIX      = "sky130_fd_sc_hd__"

SIGMA_KEYS = {"statistics": ("early", "late"),
              "sensitivity": ("early", "late", "nonlinearity")}
CLASS_KEYS = ("largest", "nonlinearity", "sampling", "figure")


class ReportError(GuardsigError):
    pass


@dataclass(frozen=True)
class Row:
    """Both sigmas of one table entry, in ns."""

    corner: str
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    montecarlo_early: float
    montecarlo_late: float
    sensitivity_early: float
    sensitivity_late: float
    nonlinearity: float


@dataclass
class CornerSigma:
    name: str
    samples: int
    seed: int
    centres: list[Row]
    rows: list[Row]


@dataclass
class CrossClass:
    corner: str
    kind: str
    quantity: str
    band: int
    members: list[Point]
    largest: float
    sampling: float
    nonlinearity: float
    figure: float
    zero_outside: bool

    @property
    def worst(self) -> float:
        """Largest |Monte Carlo - sensitivity| among the members over the figure."""
        found = max(abs(point.montecarlo - point.sensitivity) for point in self.members)
        return found / self.figure if self.figure > 0 else math.inf

    @property
    def ratios(self) -> list[float]:
        return [point.montecarlo / point.sensitivity for point in self.members
                if point.sensitivity > 0]


@dataclass
class CornerCross:
    name: str
    samples: int
    seeds: tuple[int, int]
    comparisons: int
    quantile: float
    classes: list[CrossClass]


# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

def corner_path(build: Path, corner: str, suffix: str = "") -> Path:
    return Path(build) / "lvf" / f"guardsig_{corner}{suffix}.json"


def read_object(path: Path, command: str, corner: str) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} does not exist; run guardsig {command} first") from None
    except (OSError, ValueError) as error:
        raise ReportError(f"{path} cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path} is garbled: not a JSON object")
    if data.get("corner") != corner:
        raise ReportError(f"{path} holds corner {data.get('corner')!r}, not {corner}")
    return data


def count(data: dict, key: str, path: Path) -> int:
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path} is garbled: {key} is {value!r}, not a count")
    return value


def number(data: dict, key: str, path: Path, where: str) -> float:
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise ReportError(f"{path} is garbled: {where} {key} is {value!r}")
    return float(value)


def entry_list(data: dict, key: str, path: Path) -> list[dict]:
    found = data.get(key)
    if not isinstance(found, list) or not all(isinstance(entry, dict) for entry in found):
        raise ReportError(f"{path} is garbled: {key} is not a list of objects")
    if not found:
        raise ReportError(f"{path} holds no {key}")
    return found


def grid_entries(data: dict, kind: str, path: Path) -> dict[tuple, dict[str, float]]:
    """Sigmas of a statistics or sensitivity file keyed by (cell, arc, table,
    slew, load)."""
    entries = {}
    for position, entry in enumerate(entry_list(data, "entries", path)):
        where = f"entry {position}"
        cell, arc, table = (entry.get(key) for key in ("cell", "arc", "table"))
        if not isinstance(cell, str) or not isinstance(arc, str) or table not in TABLES:
            raise ReportError(f"{path} is garbled: {where} names cell {cell!r}, arc {arc!r}, "
                              f"table {table!r}")
        key = (cell, arc, table, number(entry, "slew", path, where),
               number(entry, "load", path, where))
        if key in entries:
            raise ReportError(f"{path} is garbled: {where} repeats {cell} {arc} {table} at "
                              f"slew {key[3]:g} ns, load {key[4]:g} pF")
        entries[key] = {name: number(entry, name, path, where) for name in SIGMA_KEYS[kind]}
    return entries


def centre_keys(entries: dict[tuple, dict], path: Path) -> list[tuple]:
    """The centre of every arc's 3x3 sigma grid, one key per table, the grid
    complete in every table."""
    arcs: dict[tuple[str, str], list[tuple]] = {}
    for key in entries:
        arcs.setdefault(key[:2], []).append(key)
    centres = []
    for (cell, arc), keys in sorted(arcs.items()):
        slews = sorted({key[3] for key in keys})
        loads = sorted({key[4] for key in keys})
        if len(slews) != 3 or len(loads) != 3:
            raise ReportError(f"{path}: {cell} {arc} has a {len(slews)}x{len(loads)} sigma "
                              f"grid, not 3x3")
        for table in TABLES:
            points = sum(1 for key in keys if key[2] == table)
            if points != 9:
                raise ReportError(f"{path}: {cell} {arc} {table} holds {points} of the 9 "
                                  f"points of its 3x3 sigma grid")
            centres.append((cell, arc, table, slews[1], loads[1]))
    return centres


def read_sigma(build: Path, corner: str) -> CornerSigma:
    statistics_path = corner_path(build, corner)
    sensitivity_path = corner_path(build, corner, ".sensitivity")
    statistics = read_object(statistics_path, "characterize", corner)
    sensitivity = read_object(sensitivity_path, "characterize", corner)
    samples = count(statistics, "samples", statistics_path)
    seed = count(statistics, "seed", statistics_path)
    montecarlo = grid_entries(statistics, "statistics", statistics_path)
    sigma = grid_entries(sensitivity, "sensitivity", sensitivity_path)

    # partners both ways
    for found, other, path, name, other_path in (
            (sigma, montecarlo, sensitivity_path, "Monte Carlo", statistics_path),
            (montecarlo, sigma, statistics_path, "sensitivity", sensitivity_path)):
        for key in found:
            if key not in other:
                cell, arc, table, slew, load = key
                raise ReportError(f"{path}: {cell} {arc} {table} at slew {slew:g} ns, load "
                                  f"{load:g} pF has no {name} partner in {other_path}")

    rows = {key: Row(corner, *key, montecarlo_early=montecarlo[key]["early"],
                     montecarlo_late=montecarlo[key]["late"],
                     sensitivity_early=sigma[key]["early"], sensitivity_late=sigma[key]["late"],
                     nonlinearity=sigma[key]["nonlinearity"])
            for key in sorted(sigma)}
    centres = [rows[key] for key in centre_keys(sigma, sensitivity_path)]
    return CornerSigma(corner, samples, seed, centres, list(rows.values()))


def class_of(found: dict, position: int, path: Path) -> tuple[tuple, dict]:
    where = f"class {position}"
    kind, quantity = found.get("kind"), found.get("quantity")
    if not isinstance(kind, str) or not isinstance(quantity, str) \
            or not isinstance(found.get("zero_outside"), bool):
        raise ReportError(f"{path} is garbled: {where} has kind {kind!r}, quantity "
                          f"{quantity!r}, zero_outside {found.get('zero_outside')!r}")
    values = {key: number(found, key, path, where) for key in CLASS_KEYS}
    values["members"] = count(found, "members", path)
    return (kind, quantity, count(found, "band", path)), values


def read_cross(build: Path, corner: str) -> CornerCross:
    """The class figures of a cross-check file, each with the points that
    crossfigure.classes puts in it, which must agree with the file's count and
    largest sensitivity sigma."""
    path = corner_path(build, corner, ".crosscheck")
    data = read_object(path, "crosscheck", corner)
    seeds = data.get("seeds")
    if not isinstance(seeds, list) or len(seeds) != 2 \
            or not all(isinstance(seed, int) and not isinstance(seed, bool) for seed in seeds):
        raise ReportError(f"{path} is garbled: seeds is {seeds!r}, not a first and last seed")

    names = [field.name for field in fields(Point)]
    points = []
    for position, found in enumerate(entry_list(data, "points", path)):
        try:
            point = Point(**{name: found[name] for name in names})
        except KeyError as error:
            raise ReportError(f"{path} is garbled: point {position} has no {error}") from None
        if point.corner != corner:
            raise ReportError(f"{path} holds a point of corner {point.corner!r}, not {corner}")
        points.append(point)
    try:
        banded: dict[tuple, ClassFigure] = {(figure.kind, figure.quantity, figure.band): figure
                                            for figure in classes(points)}
    except CrossCheckError as error:
        raise ReportError(f"{path} is garbled: {error}") from None

    found = []
    for position, entry in enumerate(entry_list(data, "classes", path)):
        key, values = class_of(entry, position, path)
        figure = banded.pop(key, None)
        members = figure.members if figure else []
        largest = max((point.sensitivity for point in members), default=0.0)
        if not members or len(members) != values["members"] \
                or not math.isclose(largest, values["largest"], rel_tol=1e-9):
            raise ReportError(f"{path}: class {' '.join(map(str, key))} lists "
                              f"{values['members']} members of largest {values['largest']:g}, "
                              f"its points {len(members)} of largest {largest:g}")
        found.append(CrossClass(corner, *key, members=members, largest=values["largest"],
                                sampling=values["sampling"],
                                nonlinearity=values["nonlinearity"],
                                figure=values["figure"], zero_outside=entry["zero_outside"]))
    if banded:
        raise ReportError(f"{path}: points of class {' '.join(map(str, next(iter(banded))))} "
                          f"but no figure for them")

    comparisons = count(data, "comparisons", path)
    if comparisons < len(points):
        raise ReportError(f"{path} is garbled: {comparisons} comparisons in the run, "
                          f"{len(points)} points of this corner")
    return CornerCross(corner, count(data, "samples", path), (seeds[0], seeds[1]),
                       comparisons, number(data, "quantile", path, "run"), found)


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def header(name: str, description: str, title: str, command: str, source: str) -> list[str]:
    rule = ".. " + "-" * 74
    return [rule, f".. {name}   {description}", rule,
            f".. generated by `{command}` at commit {source}; rerun it rather than edit this "
            f"file", "", "=" * len(title), title, "=" * len(title), ""]


def list_table(columns: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [columns, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def ratio_text(numerator: float, denominator: float) -> str:
    return f"{numerator / denominator:.2f}" if denominator > 0 else "none"


def run_text(corners: list[CornerSigma]) -> str:
    runs = sorted({(corner.samples, corner.seed) for corner in corners})
    return " and ".join(f"{samples} samples from seed {seed}" for samples, seed in runs)


def sigma_text(corners: list[CornerSigma], command: str, source: str) -> str:
    lines = header(SIGMA_TABLE, "Monte Carlo sigma against sensitivity sigma",
                   "Monte Carlo and sensitivity sigma at the centre of each sigma grid",
                   command, source)
    lines += [f"The table sets the early and late sigma of the library's Monte Carlo "
              f"statistics ({run_text(corners)}) beside the sensitivity sigma of the nominal "
              f"section at the centre of every arc's 3x3 sigma grid, with their ratios and "
              f"the nonlinearity term.", ""]
    columns = ["corner", "cell", "arc", "table", "slew (ns)", "load (pF)",
               "Monte Carlo early (ps)", "Monte Carlo late (ps)", "sensitivity early (ps)",
               "sensitivity late (ps)", "Monte Carlo / sensitivity early",
               "Monte Carlo / sensitivity late", "nonlinearity (ps)"]
    rows = [[row.corner, row.cell.removeprefix(PREFIX), row.arc.replace("->", " to "),
             row.table, f"{row.slew:.4g}", f"{row.load:.4g}",
             f"{row.montecarlo_early * 1000:.3f}", f"{row.montecarlo_late * 1000:.3f}",
             f"{row.sensitivity_early * 1000:.3f}", f"{row.sensitivity_late * 1000:.3f}",
             ratio_text(row.montecarlo_early, row.sensitivity_early),
             ratio_text(row.montecarlo_late, row.sensitivity_late),
             f"{row.nonlinearity * 1000:.3f}"]
            for corner in corners for row in corner.centres]
    return "\n".join(lines + list_table(columns, rows)) + "\n"


def cross_text(corners: list[CornerCross], command: str, source: str) -> str:
    lines = header(CROSS_TABLE, "class figures of the sigma cross-check",
                   "Class figures of the sigma cross-check", command, source)
    runs = sorted({(corner.comparisons, corner.quantile, corner.samples, corner.seeds)
                   for corner in corners})
    run = " and ".join(f"{comparisons} comparisons at the quantile {quantile:.3f} with "
                       f"{samples} samples from seeds {first} to {last}"
                       for comparisons, quantile, samples, (first, last) in runs)
    lines += [f"The table gives every class figure of the cross-check, with the worst "
              f"difference over the figure and the least and greatest ratio of Monte Carlo "
              f"over sensitivity sigma among its members, from {run}.", ""]
    columns = ["corner", "kind", "quantity", "band", "members", "largest (ps)",
               "sampling (ps)", "nonlinearity (ps)", "figure (ps)", "figure / largest",
               "zero outside", "worst difference / figure", "least ratio", "greatest ratio"]
    rows = []
    for corner in corners:
        for found in corner.classes:
            ratios = found.ratios
            rows.append([found.corner, found.kind, found.quantity, str(found.band),
                         str(len(found.members)), f"{found.largest * 1000:.3f}",
                         f"{found.sampling * 1000:.3f}", f"{found.nonlinearity * 1000:.3f}",
                         f"{found.figure * 1000:.3f}", ratio_text(found.figure, found.largest),
                         "yes" if found.zero_outside else "no", f"{found.worst:.2f}",
                         f"{min(ratios):.2f}" if ratios else "none",
                         f"{max(ratios):.2f}" if ratios else "none"])
    return "\n".join(lines + list_table(columns, rows)) + "\n"


# --------------------------------------------------------------------------
# Plot
# --------------------------------------------------------------------------

def plot_sigma(path: Path, corners: list[CornerSigma]) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 4.6), dpi=100)
    shown, left_off = [], 0
    for corner in corners:
        # a sigma of zero has no place on log axes, so it is counted in the legend instead
        pairs = [(row.sensitivity_late * 1000, row.montecarlo_late * 1000)
                 for row in corner.rows]
        kept = [(x, y) for x, y in pairs if x > 0 and y > 0]
        left_off += len(pairs) - len(kept)
        shown += [value for pair in kept for value in pair]
        axes.scatter([x for x, _ in kept], [y for _, y in kept], s=12, alpha=0.75,
                     label=f"{corner.name} ({len(kept)})")
    if not shown:
        raise ReportError(f"no entry with both late sigmas above zero to plot in {path}")

    low, high = min(shown) / 2, max(shown) * 2
    for factor, style in ((1.0, "-"), (RATIO, "--"), (1 / RATIO, "--")):
        axes.plot([low, high], [low * factor, high * factor], style, color="#555555",
                  linewidth=0.8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(low, high)
    axes.set_ylim(low, high)
    axes.set_xlabel("sensitivity late sigma (ps)")
    axes.set_ylabel("Monte Carlo late sigma (ps)")
    note = f", {left_off} with a zero sigma left off" if left_off else ""
    axes.set_title(f"Late sigma of every entry, Monte Carlo with {run_text(corners)}\n"
                   f"lines at y = x, 3x and x/3{note}", fontsize=8)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


def write(config: Config, build: Path, folder: Path, source: str | None = None) -> list[Path]:
    """The sensitivity table, its plot and the cross-check table of every
    corner of the configuration, all read before any is written; source is
    the commit that the generated files name."""
    sigma = [read_sigma(build, corner.name) for corner in config.corners]
    cross = [read_cross(build, corner.name) for corner in config.corners]
    command = f"guardsig lvf-report {config.path}"
    source = source or source_state()

    paths = [Path(folder) / name for name in (SIGMA_TABLE, SIGMA_PLOT, CROSS_TABLE)]
    paths[0].parent.mkdir(parents=True, exist_ok=True)
    paths[0].write_text(sigma_text(sigma, command, source))
    plot_sigma(paths[1], sigma)
    paths[2].write_text(cross_text(cross, command, source))
    return paths
