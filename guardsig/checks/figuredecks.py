# --------------------------------------------------------------------------
# figuredecks.py   second simulation decks of pin capacitance and leakage
# --------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..core.config import Corner, Simulator
from ..core.errors import GuardsigError
from ..library.written import when_assignment
from ..spice import netlist
from ..spice.decks import number, render, simulator_lines
from ..spice.runner import Deck, Runner, Window
from ..stages.latch.decks import enable_lead
from ..stages.latch.states import Held, check_held, latch_held
from ..stages.nominal import capacitance_sides
from ..stages.session import CellStructure, supplies_of

# Series resistor step
SERIES_OHMS = 10e3        # 165 ps time constant on the 16.5 fF isobufsrc_8 SLEEP pin
HOLD_S      = 10e-12      # source held before its edge
EDGE_S      = 10e-12      # source edge, resolved by 20 steps
WINDOW_S    = 5e-9        # 30 time constants of the largest pin
STEP_S      = 0.5e-12     # C within 0.001 % of a 0.1 ps step
SETTLED     = 1e-4        # largest swing fraction left at the window end

# Operating point sweep
GMIN_SWEEP  = tuple(f"1e-{exponent}" for exponent in range(12, 22))
GMIN_SETTLE = 0.01

# A latch output counts as holding its state within this share of the supply.
LEVEL_FRACTION = 0.1


class FiguresError(GuardsigError):
    pass


# --------------------------------------------------------------------------
# Input states
# --------------------------------------------------------------------------

def side_levels(structure: CellStructure, pin: str) -> dict[str, bool]:
    """The side state in which the product measured the pin's capacitance."""
    try:
        # levels in units of the supply
        sides = capacitance_sides(structure, 1.0)
    except GuardsigError as error:
        raise FiguresError(str(error)) from None
    if pin not in sides:
        raise FiguresError(f"{structure.name}: {pin} is not an input of the cell")
    return {name: level != 0 for name, level in sides[pin]}


def when_state(structure: CellStructure, when: str) -> dict[str, bool]:
    """The one assignment of the inputs, and of a latch's output, in which a when holds."""
    try:
        return when_assignment(structure, when)
    except GuardsigError as error:
        raise FiguresError(f"{structure.name}: {error}") from None


# --------------------------------------------------------------------------
# Latch storage nodes
# --------------------------------------------------------------------------

def storage_nodes(netlist_path: Path, structure: CellStructure,
                  supplies: list[tuple[str, float]]) -> tuple[str, str]:
    """The latch node that drives the output through an inverter, and its inverse.

    A net counts as an inverter's output when every device with a channel
    terminal on it has the same gate, its p devices reach a powered rail
    and its n devices a grounded one.
    """
    subcircuit = netlist.subcircuit(netlist_path, structure.name)
    ports = {port.lower() for port in subcircuit.ports}
    powered = {name.lower(): level != 0 for name, level in supplies}
    devices = []
    for line in subcircuit.text.splitlines()[1:]:
        words = line.lower().split()
        if not words or words[0].startswith("*") or words[0] == ".ends":
            continue
        terminals = [word for word in words[1:] if "=" not in word]
        model = terminals[-1] if terminals else ""
        if words[0][0] not in "xm" or len(terminals) != 5 or not re.search("[np]fet", model):
            raise FiguresError(f"{structure.name}: cannot trace the storage nodes through "
                               f"{line.strip()!r}, which is not a four-terminal MOSFET")
        devices.append((*terminals[:3], "pfet" in model))

    def inverter_input(net: str) -> str | None:
        drivers = [device for device in devices if net in (device[0], device[2])]
        gates = {device[1] for device in drivers}
        if len(gates) != 1 or {device[3] for device in drivers} != {False, True}:
            return None
        for drain, _, source, p_channel in drivers:
            if powered.get(source if drain == net else drain) is not p_channel:
                return None
        return gates.pop()

    output = structure.latch_pins().output
    inverted = inverter_input(output.lower())
    if inverted is None or inverted in ports:
        raise FiguresError(f"{structure.name}: output {output} is not driven by an inverter "
                           f"from an internal node, so the storage nodes cannot be found")
    nets = {net for drain, _, source, _ in devices for net in (drain, source)} - ports
    stored = sorted(net for net in nets if net != inverted and inverter_input(net) == inverted)
    if len(stored) != 1:
        raise FiguresError(f"{structure.name}: {len(stored)} internal inverters of {inverted} "
                           f"({', '.join(stored) or 'none'}), not one, so the storage nodes "
                           f"cannot be found")
    return inverted, stored[0]


# --------------------------------------------------------------------------
# Operating point read-out
# --------------------------------------------------------------------------

def converged_power(name: str, powers: list[float]) -> tuple[float, str]:
    """The first power of the gmin sweep that moves by less than GMIN_SETTLE a decade lower."""
    if len(powers) != len(GMIN_SWEEP):
        raise FiguresError(f"{name}: {len(powers)} sweep values for {len(GMIN_SWEEP)} gmin")
    for position in range(len(powers) - 1):
        value, lower = powers[position], powers[position + 1]
        if abs(value - lower) < GMIN_SETTLE * abs(lower):
            return value, GMIN_SWEEP[position]
    raise FiguresError(f"{name}: supply power still moves by {GMIN_SETTLE:.0%} or more "
                       f"at gmin {GMIN_SWEEP[-1]}")


def state_power(deck: Deck, values: dict, output: tuple[str, float] | None,
                vdd: float) -> tuple[float, str]:
    """Converged power of an op sweep, a latch output held at its level at every gmin."""
    if output is not None:
        pin, level = output
        for position, gmin in enumerate(GMIN_SWEEP):
            found = values[f"op{position}_q"]
            if abs(found - level) > LEVEL_FRACTION * vdd:
                raise FiguresError(f"deck {deck.name}: {pin} at {found:.4g} V at gmin {gmin}, "
                                   f"not within {LEVEL_FRACTION * vdd:.3g} V of {level:g} V, "
                                   f"so the op left the state")
    return converged_power(deck.name, [values[f"op{position}_w"]
                                       for position in range(len(GMIN_SWEEP))])


# --------------------------------------------------------------------------
# Second simulations
# --------------------------------------------------------------------------

@dataclass
class Bench:
    """What every deck of one corner shares."""

    corner: Corner
    models: Path
    netlist: Path
    simulator: Simulator
    load_f: float


def _common(bench: Bench, structure: CellStructure) -> dict:
    ports = netlist.subcircuit(bench.netlist, structure.name).ports
    known = set(structure.pins) | set(structure.pg_pins)
    if set(ports) != known:
        raise FiguresError(f"{structure.name}: kit netlist ports {sorted(ports)} differ from "
                           f"the Liberty pins {sorted(known)}")
    return dict(cell=structure.name, corner=bench.corner, models=bench.models,
                netlist=bench.netlist, **simulator_lines(bench.simulator),
                supplies=supplies_of(structure, bench.corner),
                ports=" ".join(port.lower() for port in ports))


def pin_rc_deck(bench: Bench, structure: CellStructure, pin: str, edge: str) -> Deck:
    vdd = bench.corner.vdd
    start, final = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    sides = [(name, vdd if level else 0.0) for name, level in side_levels(structure, pin).items()]
    held = latch_held(structure, pin, vdd, LEVEL_FRACTION)
    lead, hold = enable_lead(vdd, edge, HOLD_S, EDGE_S, WINDOW_S) if held else ([start], HOLD_S)
    tstop = hold - HOLD_S + WINDOW_S
    count = int(math.ceil(tstop / STEP_S)) * 3 + 500
    text = render("pin_rc.sp", **_common(bench, structure), pin=pin, edge=edge, sides=sides,
                  lead=" ".join(number(value) for value in lead), start=number(start),
                  final=number(final), hold=number(hold), edge_end=number(hold + EDGE_S),
                  ohms=number(SERIES_OHMS), outputs=[output.name for output in structure.outputs],
                  load=number(bench.load_f), count=count, step=number(STEP_S), held=held,
                  tstop=number(tstop))
    return Deck(name=f"{bench.corner.name}/{structure.name}/{pin} {edge} rc", text=text,
                includes=[Path(bench.models), Path(bench.netlist)], init=bench.simulator.init,
                expected=["rc_area", "rc_residual"] + (["rc_held"] if held else []),
                windows=[Window(point=f"{pin} {edge}", end_measure="rc_end",
                                tstop=float(number(tstop)), count=count)])


def capacitance_of(deck: Deck, values: dict, held: Held | None = None) -> float:
    """C from the first-moment time constant, less half the source's own edge."""
    check_held(held, f"deck {deck.name}", values.get("rc_held"), FiguresError)
    residual = values["rc_residual"]
    if abs(residual) > SETTLED:
        raise FiguresError(f"deck {deck.name}: the pin is {abs(residual):.3g} of its swing "
                           f"short of the step at the window end, more than {SETTLED:g}")
    return (values["rc_area"] - EDGE_S / 2) / SERIES_OHMS


def held_output(structure: CellStructure, when: str, vdd: float) -> tuple[str, float] | None:
    """A latch output and its level in a when state, None for a cell without storage."""
    if not structure.sequential:
        return None
    output = structure.latch_pins().output
    return output, vdd if when_state(structure, when)[output] else 0.0


def supply_op_deck(bench: Bench, structure: CellStructure, when: str) -> Deck:
    vdd = bench.corner.vdd
    common = _common(bench, structure)
    levels = when_state(structure, when)
    held = held_output(structure, when, vdd)
    nodesets = []
    if held is not None:
        output, level = held
        del levels[output]
        inverted, stored = storage_nodes(bench.netlist, structure, common["supplies"])
        nodesets = [(stored, number(level)), (inverted, number(vdd - level))]
    inputs = [(name, vdd if level else 0.0) for name, level in levels.items()]
    text = render("supply_op.sp", **common, when=when, inputs=inputs, gmins=GMIN_SWEEP,
                  nodesets=nodesets, output=None if held is None else held[0])
    expected = [f"op{position}_w" for position in range(len(GMIN_SWEEP))]
    if held is not None:
        expected += [f"op{position}_q" for position in range(len(GMIN_SWEEP))]
    return Deck(name=f"{bench.corner.name}/{structure.name}/{when} op", text=text,
                includes=[Path(bench.models), Path(bench.netlist)], expected=expected,
                init=bench.simulator.init)


def decks_of_cell(bench: Bench, structure: CellStructure) -> dict:
    """Series-resistor decks by (pin, edge) and op decks by when, of one cell."""
    decks = {}
    for pin in structure.inputs:
        for edge in ("rise", "fall"):
            decks[(pin.name, edge)] = pin_rc_deck(bench, structure, pin.name, edge)
    for when in structure.leakage_when:
        if when is None:
            raise FiguresError(f"{structure.name}: the kit has a leakage_power without when")
        decks[when] = supply_op_deck(bench, structure, when)
    return decks


def run_decks(runner: Runner, decks: list[Deck]) -> dict[str, dict | str]:
    """Values of every deck by name, or the message of its failure."""
    results = runner.run(decks, label="figures", keep_failures=True)
    return {deck.name: result for deck, result in zip(decks, results)}
