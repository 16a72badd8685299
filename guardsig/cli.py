# --------------------------------------------------------------------------
# cli.py   guardsig command line
# --------------------------------------------------------------------------

from __future__ import annotations

import json
import resource
import sys
import time
from pathlib import Path

import click

from . import config as configuration
from . import kit, liberty
from .characterize import CharacterizeError, Characterizer, config_hash
from .decks import DeckError
from .bench import bench
from .figures import figures
from .measure import MeasureError
from .models import ModelError
from .netlist import NetlistError
from .runner import CacheError, RunError, Runner

ERRORS = (configuration.ConfigError, kit.KitError, liberty.LibertyError, CharacterizeError,
          DeckError, MeasureError, ModelError, NetlistError, CacheError, RunError)


@click.group()
def main():
    """guardsig: LVF regression bench for sky130_fd_sc_hd lpflow cells."""


def _cpu_seconds() -> tuple[float, float]:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


def _pending_keys(path: Path) -> set[str]:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise click.ClickException(f"pending list {path} cannot be read: {error}") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def left_out_key(corner: str, label: str) -> str:
    cell, arc = label.split("/", 1)
    return f"grid:{corner}:{cell}:{arc}"


@main.command()
@click.argument("config_path", type=click.Path(path_type=Path))
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="Folder for run folders, cache and libraries.")
@click.option("--corner", "corners", multiple=True, help="Only these corners (repeatable).")
@click.option("--jobs", type=click.IntRange(min=0), default=None,
              help="Workers, 0 for one per core; default from the configuration.")
@click.option("--pending", type=click.Path(path_type=Path), default=None,
              help="Pending list that must name every arc left out (key grid:CORNER:CELL:ARC).")
@click.option("--quiet", is_flag=True, help="No progress bar.")
def characterize(config_path, build, corners, jobs, pending, quiet):
    """Characterise every cell at every corner and write build/lib/guardsig_CORNER.lib."""
    try:
        config = configuration.load(config_path)
        runner = Runner(build, jobs=config.jobs if jobs is None else jobs, progress=not quiet)
        bench = Characterizer(config, build, runner)
        span = kit.shipped_span(config.kit.shipped)
        selected = [config.corner(name) for name in corners] if corners else list(config.corners)
        listed = _pending_keys(pending) if pending else None
        command = f"guardsig characterize {config_path}"
        failed = []
        unlisted = []
        report = {}
        for corner in selected:
            started = time.monotonic()
            own_before, children_before = _cpu_seconds()
            edges_before, decks_before = runner.edges, runner.simulated
            try:
                cells, misses, left_out = bench.corner(corner)
            except ERRORS as error:
                failed.append(corner.name)
                click.echo(f"corner {corner.name} failed, no library written:\n{error}", err=True)
                continue
            path = build / "lib" / f"guardsig_{corner.name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            liberty.write_library(path, library_name=f"guardsig_{corner.name}",
                                  header=bench.header, corner=corner, cells=cells,
                                  structures=bench.structures,
                                  range_flags=kit.range_flags(corner, span),
                                  config_hash=config_hash(config), command=command)
            own_after, children_after = _cpu_seconds()
            report[corner.name] = {
                "library": str(path),
                "workers": runner.jobs,
                "wall_s": round(time.monotonic() - started, 1),
                "ngspice_cpu_s": round(children_after - children_before, 1),
                "python_cpu_s": round(own_after - own_before, 1),
                "decks_simulated": runner.simulated - decks_before,
                "edges_simulated": runner.edges - edges_before,
                "left_out": {label: {"table": table, "slew_ns": final.slew,
                                     "load_pf": final.load, "error_ps": final.absolute * 1000,
                                     "allowed_ps": final.allowed * 1000}
                             for label, (table, final) in left_out.items()},
                "grid_misses": {label: [str(miss) for miss in outcome.misses]
                                for label, outcome in misses.items()},
            }
            for label, outcome in misses.items():
                click.echo(f"{corner.name} {label}: {len(outcome.misses)} intervals past half the "
                           f"bound where fifteen points allowed no further split", err=True)
            for label, (table, final) in left_out.items():
                key = left_out_key(corner.name, label)
                click.echo(f"{corner.name} {label}: left out, {table} off by "
                           f"{final.absolute * 1000:.2f} ps ({final.relative:.1%}) at slew "
                           f"{final.slew:.4g} ns, load {final.load:.4g} pF, allowed "
                           f"{final.allowed * 1000:.2f} ps; pending key {key}", err=True)
                if listed is not None and key not in listed:
                    unlisted.append(key)
            row = report[corner.name]
            click.echo(f"{corner.name}: wrote {path}; {row['edges_simulated']} edges in "
                       f"{row['decks_simulated']} decks, ngspice {row['ngspice_cpu_s']} CPU s, "
                       f"python {row['python_cpu_s']} CPU s, {row['wall_s']} s wall on "
                       f"{runner.jobs} workers")
        build.mkdir(parents=True, exist_ok=True)
        (build / "characterize.json").write_text(json.dumps(report, indent=2))
        click.echo(f"simulated {runner.simulated} decks ({runner.edges} edges), "
                   f"{runner.cached} from the cache")
        if failed:
            raise click.ClickException(f"corners failed: {', '.join(failed)}")
        if unlisted:
            raise click.ClickException(f"arcs left out but not on {pending}: {', '.join(unlisted)}")
    except ERRORS as error:
        raise click.ClickException(str(error)) from None


main.add_command(bench)
main.add_command(figures)


if __name__ == "__main__":
    sys.exit(main())
