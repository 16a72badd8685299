# --------------------------------------------------------------------------
# test_subsample.py   Monte Carlo on the fixed list of configs/ci.toml
# --------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.diff.sides import sigma_cells
from guardsig.stages import record
from guardsig.stages.characterize import run_corner
from guardsig.stages.session import Session
from test_deck_hashes import Recorder

ROOT = Path(__file__).resolve().parents[1]
CI = ROOT / "configs" / "ci.toml"
INDICES = ROOT / "grids" / "baseline.toml"
SAMPLED = ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_inputisolatch_1")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """configs/ci.toml at typical, answered with made-up measures."""
    build = tmp_path_factory.mktemp("subsample")
    settings = config.load(CI)
    runner = Recorder(build)
    outcome = run_corner(Session(settings, build, runner), settings.corner("typical"),
                         indices=record.read(INDICES), samples=50)
    return settings, outcome, [name for name, _ in runner.hashes]


def test_only_the_listed_cells_have_sigma_tables(typical):
    settings, outcome, _ = typical
    assert [cell.name for cell in outcome.cells] == list(settings.cells)
    for cell in outcome.cells:
        arcs = [arc for pin in cell.pins for arc in pin.timing]
        assert arcs, cell.name
        for arc in arcs:
            assert bool(arc.sigma) == (cell.name in SAMPLED), (cell.name, arc.related_pin)


def test_only_the_listed_cells_run_samples(typical):
    _, outcome, names = typical
    samples = [name for name in names if "/sample" in name]
    assert len(samples) == 50 * len(SAMPLED)
    assert all(name.split("/")[1] in SAMPLED for name in samples)
    assert {row["cell"] for row in outcome.statistics} == set(SAMPLED)


def test_every_cell_keeps_capacitance_and_leakage(typical):
    _, outcome, _ = typical
    for cell in outcome.cells:
        assert cell.leakage, cell.name
        assert all(pin.rise_capacitance and pin.fall_capacitance
                   for pin in cell.pins if pin.direction == "input"), cell.name


# --------------------------------------------------------------------------
# Diff side B repeats side A's samples
# --------------------------------------------------------------------------

def entry(cell, quantity):
    return ("typical", cell, "A->Y", quantity, 0.01, 0.0005)


@pytest.mark.parametrize("order", [1, -1])
def test_sigma_cells_are_those_with_sigma_entries(order):
    entries = [entry("first", "cell_rise"), entry("first", "ocv_sigma_cell_rise/late"),
               entry("second", "cell_rise"), entry("third", "ocv_sigma_cell_fall/early")]
    assert sigma_cells(dict.fromkeys(entries[::order], 0.1)) == {"first", "third"}


def test_nominal_entries_alone_have_no_sigma_cells():
    assert sigma_cells({entry("first", "cell_rise"): 0.1}) == set()
