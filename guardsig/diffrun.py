# --------------------------------------------------------------------------
# diffrun.py   configuration B simulated on A's indices
# --------------------------------------------------------------------------

from __future__ import annotations

import re
from pathlib import Path

import click

from . import config as configuration
from . import kit, liberty, montecarlo, record
from .characterize import Characterizer
from .diff import DiffError, compare, write_report
from .runner import Runner, Stage

NOMINAL = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LIBRARY_NAME = re.compile(r'^\s*library\s*\(\s*"?guardsig_(\w+)"?\s*\)', re.M)


# --------------------------------------------------------------------------
# Side A
# --------------------------------------------------------------------------

def library_corner(path: Path) -> str:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DiffError(f"library {path} cannot be read: {error.strerror}") from None
    match = LIBRARY_NAME.search(text)
    if not match:
        raise DiffError(f"library {path} is not named guardsig_CORNER")
    return match.group(1)


def library_entries(path: Path, cells, nominal_only: bool) -> tuple[str, dict, dict]:
    """Entries and indices of a written library, narrowed to cells."""
    corner = library_corner(path)
    try:
        tables = liberty.read_tables(path)
    except liberty.LibertyError as error:
        raise DiffError(f"library {path} cannot be read: {error}") from None
    entries, indices = {}, {}
    for cell, pins in tables.items():
        if cells and cell not in cells:
            continue
        for pin, arcs in pins.items():
            for related, groups in arcs.items():
                arc = f"{related}->{pin}"
                first = groups[NOMINAL[0]]
                indices[(cell, arc)] = (list(first.index_1), list(first.index_2))
                for name, table in groups.items():
                    if isinstance(name, tuple):
                        if nominal_only:
                            continue
                        quantity = f"{name[0]}/{name[1]}"
                    elif name in NOMINAL:
                        quantity = name
                    else:
                        continue
                    for i, slew in enumerate(table.index_1):
                        for j, load in enumerate(table.index_2):
                            entries[(corner, cell, arc, quantity, slew, load)] = table.values[i][j]
    if not entries:
        raise DiffError(f"library {path} holds no timing tables for {sorted(cells or [])}")
    return corner, entries, indices


def has_sigma(entries: dict) -> bool:
    return any("/" in key[3] for key in entries)


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

@click.command("diff")
@click.argument("side_a", metavar="A", type=click.Path(path_type=Path))
@click.argument("side_b", metavar="B", type=click.Path(path_type=Path))
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="Build folder whose cache both sides share.")
@click.option("--out", type=click.Path(path_type=Path), default=Path("build/diff"),
              show_default=True, help="Folder for the summary, CSV and histograms.")
@click.option("--record", "record_path", type=click.Path(path_type=Path), default=None,
              help="Indices of record of configuration A; default grids/NAME.toml.")
@click.option("--cells", multiple=True, help="Only these cells (repeatable).")
@click.option("--corners", multiple=True, help="Only these corners (repeatable).")
@click.option("--nominal", is_flag=True, help="Compare nominal tables only, no Monte Carlo.")
@click.option("--check", is_flag=True, help="Exit non-zero when an entry moved.")
@click.option("--jobs", type=click.IntRange(min=0), default=None,
              help="Workers, 0 for one per core; default from configuration B.")
@click.option("--quiet", is_flag=True, help="No progress bar.")
def diff(side_a, side_b, build, out, record_path, cells, corners, nominal, check, jobs, quiet):
    """Simulate configuration B on the indices of A (a configuration or a
    written library) and report which entries moved."""
    from .cli import ERRORS, default_record
    try:
        config_b = configuration.load(side_b)
        for cell in cells:
            if cell not in config_b.cells:
                raise DiffError(f"{side_b} does not characterise {cell}")
        runner = Runner(build, jobs=config_b.jobs if jobs is None else jobs, progress=not quiet)
        bench_b = Characterizer(config_b, build, runner)
        span = kit.shipped_span(config_b.kit.shipped)
        stage = Stage(runner)

        # side A and its indices per corner
        sides: dict[str, tuple[dict, dict]] = {}
        if side_a.suffix == ".lib":
            corner, entries, indices = library_entries(side_a, set(cells), nominal)
            if corners and corner not in corners:
                raise DiffError(f"library {side_a} is for corner {corner}, not {list(corners)}")
            sides[corner] = (entries, indices)
        else:
            config_a = configuration.load(side_a)
            if set(config_a.cells) != set(config_b.cells):
                raise DiffError(f"{side_a} and {side_b} characterise different cells: "
                                f"{sorted(set(config_a.cells) ^ set(config_b.cells))}")
            bench_a = Characterizer(config_a, build, runner)
            indices_a = record.read(record_path or default_record(side_a))
            names = corners or [corner.name for corner in config_a.corners]
            for name in names:
                corner_a = config_a.corner(name)
                # arcs that A's own library leaves out are not compared
                listed = {(item.cell, item.arc) for item in config_a.left_out
                          if item.corner == name}
                indices = {(entry.cell, entry.arc): (entry.index_1, entry.index_2)
                           for entry in indices_a.entries.values()
                           if entry.corner == name and (not cells or entry.cell in cells)
                           and not entry.worst.out and (entry.cell, entry.arc) not in listed}
                if not indices:
                    raise DiffError(f"{indices_a.path} holds no entry at {name}")
                samples = 0 if nominal else config_a.montecarlo.samples
                entries, _ = bench_a.values_on(corner_a, indices, samples,
                                               config_a.montecarlo.seed)
                sides[name] = (entries, indices)

        # side B on A's indices
        entries_a, entries_b, max_capacitance, flags = {}, {}, {}, {}
        for name, (entries, indices) in sides.items():
            try:
                corner_b = config_b.corner(name)
            except configuration.ConfigError:
                raise DiffError(f"corner {name} of {side_a} is not defined by {side_b}") from None
            samples = config_b.montecarlo.samples if has_sigma(entries) else 0
            values, capacitance = bench_b.values_on(corner_b, indices, samples,
                                                    config_b.montecarlo.seed)
            entries_a.update(entries)
            entries_b.update(values)
            max_capacitance.update(capacitance)
            flags[name] = "; ".join(kit.range_flags(corner_b, span))

        result = compare(entries_a, entries_b, max_capacitance, flags)
        title = f"guardsig diff {side_a} {side_b}"
        summary = write_report(result, out, title)
        click.echo(summary)
        click.echo(f"diff stage: {Stage.line(stage.figures())}")
        if check and result.moved:
            arcs = [f"{shift.corner} {shift.cell} {shift.arc} (margin {shift.margin:.3g})"
                    for shift in result.ranking if shift.moved]
            raise click.ClickException(f"{result.moved} entries moved (--check) on "
                                       f"{len(arcs)} arcs: {', '.join(arcs)}")
    except (DiffError, *ERRORS) as error:
        raise click.ClickException(str(error)) from None
