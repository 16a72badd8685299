# --------------------------------------------------------------------------
# pindecks.py   pin capacitance and leakage decks
# --------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..core.config import Corner, Simulator
from .decks import (START_S, STEP_FLOOR_S, DeckError, number, ramp, render, simulator_lines,
                    window_count)
from .runner import Deck, Window

# --------------------------------------------------------------------------
# Capacitance deck
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Lead:
    """A source's levels and times from time 0 up to its measured edge, where
    the edge starts, and the output held there."""

    levels: tuple[float, ...]
    start_s: float
    held: str


def capacitance_deck(*, name: str, cell: str, ports: tuple[str, ...], corner: Corner,
                     models: Path, netlist: Path, simulator: Simulator,
                     supplies: list[tuple[str, float]], inputs: list[str], outputs: list[str],
                     side_levels: dict[str, list[tuple[str, float]]], full_swing_s: float,
                     load_pf: float, leads: dict[tuple[str, str], Lead] | None = None) -> Deck:
    """Charge drawn from each input source over one rising and one falling swing.

    A pin and edge named in leads follows its lead-in first, and the output
    it holds is measured where the edge starts. Every window integrates from
    START_S before its edge.
    """
    vdd = corner.vdd
    step = max(full_swing_s / 200, STEP_FLOOR_S)
    windows = []
    expected = []
    deck_windows = []
    for pin in inputs:
        for edge, levels in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
            window_name = f"{pin.lower()}_{edge[0]}"
            lead = (leads or {}).get((pin, edge))
            start = START_S if lead is None else lead.start_s
            tstop = start + full_swing_s + 1e-9
            pwl = ramp(*levels, full_swing_s) if lead is None else " ".join(
                number(value) for value in (0.0, *lead.levels, start, levels[0],
                                            start + full_swing_s, levels[1]))
            window = dict(name=window_name, pin=pin, edge=edge, levels=side_levels[pin], pwl=pwl,
                          count=window_count(tstop, step), step=number(step),
                          tstop=number(tstop), start=number(start - START_S))
            expected.append(f"{window_name}_q")
            if lead is not None:
                window["held"] = dict(output=lead.held, at=number(start))
                expected.append(f"{window_name}_held")
            windows.append(window)
            deck_windows.append(Window(point=f"{pin} {edge}", end_measure=f"{window_name}_end",
                                       tstop=float(number(tstop)),
                                       count=window_count(tstop, step)))
    text = render("capacitance.sp", cell=cell, corner=corner, models=models, netlist=netlist,
                  **simulator_lines(simulator), supplies=supplies, inputs=inputs,
                  outputs=outputs, ports=" ".join(port.lower() for port in ports),
                  load_f=number(load_pf * 1e-12), windows=windows)
    return Deck(name=name, text=text, includes=[Path(models), Path(netlist)], expected=expected,
                init=simulator.init, windows=deck_windows)


# --------------------------------------------------------------------------
# Leakage deck
# --------------------------------------------------------------------------

def leakage_deck(*, name: str, cell: str, ports: tuple[str, ...], corner: Corner, models: Path,
                 netlist: Path, simulator: Simulator, supplies: list[tuple[str, float]],
                 inputs: list[str], states: list[tuple[str, list[tuple[str, float]]]],
                 gmin: float = 1e-18, settle: float = 0.01) -> Deck:
    """Static power drawn from every powered supply pin, one op per state.

    Picowatt leakage needs a gmin far below the default of 1e-12 S. A sweep of
    every cell, state and corner of the baseline moved by at most 0.27 % from
    1e-17 to 1e-18 S and 0.13 % from 1e-18 to 1e-19 S, so 1e-18 S is used.
    """
    powered = [(pin, level) for pin, level in supplies if level != 0]
    if not powered:
        raise DeckError(f"deck {name}: no powered supply pin")
    if not 0 < gmin or not 0 < settle < 1:
        raise DeckError(f"deck {name}: gmin {gmin} and settle {settle} are out of range")
    power = "-(" + " + ".join(f"i(v{pin.lower()})*{level}" for pin, level in powered) + ")"
    rendered = []
    for position, (when, levels) in enumerate(states):
        rendered.append(dict(name=f"s{position}", when=when, levels=levels, power=power))
    text = render("leakage.sp", cell=cell, corner=corner, models=models, netlist=netlist,
                  **simulator_lines(simulator), supplies=supplies, inputs=inputs,
                  ports=" ".join(port.lower() for port in ports), states=rendered,
                  gmin=f"{gmin:g}", check_gmin=f"{gmin / 10:g}", settle=f"{settle:g}",
                  settle_pct=f"{settle * 100:g}")
    expected = []
    for position in range(len(states)):
        expected += [f"s{position}_p", f"s{position}_c", f"s{position}_m"]
    return Deck(name=name, text=text, includes=[Path(models), Path(netlist)], expected=expected,
                init=simulator.init)
