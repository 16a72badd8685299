# --------------------------------------------------------------------------
# test_config.py   bench configuration reader
# --------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.core.config import ConfigError

ROOT = Path(__file__).resolve().parents[1]
BASELINE = ROOT / "configs" / "baseline.toml"
LIMITS = ROOT / "signoff" / "guardsig.limits.toml"


def edited(tmp_path, *replacements):
    text = BASELINE.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def fails(path, key_text):
    with pytest.raises(ConfigError) as caught:
        config.load(path)
    message = str(caught.value)
    assert str(path) in message
    assert key_text in message, message
    return message


# --------------------------------------------------------------------------
# Baseline
# --------------------------------------------------------------------------

def test_baseline_loads():
    baseline = config.load(BASELINE)
    assert [corner.name for corner in baseline.corners] == ["cold_fast", "typical", "hot_slow"]
    assert baseline.corner("hot_slow").temp == 150.0
    assert baseline.options == {"reltol": 1e-4, "method": "gear"}
    assert len(baseline.cells) == 5 and len(baseline.grid.slew_ns) == 7
    assert baseline.kit.liberty.is_file() and "$" not in str(baseline.kit.netlist)
    assert baseline.jobs == 0


def test_baseline_corners_match_signoff_limits():
    baseline = config.load(BASELINE)
    limits = tomllib.loads(LIMITS.read_text())
    ours = [(corner.name, corner.process, corner.vdd, corner.temp) for corner in baseline.corners]
    theirs = [(entry["name"], entry["process"], entry["vdd"], entry["temp"])
              for entry in limits["corner"]]
    assert ours == theirs


def test_unknown_corner_name():
    baseline = config.load(BASELINE)
    with pytest.raises(ConfigError, match=r"baseline\.toml: no corner named warm_slow"):
        baseline.corner("warm_slow")


# --------------------------------------------------------------------------
# Keys and types
# --------------------------------------------------------------------------

@pytest.mark.parametrize("replacement, key_text", [
    (("jobs = 0\n", "jobs = 0\nworkers = 2\n"), "unknown key workers"),
    (("step_fraction  = 0.02\n", "step_fraction  = 0.02\nstep_count = 4\n"),
     "unknown key grid.step_count"),
    (("temp     = 25\n", "temp     = 25\nvoltage  = 1.8\n"), 'corner "typical": unknown key voltage'),
])
def test_unknown_key(tmp_path, replacement, key_text):
    fails(edited(tmp_path, replacement), key_text)


@pytest.mark.parametrize("replacement, key_text", [
    (("jobs = 0\n", ""), "missing key jobs"),
    (("step_fraction  = 0.02\n", ""), "missing key grid.step_fraction"),
    (("temp     = 25\n", ""), 'corner "typical": missing key temp'),
    (('mismatch = "ss_mm"\n', ""), 'corner "hot_slow": missing key mismatch'),
])
def test_missing_key(tmp_path, replacement, key_text):
    fails(edited(tmp_path, replacement), key_text)


@pytest.mark.parametrize("replacement, key_text", [
    (("jobs = 0\n", 'jobs = "2"\n'), "key jobs must be of type int, not str"),
    (("jobs = 0\n", "jobs = 2.0\n"), "key jobs must be of type int, not float"),
    (("split_ps       = 1.0", 'split_ps       = "1 ps"'),
     "key grid.split_ps must be of type float"),
    (("vdd      = 1.80", 'vdd      = "1.80"'),
     'corner "typical": key vdd must be of type float, not str'),
    (('name     = "hot_slow"', "name     = 150"), "key corner[2].name must be of type str"),
])
def test_wrong_type(tmp_path, replacement, key_text):
    fails(edited(tmp_path, replacement), key_text)


@pytest.mark.parametrize("replacement, key_text", [
    (("jobs = 0\n", "jobs = true\n"), "key jobs must be of type int, not bool"),
    (("vdd      = 1.98", "vdd      = true"),
     'corner "cold_fast": key vdd must be of type float, not bool'),
    (("temp     = 150", "temp     = false"),
     'corner "hot_slow": key temp must be of type float, not bool'),
    (("start_loads    = 7", "start_loads    = true"), "key grid.start_loads must be of type int"),
    (("slew_ns        = [0.01,", "slew_ns        = [true,"), "key grid.slew_ns"),
    (("reltol = 1e-4", "reltol = true"), "key simulator.options.reltol"),
])
def test_bool_is_not_a_number(tmp_path, replacement, key_text):
    fails(edited(tmp_path, replacement), key_text)


def test_table_expected(tmp_path):
    path = edited(tmp_path, ('[cells]\nnames = [', '[cells.names]\nfirst = ['))
    fails(path, "key cells.names must be of type list, not dict")


# --------------------------------------------------------------------------
# Unreadable files
# --------------------------------------------------------------------------

def test_garbled_toml(tmp_path):
    path = edited(tmp_path, ("[grid]\n", "[grid\n"))
    fails(path, str(path))


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    fails(path, "no such configuration file")


def test_folder_in_place_of_a_file(tmp_path):
    fails(tmp_path, "cannot read the file")


def test_not_utf8(tmp_path):
    path = tmp_path / "latin.toml"
    path.write_bytes(BASELINE.read_bytes().replace(b"# PVT corners", b"# PVT corners \xb0C"))
    fails(path, "not UTF-8 text")


def test_unset_variable_in_kit_path(tmp_path, monkeypatch):
    monkeypatch.delenv("GUARDSIG_NOKIT_ROOT", raising=False)
    path = edited(tmp_path, ('lef     = "$PDK_ROOT', 'lef     = "$GUARDSIG_NOKIT_ROOT'))
    message = fails(path, "unset environment variable")
    assert "$GUARDSIG_NOKIT_ROOT/sky130A/libs.ref" in message


def test_unset_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    fails(BASELINE, "unset environment variable in $PDK_ROOT")


# --------------------------------------------------------------------------
# Value limits
# --------------------------------------------------------------------------

SLEWS = "slew_ns        = [0.01, 0.0230506, 0.0531329,"


@pytest.mark.parametrize("slews", [
    "slew_ns        = [0.0230506, 0.01, 0.0531329,",
    "slew_ns        = [0.01, 0.0531329, 0.0531329,",
    "slew_ns        = [0.0, 0.0230506, 0.0531329,",
])
def test_slews_not_increasing_or_not_positive(tmp_path, slews):
    path = edited(tmp_path, (SLEWS, slews))
    fails(path, "key grid.slew_ns must be positive and strictly increasing")


def test_search_loads_not_increasing(tmp_path):
    path = edited(tmp_path, ("[0.0005, 0.002, 0.008,", "[0.0005, 0.008, 0.002,"))
    fails(path, "key grid.load_search_pf must be positive and strictly increasing")


def test_empty_slews(tmp_path):
    text = BASELINE.read_text()
    text = re.sub(r"slew_ns\s*=\s*\[[^\]]*\]", "slew_ns = []", text)
    path = tmp_path / "case.toml"
    path.write_text(text)
    fails(path, "key grid.slew_ns must be a non-empty array of numbers")


@pytest.mark.parametrize("old, bad, good, key_text", [
    ("vdd      = 1.62", "vdd      = 0.0", "vdd      = 0.001",
     'corner "hot_slow": vdd must be positive, got 0'),
    ("jobs = 0\n", "jobs = -1\n", "jobs = 1\n", "key jobs must be 0"),
    ("step_fraction  = 0.02", "step_fraction  = 1.0", "step_fraction  = 0.999",
     "key grid.step_fraction must lie between 0 and 1"),
    ("step_fraction  = 0.02", "step_fraction  = 0.0", "step_fraction  = 0.001",
     "key grid.step_fraction must lie between 0 and 1"),
    ("load_min_pf    = 0.0005", "load_min_pf    = 0.0", "load_min_pf    = 1e-6",
     "key grid.load_min_pf must be positive"),
    ("max_points     = 15", "max_points     = 6", "max_points     = 7",
     "key grid.max_points must be at least"),
    ("start_loads    = 7", "start_loads    = 1", "start_loads    = 2",
     "key grid.max_points must be at least"),
    ("split_pct      = 2.5", "split_pct      = 0.0", "split_pct      = 0.001",
     "key grid.split_pct must be positive"),
    ("split_ps       = 1.0", "split_ps       = -0.001", "split_ps       = 0.001",
     "key grid.split_ps must be positive"),
])
def test_value_just_past_and_just_within(tmp_path, old, bad, good, key_text):
    fails(edited(tmp_path, (old, bad)), key_text)
    assert config.load(edited(tmp_path, (old, good))).path.name == "case.toml"


@pytest.mark.parametrize("old, new, key_text", [
    ("vdd      = 1.62", "vdd      = nan", 'corner "hot_slow": key vdd'),
    ("temp     = 150", "temp     = inf", 'corner "hot_slow": key temp'),
    ("load_min_pf    = 0.0005", "load_min_pf    = nan", "grid.load_min_pf"),
    ("split_pct      = 2.5", "split_pct      = nan", "grid.split_pct"),
    ("0.650743, 1.5]", "0.650743, inf]", "grid.slew_ns"),
])
def test_value_not_finite(tmp_path, old, new, key_text):
    fails(edited(tmp_path, (old, new)), key_text)


def test_duplicate_corner_names(tmp_path):
    path = edited(tmp_path, ('name     = "hot_slow"', 'name     = "typical"'))
    fails(path, 'corner "typical" is given twice')


def test_corner_without_a_name_named_by_position(tmp_path):
    fails(edited(tmp_path, ('name     = "hot_slow"\n', "")), "missing key corner[2].name")


def test_duplicate_cells(tmp_path):
    path = edited(tmp_path, ('"sky130_fd_sc_hd__lpflow_clkinvkapwr_2",',
                             '"sky130_fd_sc_hd__lpflow_isobufsrc_8",'))
    fails(path, "key cells.names lists sky130_fd_sc_hd__lpflow_isobufsrc_8 twice")


def test_empty_cells(tmp_path):
    text = re.sub(r"names = \[[^\]]*\]", "names = []", BASELINE.read_text())
    path = tmp_path / "case.toml"
    path.write_text(text)
    fails(path, "key cells.names: the cells list is empty")


def test_cell_not_a_string(tmp_path):
    path = edited(tmp_path, ('"sky130_fd_sc_hd__lpflow_clkinvkapwr_2",', "7,"))
    fails(path, "key cells.names[3] must be a cell name string, not int 7")


# --------------------------------------------------------------------------
# Monte Carlo
# --------------------------------------------------------------------------

@pytest.mark.parametrize("count, good", [(49, False), (50, True), (200, True), (201, False)])
def test_sample_count_limits(tmp_path, count, good):
    path = edited(tmp_path, ("[montecarlo]\nsamples = 50\n", f"[montecarlo]\nsamples = {count}\n"))
    if good:
        assert config.load(path).montecarlo.samples == count
    else:
        fails(path, "montecarlo.samples must lie between 50 and 200")


@pytest.mark.parametrize("count, good", [(49, False), (201, False), (50, True)])
def test_check_sample_count_limits(tmp_path, count, good):
    path = edited(tmp_path, ("samples = 200\n", f"samples = {count}\n"))
    if good:
        assert config.load(path).montecarlo.check.samples == count
    else:
        fails(path, "montecarlo.check.samples must lie between 50 and 200")


def test_missing_base_seed(tmp_path):
    fails(edited(tmp_path, ("seed    = 1000\n", "")), "missing key montecarlo.seed")


@pytest.mark.parametrize("seed, good", [(0, False), (1, True), (2**31 - 50, True),
                                        (2**31 - 49, False)])
def test_seed_range(tmp_path, seed, good):
    path = edited(tmp_path, ("seed    = 1000\n", f"seed    = {seed}\n"))
    if good:
        assert config.load(path).montecarlo.seed == seed
    else:
        fails(path, "montecarlo.seed must lie between 1 and 2147483598 for 50 samples")


@pytest.mark.parametrize("seed, good", [(1049, False), (1050, True), (801, False), (800, True)])
def test_check_seeds_must_be_fresh(tmp_path, seed, good):
    # library seeds 1000 to 1049; check seeds run from seed to seed + 199
    path = edited(tmp_path, ("seed    = 500000\n", f"seed    = {seed}\n"))
    if good:
        assert config.load(path).montecarlo.check.seed == seed
    else:
        fails(path, "montecarlo.check.seed overlaps the library's seeds 1000 to 1049")


@pytest.mark.parametrize("old, new, key_text", [
    ('corner  = "typical"\ncell', 'corner  = "warm"\ncell', "montecarlo.check.corner names no"),
    ('table   = "cell_rise"', 'table   = "cell_rose"', "montecarlo.check.table must be one"),
    ('arc     = "A->Y"', 'arc     = "A"', "montecarlo.check.arc must read"),
])
def test_bad_check_entry(tmp_path, old, new, key_text):
    fails(edited(tmp_path, (old, new)), key_text)


# --------------------------------------------------------------------------
# Cross-check
# --------------------------------------------------------------------------

CROSS = "[crosscheck]\nsamples = 50\nseed    = 2207\n"


def crosscheck(tmp_path, samples=50, seed=2207, *replacements):
    return edited(tmp_path, (CROSS, f"[crosscheck]\nsamples = {samples}\nseed    = {seed}\n"),
                  *replacements)


def test_baseline_crosscheck():
    settings = config.load(BASELINE).crosscheck
    assert (settings.samples, settings.seed) == (50, 2207)


@pytest.mark.parametrize("old, new, key_text", [
    (CROSS, "", "missing key crosscheck"),
    (CROSS, "[crosscheck]\nseed    = 2207\n", "missing key crosscheck.samples"),
    (CROSS, "[crosscheck]\nsamples = 50\n", "missing key crosscheck.seed"),
    (CROSS, CROSS + "spread  = 3\n", "unknown key crosscheck.spread"),
    (CROSS, "[[crosscheck]]\nsamples = 50\nseed    = 2207\n", "key crosscheck must be a table"),
    ("seed    = 2207\n", 'seed    = "2207"\n', "key crosscheck.seed must be of type int"),
    ("seed    = 2207\n", "seed    = true\n", "key crosscheck.seed must be of type int"),
    ("[crosscheck]\nsamples = 50\n", "[crosscheck]\nsamples = 50.0\n",
     "key crosscheck.samples must be of type int"),
])
def test_garbled_crosscheck(tmp_path, old, new, key_text):
    fails(edited(tmp_path, (old, new)), key_text)


@pytest.mark.parametrize("count, good", [(49, False), (50, True), (200, True), (201, False)])
def test_crosscheck_sample_count_limits(tmp_path, count, good):
    path = crosscheck(tmp_path, samples=count)
    if good:
        assert config.load(path).crosscheck.samples == count
    else:
        fails(path, f"key crosscheck.samples must lie between 50 and 200, got {count}")


@pytest.mark.parametrize("samples, seed, good", [
    (50, 950, True),      # 950 to 999
    (50, 951, False),     # last seed 1000
    (50, 1150, False),    # last seed 1199
    (50, 1199, False),    # first seed 1199
    (50, 1200, True),
    (200, 800, True),     # 800 to 999
    (200, 801, False),
    (200, 1200, True),
])
def test_crosscheck_apart_from_the_library(tmp_path, samples, seed, good):
    # The library's seeds run 1000 to 1199, room for its largest sample count.
    path = crosscheck(tmp_path, samples, seed)
    if good:
        assert config.load(path).crosscheck.seed == seed
    else:
        fails(path, "key crosscheck.seed overlaps the seeds 1000 to 1199 of montecarlo.seed")


@pytest.mark.parametrize("base, good", [(2007, True), (2008, False), (2256, False),
                                        (2257, True)])
def test_library_range_is_two_hundred_at_fifty_samples(tmp_path, base, good):
    # montecarlo.samples stays 50; the cross-check keeps 2207 to 2256
    path = edited(tmp_path, ("seed    = 1000\n", f"seed    = {base}\n"))
    if good:
        assert config.load(path).montecarlo.seed == base
    else:
        fails(path, f"overlaps the seeds {base} to {base + 199} of montecarlo.seed")


@pytest.mark.parametrize("samples, seed, good", [
    (50, 499950, True),   # 499950 to 499999
    (50, 499951, False),  # last seed 500000
    (50, 500199, False),  # first seed 500199
    (50, 500200, True),
    (200, 499800, True),
    (200, 499801, False),
])
def test_crosscheck_apart_from_the_check_seeds(tmp_path, samples, seed, good):
    path = crosscheck(tmp_path, samples, seed)
    if good:
        assert config.load(path).crosscheck.seed == seed
    else:
        fails(path, "key crosscheck.seed overlaps the seeds 500000 to 500199 of "
                    "montecarlo.check.seed")


def test_check_seeds_follow_their_sample_count(tmp_path):
    # 50 check samples from 500000 end at 500049
    check = ("samples = 200\nseed    = 500000\n", "samples = 50\nseed    = 500000\n")
    assert config.load(crosscheck(tmp_path, 50, 500050, check)).crosscheck.seed == 500050
    fails(crosscheck(tmp_path, 50, 500049, check), "overlaps the seeds 500000 to 500049")


@pytest.mark.parametrize("samples, seed, good", [
    (50, 0, False),
    (50, -5, False),
    (50, 1, True),
    (50, 2**31 - 50, True),
    (50, 2**31 - 49, False),
    (200, 2**31 - 200, True),
    (200, 2**31 - 199, False),
])
def test_crosscheck_seed_range(tmp_path, samples, seed, good):
    path = crosscheck(tmp_path, samples, seed)
    if good:
        assert config.load(path).crosscheck.seed == seed
    else:
        fails(path, f"key crosscheck.seed must lie between 1 and {2**31 - samples} for "
                    f"{samples} samples")


# --------------------------------------------------------------------------
# Monte Carlo cells
# --------------------------------------------------------------------------

CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_8"


def with_sampled(tmp_path, cells: str):
    return edited(tmp_path, ("seed    = 1000\n", f"seed    = 1000\ncells   = {cells}\n"))


def test_sampled_cells_default_to_every_cell():
    baseline = config.load(BASELINE)
    assert baseline.montecarlo.cells == baseline.cells


def test_sampled_cells_keep_their_order(tmp_path):
    path = with_sampled(tmp_path, f'["{ISOBUF}", "{CLKINV}"]')
    assert config.load(path).montecarlo.cells == (ISOBUF, CLKINV)


def test_ci_samples_the_fixed_list():
    ci = config.load(ROOT / "configs" / "ci.toml")
    assert ci.montecarlo.cells == (CLKINV, "sky130_fd_sc_hd__lpflow_inputisolatch_1")
    assert ci.cells == config.load(BASELINE).cells
    assert (ci.montecarlo.check.cell, ci.montecarlo.check.arc, ci.montecarlo.check.corner) == \
        (CLKINV, "A->Y", "typical")


@pytest.mark.parametrize("cells, key_text", [
    ("[]", "key montecarlo.cells: the cells list is empty"),
    (f'["{CLKINV}", "{CLKINV}"]', f"key montecarlo.cells lists {CLKINV} twice"),
    ('["sky130_fd_sc_hd__lpflow_nocell_1"]', "names sky130_fd_sc_hd__lpflow_nocell_1, which is"),
    ("[7]", "key montecarlo.cells[0] must be a cell name string"),
    (f'"{CLKINV}"', "key montecarlo.cells must be of type list"),
])
def test_bad_sampled_cells(tmp_path, cells, key_text):
    fails(with_sampled(tmp_path, cells), key_text)


def test_check_cell_must_be_sampled(tmp_path):
    fails(with_sampled(tmp_path, f'["{ISOBUF}"]'),
          f"key montecarlo.check.cell is not in montecarlo.cells ({CLKINV})")


# --------------------------------------------------------------------------
# Windows
# --------------------------------------------------------------------------

@pytest.mark.parametrize("margin, good", [(0, True), (-0.001, False), (1.0, True), (1.001, False)])
def test_margin_limits(tmp_path, margin, good):
    path = edited(tmp_path, ("margin       = 0.05\n", f"margin       = {margin}\n"))
    if good:
        assert config.load(path).windows.margin == margin
    else:
        fails(path, "key windows.margin must lie between 0 and 1")


@pytest.mark.parametrize("every, good", [(1, True), (0, False), (7, True)])
def test_coarse_every_limit(tmp_path, every, good):
    path = edited(tmp_path, ("coarse_every = 3\n", f"coarse_every = {every}\n"))
    if good:
        assert config.load(path).windows.coarse_every == every
    else:
        fails(path, "key windows.coarse_every must be 1 (every point) or more, got 0")


@pytest.mark.parametrize("old, new, key_text", [
    ("margin       = 0.05\n", 'margin       = "0.05"\n', "key windows.margin must be of type float"),
    ("coarse_every = 3\n", "coarse_every = 3.0\n", "key windows.coarse_every must be of type int"),
    ("coarse_every = 3\n", "coarse_every = true\n", "key windows.coarse_every must be of type int"),
    ("coarse_every = 3\n", "", "missing key windows.coarse_every"),
    ("coarse_every = 3\n", "coarse_every = 3\nspan = 2\n", "unknown key windows.span"),
])
def test_garbled_windows(tmp_path, old, new, key_text):
    fails(edited(tmp_path, (old, new)), key_text)


# --------------------------------------------------------------------------
# Sensitivity step
# --------------------------------------------------------------------------

@pytest.mark.parametrize("value, good", [("0.0", False), ("1e-9", True), ("0.999", True),
                                         ("1.0", False), ("-0.04", False)])
def test_sensitivity_step_limits(tmp_path, value, good):
    path = edited(tmp_path, ("step_fraction = 0.04\n", f"step_fraction = {value}\n"))
    if good:
        assert config.load(path).sensitivity_step == float(value)
    else:
        fails(path, "key sensitivity.step_fraction must lie between 0 and 1")


def test_sensitivity_step_missing_or_garbled(tmp_path):
    fails(edited(tmp_path, ("[sensitivity]\nstep_fraction = 0.04\n", "")),
          "missing key sensitivity")
    fails(edited(tmp_path, ("step_fraction = 0.04\n", 'step_fraction = "fine"\n')),
          "key sensitivity.step_fraction must be of type float")


# --------------------------------------------------------------------------
# Simulator mode
# --------------------------------------------------------------------------

def test_baseline_mode_is_the_kits():
    baseline = config.load(BASELINE)
    simulator = baseline.simulator
    spinit = (baseline.kit.models.parent / "spinit").read_text()
    kit_lines = [line for line in spinit.splitlines() if line.startswith("set ")]
    assert simulator.init.splitlines() == kit_lines + ["set num_threads=1"]
    assert simulator.mode == ("* simulator mode in the .spiceinit beside this deck: "
                              "set ngbehavior=hsa; set ng_nomodcheck; set num_threads=1")


@pytest.mark.parametrize("behavior, model_check, lines", [
    ("none", False, ["set ng_nomodcheck", "set num_threads=1"]),
    ("hs", True, ["set ngbehavior=hs", "set num_threads=1"]),
    ("none", True, ["set num_threads=1"]),
])
def test_initialisation_lines(behavior, model_check, lines):
    simulator = config.Simulator(options={}, behavior=behavior, model_check=model_check)
    assert simulator.init == "\n".join(lines) + "\n"


@pytest.mark.parametrize("replacement, key_text", [
    (('behavior    = "hsa"\n', ""), "missing key simulator.behavior"),
    (("model_check = false\n", ""), "missing key simulator.model_check"),
    (('behavior    = "hsa"', 'behavior    = "hspice"'), "key simulator.behavior must be one of"),
    (('behavior    = "hsa"', 'behavior    = "HSA"'), "key simulator.behavior must be one of"),
    (('behavior    = "hsa"', 'behavior    = ""'), "key simulator.behavior must be one of"),
    (('behavior    = "hsa"', "behavior    = 1"), "key simulator.behavior must be of type str"),
    (("model_check = false", 'model_check = "no"'), "key simulator.model_check must be of type bool"),
    (("model_check = false", "model_check = 0"), "key simulator.model_check must be of type bool"),
])
def test_bad_mode(tmp_path, replacement, key_text):
    fails(edited(tmp_path, replacement), key_text)
