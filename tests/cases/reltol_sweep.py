# --------------------------------------------------------------------------
# reltol_sweep.py   reltol sweep of isobufsrc_8 nominal tables
# --------------------------------------------------------------------------

# Generates the result tables of doc/reltol_sweep.rst on standard output and
# every compared entry in BUILD/sweep.csv. Run from the repository root:
#   .venv/bin/python tests/cases/reltol_sweep.py --build build/reltol --jobs 3

from __future__ import annotations

import argparse
import csv
import dataclasses
import sys
from pathlib import Path

from guardsig.core import config as configuration
from guardsig.core.names import TABLES
from guardsig.library.arcs import read_tables
from guardsig.spice.runner import Runner
from guardsig.stages import record, refine
from guardsig.stages.characterize import run_corner
from guardsig.stages.session import Session

ROOT = Path(__file__).resolve().parents[2]

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
CORNER = "typical"
RELTOLS = (1e-4, 1e-3, 3e-3, 1e-2, 3e-2, 0.04, 0.05, 0.06, 0.07, 0.1, 0.2, 0.3)
LIMIT_PCT = 1.0
LIMIT_PS = 0.5


class SweepError(Exception):
    pass


# --------------------------------------------------------------------------
# One reltol
# --------------------------------------------------------------------------

def swept_config(base: configuration.Config, reltol: float) -> configuration.Config:
    if base.options.get("reltol") == reltol:
        return base
    simulator = dataclasses.replace(base.simulator, options={**base.options, "reltol": reltol})
    return dataclasses.replace(base, simulator=simulator)


def rehashed(indices: record.Record, bench: Session, corner) -> tuple[record.Record, dict]:
    """The record with this configuration's own hash on the cell's entries.

    A changed option changes the hash, and characterize would refine a stale
    entry again. The sweep must compare on the recorded points, so the entries
    are given the hash that classify computes and keep their indices.
    """
    subset = bench.subset(corner.nominal)
    context = bench.cell_context(CELL, corner)
    entries = dict(indices.entries)
    as_recorded = {}
    for job in bench.arc_jobs(context, corner):
        entry = indices.lookup(corner.name, CELL, job.arc)
        if entry is None:
            raise SweepError(f"{indices.path} has no entry for {CELL} {job.arc} at {corner.name}")
        own = refine.input_hash(bench, job, corner, subset)
        as_recorded[job.arc] = own == entry.hash
        entries[entry.key] = dataclasses.replace(entry, hash=own)
    return dataclasses.replace(indices, entries=entries), as_recorded


def tables_of(outcome, time_scale: float) -> dict:
    """Nominal entries in ps, keyed (arc, table, slew, load)."""
    values = {}
    cells = [cell for cell in outcome.cells if cell.name == CELL]
    if len(cells) != 1:
        raise SweepError(f"characterize returned {len(cells)} results for {CELL}")
    for pin in cells[0].pins:
        if pin.left_out:
            raise SweepError(f"{CELL} pin {pin.name}: arcs left out {pin.left_out}")
        for arc in pin.timing:
            name = f"{arc.related_pin}->{pin.name}"
            for table_name in TABLES:
                table = getattr(arc, table_name)
                for i, slew in enumerate(table.index_1):
                    for j, load in enumerate(table.index_2):
                        values[(name, table_name, slew, load)] = \
                            table.values[i][j] * time_scale * 1e12
    return values


def run_one(base, indices, reltol: float, build: Path, jobs: int) -> dict:
    config = swept_config(base, reltol)
    folder = build / f"reltol_{reltol:g}"
    bench = Session(config, folder, Runner(folder, jobs=jobs, progress=False))
    corner = config.corner(CORNER)
    patched, as_recorded = rehashed(indices, bench, corner)

    outcome = run_corner(bench, corner, cells=[CELL], indices=patched, samples=0)

    if outcome.stale:
        raise SweepError(f"reltol {reltol:g}: entries refined again {outcome.stale}")
    for entry in outcome.entries:
        kept = indices.lookup(entry.corner, entry.cell, entry.arc)
        if entry.index_1 != kept.index_1 or entry.index_2 != kept.index_2:
            raise SweepError(f"reltol {reltol:g}: {entry.cell} {entry.arc} left its "
                             f"recorded index")
    return {"reltol": reltol, "values": tables_of(outcome, bench.time_scale),
            "time_scale": bench.time_scale,
            "stage": outcome.stages["nominal"], "as_recorded": as_recorded}


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def limit_ps(base_ps: float) -> float:
    return max(abs(base_ps) * LIMIT_PCT / 100, LIMIT_PS)


def compare(base: dict, swept: dict, group) -> dict:
    """Per group of entries: the entry of largest shift over its limit, and moved counts."""
    if set(base) != set(swept):
        raise SweepError(f"entries differ: {sorted(set(base) ^ set(swept))[:4]}")
    groups = {}
    for key, value in base.items():
        shift = swept[key] - value
        ratio = abs(shift) / limit_ps(value)
        summary = groups.setdefault(group(key), {"entries": 0, "moved": 0, "clear": 0,
                                                 "worst": None, "largest_ps": 0.0,
                                                 "moved_shifts": []})
        summary["entries"] += 1
        summary["moved"] += ratio > 1
        summary["clear"] += ratio > 2
        summary["largest_ps"] = max(summary["largest_ps"], abs(shift))
        if ratio > 1:
            summary["moved_shifts"].append(shift)
        if summary["worst"] is None or ratio > summary["worst"]["ratio"]:
            summary["worst"] = {"key": key, "base": value, "shift": shift, "ratio": ratio}
    return groups


def lines_of(headers: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(item) for item in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(item.ljust(width) for item, width in zip(headers, widths)).rstrip(),
           rule]
    out += ["  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip()
            for row in rows]
    return out + [rule]


def committed_check(base: dict, path: Path, time_scale: float) -> str:
    """The baseline run against the committed library sample that the fault's
    diff reads; the sample prints seven significant digits."""
    tables = read_tables(path)[CELL]
    largest, where = 0.0, None
    for pin, arcs in tables.items():
        for related, groups in arcs.items():
            arc = f"{related}->{pin}"
            for table_name in TABLES:
                table = groups[table_name]
                ours = sorted((slew, load) for (name, kind, slew, load) in base
                              if name == arc and kind == table_name)
                if len(ours) != len(table.index_1) * len(table.index_2):
                    raise SweepError(f"{path}: {arc} {table_name} has another shape")
                for i, row in enumerate(table.values):
                    for j, value in enumerate(row):
                        key = (arc, table_name, *ours[i * len(table.index_2) + j])
                        difference = abs(value * time_scale * 1e12 - base[key])
                        if difference > 5e-7 * abs(base[key]) + 1e-9:
                            raise SweepError(f"{path}: {key} differs from the baseline run "
                                             f"by {difference:.4g} ps")
                        if difference >= largest:
                            largest, where = difference, key
    return (f"baseline run against {path.relative_to(ROOT)}: largest difference "
            f"{largest:.4f} ps at {where[0]} {where[1]}, slew {where[2]:.4g} ns, "
            f"load {where[3]:.4g} pF")


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main() -> int:
    parser = argparse.ArgumentParser(description="reltol sweep of one cell at typical")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "reltol")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reltol", type=float, nargs="+", default=list(RELTOLS))
    arguments = parser.parse_args()

    base = configuration.load(ROOT / "configs" / "baseline.toml")
    indices = record.read(ROOT / "grids" / "baseline.toml")
    reference = base.options["reltol"]
    values = sorted(set(arguments.reltol) | {reference})

    runs = {}
    for reltol in values:
        runs[reltol] = run_one(base, indices, reltol, arguments.build, arguments.jobs)
        stage = runs[reltol]["stage"]
        print(f"reltol {reltol:g}: {stage['edges_simulated']} edges, ngspice "
              f"{stage['ngspice_cpu_s']} CPU s, {stage['wall_s']} s wall on {stage['workers']} "
              f"workers", file=sys.stderr)
    base_values = runs[reference]["values"]

    # shifts per reltol and arc
    rows, entries, moved_rows = [], [], []
    for reltol in values:
        if reltol == reference:
            continue
        swept = runs[reltol]["values"]
        for arc, summary in sorted(compare(base_values, swept, lambda key: key[0]).items()):
            worst = summary["worst"]
            _, table, slew, load = worst["key"]
            rows.append([f"{reltol:g}", arc, f"{worst['shift']:+.2f}",
                         f"{worst['shift'] / worst['base'] * 100:+.2f}", f"{worst['ratio']:.2f}",
                         f"{table} {slew:.4g} ns {load * 1000:.4g} fF",
                         f"{summary['largest_ps']:.2f}", f"{summary['moved']}/{summary['entries']}",
                         str(summary["clear"])])
        for (arc, table), summary in sorted(compare(base_values, swept,
                                                    lambda key: key[:2]).items()):
            if summary["moved"]:
                shifts = summary["moved_shifts"]
                moved_rows.append([f"{reltol:g}", arc, table,
                                   f"{summary['moved']}/{summary['entries']}",
                                   str(summary["clear"]), f"{min(shifts):+.2f}",
                                   f"{max(shifts):+.2f}"])
        for key, value in sorted(base_values.items()):
            entries.append([reltol, *key, value, swept[key]])
    print("\n".join(lines_of(
        ["reltol", "arc", "shift (ps)", "shift (%)", "over limit", "entry (table, slew, load)",
         "largest (ps)", "moved", "past 2x"], rows)))
    print()

    # moved entries per table
    print("\n".join(lines_of(["reltol", "arc", "table", "moved", "past 2x", "from (ps)",
                              "to (ps)"], moved_rows)))
    print()

    # cost per reltol
    rows = []
    for reltol in values:
        stage = runs[reltol]["stage"]
        rows.append([f"{reltol:g}", str(stage["edges_simulated"]), str(stage["decks_simulated"]),
                     f"{stage['ngspice_cpu_s']:.1f}", f"{stage['wall_s']:.1f}",
                     ", ".join("yes" if runs[reltol]["as_recorded"][arc] else "no"
                               for arc in sorted(runs[reltol]["as_recorded"]))])
    print("\n".join(lines_of(["reltol", "edges", "decks", "ngspice CPU (s)", "wall (s)",
                              "hash as recorded"], rows)))
    print()
    print(committed_check(base_values, ROOT / "lib" / f"guardsig_{CORNER}.lib",
                          runs[reference]["time_scale"]))

    arguments.build.mkdir(parents=True, exist_ok=True)
    with open(arguments.build / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["reltol", "arc", "table", "slew_ns", "load_pf", "baseline_ps",
                         "swept_ps"])
        writer.writerows(entries)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, configuration.ConfigError, record.RecordError) as error:
        sys.exit(f"reltol_sweep: {error}")
