# --------------------------------------------------------------------------
# montecarlo.py   Monte Carlo sample decks
# --------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import decks
from .config import Corner
from .decks import ArcPoint, DeckError, Thresholds, number, options_line, render
from .runner import Deck

# ngspice 45 skips a seed of 0, a negative one or one of 2**31 and above with
# a warning and draws unseeded, and it wraps 2**32 + 1 silently to 1.
SEED_MIN = 1
SEED_MAX = 2**31 - 1

SENSES = ("positive_unate", "negative_unate")


@dataclass(frozen=True)
class SampleArc:
    """One arc of a sample deck, with its side input levels in volts."""

    related_pin: str
    output: str
    sense: str
    sides: tuple[tuple[str, float], ...]
    points: tuple[ArcPoint, ...]

    @property
    def label(self) -> str:
        return f"{self.related_pin}->{self.output}"


def sigma_axis(index) -> tuple[float, float, float]:
    """Smallest, middle and largest value of a nominal index axis.

    An axis of even length has no middle entry, and the lower of the two
    central entries is taken.
    """
    try:
        values = [float(value) for value in index]
    except (TypeError, ValueError):
        raise DeckError(f"index {index!r} is not a list of numbers") from None
    if len(values) < 3 or not all(math.isfinite(value) for value in values) \
            or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise DeckError(f"index {values} is not three or more increasing values")
    return values[0], values[(len(values) - 1) // 2], values[-1]


# --------------------------------------------------------------------------
# Sample deck
# --------------------------------------------------------------------------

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
        if sorted(driven) != sorted(inputs):
            raise DeckError(f"deck {name}: arc {arc.label} drives {', '.join(driven)} but the "
                            f"cell's inputs are {', '.join(inputs)}")


def sample_deck(*, name: str, cell: str, ports: tuple[str, ...], corner: Corner, models: Path,
                netlist: Path, options: dict, supplies: list[tuple[str, float]],
                thresholds: Thresholds, arcs: list[SampleArc], seed: int,
                step_fraction: float) -> Deck:
    """One deck of one sample: every arc, both input edges, one edge per window."""
    if isinstance(seed, bool) or not isinstance(seed, int) or not SEED_MIN <= seed <= SEED_MAX:
        raise DeckError(f"deck {name}: seed {seed!r} lies outside {SEED_MIN} to {SEED_MAX}")
    if any(key.lower() == "seed" for key in options):
        raise DeckError(f"deck {name}: simulator option seed would replace the sample seed")

    outputs = list(dict.fromkeys(arc.output.lower() for arc in arcs))
    powered = {pin.lower() for pin, _ in supplies}
    inputs = [port.lower() for port in ports
              if port.lower() not in powered and port.lower() not in outputs]
    check_arcs(name, inputs, arcs)

    rendered_arcs = []
    expected = []
    windows = []
    for arc_position, arc in enumerate(arcs):
        rendered_points = []
        for point_position, point in enumerate(arc.points):
            # a sample's crossing can move far past the nominal estimate
            point_rendered, point_expected, point_windows = decks.point_windows(
                f"a{arc_position}_p{point_position}", f"{arc.label} {point.label}", point,
                arc.sense, corner.vdd, thresholds, step_fraction, through_ramp=True)
            expected += point_expected
            windows += point_windows
            rendered_points.append(dict(label=point.label, load_f=number(point.load_pf * 1e-12),
                                        windows=point_rendered))
        rendered_arcs.append(dict(name=f"a{arc_position}", related_pin=arc.related_pin,
                                  output=arc.output,
                                  sides=[(pin, number(level)) for pin, level in arc.sides],
                                  points=rendered_points))

    text = render("sample.sp", cell=cell, corner=corner, seed=seed, models=models,
                  netlist=netlist, options=options_line(options), supplies=supplies,
                  inputs=inputs, outputs=outputs, ports=" ".join(port.lower() for port in ports),
                  arcs=rendered_arcs)
    return Deck(name=name, text=text, includes=[Path(models), Path(netlist)], expected=expected,
                windows=windows)
