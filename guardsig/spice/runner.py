# --------------------------------------------------------------------------
# runner.py   ngspice worker pool and result cache
# --------------------------------------------------------------------------

from __future__ import annotations

import contextlib
import functools
import hashlib
import json
import math
import os
import queue
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

from ..core.errors import GuardsigError
from .measure import MeasureError, check_window, collect, parse_values

# interrupt timing, in seconds
GRACE = 2.0     # SIGTERM to SIGKILL for a live ngspice run
POLL  = 0.1     # main thread check of the interrupt flag

# cache folder of a build folder, and the name Cache.put writes before its rename
CACHE_FOLDER = "cache"
TEMPORARY    = re.compile(r"(?P<key>[0-9a-f]{64})\.tmp\d+\.\d+")


class RunError(GuardsigError):
    pass


class CacheError(GuardsigError):
    pass


class Interrupted(GuardsigError):
    """A run ended by SIGINT, SIGTERM or SIGHUP, with every finished cache entry kept."""

    def __init__(self, number: int, message: str):
        super().__init__(message)
        self.signal = number

    @property
    def status(self) -> int:
        return 128 + self.signal


class Stopped(GuardsigError):
    """A deck given up at an interrupt, before or during its ngspice run."""

    def __init__(self, deck: str, started: bool):
        super().__init__(f"deck {deck}: {'ended' if started else 'not started'} at interrupt")
        self.started = started


# failures of one deck, reported together at the end of a call
KNOWN = (RunError, CacheError, MeasureError)


@dataclass
class Window:
    """One transient window of a deck and the measures of its last time point."""

    point: str
    end_measure: str
    tstop: float
    count: int | None = None

    @property
    def points_measure(self) -> str:
        return self.end_measure.removesuffix("_end") + "_points"


@dataclass
class Deck:
    name: str
    text: str
    includes: list[Path]
    expected: list[str]
    # the .spiceinit written beside the deck, which sets the simulator mode
    init: str
    may_fail: frozenset[str] = frozenset()
    windows: list[Window] = field(default_factory=list)
    # output edges of a deck whose transients are not windows, such as a search
    probes: int = 0


# --------------------------------------------------------------------------
# Cache key
# --------------------------------------------------------------------------

@functools.cache
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise RunError(f"ngspice -v printed no version line: {result.stdout[:200]!r}")


def source_state() -> str:
    """Commit of the package folder, with a note when its tree has local changes."""
    folder = Path(__file__).resolve().parent
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=folder, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return f"{commit} with local changes" if changed else commit


def content_digest(path: Path, deck_name: str) -> str:
    """SHA-256 of an include with its comment lines dropped.

    The model subset and the cell copy name the kit's folder in their
    comments, and a kit or build folder moved elsewhere must keep its key.
    """
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise RunError(f"deck {deck_name}: include {path} does not exist") from None
    except OSError as error:
        raise RunError(f"deck {deck_name}: include {path} cannot be read: "
                       f"{error.strerror}") from None
    kept = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def canonical_text(deck: Deck) -> str:
    """Deck text with each include path replaced by the digest of its content."""
    text = deck.text
    for include in sorted(deck.includes, key=lambda path: -len(str(path))):
        text = text.replace(str(include), content_digest(include, deck.name))
    return text


def init_text(deck: Deck) -> str:
    if not isinstance(deck.init, str) or not deck.init.strip():
        raise RunError(f"deck {deck.name}: no initialisation text, so its simulator mode "
                       f"is unknown")
    return deck.init


def deck_key(deck: Deck) -> str:
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(b"\0")
    digest.update(canonical_text(deck).encode())
    digest.update(b"\0init\0" + init_text(deck).encode())
    for include in deck.includes:
        digest.update(b"\0" + content_digest(include, deck.name).encode())

    # what the run is judged on belongs to the key as much as the text
    digest.update(b"\0expected\0" + "\0".join(deck.expected).encode())
    digest.update(b"\0may_fail\0" + "\0".join(sorted(deck.may_fail)).encode())
    return digest.hexdigest()


# --------------------------------------------------------------------------
# Cache
# --------------------------------------------------------------------------

class Cache:
    def __init__(self, folder: Path):
        self.folder = Path(folder)

    def path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key: str, expected: list[str] = ()) -> dict | None:
        path = self.path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            values = entry["values"]
            if not isinstance(values, dict):
                raise ValueError("values are not a table")
            for name, value in values.items():
                if value is None:
                    continue
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value):
                    raise ValueError(f"{name} is {value!r}, not a finite number")
            missing = [name for name in expected if name not in values]
            if missing:
                raise ValueError(f"no value for {', '.join(missing)}")
        except (ValueError, KeyError, TypeError) as error:
            raise CacheError(f"cache entry {path} cannot be read: {error}") from None
        return values

    def put(self, key: str, deck: Deck, values: dict) -> None:
        path = self.path(key)
        # A writer killed half way leaves only the temporary name, which get never reads.
        temporary = path.with_suffix(f".tmp{os.getpid()}.{threading.get_ident()}")
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary.write_text(json.dumps({"deck": deck.name, "values": values}))
            temporary.replace(path)
        except OSError as error:
            raise CacheError(f"cache entry {path} cannot be written: {error.strerror}") from None


# --------------------------------------------------------------------------
# Progress off a terminal
# --------------------------------------------------------------------------

class Progress:
    """Plain lines for a log, one for each 5 % of the decks of one call."""

    def __init__(self, label: str, total: int):
        self.label = label
        self.total = total
        self.step = 0

    def update(self, done: int) -> None:
        step = done * 20 // self.total
        if step <= self.step:
            return
        self.step = step
        sys.stderr.write(f"{self.label}: {done * 100 // self.total} % ({done} of {self.total} "
                         f"decks done, {self.total - done} left)\n")
        sys.stderr.flush()


def signal_name(number: int) -> str:
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


# --------------------------------------------------------------------------
# Pool
# --------------------------------------------------------------------------

class Runner:
    def __init__(self, build: Path, jobs: int = 0, progress: bool = True):
        if jobs < 0:
            raise RunError(f"worker count {jobs} is negative")
        self.build = Path(build).resolve()
        # cores this process may run on, which taskset or a CI runner can narrow
        self.jobs = jobs or len(os.sched_getaffinity(0)) or 1
        self.progress = progress
        self.cache = Cache(self.build / CACHE_FOLDER)
        self._lock = threading.Lock()
        self._slots: queue.SimpleQueue[Path] = queue.SimpleQueue()
        for slot in range(1, self.jobs + 1):
            self._slots.put(self.build / "run" / f"worker{slot}")
        self._processes: set[subprocess.Popen] = set()
        self._stop = False
        self._signal: int | None = None
        self.simulated = 0
        self.cached = 0
        self.edges = 0
        self.retries = 0

    def _log(self, folder: Path, deck: Deck, text: str) -> Path:
        """Keep one log per failed deck, so a later failure cannot overwrite it."""
        name = hashlib.sha256(deck.name.encode()).hexdigest()[:12]
        path = folder / f"failed-{name}.log"
        path.write_text(f"* deck {deck.name}\n" + text)
        return path

    def _ngspice(self, folder: Path, deck: Deck) -> tuple[str, int]:
        environment = dict(os.environ, OMP_NUM_THREADS="1")

        # Each run is started in a process group of its own, so Ctrl-C on the
        # terminal reaches guardsig alone, which then ends the runs itself.
        with self._lock:
            if self._stop:
                raise Stopped(deck.name, started=False)
            try:
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                           env=environment, stdin=subprocess.DEVNULL,
                                           stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                           text=True, process_group=0)
            except OSError as error:
                raise RunError(f"deck {deck.name}: ngspice cannot be started: "
                               f"{error.strerror}") from None
            self._processes.add(process)
        try:
            stdout, stderr = process.communicate()
        finally:
            with self._lock:
                self._processes.discard(process)

        if self._stop and process.returncode != 0:
            raise Stopped(deck.name, started=True)
        return stdout + "\n" + stderr, process.returncode

    def simulate(self, deck: Deck) -> str:
        # One folder per worker slot, taken for the run and given back after it.
        folder = self._slots.get()
        try:
            try:
                folder.mkdir(parents=True, exist_ok=True)
                (folder / ".spiceinit").write_text(init_text(deck))
                (folder / "deck.sp").write_text(deck.text)
            except OSError as error:
                raise RunError(f"deck {deck.name}: run folder {folder} cannot be written: "
                               f"{error.strerror}") from None
            output, status = self._ngspice(folder, deck)
            if status != 0:
                log = self._log(folder, deck, output)
                how = (f"was ended by {signal_name(-status)}" if status < 0
                       else f"exited {status}")
                raise RunError(f"deck {deck.name}: ngspice {how}; log in {log}")
            return output
        finally:
            self._slots.put(folder)

    @staticmethod
    def names(deck: Deck) -> list[str]:
        names = list(deck.expected)
        for window in deck.windows:
            names.append(window.end_measure)
            if window.count is not None:
                names.append(window.points_measure)
        return names

    @staticmethod
    def check(values: dict, window: Window, deck: Deck) -> None:
        if window.count is None:
            check_window(values, window.end_measure, window.tstop, deck.name, window.point)
        else:
            check_window(values, window.end_measure, window.tstop, deck.name, window.point,
                         points_name=window.points_measure, count=window.count)

    def run_one(self, deck: Deck) -> dict[str, float | None]:
        key = deck_key(deck)
        values = self.cache.get(key, self.names(deck))
        if values is not None:
            with self._lock:
                self.cached += 1
            return values

        output = self.simulate(deck)
        names = self.names(deck)
        try:
            # A window cut short leaves its edge unmeasured, so the limits are
            # judged first to name the point rather than the missing measures.
            printed = parse_values(output)
            for window in deck.windows:
                if window.end_measure in printed:
                    self.check(printed, window, deck)
            values = collect(output, names, deck.name, deck.may_fail)
            for window in deck.windows:
                self.check(values, window, deck)
        except MeasureError as error:
            log = self._log(self.build / "run", deck, deck.text + "\n\n" + output)
            raise MeasureError(f"{error}\n  log in {log}") from None
        self.cache.put(key, deck, values)
        with self._lock:
            self.simulated += 1
            self.edges += len(deck.windows) + deck.probes
        return values

    # ----------------------------------------------------------------------
    # Interrupt
    # ----------------------------------------------------------------------

    def _interrupt(self, number: int, frame) -> None:
        # Flags only: the handler runs in the main thread between two bytecodes,
        # and that thread may hold any lock at the moment.
        if self._signal is None:
            self._signal = number
        self._stop = True

    def _catch(self) -> dict:
        if threading.current_thread() is not threading.main_thread():
            return {}
        # A signal ignored on entry stays ignored, as for a job started by nohup or with &.
        return {number: signal.signal(number, self._interrupt)
                for number in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)
                if signal.getsignal(number) is not signal.SIG_IGN}

    @staticmethod
    def _restore(previous: dict) -> None:
        for number, handler in previous.items():
            # None is a handler set outside Python, which cannot be put back
            if handler is not None:
                signal.signal(number, handler)

    @staticmethod
    def _send(process: subprocess.Popen, number: int) -> None:
        # poll first, as the pid of a reaped run may already belong to another process
        if process.poll() is None:
            with contextlib.suppress(ProcessLookupError, PermissionError):
                os.killpg(process.pid, number)

    def _end_processes(self) -> None:
        """SIGTERM to every live ngspice run, then SIGKILL to those left after GRACE."""
        with self._lock:
            live = list(self._processes)
        for process in live:
            self._send(process, signal.SIGTERM)

        deadline = time.monotonic() + GRACE
        while time.monotonic() < deadline:
            with self._lock:
                if not self._processes:
                    return
            time.sleep(0.02)
        with self._lock:
            left = list(self._processes)
        for process in left:
            self._send(process, signal.SIGKILL)

    def run(self, decks: list[Deck], label: str = "decks",
            keep_failures: bool = False) -> list[dict[str, float | None] | str]:
        """Run every deck; every failure is collected and reported together, or
        with keep_failures given in the place of its values as a message."""
        results: list[dict | None] = [None] * len(decks)
        # disable=None shows the bar on a terminal only, so CI logs stay plain
        bar = tqdm(total=len(decks), desc=label, unit="deck",
                   disable=None if self.progress else True, leave=False)
        lines = Progress(label, len(decks)) if self.progress and not sys.stderr.isatty() else None

        self._stop, self._signal = False, None
        pool = ThreadPoolExecutor(max_workers=self.jobs)
        futures = {}
        previous = self._catch()
        try:
            futures = {pool.submit(self.run_one, deck): position
                       for position, deck in enumerate(decks)}
            pending = set(futures)
            while pending and not self._stop:
                # A short timeout lets the loop see the interrupt flag while the
                # waiters stay on the futures between completions.
                with contextlib.suppress(TimeoutError):
                    for future in as_completed(pending, timeout=POLL):
                        pending.discard(future)
                        error = future.exception()
                        if error is not None and not isinstance(error, (*KNOWN, Stopped)):
                            raise error
                        bar.update(1)
                        if lines is not None:
                            lines.update(len(futures) - len(pending))
                        if self._stop:
                            break
        finally:
            # Queued decks are dropped and live runs ended, on an interrupt as on
            # any error, before the handlers are given back.
            self._stop = True
            pool.shutdown(wait=False, cancel_futures=True)
            self._end_processes()
            pool.shutdown(wait=True)
            bar.close()
            self._restore(previous)
            self._stop = False

        failures = []
        ended = 0
        for future, position in futures.items():
            if future.cancelled():
                continue
            error = future.exception()
            if error is None:
                results[position] = future.result()
            elif isinstance(error, Stopped):
                ended += error.started
            elif isinstance(error, KNOWN):
                failures.append(str(error))
                if keep_failures:
                    results[position] = str(error)
            else:
                raise error

        if self._signal is not None:
            finished = sum(isinstance(result, dict) for result in results)
            waiting = len(decks) - finished - len(failures) - ended
            failed = f"{len(failures)} failed, " if failures else ""
            raise Interrupted(self._signal,
                              f"interrupted by {signal_name(self._signal)}: "
                              f"{finished} of {len(decks)} decks finished and cached, {failed}"
                              f"{ended} ngspice run{'' if ended == 1 else 's'} ended, "
                              f"{waiting} not started")
        if failures and not keep_failures:
            raise RunError(f"{len(failures)} of {len(decks)} decks failed:\n" + "\n".join(failures))
        return results
