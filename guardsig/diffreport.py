# --------------------------------------------------------------------------
# diffreport.py   summary, histograms and CSV of a diff
# --------------------------------------------------------------------------

from __future__ import annotations

import csv
import io
import math
import os
from pathlib import Path

import numpy as np

from .diff import (MEAN_ABSOLUTE, MEAN_RELATIVE, SIGMA_ABSOLUTE, SIGMA_RELATIVE, DiffError,
                   DiffResult)
from .names import printed

BINS      = 16
BAR_WIDTH = 40
CSV_NAME  = "entries.csv"
MEAN_PNG  = "mean_shift.png"
SIGMA_PNG = "sigma_shift.png"
SUMMARY   = "summary.txt"
BEYOND    = "beyond B's max_capacitance"


# --------------------------------------------------------------------------
# Text report
# --------------------------------------------------------------------------

def _short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def _percent_text(value: float) -> str:
    return f"{value:+.2f}" if math.isfinite(value) else ("+inf" if value > 0 else "-inf")


def _table(header: list[str], body: list[list[str]]) -> list[str]:
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(len(header))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
              for line in body]
    return lines


def _percents(result: DiffResult, sigma: bool) -> tuple[np.ndarray, int]:
    values = [row.percent for row in result.rows if row.sigma == sigma]
    finite = np.asarray([value for value in values if math.isfinite(value)], dtype=float)
    return finite, len(values) - finite.size


def _edges(values: np.ndarray) -> np.ndarray:
    low, high = float(values.min()), float(values.max())
    if low == high:
        low, high = low - 0.5, high + 0.5
    return np.linspace(low, high, BINS + 1)


def histogram_text(result: DiffResult, sigma: bool) -> list[str]:
    kind = "sigma" if sigma else "mean"
    values, infinite = _percents(result, sigma)
    lines = [f"{kind} shift histogram (%)"]
    if values.size == 0 and infinite == 0:
        return lines + ["  no entries"]
    if values.size:
        counts, edges = np.histogram(values, bins=_edges(values))
        largest = int(counts.max())
        for count, low, high in zip(counts, edges[:-1], edges[1:]):
            bar = "#" * math.ceil(BAR_WIDTH * count / largest) if count else ""
            lines.append(f"  {low:+9.3f} .. {high:+9.3f}  {int(count):6d}  {bar}".rstrip())
    if infinite:
        lines.append(f"  {infinite} entries with A at zero and B not, left out of the bars")
    return lines


def summary_text(result: DiffResult, title: str) -> str:
    lines = [title, ""]

    # Counts per corner
    lines.append("moved and held entries per corner")
    body = [[count.corner, str(count.mean_moved), str(count.mean_held), str(count.sigma_moved),
             str(count.sigma_held), str(count.identical), str(count.beyond), count.range_flag]
            for count in result.counts]
    lines += _table(["corner", "means moved", "means held", "sigmas moved", "sigmas held",
                     "identical", BEYOND, "range flag"], body)
    lines.append("")
    lines.append(f"limits: mean {MEAN_RELATIVE * 100:g} % or {MEAN_ABSOLUTE * 1e3:g} ps, sigma "
                 f"{SIGMA_RELATIVE * 100:g} % or {SIGMA_ABSOLUTE * 1e3:g} ps, whichever is larger")
    lines.append("")

    # Ranked arcs
    lines.append("arcs ranked by margin (largest shift over its own limit)")
    body = []
    for place, shift in enumerate(result.ranking, start=1):
        cells = [str(place), shift.corner, _short(shift.cell), shift.arc, f"{shift.margin:.3g}",
                 "moved" if shift.moved else "held"]
        for row in (shift.mean, shift.sigma):
            if row is None:
                cells += ["-", "-", "-"]
            else:
                cells += [f"{row.shift * 1e3:+.3f}", _percent_text(row.percent),
                          f"{row.quantity} at {row.slew:.4g} ns, {row.load:.4g} pF"]
        cells.append(shift.range_flag)
        body.append(cells)
    lines += _table(["rank", "corner", "cell", "arc", "margin", "verdict", "mean (ps)",
                     "mean (%)", "mean entry", "sigma (ps)", "sigma (%)", "sigma entry",
                     "range flag"], body)
    lines.append("")

    # Histograms
    lines += histogram_text(result, sigma=False)
    lines.append("")
    lines += histogram_text(result, sigma=True)
    lines.append("")

    moved = result.moved
    lines.append(f"{moved} of {len(result.rows)} entries moved" if moved
                 else f"all {len(result.rows)} entries held")
    return "\n".join(lines) + "\n"


def csv_text(result: DiffResult) -> str:
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["corner", "cell", "arc", "quantity", "slew_ns", "load_pf", "a_ns", "b_ns",
                     "shift_ps", "shift_percent", "threshold_ps", "margin", "verdict", BEYOND,
                     "b_max_capacitance_pf", "range_flag"])
    for row in result.rows:
        writer.writerow([row.corner, row.cell, row.arc, row.quantity, printed(row.slew),
                         printed(row.load), repr(row.a), repr(row.b),
                         f"{row.shift * 1e3:.6g}", f"{row.percent:.6g}",
                         f"{row.threshold * 1e3:.6g}", f"{row.margin:.6g}",
                         "moved" if row.moved else "held", "yes" if row.beyond else "no",
                         printed(row.max_capacitance), row.range_flag])
    return stream.getvalue()


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def _plot(path: Path, result: DiffResult, sigma: bool, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    kind = "sigma" if sigma else "mean"
    limit = (SIGMA_RELATIVE if sigma else MEAN_RELATIVE) * 100
    values, infinite = _percents(result, sigma)
    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    try:
        if values.size:
            axes.hist(values, bins=_edges(values), color="#9db4d0", edgecolor="#3b5b80",
                      label=f"{values.size} entries")
            for side in (-limit, limit):
                axes.axvline(side, color="#b03a2e", linewidth=0.8, linestyle="--")
            axes.plot([], [], color="#b03a2e", linewidth=0.8, linestyle="--",
                      label=f"relative limit, {limit:g} %")
            axes.legend(fontsize=7)
        else:
            axes.text(0.5, 0.5, "no finite shifts", ha="center", va="center",
                      transform=axes.transAxes)
        note = f", {infinite} with A at zero left out" if infinite else ""
        axes.set_xlabel(f"{kind} shift B - A (% of A){note}", fontsize=8)
        axes.set_ylabel("entries")
        axes.set_title(f"{title}: {kind} shifts", fontsize=8)
        figure.tight_layout()
        figure.savefig(path, format="png")
    finally:
        pyplot.close(figure)


# --------------------------------------------------------------------------
# Report folder
# --------------------------------------------------------------------------

def _partial(folder: Path, name: str) -> Path:
    return folder / f".{name}.partial"


def write_report(result: DiffResult, folder: str | Path, title: str) -> str:
    """Write the report and return the summary text for the terminal."""
    folder = Path(folder)
    names = (CSV_NAME, MEAN_PNG, SIGMA_PNG, SUMMARY)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        # Drop the old summary first, so a failure below leaves no folder that
        # reads as a finished report.
        (folder / SUMMARY).unlink(missing_ok=True)
    except OSError as error:
        raise DiffError(f"report folder {folder} cannot be written: "
                        f"{error.strerror or error}") from None

    summary = summary_text(result, title)
    try:
        _partial(folder, CSV_NAME).write_text(csv_text(result))
        _plot(_partial(folder, MEAN_PNG), result, False, title)
        _plot(_partial(folder, SIGMA_PNG), result, True, title)
        _partial(folder, SUMMARY).write_text(summary)

        # Summary last, as the mark of a finished report
        for name in names:
            os.replace(_partial(folder, name), folder / name)
    except BaseException as error:
        for name in names:
            try:
                _partial(folder, name).unlink(missing_ok=True)
            except OSError:
                pass
        if isinstance(error, OSError):
            raise DiffError(f"report folder {folder} cannot be written: "
                            f"{error.strerror or error}") from None
        raise
    return summary
