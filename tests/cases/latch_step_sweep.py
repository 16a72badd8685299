# --------------------------------------------------------------------------
# latch_step_sweep.py   latch constraint moves at a halved step
# --------------------------------------------------------------------------

# Searches every setup, hold and pulse entry of inputisolatch_1 at every
# corner of configs/baseline.toml at latch.STEP_S and at half of it, prints
# the move of each entry in resolutions and the entry of each kind and corner
# that moves most, and writes the same to tests/cases/latch_step_sweep.json.
# Of entries that move alike the first in latch.entries() order is named.
# Run from the repository root:
#   PYTHONPATH=. .venv/bin/python tests/cases/latch_step_sweep.py --build build/latch_step_sweep

from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from guardsig.core import config as configuration
from guardsig.spice.runner import Runner, ngspice_version
from guardsig.stages.latch import searches as latch
from guardsig.stages.session import Session

ROOT   = Path(__file__).resolve().parents[2]
CELL   = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
OUTPUT = ROOT / "tests" / "cases" / "latch_step_sweep.json"
STEPS  = (latch.STEP_S, latch.STEP_S / 2)
KINDS  = ("setup", "hold", "pulse")


def sweep_corner(session: Session, corner) -> list[dict]:
    context = session.cell_context(CELL, corner)
    subset = session.subset(corner.nominal)
    entries = latch.entries()
    coarse, fine = (latch.search(session, context, corner, subset, entries, step_s=step)
                    for step in STEPS)

    # Moves are rounded to a millionth of a resolution, as the found values
    # carry float noise that would otherwise decide between equal moves.
    rows = []
    for entry in entries:
        label = latch.describe(CELL, corner.name, entry)
        resolution = coarse[entry].resolution_ns
        electrical = abs(fine[entry].electrical_ns - coarse[entry].electrical_ns) / resolution
        rows.append({"kind": entry.kind, "tag": entry.tag,
                     "coarse_ns": round(coarse[entry].value_ns, 10),
                     "fine_ns": round(fine[entry].value_ns, 10),
                     "resolution_ns": resolution,
                     "move": round(latch.step_move(label, coarse[entry], fine[entry]), 6),
                     "electrical_move": round(electrical, 6)})
    return rows


def largest(rows: list[dict], kind: str) -> dict:
    # max keeps the first of equal moves, which is latch.entries() order
    return max((row for row in rows if row["kind"] == kind), key=lambda row: row["move"])


def main() -> int:
    parser = argparse.ArgumentParser(description="latch constraint searches at two steps")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "latch_step_sweep")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    config = configuration.load(ROOT / "configs" / "baseline.toml")
    runner = Runner(arguments.build, jobs=arguments.jobs, progress=False)
    session = Session(config, runner.build, runner)

    corners, chosen = {}, []
    for corner in config.corners:
        started = time.monotonic()
        rows = sweep_corner(session, corner)
        corners[corner.name] = rows
        print(f"{corner.name}: {len(rows)} entries at two steps, "
              f"{time.monotonic() - started:.0f} s wall on {runner.jobs} jobs", file=sys.stderr)

        # every entry
        steps = [f"{step * 1e12:g} ps (ns)" for step in STEPS]
        print(f"{corner.name:9} {'entry':28} {steps[0]:>12} {steps[1]:>12} "
              f"{'move':>5} {'electrical':>10}")
        for row in rows:
            print(f"{corner.name:9} {row['tag']:28} {row['coarse_ns']:12.7f} "
                  f"{row['fine_ns']:12.7f} {row['move']:5.2f} {row['electrical_move']:10.2f}")

        # largest of each kind
        for kind in KINDS:
            row = largest(rows, kind)
            moved = sum(1 for other in rows if other["kind"] == kind and other["move"] > 0.5)
            count = sum(1 for other in rows if other["kind"] == kind)
            chosen.append({"corner": corner.name, "kind": kind, "tag": row["tag"],
                           "move": row["move"], "moved": moved, "entries": count})
            print(f"{corner.name} {kind}: largest move {row['move']:.2f} resolutions at "
                  f"{row['tag']}, {moved} of {count} entries moved")
        print()

    OUTPUT.write_text(json.dumps({
        "generator": "tests/cases/latch_step_sweep.py, run as a script",
        "cell": CELL,
        "config": "configs/baseline.toml",
        "ngspice": ngspice_version(),
        "steps_s": list(STEPS),
        "move": "absolute change of value_ns from the first step to the second, "
                "in resolutions of the search",
        "largest": chosen,
        "corners": corners,
    }, indent=1) + "\n")
    print(f"written {OUTPUT.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
