# --------------------------------------------------------------------------
# test_decks.py   window spans and rendered SPICE decks
# --------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from guardsig.core.config import Corner, Simulator
from guardsig.kit.logic import FunctionError, evaluate, sensitising_states, when_levels
from guardsig.kit.structure import CellStructure
from guardsig.spice.decks import (ArcPoint, COARSE_STEPS, DeckError, Estimate, START_S,
                                  STEP_FLOOR_S, Thresholds, arc_deck, missed_windows, ramp,
                                  window_span)
from guardsig.spice.pindecks import capacitance_deck, leakage_deck
from guardsig.stages.session import CharacterizeError, supplies_of

CELL    = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
PORTS   = ("A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X")
CORNER  = Corner(name="typical", process="tt", nominal="tt", mismatch="tt_mm", vdd=1.8, temp=25.0)
# rendered only, never opened
MODELS  = Path("build/models/subset.spice")
NETLIST = Path("build/cells/cell.spice")
SIMULATOR = Simulator(options={"reltol": 1e-4, "method": "gear"}, behavior="hsa",
                      model_check=False)
SUPPLIES = [("VGND", 0.0), ("VNB", 0.0), ("VPB", 1.8), ("VPWR", 1.8)]

# Every threshold differs, so a swapped edge or level gives another number.
THRESHOLDS = Thresholds(input_rise=0.50, input_fall=0.45, output_rise=0.55, output_fall=0.40,
                        lower_rise=0.20, upper_rise=0.80, lower_fall=0.10, upper_fall=0.90,
                        derate=1.0)

SWING = 0.1e-9 / 0.6
POINTS = [ArcPoint(label="s0.1 l0.002", slew_ns=0.1, load_pf=0.002, full_swing_s=SWING,
                   rise=Estimate(delay=30e-12, transition=20e-12),
                   fall=Estimate(delay=35e-12, transition=25e-12)),
          ArcPoint(label="s0.1 l0.03", slew_ns=0.1, load_pf=0.03, full_swing_s=SWING)]


def arc(sense="positive_unate", points=POINTS, margin=0.0, retry=None):
    return arc_deck(name="typical/isobufsrc_8/A->X/0", cell=CELL, ports=PORTS, related_pin="A",
                    output="X", sense=sense, corner=CORNER, models=MODELS, netlist=NETLIST,
                    simulator=SIMULATOR, supplies=SUPPLIES, sides=[("SLEEP", 0.0)],
                    thresholds=THRESHOLDS, points=points, step_fraction=0.02, margin=margin,
                    retry=retry)


def blocks(text):
    """Each window's lines, from its point comment to the next."""
    return re.split(r"\n\* point ", text)[1:]


def no_instance_multiplier(text):
    instances = [line for line in text.splitlines() if line.lower().startswith("x")]
    assert instances
    return all(not re.search(r"\bm\s*=", line.lower()) for line in instances)


def stop_before_every_tran(text):
    lines = text.splitlines()
    trans = [position for position, line in enumerate(lines) if line.startswith("tran ")]
    assert trans
    for position in trans:
        before = lines[:position]
        last_tran = max([index for index, line in enumerate(before) if line.startswith("tran ")],
                        default=-1)
        if not any(line.startswith("stop after ") for line in before[last_tran + 1:]):
            return False
    return True


# --------------------------------------------------------------------------
# window_span and ramp
# --------------------------------------------------------------------------

def test_span_without_estimate():
    tstop, step = window_span(SWING, 0.5, 0.1, None, 0.02)
    assert tstop == pytest.approx(20e-12 + SWING + 1e-9 + 6e-9, rel=1e-12)
    assert step == pytest.approx(tstop / 400, rel=1e-12)


def test_span_step_from_transition():
    # crossing 20 + 83.33 + 30 ps, end 4 transitions later plus 20 ps
    tstop, step = window_span(SWING, 0.5, 0.002, Estimate(30e-12, 20e-12), 0.02)
    assert tstop == pytest.approx((20 + 83.3333333 + 30 + 80 + 20) * 1e-12, rel=1e-8)
    assert step == pytest.approx(0.4e-12, rel=1e-12)


def test_span_step_floor():
    tstop, step = window_span(SWING, 0.5, 0.0005, Estimate(10e-12, 1e-12), 0.02)
    assert step == STEP_FLOOR_S == 0.05e-12
    assert tstop == pytest.approx((20 + 83.3333333 + 10 + 4 + 20) * 1e-12, rel=1e-8)


def test_span_step_never_coarser_than_window_share():
    tstop, step = window_span(SWING, 0.5, 0.002, Estimate(30e-12, 50e-12), 0.02)
    assert tstop == pytest.approx((20 + 83.3333333 + 30 + 200 + 20) * 1e-12, rel=1e-8)
    assert 0.02 * 50e-12 > tstop / COARSE_STEPS
    assert step == pytest.approx(tstop / 400, rel=1e-12)


def test_span_ends_after_the_output_not_the_input_ramp():
    # the output settles 1.55 ns before a 2.5 ns input ramp ends
    swing = 1.5e-9 / 0.6
    tstop, _ = window_span(swing, 0.5, 0.002, Estimate(100e-12, 50e-12), 0.02)
    assert tstop == pytest.approx(START_S + swing / 2 + 100e-12 + 200e-12 + 20e-12, rel=1e-12)
    assert tstop < START_S + swing


@pytest.mark.parametrize("transition", [0.0, -1e-12])
def test_span_transition_not_positive(transition):
    with pytest.raises(DeckError, match="estimated transition .* is not positive"):
        window_span(SWING, 0.5, 0.002, Estimate(30e-12, transition), 0.02)


def test_span_smallest_positive_transition():
    tstop, step = window_span(SWING, 0.5, 0.002, Estimate(30e-12, 1e-18), 0.02)
    assert step == STEP_FLOOR_S
    assert tstop == pytest.approx(START_S + SWING / 2 + 30e-12 + 20e-12, rel=1e-9)


@pytest.mark.parametrize("estimate", [Estimate(30e-12, math.nan), Estimate(math.nan, 20e-12),
                                      Estimate(30e-12, math.inf), Estimate(math.inf, 20e-12)])
def test_span_garbled_estimate(estimate):
    with pytest.raises(DeckError):
        window_span(SWING, 0.5, 0.002, estimate, 0.02)


def test_ramp_text():
    assert ramp(0.0, 1.8, 100e-12) == ("0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 "
                                       "1.200000e-10 1.800000e+00")
    assert ramp(1.8, 0.0, 100e-12).split()[1::2] == ["1.800000e+00", "1.800000e+00",
                                                      "0.000000e+00"]


# --------------------------------------------------------------------------
# Arc deck
# --------------------------------------------------------------------------

def meas_lines(text, name):
    return [line for line in text.splitlines() if line.startswith(f"meas tran {name} ")]


def test_arc_deck_layout():
    deck = arc()
    text = deck.text
    assert text.splitlines()[0].startswith("* guardsig arc")
    assert text.rstrip().endswith(".end")
    assert f'.include "{MODELS}"' in text and f'.include "{NETLIST}"' in text
    assert deck.includes == [MODELS, NETLIST]
    assert ".temp 25.0" in text and ".options method=gear reltol=0.0001" in text
    assert f"xdut a sleep vgnd vnb vpb vpwr x {CELL}" in text
    assert "vsleep sleep 0 0.0" in text and "vvpwr vpwr 0 1.8" in text
    assert no_instance_multiplier(text)
    assert stop_before_every_tran(text)
    assert text.count("\ntran ") == 4


def test_arc_deck_names():
    deck = arc()
    assert deck.expected == ["p0_r_d", "p0_r_t", "p0_f_d", "p0_f_t",
                             "p1_r_d", "p1_r_t", "p1_f_d", "p1_f_t"]
    assert [window.end_measure for window in deck.windows] == \
        ["p0_r_end", "p0_f_end", "p1_r_end", "p1_f_end"]
    assert [window.point for window in deck.windows] == \
        ["s0.1 l0.002 input rise", "s0.1 l0.002 input fall",
         "s0.1 l0.03 input rise", "s0.1 l0.03 input fall"]
    for name in deck.expected:
        assert len(meas_lines(deck.text, name)) == 1


def test_load_changes_with_alter():
    loads = [re.search(r"^alter cload (\S+)$", block, re.M).group(1)
             for block in blocks(arc().text)]
    assert [float(load) for load in loads] == [2e-15, 2e-15, 3e-14, 3e-14]


def test_window_stop_time_matches_tran():
    deck = arc()
    for window, block in zip(deck.windows, blocks(deck.text)):
        step, tstop, maximum = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", block, re.M).groups()
        assert float(tstop) == window.tstop and step == maximum
        count = int(re.search(r"^stop after (\d+)$", block, re.M).group(1))
        assert count > window.tstop / float(step)
    first = deck.windows[0]
    assert first.tstop == pytest.approx((20 + 83.3333333 + 30 + 80 + 20) * 1e-12, rel=1e-6)


# --------------------------------------------------------------------------
# Windows that may miss and their retry
# --------------------------------------------------------------------------

def test_estimated_windows_may_miss_and_coarse_ones_never():
    # the first point has estimates, the second none
    assert arc(margin=0.05).may_fail == frozenset({"p0_r_d", "p0_r_t", "p0_f_d", "p0_f_t"})


def test_retry_deck_holds_only_the_named_windows():
    first = arc(margin=0.05)
    again = arc(margin=0.05, retry=frozenset({"p0_f"}))
    assert again.expected == ["p0_f_d", "p0_f_t"] and not again.may_fail
    assert [window.end_measure for window in again.windows] == ["p0_f_end"]
    assert again.windows[0].tstop > first.windows[1].tstop
    assert re.findall(r"^tran (\S+) ", again.text, re.M) == \
        [re.findall(r"^tran (\S+) ", first.text, re.M)[1]]
    assert "* point s0.1 l0.002 rise" not in again.text


def test_retry_of_an_unknown_window_fails():
    with pytest.raises(DeckError, match="retry names windows that the deck lacks"):
        arc(margin=0.05, retry=frozenset({"p0_f", "p7_r"}))


@pytest.mark.parametrize("values, missed", [
    ({"p0_r_d": 1e-11, "p0_r_t": 2e-11, "p0_f_d": 1e-11, "p0_f_t": 2e-11}, set()),
    ({"p0_r_d": None, "p0_r_t": 2e-11, "p0_f_d": 1e-11, "p0_f_t": 2e-11}, {"p0_r"}),
    ({"p0_r_d": 1e-11, "p0_r_t": 2e-11, "p0_f_d": 1e-11, "p0_f_t": None}, {"p0_f"}),
    ({"p0_r_d": 1e-11, "p0_r_t": 2e-11, "p0_f_d": 1e-11}, {"p0_f"}),
])
def test_missed_windows(values, missed):
    deck = arc(points=POINTS[:1], margin=0.05)
    assert missed_windows(deck, values) == missed


@pytest.mark.parametrize("sense, rise_out", [("positive_unate", "rise"),
                                             ("negative_unate", "fall")])
def test_output_edge_follows_sense(sense, rise_out):
    text = arc(sense).text
    fall_out = "fall" if rise_out == "rise" else "rise"
    levels = {"rise": "9.900000e-01", "fall": "7.200000e-01"}
    slews = {"rise": ("3.600000e-01", "1.440000e+00"), "fall": ("1.620000e+00", "1.800000e-01")}
    windows = (("p0_r", "rise", "9.000000e-01", rise_out),
               ("p0_f", "fall", "8.100000e-01", fall_out))
    for window, input_edge, input_level, output_edge in windows:
        delay = meas_lines(text, f"{window}_d")[0]
        assert delay == (f"meas tran {window}_d trig v(a) val={input_level} {input_edge}=1 "
                         f"targ v(x) val={levels[output_edge]} {output_edge}=1")
        low, high = slews[output_edge]
        transition = meas_lines(text, f"{window}_t")[0]
        assert transition == (f"meas tran {window}_t trig v(x) val={low} {output_edge}=1 "
                              f"targ v(x) val={high} {output_edge}=1")


def test_input_ramps_follow_edge():
    ramps = [re.search(r"^alter @vin\[pwl\] = \[ (.*) \]$", block, re.M).group(1)
             for block in blocks(arc().text)]
    assert ramps[0] == ramp(0.0, 1.8, SWING) and ramps[1] == ramp(1.8, 0.0, SWING)


@pytest.mark.parametrize("sense", ["non_unate", "positive"])
def test_unsupported_sense(sense):
    with pytest.raises(DeckError, match=f"deck typical/isobufsrc_8/A->X/0: timing_sense {sense}"):
        arc(sense)


# --------------------------------------------------------------------------
# Capacitance and leakage decks
# --------------------------------------------------------------------------

def capacitance():
    return capacitance_deck(name="typical/isobufsrc_8/capacitance", cell=CELL, ports=PORTS,
                            corner=CORNER, models=MODELS, netlist=NETLIST, simulator=SIMULATOR,
                            supplies=SUPPLIES, inputs=["A", "SLEEP"], outputs=["X"],
                            side_levels={"A": [("SLEEP", 0.0)], "SLEEP": [("A", 1.8)]},
                            full_swing_s=SWING, load_pf=0.005)


def test_capacitance_deck():
    deck = capacitance()
    text = deck.text
    assert text.splitlines()[0].startswith("* guardsig capacitance")
    assert deck.expected == ["a_r_q", "a_f_q", "sleep_r_q", "sleep_f_q"]
    assert [window.end_measure for window in deck.windows] == \
        ["a_r_end", "a_f_end", "sleep_r_end", "sleep_f_end"]
    assert "meas tran a_r_q integ i(va) from=" in text
    assert "meas tran sleep_f_q integ i(vsleep) from=" in text
    assert "cx x 0 5.000000e-15" in text
    assert "alter @vsleep[pwl] = [ 0 0.0 1 0.0 ]" in text
    assert "alter @va[pwl] = [ 0 1.8 1 1.8 ]" in text
    assert no_instance_multiplier(text)
    assert stop_before_every_tran(text)


STATES = [("!A&SLEEP", [("A", 0.0), ("SLEEP", 1.8)]), ("A&!SLEEP", [("A", 1.8), ("SLEEP", 0.0)])]


def leakage(supplies=SUPPLIES):
    return leakage_deck(name="typical/isobufsrc_8/leakage", cell=CELL, ports=PORTS, corner=CORNER,
                        models=MODELS, netlist=NETLIST, simulator=SIMULATOR, supplies=supplies,
                        inputs=["A", "SLEEP"], states=STATES)


def test_leakage_deck():
    deck = leakage()
    text = deck.text
    assert text.splitlines()[0].startswith("* guardsig leakage")
    assert [name for name in deck.expected if name.endswith("_p")] == ["s0_p", "s1_p"]
    assert "let s0_p = -(i(vvpb)*1.8 + i(vvpwr)*1.8)" in text
    assert ("* state A&!SLEEP\nalter @va[pwl] = [ 0 1.8 1 1.8 ]\n"
            "alter @vsleep[pwl] = [ 0 0.0 1 0.0 ]") in text
    assert text.count("\nop\n") >= 2
    assert no_instance_multiplier(text)


def test_leakage_without_powered_supply():
    with pytest.raises(DeckError, match="deck typical/isobufsrc_8/leakage: no powered supply pin"):
        leakage([("VGND", 0.0), ("VNB", 0.0)])


# --------------------------------------------------------------------------
# Characterisation helpers
# --------------------------------------------------------------------------

@pytest.mark.parametrize("function, levels, expected", [
    ("(A&!SLEEP)", {"A": True, "SLEEP": False}, True),
    ("(A&!SLEEP)", {"A": True, "SLEEP": True}, False),
    ("(A|SLEEP)", {"A": False, "SLEEP": False}, False),
    ("(A|SLEEP)", {"A": False, "SLEEP": True}, True),
    ("(!A)", {"A": True}, False),
    ("A*B+!A*!B", {"A": False, "B": False}, True),
    ("A*B+!A*!B", {"A": True, "B": False}, False),
])
def test_evaluate(function, levels, expected):
    assert evaluate(function, levels) is expected


def test_evaluate_unknown_pin():
    with pytest.raises(FunctionError, match=r"names unknown pin SLEEP_B"):
        evaluate("(A&!SLEEP_B)", {"A": True})


@pytest.mark.parametrize("function", ["(A&)", "(A&!SLEEP", "A||SLEEP", "A)", "A%SLEEP"])
def test_evaluate_unparsed_function(function):
    with pytest.raises(FunctionError):
        evaluate(function, {"A": True, "SLEEP": False})


@pytest.mark.parametrize("function, a, sleep, value", [
    ("A SLEEP", True, True, True), ("A SLEEP", True, False, False),
    ("A'", True, False, False), ("A'", False, False, True),
    ("A+SLEEP*0", False, True, False), ("A^SLEEP&A", True, True, False),
    ("(A^SLEEP)&A", True, False, True), ("!(A|SLEEP)'", False, True, True),
])
def test_evaluate_liberty_forms(function, a, sleep, value):
    # juxtaposition is AND, a trailing quote negates, ^ binds tighter than &
    assert evaluate(function, {"A": a, "SLEEP": sleep}) is value


def test_sensitising_states():
    assert sensitising_states("(A|SLEEP)", "A", ["SLEEP"]) == [{"SLEEP": False}]
    assert sensitising_states("(A|SLEEP)", "SLEEP", ["A"]) == [{"A": False}]
    assert sensitising_states("(A&!SLEEP)", "A", ["SLEEP"]) == [{"SLEEP": False}]
    assert sensitising_states("(A&!SLEEP)", "SLEEP", ["A"]) == [{"A": True}]
    assert sensitising_states("(!A)", "A", []) == [{}]
    assert sensitising_states("A*!B+!A*B", "A", ["B"]) == [{"B": False}, {"B": True}]
    assert sensitising_states("(A&B)", "A", ["B", "C"]) == [{"B": True, "C": False},
                                                            {"B": True, "C": True}]


def test_when_levels():
    assert when_levels("!A&SLEEP", ["A", "SLEEP"]) == {"A": False, "SLEEP": True}
    assert when_levels("(A&!SLEEP)", ["A", "SLEEP"]) == {"A": True, "SLEEP": False}


def test_when_names_a_non_input():
    with pytest.raises(FunctionError, match="when '!A&X' names X, which is not an input"):
        when_levels("!A&X", ["A", "SLEEP"])


def test_when_leaves_an_input_unfixed():
    with pytest.raises(FunctionError, match=r"does not fix every input of \['A', 'SLEEP'\]"):
        when_levels("!A", ["A", "SLEEP"])


@pytest.mark.parametrize("when", ["A&!A", "!SLEEP&SLEEP&A"])
def test_when_contradiction(when):
    with pytest.raises(FunctionError):
        when_levels(when, ["A", "SLEEP"] if "SLEEP" in when else ["A"])


def structure(kinds):
    pg_pins = {name: {"pg_type": kind} for name, kind in kinds.items()}
    return CellStructure(name="sky130_fd_sc_hd__lpflow_clkbufkapwr_4", attributes={},
                         pg_pins=pg_pins, pins={})


def test_supplies_of():
    cell = structure({"KAPWR": "backup_power", "VGND": "primary_ground", "VNB": "pwell",
                      "VPB": "nwell", "VPWR": "primary_power"})
    hot = Corner(name="hot_slow", process="ss", nominal="ss", mismatch="ss_mm", vdd=1.62,
                 temp=150.0)
    assert supplies_of(cell, hot) == [("KAPWR", 1.62), ("VGND", 0.0), ("VNB", 0.0),
                                      ("VPB", 1.62), ("VPWR", 1.62)]


@pytest.mark.parametrize("kind", ["internal_power", None])
def test_supplies_unknown_pg_type(kind):
    cell = structure({"VGND": "primary_ground", "VPWRIN": kind})
    message = f"sky130_fd_sc_hd__lpflow_clkbufkapwr_4: pg_pin VPWRIN has pg_type {kind}"
    with pytest.raises(CharacterizeError, match=message):
        supplies_of(cell, CORNER)


def test_span_margin_lengthens_the_window_only():
    estimate = Estimate(30e-12, 50e-12)
    tight, tight_step = window_span(SWING, 0.5, 0.002, estimate, 0.02)
    tstop, step = window_span(SWING, 0.5, 0.002, estimate, 0.02, margin=0.05)
    assert tstop == pytest.approx(tight + 0.05 * (SWING + 30e-12 + 50e-12), rel=1e-12)
    assert step == tight_step


def test_span_margin_takes_the_size_of_a_negative_delay():
    tight, _ = window_span(SWING, 0.5, 0.002, Estimate(-30e-12, 50e-12), 0.02)
    tstop, _ = window_span(SWING, 0.5, 0.002, Estimate(-30e-12, 50e-12), 0.02, margin=0.1)
    assert tstop == pytest.approx(tight + 0.1 * (SWING + 30e-12 + 50e-12), rel=1e-12)


def test_span_retry_runs_through_the_ramp_with_the_same_step():
    swing = 1.5e-9 / 0.6
    estimate = Estimate(100e-12, 50e-12)
    first, first_step = window_span(swing, 0.5, 0.002, estimate, 0.02, margin=0.05)
    again, step = window_span(swing, 0.5, 0.002, estimate, 0.02, margin=0.05, retry=True)
    assert first < START_S + swing
    assert again == pytest.approx(first + swing + 4 * 50e-12 + 20e-12, rel=1e-12)
    assert again > START_S + swing
    assert step == first_step


@pytest.mark.parametrize("margin, good", [(0.0, True), (-1e-9, False), (1.0, True),
                                          (1.000001, False)])
def test_span_margin_limits(margin, good):
    estimate = Estimate(30e-12, 50e-12)
    if good:
        window_span(SWING, 0.5, 0.002, estimate, 0.02, margin=margin)
    else:
        with pytest.raises(DeckError, match="window margin"):
            window_span(SWING, 0.5, 0.002, estimate, 0.02, margin=margin)
