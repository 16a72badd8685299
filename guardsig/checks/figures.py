# --------------------------------------------------------------------------
# figures.py   pin capacitance and leakage against second simulations
# --------------------------------------------------------------------------

from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..core.config import Config, Corner, Simulator
from ..core.errors import GuardsigError
from ..library.written import WrittenCell, read_library, when_assignment
from ..spice import netlist
from ..spice.decks import number, render, simulator_lines
from ..spice.runner import Deck, Runner, Window
from ..stages.nominal import capacitance_sides
from ..stages.session import CellStructure, Session, supplies_of

FACTOR = 2.0

# Largest disagreement of one figure with its second simulation (natural log
# ratio) that the order checks allow for. Two figures are only ordered against
# each other when they lie more than twice this apart. Over the baseline's
# three corners the pin figures differed by at most 0.16 % (inputiso1p_1 SLEEP
# rise at hot_slow, charge on a slow internal node that the longer window
# collects). A sweep stopped at a 1 % move leaves about 1.1 % to the converged
# leakage, and 1.07 % was seen.
CAPACITANCE_SPREAD = 0.002
LEAKAGE_SPREAD     = 0.015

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
# Comparisons
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Verdict:
    """passed is None where the check could not separate what it compares."""

    passed: bool | None
    note: str


def factor_verdict(name: str, written: float, second: float, factor: float = FACTOR) -> Verdict:
    for label, value in (("written", written), ("second", second)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            return Verdict(False, f"{name}: {label} value {value} is not a positive number")
    ratio = written / second
    if ratio > factor or ratio < 1 / factor:
        return Verdict(False, f"{name}: written is {ratio:.4g} times the second simulation, "
                              f"beyond a factor of {factor:g}")
    return Verdict(True, f"{name}: ratio {ratio:.4g}")


def edge_verdict(written: tuple[float, float], second: tuple[float, float],
                 spread: float = CAPACITANCE_SPREAD) -> Verdict:
    """Whether the written rise and fall are the right way round."""
    for value in (*written, *second):
        if not (math.isfinite(value) and value > 0):
            return Verdict(False, f"edge order: value {value} is not a positive number")
    rise, fall = written
    second_rise, second_fall = second
    written_gap = math.log(rise / fall)
    second_gap = math.log(second_rise / second_fall)
    resolution = 2 * spread
    if max(abs(written_gap), abs(second_gap)) <= resolution:
        return Verdict(None, f"rise and fall not separated: they differ by "
                             f"{_percent(written_gap)} written and {_percent(second_gap)} "
                             f"simulated, within the {resolution * 100:.2f} % that the methods "
                             f"resolve, so an exchange cannot be seen")
    direct = abs(math.log(rise / second_rise)) + abs(math.log(fall / second_fall))
    exchanged = abs(math.log(rise / second_fall)) + abs(math.log(fall / second_rise))
    if direct >= exchanged:
        return Verdict(False, f"edges do not match: the written pair lies no closer to the "
                              f"second simulation's pair than to it exchanged (distance "
                              f"{direct:.4g} as written, {exchanged:.4g} exchanged)")
    return Verdict(True, f"rise and fall separated ({_percent(second_gap)} simulated)")


def order_verdicts(written: dict[str, float], second: dict[str, float],
                   spread: float = LEAKAGE_SPREAD) -> list[Verdict]:
    """Every pair of states ordered the same way by value, where the methods resolve it."""
    verdicts = []
    resolution = 2 * spread
    for first, other in itertools.combinations(sorted(second), 2):
        values = (written.get(first), written.get(other), second[first], second[other])
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                   for value in values):
            verdicts.append(Verdict(False, f"order of {first} and {other}: a value is not a "
                                           f"positive number"))
            continue
        written_gap = math.log(values[0] / values[1])
        second_gap = math.log(values[2] / values[3])
        pair = f"{first} and {other}"
        if max(abs(written_gap), abs(second_gap)) <= resolution:
            verdicts.append(Verdict(None, f"{pair} not ordered: they differ by "
                                          f"{_percent(written_gap)} written and "
                                          f"{_percent(second_gap)} simulated, within "
                                          f"{resolution * 100:.2f} %"))
        elif written_gap * second_gap <= 0:
            verdicts.append(Verdict(False, f"{pair} in the wrong order: written "
                                           f"{_percent(written_gap)}, simulated "
                                           f"{_percent(second_gap)}"))
        else:
            verdicts.append(Verdict(True, f"{pair} in order"))
    return verdicts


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


def _percent(log_ratio: float) -> str:
    return f"{(math.exp(log_ratio) - 1) * 100:+.2f} %" if log_ratio else "0.00 %"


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
    sides = [(name, vdd if level else 0.0)
             for name, level in side_levels(structure, pin).items()]
    count = int(math.ceil(WINDOW_S / STEP_S)) * 3 + 500
    text = render("pin_rc.sp", **_common(bench, structure), pin=pin, edge=edge, sides=sides,
                  start=number(start), final=number(final), hold=number(HOLD_S),
                  edge_end=number(HOLD_S + EDGE_S), ohms=number(SERIES_OHMS),
                  outputs=[output.name for output in structure.outputs],
                  load=number(bench.load_f), count=count, step=number(STEP_S),
                  tstop=number(WINDOW_S))
    name = f"{bench.corner.name}/{structure.name}/{pin} {edge} rc"
    return Deck(name=name, text=text, includes=[Path(bench.models), Path(bench.netlist)],
                expected=["rc_area", "rc_residual"], init=bench.simulator.init,
                windows=[Window(point=f"{pin} {edge}", end_measure="rc_end",
                                tstop=float(number(WINDOW_S)), count=count)])


def capacitance_of(deck: Deck, values: dict) -> float:
    """C from the first-moment time constant, less half the source's own edge."""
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


def run_decks(runner: Runner, decks: list[Deck]) -> dict[str, dict | str]:
    """Values of every deck by name, or the message of its failure."""
    results = runner.run(decks, label="figures", keep_failures=True)
    return {deck.name: result for deck, result in zip(decks, results)}


# --------------------------------------------------------------------------
# Report rows
# --------------------------------------------------------------------------

@dataclass
class Row:
    corner: str
    cell: str
    item: str
    quantity: str
    written: float | None = None
    second: float | None = None
    verdict: str = "ERROR"
    note: str = ""


def _verdict(verdicts: list[Verdict]) -> str:
    if any(verdict.passed is False for verdict in verdicts):
        return "FAIL"
    if any(verdict.passed is None for verdict in verdicts):
        return "PASS*"
    return "PASS"


def capacitance_rows(corner: str, cell: str, pin: str, written, second) -> list[Row]:
    """Two rows of one pin: rise and fall, each with the edge verdict."""
    rows = []
    if written is None or isinstance(second, str):
        note = second if isinstance(second, str) else "no written value"
        for position, quantity in enumerate(("rise_capacitance", "fall_capacitance")):
            rows.append(Row(corner, cell, pin, quantity,
                            written[position] if written else None,
                            None if isinstance(second, str) else second[position], "ERROR",
                            note))
        return rows
    edges = edge_verdict(written, second)
    for position, quantity in enumerate(("rise_capacitance", "fall_capacitance")):
        factor = factor_verdict(quantity, written[position], second[position])
        rows.append(Row(corner, cell, pin, quantity, written[position], second[position],
                        _verdict([factor, edges]),
                        factor.note if factor.passed is False else edges.note))
    return rows


def leakage_rows(corner: str, cell: str, written: WrittenCell | None,
                 second: dict[str, tuple[float, str] | str]) -> list[Row]:
    rows = []
    measured = {}
    for when, result in second.items():
        value = None if written is None else written.leakage.get(when)
        if isinstance(result, str) or value is None:
            rows.append(Row(corner, cell, when, "leakage_power", value,
                            None if isinstance(result, str) else result[0], "ERROR",
                            result if isinstance(result, str) else "no written value"))
            continue
        power, gmin = result
        measured[when] = power
        factor = factor_verdict(f"leakage_power {when}", value, power)
        rows.append(Row(corner, cell, when, "leakage_power", value, power,
                        _verdict([factor]), f"{factor.note}, gmin {gmin}"))

    if written is None or len(measured) != len(second) or written.cell_leakage is None:
        rows.append(Row(corner, cell, "cell", "cell_leakage_power",
                        None if written is None else written.cell_leakage, None, "ERROR",
                        "not every state was written and simulated"))
        return rows
    mean = sum(measured.values()) / len(measured)
    factor = factor_verdict("cell_leakage_power", written.cell_leakage, mean)
    rows.append(Row(corner, cell, "cell", "cell_leakage_power", written.cell_leakage, mean,
                    _verdict([factor]), factor.note + " (second is the mean of the states)"))

    orders = order_verdicts(written.leakage, measured)
    if orders:
        notes = [verdict.note for verdict in orders if verdict.passed is not True]
        rows.append(Row(corner, cell, "states", "leakage order", None, None, _verdict(orders),
                        "; ".join(notes) if notes else f"{len(orders)} pairs in order"))
    return rows


def table(rows: list[Row]) -> str:
    """Aligned text table, capacitance in fF and power in pW."""
    header = ("corner", "cell", "pin/state", "quantity", "written", "second", "ratio",
              "verdict", "note")
    lines = [header]
    for row in rows:
        scale = 1e15 if row.quantity.endswith("capacitance") else 1e12
        written = "-" if row.written is None else f"{row.written * scale:.5g}"
        second = "-" if row.second is None else f"{row.second * scale:.5g}"
        ratio = "-" if row.written is None or row.second is None or row.second == 0 \
            else f"{row.written / row.second:.4f}"
        unit = " fF" if scale == 1e15 else " pW"
        lines.append((row.corner, row.cell.removeprefix("sky130_fd_sc_hd__"), row.item,
                      row.quantity, written + (unit if row.written is not None else ""),
                      second + (unit if row.second is not None else ""), ratio, row.verdict,
                      row.note))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header) - 1)]
    return "\n".join("  ".join(value.ljust(width) for value, width in zip(line, widths))
                     + "  " + line[-1] for line in lines)


# --------------------------------------------------------------------------
# Check
# --------------------------------------------------------------------------

def check(config: Config, libraries: dict[str, Path], runner: Runner,
          build: Path) -> tuple[list[Row], list[str]]:
    """Rows of every corner and cell, and the problems that stopped a comparison."""
    session = Session(config, build, runner)
    structures = session.structures
    problems = []
    plans = []
    decks = []

    # Decks of every corner
    for corner in config.corners:
        if corner.name not in libraries:
            continue
        written = read_library(libraries[corner.name], corner, structures)
        problems += written.problems
        if not written.cells:
            continue
        subset = session.subset(corner.nominal)
        for name, structure in structures.items():
            if name not in written.cells:
                continue
            bench = Bench(corner=corner, models=subset.of(name), netlist=config.kit.netlist,
                          simulator=config.simulator, load_f=config.grid.load_min_pf * 1e-12)
            cell_decks = {}
            try:
                for pin in structure.inputs:
                    for edge in ("rise", "fall"):
                        cell_decks[(pin.name, edge)] = pin_rc_deck(bench, structure, pin.name,
                                                                   edge)
                for when in structure.leakage_when:
                    if when is None:
                        raise FiguresError(f"{name}: the kit has a leakage_power without when")
                    cell_decks[when] = supply_op_deck(bench, structure, when)
            except GuardsigError as error:
                problems.append(f"corner {corner.name}: {error}")
                continue
            plans.append((corner, structure, written.cells[name], cell_decks))
            decks += cell_decks.values()

    results = run_decks(runner, decks)

    # Comparison
    rows = []
    for corner, structure, written, cell_decks in plans:
        for pin in structure.inputs:
            second = []
            for edge in ("rise", "fall"):
                deck = cell_decks[(pin.name, edge)]
                result = results[deck.name]
                if isinstance(result, str):
                    second = result
                    break
                try:
                    second.append(capacitance_of(deck, result))
                except FiguresError as error:
                    second = str(error)
                    break
            pin_written = None if written is None else written.capacitance.get(pin.name)
            rows += capacitance_rows(corner.name, structure.name, pin.name, pin_written,
                                     second if isinstance(second, str) else tuple(second))

        states = {}
        for when in structure.leakage_when:
            deck = cell_decks[when]
            result = results[deck.name]
            if isinstance(result, str):
                states[when] = result
                continue
            try:
                held = held_output(structure, when, corner.vdd)
                states[when] = state_power(deck, result, held, corner.vdd)
            except FiguresError as error:
                states[when] = str(error)
        rows += leakage_rows(corner.name, structure.name, written, states)
    return rows, problems
