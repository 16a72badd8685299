# --------------------------------------------------------------------------
# test_interrupt.py   SIGINT, SIGTERM and SIGHUP during a runner call
# --------------------------------------------------------------------------

import json
import os
import signal
import subprocess
import sys
import textwrap
import threading
import time
from pathlib import Path

import pytest

from guardsig.spice import runner
from guardsig.spice.runner import Deck, Interrupted, Runner, deck_key

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fakes import INIT, fresh_version, include, install_ngspice  # noqa: E402,F401

REPOSITORY = Path(__file__).resolve().parents[1]

# The stand-in simulator adds its pid to a list, sleeps for the deck's
# "* sleep" time and prints the deck's "*out" lines. With FAKE_NGSPICE_TRAP
# set it ignores SIGTERM, as does the sleep it starts.
FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then
    printf '** ngspice-45 : Circuit level simulation program\\n'
    exit 0
fi
echo $$ >> "$FAKE_NGSPICE_PIDS"
[ -n "$FAKE_NGSPICE_TRAP" ] && trap '' TERM
pause=$(sed -n 's/^\\* sleep //p' "$2")
[ -n "$pause" ] && sleep "$pause"
sed -n 's/^\\*out //p' "$2"
exit 0
"""

FAST    = 4
DECKS   = 20
WORKERS = 2

# The child maps Interrupted to its exit status, as the command layer does.
CHILD = textwrap.dedent("""\
    import signal
    import sys
    from pathlib import Path
    from guardsig.spice.runner import Deck, Interrupted, Runner
    signal.signal(signal.SIGINT, signal.default_int_handler)
    build, include, fast, count = Path(sys.argv[1]), Path(sys.argv[2]), int(sys.argv[3]), int(sys.argv[4])
    decks = [Deck(init="set num_threads=1\\n", name=f"typical/arc/{position}",
                  text=(f"* typical/arc/{position}\\n* sleep {0 if position < fast else 30}\\n"
                        f"*out p0_r_d = {position + 1}.0e-11\\n"),
                  includes=[include], expected=["p0_r_d"])
             for position in range(count)]
    try:
        Runner(build, jobs=2, progress=False).run(decks, label="typical coarse")
    except Interrupted as error:
        print(error, file=sys.stderr)
        sys.exit(error.status)
    print("run ended without interrupt", file=sys.stderr)
""")


# A background job of a non-interactive shell starts with SIGINT ignored, and
# a job under nohup with SIGHUP ignored. The runner keeps an ignored signal
# ignored, so each test and child sets the default.
@pytest.fixture(autouse=True)
def default_interrupt():
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    hangup = signal.signal(signal.SIGHUP, signal.SIG_DFL)
    yield
    signal.signal(signal.SIGINT, previous)
    signal.signal(signal.SIGHUP, hangup)


@pytest.fixture
def fake(tmp_path, monkeypatch):
    monkeypatch.delenv("FAKE_NGSPICE_TRAP", raising=False)
    return install_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE, "FAKE_NGSPICE_PIDS")


def make_decks(include, fast=FAST, count=DECKS):
    return [Deck(init=INIT, name=f"typical/arc/{position}",
                 text=(f"* typical/arc/{position}\n* sleep {0 if position < fast else 30}\n"
                       f"*out p0_r_d = {position + 1}.0e-11\n"),
                 includes=[include], expected=["p0_r_d"])
            for position in range(count)]


def pids_of(log: Path) -> list[int]:
    return [int(line) for line in log.read_text().split()]


def wait_for_runs(log: Path, count: int, limit: float = 8.0) -> None:
    deadline = time.monotonic() + limit
    while len(pids_of(log)) < count:
        assert time.monotonic() < deadline, f"only {len(pids_of(log))} of {count} runs started"
        time.sleep(0.01)


def survivors(pids: list[int]) -> list[int]:
    """Processes, zombies aside, that are one of the pids or in their process groups."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        state, group = fields[0], int(fields[2])
        if state != "Z" and (int(entry.name) in pids or group in pids):
            found.append(int(entry.name))
    return found


def check_cache(build: Path, decks: list[Deck], fast: int) -> None:
    cache = runner.Cache(build / "cache")
    for position, deck in enumerate(decks):
        path = cache.path(deck_key(deck))
        if position < fast:
            entry = json.loads(path.read_text())
            assert entry == {"deck": deck.name, "values": {"p0_r_d": (position + 1) * 1e-11}}
        else:
            assert not path.exists()
    assert list((build / "cache").rglob("*.tmp*")) == []
    assert list(build.rglob("failed-*.log")) == []


# --------------------------------------------------------------------------
# Child process, as from the command line
# --------------------------------------------------------------------------

@pytest.mark.parametrize("trap", ["", "1"], ids=["ends on SIGTERM", "ignores SIGTERM"])
@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM, signal.SIGHUP],
                         ids=lambda number: number.name)
def test_child_interrupted(fake, tmp_path, include, monkeypatch, number, trap):
    if trap:
        monkeypatch.setenv("FAKE_NGSPICE_TRAP", trap)
    build = tmp_path / "build"
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY))
    child = subprocess.Popen([sys.executable, "-c", CHILD, str(build), str(include), str(FAST),
                              str(DECKS)], env=environment, stderr=subprocess.PIPE, text=True)
    try:
        wait_for_runs(fake, FAST + WORKERS)
        started = time.monotonic()
        child.send_signal(number)
        _, error = child.communicate(timeout=5)
        assert time.monotonic() - started < 5
    finally:
        child.kill()
        child.wait()

    assert child.returncode == 128 + number
    assert error.strip() == (f"interrupted by {number.name}: {FAST} of {DECKS} decks finished "
                             f"and cached, {WORKERS} ngspice runs ended, "
                             f"{DECKS - FAST - WORKERS} not started")
    assert len(pids_of(fake)) == FAST + WORKERS
    assert survivors(pids_of(fake)) == []
    check_cache(build, make_decks(include), FAST)


# --------------------------------------------------------------------------
# Same process
# --------------------------------------------------------------------------

def interrupt_after(log: Path, count: int, number=signal.SIGINT) -> threading.Thread:
    """Send a signal to this process once the given number of runs have started."""
    def send():
        wait_for_runs(log, count)
        os.kill(os.getpid(), number)

    thread = threading.Thread(target=send, daemon=True)
    thread.start()
    return thread


def test_interrupt_keeps_finished_entries(fake, tmp_path, include):
    decks = make_decks(include)
    build = tmp_path / "build"
    bench = Runner(build, jobs=WORKERS, progress=False)
    before = {number: signal.getsignal(number)
              for number in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)}

    interrupt_after(fake, FAST + WORKERS)
    started = time.monotonic()
    with pytest.raises(Interrupted) as caught:
        bench.run(decks, label="typical coarse")
    assert time.monotonic() - started < 8
    assert caught.value.signal == signal.SIGINT and caught.value.status == 130
    assert "4 of 20 decks finished and cached, 2 ngspice runs ended, 14 not started" \
        in str(caught.value)
    assert (bench.simulated, bench.cached) == (FAST, 0)
    check_cache(build, decks, FAST)
    assert survivors(pids_of(fake)) == []
    assert {number: signal.getsignal(number) for number in before} == before

    # the same runner goes on from the cache
    assert bench.run(decks[:FAST])[FAST - 1] == {"p0_r_d": 4e-11}
    assert (bench.simulated, bench.cached) == (FAST, FAST)


# the figures stage keeps failures in place of values; they are not finished decks
@pytest.mark.parametrize("keep", [False, True])
def test_interrupt_after_failure_counts_it(fake, tmp_path, include, keep):
    decks = make_decks(include)
    decks[0].expected.append("p0_r_t")
    bench = Runner(tmp_path / "build", jobs=WORKERS, progress=False)
    interrupt_after(fake, FAST + WORKERS)
    with pytest.raises(Interrupted, match="3 of 20 decks finished and cached, 1 failed, "
                                          "2 ngspice runs ended, 14 not started"):
        bench.run(decks, keep_failures=keep)


def test_one_run_ended(fake, tmp_path, include):
    decks = make_decks(include, fast=0, count=3)
    bench = Runner(tmp_path / "build", jobs=1, progress=False)
    interrupt_after(fake, 1)
    with pytest.raises(Interrupted, match="0 of 3 decks finished and cached, 1 ngspice run "
                                          "ended, 2 not started"):
        bench.run(decks)


def test_run_outside_main_thread(fake, tmp_path, include):
    decks = make_decks(include, fast=3, count=3)
    bench = Runner(tmp_path / "build", jobs=WORKERS, progress=False)
    before = signal.getsignal(signal.SIGINT)
    outcome = []
    thread = threading.Thread(target=lambda: outcome.append(bench.run(decks)))
    thread.start()
    thread.join(timeout=10)
    assert len(outcome) == 1 and outcome[0][2] == {"p0_r_d": 3e-11}
    assert signal.getsignal(signal.SIGINT) is before


def test_handlers_restored_after_failure(fake, tmp_path, include):
    decks = make_decks(include, fast=1, count=1)
    decks[0].expected.append("p0_r_t")
    before = signal.getsignal(signal.SIGTERM)
    with pytest.raises(runner.RunError, match="1 of 1 decks failed"):
        Runner(tmp_path / "build", jobs=1, progress=False).run(decks)
    assert signal.getsignal(signal.SIGTERM) is before


def test_run_killed_from_outside_is_a_failure(fake, tmp_path, include):
    # An ngspice run ended by a signal that guardsig did not send is a failed deck.
    decks = make_decks(include, fast=0, count=1)
    bench = Runner(tmp_path / "build", jobs=1, progress=False)

    def kill():
        wait_for_runs(fake, 1)
        os.killpg(pids_of(fake)[0], signal.SIGKILL)

    threading.Thread(target=kill, daemon=True).start()
    with pytest.raises(runner.RunError, match=r"deck typical/arc/0: ngspice was ended by "
                                              r"SIGKILL; log in .*failed-\w+\.log"):
        bench.run(decks)


@pytest.mark.parametrize("number, status", [(signal.SIGINT, 130), (signal.SIGTERM, 143),
                                            (signal.SIGHUP, 129)])
def test_exit_status(number, status):
    error = Interrupted(number, "interrupted")
    assert error.status == status and str(error) == "interrupted"


def test_ignored_signal_stays_ignored(fake, tmp_path, include, monkeypatch):
    seen = []
    bench = Runner(tmp_path / "build", jobs=1, progress=False)
    monkeypatch.setattr(bench, "run_one", lambda deck: seen.append(
        (signal.getsignal(signal.SIGINT), signal.getsignal(signal.SIGTERM))) or {})
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        bench.run(make_decks(include, count=1))
        assert signal.getsignal(signal.SIGINT) is signal.SIG_IGN
    finally:
        signal.signal(signal.SIGINT, previous)
    assert seen[0][0] is signal.SIG_IGN and seen[0][1] == bench._interrupt


def test_hangup_ignored_under_nohup_stays_ignored(fake, tmp_path, include, monkeypatch):
    seen = []
    bench = Runner(tmp_path / "build", jobs=1, progress=False)
    monkeypatch.setattr(bench, "run_one", lambda deck: seen.append(
        (signal.getsignal(signal.SIGHUP), signal.getsignal(signal.SIGTERM))) or {})
    previous = signal.signal(signal.SIGHUP, signal.SIG_IGN)
    try:
        bench.run(make_decks(include, count=1))
        assert signal.getsignal(signal.SIGHUP) is signal.SIG_IGN
    finally:
        signal.signal(signal.SIGHUP, previous)
    assert seen[0][0] is signal.SIG_IGN and seen[0][1] == bench._interrupt
