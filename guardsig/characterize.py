# --------------------------------------------------------------------------
# characterize.py   nominal characterisation of cells at corners
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import hashlib
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import grid, kit, models, montecarlo, netlist, record
from .config import Config, Corner
from .decks import (ArcPoint, Estimate, Thresholds, arc_deck, capacitance_deck, leakage_deck)
from .results import CellResult, LeakageState, PinResult, Table, TimingArc
from .runner import Runner, Stage, ngspice_version
from .statistics import Statistic, StatisticsError, reduce_samples

GROUND_TYPES = ("primary_ground", "pwell")
POWER_TYPES = ("primary_power", "backup_power", "nwell")
CAPACITANCE_SLEW_NS = 0.122474
POINTS_PER_DECK = 12


class CharacterizeError(Exception):
    pass


# --------------------------------------------------------------------------
# Boolean functions
# --------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def _tokens(function: str) -> list[str]:
    tokens, position = [], 0
    text = function.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CharacterizeError(f"function {function!r}: cannot read {text[position:]!r}")
        tokens.append(match.group(match.lastindex))
        position = match.end()
    return tokens


def evaluate(function: str, levels: dict[str, bool]) -> bool:
    """Evaluate a Liberty function or when string for one assignment.

    Precedence follows OpenSTA's Liberty expression grammar: negation, then
    ^, then & * and juxtaposition, then | +.
    """
    tokens = _tokens(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CharacterizeError(f"function {function!r} ends early")
        position += 1
        return tokens[position - 1]

    def primary() -> bool:
        token = take()
        if token == "!":
            return not primary()
        if token == "(":
            value = either()
            if take() != ")":
                raise CharacterizeError(f"function {function!r}: unbalanced parentheses")
            result = value
        elif token in ("0", "1"):
            result = token == "1"
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise CharacterizeError(f"function {function!r} names unknown pin {token}")
            result = levels[token]
        else:
            raise CharacterizeError(f"function {function!r}: unexpected {token!r}")
        while peek() == "'":
            take()
            result = not result
        return result

    def exclusive() -> bool:
        value = primary()
        while peek() == "^":
            take()
            value = value != primary()
        return value

    def both() -> bool:
        value = exclusive()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            value = exclusive() and value
        return value

    def either() -> bool:
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() or value
        return value

    result = either()
    if position != len(tokens):
        raise CharacterizeError(f"function {function!r}: unexpected {tokens[position]!r}")
    return bool(result)


def sensitising_states(function: str, pin: str, others: list[str]) -> list[dict[str, bool]]:
    states = []
    for values in itertools.product((False, True), repeat=len(others)):
        levels = dict(zip(others, values))
        if evaluate(function, {**levels, pin: False}) != evaluate(function, {**levels, pin: True}):
            states.append(levels)
    return states


def when_levels(when: str, inputs: list[str]) -> dict[str, bool]:
    """The input levels a leakage when condition fixes; every input must be named."""
    levels = {}
    for term in when.split("&"):
        term = term.strip().strip("()")
        name = term.lstrip("!").strip()
        if name not in inputs:
            raise CharacterizeError(f"when {when!r} names {name}, which is not an input")
        if name in levels:
            raise CharacterizeError(f"when {when!r} names {name} twice")
        levels[name] = not term.startswith("!")
    if set(levels) != set(inputs):
        raise CharacterizeError(f"when {when!r} does not fix every input of {inputs}")
    return levels


# --------------------------------------------------------------------------
# Cell context
# --------------------------------------------------------------------------

@dataclass
class CellContext:
    cell: str
    structure: kit.CellStructure
    ports: tuple[str, ...]
    netlist: Path
    supplies: list[tuple[str, float]]
    area: float


@dataclass
class ArcJob:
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

    @property
    def arc(self) -> str:
        return f"{self.related_pin}->{self.output}"

    @property
    def label(self) -> str:
        return f"{self.cell.cell}/{self.arc}"


@dataclass
class LeftOut:
    """An arc kept out of the written library, with the reason its pin comment gives."""

    table: str
    reason: str
    error: grid.PointError | None = None


@dataclass
class CornerOutcome:
    cells: list[CellResult]
    misses: dict
    left_out: dict[str, LeftOut]
    entries: list[record.Entry]
    stale: dict[str, tuple[str, int]]
    gmin_move: tuple[float, str] = (0.0, "")
    statistics: list[dict] = field(default_factory=list)
    samples: list[dict] = field(default_factory=list)
    stages: dict[str, dict] = field(default_factory=dict)


def supplies_of(structure: kit.CellStructure, corner: Corner) -> list[tuple[str, float]]:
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


def thresholds_of(header: kit.KitHeader) -> Thresholds:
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


def liberty_table(key: str, sense: str) -> str:
    """Liberty table of a window measure; r_ and f_ name the input edge."""
    edge, quantity = key.split("_")
    if sense == "negative_unate":
        edge = "f" if edge == "r" else "r"
    output = "rise" if edge == "r" else "fall"
    return f"cell_{output}" if quantity == "d" else f"{output}_transition"


def config_hash(config: Config) -> str:
    return hashlib.sha256(config.path.read_bytes()).hexdigest()[:16]


# --------------------------------------------------------------------------
# Characteriser
# --------------------------------------------------------------------------

class Characterizer:
    def __init__(self, config: Config, build: Path, runner: Runner):
        self.config = config
        # Decks run in their own worker folders, so every path they name is absolute.
        self.build = Path(build).resolve()
        self.runner = runner
        self.header = kit.read_header(config.kit.liberty)
        self.structures = kit.read_cells(config.kit.liberty, config.cells)
        self.thresholds = thresholds_of(self.header)
        self.time_scale = self.header.time_scale()
        self.cap_scale = self.header.capacitance_scale()
        self.devices = models.devices_of(config.kit.netlist, config.cells)
        self.gmin_moves: list[tuple[float, str]] = []

    # ----------------------------------------------------------------------
    # Set-up
    # ----------------------------------------------------------------------

    def cell_context(self, cell: str, corner: Corner) -> CellContext:
        structure = self.structures[cell]
        sub = netlist.subcircuit(self.config.kit.netlist, cell)
        path = netlist.write_cell(self.config.kit.netlist, cell, self.build / "cells")
        return CellContext(cell=cell, structure=structure, ports=sub.ports, netlist=path,
                           supplies=supplies_of(structure, corner),
                           area=kit.lef_area(self.config.kit.lef, cell))

    def arc_jobs(self, context: CellContext, corner: Corner) -> list[ArcJob]:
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

    def full_swing(self, slew_ns: float) -> float:
        return self.header.ramp_full_swing(slew_ns) * self.time_scale

    # ----------------------------------------------------------------------
    # Arc decks
    # ----------------------------------------------------------------------

    def deck_for(self, job: ArcJob, corner: Corner, subset: Path, points: list[ArcPoint],
                 tag: str):
        return arc_deck(
            name=f"{corner.name}/{job.label}/{tag}", cell=job.cell.cell, ports=job.cell.ports,
            related_pin=job.related_pin, output=job.output, sense=job.sense, corner=corner,
            models=subset, netlist=job.cell.netlist, options=self.config.options,
            supplies=job.cell.supplies, sides=job.sides, thresholds=self.thresholds,
            points=points, step_fraction=self.config.grid.step_fraction)

    def to_library(self, values: dict, position: int) -> dict[str, float]:
        """Window measures of one point in library time units, keyed by table name."""
        derate = self.thresholds.derate
        result = {}
        for edge in ("r", "f"):
            result[f"{edge}_d"] = values[f"p{position}_{edge}_d"] / self.time_scale
            result[f"{edge}_t"] = values[f"p{position}_{edge}_t"] / self.time_scale / derate
        return result

    def decks_for(self, work: list[tuple[ArcJob, list[tuple[float, float]], dict | None]],
                  corner: Corner, subset: Path, tag: str):
        decks = []
        for job, points, estimates in work:
            arc_points = []
            for slew, load in points:
                rise = fall = None
                if estimates is not None:
                    rise, fall = estimates[(slew, load)]
                arc_points.append(ArcPoint(label=f"s{slew:g}_l{load:g}", slew_ns=slew,
                                           load_pf=load, full_swing_s=self.full_swing(slew),
                                           rise=rise, fall=fall))
            decks.append(self.deck_for(job, corner, subset, arc_points, tag))
        return decks

    def run_points(self, work: list[tuple[ArcJob, list[tuple[float, float]], dict | None]],
                   corner: Corner, subset: Path, tag: str) -> list[list[dict]]:
        """Simulate points of several arcs; estimates None means a coarse pass."""
        decks = self.decks_for(work, corner, subset, tag)
        for job, points, _ in work:
            job.edges += 2 * len(points)
        results = self.runner.run(decks, label=f"{corner.name} {tag}")
        return [[self.to_library(values, position) for position in range(len(points))]
                for values, (job, points, _) in zip(results, work)]

    @staticmethod
    def chunks(work) -> tuple[list, list[int]]:
        pieces, owners = [], []
        for position, (job, points, estimates) in enumerate(work):
            for start in range(0, len(points), POINTS_PER_DECK):
                pieces.append((job, points[start:start + POINTS_PER_DECK], estimates))
                owners.append(position)
        return pieces, owners

    def run_chunked(self, work, corner: Corner, subset: Path, tag: str) -> list[list[dict]]:
        """As run_points, with long point lists cut into decks of POINTS_PER_DECK."""
        pieces, owners = self.chunks(work)
        measured = self.run_points(pieces, corner, subset, tag)
        joined: list[list[dict]] = [[] for _ in work]
        for position, values in zip(owners, measured):
            joined[position].extend(values)
        return joined

    @staticmethod
    def table_values(job: ArcJob, key: str) -> list[list[float]]:
        return [[job.points[(slew, load)][key] for load in job.index_2] for slew in job.index_1]

    def estimate_at(self, job: ArcJob, slew: float, load: float) -> tuple[Estimate, Estimate]:
        estimates = []
        for edge in ("r", "f"):
            delay = grid.interpolate(job.index_1, job.index_2,
                                     self.table_values(job, f"{edge}_d"), slew, load)
            transition = grid.interpolate(job.index_1, job.index_2,
                                          self.table_values(job, f"{edge}_t"), slew, load)
            estimates.append(Estimate(delay * self.time_scale,
                                      max(transition, 1e-4) * self.time_scale))
        return estimates[0], estimates[1]

    # ----------------------------------------------------------------------
    # Grid per arc
    # ----------------------------------------------------------------------

    def search_work(self, jobs: list[ArcJob]) -> list:
        slew = self.config.grid.slew_ns[-1]
        loads = self.config.grid.load_search_pf
        return [(job, [(slew, load) for load in loads], None) for job in jobs]

    def grid_settings(self) -> dict:
        """Everything besides the search decks that shapes an arc's final index."""
        settings = dataclasses.asdict(self.config.grid)
        settings["default_max_transition"] = self.header.default_max_transition
        settings["points_per_deck"] = POINTS_PER_DECK
        return settings

    def input_hash(self, job: ArcJob, corner: Corner, subset: Path) -> str:
        """Hash of the decks an arc's refinement starts from, in canonical form.

        The starting load axis is a result of the search decks, so the hash
        covers those decks and the grid settings that turn them into the 7x7
        starting grid and refine it.
        """
        pieces, _ = self.chunks(self.search_work([job]))
        decks = self.decks_for(pieces, corner, subset, "search")
        return record.inputs_hash(decks, self.grid_settings())

    def load_axes(self, jobs: list[ArcJob], corner: Corner, subset: Path) -> None:
        """End each arc's load axis where the worst transition of its output
        reaches default_max_transition at the largest slew."""
        loads = self.config.grid.load_search_pf
        work = self.search_work(jobs)
        sweeps = self.run_chunked(work, corner, subset, "search")
        limit = self.header.default_max_transition
        for job, sweep in zip(jobs, sweeps):
            worst = [max(point["r_t"], point["f_t"]) for point in sweep]
            crossing = grid.crossing_load(loads, worst, limit)
            # The coarse sweep can overstate the crossing a little; stop short of
            # it so that the last column of the real run stays within the limit.
            top = crossing.load * 0.97 if crossing.reached else crossing.load
            job.index_1 = list(self.config.grid.slew_ns)
            job.index_2 = grid.geometric_axis(self.config.grid.load_min_pf, top,
                                              self.config.grid.start_loads)

    def refine_arcs(self, jobs: list[ArcJob], corner: Corner, subset: Path) -> dict:
        # Coarse pass on the starting grid sizes the windows of the real run.
        coarse_work = [(job, list(itertools.product(job.index_1, job.index_2)), None)
                       for job in jobs]
        coarse = self.run_chunked(coarse_work, corner, subset, "coarse")
        coarse_estimates = {}
        for (job, points, _), measured in zip(coarse_work, coarse):
            for point, values in zip(points, measured):
                coarse_estimates[(job.label, point)] = (
                    Estimate(values["r_d"] * self.time_scale, values["r_t"] * self.time_scale),
                    Estimate(values["f_d"] * self.time_scale, values["f_t"] * self.time_scale))

        misses = {}
        active = list(jobs)
        round_number = 0
        while active:
            round_number += 1
            work = []
            for job in active:
                wanted = set(itertools.product(job.index_1, job.index_2))
                mids_1, mids_2 = grid.midpoints(job.index_1), grid.midpoints(job.index_2)
                wanted |= set(itertools.product(mids_1, job.index_2))
                wanted |= set(itertools.product(job.index_1, mids_2))
                wanted |= set(itertools.product(mids_1, mids_2))
                missing = sorted(point for point in wanted if point not in job.points)
                on_grid = [point for point in missing
                           if point[0] in job.index_1 and point[1] in job.index_2]
                if round_number == 1:
                    # Grid points first, so that midpoint estimates come from measured ones.
                    missing = on_grid
                if not missing:
                    continue
                estimates = {}
                for point in missing:
                    key = (job.label, point)
                    if key in coarse_estimates:
                        estimates[point] = coarse_estimates[key]
                    else:
                        estimates[point] = self.estimate_at(job, *point)
                work.append((job, missing, estimates))
            if round_number == 1:
                for (job, points, _), measured in zip(
                        work, self.run_chunked(work, corner, subset, "grid")):
                    job.points.update(zip(points, measured))
                continue
            if work:
                for (job, points, _), measured in zip(
                        work, self.run_chunked(work, corner, subset, f"round{round_number}")):
                    job.points.update(zip(points, measured))

            still = []
            for job in active:
                outcome = self.refine_one(job)
                if outcome.split:
                    still.append(job)
                    continue
                if outcome.misses:
                    misses[job.label] = outcome
                job.final = grid.final_pass(job.index_1, job.index_2, *self.midpoint_tables(job),
                                            self.config.grid.final_pct, self.config.grid.final_ps)
            active = still
        return misses

    def midpoint_tables(self, job: ArcJob) -> tuple[dict, dict, dict, dict]:
        """Grid values and the three kinds of off-grid point of every table."""
        keys = ["r_d", "f_d", "r_t", "f_t"]
        mids_1, mids_2 = grid.midpoints(job.index_1), grid.midpoints(job.index_2)

        def values(slews, loads, key):
            try:
                return [[job.points[(slew, load)][key] for load in loads] for slew in slews]
            except KeyError as error:
                raise CharacterizeError(f"corner {job.corner}, cell {job.cell.cell}, arc {job.arc}: "
                                        f"no midpoint result at slew {error.args[0][0]:g} ns, "
                                        f"load {error.args[0][1]:g} pF") from None

        measured = {key: values(job.index_1, job.index_2, key) for key in keys}
        slew_mid = {key: values(mids_1, job.index_2, key) for key in keys}
        load_mid = {key: values(job.index_1, mids_2, key) for key in keys}
        centre = {key: values(mids_1, mids_2, key) for key in keys}
        return measured, slew_mid, load_mid, centre

    def refine_one(self, job: ArcJob) -> grid.Refinement:
        outcome = grid.refine(job.index_1, job.index_2, *self.midpoint_tables(job),
                              self.config.grid.split_pct, self.config.grid.split_ps,
                              self.config.grid.max_points)
        job.index_1, job.index_2 = list(outcome.index_1), list(outcome.index_2)
        return outcome

    # ----------------------------------------------------------------------
    # Pin capacitance and leakage
    # ----------------------------------------------------------------------

    def capacitance(self, context: CellContext, corner: Corner, subset: Path) -> dict:
        structure = context.structure
        inputs = [pin.name for pin in structure.inputs]
        outputs = [pin.name for pin in structure.outputs]
        side_levels = {}
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            states = sensitising_states(structure.outputs[0].function, pin, others)
            if not states:
                raise CharacterizeError(f"{context.cell}: no state lets {pin} switch the output")
            side_levels[pin] = [(name, corner.vdd if level else 0.0)
                                for name, level in states[0].items()]
        deck = capacitance_deck(
            name=f"{corner.name}/{context.cell}/capacitance", cell=context.cell,
            ports=context.ports, corner=corner, models=subset, netlist=context.netlist,
            options=self.config.options, supplies=context.supplies, inputs=inputs,
            outputs=outputs, side_levels=side_levels,
            full_swing_s=self.full_swing(CAPACITANCE_SLEW_NS),
            load_pf=self.config.grid.load_min_pf)
        values = self.runner.run([deck], label=f"{corner.name} capacitance")[0]
        result = {}
        for pin in inputs:
            # The source delivers charge on a rising input, so its current is negative.
            rise = -values[f"{pin.lower()}_r_q"] / corner.vdd / self.cap_scale
            fall = values[f"{pin.lower()}_f_q"] / corner.vdd / self.cap_scale
            if rise <= 0 or fall <= 0:
                raise CharacterizeError(f"{context.cell}: pin {pin} capacitance is not positive "
                                        f"(rise {rise}, fall {fall})")
            result[pin] = (rise, fall)
        return result

    def leakage(self, context: CellContext, corner: Corner, subset: Path) -> list[LeakageState]:
        inputs = [pin.name for pin in context.structure.inputs]
        states = []
        for when in context.structure.leakage_when:
            if when is None:
                raise CharacterizeError(f"{context.cell}: leakage group without when")
            levels = when_levels(when, inputs)
            states.append((when, [(pin, corner.vdd if level else 0.0)
                                  for pin, level in levels.items()]))
        deck = leakage_deck(name=f"{corner.name}/{context.cell}/leakage", cell=context.cell,
                            ports=context.ports, corner=corner, models=subset,
                            netlist=context.netlist, options=self.config.options,
                            supplies=context.supplies, inputs=inputs, states=states)
        values = self.runner.run([deck], label=f"{corner.name} leakage")[0]
        scale = self.header.leakage_scale()
        result = []
        for position, (when, _) in enumerate(states):
            power = values[f"s{position}_p"] / scale
            move = values[f"s{position}_m"] / abs(values[f"s{position}_c"])
            self.gmin_moves.append((move, f"{context.cell} {when}"))
            if power <= 0:
                raise CharacterizeError(f"{context.cell}: leakage {when} is not positive ({power})")
            result.append(LeakageState(when=when, value=power))
        return result

    # ----------------------------------------------------------------------
    # Corner
    # ----------------------------------------------------------------------

    # ----------------------------------------------------------------------
    # Monte Carlo
    # ----------------------------------------------------------------------

    def sigma_grid(self, job: ArcJob) -> list[tuple[float, float]]:
        slews = montecarlo.sigma_axis(job.index_1)
        loads = montecarlo.sigma_axis(job.index_2)
        return [(slew, load) for slew in slews for load in loads]

    def sample_arc(self, job: ArcJob, points: list[tuple[float, float]]) -> montecarlo.SampleArc:
        """An arc of a sample deck, its windows sized from the nominal run."""
        arc_points = []
        for slew, load in points:
            try:
                values = job.points[(slew, load)]
            except KeyError:
                raise CharacterizeError(f"corner {job.corner}, cell {job.cell.cell}, arc "
                                        f"{job.arc}: no nominal result at slew {slew:g} ns, "
                                        f"load {load:g} pF to size a sample window") from None
            rise = Estimate(values["r_d"] * self.time_scale, values["r_t"] * self.time_scale)
            fall = Estimate(values["f_d"] * self.time_scale, values["f_t"] * self.time_scale)
            arc_points.append(ArcPoint(label=f"s{slew:g}_l{load:g}", slew_ns=slew, load_pf=load,
                                       full_swing_s=self.full_swing(slew), rise=rise, fall=fall))
        return montecarlo.SampleArc(related_pin=job.related_pin, output=job.output,
                                    sense=job.sense, sides=tuple(job.sides),
                                    points=tuple(arc_points))

    def sample_decks(self, cell_jobs: list[ArcJob], points: dict, corner: Corner,
                     subset: Path, seeds: range, tag: str) -> list:
        context = cell_jobs[0].cell
        arcs = [self.sample_arc(job, points[job.label]) for job in cell_jobs]
        return [montecarlo.sample_deck(
            name=f"{corner.name}/{context.cell}/{tag}{seed}", cell=context.cell,
            ports=context.ports, corner=corner, models=subset, netlist=context.netlist,
            options=self.config.options, supplies=context.supplies, thresholds=self.thresholds,
            arcs=arcs, seed=seed, step_fraction=self.config.grid.step_fraction)
            for seed in seeds]

    def sample_values(self, cell_jobs: list[ArcJob], points: dict, results: list[dict],
                      decks: list) -> dict:
        """Samples of every entry, keyed by (label, Liberty table, slew, load)."""
        derate = self.thresholds.derate
        samples: dict = {}
        for values, deck in zip(results, decks):
            for arc_position, job in enumerate(cell_jobs):
                for point_position, (slew, load) in enumerate(points[job.label]):
                    for edge in ("r", "f"):
                        prefix = f"a{arc_position}_p{point_position}_{edge}"
                        delay, transition = values.get(f"{prefix}_d"), values.get(f"{prefix}_t")
                        if delay is None or transition is None:
                            raise CharacterizeError(f"deck {deck.name}: no {prefix} measure at "
                                                    f"slew {slew:g} ns, load {load:g} pF")
                        for key, value in ((f"{edge}_d", delay / self.time_scale),
                                           (f"{edge}_t", transition / self.time_scale / derate)):
                            table = liberty_table(key, job.sense)
                            samples.setdefault((job.label, table, slew, load), []).append(value)
        return samples

    def sigma_stage(self, jobs: list[ArcJob], corner: Corner, samples: int, seed: int
                    ) -> tuple[dict[tuple, Statistic], dict[tuple, list[float]]]:
        """Monte Carlo on the sigma grid of every arc, one deck per cell and sample."""
        subset = models.write_subset(self.config.kit.models, corner.mismatch, self.devices,
                                     self.build / "models")
        by_cell: dict[str, list[ArcJob]] = {}
        for job in jobs:
            by_cell.setdefault(job.cell.cell, []).append(job)
        points = {job.label: self.sigma_grid(job) for job in jobs}
        seeds = range(seed, seed + samples)

        decks, owners = [], []
        for cell, cell_jobs in by_cell.items():
            cell_decks = self.sample_decks(cell_jobs, points, corner, subset, seeds, "sample")
            decks += cell_decks
            owners += [cell] * len(cell_decks)
        results = self.runner.run(decks, label=f"{corner.name} Monte Carlo")

        statistics, raw = {}, {}
        for cell, cell_jobs in by_cell.items():
            chosen = [(values, deck) for values, deck, owner in zip(results, decks, owners)
                      if owner == cell]
            values = self.sample_values(cell_jobs, points, [item[0] for item in chosen],
                                        [item[1] for item in chosen])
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

    def sigma_tables(self, job: ArcJob, statistics: dict) -> dict:
        slews = montecarlo.sigma_axis(job.index_1)
        loads = montecarlo.sigma_axis(job.index_2)
        tables = {}
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for sigma_type in ("early", "late"):
                values = [[getattr(statistics[(job.label, table, slew, load)], sigma_type)
                           for load in loads] for slew in slews]
                tables[(f"ocv_sigma_{table}", sigma_type)] = Table(list(slews), list(loads),
                                                                   values)
        return tables

    # ----------------------------------------------------------------------
    # Values on given indices
    # ----------------------------------------------------------------------

    def values_on(self, corner: Corner, indices: dict[tuple[str, str], tuple[list, list]],
                  samples: int, seed: int) -> tuple[dict, dict]:
        """Nominal and sigma entries of the arcs named in indices, simulated on
        those indices and never refined.

        Entries are keyed (corner, cell, arc, quantity, slew, load), quantity a
        nominal table name or ocv_sigma_TABLE/early and /late. The second
        mapping gives each output pin's max_capacitance on these indices.
        """
        cells = sorted({cell for cell, _ in indices})
        unknown = [cell for cell in cells if cell not in self.config.cells]
        if unknown:
            raise CharacterizeError(f"{self.config.path} does not characterise {unknown}")
        subset = models.write_subset(self.config.kit.models, corner.nominal, self.devices,
                                     self.build / "models")
        jobs = []
        for cell in cells:
            context = self.cell_context(cell, corner)
            for job in self.arc_jobs(context, corner):
                if (cell, job.arc) in indices:
                    job.index_1, job.index_2 = (list(axis) for axis in indices[(cell, job.arc)])
                    jobs.append(job)
        missing = sorted(set(indices) - {(job.cell.cell, job.arc) for job in jobs})
        if missing:
            raise CharacterizeError(f"{self.config.path} has no arc {missing} at {corner.name}")
        self.recorded_points(jobs, corner, subset)

        entries = {}
        transitions: dict[tuple[str, str], list] = {}
        for job in jobs:
            for key in ("r_d", "f_d", "r_t", "f_t"):
                table = liberty_table(key, job.sense)
                for slew in job.index_1:
                    for load in job.index_2:
                        entries[(corner.name, job.cell.cell, job.arc, table, slew, load)] = \
                            job.points[(slew, load)][key]
            transitions.setdefault((job.cell.cell, job.output), []).append(
                (job.index_2, [self.table_values(job, "r_t"), self.table_values(job, "f_t")]))
        limit = self.header.default_max_transition
        max_capacitance = {(corner.name, cell, pin): min(grid.max_capacitance(index_2, tables, limit)
                                                         for index_2, tables in items)
                           for (cell, pin), items in transitions.items()}
        if samples:
            statistics, _ = self.sigma_stage(jobs, corner, samples, seed)
            for (label, table, slew, load), value in statistics.items():
                cell, arc = label.split("/", 1)
                for sigma_type in ("early", "late"):
                    entries[(corner.name, cell, arc, f"ocv_sigma_{table}/{sigma_type}", slew,
                             load)] = getattr(value, sigma_type)
        return entries, max_capacitance

    def recorded_points(self, jobs: list[ArcJob], corner: Corner, subset: Path) -> None:
        """Simulate the recorded points only, the coarse pass sizing the windows."""
        work = [(job, list(itertools.product(job.index_1, job.index_2)), None) for job in jobs]
        coarse = self.run_chunked(work, corner, subset, "coarse")
        fine = []
        for (job, points, _), measured in zip(work, coarse):
            estimates = {point: (Estimate(values["r_d"] * self.time_scale,
                                          values["r_t"] * self.time_scale),
                                 Estimate(values["f_d"] * self.time_scale,
                                          values["f_t"] * self.time_scale))
                         for point, values in zip(points, measured)}
            fine.append((job, points, estimates))
        for (job, points, _), measured in zip(fine, self.run_chunked(fine, corner, subset,
                                                                     "recorded")):
            job.points.update(zip(points, measured))

    def classify(self, jobs: list[ArcJob], corner: Corner, subset: Path,
                 indices: record.Record | None, version: str) -> None:
        """Take each arc's index from the record, or mark it stale with the reason."""
        for job in jobs:
            job.hash = self.input_hash(job, corner, subset)
            if indices is None:
                job.stale = "no indices of record given"
                continue
            entry = indices.lookup(corner.name, job.cell.cell, job.arc)
            if entry is None:
                job.stale = f"no entry in {indices.path}"
            elif indices.ngspice != version:
                job.stale = f"recorded with {indices.ngspice}, running {version}"
            elif entry.hash != job.hash:
                job.stale = "the hash of its starting decks differs"
            else:
                job.index_1, job.index_2 = list(entry.index_1), list(entry.index_2)
                job.final = entry.worst

    def entry_of(self, job: ArcJob) -> record.Entry:
        tables = [self.table_values(job, key) for key in ("r_t", "f_t")]
        return record.Entry(
            corner=job.corner, cell=job.cell.cell, arc=job.arc, hash=job.hash,
            index_1=list(job.index_1), index_2=list(job.index_2),
            max_capacitance=grid.max_capacitance(job.index_2, tables,
                                                 self.header.default_max_transition),
            worst=job.final, worst_table=liberty_table(job.final.table, job.sense))

    def left_out_of(self, jobs: list[ArcJob], corner: Corner) -> dict[str, LeftOut]:
        left_out = {}
        for job in jobs:
            if job.final.out:
                final = job.final
                table = liberty_table(final.table, job.sense)
                left_out[job.label] = LeftOut(table, (
                    f"{table} off its interpolation by {final.absolute * 1000:.2f} ps at "
                    f"slew {final.slew:.4g} ns, load {final.load:.4g} pF, past "
                    f"{final.allowed * 1000:.2f} ps (80 % of the bound between points)"), final)
        for listed in self.config.left_out:
            label = f"{listed.cell}/{listed.arc}"
            if listed.corner != corner.name or label in left_out:
                continue
            if not any(job.label == label for job in jobs):
                raise CharacterizeError(f"{self.config.path}: left_out names {label} at "
                                        f"{corner.name}, which is no arc of the cell")
            left_out[label] = LeftOut(listed.table, (
                f"{listed.table} {listed.error_ps:.2f} ps beyond the bound in signoff's "
                f"direct run ({listed.run})"))
        return left_out

    def corner(self, corner: Corner, cells: list[str] | None = None,
               indices: record.Record | None = None, samples: int = 0,
               seed: int | None = None) -> CornerOutcome:
        """Characterise one corner on the indices of record; without them, or
        where an entry is stale, refine the arc's index first."""
        cells = list(cells or self.config.cells)
        subset = models.write_subset(self.config.kit.models, corner.nominal, self.devices,
                                     self.build / "models")
        contexts = {cell: self.cell_context(cell, corner) for cell in cells}
        jobs = [job for cell in cells for job in self.arc_jobs(contexts[cell], corner)]
        self.gmin_moves = []
        nominal = Stage(self.runner)
        self.classify(jobs, corner, subset, indices, ngspice_version())

        stale = [job for job in jobs if job.stale]
        recorded = [job for job in jobs if not job.stale]
        misses = {}
        if stale:
            self.load_axes(stale, corner, subset)
            misses = self.refine_arcs(stale, corner, subset)
        if recorded:
            self.recorded_points(recorded, corner, subset)
        unjudged = [job.label for job in jobs if job.final is None]
        if unjudged:
            raise CharacterizeError(f"no final pass for {unjudged}")
        left_out = self.left_out_of(jobs, corner)
        limit = self.header.default_max_transition
        statistics, raw = {}, {}
        stages = {}
        if samples:
            stage = Stage(self.runner)
            kept = [job for job in jobs if job.label not in left_out]
            statistics, raw = self.sigma_stage(kept, corner, samples,
                                          self.config.montecarlo.seed if seed is None else seed)
            stages["montecarlo"] = stage.figures()

        results = []
        for cell in cells:
            context = contexts[cell]
            capacitance = self.capacitance(context, corner, subset)
            pins = []
            for pin in context.structure.inputs:
                rise, fall = capacitance[pin.name]
                pins.append(PinResult(name=pin.name, direction="input",
                                      rise_capacitance=rise, fall_capacitance=fall))
            for output in context.structure.outputs:
                arcs = []
                transitions = []
                omitted = {}
                for job in jobs:
                    if job.cell is not context or job.output != output.name:
                        continue
                    tables = {key: Table(list(job.index_1), list(job.index_2),
                                         self.table_values(job, key))
                              for key in ("r_d", "f_d", "r_t", "f_t")}
                    transitions.append((job.index_2, [tables["r_t"].values, tables["f_t"].values]))
                    if job.label in left_out:
                        omitted[job.related_pin] = left_out[job.label].reason
                        continue
                    rise_out = job.sense == "positive_unate"
                    sigma = self.sigma_tables(job, statistics) if statistics else {}
                    arcs.append(TimingArc(
                        related_pin=job.related_pin, timing_sense=job.sense,
                        timing_type=job.timing_type, when=job.when,
                        cell_rise=tables["r_d" if rise_out else "f_d"],
                        cell_fall=tables["f_d" if rise_out else "r_d"],
                        rise_transition=tables["r_t" if rise_out else "f_t"],
                        fall_transition=tables["f_t" if rise_out else "r_t"], sigma=sigma))
                max_capacitance = min(grid.max_capacitance(index_2, tables, limit)
                                      for index_2, tables in transitions)
                pins.append(PinResult(name=output.name, direction="output",
                                      max_capacitance=max_capacitance, timing=arcs,
                                      left_out=omitted))
            results.append(CellResult(name=cell, area=context.area, pins=pins,
                                      leakage=self.leakage(context, corner, subset)))
        # the nominal stage is all of the corner but the Monte Carlo, so it
        # holds capacitance and leakage
        stages["nominal"] = nominal.figures()
        for key, value in stages.get("montecarlo", {}).items():
            if key != "workers":
                stages["nominal"][key] = round(stages["nominal"][key] - value, 1)
        return CornerOutcome(cells=results, stages=stages, misses=misses, left_out=left_out,
                             entries=[self.entry_of(job) for job in jobs],
                             stale={job.label: (job.stale, job.edges) for job in stale},
                             gmin_move=max(self.gmin_moves),
                             statistics=[{"cell": label.split("/")[0], "arc": label.split("/")[1],
                                          "table": table, "slew": slew, "load": load,
                                          "mean": value.mean, "sigma": value.sigma,
                                          "early": value.early, "late": value.late}
                                         for (label, table, slew, load), value
                                         in statistics.items()],
                             samples=[{"cell": label.split("/")[0], "arc": label.split("/")[1],
                                       "table": table, "slew": slew, "load": load,
                                       "values": values}
                                      for (label, table, slew, load), values in raw.items()])
