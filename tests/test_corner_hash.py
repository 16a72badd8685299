# --------------------------------------------------------------------------
# test_corner_hash.py   a second configuration interrupted after one corner
# --------------------------------------------------------------------------

import os
import signal
import sys
from pathlib import Path

import pytest
from click.testing import CliRunner

from guardsig import cli
from guardsig.core import config as configuration
from guardsig.library import figuresfile
from guardsig.stages.session import config_hash

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_deck_hashes import Recorder  # noqa: E402

ROOT     = Path(__file__).resolve().parents[1]
BASELINE = ROOT / "configs" / "baseline.toml"
CHANGED  = ROOT / "configs" / "diff_corner.toml"
RECORD   = ROOT / "grids" / "baseline.toml"


# A background job of a non-interactive shell starts with SIGINT ignored,
# which the runner keeps ignored, so the test sets the default itself.
@pytest.fixture(autouse=True)
def default_interrupt():
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, previous)


class Interrupting(Recorder):
    """Made-up measures, and a SIGINT to this process at the first deck of a corner."""

    def __init__(self, build: Path, corner: str | None):
        super().__init__(build)
        self.corner = corner

    def run_one(self, deck):
        if self.corner is not None and deck.name.startswith(f"{self.corner}/"):
            self.corner = None
            os.kill(os.getpid(), signal.SIGINT)
        return super().run_one(deck)


def characterize(monkeypatch, config: Path, build: Path, interrupt_at: str | None = None):
    monkeypatch.setattr(cli, "runner_for",
                        lambda *arguments: Interrupting(build, interrupt_at))
    return CliRunner().invoke(cli.main, ["characterize", str(config), "--build", str(build),
                                         "--record", str(RECORD), "--quiet"])


@pytest.fixture(scope="module")
def hashes():
    return (config_hash(configuration.load(BASELINE)),
            config_hash(configuration.load(CHANGED)))


def test_interrupted_second_configuration_leaves_no_stale_corner(monkeypatch, tmp_path, hashes):
    baseline, changed = hashes
    assert baseline != changed
    build = tmp_path / "build"
    path = figuresfile.path_of(build)

    first = characterize(monkeypatch, BASELINE, build)
    assert first.exit_code == 0, first.output
    for corner in ("cold_fast", "typical", "hot_slow"):
        figuresfile.corner_entry(path, corner, baseline)

    # the changed configuration runs cold_fast and is interrupted in typical
    second = characterize(monkeypatch, CHANGED, build, interrupt_at="typical")
    assert second.exit_code == 130, second.output
    assert "interrupted by SIGINT" in second.output
    assert figuresfile.corner_entry(path, "cold_fast", changed)["status"] == "written"
    with pytest.raises(figuresfile.FiguresError, match="typical failed .interrupted by SIGINT"):
        figuresfile.corner_entry(path, "typical", changed)
    with pytest.raises(figuresfile.FiguresError,
                       match=f"hot_slow was written under configuration hash {baseline}, "
                             f"not {changed}"):
        figuresfile.corner_entry(path, "hot_slow", changed)

    # the interrupted corner's library is gone, and the readers refuse the rest
    assert not (build / "lib" / "guardsig_typical.lib").exists()
    assert (build / "lib" / "guardsig_cold_fast.lib").exists()
    refused = CliRunner().invoke(cli.main, ["figures", str(CHANGED), "--build", str(build),
                                            "--corner", "hot_slow", "--quiet"])
    assert refused.exit_code == 1
    assert f"hot_slow was written under configuration hash {baseline}" in refused.output
    refused = CliRunner().invoke(cli.main, ["sigmacheck", str(CHANGED), "--build", str(build),
                                            "--record", str(RECORD), "--quiet"])
    assert refused.exit_code == 1
    assert "typical failed (interrupted by SIGINT" in refused.output


def test_failed_corner_is_recorded_as_failed(monkeypatch, tmp_path, hashes):
    baseline, _ = hashes
    build = tmp_path / "build"
    assert characterize(monkeypatch, BASELINE, build).exit_code == 0

    def broken(*arguments, **keywords):
        raise cli.corners_stage.CharacterizeError("made-up failure of the corner")

    monkeypatch.setattr(cli.corners_stage, "run_corner", broken)
    result = CliRunner().invoke(cli.main, ["characterize", str(BASELINE), "--build", str(build),
                                           "--record", str(RECORD), "--corner", "typical",
                                           "--quiet"])
    assert result.exit_code == 1 and "corners failed: typical" in result.output
    path = figuresfile.path_of(build)
    with pytest.raises(figuresfile.FiguresError, match="typical failed .made-up failure"):
        figuresfile.corner_entry(path, "typical", baseline)
    assert not (build / "lib" / "guardsig_typical.lib").exists()
    assert figuresfile.corner_entry(path, "hot_slow", baseline)["status"] == "written"
