# --------------------------------------------------------------------------
# characterize.py   one corner assembled from the stages
# --------------------------------------------------------------------------

from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import click

from ..core.config import Corner
from ..core.errors import GuardsigError
from ..core.names import TABLES
from ..library import figuresfile, liberty
from ..library.results import CellResult, PinResult, Table, TimingArc
from ..spice.cost import Stage
from ..spice.runner import Interrupted, ngspice_version
from . import montecarlo, nominal, record, refine, sensitivity
from .latch import tables as latch_tables
from .session import ArcJob, CellContext, CharacterizeError, Session, Subsets, config_hash


@dataclass
class CornerOutcome:
    cells: list[CellResult]
    misses: dict
    left_out: dict[str, nominal.LeftOut]
    entries: list[record.Entry]
    stale: dict[str, tuple[str, int]]
    gmin_move: tuple[float, str] = (0.0, "")
    statistics: list[dict] = field(default_factory=list)
    samples: list[dict] = field(default_factory=list)
    sensitivity: list[dict] = field(default_factory=list)
    variables: list[dict] = field(default_factory=list)
    stages: dict[str, dict] = field(default_factory=dict)
    constraints: list[latch_tables.Outcome] = field(default_factory=list)


# --------------------------------------------------------------------------
# Cell results
# --------------------------------------------------------------------------

def timing_arc(job: ArcJob, sigma: dict) -> TimingArc:
    tables = {name: Table(list(job.index_1), list(job.index_2), job.table(name))
              for name in TABLES}
    return TimingArc(related_pin=job.related_pin, timing_sense=job.timing_sense or job.sense,
                     timing_type=job.timing_type, when=job.when, sigma=sigma, **tables)


def cell_result(session: Session, context: CellContext, jobs: list[ArcJob], corner: Corner,
                subset: Subsets, left_out: dict[str, nominal.LeftOut], statistics: dict,
                constraints: dict | None = None) -> tuple[CellResult, list[tuple[float, str]]]:
    """Every figure of one cell, and the leakage moves with gmin."""
    capacitance = nominal.capacitance(session, context, corner, subset)
    pins = []
    for pin in context.structure.inputs:
        rise, fall = capacitance[pin.name]
        pins.append(PinResult(name=pin.name, direction="input", rise_capacitance=rise,
                              fall_capacitance=fall,
                              constraints=(constraints or {}).get(pin.name, [])))

    for output in context.structure.outputs:
        output_jobs = [job for job in jobs if job.cell is context and job.output == output.name]
        arcs, omitted = [], {}
        for job in output_jobs:
            if job.label in left_out:
                omitted[job.related_pin] = left_out[job.label].reason
                continue
            sampled = any(key[0] == job.label for key in statistics)
            sigma = montecarlo.sigma_tables(job, statistics) if sampled else {}
            arcs.append(timing_arc(job, sigma))
        # every arc of the pin bounds max_capacitance, also one left out
        pins.append(PinResult(name=output.name, direction="output",
                              max_capacitance=nominal.max_capacitance(session, output_jobs),
                              timing=arcs, left_out=omitted))

    leakage, moves = nominal.leakage(session, context, corner, subset)
    return CellResult(name=context.cell, area=context.area, pins=pins, leakage=leakage), moves


def latch_constraints(session: Session, contexts: dict[str, CellContext], corner: Corner,
                      subset: Subsets, indices: record.Record | None = None,
                      refine_stale: bool = True) -> tuple[dict[str, dict], list]:
    """Constraint groups of every latch among the cells on their recorded
    indices, each written value re-run, and the outcome of each latch."""
    constraints, outcomes = {}, []
    for cell, context in contexts.items():
        if not context.structure.sequential:
            continue
        outcome = latch_tables.characterize(session, context, corner, subset, indices,
                                            refine_stale)
        missed = latch_tables.out_of_bound(outcome.tables)
        if missed:
            raise CharacterizeError(f"{cell} at {corner.name}: constraint tables past the "
                                    f"final bound between grid points: " + "; ".join(missed))
        constraints[cell] = outcome.arcs
        outcomes.append((cell, outcome))
    return constraints, outcomes


# --------------------------------------------------------------------------
# Corner
# --------------------------------------------------------------------------

def run_corner(session: Session, corner: Corner, cells: list[str] | None = None,
               indices: record.Record | None = None, samples: int = 0,
               seed: int | None = None) -> CornerOutcome:
    """Characterise one corner on the indices of record; without them, or
    where an entry is stale, refine the arc's index first."""
    cells = list(cells or session.config.cells)
    subset = session.subset(corner.nominal)
    contexts, jobs = session.corner_jobs(corner, cells)
    nominal_stage = Stage(session.runner)
    refine.classify(session, jobs, corner, subset, indices, ngspice_version())

    # refined or recorded indices
    stale = [job for job in jobs if job.stale]
    recorded = [job for job in jobs if not job.stale]
    misses = {}
    if stale:
        refine.load_axes(session, stale, corner, subset)
        misses = refine.refine_arcs(session, stale, corner, subset)
    if recorded:
        nominal.recorded_points(session, recorded, corner, subset)
    unjudged = [job.label for job in jobs if job.final is None]
    if unjudged:
        raise CharacterizeError(f"no final pass for {unjudged}")
    left_out = nominal.left_out_of(session, jobs, corner)

    # setup, hold and pulse width of the latches, each written value re-run
    stages = {}
    stage = Stage(session.runner)
    constraints, constraint_outcomes = latch_constraints(session, contexts, corner, subset,
                                                         indices)
    if constraints:
        stages["constraints"] = stage.figures()

    # Monte Carlo on the arcs kept of the sampled cells
    statistics, raw, sigma, models = {}, {}, {}, {}
    sampled = [job for job in jobs if job.label not in left_out
               and job.cell.cell in session.config.montecarlo.cells]
    if samples and sampled:
        stage = Stage(session.runner)
        statistics, raw = montecarlo.run(session, sampled, corner, samples,
                                         session.config.montecarlo.seed if seed is None else seed)
        stages["montecarlo"] = stage.figures()

        # sensitivity sigma of the same arcs, on the nominal section
        stage = Stage(session.runner)
        sigma, models = sensitivity.run(session, sampled, corner)
        stages["sensitivity"] = stage.figures()

    results, moves = [], []
    for cell in cells:
        result, cell_moves = cell_result(session, contexts[cell], jobs, corner, subset,
                                         left_out, statistics, constraints.get(cell))
        results.append(result)
        moves += cell_moves

    # the nominal stage is all of the corner but the constraints, the Monte
    # Carlo and the sensitivity, so it holds capacitance and leakage
    stages["nominal"] = nominal_stage.figures()
    for stage_name in ("constraints", "montecarlo", "sensitivity"):
        for key, value in stages.get(stage_name, {}).items():
            if key != "workers":
                stages["nominal"][key] = round(stages["nominal"][key] - value, 1)
    return CornerOutcome(
        cells=results, stages=stages, misses=misses, left_out=left_out,
        entries=[nominal.record_entry(session, job) for job in jobs],
        stale={job.label: (job.stale, job.edges) for job in stale}, gmin_move=max(moves),
        statistics=montecarlo.entry_rows(statistics, lambda value: {
            "mean": value.mean, "sigma": value.sigma, "early": value.early,
            "late": value.late}),
        samples=montecarlo.entry_rows(raw, lambda values: {"values": values}),
        sensitivity=sensitivity.entry_rows(sigma), variables=sensitivity.variable_rows(models),
        constraints=constraint_outcomes)


def grid_corner(session: Session, corner: Corner, cells: list[str]) -> CornerOutcome:
    """Refine every arc of the cells from the starting grid; nothing else is built."""
    subset = session.subset(corner.nominal)
    contexts, jobs = session.corner_jobs(corner, cells)
    stage = Stage(session.runner)
    refine.classify(session, jobs, corner, subset, None, ngspice_version())
    refine.load_axes(session, jobs, corner, subset)
    misses = refine.refine_arcs(session, jobs, corner, subset)
    left_out = nominal.left_out_of(session, jobs, corner)
    constraints = [(cell, latch_tables.Outcome({}, latch_tables.grid_tables(
                        session, context, corner, subset), 0, []))
                   for cell, context in contexts.items() if context.structure.sequential]
    return CornerOutcome(
        cells=[], misses=misses, left_out=left_out, stages={"nominal": stage.figures()},
        entries=[nominal.record_entry(session, job) for job in jobs],
        stale={job.label: (job.stale, job.edges) for job in jobs}, constraints=constraints)


# --------------------------------------------------------------------------
# Files of a corner
# --------------------------------------------------------------------------

def corner_files(build: Path, corner: str) -> list[Path]:
    statistics = build / "lvf" / f"guardsig_{corner}.json"
    return [build / "lib" / f"guardsig_{corner}.lib", statistics,
            statistics.with_suffix(".samples.json"), statistics.with_suffix(".sensitivity.json")]


def remove_corner(build: Path, corner: str) -> None:
    for path in corner_files(build, corner):
        path.unlink(missing_ok=True)


def write_corner(session: Session, corner: Corner, outcome: CornerOutcome, build: Path,
                 command: str, samples: int) -> dict:
    """Library and statistics of one corner; the corner's entry of characterize.json."""
    path, statistics, samples_path, sensitivity_path = corner_files(build, corner.name)
    liberty.write_library(path, library_name=f"guardsig_{corner.name}", header=session.header,
                          corner=corner, cells=outcome.cells, structures=session.structures,
                          range_flags=session.range_flags(corner),
                          config_hash=config_hash(session.config), command=command)

    statistics.parent.mkdir(parents=True, exist_ok=True)
    seed = session.config.montecarlo.seed
    statistics.write_text(json.dumps({
        "corner": corner.name, "samples": samples, "seed": seed,
        "entries": outcome.statistics}, indent=1))
    samples_path.write_text(json.dumps({
        "corner": corner.name, "samples": samples, "seed": seed,
        "entries": outcome.samples}))
    if outcome.variables:
        sensitivity_path.write_text(json.dumps({
            "corner": corner.name, "section": corner.nominal, "cells": outcome.variables,
            "entries": outcome.sensitivity}, indent=1))

    return {
        "library": str(path),
        "statistics": str(statistics),
        **outcome.stages,
        "stale": {label: {"reason": reason, "edges": edges}
                  for label, (reason, edges) in outcome.stale.items()},
        "left_out": {label: {"table": omitted.table, "reason": omitted.reason}
                     for label, omitted in outcome.left_out.items()},
        "leakage_gmin_move_pct": round(outcome.gmin_move[0] * 100, 4),
        "leakage_gmin_move_state": outcome.gmin_move[1],
        "grid_misses": {label: [str(miss) for miss in result.misses]
                        for label, result in outcome.misses.items()},
    }


# --------------------------------------------------------------------------
# Command pieces
# --------------------------------------------------------------------------

def stale_entries(session: Session, corners: list[Corner], indices: record.Record) -> list[str]:
    """Every entry of the record that the configuration's decks no longer match.

    Only decks are rendered and hashed here, so the answer comes before any
    simulation.
    """
    found = []
    for corner in corners:
        _, jobs = session.corner_jobs(corner, list(session.config.cells))
        refine.classify(session, jobs, corner, session.subset(corner.nominal), indices,
                        ngspice_version())
        found += [f"{corner.name} {job.label}: {job.stale}" for job in jobs if job.stale]
        subset = session.subset(corner.nominal)
        for cell in session.config.cells:
            context = session.cell_context(cell, corner)
            if context.structure.sequential:
                found += [f"{corner.name} {cell}/{table.label}: {table.stale}" for table in
                          latch_tables.classify(session, context, corner, subset, indices)
                          if table.stale]
    return found


def left_out_key(corner: str, label: str) -> str:
    cell, arc = label.split("/", 1)
    return f"grid:{corner}:{cell}:{arc}"


def report_outcome(corner_name: str, outcome, listed, unlisted: list[str]) -> None:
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


def characterize_corner(session: Session, build: Path, corner, indices, samples: int,
                        command: str, listed, unlisted: list[str]) -> bool:
    """One corner's library, statistics and figures entry; False when it failed.

    The corner's earlier library and statistics go first, so that a failed or
    interrupted corner never leaves another configuration's files in place.
    """
    name = corner.name
    digest = config_hash(session.config)
    remove_corner(build, name)
    try:
        outcome = run_corner(session, corner, indices=indices, samples=samples)
        figures = write_corner(session, corner, outcome, build, command, samples)
    except Interrupted as error:
        figuresfile.record_failure(build, name, digest, str(error))
        raise
    except GuardsigError as error:
        figuresfile.record_failure(build, name, digest, str(error))
        click.echo(f"corner {name} failed, no library written:\n{error}", err=True)
        return False
    figuresfile.record_corner(build, name, digest, figures)

    report_outcome(name, outcome, listed, unlisted)
    stale_edges = sum(edges for _, edges in outcome.stale.values())
    click.echo(f"{name}: wrote {figures['library']}; nominal stage "
               f"{Stage.line(outcome.stages['nominal'])}; {len(outcome.stale)} stale "
               f"entries refined in {stale_edges} of those edges; leakage moves at most "
               f"{outcome.gmin_move[0]:.3%} from gmin 1e-18 to 1e-19 S "
               f"({outcome.gmin_move[1]})")
    if "constraints" in outcome.stages:
        for cell, result in outcome.constraints:
            sizes = ", ".join(f"{table.label} {len(table.index_1)}"
                              + (f"x{len(table.index_2)}" if table.index_2 else "")
                              for table in result.tables)
            stale = [f"{table.label} ({table.stale})" for table in result.tables if table.stale]
            click.echo(f"{name}: {cell} constraint tables {sizes}; {result.seeded} entries "
                       f"from seeds, {len(result.moved)} of them searched again over the "
                       f"full bracket; {result.checked_in_seeded} written values checked in "
                       f"their seeded decks" + (f"; refined again: {', '.join(stale)}"
                                                if stale else ""))
        click.echo(f"{name}: constraint stage (setup, hold and pulse width by bisection, each "
                   f"value re-run inside and outside) {Stage.line(outcome.stages['constraints'])}")
    if "montecarlo" in outcome.stages:
        click.echo(f"{name}: Monte Carlo stage, {samples} samples from seed "
                   f"{session.config.montecarlo.seed}, "
                   f"{Stage.line(outcome.stages['montecarlo'])}; "
                   f"{len(outcome.statistics)} entries in {figures['statistics']}")
    if "sensitivity" in outcome.stages:
        counts = ", ".join(f"{row['cell']} {row['devices']} devices, {row['terms']} terms, "
                           f"{len(row['variables'])} variables" for row in outcome.variables)
        click.echo(f"{name}: sensitivity stage ({counts}) "
                   f"{Stage.line(outcome.stages['sensitivity'])}")
    return True
