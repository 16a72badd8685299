# --------------------------------------------------------------------------
# test_base_config.py   configurations built on a base configuration
# --------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.core.config import ConfigError

ROOT = Path(__file__).resolve().parents[1]
BASELINE = ROOT / "configs" / "baseline.toml"
HOT_125 = '[[corner]]\nname = "hot_slow"\ntemp = 125\n'


@pytest.fixture
def folder(tmp_path):
    shutil.copy(BASELINE, tmp_path / "baseline.toml")
    return tmp_path


def write(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def fails(path: Path, *texts: str) -> str:
    with pytest.raises(ConfigError) as caught:
        config.load(path)
    message = str(caught.value)
    for text in texts:
        assert text in message, message
    return message


# --------------------------------------------------------------------------
# Merge
# --------------------------------------------------------------------------

def test_changed_leaf_keeps_its_sibling_keys(folder):
    path = write(folder, "changed.toml", 'base = "baseline.toml"\n\n'
                 "[simulator]\noptions = { reltol = 1e-3 }\n\n[grid]\nsplit_ps = 0.5\n")
    changed = config.load(path)
    assert changed.options == {"reltol": 1e-3, "method": "gear"}
    assert changed.grid.split_ps == 0.5 and changed.grid.split_pct == 2.5
    assert changed.base == (folder / "baseline.toml").resolve()
    assert changed.base_raw == config.load(folder / "baseline.toml").raw
    assert "base" not in changed.raw


def test_corner_merged_by_name(folder):
    changed = config.load(write(folder, "changed.toml", 'base = "baseline.toml"\n\n' + HOT_125))
    baseline = config.load(folder / "baseline.toml")
    assert changed.corner("hot_slow").temp == 125.0
    assert changed.corner("hot_slow").vdd == baseline.corner("hot_slow").vdd
    assert changed.corners[:2] == baseline.corners[:2]


def test_other_arrays_replace_the_base(folder):
    path = write(folder, "changed.toml", 'base = "baseline.toml"\n\n'
                 "[grid]\nslew_ns = [0.01, 0.1, 1.5]\n")
    assert config.load(path).grid.slew_ns == (0.01, 0.1, 1.5)


def test_chained_bases(folder):
    write(folder, "middle.toml", 'base = "baseline.toml"\n\n' + HOT_125)
    path = write(folder, "top/last.toml", 'base = "../middle.toml"\njobs = 3\n')
    last = config.load(path)
    assert last.jobs == 3 and last.corner("hot_slow").temp == 125.0
    assert last.base == (folder / "middle.toml").resolve()
    assert last.base_raw["corner"][2]["temp"] == 125


def test_base_relative_to_its_file_not_the_working_folder(folder, tmp_path_factory, monkeypatch):
    write(folder, "changed.toml", 'base = "baseline.toml"\n\n' + HOT_125)
    monkeypatch.chdir(tmp_path_factory.mktemp("elsewhere"))
    relative = Path("..") / folder.name / "changed.toml"
    assert config.load(relative).corner("hot_slow").temp == 125.0


def test_full_copy_and_base_with_changes_resolve_alike(folder):
    text = (folder / "baseline.toml").read_text()
    assert text.count("temp     = 150") == 1
    full = write(folder, "full.toml", text.replace("temp     = 150", "temp     = 125"))
    changed = write(folder, "changed.toml", 'base = "baseline.toml"\n\n' + HOT_125)
    assert config.load(full).raw == config.load(changed).raw


# --------------------------------------------------------------------------
# Errors
# --------------------------------------------------------------------------

def test_corner_name_the_base_lacks(folder):
    path = write(folder, "changed.toml", 'base = "baseline.toml"\n\n'
                 '[[corner]]\nname = "warm_slow"\ntemp = 85\n')
    fails(path, str(path), 'corner "warm_slow" is not a corner of the base', "baseline.toml")


def test_corner_without_a_name(folder):
    path = write(folder, "changed.toml", 'base = "baseline.toml"\n\n[[corner]]\ntemp = 85\n')
    fails(path, str(path), "key corner[0] needs a name")


def test_corner_changed_twice(folder):
    path = write(folder, "changed.toml", 'base = "baseline.toml"\n\n' + HOT_125 + "\n" + HOT_125)
    fails(path, str(path), 'corner "hot_slow" is changed twice')


def test_missing_base(folder):
    path = write(folder, "changed.toml", 'base = "baselin.toml"\n')
    fails(path, str(path), str(folder.resolve() / "baselin.toml"), "no configuration file")


def test_garbled_base(folder):
    write(folder, "broken.toml", "[grid\n")
    path = write(folder, "changed.toml", 'base = "broken.toml"\n')
    fails(path, str(folder.resolve() / "broken.toml"), f"the base named in {path}")


def test_garbled_base_of_a_base_names_the_middle_file(folder):
    write(folder, "broken.toml", "[grid\n")
    middle = write(folder, "middle.toml", 'base = "broken.toml"\n')
    path = write(folder, "changed.toml", 'base = "middle.toml"\n')
    message = fails(path, str(folder.resolve() / "broken.toml"),
                    f"the base named in {middle.resolve()}")
    assert "changed.toml" not in message


def test_garbled_file_over_a_sound_base_names_itself_alone(folder):
    path = write(folder, "changed.toml", 'base = "baseline.toml"\n\n[grid\n')
    message = fails(path, str(path))
    assert "baseline.toml" not in message and "the base named in" not in message


# a wrong type checked before the merge and a value out of range checked after
# it, as an edited base line and as a change over a sound base
VALUE_ERRORS = {
    "jobs": ("jobs = 0\n", 'jobs = "2"\n', 'jobs = "2"\n',
             "key jobs must be of type int, not str"),
    "corner": ("temp     = 150", 'temp     = "150"',
               '[[corner]]\nname = "hot_slow"\ntemp = "150"\n',
               'corner "hot_slow": key temp must be of type float, not str'),
    "load_min_pf": ("load_min_pf    = 0.0005", "load_min_pf    = -0.0005",
                    "[grid]\nload_min_pf = -0.0005\n", "key grid.load_min_pf must be positive"),
    "vdd": ("vdd      = 1.80", "vdd      = -1.80",
            '[[corner]]\nname = "typical"\nvdd = -1.80\n',
            'corner "typical": vdd must be positive'),
}


@pytest.mark.parametrize("key", sorted(VALUE_ERRORS))
def test_value_error_in_the_base_names_the_base(folder, key):
    old, new, _, text = VALUE_ERRORS[key]
    baseline = (folder / "baseline.toml").read_text()
    assert baseline.count(old) == 1
    base = write(folder, "edited.toml", baseline.replace(old, new))
    path = write(folder, "changed.toml", 'base = "edited.toml"\n\n[grid]\nsplit_ps = 0.5\n')
    message = fails(path, text)
    assert message.startswith(f"{base.resolve()}:")
    assert "changed.toml" not in message


@pytest.mark.parametrize("key", sorted(VALUE_ERRORS))
def test_value_error_in_the_child_names_the_child(folder, key):
    _, _, change, text = VALUE_ERRORS[key]
    path = write(folder, "changed.toml", 'base = "baseline.toml"\n\n' + change)
    message = fails(path, text)
    assert message.startswith(f"{path}:")
    assert "baseline.toml" not in message


def test_base_is_the_file_itself(folder):
    path = write(folder, "changed.toml", 'base = "changed.toml"\n')
    fails(path, str(path), "key base names the file itself")


def test_two_files_in_a_cycle(folder):
    first = write(folder, "first.toml", 'base = "second.toml"\n')
    second = write(folder, "second.toml", 'base = "first.toml"\n')
    first, second = first.resolve(), second.resolve()
    fails(first, f"cycle of bases: {first} -> {second} -> {first}")


def test_unknown_key_named_in_its_own_file(folder):
    changed = write(folder, "changed.toml", 'base = "baseline.toml"\n\n[grid]\nsplit_pc = 3.0\n')
    message = fails(changed, "unknown key grid.split_pc")
    assert message.startswith(f"{changed}:")

    base = write(folder, "typo.toml", (folder / "baseline.toml").read_text()
                 .replace("temp     = 25\n", "temp     = 25\ntemps    = 26\n"))
    changed = write(folder, "changed.toml", 'base = "typo.toml"\n')
    message = fails(changed, 'corner "typical": unknown key temps')
    assert message.startswith(f"{base.resolve()}:")


@pytest.mark.parametrize("value", ["1", "[\"baseline.toml\"]", "{ file = \"baseline.toml\" }"])
def test_base_not_a_string(folder, value):
    path = write(folder, "changed.toml", f"base = {value}\n")
    fails(path, str(path), "key base must be a file name string")


# --------------------------------------------------------------------------
# Differences
# --------------------------------------------------------------------------

def test_differences_both_ways(folder):
    path = write(folder, "changed.toml", 'base = "baseline.toml"\n\n'
                 "[simulator]\noptions = { reltol = 1e-3 }\n\n[grid]\nslew_ns = [0.01, 1.5]\n\n"
                 + HOT_125)
    changed = config.load(path)
    slews = changed.base_raw["grid"]["slew_ns"]
    assert config.differences(changed.base_raw, changed.raw) == [
        ("corner.hot_slow.temp", 150, 125),
        ("grid.slew_ns", slews, [0.01, 1.5]),
        ("simulator.options.reltol", 1e-4, 1e-3)]
    assert config.differences(changed.raw, changed.base_raw) == [
        ("corner.hot_slow.temp", 125, 150),
        ("grid.slew_ns", [0.01, 1.5], slews),
        ("simulator.options.reltol", 1e-3, 1e-4)]
    assert config.differences(changed.raw, changed.raw) == []


def test_differences_of_a_corner_on_one_side(folder):
    baseline = config.load(folder / "baseline.toml").raw
    fewer = {key: value for key, value in baseline.items() if key != "jobs"}
    fewer["corner"] = baseline["corner"][:2]
    rows = config.differences(baseline, fewer)
    assert [key for key, _, _ in rows] == ["corner.hot_slow.mismatch", "corner.hot_slow.nominal",
                                          "corner.hot_slow.process", "corner.hot_slow.temp",
                                          "corner.hot_slow.vdd", "jobs"]
    assert rows[0] == ("corner.hot_slow.mismatch", "ss_mm", None)
    assert config.differences(fewer, baseline)[-1] == ("jobs", None, 0)


def test_range_error_of_a_key_no_file_sets_names_the_file_loaded(tmp_path):
    error = config.ConfigError(f"{tmp_path / 'one.toml'}: key grid.nothing must be positive")
    write(tmp_path, "one.toml", "jobs = 0\n")
    assert config.named_by_holder(error, tmp_path / "one.toml") is error
    other = config.ConfigError("a message that names no file and no key")
    assert config.named_by_holder(other, tmp_path / "one.toml") is other
