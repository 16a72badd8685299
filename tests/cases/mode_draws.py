# --------------------------------------------------------------------------
# mode_draws.py   Monte Carlo sigma under two simulator modes
# --------------------------------------------------------------------------

# Prints, for clkinvkapwr_2 A to Y at typical at the centre of its recorded
# index, the mean and sigma of each table over the same seeds in the kit's
# mode (hsa) and in ngspice's own mode (none), and the standard error of a
# sigma. Run from the repository root after make grid:
#   .venv/bin/python tests/cases/mode_draws.py 300

from __future__ import annotations

import dataclasses
import math
import statistics
import sys
import tempfile
from pathlib import Path

from guardsig.core import config as configuration
from guardsig.spice.runner import Runner, ngspice_version
from guardsig.stages import montecarlo, record, refine
from guardsig.stages.session import Session

ROOT   = Path(__file__).resolve().parents[2]
CELL   = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CORNER = "typical"
SEED   = 3000
MODES  = ("hsa", "none")


def sample_tables(behavior: str, count: int, build: Path) -> dict[str, list[float]]:
    base = configuration.load(ROOT / "configs" / "baseline.toml")
    config = dataclasses.replace(base, simulator=dataclasses.replace(base.simulator,
                                                                     behavior=behavior))
    session = Session(config, build, Runner(build, jobs=0, progress=False))
    corner = config.corner(CORNER)
    [job] = session.arc_jobs(session.cell_context(CELL, corner), corner)

    # the recorded index, looked up under the kit's mode
    fresh = Session(base, build, session.runner)
    refine.classify(fresh, [job], corner, fresh.subset(corner.nominal),
                    record.read(ROOT / "grids" / "baseline.toml"), ngspice_version())
    if job.stale:
        raise SystemExit(f"{job.label}: {job.stale}; run make grid first")
    point = (job.index_1[len(job.index_1) // 2], job.index_2[len(job.index_2) // 2])

    # nominal value of the point, which sizes the sample windows
    [[values]] = session.run_points([(job, [point], None)], corner,
                                    session.subset(corner.nominal), "modes_nominal")
    job.points[point] = values

    seeds = range(SEED, SEED + count)
    [(results, decks)] = montecarlo.run_samples(session, [[job]], {job.label: [point]}, corner,
                                                session.subset(corner.mismatch), seeds,
                                                "modes", f"{behavior} samples")
    found = montecarlo.sample_values(session, [job], {job.label: [point]}, results, decks)
    return {key[1]: values for key, values in found.items()}


def main(count: int) -> int:
    with tempfile.TemporaryDirectory() as folder:
        tables = {mode: sample_tables(mode, count, Path(folder) / mode) for mode in MODES}
    error = 1 / math.sqrt(2 * (count - 1))
    print(f"{CELL} A->Y at {CORNER}, {count} seeds from {SEED}; standard error of a sigma "
          f"{error:.1%}")
    print(f"{'table':18} {'mode':5} {'mean (ps)':>10} {'sigma (ps)':>10}")
    for table in sorted(tables[MODES[0]]):
        for mode in MODES:
            values = tables[mode][table]
            print(f"{table:18} {mode:5} {statistics.mean(values) * 1e3:10.3f} "
                  f"{statistics.stdev(values) * 1e3:10.4f}")
        first, second = (statistics.stdev(tables[mode][table]) for mode in MODES)
        print(f"{'':18} sigma ratio {second / first:.3f}, "
              f"{abs(second / first - 1) / (error * math.sqrt(2)):.1f} standard errors apart")
    return 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 300))
