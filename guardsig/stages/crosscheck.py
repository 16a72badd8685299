# --------------------------------------------------------------------------
# crosscheck.py   Monte Carlo sigma against sensitivity sigma
# --------------------------------------------------------------------------

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from ..core.config import Config, Corner
from ..core.names import EDGES, output_edge
from ..core.sigmas import StatisticsError, reduce_samples
from ..library import figuresfile
from ..spice.cost import Stage
from ..spice.runner import Runner, ngspice_version
from . import montecarlo, nominal, record, refine
from .crossfigure import ClassFigure, CrossCheckError, Point, Verdict, judge
from .session import ArcJob, Session, config_hash

SENSITIVITY_KEYS = ("cell", "arc", "table", "slew", "load", "early", "late", "nonlinearity")


@dataclass
class CrossCheck:
    samples: int
    seeds: range
    quantile: float
    figures: list[ClassFigure]
    verdicts: list[Verdict]
    stage: dict

    @property
    def failed(self) -> list[Verdict]:
        return [verdict for verdict in self.verdicts if not verdict.passed]


# --------------------------------------------------------------------------
# Sensitivity file and check set
# --------------------------------------------------------------------------

def sensitivity_path(build: Path, corner: str) -> Path:
    return Path(build) / "lvf" / f"guardsig_{corner}.sensitivity.json"


def read_sensitivity(path: Path) -> dict[tuple[str, str, float, float], dict]:
    """Entries of a sensitivity file keyed by (cell/arc, table, slew, load)."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CrossCheckError(f"sensitivity file {path} does not exist; run guardsig "
                              f"characterize first") from None
    except (OSError, ValueError) as error:
        raise CrossCheckError(f"sensitivity file {path} cannot be read: {error}") from None
    entries = {}
    try:
        for position, entry in enumerate(data["entries"]):
            missing = [key for key in SENSITIVITY_KEYS if key not in entry]
            numbers = [entry[key] for key in SENSITIVITY_KEYS[3:] if key in entry]
            if missing or not all(isinstance(value, (int, float))
                                  and not isinstance(value, bool) and math.isfinite(value)
                                  for value in numbers):
                raise CrossCheckError(f"sensitivity file {path}: entry {position} is garbled "
                                      f"(missing {missing or 'nothing'}, values {numbers})")
            if not all(isinstance(entry[key], str) for key in SENSITIVITY_KEYS[:3]):
                raise CrossCheckError(f"sensitivity file {path}: entry {position} names its "
                                      f"cell, arc or table by no string")
            key = (f"{entry['cell']}/{entry['arc']}", entry["table"], float(entry["slew"]),
                   float(entry["load"]))
            if key in entries:
                raise CrossCheckError(f"sensitivity file {path}: entry {position} repeats "
                                      f"{key}")
            entries[key] = entry
    except (KeyError, TypeError) as error:
        raise CrossCheckError(f"sensitivity file {path} is garbled: {error!r}") from None
    if not entries:
        raise CrossCheckError(f"sensitivity file {path} holds no entries")
    return entries


def arc_kind(job: ArcJob) -> str:
    if job.sequence is not None:
        return "latch enable to output"
    if job.cell.structure.sequential:
        return "latch data to output"
    return "combinational"


def window_edge(job: ArcJob, edge: str) -> str:
    """The window that measures an output edge: named by the output edge under
    an enable sequence, otherwise by the input edge."""
    return edge if job.sequence is not None else output_edge(edge, job.sense)


def largest_sigma(entries: dict, label: str, table: str, point: tuple[float, float]) -> float:
    try:
        entry = entries[(label, table, *point)]
    except KeyError:
        raise CrossCheckError(f"no sensitivity entry for {label} {table} at slew "
                              f"{point[0]:g} ns, load {point[1]:g} pF") from None
    return max(entry["early"], entry["late"])


def check_set(job: ArcJob, entries: dict) -> dict[str, list[tuple[float, float]]]:
    """Two points of each output edge: the centre of the sigma grid and, among
    the other points, the one of largest sensitivity sigma of its delay."""
    grid = montecarlo.sigma_grid(job)
    centre = grid[len(grid) // 2]
    found = {}
    for edge in EDGES:
        others = [point for point in grid if point != centre]
        sigmas = [largest_sigma(entries, job.label, f"cell_{edge}", point) for point in others]
        found[edge] = [centre, others[sigmas.index(max(sigmas))]]
    return found


# --------------------------------------------------------------------------
# Stage
# --------------------------------------------------------------------------

def corner_points(session: Session, corner: Corner, cells: list[str], entries: dict,
                  indices: record.Record, samples: int, seed: int) -> list[Point]:
    """Monte Carlo at the check set of every sampled arc of the cells, and
    one comparison per point, table and side."""
    subset = session.subset(corner.nominal)
    jobs = []
    for cell in cells:
        context = session.cell_context(cell, corner)
        found = [job for job in session.arc_jobs(context, corner)
                 if any(key[0] == job.label for key in entries)]
        if not found:
            raise CrossCheckError(f"{corner.name} {cell}: no arc in the sensitivity file")
        jobs += found
    refine.classify(session, jobs, corner, subset, indices, ngspice_version())
    stale = [f"{job.label} ({job.stale})" for job in jobs if job.stale]
    if stale:
        raise CrossCheckError(f"{corner.name}: stale record entries {stale}; run guardsig grid")
    nominal.recorded_points(session, jobs, corner, subset)

    sets = {job.label: check_set(job, entries) for job in jobs}
    points, edges = {}, {}
    for job in jobs:
        wanted: dict[tuple[float, float], list[str]] = {}
        for edge, chosen in sets[job.label].items():
            for point in chosen:
                wanted.setdefault(point, []).append(window_edge(job, edge))
        points[job.label] = list(wanted)
        edges[job.label] = {point: tuple(edge for edge in EDGES if edge in found)
                            for point, found in wanted.items()}

    by_cell: dict[str, list[ArcJob]] = {}
    for job in jobs:
        by_cell.setdefault(job.cell.cell, []).append(job)
    groups = list(by_cell.values())
    seeds = range(seed, seed + samples)
    ran = montecarlo.run_samples(session, groups, points, corner,
                                 session.subset(corner.mismatch), seeds, "crosscheck",
                                 f"{corner.name} cross-check", edges)

    compared = []
    for cell_jobs, (results, decks) in zip(groups, ran):
        values = montecarlo.sample_values(session, cell_jobs, points, results, decks, edges)
        for job in cell_jobs:
            for edge, chosen in sets[job.label].items():
                for point in chosen:
                    for quantity, table in (("delay", f"cell_{edge}"),
                                            ("transition", f"{edge}_transition")):
                        compared += comparisons(corner, job, table, quantity, point, entries,
                                                values, samples)
    return compared


def comparisons(corner: Corner, job: ArcJob, table: str, quantity: str,
                point: tuple[float, float], entries: dict, values: dict,
                samples: int) -> list[Point]:
    key = (job.label, table, *point)
    where = f"{corner.name} {job.label} {table} at slew {point[0]:g} ns, load {point[1]:g} pF"
    try:
        statistic = reduce_samples(values[key], samples, where)
    except KeyError:
        raise CrossCheckError(f"{where}: no Monte Carlo samples") from None
    except StatisticsError as error:
        raise CrossCheckError(str(error)) from None
    entry = entries[key]
    return [Point(corner=corner.name, cell=job.cell.cell, arc=job.arc, kind=arc_kind(job),
                  table=table, quantity=quantity, side=side, slew=point[0], load=point[1],
                  sensitivity=float(entry[side]), nonlinearity=float(entry["nonlinearity"]),
                  montecarlo=getattr(statistic, side))
            for side in ("early", "late")]


def run(config: Config, build: Path, indices: record.Record, runner: Runner,
        corners: list[Corner], cells=()) -> CrossCheck:
    """Monte Carlo at the crosscheck seed on the check set of every corner and
    sampled cell (or the cells named), judged against the sensitivity sigma of
    the characterisation, whose corners must be this configuration's own."""
    unknown = sorted(set(cells) - set(config.montecarlo.cells))
    if unknown:
        raise CrossCheckError(f"{config.path}: {', '.join(unknown)} is not among the sampled "
                              f"cells")
    cells = list(cells) or list(config.montecarlo.cells)
    for corner in corners:
        figuresfile.corner_entry(figuresfile.path_of(build), corner.name, config_hash(config))
    session = Session(config, build, runner)
    stage = Stage(runner)
    samples, seed = config.crosscheck.samples, config.crosscheck.seed
    points = []
    for corner in corners:
        entries = read_sensitivity(sensitivity_path(build, corner.name))
        points += corner_points(session, corner, cells, entries, indices, samples, seed)
    figures, verdicts, z = judge(points, samples)
    return CrossCheck(samples=samples, seeds=range(seed, seed + samples), quantile=z,
                      figures=figures, verdicts=verdicts, stage=stage.figures())


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

def write(build: Path, result: CrossCheck, corners: list[Corner]) -> list[Path]:
    """One file per corner with its class figures and every comparison."""
    written = []
    for corner in corners:
        path = Path(build) / "lvf" / f"guardsig_{corner.name}.crosscheck.json"
        figures = [figure for figure in result.figures if figure.corner == corner.name]
        path.write_text(json.dumps({
            "corner": corner.name, "samples": result.samples,
            "seeds": [result.seeds.start, result.seeds.stop - 1],
            "comparisons": len(result.verdicts), "quantile": result.quantile,
            "classes": [{"kind": figure.kind, "quantity": figure.quantity, "band": figure.band,
                         "members": len(figure.members), "largest": figure.largest,
                         "nonlinearity": figure.nonlinearity, "sampling": figure.sampling,
                         "figure": figure.figure, "zero_outside": figure.zero_outside}
                        for figure in figures],
            "points": [{**asdict(verdict.point), "figure": verdict.figure,
                        "ratio": verdict.ratio, "problems": list(verdict.problems)}
                       for verdict in result.verdicts if verdict.point.corner == corner.name]},
            indent=1))
        written.append(path)
    return written


def summary(result: CrossCheck) -> str:
    lines = [f"cross-check: {len(result.verdicts)} comparisons, {result.samples} samples from "
             f"seed {result.seeds.start}, quantile {result.quantile:.3f} for a 1 % false-alarm "
             f"rate over all of them",
             f"{'class':<52} {'n':>3} {'largest':>9} {'nonlin':>8} {'figure':>8} "
             f"{'worst':>7} {'ratios':>13}  verdict"]
    for figure in result.figures:
        verdicts = [verdict for verdict in result.verdicts if verdict.point in figure.members]
        worst = max(abs(verdict.difference) for verdict in verdicts) / figure.figure \
            if figure.figure > 0 else math.inf
        ratios = [verdict.ratio for verdict in verdicts if verdict.ratio is not None]
        span = f"{min(ratios):.2f} to {max(ratios):.2f}" if ratios else "none"
        state = "PASS" if all(verdict.passed for verdict in verdicts) else "FAIL"
        lines.append(f"{figure.name:<52} {len(figure.members):>3} "
                     f"{figure.largest * 1000:>7.3f}ps {figure.nonlinearity * 1000:>6.3f}ps "
                     f"{figure.figure * 1000:>6.3f}ps {worst:>7.2f} {span:>13}  {state}")
    for verdict in result.failed:
        lines.append(f"FAIL {verdict.point.where}: Monte Carlo "
                     f"{verdict.point.montecarlo * 1000:.3f} ps, sensitivity "
                     f"{verdict.point.sensitivity * 1000:.3f} ps; "
                     + "; ".join(verdict.problems))
    return "\n".join(lines)
