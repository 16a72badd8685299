# --------------------------------------------------------------------------
# test_readback.py   written sigma tables against their statistics
# --------------------------------------------------------------------------

import copy
import itertools
import json
import math
import re
from decimal import Decimal
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from guardsig.cli import readback_command
from guardsig.core import config
from guardsig.core.names import SIGMA_TABLES, TABLES
from guardsig.core.sigmas import reduce_samples
from guardsig.kit import conventions as kit
from guardsig.kit.structure import read_cells
from guardsig.library import liberty
from guardsig.library.readback import ReadbackError, readback
from guardsig.library.results import CellResult, LeakageState, PinResult, Table, TimingArc
from test_liberty import made_up_constraints

ROOT = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
PREFIX = "sky130_fd_sc_hd__lpflow_"
CELLS = [PREFIX + name for name in ("inputiso1p_1", "isobufsrc_8", "clkbufkapwr_4",
                                    "clkinvkapwr_2", "inputisolatch_1")]
CORNER = "typical"

SLEWS = [0.01 * 1.6 ** k for k in range(7)]
LOADS = [0.0005 * 1.8 ** k for k in range(7)]
SIGMA_SLEWS = [SLEWS[0], SLEWS[3], SLEWS[6]]
SIGMA_LOADS = [LOADS[0], LOADS[3], LOADS[6]]

ARCS = 8                                   # timing groups of the five cells
ENTRIES = ARCS * 4 * 9


@pytest.fixture(scope="module")
def header():
    return kit.read_header(BASELINE.kit.liberty)


@pytest.fixture(scope="module")
def structures():
    return read_cells(BASELINE.kit.liberty, CELLS)


# --------------------------------------------------------------------------
# Made-up statistics and the cells that carry them
# --------------------------------------------------------------------------

def seven(value: float) -> float:
    return float(f"{value:.7g}")


def made_up_statistics(structures) -> list[dict]:
    """Every entry distinct, with early above late and late above early in turn."""
    counter = itertools.count(1)
    entries = []
    for cell, structure in structures.items():
        for pin in structure.outputs:
            for arc in pin.timing:
                for table in TABLES:
                    for slew in SIGMA_SLEWS:
                        for load in SIGMA_LOADS:
                            step = next(counter)
                            early = seven(0.001 + step * 1.234567e-5)
                            late = seven(early * (1.25 if step % 2 else 0.8))
                            entries.append({"cell": cell, "arc": f"{arc.related_pin}->{pin.name}",
                                            "table": table, "slew": slew, "load": load,
                                            "mean": seven(0.05 + step * 1e-4),
                                            "sigma": math.sqrt((early ** 2 + late ** 2) / 2),
                                            "early": early, "late": late})
    return entries


def document(entries, corner=CORNER) -> dict:
    return {"corner": corner, "samples": 50, "seed": 1000, "entries": entries}


def sigma_tables(entries, cell, arc) -> dict:
    tables = {}
    for table in TABLES:
        points = {(entry["slew"], entry["load"]): entry for entry in entries
                  if (entry["cell"], entry["arc"], entry["table"]) == (cell, arc, table)}
        if not points:
            continue
        for sigma_type in ("early", "late"):
            values = [[points[slew, load][sigma_type] for load in SIGMA_LOADS]
                      for slew in SIGMA_SLEWS]
            tables[SIGMA_TABLES[table], sigma_type] = Table(list(SIGMA_SLEWS), list(SIGMA_LOADS),
                                                            values)
    return tables


def cells_from(structures, entries) -> list[CellResult]:
    counter = itertools.count(1)

    def nominal():
        return Table(list(SLEWS), list(LOADS),
                     [[0.02 + next(counter) * 1e-4 for _ in LOADS] for _ in SLEWS])

    results = []
    for name, structure in structures.items():
        pins = []
        for pin in structure.pins.values():
            if pin.direction == "input":
                pins.append(PinResult(pin.name, "input", rise_capacitance=0.0015,
                                      fall_capacitance=0.0012,
                                      constraints=made_up_constraints(
                                          pin, lambda: 0.01 * next(counter))))
                continue
            arcs = [TimingArc(arc.related_pin, arc.timing_sense, arc.timing_type,
                              *(nominal() for _ in range(4)), when=arc.when,
                              sigma=sigma_tables(entries, name, f"{arc.related_pin}->{pin.name}"))
                    for arc in pin.timing]
            pins.append(PinResult(pin.name, "output", max_capacitance=0.1, timing=arcs))
        leakage = [LeakageState(when, 0.001) for when in structure.leakage_when]
        results.append(CellResult(name, 5.0, pins, leakage))
    return results


def write(folder: Path, header, structures, cells, statistics: dict, corner=CORNER):
    library = liberty.write_library(folder / f"guardsig_{corner}.lib",
                                    library_name=f"guardsig_{corner}", header=header,
                                    corner=BASELINE.corner(corner), cells=cells,
                                    structures=structures, range_flags=[],
                                    config_hash="5e3c0a9d71f2", command="test")
    path = folder / f"guardsig_{corner}.json"
    path.write_text(json.dumps(statistics, indent=1))
    return library, path


@pytest.fixture(scope="module")
def entries(structures):
    return made_up_statistics(structures)


@pytest.fixture(scope="module")
def clean(tmp_path_factory, header, structures, entries):
    folder = tmp_path_factory.mktemp("clean")
    return write(folder, header, structures, cells_from(structures, entries), document(entries))


def find(entries, cell, arc, table, slew, load) -> dict:
    matches = [entry for entry in entries if (entry["cell"], entry["arc"], entry["table"],
                                              entry["slew"], entry["load"])
               == (cell, arc, table, slew, load)]
    assert len(matches) == 1
    return matches[0]


def where(cell, arc, table, sigma_type, slew, load) -> str:
    return re.escape(f"cell {PREFIX}{cell}, arc {arc}, ocv_sigma_{table} ({table}), corner "
                     f"{CORNER}, sigma_type {sigma_type}, slew {slew:.7g} ns, load {load:.7g} pF")


def unit(value: float) -> float:
    """One unit in the seventh significant digit."""
    return 10.0 ** (Decimal(value).adjusted() - 6)


def fails(library, statistics, pattern):
    with pytest.raises(ReadbackError, match=pattern) as caught:
        readback(library, statistics)
    return str(caught.value)


# --------------------------------------------------------------------------
# Passing libraries
# --------------------------------------------------------------------------

def test_clean_library_passes(clean, entries):
    assert len(entries) == ENTRIES
    assert readback(*clean) == 2 * ENTRIES


def test_statistics_from_samples_pass(tmp_path, header, structures):
    """Full-precision statistics from seeded samples, printed to seven digits."""
    generator = np.random.default_rng(1000)
    entries = []
    for entry in made_up_statistics(structures):
        samples = entry["mean"] + entry["early"] * generator.standard_normal(50)
        statistic = reduce_samples(samples, 50, entry["cell"])
        entry.update(mean=statistic.mean, sigma=statistic.sigma, early=statistic.early,
                     late=statistic.late)
        entries.append(entry)
    assert len({entry["early"] for entry in entries}) == ENTRIES

    library, statistics = write(tmp_path, header, structures, cells_from(structures, entries),
                                document(entries))
    assert readback(library, statistics) == 2 * ENTRIES


def test_rounding_across_a_decade_passes(tmp_path, header, structures, entries):
    """0.0099999996 is printed as 0.01, 0.4 units of the statistic's last digit away."""
    changed = copy.deepcopy(entries)
    entry = find(changed, CELLS[3], "A->Y", "cell_rise", SIGMA_SLEWS[1], SIGMA_LOADS[1])
    entry["late"] = 0.0099999996
    library, statistics = write(tmp_path, header, structures, cells_from(structures, changed),
                                document(changed))
    assert "0.01, " in library.read_text()
    assert readback(library, statistics) == 2 * ENTRIES


# --------------------------------------------------------------------------
# Printed precision
# --------------------------------------------------------------------------

@pytest.mark.parametrize("units", [0.49, -0.49])
def test_statistic_inside_precision_passes(tmp_path, clean, entries, units):
    changed = copy.deepcopy(entries)
    entry = find(changed, CELLS[1], "SLEEP->X", "cell_fall", SIGMA_SLEWS[1], SIGMA_LOADS[2])
    entry["late"] += units * unit(entry["late"])
    path = tmp_path / "inside.json"
    path.write_text(json.dumps(document(changed)))
    assert readback(clean[0], path) == 2 * ENTRIES


@pytest.mark.parametrize("units", [0.51, -0.51, 1.0, -1.0])
def test_statistic_past_precision_fails(tmp_path, clean, entries, units):
    changed = copy.deepcopy(entries)
    entry = find(changed, CELLS[1], "SLEEP->X", "cell_fall", SIGMA_SLEWS[1], SIGMA_LOADS[2])
    entry["late"] += units * unit(entry["late"])
    path = tmp_path / "past.json"
    path.write_text(json.dumps(document(changed)))
    message = fails(clean[0], path, where("isobufsrc_8", "SLEEP->X", "cell_fall", "late",
                                          SIGMA_SLEWS[1], SIGMA_LOADS[2]) + ": library")
    assert ": 1 miss\n" in message


@pytest.mark.parametrize("units", [1, -1])
def test_library_entry_one_unit_off_fails(tmp_path, clean, entries, units):
    entry = find(entries, CELLS[0], "A->X", "fall_transition", SIGMA_SLEWS[2], SIGMA_LOADS[0])
    text = clean[0].read_text()
    token = f"{entry['early']:.7g}"
    assert len(re.findall(rf"[\" ]{re.escape(token)}[,\"]", text)) == 1
    changed = f"{entry['early'] + units * unit(entry['early']):.7g}"
    path = tmp_path / "off.lib"
    path.write_text(re.sub(rf"([\" ]){re.escape(token)}([,\"])", rf"\g<1>{changed}\g<2>", text))
    message = fails(path, clean[1], where("inputiso1p_1", "A->X", "fall_transition", "early",
                                          SIGMA_SLEWS[2], SIGMA_LOADS[0]))
    assert f"library {changed} against statistic {entry['early']!r}" in message
    assert ": 1 miss\n" in message


# --------------------------------------------------------------------------
# Missing and extra tables and entries
# --------------------------------------------------------------------------

def group_span(lines, cell, name, sigma_type) -> tuple[int, int]:
    """First and last line of one sigma group of a cell."""
    start = next(k for k, line in enumerate(lines) if f'cell ("{cell}")' in line)
    for first in range(start, len(lines)):
        if lines[first].strip().startswith(f"{name} (") and \
                any(f"sigma_type : {sigma_type};" in line for line in lines[first:first + 4]):
            break
    indent = lines[first][:len(lines[first]) - len(lines[first].lstrip())]
    last = next(k for k in range(first, len(lines)) if lines[k] == indent + "}")
    return first, last


def test_deleted_sigma_table_fails(tmp_path, clean):
    lines = clean[0].read_text().splitlines()
    first, last = group_span(lines, CELLS[3], "ocv_sigma_rise_transition", "late")
    path = tmp_path / "deleted.lib"
    path.write_text("\n".join(lines[:first] + lines[last + 1:]) + "\n")
    message = fails(path, clean[1], where("clkinvkapwr_2", "A->Y", "rise_transition", "late",
                                          SIGMA_SLEWS[0], SIGMA_LOADS[0])
                    + ": missing table, no ocv_sigma_rise_transition with sigma_type late")
    assert "9 misses" in message


def test_repeated_sigma_table_fails(tmp_path, clean):
    lines = clean[0].read_text().splitlines()
    first, last = group_span(lines, CELLS[2], "ocv_sigma_cell_fall", "early")
    path = tmp_path / "repeated.lib"
    path.write_text("\n".join(lines[:last + 1] + lines[first:last + 1] + lines[last + 1:]) + "\n")
    fails(path, clean[1], re.escape(f"cell {CELLS[2]}, arc A->X, ocv_sigma_cell_fall, sigma_type "
                                    f"early: extra table"))


def test_table_without_statistics_fails(tmp_path, clean, entries):
    kept = [entry for entry in entries if (entry["cell"], entry["arc"]) != (CELLS[4], "SLEEP_B->Q")]
    path = tmp_path / "fewer.json"
    path.write_text(json.dumps(document(kept)))
    message = fails(clean[0], path, where("inputisolatch_1", "SLEEP_B->Q", "cell_rise", "early",
                                          SIGMA_SLEWS[0], SIGMA_LOADS[0]) + ": extra entry")
    assert f"{2 * 4 * 9} misses" in message


def test_statistic_off_the_sigma_grid_fails(tmp_path, clean, entries):
    changed = copy.deepcopy(entries)
    entry = find(changed, CELLS[1], "A->X", "rise_transition", SIGMA_SLEWS[2], SIGMA_LOADS[2])
    entry["load"] = SIGMA_LOADS[2] * 1.001
    path = tmp_path / "moved.json"
    path.write_text(json.dumps(document(changed)))
    message = fails(clean[0], path, where("isobufsrc_8", "A->X", "rise_transition", "early",
                                          SIGMA_SLEWS[2], SIGMA_LOADS[2]) + ": extra entry")
    assert "missing entry, the table has no such point" in message


def test_nominal_only_library_fails(tmp_path, header, structures, entries):
    cells = cells_from(structures, entries)
    for cell in cells:
        for pin in cell.pins:
            for arc in pin.timing:
                arc.sigma = {}
    library, statistics = write(tmp_path, header, structures, cells, document(entries))
    assert "ocv_sigma" not in library.read_text()
    message = fails(library, statistics, "missing table")
    assert f"{2 * ENTRIES} misses" in message


@pytest.mark.parametrize("replacement", ["sigma_type : early_and_late;", "sigma_type : bogus;", ""])
def test_sigma_type_not_early_or_late_fails(tmp_path, clean, replacement):
    text = clean[0].read_text()
    path = tmp_path / "sigma_type.lib"
    path.write_text(text.replace("sigma_type : late;", replacement, 1))
    fails(path, clean[1], re.escape(f"cell {CELLS[0]}, arc A->X, ocv_sigma_cell_rise: sigma_type"))


# --------------------------------------------------------------------------
# Planted writer faults
# --------------------------------------------------------------------------

def test_early_and_late_exchanged_fails(tmp_path, header, structures, entries):
    cells = cells_from(structures, entries)
    arc = cells[1].pin("X").timing[0]
    assert arc.related_pin == "A"
    arc.sigma = {(name, {"early": "late", "late": "early"}[sigma_type]): table
                 for (name, sigma_type), table in arc.sigma.items()}
    library, statistics = write(tmp_path, header, structures, cells, document(entries))
    message = fails(library, statistics, where("isobufsrc_8", "A->X", "cell_rise", "early",
                                               SIGMA_SLEWS[0], SIGMA_LOADS[0]))
    assert f"{2 * 4 * 9} misses" in message
    assert all("arc A->X" in line for line in message.splitlines()[1:-1])


def test_squared_sigma_fails(tmp_path, header, structures, entries):
    cells = cells_from(structures, entries)
    arc = cells[4].pin("Q").timing[1]
    assert arc.related_pin == "SLEEP_B"
    for table in arc.sigma.values():
        table.values = [[value ** 2 for value in row] for row in table.values]
    library, statistics = write(tmp_path, header, structures, cells, document(entries))
    message = fails(library, statistics, where("inputisolatch_1", "SLEEP_B->Q", "cell_rise",
                                               "early", SIGMA_SLEWS[0], SIGMA_LOADS[0]))
    assert f"{2 * 4 * 9} misses" in message


# --------------------------------------------------------------------------
# Unreadable inputs
# --------------------------------------------------------------------------

def garble_truncated(text, data):
    return text[:len(text) // 2]


def garble_list(text, data):
    return json.dumps([data])


def garble_no_entries_key(text, data):
    del data["entries"]
    return json.dumps(data)


def garble_empty_entries(text, data):
    data["entries"] = []
    return json.dumps(data)


def garble_nan(text, data):
    data["entries"][5]["late"] = math.nan
    return json.dumps(data)


def garble_negative(text, data):
    data["entries"][7]["early"] = -0.001
    return json.dumps(data)


def garble_string_value(text, data):
    data["entries"][3]["slew"] = "0.01"
    return json.dumps(data)


def garble_unknown_table(text, data):
    data["entries"][2]["table"] = "cell_rise_2"
    return json.dumps(data)


def garble_arc(text, data):
    data["entries"][2]["arc"] = "A-X"
    return json.dumps(data)


def garble_unknown_key(text, data):
    data["entries"][4]["sigma_late"] = 0.001
    return json.dumps(data)


def garble_boolean_samples(text, data):
    data["samples"] = True
    return json.dumps(data)


def garble_one_sample(text, data):
    data["samples"] = 1
    return json.dumps(data)


def garble_duplicate(text, data):
    data["entries"].append(data["entries"][0])
    return json.dumps(data)


GARBLES = [garble_truncated, garble_list, garble_no_entries_key, garble_empty_entries, garble_nan,
           garble_negative, garble_string_value, garble_unknown_table, garble_arc,
           garble_unknown_key, garble_boolean_samples, garble_one_sample, garble_duplicate]


@pytest.mark.parametrize("garble", GARBLES, ids=lambda garble: garble.__name__[7:])
def test_garbled_statistics_fail(tmp_path, clean, garble):
    text = clean[1].read_text()
    path = tmp_path / "garbled.json"
    path.write_text(garble(text, json.loads(text)))
    fails(clean[0], path, re.escape(str(path)))


def test_missing_statistics_fail(tmp_path, clean):
    path = tmp_path / "guardsig_absent.json"
    fails(clean[0], path, re.escape(f"{path}: cannot read statistics"))


def test_missing_library_fails(tmp_path, clean):
    path = tmp_path / "guardsig_absent.lib"
    fails(path, clean[1], re.escape(f"{path}: cannot read library"))


def test_garbled_library_fails(tmp_path, clean):
    text = clean[0].read_text()
    path = tmp_path / "garbled.lib"
    path.write_text(text[:len(text) // 2])
    fails(path, clean[1], re.escape(f"{path}: cannot parse library"))


def test_garbled_library_value_fails(tmp_path, clean, entries):
    entry = find(entries, CELLS[2], "A->X", "cell_rise", SIGMA_SLEWS[0], SIGMA_LOADS[1])
    text = clean[0].read_text()
    path = tmp_path / "value.lib"
    path.write_text(text.replace(f"{entry['late']:.7g}", "0.00x1", 1))
    fails(path, clean[1], re.escape(f"{path}: cell {CELLS[2]}, arc A->X, ocv_sigma_cell_rise, "
                                    f"sigma_type late: values holds a non-number ('0.00x1')"))


def test_other_corner_fails(tmp_path, clean, entries):
    path = tmp_path / "hot.json"
    path.write_text(json.dumps(document(entries, corner="hot_slow")))
    fails(clean[0], path, "corner 'typical' differs from the statistics' 'hot_slow'")


def test_other_time_unit_fails(tmp_path, clean):
    path = tmp_path / "ps.lib"
    path.write_text(clean[0].read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"', 1))
    fails(path, clean[1], "time_unit is '1ps'")


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def test_command_passes(clean):
    result = CliRunner().invoke(readback_command, [str(clean[0]), str(clean[1])])
    assert result.exit_code == 0, result.output
    assert result.output == f"{clean[0]}: {2 * ENTRIES} sigma entries match {clean[1]}\n"


def test_command_fails_on_one_library(tmp_path, clean):
    path = tmp_path / "guardsig_absent.lib"
    result = CliRunner().invoke(readback_command, [str(clean[0]), str(clean[1]),
                                                   str(path), str(clean[1])])
    assert result.exit_code == 1
    assert f"{clean[0]}: {2 * ENTRIES} sigma entries match" in result.output
    assert f"{path}: cannot read library" in result.output


def test_command_needs_pairs(clean):
    result = CliRunner().invoke(readback_command, [str(clean[0])])
    assert result.exit_code == 2
    assert "give a statistics file after each library" in result.output
