# --------------------------------------------------------------------------
# sequences.py   the enable sequence that sets the latch before its edge
# --------------------------------------------------------------------------

from __future__ import annotations

from ...spice.decks import EnableSequence

# At hot_slow the SLEEP_B to Q delay of inputisolatch_1 at 0.01 ns moved by
# 0.3 ps between 0.2 and 0.5 ns of settling after the closing edge and after
# the data move, and by 1.9 ps at 0.05 ns.
SETTLE_S = 0.2e-9


def enable_sequence(data_pin: str, fast_swing_s: float) -> EnableSequence:
    """Open with the data pin opposite to its final level, close, move the data pin."""
    return EnableSequence(data_pin=data_pin, settle_s=SETTLE_S, fast_swing_s=fast_swing_s)
