# --------------------------------------------------------------------------
# refine.py   refinement of each arc's index from the starting grid
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import hashlib
import itertools
from pathlib import Path

from ..core import grid
from ..core.config import Corner
from ..core.names import TABLES
from ..spice import decks
from ..spice.decks import Estimate
from . import record
from .latch.sequences import SETTLE_S
from .session import ArcJob, CharacterizeError, POINTS_PER_DECK, Session, Subsets, Work, chunks


# --------------------------------------------------------------------------
# Indices of record
# --------------------------------------------------------------------------

def search_work(session: Session, jobs: list[ArcJob]) -> list[Work]:
    slew = session.config.grid.slew_ns[-1]
    loads = session.config.grid.load_search_pf
    return [(job, [(slew, load) for load in loads], None) for job in jobs]


# Templates of the recorded points' decks. sample.sp and the other templates
# render no recorded deck, so a change to them leaves the record fresh.
RECORD_TEMPLATES = ("arc.sp", "window.sp")
TEMPLATE_FOLDER  = Path(__file__).resolve().parents[1] / "spice" / "templates"


def template_digests() -> dict[str, str]:
    return {name: hashlib.sha256((TEMPLATE_FOLDER / name).read_bytes()).hexdigest()
            for name in RECORD_TEMPLATES}


def grid_settings(session: Session) -> dict:
    """Everything besides the search decks that shapes an arc's final index.

    The search decks carry the simulator mode in their text and their
    initialisation file, and the rest is here: the templates of the recorded
    decks, the window sizing and the step and count constants.
    """
    settings = dataclasses.asdict(session.config.grid)
    settings["default_max_transition"] = session.header.default_max_transition
    settings["points_per_deck"] = POINTS_PER_DECK
    settings["extended_points"] = grid.EXTENDED_POINTS
    settings["windows"] = dataclasses.asdict(session.config.windows)
    settings["constants"] = {"start_s": decks.START_S, "step_floor_s": decks.STEP_FLOOR_S,
                             "coarse_steps": decks.COARSE_STEPS,
                             "count_factor": decks.COUNT_FACTOR,
                             "count_margin": decks.COUNT_MARGIN, "settle_s": SETTLE_S}
    settings["templates"] = template_digests()
    return settings


def input_hash(session: Session, job: ArcJob, corner: Corner, subset: Subsets) -> str:
    """Hash of the decks an arc's refinement starts from, in canonical form.

    The starting load axis is a result of the search decks, so the hash
    covers those decks and the grid settings that turn them into the 7x7
    starting grid and refine it.
    """
    pieces, _ = chunks(search_work(session, [job]))
    return record.inputs_hash(session.decks(pieces, corner, subset, "search"),
                              grid_settings(session))


def classify(session: Session, jobs: list[ArcJob], corner: Corner, subset: Subsets,
             indices: record.Record | None, version: str) -> None:
    """Take each arc's index from the record, or mark it stale with the reason."""
    for job in jobs:
        job.hash = input_hash(session, job, corner, subset)
        entry = None if indices is None else indices.lookup(corner.name, job.cell.cell, job.arc)
        job.stale = record.stale_reason(indices, entry, job.hash, version)
        if job.stale is None:
            job.index_1, job.index_2 = list(entry.index_1), list(entry.index_2)
            job.final = entry.worst


# --------------------------------------------------------------------------
# Starting grid
# --------------------------------------------------------------------------

def load_axes(session: Session, jobs: list[ArcJob], corner: Corner, subset: Subsets) -> None:
    """End each arc's load axis where the worst transition of its output
    reaches default_max_transition at the largest slew."""
    settings = session.config.grid
    sweeps = session.run_chunked(search_work(session, jobs), corner, subset, "search")
    limit = session.header.default_max_transition
    for job, sweep in zip(jobs, sweeps):
        worst = [max(point["rise_transition"], point["fall_transition"]) for point in sweep]
        crossing = grid.crossing_load(settings.load_search_pf, worst, limit)
        # The coarse sweep can overstate the crossing a little; stop short of
        # it so that the last column of the real run stays within the limit.
        top = crossing.load * 0.97 if crossing.reached else crossing.load
        job.index_1 = list(settings.slew_ns)
        job.index_2 = grid.geometric_axis(settings.load_min_pf, top, settings.start_loads)


def estimate_at(session: Session, job: ArcJob, slew: float, load: float,
                tables: dict[str, list[list[float]]] | None = None) -> tuple[Estimate, Estimate]:
    """Window estimates at an off-grid point, interpolated from the arc's tables,
    which a caller estimating many points of one round passes in."""
    tables = tables or {table: job.table(table) for table in TABLES}
    values = {table: grid.interpolate(job.index_1, job.index_2, tables[table], slew, load)
              for table in TABLES}

    # 0.1 ps floor, because a window needs a positive transition to size its step
    for table in ("rise_transition", "fall_transition"):
        values[table] = max(values[table], 1e-4)
    return session.estimates(values, job.sense)


# --------------------------------------------------------------------------
# Refinement
# --------------------------------------------------------------------------

def midpoint_tables(job: ArcJob) -> tuple[dict, dict, dict, dict]:
    """Grid values and the three kinds of off-grid point of every table."""
    mids_1, mids_2 = grid.midpoints(job.index_1), grid.midpoints(job.index_2)

    def values(slews, loads, table):
        try:
            return [[job.points[(slew, load)][table] for load in loads] for slew in slews]
        except KeyError as error:
            raise CharacterizeError(f"corner {job.corner}, cell {job.cell.cell}, arc {job.arc}: "
                                    f"no midpoint result at slew {error.args[0][0]:g} ns, "
                                    f"load {error.args[0][1]:g} pF") from None

    measured = {table: values(job.index_1, job.index_2, table) for table in TABLES}
    slew_mid = {table: values(mids_1, job.index_2, table) for table in TABLES}
    load_mid = {table: values(job.index_1, mids_2, table) for table in TABLES}
    centre = {table: values(mids_1, mids_2, table) for table in TABLES}
    return measured, slew_mid, load_mid, centre


def wanted_points(job: ArcJob) -> set[tuple[float, float]]:
    """Grid points and midpoints of the arc's index in both axes."""
    mids_1, mids_2 = grid.midpoints(job.index_1), grid.midpoints(job.index_2)
    wanted = set(itertools.product(job.index_1, job.index_2))
    wanted |= set(itertools.product(mids_1, job.index_2))
    wanted |= set(itertools.product(job.index_1, mids_2))
    wanted |= set(itertools.product(mids_1, mids_2))
    return wanted


def next_index(job: ArcJob, settings, extending: set[str], misses: dict) -> bool:
    """Split the arc's index once more, or judge its final index; True when split.

    Intervals past half the bound are split up to grid.max_points. Where the
    final index still misses 80 % of the bound, the intervals past it are
    split up to grid.EXTENDED_POINTS, and those arcs are judged on that
    bound alone from then on.
    """
    tables = midpoint_tables(job)
    if job.label not in extending:
        outcome = grid.refine(job.index_1, job.index_2, *tables, settings.split_pct,
                              settings.split_ps, settings.max_points)
        job.index_1, job.index_2 = list(outcome.index_1), list(outcome.index_2)
        if outcome.split:
            return True
        if outcome.misses:
            misses[job.label] = outcome

    job.final = grid.final_pass(job.index_1, job.index_2, *tables, settings.final_pct,
                                settings.final_ps)
    if not job.final.out:
        return False
    extension = grid.refine(job.index_1, job.index_2, *tables, settings.final_pct,
                            settings.final_ps, max(grid.EXTENDED_POINTS, settings.max_points))
    if not extension.split:
        return False
    job.index_1, job.index_2 = list(extension.index_1), list(extension.index_2)
    job.final = None
    extending.add(job.label)
    return True


def refine_arcs(session: Session, jobs: list[ArcJob], corner: Corner, subset: Subsets) -> dict:
    """Split intervals until every arc passes or runs out of points; the misses by arc."""
    settings = session.config.grid

    # coarse pass on the starting grid sizes the windows of the real run
    coarse_work = [(job, list(itertools.product(job.index_1, job.index_2)), None)
                   for job in jobs]
    coarse = session.run_chunked(coarse_work, corner, subset, "coarse")
    coarse_estimates = {}
    for (job, points, _), measured in zip(coarse_work, coarse):
        for point, values in zip(points, measured):
            coarse_estimates[(job.label, point)] = session.estimates(values, job.sense)

    misses = {}
    extending: set[str] = set()
    active = list(jobs)
    round_number = 0
    while active:
        round_number += 1
        work = []
        for job in active:
            missing = sorted(point for point in wanted_points(job) if point not in job.points)
            if round_number == 1:
                # Grid points first, so that midpoint estimates come from measured ones.
                missing = [point for point in missing
                           if point[0] in job.index_1 and point[1] in job.index_2]
            if not missing:
                continue
            estimates, tables = {}, None
            for point in missing:
                estimates[point] = coarse_estimates.get((job.label, point))
                if estimates[point] is None:
                    tables = tables or {table: job.table(table) for table in TABLES}
                    estimates[point] = estimate_at(session, job, *point, tables)
            work.append((job, missing, estimates))
        tag = "grid" if round_number == 1 else f"round{round_number}"
        if work:
            for (job, points, _), measured in zip(
                    work, session.run_chunked(work, corner, subset, tag)):
                job.points.update(zip(points, measured))
        if round_number == 1:
            continue

        still = []
        for job in active:
            if next_index(job, settings, extending, misses):
                still.append(job)
        active = still
    return misses
