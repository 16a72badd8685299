# --------------------------------------------------------------------------
# names.py   table names, sigma types and printed digits
# --------------------------------------------------------------------------

from __future__ import annotations

from liberty.types import EscapedString

from .errors import GuardsigError

TABLES       = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMA_TYPES  = ("early", "late")
SIGMA_TABLES = {name: f"ocv_sigma_{name}" for name in TABLES}
EDGES        = ("rise", "fall")
SENSES       = ("positive_unate", "negative_unate")

# significant digits of every value the Liberty writer prints
DIGITS = 7


def printed(value: float) -> str:
    return f"{value:.{DIGITS}g}"


def plain(value) -> str:
    """A Liberty attribute value as text, quoted or not."""
    return value.value if isinstance(value, EscapedString) else str(value)


def window_measures(window: str) -> tuple[str, str]:
    """Delay and transition measure of one window of window.sp, in that order."""
    return f"{window}_d", f"{window}_t"


def output_edge(input_edge: str, sense: str) -> str:
    if sense not in SENSES:
        raise GuardsigError(f"timing_sense {sense} is not supported")
    if sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def output_tables(input_edge: str, sense: str) -> tuple[str, str]:
    """Delay and transition table that an input edge's window measures."""
    edge = output_edge(input_edge, sense)
    return f"cell_{edge}", f"{edge}_transition"
