# --------------------------------------------------------------------------
# test_sigmacheck.py   library sigma against a fresh run
# --------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from guardsig.checks.sigmacheck import SigmaCheckError, compare, library_entry, run
from guardsig.core import config as configuration
from guardsig.spice.runner import Runner
from guardsig.stages import record

ROOT = Path(__file__).resolve().parents[1]

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_8"


def bound(library, fresh, library_count=50, fresh_count=200):
    return 4 * math.sqrt(library ** 2 / (2 * (library_count - 1))
                         + fresh ** 2 / (2 * (fresh_count - 1)))


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def test_bound_is_four_standard_errors():
    result = compare(0.010, 50, 0.010, 200)
    assert result.bound == pytest.approx(4 * 0.010 * math.sqrt(1 / 98 + 1 / 398), rel=1e-12)
    assert result.bound == pytest.approx(0.451 * 0.010, rel=1e-3)


@pytest.mark.parametrize("library_first", [True, False])
def test_just_inside_and_just_past_in_both_orders(library_first):
    # fresh above the library and below it; the bound depends on both sigmas,
    # so the edge is found by bisection on the fresh value
    library = 0.010
    direction = 1 if library_first else -1
    low, high = 0.0, 0.01
    for _ in range(200):
        middle = (low + high) / 2
        fresh = library + direction * middle
        if abs(fresh - library) <= bound(library, fresh):
            low = middle
        else:
            high = middle
    inside = compare(library, 50, library + direction * low * (1 - 1e-9), 200)
    past = compare(library, 50, library + direction * high * (1 + 1e-9), 200)
    assert inside.passed and not past.passed


@pytest.mark.parametrize("library, fresh", [(0.020, 0.010), (0.005, 0.010)])
def test_factor_of_two_fails_either_way(library, fresh):
    assert not compare(library, 50, fresh, 200).passed


def test_equal_sigmas_pass():
    assert compare(0.010, 50, 0.010, 200).passed


@pytest.mark.parametrize("arguments, message", [
    ((math.nan, 50, 0.01, 200), "library sigma is nan"),
    ((0.01, 50, -0.01, 200), "fresh sigma is -0.01"),
    ((0.01, 1, 0.01, 200), "library sample count is 1"),
    ((0.01, 50, 0.01, True), "fresh sample count is True"),
    ((0.0, 50, 0.0, 200), "both sigmas are 0"),
])
def test_bad_comparison_input(arguments, message):
    with pytest.raises(SigmaCheckError, match=message):
        compare(*arguments)


# --------------------------------------------------------------------------
# Statistics file
# --------------------------------------------------------------------------

def statistics(tmp_path, entries=None, **top):
    entry = {"cell": CELL, "arc": "A->X", "table": "cell_rise", "slew": 0.122474,
             "load": 0.0108, "mean": 0.1, "sigma": 0.002, "early": 0.002, "late": 0.002}
    data = {"corner": "typical", "samples": 50, "seed": 1000,
            "entries": [entry] if entries is None else entries, **top}
    path = tmp_path / "guardsig_typical.json"
    path.write_text(json.dumps(data))
    return path, entry


def test_entry_found(tmp_path):
    path, _ = statistics(tmp_path)
    assert library_entry(path, CELL, "A->X", "cell_rise", 0.122474, 0.0108) == (0.002, 50, 1000)


def test_missing_entry_names_it(tmp_path):
    path, _ = statistics(tmp_path)
    with pytest.raises(SigmaCheckError, match="hold 0 entries for .* A->X cell_fall"):
        library_entry(path, CELL, "A->X", "cell_fall", 0.122474, 0.0108)


def test_entry_twice_fails(tmp_path):
    _, entry = statistics(tmp_path)
    path, _ = statistics(tmp_path, entries=[entry, entry])
    with pytest.raises(SigmaCheckError, match="hold 2 entries"):
        library_entry(path, CELL, "A->X", "cell_rise", 0.122474, 0.0108)


def test_missing_file_names_it(tmp_path):
    with pytest.raises(SigmaCheckError, match=str(tmp_path / "absent.json")):
        library_entry(tmp_path / "absent.json", CELL, "A->X", "cell_rise", 0.1, 0.01)


def test_garbled_file_names_it(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "typical", "entries": [')
    with pytest.raises(SigmaCheckError, match=f"{path} cannot be read"):
        library_entry(path, CELL, "A->X", "cell_rise", 0.1, 0.01)


def test_file_without_samples_fails(tmp_path):
    path, _ = statistics(tmp_path)
    data = json.loads(path.read_text())
    del data["samples"]
    path.write_text(json.dumps(data))
    with pytest.raises(SigmaCheckError, match="garbled"):
        library_entry(path, CELL, "A->X", "cell_rise", 0.122474, 0.0108)


def test_record_without_the_check_entry_fails(tmp_path):
    settings = configuration.load(ROOT / "configs" / "baseline.toml")
    check = settings.montecarlo.check
    full = record.read(ROOT / "grids" / "baseline.toml")
    entries = [entry for key, entry in full.entries.items()
               if key != (check.corner, check.cell, check.arc)]
    assert len(entries) == len(full.entries) - 1
    path = tmp_path / "cut.toml"
    record.write(path, full.ngspice, entries, "test")
    with pytest.raises(SigmaCheckError) as caught:
        run(settings, tmp_path / "build", record.read(path),
            Runner(tmp_path / "build", jobs=1, progress=False))
    for word in (str(path), f"corner {check.corner}", f"cell {check.cell}",
                 f"arc {check.arc}"):
        assert word in str(caught.value)
