# --------------------------------------------------------------------------
# tables.py   latch constraint indices, refinement and written tables
# --------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field

from ...core import grid
from ...core.config import Corner
from ...core.grid import PointError
from ...library.results import ConstraintArc, ConstraintTable
from ...spice.runner import ngspice_version
from .. import record
from ..session import CellContext, CharacterizeError, Session, Subsets
from . import batches, searches
from .searches import EDGES, NS, TIMING_TYPES, Entry, Found

# Part of every constraint entry's hash, beside the starting decks
METHOD = "guardsig-constraint-grid-1 midpoints and centres at the final bound, seeds one " \
         "resolution wide"

# kind and table of each written constraint table; a pulse table holds the
# wider of the searches with D rising and D falling
TABLES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"),
          ("pulse", "rise"))


@dataclass
class TableIndex:
    kind: str
    edge: str
    index_1: list[float]
    index_2: list[float]
    seeds: dict[Entry, float] = field(default_factory=dict)
    worst: PointError | None = None
    hash: str = ""
    stale: str | None = None

    @property
    def key(self) -> tuple[str, str]:
        return self.kind, self.edge

    @property
    def group(self) -> str:
        return TIMING_TYPES[self.kind]

    @property
    def table(self) -> str:
        return f"{self.edge}_constraint"

    @property
    def label(self) -> str:
        return f"{self.group}.{self.table}"


def starting(kind: str, edge: str) -> TableIndex:
    slews = list(searches.CONSTRAINT_SLEWS_NS)
    return TableIndex(kind, edge, slews, [] if kind == "pulse" else list(slews))


def entries_on(kind: str, edge: str, index_1, index_2) -> list[Entry]:
    if kind == "pulse":
        return [Entry("pulse", data, related, None) for data in EDGES for related in index_1]
    return [Entry(kind, edge, related, constrained)
            for related in index_1 for constrained in index_2]


def table_entries(table: TableIndex) -> list[Entry]:
    return entries_on(table.kind, table.edge, table.index_1, table.index_2)


def value_at(kind: str, edge: str, found: dict[Entry, Found], related: float,
             constrained: float | None) -> float:
    """Written value in ns: a setup or hold entry's own, the wider pulse."""
    if kind != "pulse":
        return found[Entry(kind, edge, related, constrained)].value_ns
    return max(found[Entry("pulse", data, related, None)].value_ns for data in EDGES)


# --------------------------------------------------------------------------
# Hash of a table's starting decks
# --------------------------------------------------------------------------

def settings_of(session: Session) -> dict:
    settings = session.config.grid
    return {"constraint_method": METHOD, "final_pct": settings.final_pct,
            "final_ps": settings.final_ps, "extended_points": grid.EXTENDED_POINTS}


def input_hash(session: Session, context: CellContext, corner: Corner, subset: Subsets,
               kind: str, edge: str) -> str:
    start = starting(kind, edge)
    decks = [searches.constraint_deck(session, context, corner, subset, entry)
             for entry in table_entries(start)]
    return record.inputs_hash(decks, settings_of(session))


def classify(session: Session, context: CellContext, corner: Corner, subset: Subsets,
             indices: record.Record | None) -> list[TableIndex]:
    """Each table's index and seeds from the record, or its start marked stale."""
    tables = []
    for kind, edge in TABLES:
        table = starting(kind, edge)
        table.hash = input_hash(session, context, corner, subset, kind, edge)
        entry = None if indices is None else \
            indices.constraint(corner.name, context.cell, table.group, table.table)
        table.stale = record.stale_reason(indices, entry, table.hash, ngspice_version())
        if table.stale is None:
            table.index_1, table.index_2 = list(entry.index_1), list(entry.index_2)
            table.worst = entry.worst
            table.seeds = dict(zip(table_entries(table), entry.seed_list()))
        tables.append(table)
    return tables


# --------------------------------------------------------------------------
# Refinement
# --------------------------------------------------------------------------

def judge(session: Session, table: TableIndex, found: dict[Entry, Found]) -> grid.Refinement:
    settings = session.config.grid
    if table.kind == "pulse":
        mids = grid.midpoints(table.index_1)
        return grid.refine_axis(
            table.index_1, [value_at("pulse", table.edge, found, x, None) for x in table.index_1],
            [value_at("pulse", table.edge, found, x, None) for x in mids], settings.final_pct,
            settings.final_ps, grid.EXTENDED_POINTS, table.label)

    def values(slews, loads):
        return {table.label: [[value_at(table.kind, table.edge, found, x, y) for y in loads]
                              for x in slews]}

    mids_1, mids_2 = grid.midpoints(table.index_1), grid.midpoints(table.index_2)
    return grid.refine(table.index_1, table.index_2, values(table.index_1, table.index_2),
                       values(mids_1, table.index_2), values(table.index_1, mids_2),
                       values(mids_1, mids_2), settings.final_pct, settings.final_ps,
                       grid.EXTENDED_POINTS)


def wanted(table: TableIndex) -> list[Entry]:
    mids_1 = grid.midpoints(table.index_1)
    if table.kind == "pulse":
        return entries_on("pulse", table.edge, table.index_1 + mids_1, [])
    mids_2 = grid.midpoints(table.index_2)
    return entries_on(table.kind, table.edge, table.index_1 + mids_1, table.index_2 + mids_2)


def refine(session: Session, context: CellContext, corner: Corner, subset: Subsets,
           tables: list[TableIndex], found: dict[Entry, Found]) -> None:
    """Split each table's intervals until every midpoint and cell centre lies
    within the final bound of its interpolation, searching every new point
    over the full bracket; found gains every search."""
    active = list(tables)
    while active:
        missing = sorted({entry for table in active for entry in wanted(table)} - set(found),
                         key=lambda entry: (entry.kind, entry.edge, entry.related_ns,
                                            entry.constrained_ns or 0.0))
        if missing:
            found.update(searches.search(session, context, corner, subset, missing))
        still = []
        for table in active:
            outcome = judge(session, table, found)
            if outcome.split:
                table.index_1, table.index_2 = list(outcome.index_1), list(outcome.index_2)
                still.append(table)
                continue
            table.worst = outcome.worst
            table.seeds = {entry: found[entry].electrical_ns for entry in table_entries(table)}
        active = still


def record_entry(corner: str, cell: str, table: TableIndex) -> record.ConstraintEntry:
    return record.ConstraintEntry(
        corner=corner, cell=cell, group=table.group, table=table.table, hash=table.hash,
        index_1=list(table.index_1), index_2=list(table.index_2),
        seeds=record.seed_rows(table.kind == "pulse", len(table.index_1), len(table.index_2),
                               [table.seeds[entry] for entry in table_entries(table)]),
        worst=table.worst)


# --------------------------------------------------------------------------
# Stage
# --------------------------------------------------------------------------

@dataclass
class Outcome:
    arcs: dict[str, list[ConstraintArc]]
    tables: list[TableIndex]
    seeded: int
    moved: list[Entry]
    checked_in_seeded: int = 0


def characterize(session: Session, context: CellContext, corner: Corner, subset: Subsets,
                 indices: record.Record | None, refine_stale: bool = True) -> Outcome:
    """Every table searched on its recorded index from its seeds, a stale one
    refined first or, without refine_stale, searched on the kit's slews; then
    each written value run again, where its seeded deck has not done so."""
    tables = classify(session, context, corner, subset, indices)
    stale = [table for table in tables if table.stale]

    # without refinement a stale table keeps the kit's slews, as the diff's do
    found: dict[Entry, Found] = {}
    if stale and refine_stale:
        refine(session, context, corner, subset, stale, found)
    elif stale:
        found.update(searches.search(session, context, corner, subset,
                                     [entry for table in stale for entry in table_entries(table)]))
    seeds = {entry: seed for table in tables if not table.stale
             for entry, seed in table.seeds.items()}
    moved, checked = [], set()
    if seeds:
        seeded = batches.search(session, context, corner, subset, seeds)
        found.update(seeded.found)
        moved, checked = seeded.moved, seeded.checked

    chosen = written(tables, found)
    unchecked = {entry: value for entry, value in chosen.items() if entry not in checked}
    if unchecked:
        batches.check(session, context, corner, subset, unchecked)
    return Outcome(constraint_arcs(context, tables, found, session.time_scale), tables,
                   len(seeds), moved, len(chosen) - len(unchecked))


def out_of_bound(tables: list[TableIndex]) -> list[str]:
    return [f"{table.label}: {table.worst.absolute * 1000:.2f} ps at "
            f"{table.worst.slew:g} by {table.worst.load:g} ns against "
            f"{table.worst.allowed * 1000:.2f} ps" for table in tables
            if table.worst is not None and table.worst.out]


def written(tables: list[TableIndex], found: dict[Entry, Found]) -> dict[Entry, Found]:
    """The entries whose values are written: every setup and hold entry of the
    indices, and of the two pulses of each slew (D rising and D falling) the wider."""
    chosen = {}
    for table in tables:
        if table.kind != "pulse":
            chosen.update({entry: found[entry] for entry in table_entries(table)})
            continue
        for related in table.index_1:
            pulses = [Entry("pulse", data, related, None) for data in EDGES]
            absent = [entry.edge for entry in pulses if entry not in found]
            if absent:
                raise CharacterizeError(f"pulse width at {related:g} ns needs a search with D "
                                        f"rising and one with D falling; D {absent[0]} has none")
            widest = max(pulses, key=lambda entry: found[entry].value_ns)
            chosen[widest] = found[widest]
    return chosen


def constraint_arcs(context: CellContext, tables: list[TableIndex], found: dict[Entry, Found],
                    time_scale: float = NS) -> dict[str, list[ConstraintArc]]:
    """Constraint groups by pin name, values in library time units, each table
    on its own index."""
    by_key = {table.key: table for table in tables}
    absent = [f"{TIMING_TYPES[kind]} {edge}" for kind, edge in TABLES if (kind, edge) not in by_key]
    missing = [entry.tag for table in tables for entry in table_entries(table)
               if entry not in found]
    if absent or missing:
        raise CharacterizeError(f"{context.cell}: no constraint found for "
                                f"{', '.join(absent + missing[:10])}")

    def scaled(table: TableIndex) -> ConstraintTable:
        if table.kind == "pulse":
            return ConstraintTable(index_1=list(table.index_1), index_2=[], values=[[
                value_at("pulse", table.edge, found, related, None) * NS / time_scale
                for related in table.index_1]])
        return ConstraintTable(index_1=list(table.index_1), index_2=list(table.index_2), values=[
            [value_at(table.kind, table.edge, found, related, constrained) * NS / time_scale
             for constrained in table.index_2] for related in table.index_1])

    data, enable, _ = searches.latch_pins(context)
    arcs: dict[str, list[ConstraintArc]] = {data: [], enable: []}
    for kind in ("setup", "hold"):
        group = searches.timing_group(context, kind)
        arcs[data].append(ConstraintArc(related_pin=group.related_pin,
                                        timing_type=group.timing_type,
                                        rise_constraint=scaled(by_key[(kind, "rise")]),
                                        fall_constraint=scaled(by_key[(kind, "fall")]),
                                        related_output_pin=group.related_output_pin))
    group = searches.timing_group(context, "pulse")
    arcs[enable].append(ConstraintArc(related_pin=group.related_pin,
                                      timing_type=group.timing_type,
                                      rise_constraint=scaled(by_key[("pulse", "rise")]),
                                      related_output_pin=group.related_output_pin))
    return arcs


def grid_tables(session: Session, context: CellContext, corner: Corner,
                subset: Subsets) -> list[TableIndex]:
    """Every table refined from the kit's slews, for the indices of record."""
    tables = classify(session, context, corner, subset, None)
    refine(session, context, corner, subset, tables, {})
    return tables

