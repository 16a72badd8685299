# --------------------------------------------------------------------------
# searches.py   latch setup, hold and pulse width searches
# --------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ...core.config import Corner
from ...core.errors import GuardsigError
from ...kit.structure import ArcStructure
from ...spice.decks import START_S, Thresholds, number, render, simulator_lines, window_count
from ...spice.runner import Deck
from ..session import CellContext, CharacterizeError, Session, Subsets

HALVINGS = 13
CONSTRAINT_SLEWS_NS = (0.01, 0.5, 1.5)

OFFSET_BRACKET_S = (-4e-9, 4e-9)    # setup and hold, failing end first
WIDTH_LIMIT_S    = 4e-9

STEP_S       = 2.5e-12   # largest time step of a probe
SETTLE_S     = 2e-9      # later edge to window end
SEQUENCE_S   = 0.5e-9    # pulse deck: closing edge to D edge, D edge to pulse
DISTURBANCE  = 0.1       # share of the swing
OUTSIDE      = 2         # resolutions from a written value to the check's failing probe
END_FRACTION = 1 - 1e-9
NS           = 1e-9

TIMING_TYPES = {"setup": "setup_falling", "hold": "hold_falling", "pulse": "min_pulse_width"}
EDGES        = ("rise", "fall")


# --------------------------------------------------------------------------
# Entries
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    """One search: edge is the edge of D, which for a pulse is the move of D
    before the enable pulse that must carry it to Q."""

    kind: str
    edge: str
    related_ns: float
    constrained_ns: float | None

    @property
    def tag(self) -> str:
        if self.kind == "pulse":
            return f"pulse_{self.edge}_r{self.related_ns:g}"
        return f"{self.kind}_{self.edge}_r{self.related_ns:g}_c{self.constrained_ns:g}"


@dataclass
class Found:
    value_ns: float
    resolution_ns: float
    electrical_ns: float
    floor_ns: float | None
    reference_delay_ns: float | None


def data_edge(entry: Entry) -> str:
    return entry.edge


def bracket_s(entry: Entry, related_swing: float) -> tuple[float, float]:
    """Failing and passing end of an entry's trial value, in seconds."""
    if entry.kind != "pulse":
        return OFFSET_BRACKET_S
    # At cold_fast a 1.5 ns pulse of zero width, which peaks at half the
    # supply, already moves Q, so the bracket starts at the narrower triangle
    # that peaks at the disturbance bound.
    return -(1 - 2 * DISTURBANCE) * related_swing, WIDTH_LIMIT_S


def resolution_s(bracket: tuple[float, float]) -> float:
    return (bracket[1] - bracket[0]) / 2**HALVINGS


def title(entry: Entry) -> str:
    timing_type = TIMING_TYPES[entry.kind]
    if entry.kind == "pulse":
        return (f"{timing_type} rise_constraint with D {data_edge(entry)}, "
                f"related {entry.related_ns:g} ns")
    return (f"{timing_type} D {entry.edge}, related {entry.related_ns:g} ns, "
            f"constrained {entry.constrained_ns:g} ns")


def describe(cell: str, corner: str, entry: Entry) -> str:
    return f"{cell} {corner} {title(entry)}"


# --------------------------------------------------------------------------
# Cell structure
# --------------------------------------------------------------------------

def latch_pins(context: CellContext) -> tuple[str, str, str]:
    """Data, enable and output pin of the cell's one latch group."""
    try:
        pins = context.structure.latch_pins()
    except GuardsigError as error:
        raise CharacterizeError(str(error)) from None
    return pins.data, pins.enable, pins.output


def timing_group(context: CellContext, kind: str) -> ArcStructure:
    data, enable, _ = latch_pins(context)
    pin = enable if kind == "pulse" else data
    groups = [arc for arc in context.structure.pin(pin).timing
              if arc.timing_type == TIMING_TYPES[kind] and arc.related_pin == enable]
    if len(groups) != 1:
        raise CharacterizeError(f"{context.cell}: pin {pin} has {len(groups)} "
                                f"{TIMING_TYPES[kind]} groups related to {enable}; one is needed")
    return groups[0]


def degrade_pct(context: CellContext, kind: str) -> float:
    group = timing_group(context, kind)
    if group.violation_delay_degrade_pct is None:
        raise CharacterizeError(f"{context.cell}: the {group.timing_type} group lacks "
                                f"violation_delay_degrade_pct")
    return group.violation_delay_degrade_pct


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def criterion_values(entry: Entry, output: str, vdd: float, pct: float,
                     thresholds: Thresholds) -> dict:
    """Template values of an entry's pass criterion; Q moves with D."""
    rising = data_edge(entry) == "rise"
    if entry.kind == "hold":
        if rising:
            return dict(kind="disturbance", output=output, extreme="vecmax", within="lt",
                        bound=number(DISTURBANCE * vdd))
        return dict(kind="disturbance", output=output, extreme="vecmin", within="gt",
                    bound=number((1 - DISTURBANCE) * vdd))
    threshold = (thresholds.output_rise if rising else thresholds.output_fall) * vdd
    settled = (1 - DISTURBANCE) * vdd if rising else DISTURBANCE * vdd
    return dict(kind="delay", output=output, edge=data_edge(entry), factor=number(1 + pct / 100),
                threshold=number(threshold), settled=number(settled),
                beyond="gt" if rising else "lt", short="lt" if rising else "gt")


@dataclass(frozen=True)
class ProbeSettings:
    """Template values of one entry's probes and its full bracket in seconds."""

    settings: dict
    criterion: dict
    bracket: tuple[float, float]


def probe_settings(session: Session, context: CellContext, corner: Corner, entry: Entry,
                   step_s: float = STEP_S) -> ProbeSettings:
    data, enable, output = latch_pins(context)
    vdd = corner.vdd
    thresholds = session.thresholds
    rising = data_edge(entry) == "rise"
    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    related_swing = session.full_swing(entry.related_ns)
    low, high = bracket_s(entry, related_swing)
    pct = degrade_pct(context, entry.kind)
    delay = entry.kind != "hold"

    settings = dict(kind=entry.kind, label=describe(context.cell, corner.name, entry),
                    title=title(entry), data=data.lower(),
                    enable=enable.lower(), output=output.lower(), vdd=number(vdd),
                    old=number(old), new=number(new), start=number(START_S),
                    settle=number(SETTLE_S), step=number(step_s), delay=delay,
                    factor=number(1 + pct / 100), end_fraction=f"{END_FRACTION:.12f}")
    if entry.kind == "pulse":
        fast = session.full_swing(min(CONSTRAINT_SLEWS_NS))
        rise_fraction = thresholds.input_rise
        fall_fraction = 1 - thresholds.input_fall
        settings.update(fast=number(fast), sequence=number(SEQUENCE_S),
                        pulse_swing=number(related_swing), rise_fraction=number(rise_fraction),
                        width_shift=number((rise_fraction - fall_fraction) * related_swing))
        longest = START_S + 2 * fast + 2 * SEQUENCE_S + high + 2 * related_swing + 2 * SETTLE_S
    else:
        data_swing = session.full_swing(entry.constrained_ns)
        settings.update(sign="" if entry.kind == "setup" else "-",
                        order="after" if entry.kind == "setup" else "before",
                        data_swing=number(data_swing), close_swing=number(related_swing),
                        data_fraction=number(thresholds.input_rise if rising
                                             else 1 - thresholds.input_fall),
                        close_fraction=number(1 - thresholds.input_fall))
        longest = START_S + high + data_swing + related_swing + 2 * SETTLE_S
    settings["count"] = window_count(longest, step_s)
    criterion = criterion_values(entry, output.lower(), vdd, pct, thresholds)
    return ProbeSettings(settings, criterion, (low, high))


def constraint_deck(session: Session, context: CellContext, corner: Corner, subset: Subsets,
                    entry: Entry, probes: list[tuple[str, float]] | None = None,
                    step_s: float = STEP_S) -> Deck:
    """The bisection deck of one entry, or with probes a deck of those trials only."""
    probe = probe_settings(session, context, corner, entry, step_s)
    low, high = probe.bracket
    delay = entry.kind != "hold"

    names = ["reference"] if delay else []
    if probes is None:
        names += ["pass_high", "pass_low", "low", "high"]
        rendered_probes = None
        count = HALVINGS + 2
        name = f"{corner.name}/{context.cell}/{entry.tag}"
    else:
        names += [probe_name for probe_name, _ in probes]
        rendered_probes = [dict(name=probe_name, value=number(value))
                           for probe_name, value in probes]
        count = len(probes)
        name = f"{corner.name}/{context.cell}/{entry.tag}/check"
    if entry.kind == "pulse":
        names += ["q_before", "d_before"]

    text = render("constraint.sp", part="deck", cell=context.cell, corner=corner,
                  models=subset.of(context.cell),
                  netlist=context.netlist, **simulator_lines(session.config.simulator),
                  supplies=context.supplies, ports=" ".join(port.lower() for port in context.ports),
                  load_f=number(session.config.grid.load_min_pf * 1e-12), entry=probe.settings,
                  criterion=probe.criterion, probes=rendered_probes, low=number(low),
                  high=number(high), halvings=HALVINGS)
    return Deck(name=name, text=text, includes=[subset.of(context.cell), Path(context.netlist)],
                expected=names, init=session.config.simulator.init, probes=count)


# --------------------------------------------------------------------------
# Read-out
# --------------------------------------------------------------------------

def _number(label: str, values: dict, name: str) -> float:
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterizeError(f"{label}: {name} is {value!r}, not a finite number")
    return float(value)


def flag(label: str, values: dict, name: str) -> bool:
    value = _number(label, values, name)
    if value not in (0.0, 1.0):
        raise CharacterizeError(f"{label}: {name} is {value:g}, not a verdict of 0 or 1")
    return value == 1.0


def _verdict(passed: bool) -> str:
    return "passed" if passed else "failed"


def read_search(label: str, entry: Entry, values: dict, vdd: float,
                bracket: tuple[float, float], floor_ns: float | None = None,
                resolution: float | None = None) -> Found:
    """The found value of one entry's search from its printed values; a
    seeded search gives its own bracket and the full bracket's resolution."""
    low_end, high_end = bracket
    high_passed = flag(label, values, "pass_high")
    low_passed = flag(label, values, "pass_low")
    if not high_passed or low_passed:
        how = "agree" if high_passed == low_passed else "are reversed"
        raise CharacterizeError(f"{label}: the bracket ends {how}: {high_end / NS:+g} ns "
                                f"{_verdict(high_passed)} and {low_end / NS:+g} ns "
                                f"{_verdict(low_passed)}")

    resolution = resolution or resolution_s(bracket)
    low, high = _number(label, values, "low"), _number(label, values, "high")
    slack = 1e-3 * resolution
    if not (low_end - slack <= low < high <= high_end + slack) \
            or abs(high - low - resolution) > slack:
        raise CharacterizeError(f"{label}: final bracket {low:.6g} to {high:.6g} s is not "
                                f"{resolution:.6g} s wide inside {low_end:g} to {high_end:g} s")

    reference = None
    if entry.kind != "hold":
        reference = _number(label, values, "reference")
        if reference <= 0:
            raise CharacterizeError(f"{label}: reference delay {reference:.6g} s is not positive")

    if entry.kind == "pulse":
        old, new = (0.0, vdd) if data_edge(entry) == "rise" else (vdd, 0.0)
        q_before = _number(label, values, "q_before")
        d_before = _number(label, values, "d_before")
        if abs(q_before - old) > DISTURBANCE * vdd or abs(d_before - new) > DISTURBANCE * vdd:
            raise CharacterizeError(f"{label}: before the pulse Q is {q_before:.4g} V and D "
                                    f"{d_before:.4g} V, not {old:g} V and {new:g} V")
        if floor_ns is None:
            raise CharacterizeError(f"{label}: a pulse entry needs its floor")
        value_ns = max(floor_ns, high / NS)
    else:
        value_ns = high / NS

    return Found(value_ns=value_ns, resolution_ns=resolution / NS, electrical_ns=high / NS,
                 floor_ns=floor_ns if entry.kind == "pulse" else None,
                 reference_delay_ns=None if reference is None else reference / NS)


def check_probes(entry: Entry, found: Found, bracket: tuple[float, float]
                 ) -> list[tuple[str, float]]:
    """Trials of the check deck in seconds: reference, inside and outside."""
    value = found.value_ns * NS
    probes = [("ample", bracket[1])] if entry.kind != "hold" else []
    return probes + [("inside", value), ("outside", value - OUTSIDE * found.resolution_ns * NS)]


def read_check(label: str, entry: Entry, found: Found, values: dict) -> str | None:
    """What went wrong in one entry's check, or None."""
    try:
        if entry.kind != "hold":
            if _number(label, values, "reference") <= 0 or not flag(label, values, "ample"):
                return f"{label}: the reference probe gave no delay"
        inside = flag(label, values, "inside")
        outside = flag(label, values, "outside")
    except CharacterizeError as error:
        return str(error)

    inside_ns = found.value_ns
    outside_ns = found.value_ns - OUTSIDE * found.resolution_ns
    if entry.kind != "pulse":
        problems = []
        if not inside:
            problems.append(f"fails at its value {inside_ns:.6g} ns")
        if outside:
            problems.append(f"passes outside at {outside_ns:.6g} ns")
        return (f"{label}: " + " and ".join(problems)) if problems else None

    # a pulse passes when it moves Q in time and is at least its floor wide
    floor = found.floor_ns * (1 - 1e-9)
    parts = {"inside": (inside, inside_ns >= floor), "outside": (outside, outside_ns >= floor)}
    text = "; ".join(f"{where} {width:.6g} ns {_verdict(electrical)} electrically and is "
                     f"{'at least' if wide else 'narrower than'} the floor {found.floor_ns:.6g} ns"
                     for (where, (electrical, wide)), width
                     in zip(parts.items(), (inside_ns, outside_ns)))
    if not all(parts["inside"]) or all(parts["outside"]):
        return f"{label}: {text}"
    return None


# --------------------------------------------------------------------------
# Step convergence
# --------------------------------------------------------------------------

def step_move(label: str, coarse: Found | None, fine: Found | None) -> float:
    """Move of an entry's value from a search at one step to a search at a
    smaller step, in resolutions of the search."""
    for name, found in (("coarse", coarse), ("fine", fine)):
        if found is None:
            raise CharacterizeError(f"{label}: no value from the {name} step")
        for field in ("value_ns", "resolution_ns"):
            value = getattr(found, field)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise CharacterizeError(f"{label}: {field} of the {name} step is {value!r}, "
                                        f"not a finite number")
        if found.resolution_ns <= 0:
            raise CharacterizeError(f"{label}: resolution of the {name} step is "
                                    f"{found.resolution_ns:g} ns, not positive")
    if not math.isclose(coarse.resolution_ns, fine.resolution_ns, rel_tol=1e-9):
        raise CharacterizeError(f"{label}: the two steps searched at resolutions "
                                f"{coarse.resolution_ns:.6g} and {fine.resolution_ns:.6g} ns")
    return abs(fine.value_ns - coarse.value_ns) / coarse.resolution_ns


def check_step(label: str, coarse: Found | None, fine: Found | None) -> float:
    """The move of step_move, which may be one resolution at most."""
    move = step_move(label, coarse, fine)
    # Found values are printed by ngspice, so a move of one resolution may
    # read a little over it. The thousandth allowed is the slack of read_search.
    if move > 1 + 1e-3:
        raise CharacterizeError(f"{label}: moves {move:.4g} resolutions "
                                f"({coarse.value_ns:.6g} to {fine.value_ns:.6g} ns), "
                                f"more than one")
    return move


# --------------------------------------------------------------------------
# Stage
# --------------------------------------------------------------------------

def search(session: Session, context: CellContext, corner: Corner, subset: Subsets,
           entries: list[Entry], step_s: float = STEP_S) -> dict[Entry, Found]:
    """Each entry bisected over its full bracket. A deck that ngspice fails
    runs once more at half the step, because at a few points a probe's last
    step before the window end fell below ngspice's smallest step."""
    decks = [constraint_deck(session, context, corner, subset, entry, step_s=step_s)
             for entry in entries]
    results = session.runner.run(decks, label=f"{corner.name} constraints", keep_failures=True)
    failed = [entry for entry, values in zip(entries, results) if isinstance(values, str)]
    if failed and step_s == STEP_S:
        retried = iter(session.runner.run(
            [constraint_deck(session, context, corner, subset, entry, step_s=step_s / 2)
             for entry in failed], label=f"{corner.name} constraints at half the step",
            keep_failures=True))
        results = [next(retried) if isinstance(values, str) else values for values in results]

    found, problems = {}, []
    for entry, values in zip(entries, results):
        related_swing = session.full_swing(entry.related_ns)
        floor_ns = related_swing / NS if entry.kind == "pulse" else None
        try:
            if isinstance(values, str):
                raise CharacterizeError(f"{describe(context.cell, corner.name, entry)}: "
                                        f"{values}")
            found[entry] = read_search(describe(context.cell, corner.name, entry), entry,
                                       values, corner.vdd, bracket_s(entry, related_swing),
                                       floor_ns)
        except CharacterizeError as error:
            problems.append(f"  {error}")
    if problems:
        raise CharacterizeError(f"{len(problems)} of {len(entries)} constraint searches "
                                f"failed:\n" + "\n".join(problems))
    return found
