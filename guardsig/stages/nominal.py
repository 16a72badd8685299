# --------------------------------------------------------------------------
# nominal.py   recorded points, pin capacitance and leakage
# --------------------------------------------------------------------------

from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..core import grid
from ..core.config import Corner
from ..core.grid import PointError
from ..core.names import TABLES
from ..kit.logic import sensitising_states, when_levels
from ..kit.structure import CellStructure
from ..library.results import LeakageState
from ..spice.pindecks import capacitance_deck, leakage_deck
from . import record
from .latch.decks import latch_capacitance_deck
from .latch.states import check_held, latch_held, latch_leakage, latch_side_levels
from .session import ArcJob, CellContext, CharacterizeError, Session, Subsets

CAPACITANCE_SLEW_NS = 0.122474
TRANSITION_FLOOR_NS = 1e-4


# --------------------------------------------------------------------------
# Recorded points
# --------------------------------------------------------------------------

def sparse_axis(index, every: int) -> list[float]:
    """Every every-th value of an index from the first, and the last."""
    values = list(index)
    if isinstance(every, bool) or not isinstance(every, int) or every < 1:
        raise CharacterizeError(f"coarse pass step {every!r} is not a whole number of 1 or more")
    if not values:
        raise CharacterizeError("coarse pass over an empty index")
    chosen = values[::every]
    if chosen[-1] != values[-1]:
        chosen.append(values[-1])
    return chosen


def interpolated(index_1, index_2, measured: list[dict], slew: float, load: float
                 ) -> dict[str, float]:
    """Four table values at one point, bilinear between coarse points.

    measured holds the coarse values of index_1 by index_2 in row order.
    """
    columns = len(index_2)
    values = {}
    for table in TABLES:
        rows = [[measured[row * columns + column][table] for column in range(columns)]
                for row in range(len(index_1))]
        values[table] = grid.interpolate(index_1, index_2, rows, slew, load)
    # a window needs a positive transition to size its step
    for table in ("rise_transition", "fall_transition"):
        values[table] = max(values[table], TRANSITION_FLOOR_NS)
    return values


def window_estimates(session: Session, jobs: list[ArcJob], corner: Corner, subset: Subsets
                     ) -> list[dict]:
    """Window estimates at every recorded point of each arc, from a coarse pass
    over every coarse_every-th point and the last of both axes."""
    every = session.config.windows.coarse_every
    axes = [(sparse_axis(job.index_1, every), sparse_axis(job.index_2, every)) for job in jobs]
    work = [(job, list(itertools.product(slews, loads)), None)
            for job, (slews, loads) in zip(jobs, axes)]
    found = []
    for job, (slews, loads), measured in zip(jobs, axes,
                                             session.run_chunked(work, corner, subset, "coarse")):
        found.append({point: session.estimates(interpolated(slews, loads, measured, *point),
                                               job.sense)
                      for point in itertools.product(job.index_1, job.index_2)})
    return found


def recorded_points(session: Session, jobs: list[ArcJob], corner: Corner, subset: Subsets) -> None:
    """Simulate the recorded points only, the sparse coarse pass sizing the windows."""
    fine = [(job, list(itertools.product(job.index_1, job.index_2)), estimates)
            for job, estimates in zip(jobs, window_estimates(session, jobs, corner, subset))]
    for (job, points, _), measured in zip(fine, session.run_chunked(fine, corner, subset,
                                                                      "recorded")):
        job.points.update(zip(points, measured))


def max_capacitance(session: Session, jobs: list[ArcJob]) -> float:
    """Last load of the arcs' indices at which every transition stays within the limit."""
    return min(grid.max_capacitance(job.index_2,
                                    [job.table("rise_transition"), job.table("fall_transition")],
                                    session.header.default_max_transition)
               for job in jobs)


def record_entry(session: Session, job: ArcJob) -> record.Entry:
    return record.Entry(
        corner=job.corner, cell=job.cell.cell, arc=job.arc, hash=job.hash,
        index_1=list(job.index_1), index_2=list(job.index_2),
        max_capacitance=max_capacitance(session, [job]), worst=job.final)


# --------------------------------------------------------------------------
# Arcs left out
# --------------------------------------------------------------------------

@dataclass
class LeftOut:
    """An arc kept out of the written library, with the reason its pin comment gives."""

    table: str
    reason: str
    error: PointError | None = None


def left_out_of(session: Session, jobs: list[ArcJob], corner: Corner) -> dict[str, LeftOut]:
    """Arcs past the final pass, and those that the configuration lists, by label."""
    left_out = {}
    for job in jobs:
        if job.final.out:
            final = job.final
            left_out[job.label] = LeftOut(final.table, (
                f"{final.table} off its interpolation by {final.absolute * 1000:.2f} ps at "
                f"slew {final.slew:.4g} ns, load {final.load:.4g} pF, past "
                f"{final.allowed * 1000:.2f} ps (80 % of the bound between points)"), final)
    for listed in session.config.left_out:
        label = f"{listed.cell}/{listed.arc}"
        if listed.corner != corner.name or label in left_out:
            continue
        if not any(job.label == label for job in jobs):
            raise CharacterizeError(f"{session.config.path}: left_out names {label} at "
                                    f"{corner.name}, which is no arc of the cell")
        left_out[label] = LeftOut(listed.table, (
            f"{listed.table} {listed.error_ps:.2f} ps beyond the bound in signoff's "
            f"direct run ({listed.run})"))
    return left_out


# --------------------------------------------------------------------------
# Pin capacitance and leakage
# --------------------------------------------------------------------------

def capacitance_sides(structure: CellStructure, vdd: float) -> dict[str, list[tuple[str, float]]]:
    """Levels of the other inputs while each input pin switches for its capacitance."""
    if structure.sequential:
        return latch_side_levels(structure, vdd)
    inputs = [pin.name for pin in structure.inputs]
    if not structure.outputs or not structure.outputs[0].function:
        raise CharacterizeError(f"{structure.name}: no output has a function")
    sides = {}
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        states = sensitising_states(structure.outputs[0].function, pin, others)
        if not states:
            raise CharacterizeError(f"{structure.name}: no state lets {pin} switch the output")
        sides[pin] = [(name, vdd if level else 0.0) for name, level in states[0].items()]
    return sides


def capacitance(session: Session, context: CellContext, corner: Corner,
                subset: Subsets) -> dict[str, tuple[float, float]]:
    """Rise and fall capacitance of every input pin, in library units."""
    structure = context.structure
    inputs = [pin.name for pin in structure.inputs]
    common = dict(
        name=f"{corner.name}/{context.cell}/capacitance", cell=context.cell,
        ports=context.ports, corner=corner, models=subset.of(context.cell), netlist=context.netlist,
        simulator=session.config.simulator, supplies=context.supplies, inputs=inputs,
        outputs=[pin.name for pin in structure.outputs],
        side_levels=capacitance_sides(structure, corner.vdd),
        full_swing_s=session.full_swing(CAPACITANCE_SLEW_NS),
        load_pf=session.config.grid.load_min_pf)
    if structure.sequential:
        pins = structure.latch_pins()
        deck = latch_capacitance_deck(**common, enable=pins.enable, output=pins.output)
    else:
        deck = capacitance_deck(**common)
    values = session.runner.run([deck], label=f"{corner.name} capacitance")[0]

    result = {}
    for pin in inputs:
        held = latch_held(structure, pin, corner.vdd)
        for edge in ("rise", "fall"):
            check_held(held, f"{context.cell} pin {pin} {edge} at {corner.name}",
                       values.get(f"{pin.lower()}_{edge[0]}_held"))
        # The source delivers charge on a rising input, so its current is negative.
        rise = -values[f"{pin.lower()}_r_q"] / corner.vdd / session.cap_scale
        fall = values[f"{pin.lower()}_f_q"] / corner.vdd / session.cap_scale
        if rise <= 0 or fall <= 0:
            raise CharacterizeError(f"{context.cell}: pin {pin} capacitance is not positive "
                                    f"(rise {rise}, fall {fall})")
        result[pin] = (rise, fall)
    return result


def leakage(session: Session, context: CellContext, corner: Corner, subset: Subsets
            ) -> tuple[list[LeakageState], list[tuple[float, str]]]:
    """Leakage of every when state, and how far each moves with gmin a decade lower."""
    if context.structure.sequential:
        return latch_leakage(session, context, corner, subset)
    inputs = [pin.name for pin in context.structure.inputs]
    states = []
    for when in context.structure.leakage_when:
        if when is None:
            raise CharacterizeError(f"{context.cell}: leakage group without when")
        levels = when_levels(when, inputs)
        states.append((when, [(pin, corner.vdd if level else 0.0)
                              for pin, level in levels.items()]))
    deck = leakage_deck(name=f"{corner.name}/{context.cell}/leakage", cell=context.cell,
                        ports=context.ports, corner=corner, models=subset.of(context.cell),
                        netlist=context.netlist, simulator=session.config.simulator,
                        supplies=context.supplies, inputs=inputs, states=states)
    values = session.runner.run([deck], label=f"{corner.name} leakage")[0]

    scale = session.header.leakage_scale()
    result, moves = [], []
    for position, (when, _) in enumerate(states):
        power = values[f"s{position}_p"] / scale
        moves.append((values[f"s{position}_m"] / abs(values[f"s{position}_c"]),
                      f"{context.cell} {when}"))
        if power <= 0:
            raise CharacterizeError(f"{context.cell}: leakage {when} is not positive ({power})")
        result.append(LeakageState(when=when, value=power))
    return result, moves
