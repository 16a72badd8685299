# --------------------------------------------------------------------------
# bench.py   cost of an edge, a reset and a characterisation
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import itertools
import json
import math
import os
import re
import resource
import statistics
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import click

from . import config as configuration
from . import kit, models
from .characterize import POINTS_PER_DECK, CharacterizeError, Characterizer
from .decks import ArcPoint, DeckError, Estimate
from .measure import MeasureError, collect
from .netlist import NetlistError
from .runner import SPICEINIT, CacheError, Deck, Runner, RunError, ngspice_version

RUSAGE_MARK = "guardsig_rusage"
RUSAGE_LINES = {
    "trantime":   (re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$"), float),
    "tranpoints": (re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$"), int),
    "traniter":   (re.compile(r"^\s*Transient iterations\s*=\s*(\S+)\s*$"), int),
}
RECORD_KEYS = ("workers", "wall_s", "ngspice_cpu_s", "python_cpu_s", "decks_simulated",
               "edges_simulated")
DEFAULT_SLEWS = (0, 3, 6)


class BenchError(Exception):
    pass


ERRORS = (BenchError, configuration.ConfigError, kit.KitError, models.ModelError,
          CharacterizeError, DeckError, MeasureError, NetlistError, CacheError, RunError)


# --------------------------------------------------------------------------
# ngspice rusage output
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Usage:
    """Transient counters of one window; trantime is wall-clock seconds."""

    trantime: float
    tranpoints: int
    traniter: int


def parse_rusage(text: str, count: int) -> list[Usage]:
    """One Usage per marked window, in window order; anything missing fails."""
    blocks: list[list[str]] = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == RUSAGE_MARK:
            if len(words) != 2 or words[1] != str(len(blocks)):
                raise BenchError(f"rusage marker out of order: {line.strip()!r} where window "
                                 f"{len(blocks)} was expected")
            blocks.append([])
        elif blocks:
            blocks[-1].append(line)
    if len(blocks) != count:
        raise BenchError(f"rusage printed for {len(blocks)} windows, {count} expected")

    usages = []
    for position, block in enumerate(blocks):
        found = {}
        for line in block:
            for key, (pattern, kind) in RUSAGE_LINES.items():
                match = pattern.match(line)
                if not match:
                    continue
                if key in found:
                    raise BenchError(f"window {position}: rusage {key} printed twice")
                try:
                    value = kind(match.group(1))
                except ValueError:
                    raise BenchError(f"window {position}: rusage {key} value "
                                     f"{match.group(1)!r} is not a number") from None
                if not math.isfinite(value) or value < 0:
                    raise BenchError(f"window {position}: rusage {key} is {value}")
                found[key] = value
        missing = [key for key in RUSAGE_LINES if key not in found]
        if missing:
            raise BenchError(f"window {position}: rusage printed no {', '.join(missing)}")
        usages.append(Usage(**found))
    return usages


def increments(usages: list[Usage], cumulative: bool) -> list[Usage]:
    """Per-window counters; ngspice sums them over a deck until a reset clears them."""
    if not cumulative:
        return list(usages)
    result = []
    previous = Usage(0.0, 0, 0)
    for position, usage in enumerate(usages):
        step = Usage(usage.trantime - previous.trantime, usage.tranpoints - previous.tranpoints,
                     usage.traniter - previous.traniter)
        if step.trantime < 0 or step.tranpoints <= 0 or step.traniter <= 0:
            raise BenchError(f"window {position}: rusage counters did not grow "
                             f"({previous} then {usage})")
        result.append(step)
        previous = usage
    return result


# --------------------------------------------------------------------------
# Cost arithmetic
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    fixed: float
    per_edge: float


def _seconds(value, label: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{label} is not a number: {value!r}")
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"{label} is {value}")
    return float(value)


def fit_cost(samples) -> Fit:
    """Least-squares fixed cost and cost per edge from (edges, CPU seconds) pairs."""
    pairs = []
    for position, sample in enumerate(samples):
        try:
            edges, cpu = sample
        except (TypeError, ValueError):
            raise BenchError(f"sample {position} is not an (edges, seconds) pair: "
                             f"{sample!r}") from None
        if isinstance(edges, bool) or not isinstance(edges, int) or edges < 0:
            raise BenchError(f"sample {position}: edge count {edges!r} is not a count")
        pairs.append((edges, _seconds(cpu, f"sample {position} CPU time")))
    if len({edges for edges, _ in pairs}) < 2:
        raise BenchError("a fit needs decks with at least two different edge counts")

    mean_edges = sum(edges for edges, _ in pairs) / len(pairs)
    mean_cpu = sum(cpu for _, cpu in pairs) / len(pairs)
    spread = sum((edges - mean_edges) ** 2 for edges, _ in pairs)
    slope = sum((edges - mean_edges) * (cpu - mean_cpu) for edges, cpu in pairs) / spread
    intercept = mean_cpu - slope * mean_edges
    if slope <= 0:
        raise BenchError(f"cost per edge came out at {slope:.4g} s; the timing noise hides it")
    if intercept < 0:
        raise BenchError(f"fixed cost came out at {intercept:.4g} s; the deck CPU times are "
                         f"not linear in the edge count")
    return Fit(fixed=intercept, per_edge=slope)


def reset_cost(pairs) -> float:
    """CPU seconds per reset from (resets, CPU without, CPU with) triples."""
    added = 0.0
    count = 0
    for position, triple in enumerate(pairs):
        try:
            resets, plain, reset = triple
        except (TypeError, ValueError):
            raise BenchError(f"reset sample {position} is not a triple: {triple!r}") from None
        if isinstance(resets, bool) or not isinstance(resets, int) or resets <= 0:
            raise BenchError(f"reset sample {position}: reset count {resets!r} is not positive")
        added += _seconds(reset, f"reset sample {position} CPU with reset") \
            - _seconds(plain, f"reset sample {position} CPU without reset")
        count += resets
    if count == 0:
        raise BenchError("no reset samples")
    if added <= 0:
        raise BenchError(f"decks with reset took {-added:.3g} s less CPU than without; "
                         f"the timing noise hides the reset")
    return added / count


def median(values, label: str) -> float:
    numbers = [_seconds(value, label) for value in values]
    if not numbers:
        raise BenchError(f"{label}: no values")
    return statistics.median(numbers)


# --------------------------------------------------------------------------
# Characterisation record
# --------------------------------------------------------------------------

def read_record(path: Path, corners: list[str]) -> dict[str, dict]:
    """Per-corner cost rows of a characterize.json; every named corner must be there."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"record {path} cannot be read: {error.strerror}") from None
    except ValueError as error:
        raise BenchError(f"record {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise BenchError(f"record {path} is not a table of corners")

    rows = {}
    for corner in corners:
        row = data.get(corner)
        if not isinstance(row, dict):
            raise BenchError(f"record {path} has no corner {corner}")
        missing = [key for key in RECORD_KEYS if key not in row]
        if missing:
            raise BenchError(f"record {path} corner {corner} lacks {', '.join(missing)}")
        for key in RECORD_KEYS:
            _seconds(row[key], f"record {path} corner {corner} {key}")
        if row["edges_simulated"] <= 0 or row["workers"] <= 0:
            raise BenchError(f"record {path} corner {corner}: {row['edges_simulated']} edges on "
                             f"{row['workers']} workers; a cached run measures no cost")
        rows[corner] = {key: row[key] for key in RECORD_KEYS}
    return rows


# --------------------------------------------------------------------------
# Timed runs
# --------------------------------------------------------------------------

def instrument(text: str, reset: bool) -> str:
    """Print rusage after every tran and, if asked, reset before every window."""
    lines = []
    window = 0
    for line in text.splitlines():
        if reset and line.startswith("alter cload"):
            lines.append("reset")
        lines.append(line)
        if line.startswith("tran "):
            lines += [f"echo {RUSAGE_MARK} {window}", "rusage trantime", "rusage tranpoints",
                      "rusage traniter"]
            window += 1
    return "\n".join(lines) + "\n"


@dataclass
class Timed:
    """One ngspice process: CPU and wall seconds and per-window counters."""

    cpu: float
    wall: float
    usages: list[Usage]
    values: dict


@dataclass
class Probe:
    key: tuple
    deck: Deck
    reset: bool = False
    runs: list[Timed] = field(default_factory=list)

    @property
    def edges(self) -> int:
        return len(self.deck.windows)

    def cpu(self) -> float:
        return median([run.cpu for run in self.runs], f"{self.deck.name} CPU")

    def wall(self) -> float:
        return median([run.wall for run in self.runs], f"{self.deck.name} wall")


class Timer:
    """Runs decks outside the cache, each process timed through wait4."""

    def __init__(self, folder: Path, jobs: int):
        self.folder = Path(folder).resolve()
        self.jobs = jobs
        self._local = threading.local()
        self._lock = threading.Lock()
        self._count = 0

    def _workdir(self) -> Path:
        folder = getattr(self._local, "folder", None)
        if folder is None:
            with self._lock:
                self._count += 1
                folder = self.folder / f"worker{self._count}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            self._local.folder = folder
        return folder

    def run(self, probe: Probe) -> Timed:
        folder = self._workdir()
        deck = probe.deck
        (folder / "deck.sp").write_text(instrument(deck.text, probe.reset))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        started = time.monotonic()
        with open(folder / "stdout", "w") as out, open(folder / "stderr", "w") as err:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                       stdout=out, stderr=err, stdin=subprocess.DEVNULL)
            # wait4 reaps this child alone, so its CPU time stays apart from the other worker.
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - started
        stdout = (folder / "stdout").read_text(errors="replace")
        output = stdout + "\n" + (folder / "stderr").read_text(errors="replace")
        if process.returncode != 0:
            raise BenchError(f"deck {deck.name}: ngspice exited {process.returncode}; "
                             f"output in {folder}")

        try:
            values = collect(output, Runner.names(deck), deck.name, deck.may_fail)
            for window in deck.windows:
                Runner.check(values, window, deck)
            usages = increments(parse_rusage(stdout, len(deck.windows)),
                                cumulative=not probe.reset)
        except (MeasureError, BenchError) as error:
            raise BenchError(f"deck {deck.name}: {error}; output in {folder}") from None
        return Timed(cpu=usage.ru_utime + usage.ru_stime, wall=wall, usages=usages,
                     values=values)

    def run_all(self, probes: list[Probe], repeat: int, progress: bool) -> None:
        """Every probe repeat times, interleaved so that slow spells spread over all."""
        order = [probe for _ in range(repeat) for probe in probes]
        failures = []
        done = 0
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(self.run, probe): probe for probe in order}
            for future in as_completed(futures):
                probe = futures[future]
                try:
                    probe.runs.append(future.result())
                except BenchError as error:
                    failures.append(str(error))
                done += 1
                if progress and done % 50 == 0:
                    click.echo(f"  {done} of {len(order)} timed runs", err=True)
        if failures:
            raise BenchError(f"{len(failures)} of {len(order)} timed runs failed:\n"
                             + "\n".join(failures[:20]))


# --------------------------------------------------------------------------
# Deck sets
# --------------------------------------------------------------------------

@dataclass
class ArcSet:
    corner: str
    cell: str
    arc: str
    loads: list[float]
    fixed: Probe
    plain: list[Probe]
    reset: list[Probe]


def estimates_from(values: dict, time_scale: float) -> tuple[Estimate, Estimate]:
    return (Estimate(values["r_d"] * time_scale, values["r_t"] * time_scale),
            Estimate(values["f_d"] * time_scale, values["f_t"] * time_scale))


def load_only(deck: Deck) -> Deck:
    # ngspice -b exits 1 when a deck runs no analysis, so the deck without
    # windows runs one op. It also pays the circuit set-up that every deck pays once.
    if deck.windows or deck.text.count("\n.endc") != 1:
        raise BenchError(f"deck {deck.name} is not an arc deck without windows")
    return dataclasses.replace(deck, text=deck.text.replace("\n.endc", "\nop\n.endc"))


def full_library(models_lib: Path, section: str, folder: Path) -> Path:
    """A one-line include that loads a whole section of the kit's combined models."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"full_{section}.spice"
    path.write_text(f'.lib "{Path(models_lib).resolve()}" {section}\n')
    return path


def build_sets(bench: Characterizer, config, corners, slew_positions, side_cell, side_corner,
               folder: Path):
    """Timed decks per arc and load column, and the side-by-side decks."""
    grid_slews = config.grid.slew_ns
    slews = [grid_slews[k] for k in slew_positions]
    arc_sets = []
    side = {}
    for corner in corners:
        subset = models.write_subset(config.kit.models, corner.nominal, bench.devices,
                                     bench.build / "models")
        contexts = {cell: bench.cell_context(cell, corner) for cell in config.cells}
        jobs = [job for cell in config.cells for job in bench.arc_jobs(contexts[cell], corner)]

        # same search and coarse decks as characterize, so they come from its cache
        bench.load_axes(jobs, corner, subset)
        coarse_work = [(job, list(itertools.product(job.index_1, job.index_2)), None)
                       for job in jobs]
        coarse = bench.run_chunked(coarse_work, corner, subset, "coarse")

        for (job, points, _), measured in zip(coarse_work, coarse):
            estimates = {point: estimates_from(values, bench.time_scale)
                         for point, values in zip(points, measured)}

            def arc_points(pairs):
                return [ArcPoint(label=f"s{slew:g}_l{load:g}", slew_ns=slew, load_pf=load,
                                 full_swing_s=bench.full_swing(slew), rise=estimates[(slew, load)][0],
                                 fall=estimates[(slew, load)][1]) for slew, load in pairs]

            key = (corner.name, job.cell.cell, f"{job.related_pin}->{job.output}")
            fixed = Probe(key + ("fixed",), load_only(bench.deck_for(job, corner, subset, [],
                                                                      "bench_fixed")))
            plain, reset = [], []
            for column, load in enumerate(job.index_2):
                deck = bench.deck_for(job, corner, subset,
                                      arc_points([(slew, load) for slew in slews]),
                                      f"bench_l{column}")
                plain.append(Probe(key + (column,), deck))
                reset.append(Probe(key + (column, "reset"), deck, reset=True))
            arc_sets.append(ArcSet(corner.name, job.cell.cell, key[2], list(job.index_2),
                                   fixed, plain, reset))

            if job.cell.cell != side_cell or corner.name != side_corner:
                continue
            pairs = list(itertools.product(slews, job.index_2))
            library = full_library(config.kit.models, corner.nominal, folder)
            side[key[2]] = {
                "product": [Probe(key + ("product", start),
                                  bench.deck_for(job, corner, subset,
                                                 arc_points(pairs[start:start + POINTS_PER_DECK]),
                                                 f"bench_chunk{start}"))
                            for start in range(0, len(pairs), POINTS_PER_DECK)],
                "subset_point": [Probe(key + ("subset_point", position),
                                       bench.deck_for(job, corner, subset, arc_points([pair]),
                                                      f"bench_point{position}"))
                                 for position, pair in enumerate(pairs)],
                "full_point": [Probe(key + ("full_point", position),
                                     bench.deck_for(job, corner, library, arc_points([pair]),
                                                    f"bench_full{position}"))
                               for position, pair in enumerate(pairs)],
            }
    return slews, arc_sets, side


# --------------------------------------------------------------------------
# Characterisation run
# --------------------------------------------------------------------------

def source_state() -> str:
    """Commit of the package folder, with a note when its tree has local changes."""
    folder = Path(__file__).resolve().parent
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=folder, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return f"{commit} with local changes" if changed else commit


def run_characterization(config_path: Path, folder: Path, corners: list[str], jobs: int):
    """guardsig characterize in a fresh folder, with its children's CPU around it."""
    if (folder / "cache").exists() and any((folder / "cache").iterdir()):
        raise BenchError(f"{folder}/cache is not empty; a characterisation served from a "
                         f"cache measures no cost, so give a fresh --build folder")
    command = [sys.executable, "-m", "guardsig.cli", "characterize", str(config_path),
               "--build", str(folder), "--jobs", str(jobs), "--quiet"]
    for corner in corners:
        command += ["--corner", corner]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return command, result, cpu, wall


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

def column_rows(arc_set: ArcSet) -> list[dict]:
    fixed = arc_set.fixed.cpu()
    rows = []
    for column, (plain, reset) in enumerate(zip(arc_set.plain, arc_set.reset)):
        edges = plain.edges
        fit = fit_cost([(0, fixed), (edges, plain.cpu())])
        usages = [usage for run in plain.runs[:1] for usage in run.usages]
        tran = median([sum(usage.trantime for usage in run.usages) for run in plain.runs],
                      "transient time")
        rows.append({
            "corner": arc_set.corner, "cell": arc_set.cell, "arc": arc_set.arc,
            "column": column, "load_pf": arc_set.loads[column], "edges": edges,
            "fixed_s": fixed, "deck_cpu_s": plain.cpu(), "edge_s": fit.per_edge,
            "reset_s": (reset.cpu() - plain.cpu()) / edges,
            "points_per_edge": sum(usage.tranpoints for usage in usages) / edges,
            "iterations_per_edge": sum(usage.traniter for usage in usages) / edges,
            "tran_share": tran / plain.wall(),
            "counts_vary": any([usage.tranpoints for usage in run.usages]
                               != [usage.tranpoints for usage in usages]
                               for run in plain.runs + reset.runs),
        })
    return rows


def arc_summary(arc_set: ArcSet) -> dict:
    pairs = [(plain.edges, plain.cpu(), reset.cpu())
             for plain, reset in zip(arc_set.plain, arc_set.reset)]
    cpu = sum(plain.cpu() for plain in arc_set.plain)
    edges = sum(plain.edges for plain in arc_set.plain)
    summary = {"corner": arc_set.corner, "cell": arc_set.cell, "arc": arc_set.arc,
               "fixed_s": arc_set.fixed.cpu(), "edges": edges,
               "edge_s": (cpu - arc_set.fixed.cpu() * len(arc_set.plain)) / edges}
    try:
        summary["reset_s"] = reset_cost(pairs)
    except BenchError as error:
        summary["reset_s"] = None
        summary["error"] = f"{arc_set.corner} {arc_set.cell} {arc_set.arc}: {error}"
    return summary


def spread(probes: list[Probe]) -> float:
    """Median over probes of the largest over the smallest CPU time of its repeats."""
    ratios = [max(run.cpu for run in probe.runs) / min(run.cpu for run in probe.runs)
              for probe in probes if len(probe.runs) > 1]
    return statistics.median(ratios) if ratios else float("nan")


def side_rows(side: dict) -> list[dict]:
    rows = []
    for way in ("product", "subset_point", "full_point"):
        probes = [probe for ways in side.values() for probe in ways[way]]
        edges = sum(probe.edges for probe in probes)
        cpu = sum(probe.cpu() for probe in probes)
        differences = []
        for ways in side.values():
            product_values = dict(item for probe in ways["product"]
                                  for item in _point_values(probe))
            for probe in ways[way]:
                for label, values in _point_values(probe):
                    for name, value in values.items():
                        differences.append(abs(value - product_values[label][name]))
        rows.append({"way": way, "decks": len(probes), "edges": edges, "cpu_s": cpu,
                     "edge_s": cpu / edges, "wall_s": sum(probe.wall() for probe in probes),
                     "max_difference_ps": max(differences) * 1e12})
    return rows


def _point_values(probe: Probe):
    """(point label, {d and t of each edge}) for every point of a deck."""
    values = probe.runs[0].values
    labels = dict.fromkeys(window.point.rsplit(" input ", 1)[0] for window in probe.deck.windows)
    return [(label, {suffix: values[f"p{position}_{suffix}"]
                     for suffix in ("r_d", "r_t", "f_d", "f_t")})
            for position, label in enumerate(labels)]


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

@click.command("bench")
@click.argument("config_path", type=click.Path(path_type=Path))
@click.option("--build", type=click.Path(path_type=Path), default=Path("build/bench"),
              show_default=True, help="Own folder for the characterisation and the timed runs.")
@click.option("--jobs", type=int, default=2, show_default=True,
              help="ngspice processes at a time.")
@click.option("--record", type=click.Path(path_type=Path), default=None,
              help="Read the characterisation cost from this characterize.json instead of "
                   "running one.")
@click.option("--corner", "corner_names", multiple=True, help="Only these corners (repeatable).")
@click.option("--slews", default=",".join(str(k) for k in DEFAULT_SLEWS), show_default=True,
              help="Positions in grid.slew_ns of the slews timed in every load column.")
@click.option("--repeat", type=int, default=3, show_default=True,
              help="Runs of every timed deck; the median CPU time is used.")
@click.option("--side-cell", default="sky130_fd_sc_hd__lpflow_isobufsrc_8", show_default=True)
@click.option("--side-corner", default="typical", show_default=True)
@click.option("--quiet", is_flag=True, help="No progress lines.")
def bench(config_path, build, jobs, record, corner_names, slews, repeat, side_cell,
          side_corner, quiet):
    """Measure ngspice time per edge and per reset, and the cost of a characterisation."""
    try:
        report = measure(config_path, build, jobs, record, corner_names, slews, repeat,
                         side_cell, side_corner, quiet)
    except ERRORS as error:
        raise click.ClickException(str(error)) from None
    if report["failed"]:
        raise click.ClickException("characterisation failed: " + report["failed"])


def measure(config_path, build, jobs, record, corner_names, slews, repeat, side_cell,
            side_corner, quiet) -> dict:
    if jobs < 1 or repeat < 1:
        raise BenchError("--jobs and --repeat must be at least 1")
    config = configuration.load(config_path)
    corners = [config.corner(name) for name in corner_names] if corner_names \
        else list(config.corners)
    try:
        slew_positions = [int(word) for word in slews.split(",")]
    except ValueError:
        raise BenchError(f"--slews {slews!r} is not a list of positions") from None
    if not slew_positions or any(not 0 <= k < len(config.grid.slew_ns) for k in slew_positions):
        raise BenchError(f"--slews {slews!r} lies outside grid.slew_ns "
                         f"({len(config.grid.slew_ns)} slews)")
    if side_cell not in config.cells:
        raise BenchError(f"--side-cell {side_cell} is not a cell of {config_path}")
    if side_corner not in [corner.name for corner in corners]:
        raise BenchError(f"--side-corner {side_corner} is not among the corners measured")

    build = Path(build).resolve()
    characterize_folder = build / "characterize"
    report = {"config": str(config_path), "commit": source_state(),
              "cores": len(os.sched_getaffinity(0)), "workers": jobs,
              "ngspice": ngspice_version(), "load_average_start": os.getloadavg(),
              "repeat": repeat, "failed": ""}

    # whole characterisation
    if record is not None:
        report["characterization"] = {"source": str(record),
                                      "corners": read_record(record, [c.name for c in corners])}
    else:
        command, result, cpu, wall = run_characterization(
            Path(config_path), characterize_folder, [corner.name for corner in corners], jobs)
        entry = {"source": " ".join(command[2:]), "exit": result.returncode,
                 "process_cpu_s": cpu, "process_wall_s": wall,
                 "stdout": result.stdout, "stderr": result.stderr[-4000:]}
        names = [corner.name for corner in corners]
        if result.returncode != 0:
            report["failed"] = f"exit {result.returncode}: {result.stderr.strip()[-2000:]}"
            try:
                done = json.loads((characterize_folder / "characterize.json").read_text())
            except (OSError, ValueError):
                done = {}
            names = [name for name in names if name in done]
        entry["corners"] = read_record(characterize_folder / "characterize.json", names) \
            if names else {}
        report["characterization"] = entry

    # timed decks
    runner = Runner(characterize_folder, jobs=jobs, progress=False)
    characterizer = Characterizer(config, characterize_folder, runner)
    slew_values, arc_sets, side = build_sets(characterizer, config, corners, slew_positions,
                                             side_cell, side_corner, build / "models")
    report["setup_decks"] = {"simulated": runner.simulated, "cached": runner.cached}
    if not quiet:
        click.echo(f"set-up: {runner.cached} decks from the characterisation cache, "
                   f"{runner.simulated} simulated", err=True)
    report["slews_ns"] = slew_values

    probes = []
    for arc_set in arc_sets:
        probes += [arc_set.fixed] + arc_set.plain + arc_set.reset
    side_probes = [probe for ways in side.values() for way in ways.values() for probe in way]
    timer = Timer(build / "run", jobs)
    started = time.monotonic()
    timer.run_all(probes, repeat, progress=not quiet)
    timer.run_all(side_probes, 1, progress=not quiet)
    report["timed_wall_s"] = time.monotonic() - started
    report["load_average_end"] = os.getloadavg()

    report["columns"] = [row for arc_set in arc_sets for row in column_rows(arc_set)]
    report["arcs"] = [arc_summary(arc_set) for arc_set in arc_sets]
    report["repeat_spread"] = spread(probes)
    report["reset_max_difference_ps"] = max(
        abs(reset.runs[0].values[name] - plain.runs[0].values[name]) * 1e12
        for arc_set in arc_sets for plain, reset in zip(arc_set.plain, arc_set.reset)
        for name in plain.deck.expected)
    report["side"] = {"cell": side_cell, "corner": side_corner, "rows": side_rows(side)}
    report["errors"] = [row["error"] for row in report["arcs"] if "error" in row]

    build.mkdir(parents=True, exist_ok=True)
    (build / "bench.json").write_text(json.dumps(report, indent=2))
    click.echo(render_report(report))
    if report["errors"]:
        raise BenchError("\n".join(report["errors"]))
    return report


def render_report(report: dict) -> str:
    lines = [f"source: {report['commit']}; configuration {report['config']}",
             f"machine: {report['cores']} cores, load average {report['load_average_start'][0]:.1f} "
             f"at start and {report['load_average_end'][0]:.1f} at end; {report['ngspice']}",
             f"timed decks: {report['workers']} ngspice processes at a time, median of "
             f"{report['repeat']} runs (largest over smallest CPU of a deck's runs, median "
             f"{report['repeat_spread']:.2f}); slews {report['slews_ns']} ns",
             ""]

    # characterisation
    entry = report["characterization"]
    lines.append(f"characterisation: {entry['source']}")
    if "process_cpu_s" in entry:
        lines.append(f"  whole process: {entry['process_cpu_s']:.1f} CPU s, "
                     f"{entry['process_wall_s']:.1f} s wall, exit {entry['exit']}")
    lines.append(f"  {'corner':<10} {'edges':>7} {'decks':>6} {'ngspice s':>10} {'python s':>9} "
                 f"{'wall s':>8} {'workers':>7} {'s/edge':>7} {'ngspice':>7}")
    for name, row in entry["corners"].items():
        cpu = row["ngspice_cpu_s"] + row["python_cpu_s"]
        lines.append(f"  {name:<10} {row['edges_simulated']:>7} {row['decks_simulated']:>6} "
                     f"{row['ngspice_cpu_s']:>10.1f} {row['python_cpu_s']:>9.1f} "
                     f"{row['wall_s']:>8.1f} {row['workers']:>7} "
                     f"{cpu / row['edges_simulated']:>7.4f} {row['ngspice_cpu_s'] / cpu:>7.1%}")
    rows = list(entry["corners"].values())
    if rows:
        edges = sum(row["edges_simulated"] for row in rows)
        ngspice = sum(row["ngspice_cpu_s"] for row in rows)
        python = sum(row["python_cpu_s"] for row in rows)
        lines.append(f"  {'total':<10} {edges:>7} {sum(row['decks_simulated'] for row in rows):>6} "
                     f"{ngspice:>10.1f} {python:>9.1f} {sum(row['wall_s'] for row in rows):>8.1f} "
                     f"{max(row['workers'] for row in rows):>7} "
                     f"{(ngspice + python) / edges:>7.4f} {ngspice / (ngspice + python):>7.1%}")
    lines.append("")

    # per load column
    lines.append("per load column (ngspice CPU, ms):")
    lines.append(f"  {'corner':<10} {'cell':<38} {'arc':<10} {'col':>3} {'load pF':>9} "
                 f"{'edge ms':>8} {'reset ms':>8} {'points':>7} {'iters':>7} {'tran':>6}")
    for row in report["columns"]:
        lines.append(f"  {row['corner']:<10} {row['cell']:<38} {row['arc']:<10} "
                     f"{row['column']:>3} {row['load_pf']:>9.5f} {row['edge_s'] * 1e3:>8.1f} "
                     f"{row['reset_s'] * 1e3:>8.1f} {row['points_per_edge']:>7.0f} "
                     f"{row['iterations_per_edge']:>7.0f} {row['tran_share']:>6.1%}")
    lines.append("")
    lines.append("per arc (fixed is the deck without windows):")
    lines.append(f"  {'corner':<10} {'cell':<38} {'arc':<10} {'fixed ms':>8} {'edge ms':>8} "
                 f"{'reset ms':>8}")
    for row in report["arcs"]:
        lines.append(f"  {row['corner']:<10} {row['cell']:<38} {row['arc']:<10} "
                     f"{row['fixed_s'] * 1e3:>8.0f} {row['edge_s'] * 1e3:>8.1f} "
                     + (f"{row['reset_s'] * 1e3:>8.1f}" if row["reset_s"] is not None
                        else f"{'unresolved':>8}"))
    lines.append(f"  largest measure difference with and without reset: "
                 f"{report['reset_max_difference_ps']:.3g} ps")
    varying = [row for row in report["columns"] if row["counts_vary"]]
    lines.append(f"  columns whose time point counts differ between runs: {len(varying)} of "
                 f"{len(report['columns'])}")
    setup = report["setup_decks"]
    lines.append(f"  set-up decks (search and coarse): {setup['cached']} from the cache, "
                 f"{setup['simulated']} simulated")
    lines.append("")

    # side by side
    side = report["side"]
    lines.append(f"side by side, {side['cell']} at {side['corner']}:")
    lines.append(f"  {'way':<14} {'decks':>5} {'edges':>5} {'CPU s':>7} {'ms/edge':>8} "
                 f"{'wall s':>7} {'max diff ps':>11}")
    for row in side["rows"]:
        lines.append(f"  {row['way']:<14} {row['decks']:>5} {row['edges']:>5} "
                     f"{row['cpu_s']:>7.1f} {row['edge_s'] * 1e3:>8.1f} {row['wall_s']:>7.1f} "
                     f"{row['max_difference_ps']:>11.4f}")
    return "\n".join(lines)
