# --------------------------------------------------------------------------
# decks.py   SPICE deck rendering from templates
# --------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2

from ..core.config import Corner, Simulator
from ..core.errors import GuardsigError
from ..core.names import EDGES, SENSES, output_edge, window_measures
from .runner import Deck, Window

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("guardsig.spice", "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)

START_S = 20e-12          # input held still before its edge
STEP_FLOOR_S = 0.05e-12   # finest step any window asks for
COARSE_STEPS = 400        # steps across a window without an estimate
COUNT_FACTOR = 3          # accepted time points per nominal step, with margin
COUNT_MARGIN = 500

# ngspice 45 skips a seed of 0, a negative one or one of 2**31 and above with
# a warning and draws unseeded, and it wraps 2**32 + 1 silently to 1.
SEED_MIN = 1
SEED_MAX = 2**31 - 1


class DeckError(GuardsigError):
    pass


# --------------------------------------------------------------------------
# Shared pieces
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    """Threshold fractions of the supply, read from the kit header."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float


@dataclass(frozen=True)
class EnableSequence:
    """How a latch's enable edge is reached in every window of its arc.

    The latch is opened with the data pin at the level opposite to the one
    the window's output edge ends at, closed by a fast falling edge, the data
    pin is moved by a fast edge, and the measured rising enable edge follows.
    """

    data_pin: str
    fast_swing_s: float
    settle_s: float

    @property
    def start_s(self) -> float:
        """Start of the measured enable edge."""
        return START_S + 2 * (self.fast_swing_s + self.settle_s)

    def enable_pwl(self, vdd: float, full_swing: float) -> str:
        close = START_S + self.fast_swing_s
        return " ".join(number(value) for value in (
            0.0, vdd, START_S, vdd, close, 0.0, self.start_s, 0.0,
            self.start_s + full_swing, vdd))

    def data_pwl(self, vdd: float, output_edge: str) -> str:
        old, new = (0.0, vdd) if output_edge == "rise" else (vdd, 0.0)
        move = START_S + self.fast_swing_s + self.settle_s
        return " ".join(number(value) for value in (
            0.0, old, move, old, move + self.fast_swing_s, new))


@dataclass(frozen=True)
class Estimate:
    """Expected delay and output transition of one window, in seconds."""

    delay: float
    transition: float


def options_line(options: dict) -> str:
    return " ".join(f"{key}={value}" for key, value in sorted(options.items()))


def simulator_lines(simulator: Simulator) -> dict[str, str]:
    """The .options line and the mode comment that every template renders."""
    return {"options": options_line(simulator.options), "mode": simulator.mode}


def number(value: float) -> str:
    return f"{value:.6e}"


def window_count(tstop: float, step: float) -> int:
    return int(math.ceil(tstop / step)) * COUNT_FACTOR + COUNT_MARGIN


def ramp(level_from: float, level_to: float, full_swing: float) -> str:
    return " ".join(number(value) for value in
                    (0.0, level_from, START_S, level_from, START_S + full_swing, level_to))


def window_span(full_swing: float, input_fraction: float, load_pf: float,
                estimate: Estimate | None, step_fraction: float, margin: float = 0.0,
                retry: bool = False, start: float = START_S) -> tuple[float, float]:
    """End time and largest step of a window whose input edge starts at start.

    Without an estimate the window is long and coarse; such results serve only
    to size the windows of the real run.
    """
    if estimate is None:
        # At 15 ns per pF inputiso1p_1 at hot_slow had not reached its 80 %
        # level at the 1.4 and 2 pF search loads, so the window is four times that.
        tstop = start + full_swing + 1e-9 + 60e-9 * load_pf
        return tstop, tstop / COARSE_STEPS
    if not (math.isfinite(estimate.delay) and math.isfinite(estimate.transition)):
        raise DeckError(f"estimate {estimate} is not finite")
    if estimate.transition <= 0:
        raise DeckError(f"estimated transition {estimate.transition} s is not positive")
    if not 0 <= margin <= 1:
        raise DeckError(f"window margin {margin} lies outside 0 to 1")

    # The window ends four expected transitions after the output crossing,
    # and the margin covers the crossing's move under mismatch or an
    # interpolated estimate. The rest of a slow input ramp moves no measure.
    crossing = start + full_swing * input_fraction + estimate.delay
    tight = crossing + 4 * estimate.transition + 20e-12
    extra = margin * (full_swing + abs(estimate.delay) + estimate.transition)

    # The step depends on the tight end alone, so that a retry, which only
    # runs longer, repeats the first window's time points up to its end.
    step = min(max(step_fraction * estimate.transition, STEP_FLOOR_S), tight / COARSE_STEPS)
    tstop = tight + extra
    if retry:
        tstop += full_swing + 4 * estimate.transition + 20e-12
    return tstop, step


def render(template: str, **context) -> str:
    return TEMPLATES.get_template(template).render(**context)


# --------------------------------------------------------------------------
# Arc deck
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class ArcPoint:
    label: str
    slew_ns: float
    load_pf: float
    full_swing_s: float
    rise: Estimate | None = None
    fall: Estimate | None = None
    # window edges run at the point, both unless a check needs fewer
    edges: tuple[str, ...] = EDGES


def point_windows(prefix: str, where: str, point: ArcPoint, sense: str, vdd: float,
                  thresholds: Thresholds, step_fraction: float, margin: float = 0.0,
                  retry: frozenset[str] | None = None, sequence: EnableSequence | None = None
                  ) -> tuple[list[dict], list[str], list[Window], set[str]]:
    """Template values, measure names, runner windows and the measures that may
    miss of one point's two edges; with retry, only the windows it names.

    A window is named by the edge of its input, or under an enable sequence,
    where the input rises in both, by the edge of its output.
    """
    if sequence is not None and sense != "positive_unate":
        raise DeckError(f"point {where}: an enable sequence names its windows by the output "
                        f"edge and needs sense positive_unate, not {sense}")
    rendered, expected, windows, may_miss = [], [], [], set()
    for window_edge in EDGES:
        window_name = f"{prefix}_{window_edge[0]}"
        if retry is not None and window_name not in retry or window_edge not in point.edges:
            continue
        input_edge = "rise" if sequence is not None else window_edge
        output = output_edge(window_edge, sense)
        estimate = point.rise if window_edge == "rise" else point.fall
        input_fraction = thresholds.input_rise if input_edge == "rise" else thresholds.input_fall
        start = START_S if sequence is None else sequence.start_s
        tstop, step = window_span(point.full_swing_s, input_fraction, point.load_pf,
                                  estimate, step_fraction, margin, retry is not None, start)
        levels = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        if output == "rise":
            slew_from, slew_to = thresholds.lower_rise * vdd, thresholds.upper_rise * vdd
            output_level = thresholds.output_rise * vdd
        else:
            slew_from, slew_to = thresholds.upper_fall * vdd, thresholds.lower_fall * vdd
            output_level = thresholds.output_fall * vdd
        count = window_count(tstop, step)
        pwl, alters = ramp(*levels, point.full_swing_s), []
        if sequence is not None:
            pwl = sequence.enable_pwl(vdd, point.full_swing_s)
            alters = [(f"v{sequence.data_pin.lower()}", sequence.data_pwl(vdd, output))]
        rendered.append(dict(
            name=window_name, edge=window_edge, input_edge=input_edge, output_edge=output,
            pwl=pwl, sequence=alters, count=count, step=number(step),
            tstop=number(tstop), input_level=number(input_fraction * vdd),
            output_level=number(output_level), slew_from=number(slew_from),
            slew_to=number(slew_to)))
        expected += window_measures(window_name)
        windows.append(Window(point=f"{where} input {input_edge}"
                                    + ("" if sequence is None else f" output {output}"),
                              end_measure=f"{window_name}_end", tstop=float(number(tstop)),
                              count=count))
        # a first window sized from an estimate may end before its edge
        if estimate is not None and retry is None:
            may_miss |= set(window_measures(window_name))
    return rendered, expected, windows, may_miss


def missed_windows(deck: Deck, values: dict) -> frozenset[str]:
    """Windows of a deck whose delay or transition was not measured."""
    missed = set()
    for window in deck.windows:
        name = window.end_measure.removesuffix("_end")
        if any(values.get(measure) is None for measure in window_measures(name)):
            missed.add(name)
    return frozenset(missed)


def arc_deck(*, name: str, cell: str, ports: tuple[str, ...], related_pin: str, output: str,
             sense: str, corner: Corner, models: Path, netlist: Path, simulator: Simulator,
             supplies: list[tuple[str, float]], sides: list[tuple[str, float]],
             thresholds: Thresholds, points: list[ArcPoint], step_fraction: float,
             margin: float = 0.0, retry: frozenset[str] | None = None,
             sequence: EnableSequence | None = None) -> Deck:
    """One deck of one arc: both input edges at every point, one edge per window.

    A retry deck holds only the windows named in retry, each run longer with
    the step of its first run.
    """
    if sense not in SENSES:
        raise DeckError(f"deck {name}: timing_sense {sense} is not supported")
    rendered_points = []
    expected = []
    windows = []
    may_miss: set[str] = set()
    for position, point in enumerate(points):
        point_rendered, point_expected, point_runner_windows, point_may_miss = point_windows(
            f"p{position}", point.label, point, sense, corner.vdd, thresholds, step_fraction,
            margin, retry, sequence)
        if not point_rendered:
            continue
        expected += point_expected
        windows += point_runner_windows
        may_miss |= point_may_miss
        rendered_points.append(dict(label=point.label, load_f=number(point.load_pf * 1e-12),
                                    windows=point_rendered))
    if retry is not None and len(windows) != len(retry):
        raise DeckError(f"deck {name}: retry names windows that the deck lacks: "
                        f"{sorted(retry)}")

    text = render("arc.sp", cell=cell, related_pin=related_pin, output=output, corner=corner,
                  models=models, netlist=netlist, **simulator_lines(simulator),
                  supplies=supplies, sides=sides, ports=" ".join(port.lower() for port in ports),
                  sequenced=[] if sequence is None else [sequence.data_pin],
                  points=rendered_points)
    return Deck(name=name, text=text, includes=[Path(models), Path(netlist)], expected=expected,
                init=simulator.init, may_fail=frozenset(may_miss), windows=windows)


# --------------------------------------------------------------------------
# Sample deck
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class SampleArc:
    """One arc of a sample deck, with its side input levels in volts."""

    related_pin: str
    output: str
    sense: str
    sides: tuple[tuple[str, float], ...]
    points: tuple[ArcPoint, ...]
    sequence: EnableSequence | None = None

    @property
    def label(self) -> str:
        return f"{self.related_pin}->{self.output}"


def check_arcs(name: str, inputs: list[str], arcs: list[SampleArc]) -> None:
    if not arcs:
        raise DeckError(f"deck {name}: no arcs")
    for arc in arcs:
        if arc.sense not in SENSES:
            raise DeckError(f"deck {name}: arc {arc.label}: timing_sense {arc.sense} "
                            f"is not supported")
        if not arc.points:
            raise DeckError(f"deck {name}: arc {arc.label}: no points")
        # A coarse window moves a transition by more than the mismatch does, so
        # every window is sized from the nominal run.
        for point in arc.points:
            if point.rise is None or point.fall is None:
                raise DeckError(f"deck {name}: arc {arc.label}: point {point.label} has no "
                                f"estimate for both input edges")

        driven = [arc.related_pin.lower()] + [pin.lower() for pin, _ in arc.sides]
        if arc.sequence is not None:
            driven.append(arc.sequence.data_pin.lower())
        if sorted(driven) != sorted(inputs):
            raise DeckError(f"deck {name}: arc {arc.label} drives {', '.join(driven)} but the "
                            f"cell's inputs are {', '.join(inputs)}")


def sample_deck(*, name: str, cell: str, ports: tuple[str, ...], corner: Corner, models: Path,
                netlist: Path, simulator: Simulator, supplies: list[tuple[str, float]],
                thresholds: Thresholds, arcs: list[SampleArc], seed: int,
                step_fraction: float, margin: float = 0.0,
                retry: frozenset[str] | None = None) -> Deck:
    """One deck of one sample: every arc, both input edges, one edge per window.

    A retry deck holds the same circuit and seed, so the same draws, and only
    the windows named in retry, each run longer with the step of its first run.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or not SEED_MIN <= seed <= SEED_MAX:
        raise DeckError(f"deck {name}: seed {seed!r} lies outside {SEED_MIN} to {SEED_MAX}")
    if any(key.lower() == "seed" for key in simulator.options):
        raise DeckError(f"deck {name}: simulator option seed would replace the sample seed")

    outputs, inputs = deck_pins(ports, supplies, arcs)
    check_arcs(name, inputs, arcs)
    rendered_arcs, expected, windows, may_miss = arc_windows(
        arcs, "", corner, thresholds, step_fraction, margin, retry)
    if retry is not None and len(windows) != len(retry):
        raise DeckError(f"deck {name}: retry names windows that the deck lacks: "
                        f"{sorted(retry)}")
    text = render("sample.sp", cell=cell, corner=corner, seed=seed, models=models,
                  netlist=netlist, **simulator_lines(simulator), supplies=supplies,
                  inputs=inputs, outputs=outputs, ports=" ".join(port.lower() for port in ports),
                  arcs=rendered_arcs)
    return Deck(name=name, text=text, includes=[Path(models), Path(netlist)], expected=expected,
                init=simulator.init, may_fail=frozenset(may_miss), windows=windows)


def deck_pins(ports, supplies, arcs: list[SampleArc]) -> tuple[list[str], list[str]]:
    """Output and input pins of a deck of several arcs, in lower case."""
    outputs = list(dict.fromkeys(arc.output.lower() for arc in arcs))
    powered = {pin.lower() for pin, _ in supplies}
    inputs = [port.lower() for port in ports
              if port.lower() not in powered and port.lower() not in outputs]
    return outputs, inputs


def arc_windows(arcs: list[SampleArc], prefix: str, corner: Corner,
                thresholds: Thresholds, step_fraction: float, margin: float,
                retry: frozenset[str] | None) -> tuple[list[dict], list[str], list[Window], set[str]]:
    """Template values, measures, runner windows and measures that may miss of
    every arc of a sample or sensitivity deck, each window named after prefix."""
    rendered_arcs = []
    expected = []
    windows = []
    may_miss: set[str] = set()
    for arc_position, arc in enumerate(arcs):
        rendered_points = []
        for point_position, point in enumerate(arc.points):
            point_rendered, point_expected, runner_windows, point_may_miss = point_windows(
                f"{prefix}a{arc_position}_p{point_position}", f"{arc.label} {point.label}", point,
                arc.sense, corner.vdd, thresholds, step_fraction, margin, retry, arc.sequence)
            if not point_rendered:
                continue
            expected += point_expected
            windows += runner_windows
            may_miss |= point_may_miss
            rendered_points.append(dict(label=point.label, load_f=number(point.load_pf * 1e-12),
                                        windows=point_rendered))
        rendered_arcs.append(dict(name=f"a{arc_position}", related_pin=arc.related_pin,
                                  output=arc.output,
                                  sides=[(pin, number(level)) for pin, level in arc.sides],
                                  points=rendered_points))
    return rendered_arcs, expected, windows, may_miss


# --------------------------------------------------------------------------
# Sensitivity deck
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class SensitivityRun:
    """One pass over every window with the named variables set; the windows
    of a run are named after it."""

    name: str
    values: tuple[tuple[str, float], ...] = ()


def sensitivity_deck(*, name: str, cell: str, ports: tuple[str, ...], corner: Corner,
                     models: Path, copies: Path, netlist: Path, simulator: Simulator,
                     supplies: list[tuple[str, float]], thresholds: Thresholds,
                     arcs: list[SampleArc], parameters: list[str], runs: list[SensitivityRun],
                     step_fraction: float, margin: float = 0.0,
                     retry: frozenset[str] | None = None) -> Deck:
    """Every arc of one cell on the parameterised copy, once per run.

    Each run sets its variables with alterparam and reset, which parses the
    circuit again, so the side inputs are set again after it. A retry deck
    holds the same runs and only the windows named in retry.
    """
    outputs, inputs = deck_pins(ports, supplies, arcs)
    check_arcs(name, inputs, arcs)
    known = set(parameters)
    rendered_runs, expected, windows, may_miss = [], [], [], set()
    for run in runs:
        unknown = sorted({variable for variable, _ in run.values} - known)
        if unknown:
            raise DeckError(f"deck {name}: run {run.name} sets {unknown}, which the cell copy "
                            f"does not declare")
        run_arcs, run_expected, run_windows, run_may_miss = arc_windows(
            arcs, f"{run.name}_", corner, thresholds, step_fraction, margin, retry)
        if not run_windows:
            continue
        rendered_runs.append(dict(name=run.name, arcs=run_arcs,
                                  settings=[(variable, f"{value:g}") for variable, value in run.values]))
        expected += run_expected
        windows += run_windows
        may_miss |= run_may_miss
    if retry is not None and len(windows) != len(retry):
        raise DeckError(f"deck {name}: retry names windows that the deck lacks: "
                        f"{sorted(retry)}")
    text = render("sensitivity.sp", cell=cell, corner=corner, models=models, copies=copies,
                  netlist=netlist, **simulator_lines(simulator), supplies=supplies,
                  inputs=inputs, outputs=outputs, ports=" ".join(port.lower() for port in ports),
                  parameters=parameters, runs=rendered_runs)
    return Deck(name=name, text=text, includes=[Path(models), Path(copies), Path(netlist)],
                expected=expected, init=simulator.init, may_fail=frozenset(may_miss),
                windows=windows)
