# --------------------------------------------------------------------------
# test_constraint_between.py   latch constraints between their grid points
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from guardsig.core import config, grid
from guardsig.library.arcs import read_tables
from guardsig.spice.runner import Runner
from guardsig.stages.latch import searches as latch
from guardsig.stages.latch.searches import Entry
from guardsig.stages.session import Session

ROOT     = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
LATCH    = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CONFIG   = BASELINE if LATCH in BASELINE.cells else \
    dataclasses.replace(BASELINE, cells=BASELINE.cells + (LATCH,))
CORNER   = CONFIG.corner("hot_slow")
BOUND_PCT, BOUND_PS = 5.0, 2.0

# (related, constrained) in ns. The first is the centre of the kit's first
# interval on both axes, the second a point that no split ever reaches, the
# third lies in the last interval of both axes.
POINTS = [(0.255, 0.255), (0.1, 0.3), (1.4, 1.4)]
GROUPS = [("hold", "hold_falling"), ("setup", "setup_falling")]


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    runner = Runner(tmp_path_factory.mktemp("between"), jobs=2, progress=False)
    session = Session(CONFIG, runner.build, runner)
    context = session.cell_context(LATCH, CORNER)
    subset = session.subset(CORNER.nominal)
    entries = [Entry(kind, "rise", related, constrained)
               for kind, _ in GROUPS for related, constrained in POINTS]
    return latch.search(session, context, CORNER, subset, entries)


@pytest.mark.parametrize("folder", ["lib", "release"])
@pytest.mark.parametrize("kind, group", GROUPS)
@pytest.mark.parametrize("related, constrained", POINTS)
def test_written_table_holds_between_grid_points(searched, folder, kind, group, related,
                                                 constrained):
    table = read_tables(ROOT / folder / f"guardsig_{CORNER.name}.lib")[LATCH]["D"]["SLEEP_B"][
        f"{group}.rise_constraint"]
    found = searched[Entry(kind, "rise", related, constrained)]
    interpolated = grid.interpolate(table.index_1, table.index_2, table.values, related,
                                    constrained)
    error = grid.point_error(group, related, constrained, found.value_ns, interpolated,
                             BOUND_PCT, BOUND_PS)
    assert not error.out, (
        f"{folder} {CORNER.name} {group} D rise at {related:g} by {constrained:g} ns: table "
        f"{interpolated * 1000:.2f} ps, search {found.value_ns * 1000:.2f} ps, error "
        f"{error.absolute * 1000:.2f} ps against {error.allowed * 1000:.2f} ps")
