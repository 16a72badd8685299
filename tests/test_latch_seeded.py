# --------------------------------------------------------------------------
# test_latch_seeded.py   seeded latch searches against full bisections
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.spice.runner import Runner
from guardsig.stages.latch import batches, searches as latch
from guardsig.stages.latch.searches import Entry
from guardsig.stages.session import Session

ROOT     = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
LATCH    = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CONFIG   = BASELINE if LATCH in BASELINE.cells else \
    dataclasses.replace(BASELINE, cells=BASELINE.cells + (LATCH,))
CORNER   = CONFIG.corner("typical")

# Two setup entries of one constrained slew share their reference delay.
ENTRIES = [Entry("setup", "rise", 0.255, 0.255), Entry("setup", "rise", 0.0713, 0.255),
           Entry("hold", "fall", 0.01, 1.5), Entry("pulse", "rise", 0.01, None),
           Entry("pulse", "fall", 0.1325, None)]
OFF_PS  = 50


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    runner = Runner(tmp_path_factory.mktemp("seeded"), jobs=2, progress=False)
    session = Session(CONFIG, runner.build, runner)
    context = session.cell_context(LATCH, CORNER)
    subset = session.subset(CORNER.nominal)
    return session, context, subset, latch.search(session, context, CORNER, subset, ENTRIES)


def test_seeds_on_the_boundary_give_the_full_search(bench):
    session, context, subset, full = bench
    seeds = {entry: full[entry].electrical_ns for entry in ENTRIES}
    seeded = batches.search(session, context, CORNER, subset, seeds)
    found = seeded.found
    assert seeded.moved == []
    assert seeded.checked == {entry for entry in ENTRIES if entry.kind != "pulse"}
    for entry in ENTRIES:
        assert found[entry].value_ns == pytest.approx(full[entry].value_ns, abs=1e-9), entry.tag
        # the full search takes its resolution from the bracket before it is printed
        assert found[entry].resolution_ns == pytest.approx(full[entry].resolution_ns, rel=1e-6)
        if entry.kind != "hold":
            assert found[entry].reference_delay_ns == pytest.approx(
                full[entry].reference_delay_ns, rel=1e-9), entry.tag
    batches.check(session, context, CORNER, subset, found)


@pytest.mark.parametrize("sign", [1, -1])
def test_seeds_off_the_boundary_search_again(bench, sign):
    session, context, subset, full = bench
    seeds = {entry: full[entry].electrical_ns + sign * OFF_PS / 1000 for entry in ENTRIES}
    seeded = batches.search(session, context, CORNER, subset, seeds)
    assert sorted(entry.tag for entry in seeded.moved) == sorted(entry.tag for entry in ENTRIES)
    assert seeded.checked == set()
    assert {entry: value.value_ns for entry, value in seeded.found.items()} == \
        {entry: pytest.approx(full[entry].value_ns, abs=1e-9) for entry in ENTRIES}
