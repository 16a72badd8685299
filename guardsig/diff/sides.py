# --------------------------------------------------------------------------
# sides.py   the two sides of a diff, read or simulated
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from ..core import config as configuration
from ..core.config import Corner
from ..core.names import SIGMA_TABLES, SIGMA_TYPES, TABLES
from ..library import liberty
from ..library.arcs import WrittenLibraryError, library_corner, read_tables
from ..stages import montecarlo, nominal, record
from ..stages.session import ArcJob, Session
from . import libraries_b
from .compare import SHOWN, DiffError, DiffResult, compare

# --------------------------------------------------------------------------
# Side A from a written library
# --------------------------------------------------------------------------

def library_entries(path: Path, cells, nominal_only: bool) -> tuple[str, dict, dict]:
    """Entries and indices of a written library, narrowed to cells."""
    try:
        corner = library_corner(path)
        tables = read_tables(path)
    except WrittenLibraryError as error:
        raise DiffError(str(error)) from None
    except liberty.LibertyError as error:
        raise DiffError(f"library {path} cannot be read: {error}") from None
    entries, indices = {}, {}
    for cell, pins in tables.items():
        if cells and cell not in cells:
            continue
        for pin, arcs in pins.items():
            for related, groups in arcs.items():
                if TABLES[0] not in groups:
                    continue
                arc = f"{related}->{pin}"
                first = groups[TABLES[0]]
                indices[(cell, arc)] = (list(first.index_1), list(first.index_2))
                for name, table in groups.items():
                    if isinstance(name, tuple):
                        if nominal_only:
                            continue
                        quantity = f"{name[0]}/{name[1]}"
                    elif name in TABLES:
                        quantity = name
                    else:
                        continue
                    for i, slew in enumerate(table.index_1):
                        for j, load in enumerate(table.index_2):
                            entries[(corner, cell, arc, quantity, slew, load)] = table.values[i][j]
    if not entries:
        raise DiffError(f"library {path} holds no timing tables for {sorted(cells or [])}")
    return corner, entries, indices


def sigma_cells(entries: dict) -> set[str]:
    """Cells with sigma entries, whose Monte Carlo the other side repeats."""
    return {key[1] for key in entries if "/" in key[3]}


# --------------------------------------------------------------------------
# Simulated sides
# --------------------------------------------------------------------------

@dataclass
class Simulated:
    """One side at one corner.

    Entries are keyed (corner, cell, arc, quantity, slew, load), quantity a
    nominal table name or ocv_sigma_TABLE/early and /late. max_capacitance
    maps (corner, cell, output pin) to the pin's limit on these indices.
    """

    entries: dict
    max_capacitance: dict
    jobs: list[ArcJob]
    statistics: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)


def values_on(session: Session, corner: Corner, indices: dict[tuple[str, str], tuple[list, list]],
              samples: int, seed: int, sampled=()) -> Simulated:
    """The arcs named in indices, simulated on those indices and never refined,
    with samples of the cells in sampled."""
    config = session.config
    cells = sorted({cell for cell, _ in indices})
    unknown = [cell for cell in cells if cell not in config.cells]
    if unknown:
        raise DiffError(f"{config.path} does not characterise {unknown}")
    subset = session.subset(corner.nominal)
    jobs = []
    for cell in cells:
        context = session.cell_context(cell, corner)
        for job in session.arc_jobs(context, corner):
            if (cell, job.arc) in indices:
                job.index_1, job.index_2 = (list(axis) for axis in indices[(cell, job.arc)])
                jobs.append(job)
    missing = sorted(set(indices) - {(job.cell.cell, job.arc) for job in jobs})
    if missing:
        raise DiffError(f"{config.path} has no arc {missing} at {corner.name}")
    nominal.recorded_points(session, jobs, corner, subset)

    entries = {}
    by_pin: dict[tuple[str, str], list] = {}
    for job in jobs:
        for table in TABLES:
            for slew in job.index_1:
                for load in job.index_2:
                    entries[(corner.name, job.cell.cell, job.arc, table, slew, load)] = \
                        job.points[(slew, load)][table]
        by_pin.setdefault((job.cell.cell, job.output), []).append(job)
    max_capacitance = {(corner.name, cell, pin): nominal.max_capacitance(session, pin_jobs)
                       for (cell, pin), pin_jobs in by_pin.items()}

    statistics, raw = {}, {}
    sampled_jobs = [job for job in jobs if job.cell.cell in sampled]
    if samples and sampled_jobs:
        statistics, raw = montecarlo.run(session, sampled_jobs, corner, samples, seed)
        for (label, table, slew, load), value in statistics.items():
            cell, arc = label.split("/", 1)
            for sigma_type in SIGMA_TYPES:
                entries[(corner.name, cell, arc, f"{SIGMA_TABLES[table]}/{sigma_type}", slew,
                         load)] = getattr(value, sigma_type)
    return Simulated(entries, max_capacitance, jobs, statistics, raw)


def record_indices(session: Session, indices: record.Record, corner: str,
                   cells: Sequence[str]) -> dict[tuple[str, str], tuple[list, list]]:
    """Recorded indices of every arc that the configuration characterises at
    the corner, less the arcs that its own library leaves out."""
    config = session.config
    definition = config.corner(corner)
    listed = {(item.cell, item.arc) for item in config.left_out if item.corner == corner}
    found, missing = {}, []
    for cell in cells:
        for job in session.arc_jobs(session.cell_context(cell, definition), definition):
            if (cell, job.arc) in listed:
                continue
            entry = indices.lookup(corner, cell, job.arc)
            if entry is None:
                missing.append(f"  corner {corner}, cell {cell}, arc {job.arc}")
            elif not entry.worst.out:
                found[(cell, job.arc)] = (entry.index_1, entry.index_2)
    if missing:
        more = len(missing) - SHOWN
        tail = [f"  and {more} more"] if more > 0 else []
        raise DiffError(f"indices of record {indices.path} lack {len(missing)} arcs that "
                        f"{config.path} characterises; rerun guardsig grid:\n"
                        + "\n".join(missing[:SHOWN] + tail))
    if not found:
        raise DiffError(f"{config.path} leaves every arc at {corner} out of its library, so "
                        f"nothing is compared")
    return found


def run(side_a: Path, session_b: Session, record_path: Path,
        cells: tuple[str, ...], corners: tuple[str, ...], nominal_only: bool, *,
        out: Path, command: str) -> DiffResult:
    """Configuration B simulated on the indices of side A, a configuration or a
    written library, compared entry by entry; B's libraries go under out."""
    config_b = session_b.config
    for cell in cells:
        if cell not in config_b.cells:
            raise DiffError(f"{config_b.path} does not characterise {cell}")
    # the shipped span is read before anything is simulated
    session_b.span

    # side A and its indices per corner
    sides: dict[str, tuple[dict, dict]] = {}
    if side_a.suffix == ".lib":
        corner, entries, indices = library_entries(side_a, set(cells), nominal_only)
        if corners and corner not in corners:
            raise DiffError(f"library {side_a} is for corner {corner}, not {list(corners)}")
        sides[corner] = (entries, indices)
    else:
        config_a = configuration.load(side_a)
        if set(config_a.cells) != set(config_b.cells):
            raise DiffError(f"{side_a} and {config_b.path} characterise different cells: "
                            f"{sorted(set(config_a.cells) ^ set(config_b.cells))}")
        session_a = Session(config_a, session_b.build, session_b.runner)
        indices_a = record.read(record_path)
        for name in corners or [corner.name for corner in config_a.corners]:
            indices = record_indices(session_a, indices_a, name, cells or config_a.cells)
            samples = 0 if nominal_only else config_a.montecarlo.samples
            simulated = values_on(session_a, config_a.corner(name), indices, samples,
                                  config_a.montecarlo.seed, config_a.montecarlo.cells)
            sides[name] = (simulated.entries, indices)

    # side B on A's indices, and its library
    entries_a, entries_b, max_capacitance, flags, libraries = {}, {}, {}, {}, []
    for name, (entries, indices) in sides.items():
        try:
            corner_b = config_b.corner(name)
        except configuration.ConfigError:
            raise DiffError(f"corner {name} of {side_a} is not defined by {config_b.path}") from None
        sampled = sigma_cells(entries)
        samples = config_b.montecarlo.samples if sampled else 0
        simulated = values_on(session_b, corner_b, indices, samples, config_b.montecarlo.seed,
                              sampled)
        libraries.append(libraries_b.write(session_b, corner_b, simulated.jobs,
                                           simulated.statistics, simulated.samples, samples,
                                           out, command))
        entries_a.update(entries)
        entries_b.update(simulated.entries)
        max_capacitance.update(simulated.max_capacitance)
        flags[name] = "; ".join(session_b.range_flags(corner_b))
    result = compare(entries_a, entries_b, max_capacitance, flags)
    return dataclasses.replace(result, libraries=tuple(libraries))
