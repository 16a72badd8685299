# --------------------------------------------------------------------------
# report.py   summary, histograms and CSV of a diff
# --------------------------------------------------------------------------

from __future__ import annotations

import csv
import io
import json
import math
import os
from pathlib import Path
from typing import Sequence

from ..core.names import printed
from .compare import (DiffError, DiffResult, MEAN_ABSOLUTE, MEAN_RELATIVE, SIGMA_ABSOLUTE,
                      SIGMA_RELATIVE, describe)

# Histogram of shift / allowed shift: fixed bins of width 1 from -10 to +10
# and one open bin past each end
SPAN      = 10
WIDTH     = 1
BINS      = 2 * SPAN // WIDTH
BAR_WIDTH = 40
CSV_NAME  = "entries.csv"
MEAN_PNG  = "mean_shift.png"
SIGMA_PNG = "sigma_shift.png"
SUMMARY   = "summary.txt"
BEYOND    = "beyond B's max_capacitance"


# --------------------------------------------------------------------------
# Formatting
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


# --------------------------------------------------------------------------
# Histograms
# --------------------------------------------------------------------------

def bin_of(ratio: float) -> int:
    """Bin of one shift / allowed shift: 0 below -SPAN, BINS + 1 above +SPAN.

    A bin holds its edge farther from zero, so a shift exactly at its limit
    counts with the held bins, and zero falls in the bin 0 .. +WIDTH.
    """
    if math.isnan(ratio):
        raise ValueError("shift / allowed shift is NaN")
    if ratio > SPAN:
        return BINS + 1
    if ratio < -SPAN:
        return 0
    if ratio >= 0:
        return BINS // 2 + max(math.ceil(ratio / WIDTH), 1)
    return BINS // 2 + 1 - math.ceil(-ratio / WIDTH)


def histogram(result: DiffResult, sigma: bool) -> list[int]:
    """Entries per bin, underflow first and overflow last."""
    counts = [0] * (BINS + 2)
    for row in result.rows:
        if row.sigma != sigma:
            continue
        try:
            counts[bin_of(row.signed_margin)] += 1
        except (ValueError, ZeroDivisionError):
            where = describe((row.corner, row.cell, row.arc, row.quantity, row.slew, row.load))
            raise DiffError(f"{where}: shift {row.shift!r} over allowed {row.threshold!r} "
                            f"has no histogram bin") from None
    return counts


def _edge(value: int) -> str:
    return f"{value:+d}" if value else "0"


def bin_labels() -> list[str]:
    edges = [-SPAN + WIDTH * step for step in range(BINS + 1)]
    labels = [f"< {_edge(-SPAN)}"]
    labels += [f"{_edge(low)} .. {_edge(high)}" for low, high in zip(edges[:-1], edges[1:])]
    return labels + [f"> {_edge(SPAN)}"]


def histogram_text(result: DiffResult, sigma: bool) -> list[str]:
    kind = "sigma" if sigma else "mean"
    counts = histogram(result, sigma)
    lines = [f"{kind} shift histogram (shift / allowed shift)"]
    if not any(counts):
        return lines + ["  no entries"]
    largest = max(counts)
    labels = bin_labels()
    width = max(len(label) for label in labels)
    for label, count in zip(labels, counts):
        bar = "#" * math.ceil(BAR_WIDTH * count / largest) if count else ""
        lines.append(f"  {label:>{width}}  {count:6d}  {bar}".rstrip())
    return lines


# --------------------------------------------------------------------------
# Text report
# --------------------------------------------------------------------------

def _setting_text(value) -> str:
    if value is None:
        return "(not set)"
    if isinstance(value, str):
        return value
    return json.dumps(value, default=str)


def settings_text(settings: Sequence | None) -> list[str]:
    if settings is None:
        return ["The settings of A are not known, so none are compared."]
    body = []
    for row in settings:
        if not isinstance(row, (tuple, list)) or len(row) != 3 or not isinstance(row[0], str):
            raise DiffError(f"setting row {row!r} is not (dotted key, A value, B value)")
        body.append([row[0], _setting_text(row[1]), _setting_text(row[2])])
    if not body:
        return ["No resolved setting differs between A and B."]
    return ["The resolved settings below differ between A and B."] + _table(
        ["setting", "A", "B"], body)


def libraries_text(result: DiffResult) -> list[str]:
    if not result.libraries:
        return []
    body = []
    for library in result.libraries:
        read = (f"{library.read_back} sigma entries read back" if library.read_back is not None
                else "no sigma readback, since no Monte Carlo ran")
        body.append([library.corner, str(library.library), str(library.statistics), read])
    return (["Configuration B's libraries were written on the compared indices."]
            + _table(["corner", "library", "statistics", "readback"], body) + [""])


def summary_text(result: DiffResult, title: str, settings: Sequence | None = None) -> str:
    lines = [title, ""]
    lines += settings_text(settings)
    lines.append("")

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
    lines.append(f"histograms: shift / allowed shift in bins of {WIDTH} from {-SPAN} to "
                 f"+{SPAN}, each bin holding its edge farther from zero, and one bin past "
                 f"each end")
    lines.append("")
    lines += libraries_text(result)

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
    counts = histogram(result, sigma)
    lefts = [-SPAN + WIDTH * step for step in range(BINS)]
    # open bins stand apart from the fixed ones
    outside = -SPAN - 2.5 * WIDTH, SPAN + 1.5 * WIDTH
    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    try:
        if any(counts):
            axes.bar(lefts, counts[1:-1], width=WIDTH, align="edge", color="#9db4d0",
                     edgecolor="#3b5b80", label=f"{sum(counts[1:-1])} entries")
            axes.bar(outside, (counts[0], counts[-1]), width=WIDTH, align="edge",
                     color="#d9a441", edgecolor="#3b5b80",
                     label=f"{counts[0] + counts[-1]} entries past \u00b1{SPAN}")
            for side in (-1, 1):
                axes.axvline(side, color="#b03a2e", linewidth=0.8, linestyle="--")
            axes.plot([], [], color="#b03a2e", linewidth=0.8, linestyle="--",
                      label="limit, moved beyond")
            axes.legend(fontsize=7)
        else:
            axes.text(0.5, 0.5, "no entries", ha="center", va="center",
                      transform=axes.transAxes)
        middles = [edge + WIDTH / 2 for edge in outside]
        ticks = [middles[0], -SPAN, -SPAN // 2, 0, SPAN // 2, SPAN, middles[1]]
        axes.set_xticks(ticks, [f"<{-SPAN}", f"{-SPAN}", f"{-SPAN // 2}", "0", f"+{SPAN // 2}",
                                f"+{SPAN}", f">+{SPAN}"], fontsize=7)
        axes.set_xlim(outside[0] - WIDTH / 2, outside[1] + 1.5 * WIDTH)
        axes.set_xlabel("shift / allowed shift", fontsize=8)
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


def write_report(result: DiffResult, folder: str | Path, title: str,
                 settings: Sequence | None = None) -> str:
    """Write the report and return the summary text for the terminal.

    settings lists (dotted key, A value, B value) of every resolved setting
    that differs, None when the settings of A are not known.
    """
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

    summary = summary_text(result, title, settings)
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
