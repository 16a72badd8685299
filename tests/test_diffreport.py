# --------------------------------------------------------------------------
# test_diffreport.py   histograms, settings and libraries of a diff report
# --------------------------------------------------------------------------

import csv
import math
from pathlib import Path

import pytest

from guardsig.diff import report as diffreport
from guardsig.diff.compare import DiffError, DiffResult, Row, compare
from guardsig.diff.libraries_b import CornerLibrary
from guardsig.diff.report import (BINS, SPAN, bin_labels, bin_of, histogram, histogram_text,
                                  summary_text, write_report)

CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CORNER = "typical"
UNDER, OVER = 0, BINS + 1
ZERO_BIN = BINS // 2 + 1                    # the bin 0 .. +1


def row(a, b, quantity="cell_rise", threshold=0.25, load=0.01):
    return Row(corner=CORNER, cell=CELL, arc="A->X", quantity=quantity, slew=0.05, load=load,
               a=a, b=b, threshold=threshold, max_capacitance=0.2, range_flag="")


def result_of(*rows):
    return DiffResult(corners=(CORNER,), rows=tuple(rows))


def label(ratio):
    return bin_labels()[bin_of(ratio)]


# --------------------------------------------------------------------------
# Bins
# --------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, expected", [
    (10.0, "+9 .. +10"),
    (math.nextafter(10.0, math.inf), "> +10"),
    (-10.0, "-10 .. -9"),
    (math.nextafter(-10.0, -math.inf), "< -10"),
    (0.0, "0 .. +1"),
    (-0.0, "0 .. +1"),
    (1.0, "0 .. +1"),                      # at the limit, held
    (math.nextafter(1.0, math.inf), "+1 .. +2"),
    (-1.0, "-1 .. 0"),
    (math.nextafter(-1.0, -math.inf), "-2 .. -1"),
    (math.inf, "> +10"),
    (-math.inf, "< -10"),
])
def test_bin_edges(ratio, expected):
    assert label(ratio) == expected


def test_bins_are_fixed():
    labels = bin_labels()
    assert len(labels) == BINS + 2 == 22
    assert labels[0] == f"< -{SPAN}" and labels[-1] == f"> +{SPAN}"


def test_nan_has_no_bin():
    with pytest.raises(ValueError, match="NaN"):
        bin_of(math.nan)


def test_shift_at_ten_limits_and_just_past():
    # 2.5 over 0.25 is exactly 10
    rows = [row(0.0, 2.5), row(0.0, math.nextafter(2.5, 3.0)), row(0.0, -2.5),
            row(0.0, math.nextafter(-2.5, -3.0)), row(0.1, 0.1)]
    counts = histogram(result_of(*rows), sigma=False)
    assert counts[BINS] == 1                # +9 .. +10
    assert counts[OVER] == 1
    assert counts[1] == 1                   # -10 .. -9
    assert counts[UNDER] == 1
    assert counts[ZERO_BIN] == 1
    assert sum(counts) == len(rows)


def test_infinite_shift_is_counted_past_the_end():
    counts = histogram(result_of(row(0.0, math.inf), row(0.0, -math.inf)), sigma=False)
    assert counts[OVER] == 1 and counts[UNDER] == 1


def test_nan_shift_fails_naming_the_entry(tmp_path):
    result = result_of(row(0.1, 0.1), row(0.1, math.nan, load=0.02))
    with pytest.raises(DiffError) as error:
        write_report(result, tmp_path, "nan")
    message = str(error.value)
    assert f"typical {CELL} A->X cell_rise slew 0.05 ns load 0.02 pF" in message
    assert "no histogram bin" in message
    assert not (tmp_path / diffreport.SUMMARY).exists()


def test_shift_near_a_zero_crossing_stays_in_scale():
    # 19.9 ps on a 0.1 ps delay is +19,900 %, and 39.8 allowed shifts
    entries = {(CORNER, CELL, "A->X", "cell_rise", 0.05, 0.001 * step): 0.1 for step in
               range(1, 11)}
    crossing = (CORNER, CELL, "A->X", "cell_rise", 0.05, 0.02)
    a = {**entries, crossing: 0.0001}
    b = {**entries, crossing: 0.02}
    result = compare(a, b, {(CORNER, CELL, "X"): 0.2}, {CORNER: ""})
    counts = histogram(result, sigma=False)
    assert counts[ZERO_BIN] == 10
    assert counts[OVER] == 1
    top = result.ranking[0].mean
    assert top.percent == pytest.approx(19900)
    assert top.shift * 1e3 == pytest.approx(19.9)


def test_signed_margin_keeps_the_sign():
    assert row(0.1, 0.1 - 0.5).signed_margin == pytest.approx(-2.0)
    assert row(0.1, 0.1 - 0.5).margin == pytest.approx(2.0)


# --------------------------------------------------------------------------
# Histogram text and figures
# --------------------------------------------------------------------------

def test_empty_sigma_side_says_no_entries(tmp_path):
    result = result_of(row(0.1, 0.2), row(0.1, 0.1, load=0.02))
    assert histogram_text(result, sigma=True) == [
        "sigma shift histogram (shift / allowed shift)", "  no entries"]
    lines = histogram_text(result, sigma=False)
    assert len(lines) == 1 + BINS + 2
    write_report(result, tmp_path, "mean only")
    assert (tmp_path / diffreport.SIGMA_PNG).read_bytes().startswith(b"\x89PNG")


def test_text_bars_hold_every_entry():
    rows = [row(0.0, 0.25 * step) for step in range(-12, 13)]
    lines = histogram_text(result_of(*rows), sigma=False)[1:]
    assert sum(int(line.split()[-2] if line.endswith("#") else line.split()[-1])
               for line in lines) == len(rows)
    assert lines[0].split()[:2] == ["<", "-10"]
    assert lines[-1].split()[:2] == [">", "+10"]


def test_figure_axis_is_in_units_of_the_limit(tmp_path, monkeypatch):
    import matplotlib.axes
    labels = []
    original = matplotlib.axes.Axes.set_xlabel

    def spy(self, text, *arguments, **keywords):
        labels.append(text)
        return original(self, text, *arguments, **keywords)

    monkeypatch.setattr(matplotlib.axes.Axes, "set_xlabel", spy)
    write_report(result_of(row(0.1, 0.2), row(0.002, 0.003, quantity="ocv_sigma_cell_rise/late")),
                 tmp_path, "axis")
    assert labels == ["shift / allowed shift", "shift / allowed shift"]


def test_csv_keeps_picoseconds_and_percent(tmp_path):
    write_report(result_of(row(0.1, 0.2)), tmp_path, "csv")
    with open(tmp_path / diffreport.CSV_NAME, newline="") as stream:
        (line,) = list(csv.DictReader(stream))
    assert float(line["shift_ps"]) == pytest.approx(100)
    assert float(line["shift_percent"]) == pytest.approx(100)


# --------------------------------------------------------------------------
# Settings and libraries
# --------------------------------------------------------------------------

def test_settings_come_first():
    settings = [("corner.hot_slow.temp", 150, 125), ("simulator.options.reltol", None, 0.001)]
    lines = summary_text(result_of(row(0.1, 0.1)), "title", settings).splitlines()
    assert lines[:2] == ["title", ""]
    assert lines[2] == "The resolved settings below differ between A and B."
    assert lines[3].split() == ["setting", "A", "B"]
    assert lines[5].split() == ["corner.hot_slow.temp", "150", "125"]
    assert lines[6].split() == ["simulator.options.reltol", "(not", "set)", "0.001"]


def test_no_setting_differs():
    lines = summary_text(result_of(row(0.1, 0.1)), "title", []).splitlines()
    assert lines[2] == "No resolved setting differs between A and B."


def test_settings_of_a_not_known():
    lines = summary_text(result_of(row(0.1, 0.1)), "title").splitlines()
    assert lines[2] == "The settings of A are not known, so none are compared."


@pytest.mark.parametrize("garbled", [("grid.split_pct", 2.5), (3, 1, 2), "grid.split_pct"])
def test_garbled_setting_row_fails(garbled, tmp_path):
    with pytest.raises(DiffError, match="is not \\(dotted key, A value, B value\\)"):
        write_report(result_of(row(0.1, 0.1)), tmp_path, "garbled", [garbled])


def test_libraries_are_listed_with_their_readback():
    libraries = (CornerLibrary("typical", Path("out/lib/guardsig_typical.lib"),
                               Path("out/lvf/guardsig_typical.json"), 72),
                 CornerLibrary("hot_slow", Path("out/lib/guardsig_hot_slow.lib"),
                               Path("out/lvf/guardsig_hot_slow.json"), None))
    result = DiffResult(corners=(CORNER,), rows=(row(0.1, 0.1),), libraries=libraries)
    text = summary_text(result, "title", [])
    lines = text.splitlines()
    typical = next(line for line in lines if "guardsig_typical.lib" in line)
    hot = next(line for line in lines if line.startswith("hot_slow"))
    assert typical.endswith("72 sigma entries read back")
    assert hot.endswith("no sigma readback, since no Monte Carlo ran")
    assert lines[-1] == "all 1 entries held"
