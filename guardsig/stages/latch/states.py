# --------------------------------------------------------------------------
# states.py   the latch's states, side levels, held output and read-outs
# --------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

from ...core.config import Corner
from ...core.errors import GuardsigError
from ...kit.logic import when_levels
from ...kit.structure import CellStructure
from ...library.results import LeakageState
from ..session import CellContext, CharacterizeError, Session, Subsets
from .decks import LatchState, latch_leakage_deck

# A latch output counts as settled at its level within this fraction of the rail.
LATCH_LEVEL_FRACTION = 0.1


def latch_side_levels(structure: CellStructure, vdd: float) -> dict[str, list[tuple[str, float]]]:
    """The data pin switches with the latch open, the enable with the data pin low."""
    pins = structure.latch_pins()
    return {pins.data: [(pins.enable, vdd)], pins.enable: [(pins.data, 0.0)]}


@dataclass(frozen=True)
class Held:
    """A latch output, the level a sequence sets it to before an enable edge,
    and the largest move from that level that still counts as held."""

    output: str
    level: float
    tolerance: float


def check_held(held: Held | None, label: str, found: float | None,
               error: type[GuardsigError] = CharacterizeError) -> None:
    """Fail an output measured where an edge starts that is missing or off its
    set level; a pin without a held output passes."""
    if held is None:
        return
    measured = isinstance(found, (int, float)) and not isinstance(found, bool)
    if not measured or not math.isfinite(found):
        raise error(f"{label}: {held.output} was not measured where the edge starts "
                    f"(found {found!r})")
    if abs(found - held.level) > held.tolerance:
        raise error(f"{label}: {held.output} at {found:.4g} V where the edge starts, not "
                    f"within {held.tolerance:.3g} V of its set level {held.level:g} V")


def latch_held(structure: CellStructure, pin: str, vdd: float,
               fraction: float = LATCH_LEVEL_FRACTION) -> Held | None:
    """What a latch output holds where each capacitance edge of the enable
    starts, the level of the data pin that the open latch passed; None for
    any other pin."""
    if not structure.sequential:
        return None
    pins = structure.latch_pins()
    if pin != pins.enable:
        return None
    level = dict(latch_side_levels(structure, vdd)[pin])[pins.data]
    return Held(pins.output, level, fraction * vdd)


def latch_states(structure: CellStructure, vdd: float) -> list[LatchState]:
    pins = structure.latch_pins()
    names = [pin.name for pin in structure.inputs] + [pins.output]
    states = []
    for when in structure.leakage_when:
        if when is None:
            raise CharacterizeError(f"{structure.name}: leakage group without when")
        levels = when_levels(when, names)
        states.append(LatchState(when=when, data=vdd if levels[pins.data] else 0.0,
                                 enable=vdd if levels[pins.enable] else 0.0,
                                 output=vdd if levels[pins.output] else 0.0))
    return states


def latch_readout(cell: str, output: str, states: list[LatchState], values: dict, vdd: float,
                  scale: float) -> tuple[list[LeakageState], list[tuple[float, str]]]:
    """Leakage per state, failing a state whose output is off its level in either run."""
    result, moves = [], []
    for position, state in enumerate(states):
        name = f"s{position}"
        for measure in ("q", "cq"):
            level = values[f"{name}_{measure}"]
            if abs(level - state.output) > LATCH_LEVEL_FRACTION * vdd:
                raise CharacterizeError(
                    f"{cell}: leakage state {state.when} ends with {output} at {level:.4g} V, "
                    f"not within {LATCH_LEVEL_FRACTION * vdd:.3g} V of {state.output:g} V")
        power = values[f"{name}_p"] / scale
        moves.append((values[f"{name}_m"] / abs(values[f"{name}_c"]), f"{cell} {state.when}"))
        if power <= 0:
            raise CharacterizeError(f"{cell}: leakage {state.when} is not positive ({power})")
        result.append(LeakageState(when=state.when, value=power))
    return result, moves


def latch_leakage(session: Session, context: CellContext, corner: Corner, subset: Subsets
                  ) -> tuple[list[LeakageState], list[tuple[float, str]]]:
    """Leakage of every when state of a latch, each state set by a sequence."""
    structure = context.structure
    pins = structure.latch_pins()
    states = latch_states(structure, corner.vdd)
    deck = latch_leakage_deck(
        name=f"{corner.name}/{context.cell}/leakage", cell=context.cell, ports=context.ports,
        corner=corner, models=subset.of(context.cell), netlist=context.netlist,
        simulator=session.config.simulator,
        supplies=context.supplies, data=pins.data, enable=pins.enable, output=pins.output,
        states=states, full_swing_s=session.full_swing(min(session.config.grid.slew_ns)))
    values = session.runner.run([deck], label=f"{corner.name} leakage")[0]
    return latch_readout(context.cell, pins.output, states, values, corner.vdd,
                         session.header.leakage_scale())
