# --------------------------------------------------------------------------
# session.py   set-up and point runs shared by the stages
# --------------------------------------------------------------------------

from __future__ import annotations

import functools
import hashlib
import json
from dataclasses import dataclass, field
from pathlib import Path

from ..core import grid
from ..core.config import Config, Corner
from ..core.errors import GuardsigError
from ..core.names import EDGES, output_tables, window_measures
from ..kit import conventions
from ..kit.logic import sensitising_states
from ..kit.structure import CellStructure, read_cells
from ..spice import models, netlist
from ..spice.decks import (ArcPoint, EnableSequence, Estimate, Thresholds, arc_deck,
                           missed_windows)
from ..spice.runner import Deck, Runner
from .latch.sequences import enable_sequence

GROUND_TYPES    = ("primary_ground", "pwell")
POWER_TYPES     = ("primary_power", "backup_power", "nwell")
POINTS_PER_DECK = 12


class CharacterizeError(GuardsigError):
    pass


# --------------------------------------------------------------------------
# Cells and arcs
# --------------------------------------------------------------------------

@dataclass
class CellContext:
    cell: str
    structure: CellStructure
    ports: tuple[str, ...]
    netlist: Path
    supplies: list[tuple[str, float]]
    area: float


@dataclass
class ArcJob:
    """One arc at one corner; points maps (slew, load) to its four table values."""

    cell: CellContext
    output: str
    related_pin: str
    sense: str
    timing_type: str
    when: str | None
    sides: list[tuple[str, float]]
    index_1: list[float] = field(default_factory=list)
    index_2: list[float] = field(default_factory=list)
    points: dict = field(default_factory=dict)
    final: grid.PointError | None = None
    corner: str = ""
    hash: str = ""
    edges: int = 0
    stale: str | None = None
    # the Liberty timing_sense where it differs from the sense of the windows
    timing_sense: str | None = None
    sequence: EnableSequence | None = None

    @property
    def arc(self) -> str:
        return f"{self.related_pin}->{self.output}"

    @property
    def label(self) -> str:
        return f"{self.cell.cell}/{self.arc}"

    def table(self, name: str) -> list[list[float]]:
        """Values of one table on the arc's index."""
        return [[self.points[(slew, load)][name] for load in self.index_2]
                for slew in self.index_1]


# work of a point run: the arc, its points and their window estimates (None
# for a coarse pass)
Work = tuple[ArcJob, list[tuple[float, float]], dict | None]


def supplies_of(structure: CellStructure, corner: Corner) -> list[tuple[str, float]]:
    supplies = []
    for name, attributes in structure.pg_pins.items():
        kind = attributes.get("pg_type")
        if kind in POWER_TYPES:
            supplies.append((name, corner.vdd))
        elif kind in GROUND_TYPES:
            supplies.append((name, 0.0))
        else:
            raise CharacterizeError(f"{structure.name}: pg_pin {name} has pg_type {kind}")
    return supplies


def thresholds_of(header: conventions.KitHeader) -> Thresholds:
    values = {name: value / 100 for name, value in header.thresholds.items()}
    return Thresholds(
        input_rise=values["input_threshold_pct_rise"], input_fall=values["input_threshold_pct_fall"],
        output_rise=values["output_threshold_pct_rise"],
        output_fall=values["output_threshold_pct_fall"],
        lower_rise=values["slew_lower_threshold_pct_rise"],
        upper_rise=values["slew_upper_threshold_pct_rise"],
        lower_fall=values["slew_lower_threshold_pct_fall"],
        upper_fall=values["slew_upper_threshold_pct_fall"],
        derate=header.slew_derate_from_library)


def config_hash(config: Config) -> str:
    """Hash of the resolved settings, so a base-plus-changes file and its full copy agree."""
    text = json.dumps(config.raw, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def chunks(work: list[Work]) -> tuple[list[Work], list[int]]:
    """Work cut into decks of POINTS_PER_DECK points, with the owner of each piece."""
    pieces, owners = [], []
    for position, (job, points, estimates) in enumerate(work):
        for start in range(0, len(points), POINTS_PER_DECK):
            pieces.append((job, points[start:start + POINTS_PER_DECK], estimates))
            owners.append(position)
    return pieces, owners


# --------------------------------------------------------------------------
# Model subsets
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Subsets:
    """The model subsets of one kit section, each with one cell's devices.

    A deck includes the subset of its own cell, so its text and key do not
    depend on which other cells the configuration lists.
    """

    section: str
    paths: dict[str, Path]

    @classmethod
    def whole(cls, section: str, path: Path, cells) -> Subsets:
        """One file, such as the full kit section, for every cell."""
        return cls(section, {cell: Path(path) for cell in cells})

    def of(self, cell: str) -> Path:
        try:
            return self.paths[cell]
        except KeyError:
            raise CharacterizeError(f"no model subset of section {self.section} holds the "
                                    f"devices of {cell}") from None


# --------------------------------------------------------------------------
# Session
# --------------------------------------------------------------------------

class Session:
    """The kit's header, structures and devices, and the runner, for one build."""

    def __init__(self, config: Config, build: Path, runner: Runner):
        self.config = config
        # Decks run in their own worker folders, so every path they name is absolute.
        self.build = Path(build).resolve()
        self.runner = runner
        self.header = conventions.read_header(config.kit.liberty)
        self.structures = read_cells(config.kit.liberty, config.cells)
        self.thresholds = thresholds_of(self.header)
        self.time_scale = self.header.time_scale()
        self.cap_scale = self.header.capacitance_scale()
        self.devices = {cell: models.devices_of(config.kit.netlist, [cell])
                        for cell in config.cells}
        self._subsets: dict[str, Subsets] = {}

    def subset(self, section: str) -> Subsets:
        if section not in self._subsets:
            self._subsets[section] = Subsets(section, models.cell_subsets(
                self.config.kit.models, section, self.devices, self.build / "models"))
        return self._subsets[section]

    def full_swing(self, slew_ns: float) -> float:
        return self.header.ramp_full_swing(slew_ns) * self.time_scale

    @functools.cached_property
    def span(self) -> conventions.Span:
        """Temperature and supply span of the kit's shipped libraries."""
        return conventions.shipped_span(self.config.kit.shipped)

    def range_flags(self, corner: Corner) -> list[str]:
        return conventions.range_flags(corner, self.span)

    # ----------------------------------------------------------------------
    # Cells and arcs
    # ----------------------------------------------------------------------

    def cell_context(self, cell: str, corner: Corner) -> CellContext:
        structure = self.structures[cell]
        sub = netlist.subcircuit(self.config.kit.netlist, cell)
        path = netlist.write_cell(self.config.kit.netlist, cell, self.build / "cells")
        return CellContext(cell=cell, structure=structure, ports=sub.ports, netlist=path,
                           supplies=supplies_of(structure, corner),
                           area=conventions.lef_area(self.config.kit.lef, cell))

    def latch_jobs(self, context: CellContext, corner: Corner) -> list[ArcJob]:
        """D to Q with the latch held open, and SLEEP_B to Q on the opening edge."""
        structure = context.structure
        try:
            pins = structure.latch_pins()
        except GuardsigError as error:
            raise CharacterizeError(str(error)) from None
        data, enable = pins.data, pins.enable
        sequence = enable_sequence(data, self.full_swing(min(self.config.grid.slew_ns)))

        jobs = []
        for output in structure.outputs:
            for arc in output.timing:
                common = dict(cell=context, output=output.name, related_pin=arc.related_pin,
                              timing_type=arc.timing_type, when=arc.when, corner=corner.name)
                if (arc.related_pin, arc.timing_type, arc.timing_sense) == \
                        (data, "combinational", "positive_unate"):
                    jobs.append(ArcJob(sense=arc.timing_sense, sides=[(enable, corner.vdd)],
                                       **common))
                elif (arc.related_pin, arc.timing_type, arc.timing_sense) == \
                        (enable, "rising_edge", "non_unate"):
                    jobs.append(ArcJob(sense="positive_unate", timing_sense=arc.timing_sense,
                                       sides=[], sequence=sequence, **common))
                else:
                    raise CharacterizeError(f"{context.cell}: latch arc {arc.related_pin}->"
                                            f"{output.name} ({arc.timing_type}, "
                                            f"{arc.timing_sense}) is not characterised")
        return jobs

    def arc_jobs(self, context: CellContext, corner: Corner) -> list[ArcJob]:
        if context.structure.sequential:
            return self.latch_jobs(context, corner)
        jobs = []
        inputs = [pin.name for pin in context.structure.inputs]
        for output in context.structure.outputs:
            for arc in output.timing:
                if arc.timing_type != "combinational":
                    raise CharacterizeError(f"{context.cell}: timing_type {arc.timing_type} "
                                            f"is not characterised yet")
                others = [pin for pin in inputs if pin != arc.related_pin]
                states = sensitising_states(output.function, arc.related_pin, others)
                if len(states) != 1:
                    raise CharacterizeError(f"{context.cell}: {arc.related_pin}->{output.name} has "
                                            f"{len(states)} side states; one is supported")
                sides = [(pin, corner.vdd if level else 0.0) for pin, level in states[0].items()]
                jobs.append(ArcJob(cell=context, output=output.name, related_pin=arc.related_pin,
                                   sense=arc.timing_sense, timing_type=arc.timing_type,
                                   when=arc.when, sides=sides, corner=corner.name))
        return jobs

    def corner_jobs(self, corner: Corner, cells: list[str]
                    ) -> tuple[dict[str, CellContext], list[ArcJob]]:
        contexts = {cell: self.cell_context(cell, corner) for cell in cells}
        return contexts, [job for cell in cells for job in self.arc_jobs(contexts[cell], corner)]

    # ----------------------------------------------------------------------
    # Measures and estimates
    # ----------------------------------------------------------------------

    def measures(self, values: dict, prefix: str, sense: str) -> dict[str, float]:
        """The four table values of one point's windows, in library time units."""
        result = {}
        for edge in EDGES:
            delay, transition = output_tables(edge, sense)
            delay_measure, transition_measure = window_measures(f"{prefix}_{edge[0]}")
            result[delay] = values[delay_measure] / self.time_scale
            result[transition] = (values[transition_measure] / self.time_scale
                                  / self.thresholds.derate)
        return result

    def estimates(self, values: dict[str, float], sense: str) -> tuple[Estimate, Estimate]:
        """Window estimates in seconds for the rising and the falling input edge."""
        found = []
        for edge in EDGES:
            delay, transition = output_tables(edge, sense)
            found.append(Estimate(values[delay] * self.time_scale,
                                  values[transition] * self.time_scale))
        return found[0], found[1]

    # ----------------------------------------------------------------------
    # Arc decks
    # ----------------------------------------------------------------------

    def arc_points(self, points: list[tuple[float, float]], estimates: dict | None
                   ) -> list[ArcPoint]:
        found = []
        for slew, load in points:
            rise = fall = None
            if estimates is not None:
                rise, fall = estimates[(slew, load)]
            found.append(ArcPoint(label=f"s{slew:g}_l{load:g}", slew_ns=slew, load_pf=load,
                                  full_swing_s=self.full_swing(slew), rise=rise, fall=fall))
        return found

    def deck(self, job: ArcJob, corner: Corner, subset: Subsets, points: list[ArcPoint],
             tag: str, retry: frozenset[str] | None = None) -> Deck:
        return arc_deck(
            name=f"{corner.name}/{job.label}/{tag}", cell=job.cell.cell, ports=job.cell.ports,
            related_pin=job.related_pin, output=job.output, sense=job.sense, corner=corner,
            models=subset.of(job.cell.cell), netlist=job.cell.netlist,
            simulator=self.config.simulator,
            supplies=job.cell.supplies, sides=job.sides, thresholds=self.thresholds,
            points=points, step_fraction=self.config.grid.step_fraction,
            margin=self.config.windows.margin, retry=retry, sequence=job.sequence)

    def decks(self, work: list[Work], corner: Corner, subset: Subsets, tag: str) -> list[Deck]:
        return [self.deck(job, corner, subset, self.arc_points(points, estimates), tag)
                for job, points, estimates in work]

    def run_points(self, work: list[Work], corner: Corner, subset: Subsets,
                   tag: str) -> list[list[dict]]:
        """Table values of every point of several arcs, one deck per arc."""
        decks = self.decks(work, corner, subset, tag)
        for job, points, _ in work:
            job.edges += 2 * len(points)

        def retry_deck(position: int, missed: frozenset[str]) -> Deck:
            job, points, estimates = work[position]
            return self.deck(job, corner, subset, self.arc_points(points, estimates),
                             f"{tag}_retry", retry=missed)

        results = self.run_with_retry(decks, retry_deck, f"{corner.name} {tag}")
        return [[self.measures(values, f"p{position}", job.sense)
                 for position in range(len(points))]
                for values, (job, points, _) in zip(results, work)]

    def run_with_retry(self, decks: list[Deck], retry_deck, label: str) -> list[dict]:
        """Results of the decks, each window that missed its edge run once more.

        retry_deck(position, missed) renders the retry of decks[position] for
        the missed windows. A window that misses again fails the stage.
        """
        results = self.runner.run(decks, label=label)
        places = [(position, missed_windows(deck, values))
                  for position, (deck, values) in enumerate(zip(decks, results))]
        places = [(position, missed) for position, missed in places if missed]
        if not places:
            return results

        again = [retry_deck(position, missed) for position, missed in places]
        self.runner.retries += sum(len(missed) for _, missed in places)
        failed = []
        for (position, _), deck, values in zip(places, again,
                                              self.runner.run(again, label=f"{label} retry")):
            for window in deck.windows:
                name = window.end_measure.removesuffix("_end")
                if name in missed_windows(deck, values):
                    failed.append(f"  deck {deck.name}: point {window.point} missed its edge "
                                  f"again in a window of {window.tstop * 1e9:.4g} ns")
            results[position] = {**results[position], **values}
        if failed:
            raise CharacterizeError(f"{len(failed)} windows missed their edge twice:\n"
                                    + "\n".join(failed))
        return results

    def run_chunked(self, work: list[Work], corner: Corner, subset: Subsets,
                    tag: str) -> list[list[dict]]:
        """As run_points, with long point lists cut into decks of POINTS_PER_DECK."""
        pieces, owners = chunks(work)
        measured = self.run_points(pieces, corner, subset, tag)
        joined: list[list[dict]] = [[] for _ in work]
        for position, values in zip(owners, measured):
            joined[position].extend(values)
        return joined

