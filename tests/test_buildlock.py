# --------------------------------------------------------------------------
# test_buildlock.py   build folder lock and writable check
# --------------------------------------------------------------------------

import hashlib
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from guardsig.core.errors import GuardsigError
from guardsig.spice import buildlock
from guardsig.spice.buildlock import FolderError, LockError, check_writable, hold, holder_of
from guardsig.spice.runner import Cache, Deck

REPOSITORY = Path(__file__).resolve().parents[1]
COMMAND    = "guardsig characterize configs/baseline.toml"
OTHER      = "guardsig characterize configs/other.toml"

# The child holds the lock through buildlock itself, or with a bare flock over
# text of the test's choice, and says "ready" once it holds it.
HOLDER = textwrap.dedent("""\
    import fcntl, sys, time
    from pathlib import Path
    from guardsig.spice import buildlock
    build, command, text = sys.argv[1], sys.argv[2], sys.argv[3]
    if text:
        handle = open(Path(build) / ".lock", "w")
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        handle.write(text)
        handle.flush()
        print("ready", flush=True)
        time.sleep(30)
    with buildlock.hold(Path(build), command):
        print("ready", flush=True)
        time.sleep(30)
""")

# The child holds the lock and is killed by its own SIGKILL in place of the
# rename of its one cache entry, with the temporary file already written.
KILLED_WRITER = textwrap.dedent("""\
    import os, signal, sys
    from pathlib import Path
    from guardsig.spice import buildlock
    from guardsig.spice.runner import Cache, Deck
    build, key, command = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    Path.replace = lambda source, target: os.kill(os.getpid(), signal.SIGKILL)
    deck = Deck(name="typical/arc/0", text="", includes=[], expected=[], init="")
    with buildlock.hold(build, command):
        Cache(build / "cache").put(key, deck, {"p0_r_d": 1.25e-11})
""")

KEY      = hashlib.sha256(b"typical/arc/0").hexdigest()
FINISHED = hashlib.sha256(b"typical/arc/1").hexdigest()
VALUES   = {"p0_r_d": 1.25e-11}
REMOVED  = "temporary cache file{} left by a killed run"


@pytest.fixture
def holder(tmp_path):
    """Start a child that holds the lock of a build folder, and end it afterwards."""
    children = []

    def start(build: Path, text: str = "") -> subprocess.Popen:
        build.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, PYTHONPATH=str(REPOSITORY))
        child = subprocess.Popen([sys.executable, "-c", HOLDER, str(build), OTHER, text],
                                 stdout=subprocess.PIPE, text=True, env=environment)
        children.append(child)
        assert child.stdout.readline().strip() == "ready"
        return child

    yield start
    for child in children:
        child.kill()
        child.wait()


def dead_pid() -> int:
    child = subprocess.Popen([sys.executable, "-c", "pass"])
    child.wait()
    return child.pid


@pytest.fixture
def unwritable(tmp_path):
    """A folder that cannot be written, and the reason its message must give.

    Root writes through a read-only mode, so a path under a plain file is used
    there, which no user can create.
    """
    folder = tmp_path / "readonly"
    folder.mkdir()
    folder.chmod(0o555)
    if not os.access(folder, os.W_OK):
        yield folder, "is not writable: Permission denied"
    else:
        blocker = tmp_path / "some_file"
        blocker.write_text("")
        yield blocker / "build", "cannot be created: Not a directory"
    folder.chmod(0o755)


# --------------------------------------------------------------------------
# Writable folder
# --------------------------------------------------------------------------

def test_writable_folder_is_created(tmp_path):
    folder = tmp_path / "one" / "build"
    check_writable(folder, "build folder")
    assert folder.is_dir() and list(folder.iterdir()) == []


def test_unwritable_folder(unwritable):
    folder, reason = unwritable
    with pytest.raises(FolderError, match=re.escape(f"build folder {folder} {reason}")):
        check_writable(folder, "build folder")


def test_unwritable_folder_missing_below(unwritable):
    folder, _ = unwritable
    below = folder / "lib"
    with pytest.raises(FolderError, match=re.escape(f"library folder {below} cannot be created")):
        check_writable(below, "library folder")


def test_file_in_place_of_folder(tmp_path):
    path = tmp_path / "build"
    path.write_text("")
    with pytest.raises(FolderError, match=re.escape(f"build folder {path} is not a folder")):
        check_writable(path, "build folder")


def test_errors_are_guardsig_errors():
    assert issubclass(LockError, GuardsigError) and issubclass(FolderError, GuardsigError)


# --------------------------------------------------------------------------
# Lock file lines
# --------------------------------------------------------------------------

@pytest.mark.parametrize("text, holder", [
    (f"pid 1234 {COMMAND}\n", (1234, COMMAND)),
    ("pid 1234\n",            (1234, "")),
    ("pid 1234",              (1234, "")),
    ("pid x guardsig\n",      None),
    ("1234 guardsig\n",       None),
    ("pid 12 a\npid 13 b\n",  None),
    ("\x00\x01",              None),
])
def test_holder_line(text, holder):
    assert holder_of(text) == holder


# --------------------------------------------------------------------------
# Lock
# --------------------------------------------------------------------------

def test_lock_written_and_removed(tmp_path):
    build = tmp_path / "build"
    with hold(build, COMMAND) as path:
        assert path == build / ".lock"
        assert path.read_text() == f"pid {os.getpid()} {COMMAND}\n"
    assert not path.exists()


def test_lock_taken_again_after_exit(tmp_path):
    build = tmp_path / "build"
    for _ in range(2):
        with hold(build, COMMAND):
            pass
    assert list(build.iterdir()) == []


def test_lock_removed_after_error(tmp_path):
    build = tmp_path / "build"
    with pytest.raises(RuntimeError):
        with hold(build, COMMAND):
            raise RuntimeError("stage failed")
    assert not (build / ".lock").exists()
    with hold(build, COMMAND):
        pass


def test_lock_held_by_live_process(tmp_path, holder):
    build = tmp_path / "build"
    child = holder(build)
    message = f"build folder {build} is in use by pid {child.pid} ({OTHER})"
    with pytest.raises(LockError, match=re.escape(message)):
        with hold(build, COMMAND):
            pass
    assert (build / ".lock").read_text() == f"pid {child.pid} {OTHER}\n"


def test_lock_held_twice_in_one_process(tmp_path):
    build = tmp_path / "build"
    with hold(build, COMMAND):
        with pytest.raises(LockError, match=f"in use by pid {os.getpid()} "):
            with hold(build, COMMAND):
                pass
        assert (build / ".lock").exists()


def test_lock_of_killed_holder_taken_over(tmp_path, holder, capsys):
    build = tmp_path / "build"
    child = holder(build)
    child.kill()
    child.wait()
    with hold(build, COMMAND) as path:
        assert path.read_text() == f"pid {os.getpid()} {COMMAND}\n"
    error = capsys.readouterr().err
    assert f"taking over the lock of pid {child.pid} ({OTHER}), which no longer runs" in error


def test_lock_of_dead_pid_taken_over(tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    pid = dead_pid()
    (build / ".lock").write_text(f"pid {pid} {OTHER}\n")
    with hold(build, COMMAND) as path:
        assert path.read_text() == f"pid {os.getpid()} {COMMAND}\n"
    assert f"lock of pid {pid} ({OTHER})" in capsys.readouterr().err
    assert not path.exists()


def test_empty_lock_file_taken_silently(tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    (build / ".lock").write_text("")
    with hold(build, COMMAND):
        pass
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("text", [b"garbage\n", b"pid twelve guardsig\n", b"\xff\xfe\n",
                                  f"pid 12 {COMMAND}\npid 13 {COMMAND}\n".encode()])
def test_garbled_lock_file(tmp_path, text):
    build = tmp_path / "build"
    build.mkdir()
    path = build / ".lock"
    path.write_bytes(text)
    with pytest.raises(LockError, match=re.escape(f"lock file {path} cannot be read") +
                       ".*" + re.escape(f"may be removed once no guardsig run uses {build}")):
        with hold(build, COMMAND):
            pass
    assert path.read_bytes() == text


def test_garbled_lock_file_held(tmp_path, holder):
    build = tmp_path / "build"
    path = build / ".lock"
    holder(build, text="garbage")
    with pytest.raises(LockError, match=re.escape(f"build folder {build} is locked and its "
                                                  f"lock file {path} cannot be read")):
        with hold(build, COMMAND):
            pass


def test_lock_in_unwritable_folder(unwritable):
    folder, reason = unwritable
    with pytest.raises(FolderError, match=re.escape(f"build folder {folder} {reason}")):
        with hold(folder, COMMAND):
            pass
    assert not (folder / ".lock").exists()


def test_lock_path_taken_by_a_folder(tmp_path):
    build = tmp_path / "build"
    (build / ".lock").mkdir(parents=True)
    with pytest.raises(LockError, match=re.escape(f"lock file {build / '.lock'} cannot be opened")):
        with hold(build, COMMAND):
            pass


def test_lock_file_replaced_after_open(tmp_path, monkeypatch):
    # A run that ends between this open and this flock deletes the file, and the
    # lock must then be taken on the file that the next run will see.
    build = tmp_path / "build"
    build.mkdir()
    path = build / ".lock"
    flock = buildlock.fcntl.flock
    calls = []

    def late_flock(handle, operation):
        if not calls:
            path.unlink()
            path.write_text("")
        calls.append(operation)
        return flock(handle, operation)

    monkeypatch.setattr(buildlock.fcntl, "flock", late_flock)
    with hold(build, COMMAND):
        assert path.read_text() == f"pid {os.getpid()} {COMMAND}\n"
    assert len(calls) == 2


# --------------------------------------------------------------------------
# Temporary cache files
# --------------------------------------------------------------------------

def finished_entry(build: Path) -> Path:
    cache = Cache(build / "cache")
    cache.put(FINISHED, Deck(name="typical/arc/1", text="", includes=[], expected=[], init=""),
              VALUES)
    return cache.path(FINISHED)


def plant(build: Path, relative: str) -> Path:
    path = build / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('{"deck": "typical/arc/0", "values": {"p0_r_d": 1.2')
    return path


def test_temporary_file_of_killed_writer_removed(tmp_path, capsys):
    build = tmp_path / "build"
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY))
    child = subprocess.run([sys.executable, "-c", KILLED_WRITER, str(build), KEY, OTHER],
                           env=environment, capture_output=True, text=True, timeout=30)
    assert child.returncode == -9, child.stderr
    left = [path for path in (build / "cache").rglob("*") if path.is_file()]
    assert len(left) == 1 and re.fullmatch(rf"{KEY}\.tmp\d+\.\d+", left[0].name)
    kept = finished_entry(build)

    with hold(build, COMMAND):
        assert not left[0].exists()
        assert Cache(build / "cache").get(FINISHED, ["p0_r_d"]) == VALUES
    error = capsys.readouterr().err
    assert "taking over the lock of pid" in error
    assert f"build folder {build}: removed 1 {REMOVED.format('')}\n" in error
    assert kept.exists()


def test_count_on_one_line(tmp_path, capsys):
    build = tmp_path / "build"
    first = plant(build, f"cache/{KEY[:2]}/{KEY}.tmp4242.1")
    second = plant(build, f"cache/{FINISHED[:2]}/{FINISHED}.tmp4243.140213")
    kept = finished_entry(build)
    with hold(build, COMMAND):
        pass
    assert capsys.readouterr().err == f"build folder {build}: removed 2 {REMOVED.format('s')}\n"
    assert not first.exists() and not second.exists()
    assert Cache(build / "cache").get(FINISHED, ["p0_r_d"]) == VALUES and kept.exists()


# each name is one step away from a temporary name of the cache
@pytest.mark.parametrize("relative", [
    pytest.param(f"cache/{KEY[:2]}/{KEY}.tmp",                id="no pid"),
    pytest.param(f"cache/{KEY[:2]}/{KEY}.tmp4242",            id="no thread"),
    pytest.param(f"cache/{KEY[:2]}/{KEY}.tmp4242.",           id="empty thread"),
    pytest.param(f"cache/{KEY[:2]}/{KEY}.tmpx.1",             id="pid not a number"),
    pytest.param(f"cache/{KEY[:2]}/{KEY}.tmp4242.1.json",     id="suffix after"),
    pytest.param(f"cache/{KEY[:2]}/{KEY[:63]}.tmp4242.1",     id="key of 63 digits"),
    pytest.param(f"cache/{KEY[:2]}/{KEY}0.tmp4242.1",         id="key of 65 digits"),
    pytest.param(f"cache/{KEY[:2]}/{KEY.upper()}.tmp4242.1",  id="key in capitals"),
    pytest.param(f"cache/{KEY[:2]}/notes.tmp4242.1",          id="not a key"),
    pytest.param(f"cache/{FINISHED[:2]}/{KEY}.tmp4242.1",     id="folder of another key"),
    pytest.param(f"cache/{KEY}.tmp4242.1",                    id="cache folder itself"),
    pytest.param(f"cache/{KEY[:2]}/extra/{KEY}.tmp4242.1",    id="one folder deeper"),
    pytest.param(f"run/worker1/{KEY}.tmp4242.1",              id="outside the cache"),
])
def test_name_like_a_temporary_one_kept(tmp_path, capsys, relative):
    build = tmp_path / "build"
    removed = plant(build, f"cache/{KEY[:2]}/{KEY}.tmp4242.1")
    kept = plant(build, relative)
    with hold(build, COMMAND):
        pass
    assert capsys.readouterr().err == f"build folder {build}: removed 1 {REMOVED.format('')}\n"
    assert not removed.exists() and kept.exists()


def test_temporary_file_kept_while_another_run_holds_the_lock(tmp_path, holder, capsys):
    build = tmp_path / "build"
    holder(build)
    left = plant(build, f"cache/{KEY[:2]}/{KEY}.tmp4242.1")
    with pytest.raises(LockError, match="is in use by pid"):
        with hold(build, COMMAND):
            pass
    assert left.exists() and "removed" not in capsys.readouterr().err


def test_temporary_file_that_cannot_be_removed(tmp_path):
    # a folder under a temporary name, which unlink refuses for root as for anyone
    build = tmp_path / "build"
    left = build / "cache" / KEY[:2] / f"{KEY}.tmp4242.1"
    left.mkdir(parents=True)
    with pytest.raises(FolderError, match=re.escape(f"temporary cache file {left} cannot be "
                                                    f"removed: Is a directory")):
        with hold(build, COMMAND):
            pass
    assert left.is_dir() and not (build / ".lock").exists()


def test_no_cache_folder_is_silent(tmp_path, capsys):
    build = tmp_path / "build"
    with hold(build, COMMAND):
        pass
    assert capsys.readouterr().err == "" and list(build.iterdir()) == []
