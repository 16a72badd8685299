# --------------------------------------------------------------------------
# test_sensitivityreport.py   sensitivity sigma and cross-check tables
# --------------------------------------------------------------------------

import json
import random
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from guardsig.checks import lvfreport, sensitivityreport
from guardsig.checks.sensitivityreport import ReportError, centre_keys, ratio_text, write

CELL   = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ARC    = "A->Y"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEWS  = (0.01, 0.1, 1.5)
LOADS  = (0.0005, 0.01, 0.4)

# cell_rise at the centre, in ns
MONTECARLO  = {"early": 0.0024, "late": 0.0036}
SENSITIVITY = {"early": 0.0020, "late": 0.0025, "nonlinearity": 0.00012}

# kind, quantity, sensitivity and Monte Carlo sigma of each cross-check point, in ns
POINTS = [("combinational", "delay", 0.010, 0.0125),
          ("combinational", "delay", 0.008, 0.0068),
          ("combinational", "delay", 0.004, 0.0046)]

# z / sqrt(50 - 1) = 0.45, so the sampling term is 0.45 times the largest
CLASSES = [{"kind": "combinational", "quantity": "delay", "band": 1, "members": 2,
            "largest": 0.010, "nonlinearity": 0.0005, "sampling": 0.0045, "figure": 0.005,
            "zero_outside": True},
           {"kind": "combinational", "quantity": "delay", "band": 2, "members": 1,
            "largest": 0.004, "nonlinearity": 0.0026, "sampling": 0.0018, "figure": 0.0044,
            "zero_outside": False}]


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

def grid(corner="typical", slews=SLEWS, loads=LOADS, shuffle=None):
    """Statistics and sensitivity files of one arc on its sigma grid."""
    statistics, sensitivity = [], []
    for position, table in enumerate(TABLES):
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                # every entry differs, so a wrong pick shows in the row
                base = 0.001 * (1 + position) + 0.0001 * (3 * row + column)
                montecarlo = {"early": base * 1.2, "late": base * 1.3}
                sigma = {"early": base, "late": base * 1.05, "nonlinearity": base / 20}
                if table == "cell_rise" and (slew, load) == (0.1, 0.01):
                    montecarlo, sigma = dict(MONTECARLO), dict(SENSITIVITY)
                key = {"cell": CELL, "arc": ARC, "table": table, "slew": slew, "load": load}
                statistics.append({**key, "mean": base * 10, "sigma": base * 1.25,
                                   **montecarlo})
                sensitivity.append({**key, "nominal": base * 10, **sigma, "changes": []})
    if shuffle is not None:
        random.Random(shuffle).shuffle(statistics)
        random.Random(shuffle + 1).shuffle(sensitivity)
    return ({"corner": corner, "samples": 50, "seed": 1000, "entries": statistics},
            {"corner": corner, "section": "tt", "cells": [], "entries": sensitivity})


def cross(corner="typical", reverse=False):
    points = [{"corner": corner, "cell": CELL, "arc": ARC, "kind": kind, "table": "cell_fall",
               "quantity": quantity, "side": "late", "slew": 0.1, "load": 0.01 * (1 + position),
               "sensitivity": sigma, "nonlinearity": 0.0001, "montecarlo": montecarlo,
               "figure": 0.0, "ratio": montecarlo / sigma, "problems": []}
              for position, (kind, quantity, sigma, montecarlo) in enumerate(POINTS)]
    if reverse:
        points.reverse()
    return {"corner": corner, "samples": 50, "seeds": [2207, 2256], "comparisons": 6,
            "quantile": 3.15, "classes": [dict(found) for found in CLASSES], "points": points}


def corner_files(corner="typical", **options):
    statistics, sensitivity = grid(corner, **options)
    return {"": statistics, ".sensitivity": sensitivity, ".crosscheck": cross(corner)}


def put(build: Path, corner: str, files: dict) -> None:
    """One corner's files; None leaves a file out and text is written as it is."""
    (build / "lvf").mkdir(parents=True, exist_ok=True)
    for suffix, data in files.items():
        if data is not None:
            (build / "lvf" / f"guardsig_{corner}{suffix}.json").write_text(
                data if isinstance(data, str) else json.dumps(data))


def config_of(*corners):
    return SimpleNamespace(path=Path("configs/baseline.toml"),
                           corners=[SimpleNamespace(name=name) for name in corners])


def table_rows(text: str) -> list[list[str]]:
    """Cells of every row of a list-table, the header first."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


@pytest.fixture
def commit(monkeypatch):
    monkeypatch.setattr(sensitivityreport, "source_state", lambda: "3f2a9c1")
    monkeypatch.setattr(lvfreport, "source_state", lambda: "3f2a9c1")


# --------------------------------------------------------------------------
# Sensitivity table
# --------------------------------------------------------------------------

def test_centre_row_and_ratios_of_one_arc(tmp_path, commit):
    put(tmp_path / "build", "typical", corner_files())
    write(config_of("typical"), tmp_path / "build", tmp_path / "doc")

    text = (tmp_path / "doc" / "sensitivity_table.rst").read_text()
    lines = text.splitlines()
    assert lines[0] == lines[2] == ".. " + "-" * 74
    assert lines[1].startswith(".. sensitivity_table.rst ")
    assert lines[3] == (".. generated by `guardsig lvf-report configs/baseline.toml` at commit"
                        " 3f2a9c1; rerun it rather than edit this file")
    assert text.index("(50 samples from seed 1000)") < text.index(".. list-table::")

    rows = table_rows(text)
    assert len(rows[0]) == 13
    assert [row[3] for row in rows[1:]] == list(TABLES)
    # 2.4 / 2.0 and 3.6 / 2.5
    assert rows[1] == ["typical", "lpflow_clkinvkapwr_2", "A to Y", "cell_rise", "0.1", "0.01",
                       "2.400", "3.600", "2.000", "2.500", "1.20", "1.44", "0.120"]


@pytest.mark.parametrize("shuffle", [1, 2, 3])
def test_centre_is_found_in_a_shuffled_grid(shuffle):
    _, sensitivity = grid(shuffle=shuffle)
    entries = {(entry["cell"], entry["arc"], entry["table"], entry["slew"], entry["load"]): entry
               for entry in sensitivity["entries"]}
    assert centre_keys(entries, "case.json") == [(CELL, ARC, table, 0.1, 0.01)
                                                 for table in TABLES]


def test_shuffled_files_give_the_same_table(tmp_path, commit):
    put(tmp_path / "sorted", "typical", corner_files())
    put(tmp_path / "shuffled", "typical", corner_files(shuffle=7))
    for name in ("sorted", "shuffled"):
        write(config_of("typical"), tmp_path / name, tmp_path / name / "doc")
    assert (tmp_path / "sorted" / "doc" / "sensitivity_table.rst").read_text() == \
        (tmp_path / "shuffled" / "doc" / "sensitivity_table.rst").read_text()


@pytest.mark.parametrize("numerator, denominator, text",
                         [(1.0, 0.0, "none"), (1.0, 1e-3, "1000.00"), (0.0, 1e-3, "0.00")])
def test_ratio_of_zero_sensitivity_is_none(numerator, denominator, text):
    assert ratio_text(numerator, denominator) == text


# --------------------------------------------------------------------------
# Cross-check table
# --------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_class_rows_and_worst_in_both_orders(tmp_path, commit, reverse):
    files = corner_files()
    files[".crosscheck"] = cross(reverse=reverse)
    put(tmp_path / "build", "typical", files)
    write(config_of("typical"), tmp_path / "build", tmp_path / "doc")

    text = (tmp_path / "doc" / "crosscheck_table.rst").read_text()
    assert text.splitlines()[1].startswith(".. crosscheck_table.rst ")
    run = "6 comparisons at the quantile 3.150 with 50 samples from seeds 2207 to 2256"
    assert text.index(run) < text.index(".. list-table::")

    rows = table_rows(text)
    assert len(rows[0]) == 14
    # worst 2.5 / 5.0 over 1.2 / 5.0, ratios 1.25 and 0.85
    assert rows[1] == ["typical", "combinational", "delay", "1", "2", "10.000", "4.500",
                       "0.500", "5.000", "0.50", "yes", "0.50", "0.85", "1.25"]
    # worst 0.6 / 4.4, one ratio 4.6 / 4.0
    assert rows[2] == ["typical", "combinational", "delay", "2", "1", "4.000", "1.800",
                       "2.600", "4.400", "1.10", "no", "0.14", "1.15", "1.15"]


# --------------------------------------------------------------------------
# Failures
# --------------------------------------------------------------------------

def drop(files, suffix, table, slew, load):
    files[suffix]["entries"] = [entry for entry in files[suffix]["entries"]
                                if (entry["table"], entry["slew"], entry["load"])
                                != (table, slew, load)]


def set_entry(files, suffix, key, value):
    files[suffix]["entries"][0][key] = value


def set_point(files, key, value):
    files[".crosscheck"]["points"][0][key] = value


def without_point_side(files):
    del files[".crosscheck"]["points"][0]["side"]


def without_seed(files):
    del files[""]["seed"]


def extra_class(files):
    files[".crosscheck"]["classes"].append({**CLASSES[1], "band": 3})


def both_incomplete(files):
    drop(files, "", "rise_transition", 1.5, 0.4)
    drop(files, ".sensitivity", "rise_transition", 1.5, 0.4)


def repeat_entry(files):
    files[".sensitivity"]["entries"].append(dict(files[".sensitivity"]["entries"][5]))


def grid_of(loads):
    def change(files):
        files[""], files[".sensitivity"] = grid(loads=loads)
    return change


FAILURES = {
    "statistics missing":      (lambda files: files.update({"": None}),
                                "guardsig_typical.json does not exist; run guardsig characterize"),
    "sensitivity missing":     (lambda files: files.update({".sensitivity": None}),
                                "guardsig_typical.sensitivity.json does not exist; run guardsig "
                                "characterize"),
    "crosscheck missing":      (lambda files: files.update({".crosscheck": None}),
                                "guardsig_typical.crosscheck.json does not exist; run guardsig "
                                "crosscheck"),
    "statistics not JSON":     (lambda files: files.update({"": "{"}),
                                "guardsig_typical.json cannot be read"),
    "crosscheck not JSON":     (lambda files: files.update({".crosscheck": "[1,"}),
                                "guardsig_typical.crosscheck.json cannot be read"),
    "sensitivity a list":      (lambda files: files.update({".sensitivity": "[]"}),
                                "guardsig_typical.sensitivity.json is garbled: not a JSON object"),
    "sigma as text":           (lambda files: set_entry(files, ".sensitivity", "late", "0.001"),
                                "guardsig_typical.sensitivity.json is garbled: entry 0 late is "
                                "'0.001'"),
    "unknown table":           (lambda files: set_entry(files, "", "table", "cell_out"),
                                "guardsig_typical.json is garbled: entry 0 names"),
    "seed missing":            (without_seed, "guardsig_typical.json is garbled: seed is None"),
    "no entries":              (lambda files: files[".sensitivity"].update({"entries": []}),
                                "guardsig_typical.sensitivity.json holds no entries"),
    "entry repeated":          (repeat_entry,
                                "guardsig_typical.sensitivity.json is garbled: entry 36 repeats"),
    "point without side":      (without_point_side,
                                "guardsig_typical.crosscheck.json is garbled: point 0 has no "
                                "'side'"),
    "negative point sigma":    (lambda files: set_point(files, "sensitivity", -0.001),
                                "guardsig_typical.crosscheck.json is garbled: "),
    "class count wrong":       (lambda files: files[".crosscheck"]["classes"][0].update(
                                    {"members": 3}),
                                "guardsig_typical.crosscheck.json: class combinational delay 1 "
                                "lists 3 members"),
    "class without points":    (extra_class,
                                "guardsig_typical.crosscheck.json: class combinational delay 3 "
                                "lists 1 members"),
    "points without class":    (lambda files: files[".crosscheck"]["classes"].pop(),
                                "guardsig_typical.crosscheck.json: points of class "
                                "combinational delay 2 but no figure"),
    "seeds garbled":           (lambda files: files[".crosscheck"].update({"seeds": [2207]}),
                                "guardsig_typical.crosscheck.json is garbled: seeds is [2207]"),
    "sensitivity of hot_slow": (lambda files: files[".sensitivity"].update(
                                    {"corner": "hot_slow"}),
                                "guardsig_typical.sensitivity.json holds corner 'hot_slow', "
                                "not typical"),
    "point of hot_slow":       (lambda files: set_point(files, "corner", "hot_slow"),
                                "guardsig_typical.crosscheck.json holds a point of corner "
                                "'hot_slow'"),
    "no Monte Carlo partner":  (lambda files: drop(files, "", "cell_fall", 0.01, 0.0005),
                                "guardsig_typical.sensitivity.json: sky130_fd_sc_hd__lpflow_"
                                "clkinvkapwr_2 A->Y cell_fall at slew 0.01 ns, load 0.0005 pF "
                                "has no Monte Carlo partner in "),
    "no sensitivity partner":  (lambda files: drop(files, ".sensitivity", "cell_fall", 0.01,
                                                   0.0005),
                                "guardsig_typical.json: sky130_fd_sc_hd__lpflow_clkinvkapwr_2 "
                                "A->Y cell_fall at slew 0.01 ns, load 0.0005 pF has no "
                                "sensitivity partner in "),
    "grid holds 8 of 9":       (both_incomplete,
                                "guardsig_typical.sensitivity.json: sky130_fd_sc_hd__lpflow_"
                                "clkinvkapwr_2 A->Y rise_transition holds 8 of the 9 points"),
    "grid 3x4":                (grid_of((0.0005, 0.01, 0.1, 0.4)),
                                "guardsig_typical.sensitivity.json: sky130_fd_sc_hd__lpflow_"
                                "clkinvkapwr_2 A->Y has a 3x4 sigma grid, not 3x3"),
    "grid 3x2":                (grid_of((0.0005, 0.01)),
                                "guardsig_typical.sensitivity.json: sky130_fd_sc_hd__lpflow_"
                                "clkinvkapwr_2 A->Y has a 3x2 sigma grid, not 3x3"),
}


@pytest.mark.parametrize("name", list(FAILURES))
def test_bad_input_fails_naming_the_file(tmp_path, name):
    change, message = FAILURES[name]
    files = corner_files()
    change(files)
    put(tmp_path / "build", "typical", files)
    with pytest.raises(ReportError, match=re.escape(message)):
        write(config_of("typical"), tmp_path / "build", tmp_path / "doc")
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("left_out, message", [
    (".crosscheck", "guardsig_hot_slow.crosscheck.json does not exist"),
    (".sensitivity", "guardsig_hot_slow.sensitivity.json does not exist")])
def test_corner_in_one_file_and_not_another_fails(tmp_path, left_out, message):
    put(tmp_path / "build", "typical", corner_files())
    files = corner_files("hot_slow")
    files[left_out] = None
    put(tmp_path / "build", "hot_slow", files)
    with pytest.raises(ReportError, match=re.escape(message)):
        write(config_of("typical", "hot_slow"), tmp_path / "build", tmp_path / "doc")


# --------------------------------------------------------------------------
# Plot and lvf-report
# --------------------------------------------------------------------------

def test_plot_is_written_with_a_zero_sigma_left_off(tmp_path, commit):
    put(tmp_path / "build", "typical", corner_files())
    files = corner_files("hot_slow")
    files[""]["entries"][3]["late"] = 0.0
    put(tmp_path / "build", "hot_slow", files)
    written = write(config_of("typical", "hot_slow"), tmp_path / "build", tmp_path / "doc")
    assert [path.name for path in written] == ["sensitivity_table.rst", "sensitivity_sigma.png",
                                               "crosscheck_table.rst"]
    assert written[1].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert [row[0] for row in table_rows(written[0].read_text())[1:]] == \
        ["typical"] * 4 + ["hot_slow"] * 4


def test_lvf_report_writes_the_reports_beside_its_table(tmp_path, commit):
    build = tmp_path / "build"
    put(build, "typical", corner_files())
    draw = random.Random(5)
    (build / "lvf" / "guardsig_typical.samples.json").write_text(json.dumps({
        "corner": "typical", "samples": 50, "seed": 1000,
        "entries": [{"cell": CELL, "arc": ARC, "table": "cell_rise", "slew": 0.1, "load": 0.01,
                     "values": [draw.gauss(0.1, 0.002) for _ in range(50)]}]}))
    config = config_of("typical")
    config.montecarlo = SimpleNamespace(check=SimpleNamespace(
        corner="typical", cell=CELL, arc=ARC, table="cell_rise"))

    written = lvfreport.write(config, build, tmp_path / "doc" / "lvf_table.rst",
                              tmp_path / "doc" / "lvf_samples.png")
    assert [path.name for path in written] == ["lvf_table.rst", "lvf_samples.png",
                                               "sensitivity_table.rst", "sensitivity_sigma.png",
                                               "crosscheck_table.rst"]
    assert all(path.parent == tmp_path / "doc" and path.stat().st_size for path in written)
