# --------------------------------------------------------------------------
# sensitivity.py   sensitivity sigma on the sigma grid
# --------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from ..core.config import Corner
from ..core.names import EDGES
from ..core.sigmas import Change, StatisticsError, sensitivity_sigma
from ..spice import mismatch
from ..spice.decks import SampleArc, SensitivityRun, sensitivity_deck
from ..spice.runner import Deck
from .montecarlo import Key, sample_arc, sigma_grid, window_tables
from .session import ArcJob, CharacterizeError, Session, Subsets

BASE  = SensitivityRun("b")
PLUS  = "p"
MINUS = "m"


@dataclass(frozen=True)
class Entry:
    """Sensitivity sigma of one table entry, with the change of each variable."""

    nominal: float
    early: float
    late: float
    nonlinearity: float
    shift: float
    changes: tuple[tuple[str, int, float, float], ...]


@dataclass
class CellDecks:
    cell_jobs: list[ArcJob]
    model: mismatch.CellMismatch
    arcs: list[SampleArc]


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def runs_of(model: mismatch.CellMismatch) -> list[tuple[str, list[SensitivityRun]]]:
    """The base deck and one deck per variable with its +1 and -1 runs."""
    found = [("base", [BASE])]
    for variable in model.variables:
        found.append((variable.name, [SensitivityRun(PLUS, ((variable.name, 1.0),)),
                                      SensitivityRun(MINUS, ((variable.name, -1.0),))]))
    return found


def one_deck(session: Session, cell: CellDecks, corner: Corner, subset: Subsets, tag: str,
             runs: list[SensitivityRun], retry: frozenset[str] | None = None) -> Deck:
    context = cell.cell_jobs[0].cell
    suffix = "_retry" if retry is not None else ""
    return sensitivity_deck(
        name=f"{corner.name}/{context.cell}/sensitivity_{tag}{suffix}", cell=context.cell,
        ports=context.ports, corner=corner, models=subset.of(context.cell),
        copies=cell.model.copies,
        netlist=cell.model.netlist, simulator=session.config.simulator, supplies=context.supplies,
        thresholds=session.thresholds, arcs=cell.arcs, parameters=cell.model.parameters,
        runs=runs, step_fraction=session.config.sensitivity_step,
        margin=session.config.windows.margin, retry=retry)


def cell_model(session: Session, cell: str, subset: Subsets) -> mismatch.CellMismatch:
    try:
        return mismatch.cell_mismatch(subset.of(cell), session.config.kit.netlist, cell,
                                      session.devices[cell],
                                      session.build / "sensitivity")
    except mismatch.MismatchError as error:
        raise CharacterizeError(f"{cell}: {error}") from None


# --------------------------------------------------------------------------
# Sigma of each entry
# --------------------------------------------------------------------------

def window_values(session: Session, job: ArcJob, arc_position: int, points, run: str,
                  values: dict, deck: Deck) -> dict[Key, float]:
    """The four table values at each point of one arc in one run."""
    found = {}
    for point_position, (slew, load) in enumerate(points):
        for edge in EDGES:
            measured = window_tables(session, job, edge,
                                     f"{run}_a{arc_position}_p{point_position}", values, deck,
                                     slew, load)
            found.update({(job.label, table, slew, load): value
                          for table, value in measured.items()})
    return found


def entries_of(session: Session, cell: CellDecks, points: dict, results: list[dict],
               decks: list[Deck]) -> dict[Key, Entry]:
    base: dict[Key, float] = {}
    changes: dict[Key, list[tuple[str, int, float, float]]] = {}
    for position, job in enumerate(cell.cell_jobs):
        base.update(window_values(session, job, position, points[job.label], BASE.name,
                                  results[0], decks[0]))
    for variable, values, deck in zip(cell.model.variables, results[1:], decks[1:]):
        for position, job in enumerate(cell.cell_jobs):
            plus = window_values(session, job, position, points[job.label], PLUS, values, deck)
            minus = window_values(session, job, position, points[job.label], MINUS, values,
                                  deck)
            for key, value in plus.items():
                changes.setdefault(key, []).append(
                    (variable.name, variable.count, value - base[key], minus[key] - base[key]))

    entries = {}
    for key, nominal in base.items():
        label, table, slew, load = key
        try:
            sigma = sensitivity_sigma([Change(count, plus, minus)
                                       for _, count, plus, minus in changes.get(key, [])],
                                      f"{label} {table} at slew {slew:g} ns, load {load:g} pF")
        except StatisticsError as error:
            raise CharacterizeError(str(error)) from None
        entries[key] = Entry(nominal=nominal, early=sigma.early, late=sigma.late,
                             nonlinearity=sigma.nonlinearity, shift=sigma.shift,
                             changes=tuple(changes[key]))
    return entries


# --------------------------------------------------------------------------
# Stage
# --------------------------------------------------------------------------

def run(session: Session, jobs: list[ArcJob], corner: Corner
        ) -> tuple[dict[Key, Entry], dict[str, mismatch.CellMismatch]]:
    """Sensitivity sigma of every arc on its sigma grid, on the nominal section.

    One deck per cell holds the base run with every variable at 0, and one
    deck per variable its +1 and -1 runs, each over every arc of the cell.
    """
    subset = session.subset(corner.nominal)
    by_cell: dict[str, list[ArcJob]] = {}
    for job in jobs:
        by_cell.setdefault(job.cell.cell, []).append(job)
    points = {job.label: sigma_grid(job) for job in jobs}

    cells, decks, makers = [], [], []
    for cell_name, cell_jobs in by_cell.items():
        cell = CellDecks(cell_jobs, cell_model(session, cell_name, subset),
                         [sample_arc(session, job, points[job.label]) for job in cell_jobs])
        cells.append(cell)
        for tag, runs in runs_of(cell.model):
            makers.append((cell, tag, runs))
            decks.append(one_deck(session, cell, corner, subset, tag, runs))

    def retry_deck(position: int, missed: frozenset[str]) -> Deck:
        cell, tag, runs = makers[position]
        return one_deck(session, cell, corner, subset, tag, runs, missed)

    results = session.run_with_retry(decks, retry_deck, f"{corner.name} sensitivity")
    entries, models = {}, {}
    start = 0
    for cell in cells:
        count = 1 + len(cell.model.variables)
        entries.update(entries_of(session, cell, points, results[start:start + count],
                                  decks[start:start + count]))
        models[cell.model.cell] = cell.model
        start += count
    return entries, models


def entry_rows(entries: dict[Key, Entry]) -> list[dict]:
    rows = []
    for (label, table, slew, load), entry in entries.items():
        cell, arc = label.split("/", 1)
        rows.append({"cell": cell, "arc": arc, "table": table, "slew": slew, "load": load,
                     "nominal": entry.nominal, "early": entry.early, "late": entry.late,
                     "nonlinearity": entry.nonlinearity, "shift": entry.shift,
                     "changes": [list(change) for change in entry.changes]})
    return rows


def variable_rows(models: dict[str, mismatch.CellMismatch]) -> list[dict]:
    return [{"cell": cell, "devices": len(model.devices),
             "terms": sum(len(device.names) for device in model.devices),
             "variables": [{"name": variable.name, "device": variable.device,
                            "term": variable.term, "model": variable.model,
                            "count": variable.count, "members": list(variable.members)}
                           for variable in model.variables]}
            for cell, model in models.items()]
