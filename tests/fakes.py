# --------------------------------------------------------------------------
# fakes.py   stand-in ngspice for the runner tests
# --------------------------------------------------------------------------

import os
import stat
from pathlib import Path

import pytest

from guardsig.spice import runner

# a stand-in ngspice reads no initialisation file, but every deck names one
INIT = "set num_threads=1\n"


@pytest.fixture(autouse=True)
def fresh_version():
    """A version line read afresh, so that each test sees its own stand-in."""
    runner.ngspice_version.cache_clear()
    yield
    runner.ngspice_version.cache_clear()


def install_ngspice(tmp_path: Path, monkeypatch, script: str, log_variable: str) -> Path:
    """Put a stand-in ngspice first on PATH; its log file, named by
    log_variable in the environment, starts empty."""
    tools = tmp_path / "tools"
    tools.mkdir()
    path = tools / "ngspice"
    path.write_text(script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    log = tmp_path / f"{log_variable.lower()}.log"
    log.write_text("")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv(log_variable, str(log))
    runner.ngspice_version.cache_clear()
    return log


@pytest.fixture
def include(tmp_path):
    """A one-line model file for decks to include."""
    path = tmp_path / "models.spice"
    path.write_text("* models\n.param corner_shift = 1\n")
    return path
