# --------------------------------------------------------------------------
# test_liberty_latch.py   latch constraint groups written and read back
# --------------------------------------------------------------------------

import copy
import dataclasses
import itertools
import json
import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from guardsig.core import config
from guardsig.core.names import SIGMA_TABLES, TABLES
from guardsig.diff import sides as diff
from guardsig.kit import conventions as kit
from guardsig.kit.structure import read_cells
from guardsig.library import liberty
from guardsig.library.arcs import read_tables
from guardsig.library.readback import ReadbackError, readback
from guardsig.library.results import (CellResult, ConstraintArc, ConstraintTable, LeakageState,
                                      PinResult, Table, TimingArc)

ROOT     = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
LATCH    = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CORNER   = "typical"

SLEWS       = [0.01 * 2.2 ** k for k in range(5)]
LOADS       = [0.0005 * 2.5 ** k for k in range(5)]
SIGMA_SLEWS = [SLEWS[0], SLEWS[2], SLEWS[4]]
SIGMA_LOADS = [LOADS[0], LOADS[2], LOADS[4]]
RELATED     = [0.02, 0.3, 1.2]
CONSTRAINED = [0.02, 0.3, 1.2]

# Setup starts below zero and hold ends below zero, so both carry negative entries.
BASE = {"setup_falling": -0.12, "hold_falling": 0.05}


@pytest.fixture(scope="module")
def header():
    return kit.read_header(BASELINE.kit.liberty)


@pytest.fixture(scope="module")
def structures():
    return read_cells(BASELINE.kit.liberty, [LATCH])


@pytest.fixture(scope="module")
def cell(structures):
    return made_up(structures[LATCH])


@pytest.fixture(scope="module")
def library(tmp_path_factory, header, structures, cell):
    return write(tmp_path_factory.mktemp("lib"), header, structures, [cell])


# --------------------------------------------------------------------------
# Made-up latch figures
# --------------------------------------------------------------------------

def made_up(structure, sigma=None) -> CellResult:
    counter = itertools.count(1)

    def step():
        return next(counter) * 1.234567e-4

    def delay():
        return Table(list(SLEWS), list(LOADS), [[0.05 + step() for _ in LOADS] for _ in SLEWS])

    def constraint(base):
        return ConstraintTable(list(RELATED), list(CONSTRAINED),
                               [[base + 0.11 * row - 0.07 * column + step()
                                 for column in range(len(CONSTRAINED))]
                                for row in range(len(RELATED))])

    def pulse():
        return ConstraintTable(list(RELATED), [],
                               [[0.2 + 0.05 * column + step() for column in range(len(RELATED))]])

    pins = []
    for pin in structure.pins.values():
        if pin.direction == "output":
            arcs = [TimingArc(arc.related_pin, arc.timing_sense, arc.timing_type,
                              *(delay() for _ in TABLES),
                              sigma=(sigma or {}).get(f"{arc.related_pin}->{pin.name}", {}))
                    for arc in pin.timing]
            pins.append(PinResult(pin.name, "output", max_capacitance=0.15, timing=arcs))
            continue
        constraints = []
        for arc in pin.timing:
            if arc.timing_type == "min_pulse_width":
                constraints.append(ConstraintArc(arc.related_pin, arc.timing_type, pulse(),
                                                 related_output_pin=arc.related_output_pin))
            else:
                base = BASE[arc.timing_type]
                constraints.append(ConstraintArc(arc.related_pin, arc.timing_type,
                                                 constraint(base), constraint(base + 0.01)))
        pins.append(PinResult(pin.name, "input", rise_capacitance=0.0017 + step() * 1e-3,
                              fall_capacitance=0.0015 + step() * 1e-3, constraints=constraints))

    leakage = [LeakageState(when, 0.004 + step()) for when in structure.leakage_when]
    return CellResult(LATCH, 13.5, pins, leakage)


def write(folder: Path, header, structures, cells) -> Path:
    return liberty.write_library(folder / f"guardsig_{CORNER}.lib",
                                 library_name=f"guardsig_{CORNER}", header=header,
                                 corner=BASELINE.corner(CORNER), cells=cells,
                                 structures=structures, range_flags=[],
                                 config_hash="5e3c0a9d71f2", command="test")


def refused(tmp_path, header, structures, cell, pattern):
    with pytest.raises(liberty.LibertyError, match=pattern):
        write(tmp_path, header, structures, [cell])
    assert not (tmp_path / f"guardsig_{CORNER}.lib").exists()


def plain(value):
    return getattr(value, "value", value)


def written_cell(path):
    return parse_liberty(path.read_text()).get_group("cell", LATCH)


def constraint_groups(pin_group) -> dict:
    groups = {}
    for timing in pin_group.get_groups("timing"):
        key = (plain(timing["related_pin"]), plain(timing["timing_type"]))
        groups.setdefault(key, []).append(timing)
    return groups


def numbers(group, name) -> list[list[float]]:
    return [[float(item) for item in plain(row).split(",")] for row in group[name]]


# --------------------------------------------------------------------------
# Written cell
# --------------------------------------------------------------------------

def test_latch_cell_structure(library, structures, cell):
    structure = structures[LATCH]
    written = written_cell(library)

    latch = written.get_group("latch")
    assert [plain(name) for name in latch.args] == ["IQ", "IQ_N"]
    assert (plain(latch["data_in"]), plain(latch["enable"])) == ("D", "SLEEP_B")
    assert plain(written["is_isolation_cell"]) == "true"
    pg_pins = {plain(group.args[0]): plain(group["pg_type"])
               for group in written.get_groups("pg_pin")}
    assert pg_pins == {name: pin["pg_type"] for name, pin in structure.pg_pins.items()}

    for pin in structure.pins.values():
        group = written.get_group("pin", pin.name)
        for name, value in pin.attributes.items():
            assert plain(group[name]) == value, (pin.name, name)
    assert plain(written.get_group("pin", "SLEEP_B")["clock"]) == "true"
    assert plain(written.get_group("pin", "Q")["power_down_function"]) == "(!VPWR+VGND)"

    leakage = {plain(group["when"]): group["value"]
               for group in written.get_groups("leakage_power")}
    assert len(leakage) == 6
    assert leakage == pytest.approx({state.when: state.value for state in cell.leakage}, rel=1e-6)


def test_constraint_groups_written(library, cell):
    written = written_cell(library)
    negative = 0
    for pin in cell.pins:
        if pin.direction != "input":
            continue
        groups = constraint_groups(written.get_group("pin", pin.name))
        assert len(groups) == len(pin.constraints)
        for arc in pin.constraints:
            found = groups[arc.related_pin, arc.timing_type]
            assert len(found) == 1, (pin.name, arc.timing_type)
            for kind in ("rise_constraint", "fall_constraint"):
                table = getattr(arc, kind)
                if table is None:
                    assert not found[0].get_groups(kind)
                    continue
                group = found[0].get_group(kind)
                shape = [len(table.index_1)] + ([len(table.index_2)] if table.index_2 else [])
                assert plain(group.args[0]) == "constraint_" + "_".join(map(str, shape))
                assert numbers(group, "index_1")[0] == pytest.approx(table.index_1, rel=1e-6)
                if table.index_2:
                    assert numbers(group, "index_2")[0] == pytest.approx(table.index_2, rel=1e-6)
                for read, given in zip(numbers(group, "values"), table.values, strict=True):
                    assert read == pytest.approx(given, rel=1e-6)
                negative += sum(value < 0 for row in numbers(group, "values") for value in row)
    assert negative > 4
    assert not re.search(r"\bsim_opt\s*:", library.read_text())


def test_min_pulse_width_is_one_dimensional(library):
    written = written_cell(library)
    (timing,) = constraint_groups(written.get_group("pin", "SLEEP_B"))["SLEEP_B", "min_pulse_width"]
    assert [group.group_name for group in timing.groups] == ["rise_constraint"]
    assert plain(timing["related_output_pin"]) == "Q"
    assert not timing.get_group("rise_constraint").get_attributes("index_2")
    (setup,) = constraint_groups(written.get_group("pin", "D"))["SLEEP_B", "setup_falling"]
    assert not setup.get_attributes("related_output_pin")

    templates = parse_liberty(library.read_text())
    pulse = templates.get_group("lu_table_template", "constraint_3")
    assert plain(pulse["variable_1"]) == "related_pin_transition"
    assert not pulse.get_attributes("variable_2") and not pulse.get_attributes("index_2")
    table = templates.get_group("lu_table_template", "constraint_3_3")
    assert (plain(table["variable_1"]), plain(table["variable_2"])) == \
        ("related_pin_transition", "constrained_pin_transition")


def test_violation_delay_degrade_pct_written(library, structures):
    written = written_cell(library)
    count = 0
    for pin in structures[LATCH].inputs:
        groups = constraint_groups(written.get_group("pin", pin.name))
        for arc in pin.timing:
            (timing,) = groups[arc.related_pin, arc.timing_type]
            assert timing["violation_delay_degrade_pct"] == arc.violation_delay_degrade_pct
            count += 1
    assert count == 3


# --------------------------------------------------------------------------
# Refused inputs
# --------------------------------------------------------------------------

def test_missing_constraint_group_fails(tmp_path, header, structures, cell):
    broken = copy.deepcopy(cell)
    pin = broken.pin("D")
    pin.constraints = [arc for arc in pin.constraints if arc.timing_type != "hold_falling"]
    refused(tmp_path, header, structures, broken,
            f"cell {LATCH} pin D: no measured hold_falling group from SLEEP_B")


def test_extra_constraint_group_fails(tmp_path, header, structures, cell):
    broken = copy.deepcopy(cell)
    extra = copy.deepcopy(broken.pin("D").constraints[0])
    extra.timing_type = "setup_rising"
    broken.pin("D").constraints.append(extra)
    refused(tmp_path, header, structures, broken,
            f"cell {LATCH} pin D: measured setup_rising group from SLEEP_B is not in the kit")


def test_non_finite_constraint_fails(tmp_path, header, structures, cell):
    broken = copy.deepcopy(cell)
    broken.pin("D").constraints[0].rise_constraint.values[1][2] = math.inf
    refused(tmp_path, header, structures, broken,
            r"pin D setup_falling group from SLEEP_B rise_constraint: value at related "
            r"transition 0\.3, constrained transition 1\.2 is inf")


@pytest.mark.parametrize("width", [0.0, -0.05])
def test_non_positive_pulse_width_fails(tmp_path, header, structures, cell, width):
    broken = copy.deepcopy(cell)
    broken.pin("SLEEP_B").constraints[0].rise_constraint.values[0][1] = width
    refused(tmp_path, header, structures, broken,
            rf"pin SLEEP_B min_pulse_width group from SLEEP_B rise_constraint: pulse width at "
            rf"related transition 0\.3 is {width}, not positive")


def test_pulse_width_fall_table_fails(tmp_path, header, structures, cell):
    broken = copy.deepcopy(cell)
    pulse = broken.pin("SLEEP_B").constraints[0]
    pulse.fall_constraint = copy.deepcopy(pulse.rise_constraint)
    refused(tmp_path, header, structures, broken,
            "pin SLEEP_B min_pulse_width group from SLEEP_B: tables rise_constraint, "
            "fall_constraint differ from the kit's rise_constraint")


def test_kit_without_pulse_template_fails(tmp_path, header, structures, cell):
    templates = {name: variables for name, variables in header.constraint_templates.items()
                 if len(variables) == 2}
    stripped = dataclasses.replace(header, constraint_templates=templates)
    with pytest.raises(liberty.LibertyError, match="no constraint lu_table_template with "
                                                   "variables related_pin_transition$"):
        write(tmp_path, stripped, structures, [cell])


# --------------------------------------------------------------------------
# Readers of the written library
# --------------------------------------------------------------------------

def test_one_dimensional_table_reads_back(library, cell):
    tables = read_tables(library)[LATCH]
    assert set(tables["Q"]["D"]) == set(tables["Q"]["SLEEP_B"]) == set(TABLES)
    assert set(tables["D"]["SLEEP_B"]) == {f"{timing_type}.{kind}"
                                           for timing_type in ("setup_falling", "hold_falling")
                                           for kind in ("rise_constraint", "fall_constraint")}

    (pulse,) = cell.pin("SLEEP_B").constraints
    read = tables["SLEEP_B"]["SLEEP_B"]["min_pulse_width.rise_constraint"]
    assert isinstance(read, ConstraintTable) and read.index_2 == []
    assert read.index_1 == pytest.approx(pulse.rise_constraint.index_1, rel=1e-6)
    assert read.values[0] == pytest.approx(pulse.rise_constraint.values[0], rel=1e-6)


def test_results_round_trip_keeps_constraints(cell):
    data = json.loads(json.dumps(cell.to_dict()))
    back = CellResult.from_dict(data)
    assert back == cell
    assert back.pin("SLEEP_B").constraints[0].fall_constraint is None
    assert back.pin("SLEEP_B").constraints[0].related_output_pin == "Q"


def test_latch_sigma_reads_back(tmp_path, header, structures):
    counter = itertools.count(1)
    entries, sigma = [], {}
    for arc in ("D->Q", "SLEEP_B->Q"):
        for table in TABLES:
            points = {}
            for slew in SIGMA_SLEWS:
                for load in SIGMA_LOADS:
                    early = float(f"{0.001 + next(counter) * 2.345678e-5:.7g}")
                    late = float(f"{early * 1.3:.7g}")
                    points[slew, load] = (early, late)
                    entries.append({"cell": LATCH, "arc": arc, "table": table, "slew": slew,
                                    "load": load, "mean": 0.1, "sigma": (early + late) / 2,
                                    "early": early, "late": late})
            for position, sigma_type in enumerate(("early", "late")):
                sigma.setdefault(arc, {})[SIGMA_TABLES[table], sigma_type] = Table(
                    list(SIGMA_SLEWS), list(SIGMA_LOADS),
                    [[points[slew, load][position] for load in SIGMA_LOADS]
                     for slew in SIGMA_SLEWS])

    path = write(tmp_path, header, structures, [made_up(structures[LATCH], sigma)])
    statistics = tmp_path / f"guardsig_{CORNER}.json"
    document = {"corner": CORNER, "samples": 50, "seed": 1000, "entries": entries}
    statistics.write_text(json.dumps(document))
    assert readback(path, statistics) == len(entries) * 2

    entries[60]["early"] *= 1.01
    entries[40]["late"] *= 1.01
    statistics.write_text(json.dumps(document))
    first = (rf"2 misses\n[^\n]*cell {LATCH}, arc SLEEP_B->Q, ocv_sigma_cell_rise \(cell_rise\), "
             rf"corner typical, sigma_type late, slew 0\.0484 ns, load 0\.003125 pF")
    with pytest.raises(ReadbackError, match=first):
        readback(path, statistics)


def test_diff_reads_latch_library(library):
    corner, entries, indices = diff.library_entries(library, None, False)
    assert corner == CORNER
    assert set(indices) == {(LATCH, "D->Q"), (LATCH, "SLEEP_B->Q")}
