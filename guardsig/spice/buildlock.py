# --------------------------------------------------------------------------
# buildlock.py   one guardsig run per build folder
# --------------------------------------------------------------------------

from __future__ import annotations

import contextlib
import fcntl
import os
import re
import sys
import tempfile
from pathlib import Path

from ..core.errors import GuardsigError
from .runner import CACHE_FOLDER, TEMPORARY

LOCK_NAME = ".lock"
HOLDER    = re.compile(r"^pid (\d+)(?: (.*))?$")

# a lock file replaced between open and flock by a run that just ended
ATTEMPTS = 5


class LockError(GuardsigError):
    pass


class FolderError(GuardsigError):
    pass


# --------------------------------------------------------------------------
# Writable folder
# --------------------------------------------------------------------------

def check_writable(folder: Path, what: str) -> None:
    """Create the folder when it is missing, then write and remove a probe file in it."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise FolderError(f"{what} {folder} is not a folder")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise FolderError(f"{what} {folder} cannot be created: {error.strerror}") from None
    try:
        handle, probe = tempfile.mkstemp(prefix=".writable-", dir=folder)
        os.close(handle)
        os.unlink(probe)
    except OSError as error:
        raise FolderError(f"{what} {folder} is not writable: {error.strerror}") from None


# --------------------------------------------------------------------------
# Cache entries of a killed writer
# --------------------------------------------------------------------------

def remove_unfinished(build: Path) -> int:
    """Remove the temporary cache files that a writer killed before its rename
    left behind, and return their number.

    Only the holder of the lock may call this, as any other run on the folder
    could be half way through writing one of them.
    """
    removed = 0
    for path in sorted((Path(build) / CACHE_FOLDER).glob("*/*.tmp*")):
        match = TEMPORARY.fullmatch(path.name)
        if match is None or path.parent.name != match["key"][:2]:
            continue
        try:
            path.unlink()
        except FileNotFoundError:
            continue
        except OSError as error:
            raise FolderError(f"temporary cache file {path} cannot be removed: "
                              f"{error.strerror}") from None
        removed += 1
    return removed


# --------------------------------------------------------------------------
# Lock file
# --------------------------------------------------------------------------

def holder_of(text: str) -> tuple[int, str] | None:
    """Pid and command of a lock file line, or None when the line is garbled."""
    lines = text.splitlines()
    match = HOLDER.match(lines[0].strip()) if len(lines) == 1 else None
    if match is None:
        return None
    return int(match.group(1)), match.group(2) or ""


def read_lock(handle) -> str:
    handle.seek(0)
    return handle.read()


def refused(build: Path, path: Path, text: str) -> LockError:
    if not text.strip():
        return LockError(f"build folder {build} is in use by another guardsig run "
                         f"(its lock file {path} holds no pid yet)")
    holder = holder_of(text)
    if holder is None:
        return LockError(f"build folder {build} is locked and its lock file {path} "
                         f"cannot be read: {text[:80]!r}")
    pid, command = holder
    return LockError(f"build folder {build} is in use by pid {pid} ({command or 'no command'}); "
                     f"wait for that run to end or give another --build folder")


def take(build: Path, path: Path):
    """Open the lock file and hold its flock, or raise LockError naming the holder."""
    for _ in range(ATTEMPTS):
        try:
            handle = open(path, "a+", errors="replace")
        except OSError as error:
            raise LockError(f"lock file {path} cannot be opened: {error.strerror}") from None
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            text = read_lock(handle)
            handle.close()
            raise refused(build, path, text) from None

        # The run before may have deleted the file after this open, and the flock
        # is then held on a file that nobody else can see, so open again.
        try:
            same = os.path.samestat(os.fstat(handle.fileno()), os.stat(path))
        except FileNotFoundError:
            same = False
        if same:
            return handle
        handle.close()
    raise LockError(f"lock file {path} was replaced {ATTEMPTS} times while it was taken")


@contextlib.contextmanager
def hold(build: Path, command: str):
    """Hold BUILD/.lock for one guardsig run and delete it on the way out."""
    build = Path(build)
    check_writable(build, "build folder")
    path = build / LOCK_NAME
    handle = take(build, path)
    owned = False
    try:
        # takeover of a lock left by a run that was killed
        text = read_lock(handle)
        if text.strip():
            holder = holder_of(text)
            if holder is None:
                raise LockError(f"lock file {path} cannot be read: {text[:80]!r}; it may be "
                                f"removed once no guardsig run uses {build}")
            pid, previous = holder
            sys.stderr.write(f"build folder {build}: taking over the lock of pid {pid} "
                             f"({previous or 'no command'}), which no longer runs\n")
            sys.stderr.flush()

        owned = True
        try:
            handle.seek(0)
            handle.truncate()
            handle.write(f"pid {os.getpid()} {command}\n")
            handle.flush()
        except OSError as error:
            raise LockError(f"lock file {path} cannot be written: {error.strerror}") from None

        removed = remove_unfinished(build)
        if removed:
            sys.stderr.write(f"build folder {build}: removed {removed} temporary cache "
                             f"file{'' if removed == 1 else 's'} left by a killed run\n")
            sys.stderr.flush()
        yield path
    finally:
        # delete while the flock is still held, so no other run takes the old file
        if owned:
            with contextlib.suppress(FileNotFoundError):
                if os.path.samestat(os.fstat(handle.fileno()), os.stat(path)):
                    os.unlink(path)
        handle.close()
