# --------------------------------------------------------------------------
# test_cli.py   command line failures on bad input
# --------------------------------------------------------------------------

import re
from pathlib import Path

import pytest
from click.testing import CliRunner

from guardsig import cli
from guardsig.core.config import load as load_config
from guardsig.spice.runner import RunError, Runner
from guardsig.stages import characterize as corners_stage
from guardsig.stages.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
BASELINE = ROOT / "configs" / "baseline.toml"
RECORD = ROOT / "grids" / "baseline.toml"
NOKIT = "/opt/pdk/nokit"

NOKIT_PATHS = {
    "liberty": f"{NOKIT}/libs.ref/nokit_fd_sc_hd/lib/nokit_fd_sc_hd__tt_025C_1v80.lib",
    "shipped": f"{NOKIT}/libs.ref/nokit_fd_sc_hd/lib/nokit_fd_sc_hd__*.lib",
    "netlist": f"{NOKIT}/libs.ref/nokit_fd_sc_hd/spice/nokit_fd_sc_hd.spice",
    "models":  f"{NOKIT}/libs.tech/combined/nokit.lib.spice",
    "lef":     f"{NOKIT}/libs.ref/nokit_fd_sc_hd/lef/nokit_fd_sc_hd.lef",
}


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    # None of these cases may reach ngspice, so a call fails the test at once.
    def refuse(self, deck):
        raise AssertionError(f"deck {deck.name} was sent to ngspice")
    monkeypatch.setattr(Runner, "simulate", refuse)


def configuration(tmp_path, key=None, value=None, extra=None):
    text = BASELINE.read_text()
    if key:
        text, count = re.subn(rf'^{key}\s*=\s*".*"$', f'{key} = "{value}"', text, flags=re.M)
        assert count == 1
    if extra:
        text = text.replace("[kit]\n", f"[kit]\n{extra}\n")
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def characterize(tmp_path, path, *options):
    build = tmp_path / "build"
    result = CliRunner().invoke(cli.main, ["characterize", str(path), "--build", str(build),
                                           "--record", str(RECORD), "--jobs", "1", "--quiet",
                                           *options])
    return result, build


def libraries(build):
    return sorted((build / "lib").glob("*.lib")) if (build / "lib").exists() else []


def assert_clean_failure(result, *texts):
    assert result.exit_code != 0
    assert isinstance(result.exception, SystemExit), repr(result.exception)
    for text in texts:
        assert text in result.output, result.output


# --------------------------------------------------------------------------
# Configuration
# --------------------------------------------------------------------------

@pytest.mark.parametrize("key", list(NOKIT_PATHS))
def test_missing_kit_file(tmp_path, key):
    path = configuration(tmp_path, key, NOKIT_PATHS[key])
    result, build = characterize(tmp_path, path)
    assert_clean_failure(result, NOKIT_PATHS[key])
    assert libraries(build) == []


def test_unknown_key(tmp_path):
    path = configuration(tmp_path, extra='library = "nokit"')
    result, build = characterize(tmp_path, path)
    assert_clean_failure(result, str(path), "unknown key kit.library")
    assert libraries(build) == []


def test_missing_configuration(tmp_path):
    path = tmp_path / "absent.toml"
    result, _ = characterize(tmp_path, path)
    assert_clean_failure(result, str(path), "no such configuration file")


def test_unknown_corner(tmp_path):
    result, build = characterize(tmp_path, BASELINE, "--corner", "warm_slow")
    assert_clean_failure(result, "no corner named warm_slow")
    assert libraries(build) == []


def test_negative_jobs(tmp_path, monkeypatch):
    def corner(session, corner, cells=None, indices=None, **_):
        session.runner.run([])
        raise RunError(f"corner {corner.name} reached the pool")
    monkeypatch.setattr(corners_stage, "run_corner", corner)
    result, build = characterize(tmp_path, BASELINE, "--jobs", "-1")
    assert_clean_failure(result, "jobs")
    assert libraries(build) == []


# --------------------------------------------------------------------------
# Corner failures
# --------------------------------------------------------------------------

def test_failed_corners_write_no_library(tmp_path, monkeypatch):
    def corner(session, corner, cells=None, indices=None, **_):
        raise RunError(f"1 of 1 decks failed:\ndeck {corner.name}/arc/0: ngspice exited 1")
    monkeypatch.setattr(corners_stage, "run_corner", corner)
    result, build = characterize(tmp_path, BASELINE)
    assert_clean_failure(result, "corners failed: cold_fast, typical, hot_slow")
    for name in ("cold_fast", "typical", "hot_slow"):
        assert f"corner {name} failed, no library written" in result.output
        assert f"deck {name}/arc/0: ngspice exited 1" in result.output
    assert libraries(build) == []


def test_one_named_corner_fails(tmp_path, monkeypatch):
    def corner(session, corner, cells=None, indices=None, **_):
        raise RunError(f"deck {corner.name}/arc/0: ngspice exited 1")
    monkeypatch.setattr(corners_stage, "run_corner", corner)
    result, build = characterize(tmp_path, BASELINE, "--corner", "hot_slow")
    assert_clean_failure(result, "corners failed: hot_slow", "deck hot_slow/arc/0")
    assert "typical" not in result.output
    assert libraries(build) == []


# --------------------------------------------------------------------------
# Indices of record of a configuration
# --------------------------------------------------------------------------

def test_record_of_the_base_when_none_of_its_own(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    changed = tmp_path / "warm.toml"
    changed.write_text(f'base = "{BASELINE}"\n\n[[corner]]\nname = "typical"\ntemp = 30\n')
    found = cli.record_for(load_config(changed), changed, None)
    assert found == Path("grids") / "baseline.toml"
    given = tmp_path / "given.toml"
    assert cli.record_for(load_config(changed), changed, given) == given


def test_no_record_and_no_base_points_to_base_and_record(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    copy = tmp_path / "renamed.toml"
    copy.write_text(BASELINE.read_text())
    with pytest.raises(RecordError) as caught:
        cli.record_for(load_config(copy), copy, None)
    message = str(caught.value)
    assert 'base = "baseline.toml"' in message and "--record grids/baseline.toml" in message
    assert message.index("--record") < message.index("guardsig grid")
