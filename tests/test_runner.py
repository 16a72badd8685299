# --------------------------------------------------------------------------
# test_runner.py   cache key, cache entries and worker pool
# --------------------------------------------------------------------------

import json
import os
import re
import sys
from pathlib import Path

import pytest

from guardsig.spice import runner
from guardsig.spice.measure import MeasureError
from guardsig.spice.runner import Cache, CacheError, Deck, RunError, Runner, Window, deck_key

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fakes import INIT, fresh_version, include, install_ngspice  # noqa: E402,F401

KIT_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# The stand-in simulator prints the deck's "*out" lines, exits with its
# "*exit" status and adds its working folder to the call log.
FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then
    printf '******\\n** ngspice-45 : Circuit level simulation program\\n******\\n'
    exit 0
fi
echo "$PWD" >> "$FAKE_NGSPICE_CALLS"
echo "threads = $OMP_NUM_THREADS"
sed -n 's/^\\*out //p' "$2"
pause=$(sed -n 's/^\\*pause //p' "$2")
[ -n "$pause" ] && sleep "$pause"
status=$(sed -n 's/^\\*exit //p' "$2")
exit "${status:-0}"
"""

GOOD = ["p0_r_d = 1.250000e-11 targ= 4.0e-11 trig= 2.75e-11", "p0_r_t = 3.000000e-11"]


@pytest.fixture
def fake(tmp_path, monkeypatch):
    return install_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE, "FAKE_NGSPICE_CALLS")


def calls_of(log: Path) -> list[str]:
    return log.read_text().splitlines()


def make_deck(name, include, lines=GOOD, status=0, expected=("p0_r_d", "p0_r_t"),
              windows=(), pause=None, may_fail=frozenset(), init=INIT):
    text = f"* {name}\n" + "".join(f"*out {line}\n" for line in lines) + f"*exit {status}\n"
    if pause:
        text += f"*pause {pause}\n"
    return Deck(name=name, text=text, includes=[include], expected=list(expected), init=init,
                may_fail=frozenset(may_fail), windows=list(windows))


def make_runner(tmp_path, jobs=1):
    return Runner(tmp_path / "build", jobs=jobs, progress=False)


# --------------------------------------------------------------------------
# Cache key
# --------------------------------------------------------------------------

def test_key_is_stable(fake, include):
    deck = make_deck("typical/arc/0", include)
    assert deck_key(deck) == deck_key(make_deck("typical/arc/0", include))


def test_key_follows_deck_text(fake, include):
    first = make_deck("typical/arc/0", include)
    second = make_deck("typical/arc/0", include, lines=GOOD[:1])
    assert deck_key(first) != deck_key(second)


def test_key_follows_include_content(fake, include):
    deck = make_deck("typical/arc/0", include)
    before = deck_key(deck)
    include.write_text("* models\n.param corner_shift = 2\n")
    after = deck_key(deck)
    assert after != before
    include.write_text("* models\n.param corner_shift = 1\n")
    assert deck_key(deck) == before


def test_key_follows_include_content_with_time_and_size_kept(fake, include):
    # A copy that keeps the file time (cp -p, tar, rsync -t) changes the content
    # with the same size and modification time.
    deck = make_deck("typical/arc/0", include)
    before = deck_key(deck)
    times = include.stat()
    include.write_text("* models\n.param corner_shift = 2\n")
    os.utime(include, ns=(times.st_atime_ns, times.st_mtime_ns))
    assert deck_key(deck) != before


def test_key_follows_initialisation_file(fake, include):
    kit = make_deck("typical/arc/0", include, init=KIT_INIT)
    plain = make_deck("typical/arc/0", include, init=KIT_INIT.replace("=hsa", "=hs"))
    assert deck_key(kit) != deck_key(plain)
    assert deck_key(kit) == deck_key(make_deck("typical/arc/0", include, init=KIT_INIT))


@pytest.mark.parametrize("init", ["", " \n"], ids=["empty", "blank"])
def test_deck_without_initialisation_fails(fake, tmp_path, include, init):
    with pytest.raises(RunError, match=r"deck typical/arc/0: no initialisation text"):
        make_runner(tmp_path).run([make_deck("typical/arc/0", include, init=init)])
    assert calls_of(fake) == []


def test_key_follows_simulator_version(fake, include, tmp_path):
    deck = make_deck("typical/arc/0", include)
    before = deck_key(deck)
    script = tmp_path / "tools" / "ngspice"
    script.write_text(FAKE_NGSPICE.replace("ngspice-45", "ngspice-44"))
    runner.ngspice_version.cache_clear()
    assert deck_key(deck) != before


def test_missing_include(fake, tmp_path):
    absent = tmp_path / "nokit" / "models.spice"
    deck = make_deck("typical/arc/0", absent)
    message = f"deck typical/arc/0: include {absent} does not exist"
    with pytest.raises(RunError, match=re.escape(message)):
        deck_key(deck)


def test_no_simulator_on_path(tmp_path, monkeypatch, include):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        deck_key(make_deck("typical/arc/0", include))


def test_no_version_line(fake, tmp_path, include):
    script = tmp_path / "tools" / "ngspice"
    script.write_text("#!/bin/sh\necho 'spice simulator'\n")
    with pytest.raises(RunError, match="ngspice -v printed no version line"):
        deck_key(make_deck("typical/arc/0", include))


# --------------------------------------------------------------------------
# Cache entries
# --------------------------------------------------------------------------

KEY = "ab" + "0" * 62


@pytest.mark.parametrize("text", [
    '{"deck": "typical/arc/0", "values": {"p0_r_d": 1.2e-11',
    '{"deck": "typical/arc/0", "values": {"p0_r_d": "1.2e-11"}}',
    '{"deck": "typical/arc/0", "values": {"p0_r_d": [1.2e-11]}}',
    '{"deck": "typical/arc/0", "values": [1.2e-11]}',
    '{"deck": "typical/arc/0"}',
    '[1.2e-11]',
    '',
    '{"deck": "typical/arc/0", "values": {"p0_r_d": true}}',
    '{"deck": "typical/arc/0", "values": {"p0_r_d": NaN}}',
    '{"deck": "typical/arc/0", "values": {"p0_r_d": Infinity}}',
])
def test_garbled_entry(tmp_path, text):
    cache = Cache(tmp_path / "cache")
    path = cache.path(KEY)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(CacheError, match=re.escape(f"cache entry {path} cannot be read")):
        cache.get(KEY)


def test_absent_entry_and_round_trip(tmp_path, include):
    cache = Cache(tmp_path / "cache")
    assert cache.get(KEY) is None
    cache.put(KEY, make_deck("typical/arc/0", include), {"p0_r_d": 1.25e-11, "p0_r_t": None})
    assert cache.get(KEY) == {"p0_r_d": 1.25e-11, "p0_r_t": None}
    assert json.loads(cache.path(KEY).read_text())["deck"] == "typical/arc/0"


def test_run_reports_garbled_entry(fake, tmp_path, include):
    deck = make_deck("typical/arc/0", include)
    bench = make_runner(tmp_path)
    path = bench.cache.path(deck_key(deck))
    path.parent.mkdir(parents=True)
    path.write_text("{")
    with pytest.raises(CacheError, match=re.escape(f"cache entry {path}")):
        bench.run_one(deck)
    assert calls_of(fake) == []


def test_entry_lacking_an_expected_measure(fake, tmp_path, include):
    deck = make_deck("typical/arc/0", include)
    bench = make_runner(tmp_path)
    bench.cache.put(deck_key(deck), deck, {"p0_r_d": 1.25e-11})
    path = bench.cache.path(deck_key(deck))
    with pytest.raises(CacheError, match=re.escape(str(path)) + ".*p0_r_t"):
        bench.run_one(deck)


def test_same_text_without_allowed_failure(fake, tmp_path, include):
    failed = " meas tran p0_r_t trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1 failed!"
    search = make_deck("typical/search", include, lines=GOOD[:1] + [failed],
                       may_fail={"p0_r_t"})
    table = make_deck("typical/search", include, lines=GOOD[:1] + [failed])
    bench = make_runner(tmp_path)
    assert bench.run_one(search) == {"p0_r_d": 1.25e-11, "p0_r_t": None}
    with pytest.raises((MeasureError, CacheError), match="p0_r_t"):
        bench.run_one(table)


# --------------------------------------------------------------------------
# Simulator runs
# --------------------------------------------------------------------------

def test_nonzero_exit(fake, tmp_path, include):
    deck = make_deck("typical/arc/0", include, status=3)
    bench = make_runner(tmp_path)
    with pytest.raises(RunError, match=r"deck typical/arc/0: ngspice exited 3; log in .*failed-\w+\.log"):
        bench.run_one(deck)
    log = next((tmp_path / "build" / "run").glob("*/failed-*.log"))
    assert "p0_r_t = 3.000000e-11" in log.read_text()
    assert bench.cache.get(deck_key(deck)) is None


@pytest.mark.parametrize("line", [
    " meas tran p0_r_t trig v(x) val=3.600000e-01 rise=1 targ v(x) val=1.440000e+00 rise=1 failed!",
    "Error: measure  p0_r_t  trig(TARG) : out of interval",
])
def test_failed_measure(fake, tmp_path, include, line):
    deck = make_deck("typical/arc/0", include, lines=GOOD + [line])
    bench = make_runner(tmp_path)
    with pytest.raises(MeasureError, match=r"(?s)deck typical/arc/0:.*p0_r_t"):
        bench.run_one(deck)
    with pytest.raises(RunError, match=r"(?s)1 of 1 decks failed:\ndeck typical/arc/0:.*p0_r_t"):
        bench.run([deck])
    assert bench.cache.get(deck_key(deck)) is None


def test_result_is_cached(fake, tmp_path, include):
    deck = make_deck("typical/arc/0", include, expected=("p0_r_d", "p0_r_t", "threads"))
    first = make_runner(tmp_path)
    values = first.run([deck])[0]
    assert values == {"p0_r_d": 1.25e-11, "p0_r_t": 3e-11, "threads": 1.0}
    assert (first.simulated, first.cached) == (1, 0)

    second = make_runner(tmp_path)
    assert second.run([deck])[0] == values
    assert (second.simulated, second.cached) == (0, 1)
    assert len(calls_of(fake)) == 1


def test_run_folder_settings(fake, tmp_path, include):
    bench = make_runner(tmp_path)
    bench.run([make_deck("typical/arc/0", include)])
    folder = Path(calls_of(fake)[0])
    assert folder.parent == tmp_path / "build" / "run"
    assert (folder / ".spiceinit").read_text() == INIT
    assert (folder / "deck.sp").read_text().startswith("* typical/arc/0\n")


def test_window_end_short_of_stop_time(fake, tmp_path, include):
    window = Window(point="s0.01 l0.0005 input rise", end_measure="p0_r_end", tstop=2e-10)
    short = make_deck("typical/arc/0", include, lines=GOOD + ["p0_r_end = 1.999000e-10"],
                      windows=[window])
    full = make_deck("typical/arc/1", include, lines=GOOD + ["p0_r_end = 2.000000e-10"],
                     windows=[window])
    bench = make_runner(tmp_path)
    with pytest.raises(MeasureError, match="deck typical/arc/0: point s0.01 l0.0005 input rise: "
                                           r".*\(step count limit reached\)"):
        bench.run_one(short)
    assert bench.run_one(full)["p0_r_end"] == 2e-10


# --------------------------------------------------------------------------
# Pool
# --------------------------------------------------------------------------

def test_run_collects_every_failure(fake, tmp_path, include):
    decks = [
        make_deck("typical/good", include),
        make_deck("typical/exit", include, status=1),
        make_deck("typical/failed", include,
                  lines=GOOD + [" meas tran p0_r_d trig v(a) val=0.9 rise=1 targ v(x) val=0.9 "
                                "rise=1 failed!"]),
        make_deck("typical/missing", include, lines=GOOD[:1]),
    ]
    bench = make_runner(tmp_path, jobs=2)
    with pytest.raises(RunError) as caught:
        bench.run(decks)
    message = str(caught.value)
    assert message.startswith("3 of 4 decks failed:")
    assert "deck typical/exit: ngspice exited 1" in message
    assert "deck typical/failed:" in message and "p0_r_d" in message
    assert "deck typical/missing:\n  missing measure p0_r_t" in message
    assert "typical/good" not in message
    assert bench.simulated == 1 and bench.cache.get(deck_key(decks[0])) is not None


def test_run_collects_garbled_entry_with_other_failures(fake, tmp_path, include):
    garbled = make_deck("typical/garbled", include)
    failing = make_deck("typical/exit", include, status=1)
    bench = make_runner(tmp_path, jobs=1)
    path = bench.cache.path(deck_key(garbled))
    path.parent.mkdir(parents=True)
    path.write_text("{")
    with pytest.raises((RunError, CacheError)) as caught:
        bench.run([garbled, failing])
    message = str(caught.value)
    assert str(path) in message
    assert "deck typical/exit: ngspice exited 1" in message


def test_each_failure_keeps_its_log(fake, tmp_path, include):
    decks = [make_deck(f"typical/exit_{position}", include, lines=[f"trace = {position}"],
                       status=1) for position in range(2)]
    bench = make_runner(tmp_path, jobs=1)
    with pytest.raises(RunError) as caught:
        bench.run(decks)
    logs = dict(re.findall(r"deck (typical/exit_\d): ngspice exited 1; log in (\S+)",
                           str(caught.value)))
    assert sorted(logs) == ["typical/exit_0", "typical/exit_1"]
    for name, log in logs.items():
        assert f"trace = {name[-1]}" in Path(log).read_text()


def test_one_folder_per_worker(fake, tmp_path, include):
    decks = [make_deck(f"typical/arc/{position}", include, pause=0.1) for position in range(6)]
    bench = make_runner(tmp_path, jobs=2)
    bench.run(decks)
    assert len(set(calls_of(fake))) <= 2
    assert len(list((tmp_path / "build" / "run").iterdir())) <= 2


def test_one_folder_per_worker_over_calls(fake, tmp_path, include):
    bench = make_runner(tmp_path, jobs=2)
    for call in range(3):
        bench.run([make_deck(f"typical/arc/{call}_{position}", include, pause=0.1)
                   for position in range(2)])
    assert len(list((tmp_path / "build" / "run").iterdir())) <= 2


# --------------------------------------------------------------------------
# Installed simulator
# --------------------------------------------------------------------------

RC_DECK = """* guardsig runner probe
vin in 0 pwl(0 0 10p 0 60p 1.8)
r1 in out 1k
c1 out 0 10f
.control
stop after 5000
tran 1p 200p 0 1p
meas tran rc_d trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran rc_f trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
let rc_end = time[length(time)-1]
print rc_end
.endc
.end
"""


def test_installed_simulator(tmp_path, include):
    assert runner.ngspice_version().startswith("ngspice-")
    window = Window(point="rc input rise", end_measure="rc_end", tstop=2e-10)
    bench = make_runner(tmp_path)
    passing = Deck(init=KIT_INIT, name="probe/rc", text=RC_DECK, includes=[include], expected=["rc_d"],
                   may_fail=frozenset({"rc_f"}), windows=[window])
    values = bench.run_one(passing)
    assert 5e-12 < values["rc_d"] < 15e-12 and values["rc_end"] == pytest.approx(2e-10)

    failing = Deck(init=KIT_INIT, name="probe/rc_fall", text=RC_DECK + "* no failure allowed\n",
                   includes=[include], expected=["rc_d", "rc_f"], windows=[window])
    with pytest.raises(MeasureError, match=r"(?s)deck probe/rc_fall:.*meas tran rc_f .*failed!"):
        bench.run_one(failing)


def test_default_workers_follow_the_cores_allowed(tmp_path):
    allowed = len(os.sched_getaffinity(0))
    assert Runner(tmp_path / "build", jobs=0, progress=False).jobs == allowed
    assert Runner(tmp_path / "build", jobs=3, progress=False).jobs == 3


def test_key_kept_when_build_folder_moves(fake, tmp_path):
    # A fault copy of the project reuses the copied cache, so the key must not
    # hold the absolute path of a file the deck includes.
    first = tmp_path / "one" / "build" / "models.spice"
    second = tmp_path / "two" / "elsewhere" / "models.spice"
    for path in (first, second):
        path.parent.mkdir(parents=True)
    first.write_text(f"* generated from {first.parent}\n.param corner_shift = 1\n")
    second.write_text(f"* generated from {second.parent}\n.param corner_shift = 1\n")
    deck_one = make_deck("typical/arc/0", first)
    deck_two = make_deck("typical/arc/0", second)
    deck_one.text += f'.include "{first}"\n'
    deck_two.text += f'.include "{second}"\n'
    assert deck_key(deck_one) == deck_key(deck_two)
    second.write_text(".param corner_shift = 2\n")
    assert deck_key(deck_one) != deck_key(deck_two)


# --------------------------------------------------------------------------
# Cache writes
# --------------------------------------------------------------------------

def test_entry_written_under_a_temporary_name(tmp_path, include, monkeypatch):
    cache = Cache(tmp_path / "cache")
    moves = []
    replace = Path.replace

    def watched(source, target):
        moves.append((source.name, Path(target).name, json.loads(source.read_text())))
        return replace(source, target)

    monkeypatch.setattr(Path, "replace", watched)
    cache.put(KEY, make_deck("typical/arc/0", include), {"p0_r_d": 1.25e-11})
    assert len(moves) == 1
    source, target, entry = moves[0]
    assert re.fullmatch(rf"{KEY}\.tmp{os.getpid()}\.\d+", source) and target == f"{KEY}.json"
    assert entry == {"deck": "typical/arc/0", "values": {"p0_r_d": 1.25e-11}}
    assert [path.name for path in cache.path(KEY).parent.iterdir()] == [target]


def test_temporary_file_of_killed_writer_is_never_read(fake, tmp_path, include):
    deck = make_deck("typical/arc/0", include)
    bench = make_runner(tmp_path)
    path = bench.cache.path(deck_key(deck))
    path.parent.mkdir(parents=True)
    left = path.with_suffix(".tmp4242.1")
    left.write_text('{"deck": "typical/arc/0", "values": {"p0_r_d": 9')
    assert bench.cache.get(deck_key(deck)) is None
    assert bench.run([deck])[0] == {"p0_r_d": 1.25e-11, "p0_r_t": 3e-11}
    assert len(calls_of(fake)) == 1
    assert make_runner(tmp_path).run([deck])[0] == {"p0_r_d": 1.25e-11, "p0_r_t": 3e-11}
    assert len(calls_of(fake)) == 1


def test_cache_folder_cannot_be_written(tmp_path, include):
    blocker = tmp_path / "some_file"
    blocker.write_text("")
    cache = Cache(blocker / "cache")
    with pytest.raises(CacheError, match=re.escape(f"cache entry {cache.path(KEY)} cannot be "
                                                   "written: Not a directory")):
        cache.put(KEY, make_deck("typical/arc/0", include), {"p0_r_d": 1.25e-11})


def test_run_folder_cannot_be_written(fake, tmp_path, include):
    bench = make_runner(tmp_path)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "run").write_text("")
    with pytest.raises(RunError, match=r"deck typical/arc/0: run folder .*worker1 cannot be "
                                       "written: Not a directory"):
        bench.run_one(make_deck("typical/arc/0", include))


# --------------------------------------------------------------------------
# Progress lines off a terminal
# --------------------------------------------------------------------------

PLAIN = re.compile(r"^typical coarse: (\d+) % \((\d+) of (\d+) decks done, (\d+) left\)$")


def plain_lines(text: str) -> list[tuple[int, ...]]:
    lines = [line for line in text.splitlines() if line]
    assert all(PLAIN.match(line) for line in lines), lines
    return [tuple(int(group) for group in PLAIN.match(line).groups()) for line in lines]


@pytest.mark.parametrize("count, percents", [
    (1,  [100]),
    (3,  [33, 66, 100]),
    (7,  [14, 28, 42, 57, 71, 85, 100]),
    (40, list(range(5, 101, 5))),
    (45, [6, 11, 15, 20, 26, 31, 35, 40, 46, 51, 55, 60, 66, 71, 75, 80, 86, 91, 95, 100]),
])
def test_plain_progress_lines(fake, tmp_path, include, capsys, count, percents):
    decks = [make_deck(f"typical/arc/{position}", include) for position in range(count)]
    bench = Runner(tmp_path / "build", jobs=2, progress=True)
    bench.run(decks, label="typical coarse")
    lines = plain_lines(capsys.readouterr().err)
    assert [line[0] for line in lines] == percents
    assert len(lines) <= 20 and len(set(percents)) == len(percents)
    for percent, done, total, left in lines:
        assert total == count and done + left == count and percent == done * 100 // count
    if count == 40:
        assert (35, 14, 40, 26) in lines


def test_plain_progress_per_call(fake, tmp_path, include, capsys):
    bench = Runner(tmp_path / "build", jobs=1, progress=True)
    for call in range(2):
        bench.run([make_deck(f"typical/arc/{call}", include)], label="typical coarse")
    assert plain_lines(capsys.readouterr().err) == [(100, 1, 1, 0), (100, 1, 1, 0)]


def test_plain_progress_with_failures(fake, tmp_path, include, capfd):
    decks = [make_deck("typical/good", include), make_deck("typical/exit", include, status=1)]
    with pytest.raises(RunError):
        Runner(tmp_path / "build", jobs=1, progress=True).run(decks, label="typical coarse")
    assert [line[0] for line in plain_lines(capfd.readouterr().err)] == [50, 100]


def test_quiet_prints_nothing(fake, tmp_path, include, capfd):
    decks = [make_deck(f"typical/arc/{position}", include) for position in range(4)]
    make_runner(tmp_path, jobs=2).run(decks, label="typical coarse")
    assert capfd.readouterr() == ("", "")


class Terminal:
    def __init__(self):
        self.text = ""

    def isatty(self):
        return True

    def write(self, text):
        self.text += text

    def flush(self):
        pass


def test_terminal_keeps_the_bar(fake, tmp_path, include, monkeypatch):
    terminal = Terminal()
    monkeypatch.setattr("sys.stderr", terminal)
    decks = [make_deck(f"typical/arc/{position}", include) for position in range(4)]
    Runner(tmp_path / "build", jobs=2, progress=True).run(decks, label="typical coarse")
    assert "typical coarse" in terminal.text and "decks done" not in terminal.text
