# --------------------------------------------------------------------------
# test_liberty.py   written library, readback and refused inputs
# --------------------------------------------------------------------------

import copy
import itertools
import json
import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from guardsig.core import config
from guardsig.core.names import SIGMA_TABLES, TABLES
from guardsig.kit import conventions as kit
from guardsig.kit.structure import read_cells
from guardsig.library import liberty
from guardsig.library.arcs import read_tables
from guardsig.library.results import (CellResult, ConstraintArc, ConstraintTable, LeakageState,
                                      PinResult, Table, TimingArc)

ROOT = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
PREFIX = "sky130_fd_sc_hd__lpflow_"
CELLS = [PREFIX + name for name in ("inputiso1p_1", "isobufsrc_8", "clkbufkapwr_4",
                                    "clkinvkapwr_2", "inputisolatch_1")]
HASH = "5e3c0a9d71f2"
COMMAND = "guardsig lib configs/baseline.toml"

# One cell gets a second table shape so that two templates are written.
SHAPES = {PREFIX + "clkinvkapwr_2": (7, 13)}


@pytest.fixture(scope="module")
def header():
    return kit.read_header(BASELINE.kit.liberty)


@pytest.fixture(scope="module")
def structures():
    return read_cells(BASELINE.kit.liberty, CELLS)


@pytest.fixture(scope="module")
def span():
    return kit.shipped_span(BASELINE.kit.shipped)


@pytest.fixture(scope="module")
def cells(structures):
    return synthetic(structures)


def made_up_constraints(pin, value) -> list[ConstraintArc]:
    """A constraint group for each one the kit declares on an input pin."""
    slews = [0.01, 0.5, 1.5]
    arcs = []
    for arc in pin.timing:
        if arc.timing_type == "min_pulse_width":
            table = ConstraintTable(slews, [], [[value() for _ in slews]])
            arcs.append(ConstraintArc(arc.related_pin, arc.timing_type, table,
                                      related_output_pin=arc.related_output_pin))
            continue
        rise, fall = (ConstraintTable(slews, slews, [[value() for _ in slews] for _ in slews])
                      for _ in range(2))
        arcs.append(ConstraintArc(arc.related_pin, arc.timing_type, rise, fall,
                                  related_output_pin=arc.related_output_pin))
    return arcs


def synthetic(structures) -> list[CellResult]:
    """Cell results whose every table entry, capacitance and leakage differs."""
    counter = itertools.count(1)

    def table(rows, columns):
        values = [[0.01 + next(counter) * 1.234567e-4 for _ in range(columns)] for _ in range(rows)]
        return Table([0.01 * 1.6 ** row for row in range(rows)],
                     [0.0005 * 1.8 ** column for column in range(columns)], values)

    results = []
    for name, structure in structures.items():
        rows, columns = SHAPES.get(name, (9, 11))
        pins = []
        for pin in structure.pins.values():
            if pin.direction == "input":
                step = next(counter)
                pins.append(PinResult(pin.name, "input", rise_capacitance=0.0015 + step * 1e-6,
                                      fall_capacitance=0.0012 + step * 1e-6,
                                      constraints=made_up_constraints(
                                          pin, lambda: 0.01 * next(counter))))
                continue
            arcs = [TimingArc(arc.related_pin, arc.timing_sense, arc.timing_type,
                              *(table(rows, columns) for _ in range(4)), when=arc.when)
                    for arc in pin.timing]
            pins.append(PinResult(pin.name, "output", max_capacitance=0.1 + next(counter) * 1e-4,
                                  timing=arcs))
        leakage = [LeakageState(when, 0.001 * next(counter)) for when in structure.leakage_when]
        results.append(CellResult(name, 4.0 + next(counter) * 0.01, pins, leakage))
    return results


def write(path, header, structures, cells, corner, flags):
    return liberty.write_library(path, library_name=f"guardsig_{corner.name}", header=header,
                                 corner=corner, cells=cells, structures=structures,
                                 range_flags=flags, config_hash=HASH, command=COMMAND)


@pytest.fixture(scope="module")
def hot_library(tmp_path_factory, header, structures, cells, span):
    corner = BASELINE.corner("hot_slow")
    path = tmp_path_factory.mktemp("lib") / "guardsig_hot_slow.lib"
    return write(path, header, structures, cells, corner, kit.range_flags(corner, span))


@pytest.fixture(scope="module")
def typical_library(tmp_path_factory, header, structures, cells, span):
    corner = BASELINE.corner("typical")
    path = tmp_path_factory.mktemp("lib") / "guardsig_typical.lib"
    return write(path, header, structures, cells, corner, kit.range_flags(corner, span))


def parsed(path):
    return parse_liberty(path.read_text())


def plain(value):
    return getattr(value, "value", value)


# --------------------------------------------------------------------------
# Round trip
# --------------------------------------------------------------------------

def test_round_trip(hot_library, cells):
    tables = read_tables(hot_library)
    entries = []
    for cell in cells:
        for pin in cell.pins:
            for arc in pin.timing:
                for kind in TABLES:
                    written = getattr(arc, kind)
                    read = tables[cell.name][pin.name][arc.related_pin][kind]
                    assert read.index_1 == pytest.approx(written.index_1, rel=1e-6)
                    assert read.index_2 == pytest.approx(written.index_2, rel=1e-6)
                    for row_read, row_written in zip(read.values, written.values, strict=True):
                        assert row_read == pytest.approx(row_written, rel=1e-6)
                    entries += [value for row in written.values for value in row]
    assert len(set(entries)) == len(entries) > 1000


def test_read_tables_keys(hot_library):
    tables = read_tables(hot_library)
    assert set(tables[PREFIX + "isobufsrc_8"]["X"]) == {"A", "SLEEP"}
    assert set(tables[PREFIX + "inputisolatch_1"]["Q"]) == {"D", "SLEEP_B"}
    assert set(tables[PREFIX + "clkinvkapwr_2"]["Y"]["A"]) == set(TABLES)


def test_read_tables_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="nokit.*cannot read"):
        read_tables(tmp_path / "nokit.lib")


def test_read_tables_garbled(tmp_path, hot_library):
    text = hot_library.read_text()
    path = tmp_path / "garbled.lib"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(liberty.LibertyError, match=r"garbled\.lib: cannot parse"):
        read_tables(path)


def test_read_tables_short_row(tmp_path, hot_library):
    text = hot_library.read_text()
    path = tmp_path / "short.lib"
    # The first values group of the file is the driver waveform; cut a row of
    # the first cell_rise table instead.
    start = text.index("cell_rise")
    text = text[:start] + re.sub(r'values \( \\\n(\s*)"[^,]*, ', r'values ( \\\n\1"',
                                 text[start:], count=1)
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=r"short\.lib: cell .* pin X arc from A cell_rise"):
        read_tables(path)


# --------------------------------------------------------------------------
# Header
# --------------------------------------------------------------------------

def test_header_written_back(hot_library, header):
    library = parsed(hot_library)
    for name, value in header.thresholds.items():
        assert library[name] == value
    assert library["slew_derate_from_library"] == header.slew_derate_from_library
    assert library["default_max_transition"] == header.default_max_transition
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                 "pulling_resistance_unit", "delay_model", "default_arc_mode", "driver_model"):
        assert plain(library[name]) == getattr(header, name)
    assert plain(library["in_place_swap_mode"]) == "match_footprint"
    assert [plain(item) for item in library["capacitive_load_unit"]] == [1.0, "pf"]
    defines = {(item.attribute_name, item.group_name, item.attribute_type) for item in library.defines}
    assert defines == set(header.defines)

    waveform = library.get_group("normalized_driver_waveform")
    assert waveform.get_array("values").tolist() == [list(row) for row in
                                                     header.normalized_driver_waveform.values]


def test_corner_conditions(hot_library, header):
    library = parsed(hot_library)
    conditions = library.get_group("operating_conditions", "hot_slow")
    assert (conditions["voltage"], conditions["temperature"], conditions["process"]) == (1.62, 150.0, 1.0)
    assert plain(library["default_operating_conditions"]) == "hot_slow"
    assert (library["nom_voltage"], library["nom_temperature"], library["nom_process"]) == (1.62, 150.0, 1.0)

    voltages = {str(plain(name)): value for name, value in library.get_attributes("voltage_map")}
    assert voltages.keys() == header.voltage_map.keys()
    for name, value in voltages.items():
        assert value == (0.0 if header.voltage_map[name] == 0.0 else 1.62), name


def test_templates_per_shape(hot_library):
    library = parsed(hot_library)
    names = {plain(group.args[0]) for group in library.get_groups("lu_table_template")}
    assert {"del_1_9_11", "del_1_7_13", "driver_waveform_template"} <= names
    template = library.get_group("lu_table_template", "del_1_7_13")
    assert plain(template["variable_1"]) == "input_net_transition"
    assert plain(template["variable_2"]) == "total_output_net_capacitance"


def test_banner_and_comments(hot_library):
    text = hot_library.read_text()
    lines = text.splitlines()
    assert lines[0] == f"/* Generated by guardsig ({COMMAND}). Do not edit this file. */"
    assert lines[1] == f"/* configuration {HASH} */"

    # hash once in the banner and once per cell
    cells = len(re.findall(r"^\s*cell \(", text, re.M))
    noted = re.findall(r"^\s*cell \(\"\w+\"\) \{\n\s*/\* configuration " + HASH + r" \*/$", text, re.M)
    assert len(noted) == cells > 0
    assert text.count(f"configuration {HASH}") == 1 + cells

    # range flag alone on every table
    tables = len(re.findall(r"^\s*(cell_rise|cell_fall|rise_transition|fall_transition) \(", text, re.M))
    flagged = re.findall(r"\(\"del_1_\d+_\d+\"\) \{\n"
                         r"\s*/\* outside the span of the kit's shipped corners: temperature 150 C lies "
                         r"above the hottest shipped corner, 100 C \*/\n\s*index_1 \(", text)
    assert len(flagged) == tables > 0


def test_no_flag_inside_span(typical_library):
    text = typical_library.read_text()
    assert "outside the span of the kit's shipped corners" not in text
    assert f"configuration {HASH}" in text
    cells = len(re.findall(r"^\s*cell \(", text, re.M))
    assert text.count(f"configuration {HASH}") == 1 + cells
    assert not re.search(r"\(\"del_1_\d+_\d+\"\) \{\n\s*/\*", text)


# --------------------------------------------------------------------------
# Cells
# --------------------------------------------------------------------------

def test_cell_contents(hot_library, cells):
    library = parsed(hot_library)
    result = {cell.name: cell for cell in cells}[PREFIX + "isobufsrc_8"]
    cell = library.get_group("cell", PREFIX + "isobufsrc_8")
    assert cell["area"] == pytest.approx(result.area, rel=1e-6)
    assert cell["cell_leakage_power"] == pytest.approx(result.cell_leakage_power, rel=1e-6)
    assert plain(cell["is_isolation_cell"]) == "true"
    leakage = {plain(group["when"]): group["value"] for group in cell.get_groups("leakage_power")}
    assert leakage == pytest.approx({state.when: state.value for state in result.leakage}, rel=1e-6)

    sleep = cell.get_group("pin", "SLEEP")
    measured = result.pin("SLEEP")
    assert sleep["rise_capacitance"] == pytest.approx(measured.rise_capacitance, rel=1e-6)
    assert sleep["fall_capacitance"] == pytest.approx(measured.fall_capacitance, rel=1e-6)
    assert sleep["capacitance"] == pytest.approx(
        (measured.rise_capacitance + measured.fall_capacitance) / 2, rel=1e-6)
    assert plain(sleep["isolation_cell_enable_pin"]) == "true"

    output = cell.get_group("pin", "X")
    assert plain(output["function"]) == "(A&!SLEEP)"
    assert plain(output["power_down_function"]) == "(!VPWR+VGND)"
    assert output["max_capacitance"] == pytest.approx(result.pin("X").max_capacitance, rel=1e-6)
    senses = {plain(group["related_pin"]): plain(group["timing_sense"])
              for group in output.get_groups("timing")}
    assert senses == {"A": "positive_unate", "SLEEP": "negative_unate"}
    assert all("when" not in group for group in output.get_groups("timing"))


def test_kapwr_and_latch_structure(hot_library):
    library = parsed(hot_library)
    buffer = library.get_group("cell", PREFIX + "clkbufkapwr_4")
    assert plain(buffer.get_group("pg_pin", "KAPWR")["pg_type"]) == "backup_power"
    assert plain(buffer.get_group("pin", "X")["related_power_pin"]) == "KAPWR"
    latch = library.get_group("cell", PREFIX + "inputisolatch_1").get_group("latch")
    assert [plain(name) for name in latch.args] == ["IQ", "IQ_N"]
    assert plain(latch["enable"]) == "SLEEP_B"


# --------------------------------------------------------------------------
# Refused inputs
# --------------------------------------------------------------------------

def refused(tmp_path, header, structures, cells, pattern):
    with pytest.raises(liberty.LibertyError, match=pattern):
        write(tmp_path / "refused.lib", header, structures, cells, BASELINE.corner("typical"), [])
    assert not (tmp_path / "refused.lib").exists()


def test_nan_entry_fails(tmp_path, header, structures, cells):
    broken = copy.deepcopy(cells)
    broken[1].pin("X").timing[1].cell_fall.values[2][3] = math.nan
    refused(tmp_path, header, structures, broken,
            r"isobufsrc_8 pin X arc from SLEEP cell_fall: value at slew 0\.0256, load 0\.002916 is nan")


def test_unsorted_index_fails(tmp_path, header, structures, cells):
    broken = copy.deepcopy(cells)
    index = broken[0].pin("X").timing[0].rise_transition.index_2
    index[4], index[5] = index[5], index[4]
    refused(tmp_path, header, structures, broken, "inputiso1p_1 pin X arc from A rise_transition: "
                                                  "index_2 must be finite and strictly increasing")


def test_missing_arc_fails(tmp_path, header, structures, cells):
    broken = copy.deepcopy(cells)
    del broken[1].pin("X").timing[0]
    refused(tmp_path, header, structures, broken, r"isobufsrc_8 pin X: no measured arc from A")


def test_extra_arc_fails(tmp_path, header, structures, cells):
    broken = copy.deepcopy(cells)
    arc = copy.deepcopy(broken[1].pin("X").timing[0])
    arc.when = "SLEEP"
    broken[1].pin("X").timing.append(arc)
    refused(tmp_path, header, structures, broken, "measured arc from A .* is not in the kit's structure")


def test_wrong_sense_fails(tmp_path, header, structures, cells):
    broken = copy.deepcopy(cells)
    broken[1].pin("X").timing[1].timing_sense = "positive_unate"
    refused(tmp_path, header, structures, broken, "isobufsrc_8 pin X: no measured arc from SLEEP")


def test_missing_capacitance_fails(tmp_path, header, structures, cells):
    broken = copy.deepcopy(cells)
    broken[2].pin("A").fall_capacitance = None
    refused(tmp_path, header, structures, broken, "clkbufkapwr_4 pin A: fall_capacitance is None")


def test_missing_max_capacitance_fails(tmp_path, header, structures, cells):
    broken = copy.deepcopy(cells)
    broken[3].pin("Y").max_capacitance = None
    refused(tmp_path, header, structures, broken, "clkinvkapwr_2 pin Y: max_capacitance is None")


def test_missing_pin_fails(tmp_path, header, structures, cells):
    broken = copy.deepcopy(cells)
    broken[0].pins = [pin for pin in broken[0].pins if pin.name != "SLEEP"]
    refused(tmp_path, header, structures, broken, "inputiso1p_1: pin SLEEP has no measured figures")


def test_leakage_states_differ_fails(tmp_path, header, structures, cells):
    broken = copy.deepcopy(cells)
    broken[2].leakage[0].when = "!A&KAPWR"
    refused(tmp_path, header, structures, broken, "clkbufkapwr_4: leakage states")


def test_cell_without_structure_fails(tmp_path, header, structures, cells):
    partial = {name: value for name, value in structures.items() if name != CELLS[4]}
    refused(tmp_path, header, partial, cells, f"no kit structure for cell {CELLS[4]}")


# --------------------------------------------------------------------------
# Arcs left out by the final pass
# --------------------------------------------------------------------------

REASON = "cell_fall off its interpolation by 1.61 ps"


def test_left_out_arc_is_a_pin_comment(tmp_path, header, structures, cells):
    kept = copy.deepcopy(cells)
    pin = kept[1].pin("X")
    pin.timing = [arc for arc in pin.timing if arc.related_pin != "SLEEP"]
    pin.left_out = {"SLEEP": REASON}
    path = write(tmp_path / "left_out.lib", header, structures, kept, BASELINE.corner("typical"), [])
    text = path.read_text()
    assert f"/* arc from SLEEP left out: {REASON} */" in text
    cell = parsed(path).get_groups("cell", kept[1].name)[0]
    output = cell.get_groups("pin", "X")[0]
    assert [plain(arc["related_pin"]) for arc in output.get_groups("timing")] == ["A"]


def test_left_out_arc_also_measured_fails(tmp_path, header, structures, cells):
    broken = copy.deepcopy(cells)
    broken[1].pin("X").left_out = {"SLEEP": REASON}
    refused(tmp_path, header, structures, broken, "arc from SLEEP is both measured and left out")


def test_left_out_arc_not_in_structure_fails(tmp_path, header, structures, cells):
    broken = copy.deepcopy(cells)
    broken[1].pin("X").left_out = {"SLEEP_B": REASON}
    refused(tmp_path, header, structures, broken, "left-out arc from SLEEP_B is not in the kit")


# --------------------------------------------------------------------------
# Sigma tables
# --------------------------------------------------------------------------

SIGMA_TYPES = ("early", "late")


def with_sigma(cells) -> list[CellResult]:
    """The cells with early and late tables on a 3x3 grid, every entry distinct."""
    counter = itertools.count(1)
    sigma_cells = copy.deepcopy(cells)
    for cell in sigma_cells:
        for pin in cell.pins:
            for arc in pin.timing:
                slews = [arc.cell_rise.index_1[k] for k in (0, 4, -1)]
                loads = [arc.cell_rise.index_2[k] for k in (0, 5, -1)]
                arc.sigma = {(SIGMA_TABLES[kind], sigma_type):
                             Table(list(slews), list(loads),
                                   [[0.001 + next(counter) * 2.345678e-6 for _ in loads]
                                    for _ in slews])
                             for kind in TABLES for sigma_type in SIGMA_TYPES}
    return sigma_cells


@pytest.fixture(scope="module")
def sigma_cells(cells):
    return with_sigma(cells)


@pytest.fixture(scope="module")
def sigma_library(tmp_path_factory, header, structures, sigma_cells, span):
    corner = BASELINE.corner("hot_slow")
    path = tmp_path_factory.mktemp("lib") / "guardsig_hot_slow.lib"
    return write(path, header, structures, sigma_cells, corner, kit.range_flags(corner, span))


def test_sigma_groups_beside_nominal_tables(sigma_library):
    library = parsed(sigma_library)
    timings = [timing for cell in library.get_groups("cell") for pin in cell.get_groups("pin")
               for timing in pin.get_groups("timing") if timing.get_groups("cell_rise")]
    assert len(timings) == 8
    expected = []
    for kind in TABLES:
        expected += [(kind, None)]
        expected += [(f"ocv_sigma_{kind}", sigma_type) for sigma_type in SIGMA_TYPES]
    for timing in timings:
        written = [(group.group_name, group.get("sigma_type")) for group in timing.groups]
        assert written == expected
        for group in timing.groups:
            if group.group_name.startswith("ocv_sigma_"):
                assert [plain(arg) for arg in group.args] == ["sigma_3_3"]


def test_sigma_type_written_bare(sigma_library):
    text = sigma_library.read_text()
    assert len(re.findall(r"^\s*sigma_type : early;$", text, re.M)) == 8 * 4
    assert len(re.findall(r"^\s*sigma_type : late;$", text, re.M)) == 8 * 4
    assert "sigma_type" not in text.split("cell (")[0]


def test_sigma_template_declared(sigma_library):
    library = parsed(sigma_library)
    template = library.get_group("lu_table_template", "sigma_3_3")
    assert plain(template["variable_1"]) == "input_net_transition"
    assert plain(template["variable_2"]) == "total_output_net_capacitance"
    assert template.get_array("index_1").tolist() == [[1.0, 2.0, 3.0]]
    assert template.get_array("index_2").tolist() == [[1.0, 2.0, 3.0]]
    names = [plain(group.args[0]) for group in library.get_groups("lu_table_template")]
    assert names.count("sigma_3_3") == 1
    assert {"del_1_9_11", "del_1_7_13"} <= set(names)


def test_no_sigma_template_for_nominal_only(hot_library):
    library = parsed(hot_library)
    names = {plain(group.args[0]) for group in library.get_groups("lu_table_template")}
    assert not any(name.startswith("sigma_") for name in names)
    assert "ocv_sigma" not in hot_library.read_text()


def test_sigma_groups_carry_the_table_comments(sigma_library):
    text = sigma_library.read_text()
    flagged = re.findall(r"ocv_sigma_\w+ \(\"sigma_3_3\"\) \{\n"
                         r"\s*/\* outside the span of the kit's shipped corners: "
                         r"temperature 150 C lies above the hottest shipped corner, 100 C \*/\n"
                         r"\s*sigma_type : (early|late);", text)
    assert len(flagged) == 8 * 8


def test_sigma_round_trip(sigma_library, sigma_cells):
    tables = read_tables(sigma_library)
    entries = []
    for cell in sigma_cells:
        for pin in cell.pins:
            for arc in pin.timing:
                read_arc = tables[cell.name][pin.name][arc.related_pin]
                assert set(read_arc) == set(TABLES) | set(arc.sigma)
                for key, written in arc.sigma.items():
                    read = read_arc[key]
                    assert read.index_1 == pytest.approx(written.index_1, rel=1e-6)
                    assert read.index_2 == pytest.approx(written.index_2, rel=1e-6)
                    for row_read, row_written in zip(read.values, written.values, strict=True):
                        assert row_read == pytest.approx(row_written, rel=1e-6)
                    entries += [value for row in written.values for value in row]
    assert len(set(entries)) == len(entries) == 8 * 8 * 9


def test_read_tables_sigma_type_default_and_unknown(tmp_path, sigma_library):
    text = sigma_library.read_text()
    path = tmp_path / "default.lib"
    path.write_text(text.replace("sigma_type : late;", "", 1))
    tables = read_tables(path)
    first = tables[CELLS[0]]["X"]["A"]
    assert ("ocv_sigma_cell_rise", "early_and_late") in first
    assert ("ocv_sigma_cell_rise", "late") not in first

    path.write_text(text.replace("sigma_type : late;", "sigma_type : latest;", 1))
    with pytest.raises(liberty.LibertyError, match="arc from A ocv_sigma_cell_rise: unknown "
                                                   "sigma_type latest"):
        read_tables(path)


def test_mixed_nominal_only_and_sigma_arcs(tmp_path, header, structures, sigma_cells):
    mixed = copy.deepcopy(sigma_cells)
    mixed[1].pin("X").timing[1].sigma = {}
    path = write(tmp_path / "mixed.lib", header, structures, mixed, BASELINE.corner("typical"), [])
    tables = read_tables(path)
    assert set(tables[CELLS[1]]["X"]["SLEEP"]) == set(TABLES)
    assert len(tables[CELLS[1]]["X"]["A"]) == 12


def test_incomplete_sigma_tables_fail(tmp_path, header, structures, sigma_cells):
    broken = copy.deepcopy(sigma_cells)
    del broken[3].pin("Y").timing[0].sigma["ocv_sigma_fall_transition", "early"]
    refused(tmp_path, header, structures, broken, "clkinvkapwr_2 pin Y arc from A: sigma tables "
                                                  "incomplete, no ocv_sigma_fall_transition early")


def test_negative_sigma_fails(tmp_path, header, structures, sigma_cells):
    broken = copy.deepcopy(sigma_cells)
    broken[2].pin("X").timing[0].sigma["ocv_sigma_cell_fall", "late"].values[1][2] = -1e-6
    refused(tmp_path, header, structures, broken,
            r"clkbufkapwr_4 pin X arc from A ocv_sigma_cell_fall late: sigma at slew 0\.065536, "
            r"load [0-9.e-]+ is negative")


def test_nan_sigma_fails(tmp_path, header, structures, sigma_cells):
    broken = copy.deepcopy(sigma_cells)
    broken[0].pin("X").timing[1].sigma["ocv_sigma_rise_transition", "early"].values[2][0] = math.nan
    refused(tmp_path, header, structures, broken,
            r"inputiso1p_1 pin X arc from SLEEP ocv_sigma_rise_transition early: value at slew "
            r"[0-9.]+, load 0\.0005 is nan")


def test_unsorted_sigma_index_fails(tmp_path, header, structures, sigma_cells):
    broken = copy.deepcopy(sigma_cells)
    index = broken[1].pin("X").timing[0].sigma["ocv_sigma_cell_rise", "early"].index_1
    index[0], index[1] = index[1], index[0]
    refused(tmp_path, header, structures, broken,
            "isobufsrc_8 pin X arc from A ocv_sigma_cell_rise early: index_1 must be finite and "
            "strictly")


def test_unknown_sigma_key_fails():
    table = Table([0.01, 0.1], [0.001, 0.01], [[0.001, 0.002], [0.003, 0.004]])
    with pytest.raises(ValueError, match="arc from A: unknown sigma table ocv_sigma_cell_rise "
                                         "early_and_late"):
        TimingArc("A", "positive_unate", "combinational", table, table, table, table,
                  sigma={("ocv_sigma_cell_rise", "early_and_late"): table})


def test_results_dict_round_trip_with_sigma(sigma_cells):
    for cell in sigma_cells:
        data = json.loads(json.dumps(cell.to_dict()))
        assert CellResult.from_dict(data) == cell
    nominal = copy.deepcopy(sigma_cells[0])
    for arc in nominal.pin("X").timing:
        arc.sigma = {}
    data = nominal.to_dict()
    for arc in data["pins"][-1]["timing"]:
        del arc["sigma"]
    assert CellResult.from_dict(data) == nominal
