# --------------------------------------------------------------------------
# test_crosscheck.py   sensitivity file, check set and arc names
# --------------------------------------------------------------------------

import json
import math
from types import SimpleNamespace

import pytest

from guardsig.stages.crosscheck import (SENSITIVITY_KEYS, arc_kind, check_set, read_sensitivity,
                                        window_edge)
from guardsig.stages.crossfigure import CrossCheckError

CELL   = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
LABEL  = f"{CELL}/A->Y"
SLEWS  = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS  = [0.0005, 0.002, 0.008, 0.032, 0.128]
GRID   = [(slew, load) for slew in (0.01, 0.122474, 1.5) for load in (0.0005, 0.008, 0.128)]
CENTRE = GRID[4]


def entry(**changes):
    fields = {"cell": CELL, "arc": "A->Y", "table": "cell_rise", "slew": 0.01, "load": 0.0005,
              "early": 0.0041, "late": 0.0052, "nonlinearity": 0.0002}
    fields.update(changes)
    return fields


def sensitivity_file(tmp_path, data, text=None):
    path = tmp_path / "lvf" / "guardsig_typical.sensitivity.json"
    path.parent.mkdir(exist_ok=True)
    path.write_text(json.dumps(data) if text is None else text)
    return path


def refused(path, text):
    with pytest.raises(CrossCheckError) as caught:
        read_sensitivity(path)
    message = str(caught.value)
    assert str(path) in message
    assert text in message, message


def job(sense="positive_unate", sequence=None, sequential=False):
    return SimpleNamespace(label=LABEL, index_1=SLEWS, index_2=LOADS, sequence=sequence,
                           sense=sense, cell=SimpleNamespace(
                               cell=CELL, structure=SimpleNamespace(sequential=sequential)))


def entries(**sigmas):
    """Delay sigmas of both tables at every grid point, 1 ps where not given;
    sigmas maps 'rise_3' to (early, late) at GRID[3] of cell_rise."""
    found = {}
    for edge in ("rise", "fall"):
        for position, (slew, load) in enumerate(GRID):
            early, late = sigmas.get(f"{edge}_{position}", (0.001, 0.001))
            found[(LABEL, f"cell_{edge}", slew, load)] = {"early": early, "late": late}
    return found


# --------------------------------------------------------------------------
# Sensitivity file
# --------------------------------------------------------------------------

def test_sensitivity_file_keyed_by_arc_table_and_point(tmp_path):
    path = sensitivity_file(tmp_path, {"entries": [entry(), entry(table="cell_fall",
                                                                 slew=1.5, load=0.128)]})
    found = read_sensitivity(path)
    assert sorted(found) == [(LABEL, "cell_fall", 1.5, 0.128), (LABEL, "cell_rise", 0.01, 0.0005)]
    assert found[(LABEL, "cell_rise", 0.01, 0.0005)]["late"] == 0.0052


@pytest.mark.parametrize("key", ["cell", "arc", "table"])
def test_name_that_is_no_string(tmp_path, key):
    refused(sensitivity_file(tmp_path, {"entries": [entry(**{key: 7})]}), "no string")


def test_repeated_entry(tmp_path):
    refused(sensitivity_file(tmp_path, {"entries": [entry(), entry(late=0.006)]}), "repeats")


def test_missing_sensitivity_file(tmp_path):
    refused(tmp_path / "guardsig_typical.sensitivity.json", "does not exist")


def test_folder_in_place_of_the_sensitivity_file(tmp_path):
    refused(tmp_path, "cannot be read")


@pytest.mark.parametrize("text", ['{"entries": [', "", "entries = []"])
def test_garbled_json(tmp_path, text):
    refused(sensitivity_file(tmp_path, None, text), "cannot be read")


@pytest.mark.parametrize("key", SENSITIVITY_KEYS)
def test_entry_missing_a_key(tmp_path, key):
    garbled = entry()
    del garbled[key]
    path = sensitivity_file(tmp_path, {"entries": [entry(), garbled]})
    refused(path, f"entry 1 is garbled (missing ['{key}']")


@pytest.mark.parametrize("data", [{}, {"entry": [entry()]}, [entry()], None, {"entries": 7},
                                  {"entries": [None]}, {"entries": [list(SENSITIVITY_KEYS)]}])
def test_garbled_layout(tmp_path, data):
    refused(sensitivity_file(tmp_path, data), "garbled")


@pytest.mark.parametrize("key, value", [("late", math.nan), ("early", math.inf),
                                        ("nonlinearity", -math.inf), ("slew", math.nan),
                                        ("load", math.inf), ("late", True), ("early", "0.004"),
                                        ("late", None)])
def test_bad_value(tmp_path, key, value):
    path = sensitivity_file(tmp_path, {"entries": [entry(**{key: value})]})
    refused(path, "entry 0 is garbled")


def test_no_entries(tmp_path):
    refused(sensitivity_file(tmp_path, {"entries": []}), "holds no entries")


# --------------------------------------------------------------------------
# Check set
# --------------------------------------------------------------------------

@pytest.mark.parametrize("sigmas, picked", [
    ({"rise_2": (0.001, 0.005), "rise_6": (0.001, 0.004)}, 2),
    ({"rise_2": (0.001, 0.004), "rise_6": (0.001, 0.005)}, 6),
    ({"rise_7": (0.003, 0.001), "rise_0": (0.0031, 0.001)}, 0),
    ({"rise_0": (0.003, 0.001), "rise_7": (0.0031, 0.001)}, 7),
])
def test_largest_other_point_in_either_place(sigmas, picked):
    found = check_set(job(), entries(**sigmas))
    assert found["rise"] == [CENTRE, GRID[picked]]


@pytest.mark.parametrize("sigmas, picked", [
    ({"rise_1": (0.006, 0.002), "rise_8": (0.002, 0.005)}, 1),
    ({"rise_1": (0.002, 0.005), "rise_8": (0.006, 0.002)}, 8),
])
def test_larger_of_early_and_late(sigmas, picked):
    assert check_set(job(), entries(**sigmas))["rise"][1] == GRID[picked]


def test_centre_is_never_the_other_point():
    found = check_set(job(), entries(rise_4=(0.02, 0.02), rise_5=(0.001, 0.002)))
    assert found["rise"] == [CENTRE, GRID[5]]


def test_tie_takes_the_first_in_grid_order():
    found = check_set(job(), entries(rise_3=(0.001, 0.004), rise_7=(0.004, 0.001)))
    assert found["rise"][1] == GRID[3]


def test_each_edge_reads_its_own_table():
    found = check_set(job(), entries(rise_2=(0.001, 0.006), fall_6=(0.001, 0.006)))
    assert found == {"rise": [CENTRE, GRID[2]], "fall": [CENTRE, GRID[6]]}


def test_missing_sensitivity_entry_fails():
    found = entries()
    del found[(LABEL, "cell_fall", *GRID[8])]
    with pytest.raises(CrossCheckError, match=f"no sensitivity entry for {LABEL} cell_fall "
                                              f"at slew 1.5 ns, load 0.128 pF"):
        check_set(job(), found)


# --------------------------------------------------------------------------
# Arc kind and window edge
# --------------------------------------------------------------------------

@pytest.mark.parametrize("sequence, sequential, kind", [
    (None, False, "combinational"),
    (None, True, "latch data to output"),
    (SimpleNamespace(), True, "latch enable to output"),
])
def test_arc_kind(sequence, sequential, kind):
    assert arc_kind(job(sequence=sequence, sequential=sequential)) == kind


@pytest.mark.parametrize("sense, sequence, edge, window", [
    ("negative_unate", None, "rise", "fall"),
    ("negative_unate", None, "fall", "rise"),
    ("positive_unate", None, "rise", "rise"),
    ("negative_unate", SimpleNamespace(), "rise", "rise"),
    ("negative_unate", SimpleNamespace(), "fall", "fall"),
])
def test_window_edge(sense, sequence, edge, window):
    assert window_edge(job(sense=sense, sequence=sequence, sequential=sequence is not None),
                       edge) == window
