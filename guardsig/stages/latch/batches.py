# --------------------------------------------------------------------------
# batches.py   seeded latch searches and checks, one deck a table
# --------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ...core.config import Corner
from ...spice.decks import number, render, simulator_lines
from ...spice.runner import Deck
from ..session import CellContext, CharacterizeError, Session, Subsets
from . import searches
from .searches import NS, Entry, Found

# A seeded bracket is one resolution wide on the lattice of the full bracket,
# so a search whose boundary has not moved needs two probes and finds the
# value that the full bisection finds.
SEED_RESOLUTIONS = 1


@dataclass(frozen=True)
class Item:
    entry: Entry
    probes: list[tuple[str, float]]      # name and trial in seconds, in order
    measure: bool                        # the first probe measures the reference


# --------------------------------------------------------------------------
# Brackets
# --------------------------------------------------------------------------

def lattice(session: Session, entry: Entry) -> tuple[float, float]:
    """Failing end of the full bracket and its resolution, in seconds, with
    the ends as the full search's deck prints them."""
    bracket = searches.bracket_s(entry, session.full_swing(entry.related_ns))
    printed = (float(number(bracket[0])), float(number(bracket[1])))
    return printed[0], searches.resolution_s(printed)


def seeded_bracket(session: Session, entry: Entry, seed_ns: float) -> tuple[float, float]:
    """The lattice interval of the full bracket whose passing end is nearest the seed."""
    if isinstance(seed_ns, bool) or not isinstance(seed_ns, (int, float)) \
            or not math.isfinite(seed_ns):
        raise CharacterizeError(f"{searches.title(entry)}: seed {seed_ns!r} is not a "
                                f"finite number")
    start, resolution = lattice(session, entry)
    steps = round((seed_ns * NS - start) / resolution)
    if not SEED_RESOLUTIONS <= steps <= 2**searches.HALVINGS:
        raise CharacterizeError(f"{searches.title(entry)}: seed {seed_ns:g} ns lies outside "
                                f"the full bracket")
    return start + (steps - SEED_RESOLUTIONS) * resolution, start + steps * resolution


def ordered(entries: list[Entry]) -> list[Entry]:
    """Entries of one deck with equal constrained slews together, so that a
    setup deck measures each reference delay once."""
    return sorted(entries, key=lambda entry: (entry.constrained_ns or 0.0, entry.related_ns))


def shares_reference(previous: Entry | None, entry: Entry) -> bool:
    # The reference D edge lies 4 ns before the closing edge, and Q has
    # crossed before that edge starts, so the closing slew cannot reach it.
    return previous is not None and entry.kind == "setup" \
        and previous.constrained_ns == entry.constrained_ns


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def batch_deck(session: Session, context: CellContext, corner: Corner, subset: Subsets,
               name: str, items: list[Item], step_s: float = searches.STEP_S) -> Deck:
    """One deck that runs the probes of every item in turn."""
    if not items:
        raise CharacterizeError(f"{name}: no entries to run")
    tables = {(item.entry.kind, searches.data_edge(item.entry)) for item in items}
    if len(tables) != 1:
        raise CharacterizeError(f"{name}: one deck runs one table, given {sorted(tables)}")

    rendered, expected, count = [], [], 0
    for position, item in enumerate(items):
        prefix = f"e{position}_"
        probe = searches.probe_settings(session, context, corner, item.entry, step_s)
        names = [prefix + probe_name for probe_name, _ in item.probes]
        if item.entry.kind != "hold":
            names.insert(0, prefix + "reference")
        printed = list(names)
        if item.entry.kind == "pulse":
            names += [prefix + "q_before", prefix + "d_before"]
        rendered.append(dict(prefix=prefix, entry=probe.settings, criterion=probe.criterion,
                             measure=item.measure, names=printed,
                             probes=[dict(name=probe_name, value=f"{value:.17e}")
                                     for probe_name, value in item.probes]))
        expected += names
        count += len(item.probes)

    first = rendered[0]["entry"]
    header = dict(first, title=f"{searches.TIMING_TYPES[items[0].entry.kind]} D "
                               f"{searches.data_edge(items[0].entry)}, {len(items)} entries")
    text = render("constraint.sp", part="batch", cell=context.cell, corner=corner,
                  models=subset.of(context.cell), netlist=context.netlist,
                  **simulator_lines(session.config.simulator), supplies=context.supplies,
                  ports=" ".join(port.lower() for port in context.ports),
                  load_f=number(session.config.grid.load_min_pf * 1e-12), entry=header,
                  items=rendered)
    return Deck(name=name + ("" if step_s == searches.STEP_S else "/half_step"), text=text,
                includes=[subset.of(context.cell), Path(context.netlist)],
                expected=expected, init=session.config.simulator.init, probes=count)


def run_batches(session: Session, context: CellContext, corner: Corner, subset: Subsets,
                names: list[str], batches: list[list[Item]], label: str) -> list[dict]:
    """Run every batch deck; one that ngspice fails runs once more at half the
    step, as a failed full search does."""
    decks = [batch_deck(session, context, corner, subset, name, items)
             for name, items in zip(names, batches)]
    results = session.runner.run(decks, label=label, keep_failures=True)
    failed = [position for position, values in enumerate(results) if isinstance(values, str)]
    if failed:
        again = session.runner.run(
            [batch_deck(session, context, corner, subset, names[position], batches[position],
                        searches.STEP_S / 2) for position in failed],
            label=f"{label} at half the step")
        for position, values in zip(failed, again):
            results[position] = values
    return results


def item_values(position: int, item: Item, values: dict) -> dict:
    prefix = f"e{position}_"
    return {name[len(prefix):]: value for name, value in values.items()
            if name.startswith(prefix)}


def table_name(corner: Corner, context: CellContext, entry: Entry, what: str) -> str:
    return f"{corner.name}/{context.cell}/{entry.kind}_{searches.data_edge(entry)}/{what}"


def by_table(entries) -> dict[tuple[str, str], list[Entry]]:
    tables: dict[tuple[str, str], list[Entry]] = {}
    for entry in entries:
        tables.setdefault((entry.kind, searches.data_edge(entry)), []).append(entry)
    return tables


# --------------------------------------------------------------------------
# Seeded search
# --------------------------------------------------------------------------

@dataclass
class Seeded:
    found: dict[Entry, Found]
    moved: list[Entry]                   # searched again over the full bracket
    checked: set[Entry]                  # run outside their value in the seeded deck


def seeded_probes(session: Session, entry: Entry, seed_ns: float,
                  measure: bool) -> list[tuple[str, float]]:
    """The reference probe where it is measured, both ends of the seeded
    bracket and, for setup and hold, the check's probe two resolutions outside."""
    low, high = seeded_bracket(session, entry, seed_ns)
    probes = [("ample", searches.bracket_s(entry, session.full_swing(entry.related_ns))[1])] \
        if measure else []
    probes += [("pass_high", high), ("pass_low", low)]
    if entry.kind != "pulse":
        probes.append(("outside", high - searches.OUTSIDE * (high - low)))
    return probes


def search(session: Session, context: CellContext, corner: Corner, subset: Subsets,
           seeds: dict[Entry, float]) -> Seeded:
    """Every entry searched in the bracket of its seed; the entries whose
    bracket ends agree are searched again over the full bracket.

    A seed is the value that a full bisection found when the record was
    written, so the seeded deck of a setup or hold entry is the second deck
    of its value, and it runs the check's probes (at the value and two
    resolutions outside) with the search's.
    """
    names, batches = [], []
    for entries in by_table(seeds).values():
        items, previous = [], None
        for entry in ordered(entries):
            measure = entry.kind != "hold" and not shares_reference(previous, entry)
            items.append(Item(entry, seeded_probes(session, entry, seeds[entry], measure),
                              measure))
            previous = entry
        names.append(table_name(corner, context, entries[0], "seeded"))
        batches.append(items)
    results = run_batches(session, context, corner, subset, names, batches,
                          f"{corner.name} seeded constraints")

    outcome = Seeded({}, [], set())
    problems, ample = [], None
    for items, values in zip(batches, results):
        for position, item in enumerate(items):
            entry = item.entry
            own = item_values(position, item, values)
            trials = dict(item.probes)
            own.update(low=trials["pass_low"], high=trials["pass_high"])
            label = searches.describe(context.cell, corner.name, entry)
            related_swing = session.full_swing(entry.related_ns)
            if item.measure:
                ample = own.get("ample")
            elif entry.kind != "hold":
                own["ample"] = ample
            try:
                if not searches.flag(label, own, "pass_high") \
                        or searches.flag(label, own, "pass_low"):
                    outcome.moved.append(entry)
                    continue
                found = searches.read_search(
                    label, entry, own, corner.vdd, (own["low"], own["high"]),
                    related_swing / NS if entry.kind == "pulse" else None,
                    resolution=lattice(session, entry)[1])
            except CharacterizeError as error:
                problems.append(f"  {error}")
                continue
            outcome.found[entry] = found
            if "outside" in trials:
                problem = searches.read_check(label, entry, found,
                                              dict(own, inside=own["pass_high"]))
                if problem is not None:
                    problems.append(f"  {problem}")
                outcome.checked.add(entry)
    if problems:
        raise CharacterizeError(f"{len(problems)} of {len(seeds)} seeded constraint searches "
                                f"failed or do not hold:\n" + "\n".join(problems))
    if outcome.moved:
        outcome.found.update(searches.search(session, context, corner, subset, outcome.moved))
    return outcome


# --------------------------------------------------------------------------
# Check
# --------------------------------------------------------------------------

def check(session: Session, context: CellContext, corner: Corner, subset: Subsets,
          found: dict[Entry, Found]) -> None:
    """Every written value run again at itself, where it must pass, and just
    outside, in a second deck of each table."""
    names, batches = [], []
    for entries in by_table(found).values():
        items, previous = [], None
        for entry in ordered(entries):
            bracket = searches.bracket_s(entry, session.full_swing(entry.related_ns))
            probes = searches.check_probes(entry, found[entry], bracket)
            measure = entry.kind != "hold" and not shares_reference(previous, entry)
            if not measure:
                probes = [probe for probe in probes if probe[0] != "ample"]
            items.append(Item(entry, probes, measure))
            previous = entry
        names.append(table_name(corner, context, entries[0], "check"))
        batches.append(items)
    results = run_batches(session, context, corner, subset, names, batches,
                          f"{corner.name} constraint check")

    problems, ample = [], None
    for items, values in zip(batches, results):
        for position, item in enumerate(items):
            own = item_values(position, item, values)
            if item.measure:
                ample = own.get("ample")
            elif item.entry.kind != "hold":
                own["ample"] = ample
            problem = searches.read_check(searches.describe(context.cell, corner.name,
                                                            item.entry),
                                          item.entry, found[item.entry], own)
            if problem is not None:
                problems.append(f"  {problem}")
    if problems:
        raise CharacterizeError(f"{len(problems)} of {len(found)} written constraints do not "
                                f"hold on their re-run:\n" + "\n".join(problems))
