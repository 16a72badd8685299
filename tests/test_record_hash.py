# --------------------------------------------------------------------------
# test_record_hash.py   what makes an entry of the record stale
# --------------------------------------------------------------------------

import dataclasses
import re
import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from guardsig import cli
from guardsig.core import config as configuration
from guardsig.spice import decks
from guardsig.spice.runner import Runner, deck_key
from guardsig.stages import characterize, record, refine
from guardsig.stages.session import CharacterizeError, Session, Subsets

ROOT      = Path(__file__).resolve().parents[1]
BASELINE  = configuration.load(ROOT / "configs" / "baseline.toml")
COMMITTED = ROOT / "grids" / "baseline.toml"
TWO_CELLS = ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")


def hashes(config, build: Path, deck_keys: bool = False, corners=None) -> dict:
    """Record hash of every corner, cell and arc, or the keys of their search decks."""
    session = Session(config, build, Runner(build, jobs=1, progress=False))
    found = {}
    for corner in config.corners:
        if corners is not None and corner.name not in corners:
            continue
        subset = session.subset(corner.nominal)
        _, jobs = session.corner_jobs(corner, list(config.cells))
        for job in jobs:
            key = (corner.name, job.label)
            if deck_keys:
                pieces, _ = refine.chunks(refine.search_work(session, [job]))
                found[key] = [deck_key(deck) for deck in session.decks(pieces, corner, subset,
                                                                      "search")]
            else:
                found[key] = refine.input_hash(session, job, corner, subset)
    return found


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    return hashes(BASELINE, tmp_path_factory.mktemp("baseline"))


# A template, window setting or constant shapes every corner alike, so
# those cases hash the arcs of one corner.
ONE = ("typical",)


def of_one(found: dict) -> dict:
    return {key: value for key, value in found.items() if key[0] in ONE}


def edited_templates(tmp_path: Path, name: str) -> Path:
    folder = tmp_path / "decks"
    shutil.copytree(refine.TEMPLATE_FOLDER, folder)
    path = folder / name
    path.write_text(path.read_text() + "* edited\n")
    return folder


def with_mode(**changes):
    return dataclasses.replace(BASELINE,
                               simulator=dataclasses.replace(BASELINE.simulator, **changes))


# --------------------------------------------------------------------------
# Templates
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sample.sp", "sensitivity.sp", "constraint.sp"])
def test_template_of_no_recorded_deck_keeps_every_hash(baseline, tmp_path, monkeypatch, name):
    monkeypatch.setattr(refine, "TEMPLATE_FOLDER", edited_templates(tmp_path, name))
    assert hashes(BASELINE, tmp_path / "build", corners=ONE) == of_one(baseline)


@pytest.mark.parametrize("name", ["arc.sp", "window.sp"])
def test_template_of_recorded_decks_changes_every_hash(baseline, tmp_path, monkeypatch, name):
    monkeypatch.setattr(refine, "TEMPLATE_FOLDER", edited_templates(tmp_path, name))
    changed = hashes(BASELINE, tmp_path / "build", corners=ONE)
    assert changed and changed.keys() == of_one(baseline).keys()
    assert all(changed[key] != baseline[key] for key in changed)


def test_missing_template_fails(tmp_path, monkeypatch):
    folder = edited_templates(tmp_path, "arc.sp")
    (folder / "window.sp").unlink()
    monkeypatch.setattr(refine, "TEMPLATE_FOLDER", folder)
    with pytest.raises(FileNotFoundError, match="window.sp"):
        refine.template_digests()


# --------------------------------------------------------------------------
# Mode, windows and constants
# --------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [{"behavior": "none"}, {"behavior": "hs"},
                                     {"model_check": True}],
                         ids=["no mode", "hs", "model check"])
def test_mode_changes_every_hash(baseline, tmp_path, changes):
    changed = hashes(with_mode(**changes), tmp_path / "build")
    assert all(changed[key] != baseline[key] for key in baseline)


def test_mode_changes_every_deck_key(tmp_path):
    before = hashes(BASELINE, tmp_path / "before", deck_keys=True)
    after = hashes(with_mode(behavior="none"), tmp_path / "after", deck_keys=True)
    assert before.keys() == after.keys()
    for key, keys in before.items():
        assert keys and not set(keys) & set(after[key]), key


@pytest.mark.parametrize("windows", [{"margin": 0.06}, {"coarse_every": 2}])
def test_window_settings_change_every_hash(baseline, tmp_path, windows):
    config = dataclasses.replace(BASELINE,
                                 windows=dataclasses.replace(BASELINE.windows, **windows))
    changed = hashes(config, tmp_path / "build", corners=ONE)
    assert changed and all(changed[key] != baseline[key] for key in changed)


@pytest.mark.parametrize("name", ["START_S", "STEP_FLOOR_S", "COARSE_STEPS", "COUNT_FACTOR",
                                  "COUNT_MARGIN"])
def test_step_and_count_constants_change_every_hash(baseline, tmp_path, monkeypatch, name):
    monkeypatch.setattr(decks, name, getattr(decks, name) * 2)
    changed = hashes(BASELINE, tmp_path / "build", corners=ONE)
    assert changed and all(changed[key] != baseline[key] for key in changed)


# --------------------------------------------------------------------------
# The committed record
# --------------------------------------------------------------------------

def stale_of(config, build: Path) -> list[str]:
    session = Session(config, build, Runner(build, jobs=1, progress=False))
    return characterize.stale_entries(session, list(config.corners), record.read(COMMITTED))


def test_committed_record_is_fresh(tmp_path):
    assert stale_of(BASELINE, tmp_path / "build") == []


def test_fewer_cells_find_the_same_hashes(baseline, tmp_path):
    fewer = hashes(dataclasses.replace(BASELINE, cells=TWO_CELLS), tmp_path / "build")
    assert fewer and all(fewer[key] == baseline[key] for key in fewer)
    assert stale_of(dataclasses.replace(BASELINE, cells=TWO_CELLS), tmp_path / "build") == []


# --------------------------------------------------------------------------
# make lib on a stale record
# --------------------------------------------------------------------------

def test_record_fresh_stops_on_stale_entries(tmp_path):
    config = tmp_path / "mode.toml"
    config.write_text(f'base = "{ROOT / "configs" / "baseline.toml"}"\n\n'
                      '[simulator]\nbehavior = "none"\n')
    build = tmp_path / "build"
    result = CliRunner().invoke(cli.main, ["characterize", str(config), "--build", str(build),
                                           "--record", str(COMMITTED), "--record-fresh",
                                           "--jobs", "1", "--quiet"])
    assert result.exit_code != 0
    committed = record.read(COMMITTED)
    entries, constraints = committed.entries, committed.constraints
    assert constraints
    assert f"{len(entries) + len(constraints)} entries of {COMMITTED} are stale" in result.output
    for corner, cell, arc in entries:
        assert f"{corner} {cell}/{arc}: the hash of its starting decks differs" in result.output
    for corner, cell, group, table in constraints:
        assert f"{corner} {cell}/{group}.{table}: the hash of its starting decks differs" \
            in result.output
    assert "make grid" in result.output
    assert not (build / "cache").exists() and not list(build.rglob("*.lib"))


# --------------------------------------------------------------------------
# Subsets of one cell's devices
# --------------------------------------------------------------------------

def test_each_cell_gets_a_subset_of_its_own_devices(tmp_path):
    session = Session(BASELINE, tmp_path, Runner(tmp_path, jobs=1, progress=False))
    subsets = session.subset("tt")
    latch = subsets.of("sky130_fd_sc_hd__lpflow_inputisolatch_1").read_text()
    inverter = subsets.of("sky130_fd_sc_hd__lpflow_clkinvkapwr_2").read_text()
    definition = re.compile(r"^\.subckt\s+sky130_fd_pr__special_nfet_01v8\s", re.M | re.I)
    assert definition.search(latch) and not definition.search(inverter)
    assert inverter.splitlines()[1] == \
        "* devices sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt"
    assert subsets.of(TWO_CELLS[0]) == subsets.of(TWO_CELLS[1])
    assert session.subset("tt") is subsets


def test_cell_without_a_subset_fails():
    subsets = Subsets.whole("tt", Path("full.spice"), ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2"])
    assert subsets.of("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") == Path("full.spice")
    with pytest.raises(CharacterizeError, match="section tt holds the devices of nokit_cell"):
        subsets.of("nokit_cell")
