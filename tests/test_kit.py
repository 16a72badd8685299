# --------------------------------------------------------------------------
# test_kit.py   kit header, cell structure, shipped range and LEF area
# --------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.core.config import Corner
from guardsig.kit import conventions as kit, structure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
LIBERTY = BASELINE.kit.liberty
PREFIX = "sky130_fd_sc_hd__lpflow_"
CELLS = [PREFIX + name for name in ("inputiso1p_1", "isobufsrc_8", "clkbufkapwr_4",
                                    "clkinvkapwr_2", "inputisolatch_1")]
NOKIT = Path("/opt/pdk/nokit/libs.ref/nokit_fd_sc_hd/lib/nokit_fd_sc_hd__tt_025C_1v80.lib")

REQUIRED = list(kit.UNIT_ATTRIBUTES) + list(kit.THRESHOLD_ATTRIBUTES) + [
    "capacitive_load_unit", "slew_derate_from_library", "driver_model", "voltage_map",
    "default_max_transition", "delay_model", "default_arc_mode",
]


@pytest.fixture(scope="module")
def header():
    return kit.read_header(LIBERTY)


@pytest.fixture(scope="module")
def structures():
    return structure.read_cells(LIBERTY, CELLS)


@pytest.fixture(scope="module")
def span():
    return kit.shipped_span(BASELINE.kit.shipped)


def corner(temp=25.0, vdd=1.80):
    return Corner(name="probe", process="tt", nominal="tt", mismatch="tt_mm", vdd=vdd, temp=temp)


def header_case(tmp_path, drop=None, replace=None):
    text = (CASES / "header_full.lib").read_text()
    if drop:
        lines = [line for line in text.splitlines()
                 if not re.match(rf"{drop}\s*[:(]", line.strip())]
        assert len(lines) < len(text.splitlines())
        text = "\n".join(lines)
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


# --------------------------------------------------------------------------
# Header
# --------------------------------------------------------------------------

def test_kit_header_values(header):
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.leakage_power_unit == "1nW"
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.delay_templates == {"del_1_7_7": kit.DELAY_VARIABLES}
    assert header.constraint_templates["vio_3_3_1"] == kit.CONSTRAINT_VARIABLES
    assert header.constraint_templates["constraint_3_0_1"] == ("related_pin_transition",)
    assert header.driver_model == "ramp"
    assert header.normalized_driver_waveform.name == "ramp"
    assert header.voltage_map["KAPWR"] == 1.8 and header.voltage_map["VGND"] == 0.0
    assert header.default_max_transition == 1.5
    assert header.delay_model == "table_lookup"
    assert header.default_arc_mode == "worst_edges"
    assert ("sim_opt", "timing", "string") in header.defines
    assert header.attributes["in_place_swap_mode"] == "match_footprint"
    assert "default_operating_conditions" not in header.attributes


def test_unit_scales(header):
    assert header.time_scale() == pytest.approx(1e-9)
    assert header.capacitance_scale() == pytest.approx(1e-12)
    assert header.leakage_scale() == pytest.approx(1e-9)


def test_ramp_full_swing(header):
    assert header.ramp_full_swing(0.1) == pytest.approx(0.1 / 0.6, abs=1e-6)
    assert header.ramp_full_swing(0.01) == pytest.approx(0.01 / 0.6, abs=1e-6)
    assert header.ramp_full_swing(1.5) == pytest.approx(1.5 / 0.6, abs=1e-6)


@pytest.mark.parametrize("slew", [0.00999, 1.50001])
def test_ramp_outside_waveform_fails(header, slew):
    with pytest.raises(kit.KitError, match="index_1 range"):
        header.ramp_full_swing(slew)


def test_case_header_is_read_not_assumed():
    header = kit.read_header(CASES / "header_full.lib")
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 10.0
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 90.0
    assert header.time_scale() == pytest.approx(1e-12)
    assert header.capacitance_scale() == pytest.approx(1e-15)
    assert header.leakage_scale() == pytest.approx(1e-12)
    assert header.ramp_full_swing(55.0) == pytest.approx(68.75)
    assert header.delay_templates == {"del_1_3_3": kit.DELAY_VARIABLES}


def test_header_missing_attribute_case():
    path = CASES / "header_missing.lib"
    with pytest.raises(kit.KitError, match=r"header_missing\.lib.*slew_upper_threshold_pct_rise"):
        kit.read_header(path)


@pytest.mark.parametrize("name", REQUIRED)
def test_header_missing_each_attribute(tmp_path, name):
    path = header_case(tmp_path, drop=name)
    with pytest.raises(kit.KitError, match=rf"case\.lib: library lacks attribute {name}"):
        kit.read_header(path)


def test_header_missing_waveform(tmp_path):
    path = header_case(tmp_path, replace=("normalized_driver_waveform (", "driver_waveform_spare ("))
    with pytest.raises(kit.KitError, match="lacks group normalized_driver_waveform"):
        kit.read_header(path)


def test_header_garbled_threshold(tmp_path):
    path = header_case(tmp_path, replace=("input_threshold_pct_rise : 50.0", 'input_threshold_pct_rise : "half"'))
    with pytest.raises(kit.KitError, match="input_threshold_pct_rise is not a number"):
        kit.read_header(path)


def test_header_garbled_unit(tmp_path):
    path = header_case(tmp_path, replace=('time_unit : "1ps"', 'time_unit : "1pV"'))
    with pytest.raises(kit.KitError, match="time_unit"):
        kit.read_header(path)


def test_header_swapped_delay_variables(tmp_path):
    text = (CASES / "header_full.lib").read_text()
    swapped = text.replace('variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance"',
                           'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition"')
    assert swapped != text
    path = tmp_path / "case.lib"
    path.write_text(swapped)
    with pytest.raises(kit.KitError, match="lu_table_template del_1_3_3 has variables"):
        kit.read_header(path)


def test_header_swapped_constraint_variables(tmp_path):
    path = header_case(tmp_path, replace=('variable_1 : "related_pin_transition"',
                                          'variable_1 : "constrained_pin_transition"'))
    with pytest.raises(kit.KitError, match="lu_table_template constraint_2_0_1 has variables"):
        kit.read_header(path)


def test_header_unparsable(tmp_path):
    path = header_case(tmp_path, replace=('delay_model : "table_lookup";', 'delay_model "table_lookup";'))
    with pytest.raises(kit.KitError, match=r"case\.lib: cannot parse"):
        kit.read_header(path)


def test_header_nokit_path():
    with pytest.raises(kit.KitError, match="nokit.*cannot read"):
        kit.read_header(NOKIT)


# --------------------------------------------------------------------------
# Cell structure
# --------------------------------------------------------------------------

def test_isobufsrc_structure(structures):
    cell = structures[PREFIX + "isobufsrc_8"]
    output = cell.pin("X")
    assert output.direction == "output"
    assert output.function == "(A&!SLEEP)"
    assert output.attributes["power_down_function"] == "(!VPWR+VGND)"
    arcs = {arc.related_pin: arc for arc in output.timing}
    assert arcs["SLEEP"].timing_sense == "negative_unate"
    assert arcs["A"].timing_sense == "positive_unate"
    assert arcs["SLEEP"].timing_type == "combinational"
    assert cell.pin("SLEEP").attributes["isolation_cell_enable_pin"] == "true"
    assert cell.pin("A").attributes["isolation_cell_data_pin"] == "true"
    assert cell.attributes["is_isolation_cell"] == "true"
    assert cell.leakage_when == ["!A&SLEEP", "!A&!SLEEP", "A&SLEEP", "A&!SLEEP"]


def test_kapwr_backup_pin(structures):
    cell = structures[PREFIX + "clkbufkapwr_4"]
    assert cell.pg_pins["KAPWR"]["pg_type"] == "backup_power"
    assert cell.pg_pins["VPWR"]["related_bias_pin"] == "VPB"
    assert cell.attributes["always_on"] == "true"
    assert cell.pin("A").attributes["related_power_pin"] == "KAPWR"
    inverter = structures[PREFIX + "clkinvkapwr_2"]
    assert inverter.pin("Y").function == "(!A)"
    assert inverter.pin("Y").timing[0].timing_sense == "negative_unate"


def test_latch_structure(structures):
    cell = structures[PREFIX + "inputisolatch_1"]
    assert cell.sequential[0].kind == "latch"
    assert cell.sequential[0].names == ("IQ", "IQ_N")
    assert cell.sequential[0].attributes == {"data_in": "D", "enable": "SLEEP_B"}
    assert cell.pin("SLEEP_B").attributes["clock"] == "true"
    types = {arc.timing_type: arc for arc in cell.pin("D").timing}
    assert set(types) == {"setup_falling", "hold_falling"}
    assert types["setup_falling"].related_pin == "SLEEP_B"
    pulse = cell.pin("SLEEP_B").timing[0]
    assert pulse.timing_type == "min_pulse_width" and pulse.related_output_pin == "Q"
    edge = [arc for arc in cell.pin("Q").timing if arc.related_pin == "SLEEP_B"][0]
    assert edge.timing_type == "rising_edge"


def test_structure_holds_no_numbers(structures):
    numeric = {"capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
               "max_transition", "area", "cell_leakage_power", "value"}
    for cell in structures.values():
        groups = [cell.attributes] + list(cell.pg_pins.values())
        groups += [pin.attributes for pin in cell.pins.values()]
        for attributes in groups:
            assert not numeric & attributes.keys(), cell.name
            assert all(isinstance(value, str) for value in attributes.values())


def test_missing_cell_fails():
    with pytest.raises(kit.KitError, match=r"tt_025C_1v80\.lib: no cell sky130_fd_sc_hd__lpflow_nocell_1"):
        structure.read_cells(LIBERTY, [PREFIX + "nocell_1"])


def test_cells_nokit_path():
    with pytest.raises(kit.KitError, match="nokit.*cannot read"):
        structure.read_cells(NOKIT, CELLS[:1])


def test_unsupported_cell_group(tmp_path):
    path = header_case(tmp_path, replace=('pin ("A") {', 'statetable ("A", "S") {\n        }\n        pin ("A") {'))
    with pytest.raises(kit.KitError, match="cell case_buf_1 holds unsupported group statetable"):
        structure.read_cells(path, ["case_buf_1"])


def test_timing_without_related_pin(tmp_path):
    path = header_case(tmp_path, replace=('related_pin : "A";', ''))
    with pytest.raises(kit.KitError, match="pin X timing group lacks attribute related_pin"):
        structure.read_cells(path, ["case_buf_1"])


def test_unbalanced_cell(tmp_path):
    text = (CASES / "header_full.lib").read_text()
    path = tmp_path / "case.lib"
    path.write_text(text[:text.index('pin ("X")')])
    with pytest.raises(kit.KitError, match="unbalanced braces"):
        structure.read_cells(path, ["case_buf_1"])


# --------------------------------------------------------------------------
# Validated range
# --------------------------------------------------------------------------

def test_kit_span(span):
    assert (span.temp_min, span.temp_max) == (-40.0, 100.0)
    assert (span.vdd_min, span.vdd_max) == (1.28, 1.95)


def conditions_file(path, temp, vdd):
    path.write_text(f'library ("x") {{\n operating_conditions ("c") {{\n  voltage : {vdd};\n'
                    f'  temperature : {temp};\n }}\n cell ("x") {{\n }}\n}}\n')


@pytest.mark.parametrize("order", [0, 1])
def test_span_takes_extremes_in_either_order(tmp_path, order):
    points = [(-20.0, 1.2), (85.0, 1.9)]
    if order:
        points.reverse()
    for position, (temp, vdd) in enumerate(points):
        conditions_file(tmp_path / f"case_{position}.lib", temp, vdd)
    span = kit.shipped_span(str(tmp_path / "case_*.lib"))
    assert (span.temp_min, span.temp_max, span.vdd_min, span.vdd_max) == (-20.0, 85.0, 1.2, 1.9)


def test_span_empty_glob():
    with pytest.raises(kit.KitError, match="no Liberty file matches .*nokit"):
        kit.shipped_span("/opt/pdk/nokit/lib/*.lib")


def test_span_without_conditions(tmp_path):
    (tmp_path / "case.lib").write_text('library ("x") {\n voltage_unit : "1V";\n}\n')
    with pytest.raises(kit.KitError, match=r"case\.lib: library lacks group operating_conditions"):
        kit.shipped_span(str(tmp_path / "*.lib"))


def test_span_garbled_conditions(tmp_path):
    conditions_file(tmp_path / "case.lib", '"hot"', 1.8)
    with pytest.raises(kit.KitError, match="temperature is not a number"):
        kit.shipped_span(str(tmp_path / "*.lib"))


def test_range_inside(span):
    assert kit.range_flags(corner(100.0, 1.95), span) == []
    assert kit.range_flags(corner(-40.0, 1.28), span) == []


def test_range_temperature_bounds(span):
    assert kit.range_flags(corner(100.001), span) == \
        ["temperature 100.001 C lies above the hottest shipped corner, 100 C"]
    assert kit.range_flags(corner(-40.001), span) == \
        ["temperature -40.001 C lies below the coldest shipped corner, -40 C"]


def test_range_supply_bounds(span):
    assert kit.range_flags(corner(vdd=1.951), span) == \
        ["supply 1.951 V lies above the highest shipped corner, 1.95 V"]
    assert kit.range_flags(corner(vdd=1.279), span) == \
        ["supply 1.279 V lies below the lowest shipped corner, 1.28 V"]


def test_range_mission_corners(span):
    flags = {item.name: kit.range_flags(item, span) for item in BASELINE.corners}
    assert flags["typical"] == []
    assert flags["hot_slow"] == ["temperature 150 C lies above the hottest shipped corner, 100 C"]
    assert flags["cold_fast"] == ["supply 1.98 V lies above the highest shipped corner, 1.95 V"]


# --------------------------------------------------------------------------
# LEF area
# --------------------------------------------------------------------------

def test_lef_area_isobufsrc():
    assert kit.lef_area(BASELINE.kit.lef, PREFIX + "isobufsrc_8") == pytest.approx(8.74 * 2.72)


def test_lef_area_case():
    assert kit.lef_area(CASES / "cells.lef", "case_buf_1") == pytest.approx(1.38 * 2.72)


def test_lef_missing_macro():
    with pytest.raises(kit.KitError, match=r"cells\.lef: no MACRO case_gone_1"):
        kit.lef_area(CASES / "cells.lef", "case_gone_1")


def test_lef_missing_size():
    with pytest.raises(kit.KitError, match="MACRO case_nosize_1 lacks SIZE"):
        kit.lef_area(CASES / "cells.lef", "case_nosize_1")


def test_lef_nokit_path():
    with pytest.raises(kit.KitError, match="nokit.*cannot read"):
        kit.lef_area("/opt/pdk/nokit/lef/nokit.lef", "case_buf_1")
