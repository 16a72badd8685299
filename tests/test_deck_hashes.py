# --------------------------------------------------------------------------
# test_deck_hashes.py   every baseline deck against its recorded hash
# --------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import json
import re
import sys
import tempfile
import threading
from pathlib import Path

import pytest

from guardsig.checks.figuredecks import Bench, decks_of_cell
from guardsig.core import config
from guardsig.spice.runner import Runner, canonical_text
from guardsig.stages import record
from guardsig.stages.characterize import run_corner
from guardsig.stages.latch import searches as latch
from guardsig.stages.session import Session

ROOT = Path(__file__).resolve().parents[1]
BASELINE = ROOT / "configs" / "baseline.toml"
INDICES = ROOT / "grids" / "baseline.toml"
HASHES = ROOT / "tests" / "cases" / "deck_hashes.json"
SAMPLES = 50

SUPPLY  = re.compile(r"^vvpwr vpwr 0 (\S+)$", re.MULTILINE)
BRACKET = {name: re.compile(rf"^let {name} = (\S+)$", re.MULTILINE) for name in ("low", "high")}
STATE   = re.compile(r"^\* state (\S+)$", re.MULTILINE)
PREFIX  = re.compile(r"^e\d+_")


# --------------------------------------------------------------------------
# Runner that renders and records
# --------------------------------------------------------------------------

def digest_of(deck) -> str:
    digest = hashlib.sha256()
    digest.update(canonical_text(deck).encode())
    digest.update(b"\0init\0" + deck.init.encode())
    digest.update(b"\0expected\0" + "\0".join(deck.expected).encode())
    digest.update(b"\0may_fail\0" + "\0".join(sorted(deck.may_fail)).encode())
    return digest.hexdigest()


class Recorder(Runner):
    """Keeps the canonical hash of every deck and answers with made-up measures.

    The answers only size later windows, so they need to be the same on every
    run and no more. They are a function of the measure's position in its deck.
    """

    def __init__(self, build: Path):
        super().__init__(build, jobs=2, progress=False)
        self.hashes: list[tuple[str, str]] = []
        self._record_lock = threading.Lock()

    def run_one(self, deck):
        with self._record_lock:
            self.hashes.append((deck.name, digest_of(deck)))

        values = latch_answers(deck)
        for position, name in enumerate(deck.expected):
            if name in values:
                continue
            if name.endswith("_d"):
                values[name] = (50 + position % 7) * 1e-12
            elif name.endswith("_t"):
                values[name] = (30 + position % 5) * 1e-12
            elif name.endswith("_r_q"):
                values[name] = -2e-15 * (1 + position % 3)
            elif name.endswith("_f_q"):
                values[name] = 2e-15 * (1 + position % 3)
            elif name.endswith("_m"):
                values[name] = 1e-15
            else:
                values[name] = 1e-9 * (1 + position % 4)
        for window in deck.windows:
            values[window.end_measure] = window.tstop
            if window.count is not None:
                values[window.points_measure] = 10
        return values


def latch_answers(deck) -> dict[str, float]:
    """Answers that the latch's read-outs accept: a search whose bracket ends
    disagree and closes at its passing end, a check that holds, and each
    leakage state's output at the level its when names. In a deck of many
    entries each entry answers under its prefix (e0_, e1_ and on)."""
    vdd = float(SUPPLY.search(deck.text).group(1)) if SUPPLY.search(deck.text) else 0.0
    rising = "/pulse_rise" in deck.name
    answers = dict(pass_high=1.0, pass_low=0.0, ample=1.0, inside=1.0, outside=0.0,
                   reference=1e-10, q_before=0.0 if rising else vdd,
                   d_before=vdd if rising else 0.0)
    values = {}
    for name in deck.expected:
        base = PREFIX.sub("", name)
        if base != name and base in answers:
            values[name] = answers[base]
    if "pass_high" in deck.expected:
        low, high = (float(BRACKET[name].search(deck.text).group(1)) for name in ("low", "high"))
        values.update(pass_high=1.0, pass_low=0.0, high=high,
                      low=high - (high - low) / 2**latch.HALVINGS)
    if "inside" in deck.expected:
        values.update(ample=1.0, inside=1.0, outside=0.0)
    if "q_before" in deck.expected:
        values.update(q_before=answers["q_before"], d_before=answers["d_before"])
    values["reference"] = 1e-10
    for position, when in enumerate(STATE.findall(deck.text)):
        level = vdd if "Q" in when.split("&") else 0.0
        values[f"s{position}_q"] = values[f"s{position}_cq"] = level
    return values


# --------------------------------------------------------------------------
# Decks of the baseline
# --------------------------------------------------------------------------

def rendered(path: Path, build: Path) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Stale entries and every deck (name, hash) that characterize renders for
    one configuration on the indices of record, by corner."""
    settings = config.load(path)
    indices = record.read(INDICES)
    found = {}
    for corner in settings.corners:
        runner = Recorder(build)
        outcome = run_corner(Session(settings, build, runner), corner, indices=indices,
                             samples=SAMPLES)
        found[corner.name] = (sorted(outcome.stale),
                              sorted([name, digest] for name, digest in runner.hashes))
    return found


def baseline_decks(build: Path) -> dict[str, list[list[str]]]:
    """Every deck of the baseline by corner; a stale entry, which would refine
    with made-up measures, is an error."""
    found = {}
    for corner, (stale, decks) in rendered(BASELINE, build).items():
        if stale:
            raise AssertionError(f"stale entries at {corner}: {stale}")
        found[corner] = decks
    return found


def second_decks(build: Path) -> dict[str, list[list[str]]]:
    """Every deck (name, hash) of the figures check's second simulations of
    the baseline, by corner, whatever a written library holds."""
    settings = config.load(BASELINE)
    session = Session(settings, build, Runner(build, jobs=1, progress=False))
    found = {}
    for corner in settings.corners:
        subset = session.subset(corner.nominal)
        decks = []
        for name, structure in session.structures.items():
            bench = Bench(corner=corner, models=subset.of(name), netlist=settings.kit.netlist,
                          simulator=settings.simulator, load_f=settings.grid.load_min_pf * 1e-12)
            decks += decks_of_cell(bench, structure).values()
        found[corner.name] = sorted([deck.name, digest_of(deck)] for deck in decks)
    return found


def write_hashes() -> None:
    with tempfile.TemporaryDirectory() as folder:
        found = baseline_decks(Path(folder))
        second = second_decks(Path(folder))
    HASHES.write_text(json.dumps({
        "generator": "tests/test_deck_hashes.py, run as a script",
        "samples": SAMPLES,
        "corners": found,
        "second": second}, indent=1) + "\n")


# --------------------------------------------------------------------------
# Test
# --------------------------------------------------------------------------

def test_every_baseline_deck_keeps_its_hash(tmp_path):
    recorded = json.loads(HASHES.read_text())
    assert recorded["samples"] == SAMPLES
    found = baseline_decks(tmp_path)
    assert sorted(found) == sorted(recorded["corners"])
    for corner, decks in recorded["corners"].items():
        now = sorted(digest for _, digest in found[corner])
        assert len(now) == len(decks), f"{corner}: {len(now)} decks, {len(decks)} recorded"
        missing = [name for name, digest in decks if digest not in set(now)]
        assert not missing, f"{corner}: {len(missing)} decks differ, first {missing[0]}"
        assert now == sorted(digest for _, digest in decks)


def test_every_second_simulation_deck_keeps_its_hash(tmp_path):
    recorded = json.loads(HASHES.read_text())["second"]
    found = second_decks(tmp_path)
    assert sorted(found) == sorted(recorded)
    for corner, decks in recorded.items():
        assert found[corner] == decks, f"{corner}: second simulation decks differ"


if __name__ == "__main__":
    sys.exit(write_hashes())
