# --------------------------------------------------------------------------
# figures.py   pin capacitance and leakage against second simulations
# --------------------------------------------------------------------------

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from ..core.config import Config
from ..core.errors import GuardsigError
from ..library.written import WrittenCell, read_library
from ..spice.runner import Runner
from ..stages.latch.states import latch_held
from ..stages.session import Session
from .figuredecks import (Bench, FiguresError, LEVEL_FRACTION, capacitance_of, decks_of_cell,
                          held_output, run_decks, state_power)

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


def _percent(log_ratio: float) -> str:
    return f"{(math.exp(log_ratio) - 1) * 100:+.2f} %" if log_ratio else "0.00 %"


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
    problems, plans, decks = [], [], []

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
            try:
                cell_decks = decks_of_cell(bench, structure)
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
            second, held = [], latch_held(structure, pin.name, corner.vdd, LEVEL_FRACTION)
            for edge in ("rise", "fall"):
                deck = cell_decks[(pin.name, edge)]
                result = results[deck.name]
                if isinstance(result, str):
                    second = result
                    break
                try:
                    second.append(capacitance_of(deck, result, held))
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
