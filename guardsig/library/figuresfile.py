# --------------------------------------------------------------------------
# figuresfile.py   per-corner figures of build/characterize.json
# --------------------------------------------------------------------------

from __future__ import annotations

import itertools
import json
import os
import re
from pathlib import Path

from ..core.errors import GuardsigError

NAME     = "characterize.json"
WRITTEN  = "written"
FAILED   = "failed"
STATUSES = (WRITTEN, FAILED)

CONFIGURATION_LINE = re.compile(r"/\* configuration (\S+) \*/")


class FiguresError(GuardsigError):
    pass


def path_of(build: Path) -> Path:
    return Path(build) / NAME


def load(path: Path) -> dict[str, dict]:
    """Every corner entry of a figures file; a missing file holds none."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        return {}
    except OSError as error:
        raise FiguresError(f"figures file {path} cannot be read: {error.strerror}") from None
    except ValueError as error:
        raise FiguresError(f"figures file {path} is not JSON: {error}") from None
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict):
        raise FiguresError(f"figures file {path} holds no table of corners")
    for name, entry in corners.items():
        if not isinstance(entry, dict) or entry.get("status") not in STATUSES \
                or not isinstance(entry.get("config_hash"), str):
            raise FiguresError(f"figures file {path}: corner {name} lacks its status or "
                               f"configuration hash")
    return corners


def _store(build: Path, corner: str, entry: dict) -> Path:
    path = path_of(build)
    corners = load(path)
    corners[corner] = entry
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{NAME}.{os.getpid()}")
    temporary.write_text(json.dumps({"corners": corners}, indent=2) + "\n")
    temporary.replace(path)
    return path


def record_corner(build: Path, corner: str, config_hash: str, figures: dict) -> Path:
    return _store(build, corner, {"status": WRITTEN, "config_hash": config_hash, **figures})


def record_failure(build: Path, corner: str, config_hash: str, reason: str) -> Path:
    return _store(build, corner, {"status": FAILED, "config_hash": config_hash,
                                  "reason": reason})


def corner_entry(path: Path, corner: str, config_hash: str) -> dict:
    """The figures of one corner written under the given configuration hash."""
    entry = load(path).get(corner)
    if entry is None:
        raise FiguresError(f"figures file {path} has no corner {corner}")
    if entry["config_hash"] != config_hash:
        raise FiguresError(f"figures file {path}: corner {corner} was written under "
                           f"configuration hash {entry['config_hash']}, not {config_hash}; "
                           f"characterise that corner again")
    if entry["status"] == FAILED:
        raise FiguresError(f"figures file {path}: corner {corner} failed "
                           f"({entry.get('reason', 'no reason recorded')})")
    return entry


# --------------------------------------------------------------------------
# Libraries given apart from the build folder
# --------------------------------------------------------------------------

def library_hash(path: Path) -> str | None:
    """Configuration hash in the banner of a written library, None where there is no file."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return None
    except (OSError, UnicodeDecodeError) as error:
        raise FiguresError(f"library {path} cannot be read ({error})") from None

    banner = itertools.takewhile(lambda line: line.startswith("/*"), text.splitlines())
    found = [match.group(1) for line in banner if (match := CONFIGURATION_LINE.fullmatch(line))]
    if len(found) != 1:
        raise FiguresError(f"library {path} holds {len(found)} configuration lines in its "
                           f"banner, not one, so it cannot be matched with a figures file")
    return found[0]


def match_libraries(libraries: dict[str, Path], path: Path) -> None:
    """Refuse a library whose configuration hash is not its corner's in the figures file.

    A missing library is passed over here, as reading it names it among the problems.
    """
    corners = load(path)
    for corner, library in libraries.items():
        written = library_hash(library)
        if written is None:
            continue
        entry = corners.get(corner)
        if entry is None:
            raise FiguresError(f"figures file {path} has no corner {corner}, so library "
                               f"{library} (configuration hash {written}) has no "
                               f"characterisation to match")
        if entry["config_hash"] != written:
            raise FiguresError(f"library {library} carries configuration hash {written}, but "
                               f"figures file {path} holds {entry['config_hash']} for corner "
                               f"{corner}; give the --build folder that wrote the library")
        corner_entry(path, corner, written)
