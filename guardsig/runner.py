# --------------------------------------------------------------------------
# runner.py   ngspice worker pool and result cache
# --------------------------------------------------------------------------

from __future__ import annotations

import functools
import hashlib
import json
import os
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

from .measure import MeasureError, check_window, collect

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class RunError(Exception):
    pass


class CacheError(Exception):
    pass


@dataclass
class Window:
    """One transient window of a deck and the measure holding its last time point."""

    point: str
    end_measure: str
    tstop: float


@dataclass
class Deck:
    name: str
    text: str
    includes: list[Path]
    expected: list[str]
    may_fail: frozenset[str] = frozenset()
    windows: list[Window] = field(default_factory=list)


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


@functools.lru_cache(maxsize=256)
def _file_digest(path: str, mtime_ns: int, size: int) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def deck_key(deck: Deck) -> str:
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(b"\0")
    digest.update(deck.text.encode())
    for include in deck.includes:
        try:
            stat = Path(include).stat()
        except FileNotFoundError:
            raise RunError(f"deck {deck.name}: include {include} does not exist") from None
        digest.update(b"\0")
        digest.update(str(include).encode())
        digest.update(_file_digest(str(include), stat.st_mtime_ns, stat.st_size).encode())
    return digest.hexdigest()


# --------------------------------------------------------------------------
# Cache
# --------------------------------------------------------------------------

class Cache:
    def __init__(self, folder: Path):
        self.folder = Path(folder)

    def path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        path = self.path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            values = entry["values"]
            if not isinstance(values, dict) or not all(
                    value is None or isinstance(value, (int, float)) for value in values.values()):
                raise ValueError("values are not numbers")
        except (ValueError, KeyError, TypeError) as error:
            raise CacheError(f"cache entry {path} cannot be read: {error}") from None
        return values

    def put(self, key: str, deck: Deck, values: dict) -> None:
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".tmp{os.getpid()}.{threading.get_ident()}")
        temporary.write_text(json.dumps({"deck": deck.name, "values": values}))
        temporary.replace(path)


# --------------------------------------------------------------------------
# Pool
# --------------------------------------------------------------------------

class Runner:
    def __init__(self, build: Path, jobs: int = 0, progress: bool = True):
        self.build = Path(build).resolve()
        self.jobs = jobs or os.cpu_count() or 1
        self.progress = progress
        self.cache = Cache(self.build / "cache")
        self._local = threading.local()
        self._counter = 0
        self._lock = threading.Lock()
        self.simulated = 0
        self.cached = 0

    def _folder(self) -> Path:
        folder = getattr(self._local, "folder", None)
        if folder is None:
            with self._lock:
                self._counter += 1
                folder = self.build / "run" / f"worker{self._counter}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            self._local.folder = folder
        return folder

    def simulate(self, deck: Deck) -> str:
        folder = self._folder()
        path = folder / "deck.sp"
        path.write_text(deck.text)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        output = result.stdout + "\n" + result.stderr
        if result.returncode != 0:
            (folder / "failed.log").write_text(output)
            raise RunError(f"deck {deck.name}: ngspice exited {result.returncode}; "
                           f"log in {folder / 'failed.log'}")
        return output

    def run_one(self, deck: Deck) -> dict[str, float | None]:
        key = deck_key(deck)
        values = self.cache.get(key)
        if values is not None:
            with self._lock:
                self.cached += 1
            return values

        output = self.simulate(deck)
        names = list(deck.expected) + [window.end_measure for window in deck.windows]
        try:
            values = collect(output, names, deck.name, deck.may_fail)
            for window in deck.windows:
                check_window(values, window.end_measure, window.tstop, deck.name, window.point)
        except MeasureError:
            failed = self._folder() / "failed.log"
            failed.write_text(deck.text + "\n\n" + output)
            raise
        self.cache.put(key, deck, values)
        with self._lock:
            self.simulated += 1
        return values

    def run(self, decks: list[Deck], label: str = "decks") -> list[dict[str, float | None]]:
        """Run every deck; every failure is collected and reported together."""
        results: list[dict | None] = [None] * len(decks)
        failures = []
        bar = tqdm(total=len(decks), desc=label, unit="deck", disable=not self.progress,
                   leave=False)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(self.run_one, deck): position
                       for position, deck in enumerate(decks)}
            for future in as_completed(futures):
                position = futures[future]
                try:
                    results[position] = future.result()
                except (RunError, MeasureError) as error:
                    failures.append(str(error))
                bar.update(1)
        bar.close()
        if failures:
            raise RunError(f"{len(failures)} of {len(decks)} decks failed:\n" + "\n".join(failures))
        return results
