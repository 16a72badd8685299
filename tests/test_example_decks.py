# --------------------------------------------------------------------------
# test_example_decks.py   every deck of the example configurations
# --------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import json
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from guardsig.core import config

TESTS = Path(__file__).resolve().parent
if str(TESTS) not in sys.path:
    sys.path.insert(0, str(TESTS))
from test_deck_hashes import rendered  # noqa: E402

ROOT     = TESTS.parent
INDICES  = ROOT / "grids" / "baseline.toml"
HASHES   = TESTS / "cases" / "example_deck_hashes.json"
EXAMPLES = ("diff_behavior", "diff_corner", "diff_options", "diff_section")
SAMPLES  = 50


# --------------------------------------------------------------------------
# Decks of one example
# --------------------------------------------------------------------------

def example_decks(path: Path, build: Path) -> dict[str, dict]:
    """Every deck that characterize renders for one configuration, by corner.

    A corner that the example changes has stale entries in the record, and
    run_corner refines them with the Recorder's made-up measures.
    """
    return {corner: {"stale": stale, **summary(digest for _, digest in decks)}
            for corner, (stale, decks) in rendered(path, build).items()}


def summary(digests) -> dict:
    """Count and SHA-256 of a corner's sorted deck hashes."""
    ordered = sorted(digests)
    return {"decks": len(ordered),
            "sha256": hashlib.sha256("\n".join(ordered).encode()).hexdigest()}


def shown(path: Path) -> str:
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_hashes(arguments: list[str]) -> int:
    """Record the decks of each example, from the file under configs/ or, with
    NAME=COMMIT, from that commit's copy of it (next to its base there)."""
    revisions = {name: None for name in EXAMPLES}
    for argument in arguments:
        name, _, revision = argument.partition("=")
        if name not in revisions or not revision:
            print(f"usage: {Path(__file__).name} [NAME=COMMIT ...], NAME one of "
                  f"{', '.join(EXAMPLES)}", file=sys.stderr)
            return 2
        revisions[name] = revision

    with tempfile.TemporaryDirectory() as copies:
        files, labels = {}, {}
        for name, revision in revisions.items():
            if revision is None:
                files[name] = ROOT / "configs" / f"{name}.toml"
                labels[name] = shown(files[name])
                continue
            files[name] = Path(copies) / revision / f"{name}.toml"
            files[name].parent.mkdir(exist_ok=True)
            for stem in (name, "baseline"):
                text = subprocess.run(["git", "show", f"{revision}:configs/{stem}.toml"],
                                      cwd=ROOT, capture_output=True, text=True, check=True)
                (files[name].parent / f"{stem}.toml").write_text(text.stdout)
            labels[name] = f"configs/{name}.toml at {revision}"

        # Two runs in separate build folders, so that a deck which depends on
        # thread order or on the build is caught before it is recorded.
        runs = []
        for _ in range(2):
            with tempfile.TemporaryDirectory() as folder:
                runs.append({name: example_decks(path, Path(folder))
                             for name, path in files.items()})
        if runs[0] != runs[1]:
            print("two runs rendered different decks; nothing written", file=sys.stderr)
            return 1
        sources = {name: {"path": labels[name],
                          "sha256": hashlib.sha256(path.read_bytes()).hexdigest()}
                   for name, path in files.items()}

    HASHES.write_text(json.dumps({
        "generator": "tests/test_example_decks.py, run as a script",
        "indices": shown(INDICES),
        "samples": SAMPLES,
        "files": sources,
        "examples": runs[0]}, indent=1) + "\n")
    return 0


# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def recorded():
    return json.loads(HASHES.read_text())


def test_recorded_for_every_example(recorded):
    assert recorded["samples"] == SAMPLES
    assert sorted(recorded["examples"]) == sorted(EXAMPLES)


@pytest.mark.parametrize("name", EXAMPLES)
def test_example_keeps_its_decks(tmp_path, recorded, name):
    found = example_decks(ROOT / "configs" / f"{name}.toml", tmp_path)
    expected = recorded["examples"][name]
    assert sorted(found) == sorted(expected)
    for corner, entry in expected.items():
        assert found[corner]["stale"] == entry["stale"], corner
        assert found[corner]["decks"] == entry["decks"], \
            f"{name} {corner}: {found[corner]['decks']} decks, {entry['decks']} recorded"
        assert found[corner]["sha256"] == entry["sha256"], f"{name} {corner}: decks differ"


def test_corners_left_alone_render_the_baseline_decks(recorded):
    baseline = json.loads((TESTS / "cases" / "deck_hashes.json").read_text())["corners"]
    for name, corners in recorded["examples"].items():
        for corner, entry in corners.items():
            if not entry["stale"]:
                assert {key: entry[key] for key in ("decks", "sha256")} == \
                    summary(digest for _, digest in baseline[corner]), f"{name} {corner}"


def test_changed_options_keep_the_base_method(tmp_path):
    path = tmp_path / "reltol.toml"
    path.write_text(f'base = "{ROOT / "configs" / "baseline.toml"}"\n\n'
                    "[simulator]\noptions = { reltol = 1e-3 }\n")
    assert config.load(path).options == {"reltol": 1e-3, "method": "gear"}


if __name__ == "__main__":
    sys.exit(write_hashes(sys.argv[1:]))
