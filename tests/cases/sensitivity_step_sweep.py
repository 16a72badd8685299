# --------------------------------------------------------------------------
# sensitivity_step_sweep.py   sensitivity sigma at two largest steps
# --------------------------------------------------------------------------

# Prints, for each corner named, the wall time of the sensitivity stage of
# the CI sub-sample at the nominal decks' step fraction and at the
# sensitivity step fraction, and the entries whose sigmas moved most. Run
# from the repository root after make lib:
#   .venv/bin/python tests/cases/sensitivity_step_sweep.py typical cold_fast

from __future__ import annotations

import dataclasses
import sys
import time
from pathlib import Path

from guardsig.core import config as configuration
from guardsig.spice.runner import Runner, ngspice_version
from guardsig.stages import nominal, record, refine, sensitivity
from guardsig.stages.session import Session

ROOT = Path(__file__).resolve().parents[2]


def main(corners: list[str]) -> int:
    config = configuration.load(ROOT / "configs" / "ci.toml")
    indices = record.read(ROOT / "grids" / "baseline.toml")
    runner = Runner(ROOT / "build", jobs=config.jobs, progress=False)
    base = Session(config, ROOT / "build", runner)
    steps = (config.grid.step_fraction, config.sensitivity_step)

    for corner_name in corners:
        corner = config.corner(corner_name)
        subset = base.subset(corner.nominal)
        jobs = []
        for cell in config.montecarlo.cells:
            jobs += base.arc_jobs(base.cell_context(cell, corner), corner)
        refine.classify(base, jobs, corner, subset, indices, ngspice_version())
        nominal.recorded_points(base, jobs, corner, subset)

        # the same arcs and points at each step
        found = {}
        for fraction in steps:
            stepped = dataclasses.replace(config, sensitivity_step=fraction)
            started = time.monotonic()
            found[fraction], _ = sensitivity.run(Session(stepped, ROOT / "build", runner),
                                                 jobs, corner)
            print(f"{corner_name} step {fraction}: {time.monotonic() - started:.1f} s wall")

        moves = []
        for key, fine in found[steps[0]].items():
            coarse = found[steps[1]][key]
            for side in ("early", "late"):
                before, after = getattr(fine, side), getattr(coarse, side)
                moves.append((abs(after - before), abs(after - before) / max(before, 1e-15),
                              key, side, before, after))
        moves.sort(key=lambda move: -move[1])
        for absolute, relative, key, side, before, after in moves[:6]:
            print(f"{corner_name} {key[0]} {key[1]} slew {key[2]:g} load {key[3]:g} {side}: "
                  f"{before * 1e3:.4f} to {after * 1e3:.4f} ps ({relative:.2%})")
        print(f"{corner_name}: largest move {max(move[0] for move in moves) * 1e3:.4f} ps, "
              f"largest relative {moves[0][1]:.2%}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["typical", "cold_fast"]))
