# --------------------------------------------------------------------------
# montecarlo.py   Monte Carlo stage on the sigma grid
# --------------------------------------------------------------------------

from __future__ import annotations

import math

from ..core.config import Corner
from ..core.names import EDGES, SIGMA_TABLES, SIGMA_TYPES, TABLES, output_tables, window_measures
from ..core.sigmas import Statistic, StatisticsError, reduce_samples
from ..library.results import Table
from ..spice.decks import ArcPoint, DeckError, SampleArc, sample_deck
from ..spice.runner import Deck
from .session import ArcJob, CharacterizeError, Session, Subsets

# entry key: (cell/arc label, Liberty table, slew, load)
Key = tuple[str, str, float, float]


def sigma_axis(index) -> tuple[float, float, float]:
    """Smallest, middle and largest value of a nominal index axis.

    An axis of even length has no middle entry, and the lower of the two
    central entries is taken.
    """
    try:
        values = [float(value) for value in index]
    except (TypeError, ValueError):
        raise DeckError(f"index {index!r} is not a list of numbers") from None
    if len(values) < 3 or not all(math.isfinite(value) for value in values) \
            or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise DeckError(f"index {values} is not three or more increasing values")
    return values[0], values[(len(values) - 1) // 2], values[-1]


def sigma_grid(job: ArcJob) -> list[tuple[float, float]]:
    slews = sigma_axis(job.index_1)
    loads = sigma_axis(job.index_2)
    return [(slew, load) for slew in slews for load in loads]


# --------------------------------------------------------------------------
# Sample decks
# --------------------------------------------------------------------------

def sample_arc(session: Session, job: ArcJob, points: list[tuple[float, float]],
               edges: dict | None = None) -> SampleArc:
    """An arc of a sample deck, its windows sized from the nominal run; edges
    maps a point to the window edges run there where not both."""
    arc_points = []
    for slew, load in points:
        try:
            values = job.points[(slew, load)]
        except KeyError:
            raise CharacterizeError(f"corner {job.corner}, cell {job.cell.cell}, arc "
                                    f"{job.arc}: no nominal result at slew {slew:g} ns, "
                                    f"load {load:g} pF to size a sample window") from None
        rise, fall = session.estimates(values, job.sense)
        arc_points.append(ArcPoint(label=f"s{slew:g}_l{load:g}", slew_ns=slew, load_pf=load,
                                   full_swing_s=session.full_swing(slew), rise=rise, fall=fall,
                                   edges=(edges or {}).get((slew, load), EDGES)))
    return SampleArc(related_pin=job.related_pin, output=job.output, sense=job.sense,
                     sides=tuple(job.sides), points=tuple(arc_points), sequence=job.sequence)


def one_sample(session: Session, context, arcs: list[SampleArc], corner: Corner, subset: Subsets,
               seed: int, tag: str, retry: frozenset[str] | None = None) -> Deck:
    """The deck of one sample, or with retry its second deck of the windows that missed."""
    suffix = "_retry" if retry is not None else ""
    return sample_deck(
        name=f"{corner.name}/{context.cell}/{tag}{seed}{suffix}", cell=context.cell,
        ports=context.ports, corner=corner, models=subset.of(context.cell), netlist=context.netlist,
        simulator=session.config.simulator, supplies=context.supplies,
        thresholds=session.thresholds, arcs=arcs, seed=seed,
        step_fraction=session.config.grid.step_fraction,
        margin=session.config.windows.margin, retry=retry)


def run_samples(session: Session, groups: list[list[ArcJob]], points: dict, corner: Corner,
                subset: Subsets, seeds: range, tag: str, label: str, edges: dict | None = None
                ) -> list[tuple[list[dict], list[Deck]]]:
    """Results and decks of each cell's samples, one deck per cell and seed
    holding every arc of the cell, with each window that missed its edge run
    once more. All decks run in one call, so every failure is listed."""
    makers = []
    for cell_jobs in groups:
        arcs = [sample_arc(session, job, points[job.label], (edges or {}).get(job.label))
                for job in cell_jobs]
        makers += [(cell_jobs[0].cell, arcs, seed) for seed in seeds]
    decks = [one_sample(session, context, arcs, corner, subset, seed, tag)
             for context, arcs, seed in makers]

    def retry_deck(position: int, missed: frozenset[str]) -> Deck:
        context, arcs, seed = makers[position]
        return one_sample(session, context, arcs, corner, subset, seed, tag, missed)

    results = session.run_with_retry(decks, retry_deck, label)
    count = len(seeds)
    return [(results[start:start + count], decks[start:start + count])
            for start in range(0, len(decks), count)]


def window_tables(session: Session, job: ArcJob, edge: str, prefix: str, values: dict,
                  deck: Deck, slew: float, load: float) -> dict[str, float]:
    """Delay and transition of one window, in library units, by Liberty table."""
    name = f"{prefix}_{edge[0]}"
    delay, transition = (values.get(measure) for measure in window_measures(name))
    if delay is None or transition is None:
        raise CharacterizeError(f"deck {deck.name}: no {name} measure at slew {slew:g} ns, "
                                f"load {load:g} pF")
    delay_table, transition_table = output_tables(edge, job.sense)
    return {delay_table: delay / session.time_scale,
            transition_table: transition / session.time_scale / session.thresholds.derate}


def sample_values(session: Session, cell_jobs: list[ArcJob], points: dict,
                  results: list[dict], decks: list[Deck], edges: dict | None = None
                  ) -> dict[Key, list[float]]:
    """Samples of every entry, keyed by (label, Liberty table, slew, load)."""
    samples: dict = {}
    for values, deck in zip(results, decks):
        for arc_position, job in enumerate(cell_jobs):
            run_edges = (edges or {}).get(job.label, {})
            for point_position, (slew, load) in enumerate(points[job.label]):
                for edge in run_edges.get((slew, load), EDGES):
                    measured = window_tables(session, job, edge,
                                             f"a{arc_position}_p{point_position}", values,
                                             deck, slew, load)
                    for table, value in measured.items():
                        samples.setdefault((job.label, table, slew, load), []).append(value)
    return samples


# --------------------------------------------------------------------------
# Stage
# --------------------------------------------------------------------------

def run(session: Session, jobs: list[ArcJob], corner: Corner, samples: int, seed: int,
        tag: str = "sample") -> tuple[dict[Key, Statistic], dict[Key, list[float]]]:
    """Monte Carlo on the sigma grid of every arc, one deck per cell and sample."""
    subset = session.subset(corner.mismatch)
    by_cell: dict[str, list[ArcJob]] = {}
    for job in jobs:
        by_cell.setdefault(job.cell.cell, []).append(job)
    points = {job.label: sigma_grid(job) for job in jobs}
    seeds = range(seed, seed + samples)

    statistics, raw = {}, {}
    groups = list(by_cell.values())
    ran = run_samples(session, groups, points, corner, subset, seeds, tag,
                      f"{corner.name} Monte Carlo")
    for cell_jobs, (results, decks) in zip(groups, ran):
        values = sample_values(session, cell_jobs, points, results, decks)
        raw.update(values)
        for key, entry_samples in values.items():
            label, table, slew, load = key
            where = (f"corner {corner.name}, {label} {table} at slew {slew:g} ns, "
                     f"load {load:g} pF")
            try:
                statistics[key] = reduce_samples(entry_samples, samples, where)
            except StatisticsError as error:
                raise CharacterizeError(str(error)) from None
    return statistics, raw


def sigma_tables(job: ArcJob, statistics: dict[Key, Statistic]) -> dict[tuple[str, str], Table]:
    """The eight ocv_sigma tables of one arc, early and late."""
    slews = sigma_axis(job.index_1)
    loads = sigma_axis(job.index_2)
    tables = {}
    for table in TABLES:
        for sigma_type in SIGMA_TYPES:
            values = [[getattr(statistics[(job.label, table, slew, load)], sigma_type)
                       for load in loads] for slew in slews]
            tables[(SIGMA_TABLES[table], sigma_type)] = Table(list(slews), list(loads), values)
    return tables


def entry_rows(found: dict[Key, object], fields) -> list[dict]:
    """Statistics or samples as rows of the statistics files."""
    rows = []
    for (label, table, slew, load), value in found.items():
        cell, arc = label.split("/", 1)
        rows.append({"cell": cell, "arc": arc, "table": table, "slew": slew, "load": load,
                     **fields(value)})
    return rows
