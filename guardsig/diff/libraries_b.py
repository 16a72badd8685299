# --------------------------------------------------------------------------
# libraries_b.py   configuration B's library from a diff
# --------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..core.config import Corner
from ..core.errors import GuardsigError
from ..library import liberty, readback
from ..library.results import CellResult
from ..stages import characterize, montecarlo
from ..stages.session import ArcJob, Session

NOT_COMPARED = "not compared, since A's library leaves it out"


class LibraryError(GuardsigError):
    pass


@dataclass(frozen=True)
class CornerLibrary:
    corner: str
    library: Path
    statistics: Path
    read_back: int | None                   # sigma entries, None when no Monte Carlo ran


# --------------------------------------------------------------------------
# Cells
# --------------------------------------------------------------------------

def cells_of(session: Session, corner: Corner, jobs: list[ArcJob],
             statistics: dict) -> list[CellResult]:
    """Cell results holding exactly the arcs of jobs, the others left out."""
    subset = session.subset(corner.nominal)
    by_cell: dict[str, list[ArcJob]] = {}
    for job in jobs:
        by_cell.setdefault(job.cell.cell, []).append(job)

    # A latch's library needs its constraint groups, which the diff does not
    # compare, so they are searched on the kit's slews and never refined.
    constraints, _ = characterize.latch_constraints(
        session, {cell: cell_jobs[0].cell for cell, cell_jobs in by_cell.items()}, corner, subset,
        None, refine_stale=False)
    results = []
    for cell, cell_jobs in by_cell.items():
        context = cell_jobs[0].cell
        compared = {job.arc for job in cell_jobs}
        omitted = {}
        for output in context.structure.outputs:
            # max_capacitance comes from the compared arcs of the pin alone
            if not any(job.output == output.name for job in cell_jobs):
                raise LibraryError(f"corner {corner.name}, cell {cell}: no arc to pin "
                                   f"{output.name} is compared, so B's library has no "
                                   f"max_capacitance for it")
            omitted[output.name] = {arc.related_pin: NOT_COMPARED for arc in output.timing
                                    if f"{arc.related_pin}->{output.name}" not in compared}
        result, _ = characterize.cell_result(session, context, cell_jobs, corner, subset, {},
                                             statistics, constraints.get(cell))
        for pin in result.pins:
            if pin.direction == "output":
                pin.left_out.update(omitted[pin.name])
        results.append(result)
    return results


# --------------------------------------------------------------------------
# Library and readback
# --------------------------------------------------------------------------

def write(session: Session, corner: Corner, jobs: list[ArcJob], statistics: dict,
          samples: dict, count: int, out: Path, command: str) -> CornerLibrary:
    """B's library and statistics under out, the sigma tables read back when
    count samples ran."""
    out = Path(out)
    library = out / "lib" / f"guardsig_{corner.name}.lib"
    outcome = characterize.CornerOutcome(
        cells=cells_of(session, corner, jobs, statistics), misses={}, left_out={}, entries=[],
        stale={},
        statistics=montecarlo.entry_rows(statistics, lambda value: {
            "mean": value.mean, "sigma": value.sigma, "early": value.early,
            "late": value.late}),
        samples=montecarlo.entry_rows(samples, lambda values: {"values": values}))
    try:
        written = characterize.write_corner(session, corner, outcome, out, command, count)
    except liberty.LibertyError as error:
        raise LibraryError(f"B's library {library} cannot be written: {error}") from None
    except OSError as error:
        raise LibraryError(f"B's library for {corner.name} cannot be written under {out}: "
                           f"{error.strerror or error}") from None

    statistics_path = Path(written["statistics"])
    if not count:
        return CornerLibrary(corner.name, library, statistics_path, None)
    try:
        read = readback.readback(library, statistics_path)
    except readback.ReadbackError as error:
        raise LibraryError(f"B's library {library} fails its readback: {error}") from None
    return CornerLibrary(corner.name, library, statistics_path, read)
