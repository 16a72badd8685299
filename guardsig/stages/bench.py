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
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import click

from ..core import config as configuration
from ..library import figuresfile
from ..spice.measure import MeasureError, collect
from ..spice.runner import Deck, Runner, ngspice_version, source_state
from . import nominal, refine
from .benchreport import (BenchError, arc_summary, column_rows, median, read_record, render_report,
                          reset_difference, side_rows, spread)
from .session import POINTS_PER_DECK, Session, Subsets, config_hash

RUSAGE_MARK = "guardsig_rusage"
RUSAGE_LINES = {
    "trantime":   (re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$"), float),
    "tranpoints": (re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$"), int),
    "traniter":   (re.compile(r"^\s*Transient iterations\s*=\s*(\S+)\s*$"), int),
}
DEFAULT_SLEWS = (0, 3, 6)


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
            self._local.folder = folder
        return folder

    def run(self, probe: Probe) -> Timed:
        folder = self._workdir()
        deck = probe.deck
        (folder / ".spiceinit").write_text(deck.init)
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


def build_sets(session: Session, corners, slew_positions, side_cell, side_corner,
               folder: Path):
    """Timed decks per arc and load column, and the side-by-side decks."""
    config = session.config
    slews = [config.grid.slew_ns[k] for k in slew_positions]
    arc_sets = []
    side = {}
    for corner in corners:
        subset = session.subset(corner.nominal)
        _, jobs = session.corner_jobs(corner, list(config.cells))

        # starting grid, windows from a sparse coarse pass
        refine.load_axes(session, jobs, corner, subset)
        for job, estimates in zip(jobs, nominal.window_estimates(session, jobs, corner, subset)):

            def deck(pairs, tag, models=subset):
                return session.deck(job, corner, models, session.arc_points(pairs, estimates),
                                    tag)

            key = (corner.name, job.cell.cell, job.arc)
            fixed = Probe(key + ("fixed",), load_only(deck([], "bench_fixed")))
            plain, reset = [], []
            for column, load in enumerate(job.index_2):
                timed = deck([(slew, load) for slew in slews], f"bench_l{column}")
                plain.append(Probe(key + (column,), timed))
                reset.append(Probe(key + (column, "reset"), timed, reset=True))
            arc_sets.append(ArcSet(corner.name, job.cell.cell, job.arc, list(job.index_2),
                                   fixed, plain, reset))

            if job.cell.cell != side_cell or corner.name != side_corner:
                continue
            pairs = list(itertools.product(slews, job.index_2))
            library = Subsets.whole(corner.nominal,
                                    full_library(config.kit.models, corner.nominal, folder),
                                    [job.cell.cell])
            side[job.arc] = {
                "product": [Probe(key + ("product", start),
                                  deck(pairs[start:start + POINTS_PER_DECK], f"bench_chunk{start}"))
                            for start in range(0, len(pairs), POINTS_PER_DECK)],
                "subset_point": [Probe(key + ("subset_point", position),
                                       deck([pair], f"bench_point{position}"))
                                 for position, pair in enumerate(pairs)],
                "full_point": [Probe(key + ("full_point", position),
                                     deck([pair], f"bench_full{position}", library))
                               for position, pair in enumerate(pairs)],
            }
    return slews, arc_sets, side


# --------------------------------------------------------------------------
# Characterisation run
# --------------------------------------------------------------------------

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
# Measurement
# --------------------------------------------------------------------------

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
    digest = config_hash(config)
    characterize_folder = build / "characterize"
    report = {"config": str(config_path), "commit": source_state(),
              "cores": len(os.sched_getaffinity(0)), "workers": jobs,
              "ngspice": ngspice_version(), "load_average_start": os.getloadavg(),
              "repeat": repeat, "failed": ""}

    # whole characterisation
    if record is not None:
        report["characterization"] = {"source": str(record),
                                      "corners": read_record(record, [c.name for c in corners],
                                                             digest)}
    else:
        command, result, cpu, wall = run_characterization(
            Path(config_path), characterize_folder, [corner.name for corner in corners], jobs)
        entry = {"source": " ".join(command[2:]), "exit": result.returncode,
                 "process_cpu_s": cpu, "process_wall_s": wall,
                 "stdout": result.stdout, "stderr": result.stderr[-4000:]}
        names = [corner.name for corner in corners]
        if result.returncode != 0:
            report["failed"] = f"exit {result.returncode}: {result.stderr.strip()[-2000:]}"
            done = figuresfile.load(figuresfile.path_of(characterize_folder))
            names = [name for name in names if name in done
                     and done[name]["status"] == figuresfile.WRITTEN
                     and done[name]["config_hash"] == digest]
        entry["corners"] = read_record(figuresfile.path_of(characterize_folder), names,
                                       digest) if names else {}
        report["characterization"] = entry

    # timed decks
    runner = Runner(characterize_folder, jobs=jobs, progress=False)
    session = Session(config, characterize_folder, runner)
    slew_values, arc_sets, side = build_sets(session, corners, slew_positions, side_cell,
                                             side_corner, build / "models")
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
    report["reset_max_difference_ps"] = reset_difference(arc_sets)
    report["side"] = {"cell": side_cell, "corner": side_corner, "rows": side_rows(side)}
    report["errors"] = [row["error"] for row in report["arcs"] if "error" in row]

    build.mkdir(parents=True, exist_ok=True)
    (build / "bench.json").write_text(json.dumps(report, indent=2))
    click.echo(render_report(report))
    if report["errors"]:
        raise BenchError("\n".join(report["errors"]))
    return report
