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
from . import kit, liberty, record
from .characterize import CharacterizeError, Characterizer, config_hash
from .decks import DeckError
from .bench import bench
from .diffrun import diff
from .figures import figures
from .lvfreport import lvf_report
from .readback import readback_command
from .sigmacheck import sigmacheck
from .measure import MeasureError
from .models import ModelError
from .netlist import NetlistError
from .runner import CacheError, RunError, Runner, Stage, ngspice_version

ERRORS = (configuration.ConfigError, kit.KitError, liberty.LibertyError, CharacterizeError,
          DeckError, MeasureError, ModelError, NetlistError, CacheError, RunError,
          record.RecordError)


@click.group()
def main():
    """guardsig: LVF regression bench for sky130_fd_sc_hd lpflow cells."""


def _pending_keys(path: Path) -> set[str]:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise click.ClickException(f"pending list {path} cannot be read: {error}") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def left_out_key(corner: str, label: str) -> str:
    cell, arc = label.split("/", 1)
    return f"grid:{corner}:{cell}:{arc}"


def default_record(config_path: Path) -> Path:
    return Path("grids") / f"{Path(config_path).stem}.toml"


def _report_outcome(corner_name: str, outcome, listed, unlisted: list[str]) -> None:
    for label, result in outcome.misses.items():
        click.echo(f"{corner_name} {label}: {len(result.misses)} intervals past half the "
                   f"bound where fifteen points allowed no further split", err=True)
    for label, (reason, edges) in outcome.stale.items():
        click.echo(f"{corner_name} {label}: index refined again ({reason}), {edges} edges",
                   err=True)
    for label, omitted in outcome.left_out.items():
        key = left_out_key(corner_name, label)
        click.echo(f"{corner_name} {label}: left out, {omitted.reason}; pending key {key}",
                   err=True)
        if listed is not None and key not in listed:
            unlisted.append(key)


@main.command()
@click.argument("config_path", type=click.Path(path_type=Path))
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="Folder for run folders, cache and libraries.")
@click.option("--record", "record_path", type=click.Path(path_type=Path), default=None,
              help="Indices of record; default grids/NAME.toml for configs/NAME.toml.")
@click.option("--corner", "corners", multiple=True, help="Only these corners (repeatable).")
@click.option("--jobs", type=click.IntRange(min=0), default=None,
              help="Workers, 0 for one per core; default from the configuration.")
@click.option("--pending", type=click.Path(path_type=Path), default=None,
              help="Pending list that must name every arc left out (key grid:CORNER:CELL:ARC).")
@click.option("--samples", type=int, default=None,
              help="Monte Carlo samples, 50 to 200; default montecarlo.samples (200 for a "
                   "release library).")
@click.option("--quiet", is_flag=True, help="No progress bar.")
def characterize(config_path, build, record_path, corners, jobs, pending, samples, quiet):
    """Characterise every cell at every corner on the indices of record and
    write build/lib/guardsig_CORNER.lib."""
    try:
        config = configuration.load(config_path)
        if samples is None:
            samples = config.montecarlo.samples
        else:
            samples = configuration.sample_count(samples, "--samples")
        record_path = record_path or default_record(config_path)
        indices = record.read(record_path)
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
            try:
                outcome = bench.corner(corner, indices=indices, samples=samples)
            except ERRORS as error:
                failed.append(corner.name)
                click.echo(f"corner {corner.name} failed, no library written:\n{error}", err=True)
                continue
            path = build / "lib" / f"guardsig_{corner.name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            liberty.write_library(path, library_name=f"guardsig_{corner.name}",
                                  header=bench.header, corner=corner, cells=outcome.cells,
                                  structures=bench.structures,
                                  range_flags=kit.range_flags(corner, span),
                                  config_hash=config_hash(config), command=command)
            statistics = build / "lvf" / f"guardsig_{corner.name}.json"
            statistics.parent.mkdir(parents=True, exist_ok=True)
            statistics.write_text(json.dumps({
                "corner": corner.name, "samples": samples, "seed": config.montecarlo.seed,
                "entries": outcome.statistics}, indent=1))
            statistics.with_suffix(".samples.json").write_text(json.dumps({
                "corner": corner.name, "samples": samples, "seed": config.montecarlo.seed,
                "entries": outcome.samples}))
            report[corner.name] = {
                "library": str(path),
                "statistics": str(statistics),
                **outcome.stages,
                "stale": {label: {"reason": reason, "edges": edges}
                          for label, (reason, edges) in outcome.stale.items()},
                "left_out": {label: {"table": omitted.table,
                                     "reason": omitted.reason}
                             for label, omitted in outcome.left_out.items()},
                "leakage_gmin_move_pct": round(outcome.gmin_move[0] * 100, 4),
                "leakage_gmin_move_state": outcome.gmin_move[1],
                "grid_misses": {label: [str(miss) for miss in result.misses]
                                for label, result in outcome.misses.items()},
            }
            _report_outcome(corner.name, outcome, listed, unlisted)
            stale_edges = sum(edges for _, edges in outcome.stale.values())
            click.echo(f"{corner.name}: wrote {path}; nominal stage "
                       f"{Stage.line(outcome.stages['nominal'])}; {len(outcome.stale)} stale "
                       f"entries refined in {stale_edges} of those edges; leakage moves at most "
                       f"{outcome.gmin_move[0]:.3%} from gmin 1e-18 to 1e-19 S "
                       f"({outcome.gmin_move[1]})")
            if "montecarlo" in outcome.stages:
                click.echo(f"{corner.name}: Monte Carlo stage, {samples} samples from seed "
                           f"{config.montecarlo.seed}, "
                           f"{Stage.line(outcome.stages['montecarlo'])}; "
                           f"{len(outcome.statistics)} entries in {statistics}")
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


@main.command("grid")
@click.argument("config_path", type=click.Path(path_type=Path))
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="Folder for run folders and cache.")
@click.option("--record", "record_path", type=click.Path(path_type=Path), default=None,
              help="Indices file to write; default grids/NAME.toml for configs/NAME.toml.")
@click.option("--corner", "corners", multiple=True,
              help="Only these corners (repeatable); other corners' entries are kept.")
@click.option("--jobs", type=click.IntRange(min=0), default=None,
              help="Workers, 0 for one per core; default from the configuration.")
@click.option("--quiet", is_flag=True, help="No progress bar.")
def grid_command(config_path, build, record_path, corners, jobs, quiet):
    """Refine every arc's index from the starting grid and write the indices of record."""
    try:
        config = configuration.load(config_path)
        record_path = record_path or default_record(config_path)
        runner = Runner(build, jobs=config.jobs if jobs is None else jobs, progress=not quiet)
        bench = Characterizer(config, build, runner)
        selected = [config.corner(name) for name in corners] if corners else list(config.corners)
        kept = []
        if corners:
            previous = record.read(record_path)
            if previous.ngspice != ngspice_version():
                raise record.RecordError(f"{record_path} was recorded with {previous.ngspice}; "
                                         f"rebuild every corner, not only {', '.join(corners)}")
            names = {corner.name for corner in selected}
            kept = [entry for entry in previous.entries.values() if entry.corner not in names]
        entries = []
        for corner in selected:
            outcome = bench.corner(corner)
            entries += outcome.entries
            for label, omitted in outcome.left_out.items():
                click.echo(f"{corner.name} {label}: would be left out, {omitted.reason}", err=True)
            click.echo(f"{corner.name}: {len(outcome.entries)} arcs refined; "
                       f"{Stage.line(outcome.stages['nominal'])}")
        command = f"guardsig grid {config_path}"
        record.write(record_path, ngspice_version(), kept + entries, command)
        click.echo(f"wrote {record_path} ({len(kept) + len(entries)} entries)")
    except ERRORS as error:
        raise click.ClickException(str(error)) from None


main.add_command(bench)
main.add_command(figures)
main.add_command(readback_command)
main.add_command(sigmacheck)
main.add_command(lvf_report)
main.add_command(diff)


if __name__ == "__main__":
    sys.exit(main())
