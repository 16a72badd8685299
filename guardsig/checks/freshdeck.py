# --------------------------------------------------------------------------
# freshdeck.py   written tables against single-point fresh decks
# --------------------------------------------------------------------------

from __future__ import annotations

import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import click

from ..core import config as configuration
from ..core.config import Config, Corner
from ..core.errors import GuardsigError
from ..core.names import TABLES
from ..library import figuresfile
from ..library.arcs import WrittenArc, WrittenArcs, WrittenLibraryError, read_arcs, time_scale
from ..spice import buildlock
from ..spice.cost import Stage
from ..spice.decks import missed_windows
from ..spice.runner import Deck, Interrupted, Runner
from ..stages.session import ArcJob, Session, config_hash

RELATIVE_BOUND   = 1e-3
ABSOLUTE_BOUND_S = 0.1e-12
FOLDER           = "fresh"
LEFT_OUT         = "LEFT OUT"


class FreshDeckError(GuardsigError):
    pass


# --------------------------------------------------------------------------
# Point of an arc
# --------------------------------------------------------------------------

# The point is the centre of the index, index_1[len // 2] by index_2[len // 2].
# A fixed point gives the same deck on every run, so a miss can be run again as it was.
def centre(arc: WrittenArc) -> tuple[float, float]:
    return arc.index_1[len(arc.index_1) // 2], arc.index_2[len(arc.index_2) // 2]


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

@dataclass
class Row:
    corner: str
    cell: str
    arc: str
    table: str
    slew: float | None
    load: float | None
    written: float | None = None
    fresh: float | None = None
    error: float | None = None
    allowed: float | None = None
    verdict: str = "ERROR"
    note: str = ""

    @property
    def margin(self) -> float | None:
        if self.error is None or self.allowed is None:
            return None
        return abs(self.error) / self.allowed


def allowed_error(written: float, time_scale: float) -> float:
    """0.1 % of the written value or 0.1 ps, in library time units."""
    return max(RELATIVE_BOUND * abs(written), ABSOLUTE_BOUND_S / time_scale)


def compare(corner: str, cell: str, arc: str, slew: float, load: float, written: dict,
            fresh: dict, time_scale: float) -> list[Row]:
    """One row per table; a value that is missing or not a number is an error."""
    rows = []
    for table in TABLES:
        value, again = written.get(table), fresh.get(table)
        row = Row(corner, cell, arc, table, slew, load, value, again)
        numbers = [item for item in (value, again)
                   if isinstance(item, (int, float)) and not isinstance(item, bool)
                   and math.isfinite(item)]
        if len(numbers) != 2:
            row.note = f"written {value!r} or fresh {again!r} is not a number"
            rows.append(row)
            continue
        row.error = again - value
        row.allowed = allowed_error(value, time_scale)
        row.verdict = "PASS" if abs(row.error) <= row.allowed else "FAIL"
        rows.append(row)
    return rows


def worst(rows: list[Row]) -> Row | None:
    """The compared row farthest past or nearest to its bound."""
    compared = [row for row in rows if row.margin is not None]
    return max(compared, key=lambda row: row.margin, default=None)


def failed_rows(corner: str, job: ArcJob, arc: WrittenArc, slew: float, load: float,
                note: str) -> list[Row]:
    written = arc.values_at(slew, load)
    return [Row(corner, job.cell.cell, job.arc, table, slew, load, written[table], note=note)
            for table in TABLES]


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

@dataclass
class Plan:
    corner: Corner
    job: ArcJob
    arc: WrittenArc
    slew: float
    load: float
    deck: Deck


def plan_corner(session: Session, corner: Corner, library: WrittenArcs, cells: list[str]
                ) -> tuple[list[Plan], list[Row], list[str]]:
    """Single-point decks of every written arc of the cells at one corner, the
    rows of arcs left out, and every arc or cell that does not match."""
    where = f"corner {corner.name}: library {library.path}"
    problems = []
    if library.corner != corner.name:
        return [], [], [f"{where} is written for corner {library.corner}"]
    if not math.isclose(library.time_scale, session.time_scale, rel_tol=1e-12) or \
            not math.isclose(library.capacitance_scale, session.cap_scale, rel_tol=1e-12):
        return [], [], [f"{where} has other time or capacitance units than the kit's "
                        f"{session.header.time_unit} and {session.header.capacitive_load_unit}"]

    # cells of both sides
    for cell in sorted(library.cells - set(session.config.cells)):
        problems.append(f"{where} holds cell {cell}, which {session.config.path} does not "
                        f"characterise")
    for cell in cells:
        if cell not in library.cells:
            problems.append(f"{where} holds no cell {cell}")
    held = [cell for cell in cells if cell in library.cells]
    if not held:
        return [], [], problems
    _, jobs = session.corner_jobs(corner, held)
    subset = session.subset(corner.nominal)

    # arcs of both sides
    plans, rows = [], []
    for job in jobs:
        key = (job.cell.cell, job.arc)
        arc = library.arcs.get(key)
        if arc is None and key in library.left_out:
            rows.append(Row(corner.name, job.cell.cell, job.arc, "-", None, None,
                            verdict=LEFT_OUT, note=f"no timing group, so not checked "
                                                   f"({library.left_out[key]})"))
            continue
        if arc is None:
            problems.append(f"{where} lacks arc {job.arc} of cell {job.cell.cell}")
            continue
        slew, load = centre(arc)
        estimates = session.estimates(arc.values_at(slew, load), job.sense)
        points = session.arc_points([(slew, load)], {(slew, load): estimates})
        plans.append(Plan(corner, job, arc, slew, load,
                          session.deck(job, corner, subset, points, "fresh")))
    known = {(job.cell.cell, job.arc) for job in jobs}
    for cell, arc in sorted(library.arcs):
        if cell in held and (cell, arc) not in known:
            problems.append(f"{where} holds arc {arc} of cell {cell}, which the kit's "
                            f"cell does not define")
    return plans, rows, problems


def plan_rows(session: Session, plan: Plan, result: dict | str) -> list[Row]:
    corner, job = plan.corner.name, plan.job
    if isinstance(result, str):
        return failed_rows(corner, job, plan.arc, plan.slew, plan.load, result)

    # Windows are sized from the written values, so a window that misses its
    # edge means the fresh run is nowhere near the written table.
    missed = missed_windows(plan.deck, result)
    if missed:
        return failed_rows(corner, job, plan.arc, plan.slew, plan.load,
                           f"deck {plan.deck.name}: windows {', '.join(sorted(missed))} "
                           f"missed their edge")
    fresh = session.measures(result, "p0", job.sense)
    return compare(corner, job.cell.cell, job.arc, plan.slew, plan.load,
                   plan.arc.values_at(plan.slew, plan.load), fresh, session.time_scale)


# --------------------------------------------------------------------------
# Check
# --------------------------------------------------------------------------

@dataclass
class Result:
    rows: list[Row]
    problems: list[str]
    decks: int
    time_scale: float


def fresh_folder(build: Path) -> Path:
    """BUILD/fresh, emptied, so that no deck is served from a cache."""
    folder = Path(build) / FOLDER
    try:
        if folder.is_symlink() or folder.is_file():
            folder.unlink()
        elif folder.exists():
            shutil.rmtree(folder)
    except OSError as error:
        raise FreshDeckError(f"fresh build folder {folder} cannot be emptied: "
                             f"{error.strerror or error}") from None
    buildlock.check_writable(folder, "fresh build folder")
    return folder


def check(config: Config, corners: list[Corner], libraries: dict[str, Path], cells: list[str],
          runner: Runner, build: Path) -> Result:
    """Rows of every corner's written arcs against fresh decks run in build."""
    problems, read = [], {}
    for corner in corners:
        try:
            read[corner.name] = read_arcs(libraries[corner.name])
        except WrittenLibraryError as error:
            problems.append(f"corner {corner.name}: {error}")
    if not read:
        return Result([], problems, 0, time_scale(config.kit.liberty))

    session = Session(config, build, runner)
    plans, rows = [], []
    for corner in corners:
        if corner.name in read:
            corner_plans, left_out, corner_problems = plan_corner(session, corner,
                                                                  read[corner.name], cells)
            plans += corner_plans
            rows += left_out
            problems += corner_problems

    results = runner.run([plan.deck for plan in plans], label="fresh decks",
                         keep_failures=True)
    for plan, result in zip(plans, results):
        rows += plan_rows(session, plan, result)
    return Result(rows, problems, len(plans), session.time_scale)


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

def _number(value: float | None, scale: float = 1.0, digits: int = 7) -> str:
    return "-" if value is None else f"{value * scale:.{digits}g}"


def table(result: Result) -> str:
    """Aligned text table, slew and written values in library units, errors in ps."""
    picoseconds = result.time_scale * 1e12
    header = ("corner", "cell", "arc", "table", "slew", "load", "written", "fresh",
              "error ps", "allowed ps", "verdict", "note")
    lines = [header]
    for row in result.rows:
        lines.append((row.corner, row.cell.removeprefix("sky130_fd_sc_hd__"), row.arc,
                      row.table, _number(row.slew), _number(row.load), _number(row.written),
                      _number(row.fresh), _number(row.error, picoseconds, 4),
                      _number(row.allowed, picoseconds, 4), row.verdict, row.note))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header) - 1)]
    return "\n".join(("  ".join(value.ljust(width) for value, width in zip(line, widths))
                      + "  " + line[-1]).rstrip() for line in lines)


def row_line(row: Row, time_scale: float) -> str:
    place = f"{row.corner} {row.cell} {row.arc} {row.table} at slew {_number(row.slew)}, " \
            f"load {_number(row.load)}"
    if row.error is None:
        return f"{place}: {row.verdict} {row.note}"
    picoseconds = time_scale * 1e12
    return (f"{place}: {row.verdict}, written {_number(row.written)}, fresh "
            f"{_number(row.fresh)}, off by {_number(row.error, picoseconds, 4)} ps against "
            f"{_number(row.allowed, picoseconds, 4)} ps")


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def given_libraries(libraries: dict[str, Path], expected: str, config_path: Path) -> None:
    """Refuse a given library written under another configuration, whose fresh
    decks would differ from the ones that made its tables."""
    for library in libraries.values():
        written = figuresfile.library_hash(library)
        if written is not None and written != expected:
            raise FreshDeckError(f"library {library} carries configuration hash {written}, "
                                 f"not {expected} of {config_path}")


@click.command()
@click.argument("config_path", type=click.Path(path_type=Path))
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="Build folder; the decks run in BUILD/fresh, emptied first.")
@click.option("--lib", "library_folder", type=click.Path(path_type=Path), default=None,
              help="Folder of the written libraries; BUILD/lib by default.")
@click.option("--corner", "corners", multiple=True, help="Only these corners (repeatable).")
@click.option("--cell", "cells", multiple=True, help="Only these cells (repeatable).")
@click.option("--jobs", type=click.IntRange(min=0), default=None,
              help="Workers, 0 for one per core; default from the configuration.")
@click.option("--quiet", is_flag=True, help="No progress bar or progress lines.")
def command(config_path, build, library_folder, corners, cells, jobs, quiet):
    """Run the centre point of every written arc alone, in a build folder
    without a cache, and compare it with the written tables (0.1 % or 0.1 ps)."""
    try:
        config = configuration.load(config_path)
        selected = [config.corner(name) for name in corners] if corners else list(config.corners)
        unknown = sorted(set(cells) - set(config.cells))
        if unknown:
            raise configuration.ConfigError(f"{config_path}: {', '.join(unknown)} is not among "
                                            f"the cells")
        folder = Path(library_folder) if library_folder else Path(build) / "lib"
        libraries = {corner.name: folder / f"guardsig_{corner.name}.lib" for corner in selected}
        with buildlock.hold(build, f"guardsig freshdeck {config_path}"):
            # libraries of the build folder must be this configuration's own
            if library_folder is None:
                for corner in selected:
                    figuresfile.corner_entry(figuresfile.path_of(build), corner.name,
                                             config_hash(config))
            else:
                given_libraries(libraries, config_hash(config), config_path)
            fresh = fresh_folder(build)
            runner = Runner(fresh, jobs=config.jobs if jobs is None else jobs,
                            progress=not quiet)
            stage = Stage(runner)
            result = check(config, selected, libraries, list(cells) or list(config.cells),
                           runner, fresh)
            figures = stage.figures()
    except Interrupted as error:
        click.echo(str(error), err=True)
        raise SystemExit(error.status) from None
    except GuardsigError as error:
        raise click.ClickException(str(error)) from None

    click.echo(table(result))
    largest = worst(result.rows)
    if largest is not None:
        click.echo(f"\nlargest error against its bound: {row_line(largest, result.time_scale)}")
    click.echo(f"simulated {runner.simulated} decks, {runner.cached} from the cache")
    click.echo(f"fresh-deck stage: {Stage.line(figures)}")
    failed = [row for row in result.rows if row.verdict in ("FAIL", "ERROR")]
    if result.problems or failed:
        lines = [f"{len(result.problems)} problems with the libraries and {len(failed)} table "
                 f"values not reproduced"]
        lines += result.problems
        lines += [row_line(row, result.time_scale) for row in failed]
        raise click.ClickException("\n".join(lines))
