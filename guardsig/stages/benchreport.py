# --------------------------------------------------------------------------
# benchreport.py   cost arithmetic and the cost report
# --------------------------------------------------------------------------

from __future__ import annotations

import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from ..core.errors import GuardsigError
from ..core.names import window_measures
from ..library import figuresfile

RECORD_KEYS = ("workers", "wall_s", "ngspice_cpu_s", "python_cpu_s", "decks_simulated",
               "edges_simulated")


class BenchError(GuardsigError):
    pass


class MissedMeasure(BenchError):
    """A measure of a timed deck whose window missed its edge."""


# --------------------------------------------------------------------------
# Cost arithmetic
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    fixed: float
    per_edge: float


def _seconds(value, label: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{label} is not a number: {value!r}")
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"{label} is {value}")
    return float(value)


def fit_cost(samples) -> Fit:
    """Least-squares fixed cost and cost per edge from (edges, CPU seconds) pairs."""
    pairs = []
    for position, sample in enumerate(samples):
        try:
            edges, cpu = sample
        except (TypeError, ValueError):
            raise BenchError(f"sample {position} is not an (edges, seconds) pair: "
                             f"{sample!r}") from None
        if isinstance(edges, bool) or not isinstance(edges, int) or edges < 0:
            raise BenchError(f"sample {position}: edge count {edges!r} is not a count")
        pairs.append((edges, _seconds(cpu, f"sample {position} CPU time")))
    if len({edges for edges, _ in pairs}) < 2:
        raise BenchError("a fit needs decks with at least two different edge counts")

    mean_edges = sum(edges for edges, _ in pairs) / len(pairs)
    mean_cpu = sum(cpu for _, cpu in pairs) / len(pairs)
    spread = sum((edges - mean_edges) ** 2 for edges, _ in pairs)
    slope = sum((edges - mean_edges) * (cpu - mean_cpu) for edges, cpu in pairs) / spread
    intercept = mean_cpu - slope * mean_edges
    if slope <= 0:
        raise BenchError(f"cost per edge came out at {slope:.4g} s; the timing noise hides it")
    if intercept < 0:
        raise BenchError(f"fixed cost came out at {intercept:.4g} s; the deck CPU times are "
                         f"not linear in the edge count")
    return Fit(fixed=intercept, per_edge=slope)


def reset_cost(pairs) -> float:
    """CPU seconds per reset from (resets, CPU without, CPU with) triples."""
    added = 0.0
    count = 0
    for position, triple in enumerate(pairs):
        try:
            resets, plain, reset = triple
        except (TypeError, ValueError):
            raise BenchError(f"reset sample {position} is not a triple: {triple!r}") from None
        if isinstance(resets, bool) or not isinstance(resets, int) or resets <= 0:
            raise BenchError(f"reset sample {position}: reset count {resets!r} is not positive")
        added += _seconds(reset, f"reset sample {position} CPU with reset") \
            - _seconds(plain, f"reset sample {position} CPU without reset")
        count += resets
    if count == 0:
        raise BenchError("no reset samples")
    if added <= 0:
        raise BenchError(f"decks with reset took {-added:.3g} s less CPU than without; "
                         f"the timing noise hides the reset")
    return added / count


def median(values, label: str) -> float:
    numbers = [_seconds(value, label) for value in values]
    if not numbers:
        raise BenchError(f"{label}: no values")
    return statistics.median(numbers)


# --------------------------------------------------------------------------
# Characterisation record
# --------------------------------------------------------------------------

def read_record(path: Path, corners: list[str], config_hash: str) -> dict[str, dict]:
    """Per-corner cost rows of a characterize.json; every named corner must be
    there, written under the given configuration hash."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"record {path} cannot be read: no such file")
    rows = {}
    for corner in corners:
        try:
            row = figuresfile.corner_entry(path, corner, config_hash)
        except figuresfile.FiguresError as error:
            raise BenchError(f"record {error}") from None
        missing = [key for key in RECORD_KEYS if key not in row]
        if missing:
            raise BenchError(f"record {path} corner {corner} lacks {', '.join(missing)}")
        for key in RECORD_KEYS:
            _seconds(row[key], f"record {path} corner {corner} {key}")
        if row["edges_simulated"] <= 0 or row["workers"] <= 0:
            raise BenchError(f"record {path} corner {corner}: {row['edges_simulated']} edges on "
                             f"{row['workers']} workers; a cached run measures no cost")
        rows[corner] = {key: row[key] for key in RECORD_KEYS}
    return rows


# --------------------------------------------------------------------------
# Measures of the timed runs
# --------------------------------------------------------------------------

def measured(probe, name: str) -> float:
    """One measure of a probe's first run.

    The timed decks size their windows from the sparse estimates and run no
    retry, so a window that ends before its edge leaves its measure empty.
    """
    value = probe.runs[0].values.get(name)
    if value is None:
        corner, cell, arc = probe.key[:3]
        deck = probe.deck.name + (" with reset" if probe.reset else "")
        raise MissedMeasure(f"deck {deck} (corner {corner}, cell {cell}, arc {arc}): measure "
                            f"{name} is missing, as its window missed the edge; the bench does "
                            f"not retry a window sized from the sparse estimates")
    return value


def reset_difference(arc_sets) -> float:
    """Largest change in ps of a measure between the decks with and without reset."""
    return max(abs(measured(reset, name) - measured(plain, name)) * 1e12
               for arc_set in arc_sets for plain, reset in zip(arc_set.plain, arc_set.reset)
               for name in plain.deck.expected)


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

def column_rows(arc_set) -> list[dict]:
    fixed = arc_set.fixed.cpu()
    rows = []
    for column, (plain, reset) in enumerate(zip(arc_set.plain, arc_set.reset)):
        edges = plain.edges
        fit = fit_cost([(0, fixed), (edges, plain.cpu())])
        usages = [usage for run in plain.runs[:1] for usage in run.usages]
        tran = median([sum(usage.trantime for usage in run.usages) for run in plain.runs],
                      "transient time")
        rows.append({
            "corner": arc_set.corner, "cell": arc_set.cell, "arc": arc_set.arc,
            "column": column, "load_pf": arc_set.loads[column], "edges": edges,
            "fixed_s": fixed, "deck_cpu_s": plain.cpu(), "edge_s": fit.per_edge,
            "reset_s": (reset.cpu() - plain.cpu()) / edges,
            "points_per_edge": sum(usage.tranpoints for usage in usages) / edges,
            "iterations_per_edge": sum(usage.traniter for usage in usages) / edges,
            "tran_share": tran / plain.wall(),
            "counts_vary": any([usage.tranpoints for usage in run.usages]
                               != [usage.tranpoints for usage in usages]
                               for run in plain.runs + reset.runs),
        })
    return rows


def arc_summary(arc_set) -> dict:
    pairs = [(plain.edges, plain.cpu(), reset.cpu())
             for plain, reset in zip(arc_set.plain, arc_set.reset)]
    cpu = sum(plain.cpu() for plain in arc_set.plain)
    edges = sum(plain.edges for plain in arc_set.plain)
    summary = {"corner": arc_set.corner, "cell": arc_set.cell, "arc": arc_set.arc,
               "fixed_s": arc_set.fixed.cpu(), "edges": edges,
               "edge_s": (cpu - arc_set.fixed.cpu() * len(arc_set.plain)) / edges}
    try:
        summary["reset_s"] = reset_cost(pairs)
    except BenchError as error:
        summary["reset_s"] = None
        summary["error"] = f"{arc_set.corner} {arc_set.cell} {arc_set.arc}: {error}"
    return summary


def spread(probes) -> float:
    """Median over probes of the largest over the smallest CPU time of its repeats."""
    ratios = [max(run.cpu for run in probe.runs) / min(run.cpu for run in probe.runs)
              for probe in probes if len(probe.runs) > 1]
    return statistics.median(ratios) if ratios else float("nan")


def side_rows(side: dict) -> list[dict]:
    rows = []
    for way in ("product", "subset_point", "full_point"):
        probes = [probe for ways in side.values() for probe in ways[way]]
        edges = sum(probe.edges for probe in probes)
        cpu = sum(probe.cpu() for probe in probes)
        differences = []
        for ways in side.values():
            product_values = dict(item for probe in ways["product"]
                                  for item in _point_values(probe))
            for probe in ways[way]:
                for label, values in _point_values(probe):
                    for name, value in values.items():
                        differences.append(abs(value - product_values[label][name]))
        rows.append({"way": way, "decks": len(probes), "edges": edges, "cpu_s": cpu,
                     "edge_s": cpu / edges, "wall_s": sum(probe.wall() for probe in probes),
                     "max_difference_ps": max(differences) * 1e12})
    return rows


def _point_values(probe):
    """(point label, {d and t of each edge}) for every point of a deck."""
    labels = dict.fromkeys(window.point.rsplit(" input ", 1)[0] for window in probe.deck.windows)
    return [(label, {suffix: measured(probe, f"p{position}_{suffix}")
                     for edge in "rf" for suffix in window_measures(edge)})
            for position, label in enumerate(labels)]


# --------------------------------------------------------------------------
# Report text
# --------------------------------------------------------------------------

def render_report(report: dict) -> str:
    lines = [f"source: {report['commit']}; configuration {report['config']}",
             f"machine: {report['cores']} cores, load average {report['load_average_start'][0]:.1f} "
             f"at start and {report['load_average_end'][0]:.1f} at end; {report['ngspice']}",
             f"timed decks: {report['workers']} ngspice processes at a time, median of "
             f"{report['repeat']} runs (largest over smallest CPU of a deck's runs, median "
             f"{report['repeat_spread']:.2f}); slews {report['slews_ns']} ns",
             ""]

    # characterisation
    entry = report["characterization"]
    lines.append(f"characterisation: {entry['source']}")
    if "process_cpu_s" in entry:
        lines.append(f"  whole process: {entry['process_cpu_s']:.1f} CPU s, "
                     f"{entry['process_wall_s']:.1f} s wall, exit {entry['exit']}")
    lines.append(f"  {'corner':<10} {'edges':>7} {'decks':>6} {'ngspice s':>10} {'python s':>9} "
                 f"{'wall s':>8} {'workers':>7} {'s/edge':>7} {'ngspice':>7}")
    for name, row in entry["corners"].items():
        cpu = row["ngspice_cpu_s"] + row["python_cpu_s"]
        lines.append(f"  {name:<10} {row['edges_simulated']:>7} {row['decks_simulated']:>6} "
                     f"{row['ngspice_cpu_s']:>10.1f} {row['python_cpu_s']:>9.1f} "
                     f"{row['wall_s']:>8.1f} {row['workers']:>7} "
                     f"{cpu / row['edges_simulated']:>7.4f} {row['ngspice_cpu_s'] / cpu:>7.1%}")
    rows = list(entry["corners"].values())
    if rows:
        edges = sum(row["edges_simulated"] for row in rows)
        ngspice = sum(row["ngspice_cpu_s"] for row in rows)
        python = sum(row["python_cpu_s"] for row in rows)
        lines.append(f"  {'total':<10} {edges:>7} {sum(row['decks_simulated'] for row in rows):>6} "
                     f"{ngspice:>10.1f} {python:>9.1f} {sum(row['wall_s'] for row in rows):>8.1f} "
                     f"{max(row['workers'] for row in rows):>7} "
                     f"{(ngspice + python) / edges:>7.4f} {ngspice / (ngspice + python):>7.1%}")
    lines.append("")

    # per load column
    lines.append("per load column (ngspice CPU, ms):")
    lines.append(f"  {'corner':<10} {'cell':<38} {'arc':<10} {'col':>3} {'load pF':>9} "
                 f"{'edge ms':>8} {'reset ms':>8} {'points':>7} {'iters':>7} {'tran':>6}")
    for row in report["columns"]:
        lines.append(f"  {row['corner']:<10} {row['cell']:<38} {row['arc']:<10} "
                     f"{row['column']:>3} {row['load_pf']:>9.5f} {row['edge_s'] * 1e3:>8.1f} "
                     f"{row['reset_s'] * 1e3:>8.1f} {row['points_per_edge']:>7.0f} "
                     f"{row['iterations_per_edge']:>7.0f} {row['tran_share']:>6.1%}")
    lines.append("")
    lines.append("per arc (fixed is the deck without windows):")
    lines.append(f"  {'corner':<10} {'cell':<38} {'arc':<10} {'fixed ms':>8} {'edge ms':>8} "
                 f"{'reset ms':>8}")
    for row in report["arcs"]:
        lines.append(f"  {row['corner']:<10} {row['cell']:<38} {row['arc']:<10} "
                     f"{row['fixed_s'] * 1e3:>8.0f} {row['edge_s'] * 1e3:>8.1f} "
                     + (f"{row['reset_s'] * 1e3:>8.1f}" if row["reset_s"] is not None
                        else f"{'unresolved':>8}"))
    lines.append(f"  largest measure difference with and without reset: "
                 f"{report['reset_max_difference_ps']:.3g} ps")
    varying = [row for row in report["columns"] if row["counts_vary"]]
    lines.append(f"  columns whose time point counts differ between runs: {len(varying)} of "
                 f"{len(report['columns'])}")
    setup = report["setup_decks"]
    lines.append(f"  set-up decks (search and coarse): {setup['cached']} from the cache, "
                 f"{setup['simulated']} simulated")
    lines.append("")

    # side by side
    side = report["side"]
    lines.append(f"side by side, {side['cell']} at {side['corner']}:")
    lines.append(f"  {'way':<14} {'decks':>5} {'edges':>5} {'CPU s':>7} {'ms/edge':>8} "
                 f"{'wall s':>7} {'max diff ps':>11}")
    for row in side["rows"]:
        lines.append(f"  {row['way']:<14} {row['decks']:>5} {row['edges']:>5} "
                     f"{row['cpu_s']:>7.1f} {row['edge_s'] * 1e3:>8.1f} {row['wall_s']:>7.1f} "
                     f"{row['max_difference_ps']:>11.4f}")
    return "\n".join(lines)
