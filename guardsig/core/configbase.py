# --------------------------------------------------------------------------
# configbase.py   base configurations and their merge
# --------------------------------------------------------------------------

from __future__ import annotations

import re
import tomllib
from pathlib import Path

from .errors import ConfigError


# --------------------------------------------------------------------------
# Base configurations
# --------------------------------------------------------------------------

def _read(path: Path, named_by: Path | None = None) -> dict:
    where = path if named_by is None else f"{path}, the base named in {named_by}"
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"{where}: no such configuration file") from None
    except OSError as error:
        raise ConfigError(f"{where}: cannot read the file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ConfigError(f"{where}: not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{where}: {error}") from None


def _merged(base: dict, changes: dict) -> dict:
    merged = dict(base)
    for key, value in changes.items():
        if isinstance(value, dict) and isinstance(base.get(key), dict):
            merged[key] = _merged(base[key], value)
        else:
            merged[key] = value
    return merged


def _merged_corners(path: Path, base_path: Path, base: list, changes: list) -> list:
    merged = list(base)
    positions = {item["name"]: position for position, item in enumerate(base)
                 if isinstance(item, dict) and isinstance(item.get("name"), str)}
    changed = set()
    for position, item in enumerate(changes):
        if not isinstance(item, dict):
            raise ConfigError(f"{path}: key corner[{position}] must be a table")
        name = item.get("name")
        if not isinstance(name, str):
            raise ConfigError(f"{path}: key corner[{position}] needs a name, which picks the "
                              f"corner of the base {base_path} that it changes")
        if name not in positions:
            raise ConfigError(f'{path}: corner "{name}" is not a corner of the base {base_path}')
        if name in changed:
            raise ConfigError(f'{path}: corner "{name}" is changed twice')
        changed.add(name)
        merged[positions[name]] = _merged(merged[positions[name]], item)
    return merged


def resolve(path: Path, check, chain: tuple[Path, ...] = (), named_by: Path | None = None
            ) -> tuple[dict, Path | None, dict | None]:
    """The file's data merged into its bases, with its direct base and that base's data.

    check(path, data) refuses an unknown key or a value of the wrong type in
    each file before the merge, so that the message names the file holding it.
    """
    data = _read(path, named_by)
    base = data.pop("base", None)
    check(path, data)
    if base is None:
        return data, None, None
    if not isinstance(base, str):
        raise ConfigError(f"{path}: key base must be a file name string, "
                          f"not {type(base).__name__} {base!r}")

    chain = chain + (path.resolve(),)
    base_path = (path.parent / base).resolve()
    if base_path == chain[-1]:
        raise ConfigError(f"{path}: key base names the file itself")
    if base_path in chain:
        cycle = chain[chain.index(base_path):] + (base_path,)
        raise ConfigError(f"{path}: key base closes a cycle of bases: "
                          + " -> ".join(str(step) for step in cycle))
    if not base_path.is_file():
        raise ConfigError(f"{path}: key base names {base_path}, which is no configuration file")
    base_data, _, _ = resolve(base_path, check, chain, path)

    merged = _merged(base_data, {key: value for key, value in data.items() if key != "corner"})
    if "corner" in data:
        if isinstance(data["corner"], list) and isinstance(base_data.get("corner"), list):
            merged["corner"] = _merged_corners(path, base_path, base_data["corner"],
                                               data["corner"])
        else:
            merged["corner"] = data["corner"]
    return merged, base_path, base_data


# a message of a value check after the merge, "FILE: key NAME ..." or 'FILE: corner "NAME": KEY ...'
CHECKED_KEY = re.compile(r'^(?P<path>.+?): (?:key (?P<key>[\w.]+)|corner "(?P<corner>[^"]+)": '
                         r'(?P<corner_key>\w+) )')


def holder(path: Path, key: str) -> Path:
    """The file of a chain of bases that sets a dotted key (corners as
    corner.NAME.KEY), the nearest to path first; path itself where none does."""
    current = Path(path)
    while True:
        data = _read(current)
        base = data.pop("base", None)
        leaves = _leaves(data)
        if any(name == key or name.startswith(key + ".") or key.startswith(name + ".")
               for name in leaves):
            return current
        if not isinstance(base, str):
            return Path(path)
        current = (current.parent / base).resolve()


def named_by_holder(error: ConfigError, path: Path) -> ConfigError:
    """A value check's error naming the file that holds the key, not the file loaded."""
    match = CHECKED_KEY.match(str(error))
    if not match or match.group("path") != str(path):
        return error
    key = match.group("key") or f"corner.{match.group('corner')}.{match.group('corner_key')}"
    found = holder(path, key)
    if found == Path(path):
        return error
    return ConfigError(f"{found}{str(error)[len(str(path)):]}")


def _leaves(data: dict, prefix: str = "") -> dict:
    found = {}
    for key, value in data.items():
        if not prefix and key == "corner" and isinstance(value, list):
            for position, item in enumerate(value):
                if isinstance(item, dict) and isinstance(item.get("name"), str):
                    found.update({f"corner.{item['name']}.{name}": leaf
                                  for name, leaf in item.items() if name != "name"})
                else:
                    found[f"corner[{position}]"] = item
        elif isinstance(value, dict):
            found.update(_leaves(value, f"{prefix}{key}."))
        else:
            found[f"{prefix}{key}"] = value
    return found


def differences(before: dict, after: dict) -> list[tuple[str, object, object]]:
    """Every leaf that differs between two resolved configurations, by dotted key.

    Corners are matched by name (corner.NAME.KEY), other arrays are compared
    whole, and a key missing on one side reads None there.
    """
    old, new = _leaves(before), _leaves(after)
    return [(key, old.get(key), new.get(key)) for key in sorted(old.keys() | new.keys())
            if old.get(key) != new.get(key)]
