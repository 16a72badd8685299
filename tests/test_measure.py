# --------------------------------------------------------------------------
# test_measure.py   ngspice output parsing and window checks
# --------------------------------------------------------------------------

import pytest

from guardsig.spice.measure import MeasureError, check_window, collect, errors_in, parse_values

# Lines as ngspice 45 prints them for a batch run with a control section
CLEAN = """
Note: No compatibility mode selected!

Circuit: * guardsig arc probe

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 214
p0_r_d              =  9.689119e-12 targ=  4.468912e-11 trig=  3.500000e-11
p0_r_t              =  2.104000e-11 targ=  6.100000e-11 trig=  4.000000e-11
p0_r_end = 2.000000e-10
"""

FAILED = (" meas tran p0_f_d trig v(a) val=9.000000e-01 fall=1 "
          "targ v(x) val=9.000000e-01 fall=1 failed!")
OUT_OF_INTERVAL = "Error: measure  p0_f_d  trig(TARG) : out of interval"


# --------------------------------------------------------------------------
# parse_values
# --------------------------------------------------------------------------

def test_parse_values():
    values = parse_values(CLEAN)
    assert values == {"p0_r_d": 9.689119e-12, "p0_r_t": 2.104e-11, "p0_r_end": 2e-10}


def test_last_value_wins():
    assert parse_values("p0_r_d = 1e-12\nother = 3\np0_r_d = 2e-12\n")["p0_r_d"] == 2e-12
    assert parse_values("p0_r_d = 2e-12\np0_r_d = 1e-12\n")["p0_r_d"] == 1e-12


def test_names_are_lower_case():
    assert parse_values("P0_R_D = -4.5E-12\ns0_P = .5\n") == {"p0_r_d": -4.5e-12, "s0_p": 0.5}


def test_lines_that_are_not_values():
    text = ("p0_r_d = failed\n"
            "Doing analysis at TEMP = 27.000000\n"
            "vin#branch = 3\n"
            "p0_r_t = 1.2e-11ps\n")
    assert parse_values(text) == {}


# --------------------------------------------------------------------------
# errors_in
# --------------------------------------------------------------------------

def test_clean_run_has_no_errors():
    assert errors_in(CLEAN) == []


@pytest.mark.parametrize("line", [
    FAILED,
    OUT_OF_INTERVAL,
    "Error: no such vector v(xq)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1e-22",
    "Warning: singular matrix:  check node x",
    "ngspice: simulation(s) aborted",
    "error on line 12 : unknown subckt",
])
def test_error_lines(line):
    assert errors_in(CLEAN + line + "\n") == [line.strip()]


def test_measure_allowed_to_fail():
    text = CLEAN + FAILED + "\n" + OUT_OF_INTERVAL + "\n"
    assert errors_in(text, frozenset({"p0_f_d"})) == []
    assert errors_in(text, frozenset({"p0_r_d"})) == [FAILED.strip(), OUT_OF_INTERVAL]


def test_allowed_name_inside_another_name():
    # r_d is a part of the failing p0_r_d; the failed line must still count
    failed = FAILED.replace("p0_f_d", "p0_r_d")
    assert errors_in(failed + "\n", frozenset({"r_d"})) == [failed.strip()]


# --------------------------------------------------------------------------
# collect
# --------------------------------------------------------------------------

def test_collect_expected_names():
    assert collect(CLEAN, ["p0_r_t", "p0_r_d"], "typical/arc/0") == \
        {"p0_r_t": 2.104e-11, "p0_r_d": 9.689119e-12}


def test_collect_missing_measure():
    with pytest.raises(MeasureError, match="deck typical/arc/0:\n  missing measure p0_f_t"):
        collect(CLEAN, ["p0_r_d", "p0_f_t"], "typical/arc/0")


def test_collect_failed_measure():
    with pytest.raises(MeasureError, match=r"deck typical/arc/0:\n  missing measure p0_f_d\n"
                                           r"  ngspice: meas tran p0_f_d .* failed!"):
        collect(CLEAN + FAILED, ["p0_r_d", "p0_f_d"], "typical/arc/0")


def test_collect_allowed_failure_gives_none():
    values = collect(CLEAN + FAILED, ["p0_r_d", "p0_f_d"], "typical/arc/0", frozenset({"p0_f_d"}))
    assert values == {"p0_r_d": 9.689119e-12, "p0_f_d": None}


def test_collect_error_with_every_measure():
    with pytest.raises(MeasureError, match="ngspice: Error: no such vector"):
        collect(CLEAN + "Error: no such vector v(xq)\n", ["p0_r_d"], "typical/arc/0")


def test_collect_empty_output():
    with pytest.raises(MeasureError, match="missing measure p0_r_d"):
        collect("", ["p0_r_d"], "typical/arc/0")


# --------------------------------------------------------------------------
# check_window
# --------------------------------------------------------------------------

TSTOP = 2.0e-10


def test_window_just_short_fails():
    values = {"p0_r_end": TSTOP * (1 - 2e-9)}
    with pytest.raises(MeasureError, match=r"deck typical/arc/0: point s0.01 l0.0005 input rise: "
                                           r"stopped at .* \(step count limit reached\)"):
        check_window(values, "p0_r_end", TSTOP, "typical/arc/0", "s0.01 l0.0005 input rise")


def test_window_at_stop_time_passes():
    check_window({"p0_r_end": TSTOP}, "p0_r_end", TSTOP, "typical/arc/0", "p0")
    check_window({"p0_r_end": TSTOP * (1 + 1e-12)}, "p0_r_end", TSTOP, "typical/arc/0", "p0")


@pytest.mark.parametrize("values", [{}, {"p0_r_end": None}])
def test_window_without_end_time(values):
    with pytest.raises(MeasureError, match="deck typical/arc/0: point p0: no end time p0_r_end"):
        check_window(values, "p0_r_end", TSTOP, "typical/arc/0", "p0")
