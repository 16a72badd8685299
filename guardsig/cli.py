# --------------------------------------------------------------------------
# cli.py   guardsig command line
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import sys
from pathlib import Path

import click

from .checks import figures as figures_stage, freshdeck, lvfreport, sigmacheck as sigma_stage
from .core import config as configuration
from .core.errors import GuardsigError
from .diff import sides as diff_stage
from .diff.report import write_report
from .library import figuresfile, readback
from .spice import buildlock
from .spice.cost import Stage
from .spice.runner import Interrupted, Runner, ngspice_version, source_state
from .stages import bench as cost, characterize as corners_stage, crosscheck as cross_stage, record
from .stages.latch import tables as latch_tables
from .stages.session import Session, config_hash

BUILD = click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
                     show_default=True, help="Folder for run folders, cache and libraries.")
JOBS  = click.option("--jobs", type=click.IntRange(min=0), default=None,
                     help="Workers, 0 for one per core; default from the configuration.")
QUIET = click.option("--quiet", is_flag=True, help="No progress bar or progress lines.")


class Commands(click.Group):
    """Ctrl-C outside a run of decks exits 130 as inside one, not as click's abort."""

    def invoke(self, context):
        try:
            return super().invoke(context)
        except KeyboardInterrupt:
            click.echo("interrupted by SIGINT", err=True)
            raise SystemExit(130) from None


@click.group(cls=Commands)
def main():
    """guardsig: LVF regression bench for sky130_fd_sc_hd lpflow cells."""


# --------------------------------------------------------------------------
# Shared pieces
# --------------------------------------------------------------------------

def default_record(config_path: Path) -> Path:
    return Path("grids") / f"{Path(config_path).stem}.toml"


def record_for(config: configuration.Config, config_path: Path,
               given: Path | None) -> Path:
    """Indices of record: the one given, the configuration's own, or its base's."""
    if given is not None:
        return given
    own = default_record(config_path)
    if own.exists():
        return own
    base = config.base
    while base is not None:
        candidate = default_record(base)
        if candidate.exists():
            click.echo(f"indices of record: {candidate}, of base {base.name}, as "
                       f"{config_path} has none of its own", err=True)
            return candidate
        base = configuration.load(base).base
    raise record.RecordError(
        f"{config_path} has no indices of record ({own}) and no base configuration that has "
        f"them; name a base in the file (base = \"baseline.toml\") or give --record "
        f"grids/baseline.toml, and run guardsig grid {config_path} only to refine every arc "
        f"afresh")


def fail(error: GuardsigError):
    """Exit status 128 + signal for an interrupt, otherwise a message and status 1."""
    if isinstance(error, Interrupted):
        click.echo(str(error), err=True)
        raise SystemExit(error.status)
    raise click.ClickException(str(error))


def pending_keys(path: Path) -> set[str]:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise click.ClickException(f"pending list {path} cannot be read: {error}") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def runner_for(config: configuration.Config, build: Path, jobs: int | None,
               quiet: bool) -> Runner:
    return Runner(build, jobs=config.jobs if jobs is None else jobs, progress=not quiet)


# --------------------------------------------------------------------------
# Characterisation and indices
# --------------------------------------------------------------------------

@main.command()
@click.argument("config_path", type=click.Path(path_type=Path))
@BUILD
@click.option("--record", "record_path", type=click.Path(path_type=Path), default=None,
              help="Indices of record; default grids/NAME.toml for configs/NAME.toml.")
@click.option("--corner", "corners", multiple=True, help="Only these corners (repeatable).")
@JOBS
@click.option("--pending", type=click.Path(path_type=Path), default=None,
              help="Pending list that must name every arc left out (key grid:CORNER:CELL:ARC).")
@click.option("--samples", type=int, default=None,
              help="Monte Carlo samples, 50 to 200; default montecarlo.samples (200 for a "
                   "release library).")
@click.option("--record-fresh", is_flag=True,
              help="Stop before any simulation when an entry of the record is stale.")
@QUIET
def characterize(config_path, build, record_path, corners, jobs, pending, samples, record_fresh,
                 quiet):
    """Characterise every cell at every corner on the indices of record and
    write build/lib/guardsig_CORNER.lib."""
    try:
        config = configuration.load(config_path)
        if samples is None:
            samples = config.montecarlo.samples
        else:
            samples = configuration.sample_count(samples, "--samples")
        indices = record.read(record_for(config, config_path, record_path))
        selected = [config.corner(name) for name in corners] if corners else list(config.corners)
        listed = pending_keys(pending) if pending else None
        command = f"guardsig characterize {config_path} --samples {samples}"
        with buildlock.hold(build, command):
            for folder in ("lib", "lvf"):
                buildlock.check_writable(build / folder, "library folder")
            runner = runner_for(config, build, jobs, quiet)
            session = Session(config, build, runner)
            stale = corners_stage.stale_entries(session, selected, indices) if record_fresh else []
            if stale:
                raise record.RecordError(
                    f"{len(stale)} entries of {indices.path} are stale, and refining them here "
                    f"would cost far more than the recorded points:\n  " + "\n  ".join(stale)
                    + "\nrun make grid (guardsig grid) and commit the new record")
            # the shipped span is read before anything is simulated
            session.span
            failed, unlisted = [], []
            made = f"{command} at commit {source_state()}"
            for corner in selected:
                if not corners_stage.characterize_corner(session, build, corner, indices,
                                                         samples, made, listed, unlisted):
                    failed.append(corner.name)
            click.echo(f"simulated {runner.simulated} decks ({runner.edges} edges), "
                       f"{runner.cached} from the cache")
        if failed:
            raise click.ClickException(f"corners failed: {', '.join(failed)}")
        if unlisted:
            raise click.ClickException(f"arcs left out but not on {pending}: {', '.join(unlisted)}")
    except GuardsigError as error:
        fail(error)


@main.command("grid")
@click.argument("config_path", type=click.Path(path_type=Path))
@BUILD
@click.option("--record", "record_path", type=click.Path(path_type=Path), default=None,
              help="Indices file to write; default grids/NAME.toml for configs/NAME.toml.")
@click.option("--corner", "corners", multiple=True,
              help="Only these corners (repeatable); other corners' entries are kept.")
@click.option("--cell", "cells", multiple=True,
              help="Only these cells (repeatable); other cells' entries are kept.")
@JOBS
@QUIET
def grid_command(config_path, build, record_path, corners, cells, jobs, quiet):
    """Refine every arc's index from the starting grid and write the indices of record."""
    try:
        config = configuration.load(config_path)
        record_path = record_path or default_record(config_path)
        selected = [config.corner(name) for name in corners] if corners else list(config.corners)
        unknown = sorted(set(cells) - set(config.cells))
        if unknown:
            raise configuration.ConfigError(f"{config_path}: {', '.join(unknown)} is not among "
                                            f"the cells")
        chosen = list(cells) or list(config.cells)
        kept, kept_constraints = [], []
        if corners or cells:
            previous = record.read(record_path)
            if previous.ngspice != ngspice_version():
                raise record.RecordError(f"{record_path} was recorded with {previous.ngspice}; "
                                         f"rebuild every corner and cell, not a part")
            names = {corner.name for corner in selected}
            kept = [entry for entry in previous.entries.values()
                    if entry.corner not in names or entry.cell not in chosen]
            kept_constraints = [entry for entry in previous.constraints.values()
                                if entry.corner not in names or entry.cell not in chosen]
        buildlock.check_writable(record_path.parent, "folder of the indices of record")
        entries, constraints = [], []
        with buildlock.hold(build, f"guardsig grid {config_path}"):
            session = Session(config, build, runner_for(config, build, jobs, quiet))
            for corner in selected:
                outcome = corners_stage.grid_corner(session, corner, chosen)
                entries += outcome.entries
                for label, omitted in outcome.left_out.items():
                    click.echo(f"{corner.name} {label}: would be left out, {omitted.reason}",
                               err=True)
                for cell, result in outcome.constraints:
                    for table in result.tables:
                        constraints.append(latch_tables.record_entry(corner.name, cell, table))
                        click.echo(f"{corner.name} {cell} {table.label}: "
                                   f"{len(table.index_1)}"
                                   + (f" by {len(table.index_2)}" if table.index_2 else "")
                                   + f" points, worst midpoint {table.worst.margin:.2f} of "
                                   f"the final bound")
                click.echo(f"{corner.name}: {len(outcome.entries)} arcs and "
                           f"{sum(len(result.tables) for _, result in outcome.constraints)} "
                           f"constraint tables refined; {Stage.line(outcome.stages['nominal'])}")
        command = f"guardsig grid {config_path}" + "".join(f" --corner {name}" for name in corners) \
            + "".join(f" --cell {name}" for name in cells)
        record.write(record_path, ngspice_version(), kept + entries, command,
                     kept_constraints + constraints)
        click.echo(f"wrote {record_path} ({len(kept) + len(entries)} entries, "
                   f"{len(kept_constraints) + len(constraints)} constraint tables)")
    except GuardsigError as error:
        fail(error)


# --------------------------------------------------------------------------
# Sigma checks
# --------------------------------------------------------------------------

@main.command("readback")
@click.argument("paths", nargs=-1, required=True, type=click.Path(path_type=Path),
                metavar="LIBRARY STATISTICS [LIBRARY STATISTICS]...")
def readback_command(paths):
    """Compare every sigma entry of each LIBRARY with its STATISTICS file."""
    if len(paths) % 2:
        raise click.UsageError("give a statistics file after each library")

    failed = []
    for library, statistics in zip(paths[::2], paths[1::2]):
        try:
            count = readback.readback(library, statistics)
        except readback.ReadbackError as error:
            failed.append(str(error))
            continue
        click.echo(f"{library}: {count} sigma entries match {statistics}")
    if failed:
        raise click.ClickException("\n".join(failed))


@main.command("sigmacheck")
@click.argument("config_path", type=click.Path(path_type=Path))
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="Build folder of the characterisation.")
@click.option("--record", "record_path", type=click.Path(path_type=Path), default=None,
              help="Indices of record; default grids/NAME.toml for configs/NAME.toml.")
@JOBS
@QUIET
def sigmacheck(config_path, build, record_path, jobs, quiet):
    """Simulate the check entry of montecarlo.check again with fresh seeds and
    compare its sigma with the library's."""
    try:
        config = configuration.load(config_path)
        indices = record.read(record_for(config, config_path, record_path))
        with buildlock.hold(build, f"guardsig sigmacheck {config_path}"):
            # read under the lock, so no characterize run rewrites the entry meanwhile
            figuresfile.corner_entry(figuresfile.path_of(build),
                                     config.montecarlo.check.corner, config_hash(config))
            found = sigma_stage.run(config, build, indices,
                                    runner_for(config, build, jobs, quiet))
    except GuardsigError as error:
        fail(error)

    click.echo(sigma_stage.summary(found))
    click.echo(f"sigma check stage: {Stage.line(found.stage)}")
    if not found.result.passed:
        raise click.ClickException(f"sigma check failed at {found.where}")


@main.command("crosscheck")
@click.argument("config_path", type=click.Path(path_type=Path))
@BUILD
@click.option("--record", "record_path", type=click.Path(path_type=Path), default=None,
              help="Indices of record; default grids/NAME.toml for configs/NAME.toml.")
@click.option("--corner", "corners", multiple=True, help="Only these corners (repeatable).")
@click.option("--cells", multiple=True, help="Only these sampled cells (repeatable).")
@JOBS
@QUIET
def crosscheck(config_path, build, record_path, corners, cells, jobs, quiet):
    """Compare Monte Carlo sigma at the crosscheck seed with the sensitivity
    sigma of the characterisation, at two points of every arc and edge."""
    try:
        config = configuration.load(config_path)
        indices = record.read(record_for(config, config_path, record_path))
        selected = [config.corner(name) for name in corners] if corners else list(config.corners)
        with buildlock.hold(build, f"guardsig crosscheck {config_path}"):
            result = cross_stage.run(config, build, indices,
                                     runner_for(config, build, jobs, quiet), selected, cells)
            written = cross_stage.write(build, result, selected)
    except GuardsigError as error:
        fail(error)
    click.echo(cross_stage.summary(result))
    click.echo(f"wrote {', '.join(str(path) for path in written)}")
    click.echo(f"cross-check stage: {Stage.line(result.stage)}")
    if result.failed:
        raise click.ClickException(f"cross-check failed at {len(result.failed)} of "
                                   f"{len(result.verdicts)} comparisons")


@main.command("lvf-report")
@click.argument("config_path", type=click.Path(path_type=Path))
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="Build folder of the characterisation.")
@click.option("--table", "table_path", type=click.Path(path_type=Path),
              default=Path("doc/lvf_table.rst"), show_default=True,
              help="Table of sigma over mean, with the sensitivity reports beside it.")
@click.option("--plot", "plot_path", type=click.Path(path_type=Path),
              default=Path("doc/lvf_samples.png"), show_default=True,
              help="PNG of the samples of the check entry at its corner.")
def lvf_report(config_path, build, table_path, plot_path):
    """Write the sigma over mean and the sensitivity sigma at the centre of each
    sigma grid, the cross-check's class figures, and plots of samples and sigma."""
    try:
        config = configuration.load(config_path)
        for corner in config.corners:
            figuresfile.corner_entry(figuresfile.path_of(build), corner.name,
                                     config_hash(config))
        written = lvfreport.write(config, build, table_path, plot_path)
    except GuardsigError as error:
        fail(error)
    click.echo(f"wrote {', '.join(str(path) for path in written)}")


# --------------------------------------------------------------------------
# Diff
# --------------------------------------------------------------------------

@main.command("diff")
@click.argument("side_a", metavar="A", type=click.Path(path_type=Path))
@click.argument("side_b", metavar="B", type=click.Path(path_type=Path))
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="Build folder whose cache both sides share.")
@click.option("--out", type=click.Path(path_type=Path), default=Path("build/diff"),
              show_default=True,
              help="Folder for the summary, CSV, histograms and B's libraries.")
@click.option("--record", "record_path", type=click.Path(path_type=Path), default=None,
              help="Indices of record of configuration A; default grids/NAME.toml.")
@click.option("--cells", multiple=True, help="Only these cells (repeatable).")
@click.option("--corners", multiple=True, help="Only these corners (repeatable).")
@click.option("--nominal", is_flag=True, help="Compare nominal tables only, no Monte Carlo.")
@click.option("--check", is_flag=True, help="Exit non-zero when an entry moved.")
@click.option("--jobs", type=click.IntRange(min=0), default=None,
              help="Workers, 0 for one per core; default from configuration B.")
@QUIET
def diff(side_a, side_b, build, out, record_path, cells, corners, nominal, check, jobs, quiet):
    """Simulate configuration B on the indices of A (a configuration or a
    written library) and report which entries moved."""
    try:
        config_b = configuration.load(side_b)
        if side_a.suffix != ".lib":
            config_a = configuration.load(side_a)
            settings = configuration.differences(config_a.raw, config_b.raw)
            record_path = record_for(config_a, side_a, record_path)
        elif config_b.base_raw is not None:
            settings = configuration.differences(config_b.base_raw, config_b.raw)
        else:
            settings = None
        buildlock.check_writable(out, "report folder")
        title = f"guardsig diff {side_a} {side_b}"
        with buildlock.hold(build, title):
            runner = runner_for(config_b, build, jobs, quiet)
            stage = Stage(runner)
            result = diff_stage.run(side_a, Session(config_b, build, runner),
                                    record_path or default_record(side_a), cells, corners,
                                    nominal, out=out, command=title)
            summary = write_report(result, out, title, settings)
    except GuardsigError as error:
        fail(error)

    click.echo(summary)
    click.echo(f"diff stage: {Stage.line(stage.figures())}")
    if check and result.moved:
        arcs = [f"{shift.corner} {shift.cell} {shift.arc} (margin {shift.margin:.3g})"
                for shift in result.ranking if shift.moved]
        raise click.ClickException(f"{result.moved} entries moved (--check) on "
                                   f"{len(arcs)} arcs: {', '.join(arcs)}")


# --------------------------------------------------------------------------
# Second simulations and cost
# --------------------------------------------------------------------------

@main.command("figures")
@click.argument("config_path", type=click.Path(path_type=Path))
@BUILD
@click.option("--lib", "library_folder", type=click.Path(path_type=Path), default=None,
              help="Folder of the written libraries, BUILD/lib by default; each must carry "
                   "the configuration hash of its corner in BUILD/characterize.json.")
@click.option("--corner", "corners", multiple=True, help="Only these corners (repeatable).")
@click.option("--jobs", type=int, default=None, help="Workers; default from the configuration.")
@QUIET
def figures(config_path, build, library_folder, corners, jobs, quiet):
    """Check written pin capacitance and leakage against second simulations.

    Each input pin is stepped through a series resistor (C from the time
    constant, each edge apart) and each leakage state is an operating point
    at a converged gmin. A figure fails beyond a factor of 2, with rise and
    fall exchanged, or with the states out of order; PASS* marks edges or
    states too close for the two methods to order.
    """
    try:
        config = configuration.load(config_path)
        selected = [config.corner(name) for name in corners] if corners else list(config.corners)
        folder = Path(library_folder) if library_folder else Path(build) / "lib"
        libraries = {corner.name: folder / f"guardsig_{corner.name}.lib" for corner in selected}
        if library_folder is None:
            # libraries of the build folder must be this configuration's own
            for corner in selected:
                figuresfile.corner_entry(figuresfile.path_of(build), corner.name,
                                         config_hash(config))
        else:
            figuresfile.match_libraries(libraries, figuresfile.path_of(build))
        config = dataclasses.replace(config, corners=tuple(selected))
        with buildlock.hold(build, f"guardsig figures {config_path}"):
            runner = runner_for(config, build, jobs, quiet)
            rows, problems = figures_stage.check(config, libraries, runner, build)
    except GuardsigError as error:
        fail(error)

    click.echo(figures_stage.table(rows))
    unresolved = [row for row in rows if row.verdict == "PASS*"]
    if unresolved:
        click.echo(f"\n{len(unresolved)} rows marked PASS* passed the factor of "
                   f"{figures_stage.FACTOR:g} only; their edges or states were not ordered.")
    click.echo(f"simulated {runner.simulated} decks, {runner.cached} from the cache")
    failed = [row for row in rows if row.verdict in ("FAIL", "ERROR")]
    if problems or failed:
        lines = [f"{len(problems)} inputs could not be read and {len(failed)} figures failed "
                 f"or could not be checked"]
        lines += problems
        lines += [f"{row.corner} {row.cell} {row.item} {row.quantity}: {row.verdict} "
                  f"{row.note}" for row in failed]
        raise click.ClickException("\n".join(lines))


@main.command("bench")
@click.argument("config_path", type=click.Path(path_type=Path))
@click.option("--build", type=click.Path(path_type=Path), default=Path("build/bench"),
              show_default=True, help="Own folder for the characterisation and the timed runs.")
@click.option("--jobs", type=int, default=2, show_default=True,
              help="ngspice processes at a time.")
@click.option("--record", type=click.Path(path_type=Path), default=None,
              help="Read the characterisation cost from this characterize.json instead of "
                   "running one.")
@click.option("--corner", "corner_names", multiple=True, help="Only these corners (repeatable).")
@click.option("--slews", default=",".join(str(k) for k in cost.DEFAULT_SLEWS), show_default=True,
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
        with buildlock.hold(build, f"guardsig bench {config_path}"):
            report = cost.measure(config_path, build, jobs, record, corner_names, slews, repeat,
                                  side_cell, side_corner, quiet)
    except GuardsigError as error:
        fail(error)
    if report["failed"]:
        raise click.ClickException("characterisation failed: " + report["failed"])


main.add_command(freshdeck.command, "freshdeck")

if __name__ == "__main__":
    sys.exit(main())
