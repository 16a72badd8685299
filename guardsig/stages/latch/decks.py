# --------------------------------------------------------------------------
# decks.py   latch leakage and capacitance decks set by a sequence
# --------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ...core.config import Corner, Simulator
from ...spice.decks import DeckError, START_S, number, render, simulator_lines, window_count
from ...spice.netlist import subcircuit
from ...spice.pindecks import Lead, capacitance_deck
from ...spice.runner import Deck, Window

# The tail is long because a stack node between two off devices settles on
# leakage alone. At typical one still moved by 0.33 V between 10 and 20 ms
# after the data move, and every node by less than 1 uV between 0.1 and 0.2 s.
SETTLE_S      = 1e-9      # closed latch left alone before its next input move
TAIL_S        = 0.2       # flat tail after the data move
TAIL_STEPS    = 400       # largest step is the window over this
EDGE_STEPS    = 20        # steps across one input edge
NODE_MOVE_V   = 1e-3      # largest internal node move over the second half


@dataclass(frozen=True)
class LatchState:
    """One leakage when state of a latch, its pin levels in volts."""

    when: str
    data: float
    enable: float
    output: float


def internal_nodes(netlist: Path, cell: str) -> list[str]:
    """Nodes of a cell's subcircuit that are not its ports, in order of appearance."""
    found = subcircuit(netlist, cell)
    ports = {port.lower() for port in found.ports}
    nodes: dict[str, None] = {}
    for line in found.text.splitlines()[1:]:
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        # the last word before the parameters names the subcircuit or model
        terminals = [word for word in words[1:] if "=" not in word]
        for node in terminals[:-1]:
            if node.lower() not in ports and node != "0":
                nodes.setdefault(node, None)
    return list(nodes)


def latch_leakage_deck(*, name: str, cell: str, ports: tuple[str, ...], corner: Corner,
                       models: Path, netlist: Path, simulator: Simulator,
                       supplies: list[tuple[str, float]], data: str, enable: str, output: str,
                       states: list[LatchState], full_swing_s: float, gmin: float = 1e-18,
                       settle: float = 0.01) -> Deck:
    """Static power drawn from every powered supply pin, one transient per state.

    The latch is opened with the data pin at the state's output level, closed
    where the state has the enable low, and the data pin is then moved to the
    state's level. The power is taken at the end of a long flat tail.
    """
    powered = [(pin, level) for pin, level in supplies if level != 0]
    if not powered:
        raise DeckError(f"deck {name}: no powered supply pin")
    if not 0 < gmin or not 0 < settle < 1:
        raise DeckError(f"deck {name}: gmin {gmin} and settle {settle} are out of range")
    if full_swing_s <= 0:
        raise DeckError(f"deck {name}: edge swing {full_swing_s} s is not positive")
    power = "-(" + " + ".join(f"i(v{pin.lower()})*{level}" for pin, level in powered) + ")"
    nodes = internal_nodes(netlist, cell)
    if not nodes:
        raise DeckError(f"deck {name}: {cell} has no internal nodes to check")

    # sequence times
    close = START_S
    move = close + full_swing_s + SETTLE_S
    tail_start = move + full_swing_s
    tstop = tail_start + TAIL_S
    half = tail_start + TAIL_S / 2
    largest_step = tstop / TAIL_STEPS
    count = window_count(tstop, largest_step)

    rendered, expected, windows = [], [], []
    for position, state in enumerate(states):
        if state.enable != 0 and state.data != state.output:
            raise DeckError(f"deck {name}: state {state.when} holds the output apart from "
                            f"the data pin with the latch open")
        enable_pwl = (0.0, corner.vdd, close, corner.vdd, close + full_swing_s, state.enable)
        data_pwl = (0.0, state.output, move, state.output, move + full_swing_s, state.data)
        state_name = f"s{position}"
        rendered.append(dict(name=state_name, when=state.when,
                             enable_pwl=" ".join(number(value) for value in enable_pwl),
                             data_pwl=" ".join(number(value) for value in data_pwl)))
        expected += [f"{state_name}_{measure}" for measure in ("p", "q", "h", "v", "c", "cq", "m")]
        for run, label in ((state_name, f"gmin {gmin:g}"),
                           (f"{state_name}c", f"gmin {gmin / 10:g}")):
            windows.append(Window(point=f"state {state.when} at {label}",
                                  end_measure=f"{run}_end", tstop=float(number(tstop)),
                                  count=count))

    text = render("latch_leakage.sp", cell=cell, corner=corner, models=models, netlist=netlist,
                  **simulator_lines(simulator), supplies=supplies, data=data, enable=enable,
                  output=output, ports=" ".join(port.lower() for port in ports),
                  states=rendered, nodes=nodes, power=power, gmin=f"{gmin:g}",
                  check_gmin=f"{gmin / 10:g}", settle=f"{settle:g}",
                  settle_pct=f"{settle * 100:g}", tail=f"{TAIL_S:g}",
                  node_move=f"{NODE_MOVE_V:g}", count=count,
                  step=number(full_swing_s / EDGE_STEPS), tstop=number(tstop),
                  largest_step=number(largest_step), half=number(half))
    return Deck(name=name, text=text, includes=[Path(models), Path(netlist)], expected=expected,
                init=simulator.init, windows=windows)


# --------------------------------------------------------------------------
# Pin capacitance
# --------------------------------------------------------------------------

def enable_lead(vdd: float, edge: str, start_s: float, swing_s: float,
                settle_s: float = SETTLE_S) -> tuple[list[float], float]:
    """Levels and times of an enable source from time 0 up to its measured
    edge, and the time that edge starts.

    The enable starts high, so the operating point is the open latch, which
    sets the output from the data pin. Before a rising edge the latch is
    closed by an edge of swing_s and left alone for settle_s, because an
    operating point of the closed latch may settle in either state.
    """
    if edge == "fall":
        return [vdd], start_s
    if edge != "rise":
        raise DeckError(f"enable edge {edge!r} is neither rise nor fall")
    return [vdd, start_s, vdd, start_s + swing_s, 0.0], start_s + swing_s + settle_s


def latch_capacitance_deck(*, name: str, cell: str, ports: tuple[str, ...], corner: Corner,
                           models: Path, netlist: Path, simulator: Simulator,
                           supplies: list[tuple[str, float]], inputs: list[str],
                           outputs: list[str], side_levels: dict[str, list[tuple[str, float]]],
                           enable: str, output: str, full_swing_s: float,
                           load_pf: float) -> Deck:
    """The capacitance deck of a latch, whose enable edges follow their lead-in
    and measure the output where each starts."""
    if enable not in inputs:
        raise DeckError(f"deck {name}: enable {enable} is not an input of {cell}")
    leads = {}
    for edge in ("rise", "fall"):
        levels, start = enable_lead(corner.vdd, edge, START_S, full_swing_s)
        leads[(enable, edge)] = Lead(levels=tuple(levels), start_s=start, held=output)
    return capacitance_deck(name=name, cell=cell, ports=ports, corner=corner, models=models,
                            netlist=netlist, simulator=simulator, supplies=supplies,
                            inputs=inputs, outputs=outputs, side_levels=side_levels,
                            full_swing_s=full_swing_s, load_pf=load_pf, leads=leads)
