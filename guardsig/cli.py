# --------------------------------------------------------------------------
# cli.py   guardsig command line
# --------------------------------------------------------------------------

from __future__ import annotations

import json
import sys
import time
from pathlib import Path

import click

from . import config as configuration
from . import kit, liberty
from .characterize import CharacterizeError, Characterizer, config_hash
from .decks import DeckError
from .measure import MeasureError
from .netlist import NetlistError
from .runner import CacheError, RunError, Runner

ERRORS = (configuration.ConfigError, kit.KitError, liberty.LibertyError, CharacterizeError,
          DeckError, MeasureError, NetlistError, CacheError, RunError)


@click.group()
def main():
    """guardsig: LVF regression bench for sky130_fd_sc_hd lpflow cells."""


@main.command()
@click.argument("config_path", type=click.Path(path_type=Path))
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="Folder for run folders, cache and libraries.")
@click.option("--corner", "corners", multiple=True, help="Only these corners (repeatable).")
@click.option("--jobs", type=int, default=None, help="Workers; default from the configuration.")
@click.option("--quiet", is_flag=True, help="No progress bar.")
def characterize(config_path, build, corners, jobs, quiet):
    """Characterise every cell at every corner and write build/lib/guardsig_CORNER.lib."""
    try:
        config = configuration.load(config_path)
        runner = Runner(build, jobs=config.jobs if jobs is None else jobs, progress=not quiet)
        bench = Characterizer(config, build, runner)
        span = kit.validated_span(config.kit.shipped)
        selected = [config.corner(name) for name in corners] if corners else list(config.corners)
        command = f"guardsig characterize {config_path}"
        failed = []
        report = {}
        for corner in selected:
            started = time.monotonic()
            try:
                cells, misses = bench.corner(corner)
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
            report[corner.name] = {
                "library": str(path),
                "seconds": round(time.monotonic() - started, 1),
                "grid_misses": {label: [str(miss) for miss in outcome.misses]
                                for label, outcome in misses.items()},
            }
            for label, outcome in misses.items():
                click.echo(f"{corner.name} {label}: grid bound unmet where fifteen points "
                           f"allowed no further split: {outcome.worst}", err=True)
            click.echo(f"{corner.name}: wrote {path}")
        (build / "characterize.json").write_text(json.dumps(report, indent=2))
        click.echo(f"simulated {runner.simulated} decks, {runner.cached} from the cache")
        if failed:
            raise click.ClickException(f"corners failed: {', '.join(failed)}")
    except ERRORS as error:
        raise click.ClickException(str(error)) from None


if __name__ == "__main__":
    sys.exit(main())
