# --------------------------------------------------------------------------
# test_montecarlo.py   Monte Carlo stage of characterize
# --------------------------------------------------------------------------

import json

import pytest
from click.testing import CliRunner

from guardsig import cli
from guardsig.core import config as configuration
from guardsig.library import readback
from guardsig.library.arcs import read_tables
from guardsig.spice.runner import Runner
from guardsig.stages import record
from guardsig.stages.characterize import run_corner
from guardsig.stages.session import CharacterizeError, Session
from test_record import CELL, small_config

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def run(*arguments):
    return CliRunner().invoke(cli.main, [*map(str, arguments), "--jobs", "2", "--quiet"])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The small configuration characterised with 50 samples."""
    folder = tmp_path_factory.mktemp("montecarlo")
    config = small_config(folder)
    grids = folder / "grids" / "small.toml"
    build = folder / "build"
    result = run("grid", config, "--build", build, "--record", grids)
    assert result.exit_code == 0, result.output
    result = run("characterize", config, "--build", build, "--record", grids)
    assert result.exit_code == 0, result.output
    return folder, config, grids, build, result.output


def test_every_arc_has_early_and_late_sigma_tables(built):
    _, _, _, build, _ = built
    tables = read_tables(build / "lib" / "guardsig_typical.lib")
    arc = tables[CELL]["Y"]["A"]
    sigma = {key for key in arc if isinstance(key, tuple)}
    assert sigma == {(f"ocv_sigma_{table}", kind) for table in TABLES
                     for kind in ("early", "late")}


def test_statistics_cover_the_sigma_grid(built):
    _, _, grids, build, _ = built
    data = json.loads((build / "lvf" / "guardsig_typical.json").read_text())
    assert data["samples"] == 50 and data["seed"] == 1000
    entry = record.read(grids).lookup("typical", CELL, "A->Y")
    slews = {entry.index_1[0], entry.index_1[(len(entry.index_1) - 1) // 2], entry.index_1[-1]}
    loads = {entry.index_2[0], entry.index_2[(len(entry.index_2) - 1) // 2], entry.index_2[-1]}
    assert {(item["table"], item["slew"], item["load"]) for item in data["entries"]} == \
        {(table, slew, load) for table in TABLES for slew in slews for load in loads}
    for item in data["entries"]:
        # At the 1.5 ns slew a threshold shift of 25 mV moves the delay by about
        # 35 ps, more than the mean delay itself, so the bound is absolute.
        assert 0 < item["sigma"] < 0.1, item
        assert item["early"] > 0 and item["late"] > 0


def test_readback_of_the_written_library_passes(built):
    _, _, _, build, _ = built
    count = readback.readback(build / "lib" / "guardsig_typical.lib",
                              build / "lvf" / "guardsig_typical.json")
    assert count == 4 * 2 * 9


def test_log_gives_the_monte_carlo_stage(built):
    *_, output = built
    # one arc, nine points, two edges, fifty samples
    assert "typical: Monte Carlo stage, 50 samples from seed 1000, 900 edges in 50 decks" \
        in output


def test_sample_count_outside_the_range_fails(built, tmp_path):
    _, config, grids, _, _ = built
    result = run("characterize", config, "--build", tmp_path / "build", "--record", grids,
                 "--samples", "49")
    assert result.exit_code != 0
    assert "--samples must lie between 50 and 200, got 49" in result.output
    assert not (tmp_path / "build" / "lib").exists()


def dropping(names, measure):
    """Runner.run that loses one measure of the decks with the given names."""
    original = Runner.run
    ran = []

    def run(self, decks, label="decks"):
        results = original(self, decks, label)
        ran.extend(decks)
        for deck, values in zip(decks, results):
            if deck.name.rsplit("/", 1)[1] in names:
                values[measure] = None
        return results

    return run, ran


def test_window_that_misses_runs_again(built, monkeypatch):
    _, config_path, grids, build, _ = built
    run, ran = dropping({"sample1003"}, "a0_p4_f_t")
    monkeypatch.setattr(Runner, "run", run)
    config = configuration.load(config_path)
    runner = Runner(build, jobs=2, progress=False)
    outcome = run_corner(Session(config, build, runner), config.corners[0],
                         indices=record.read(grids), samples=50)
    retried = [deck for deck in ran if deck.name.endswith("/sample1003_retry")]
    assert len(retried) == 1 and retried[0].expected == ["a0_p4_f_d", "a0_p4_f_t"]
    assert "seed=1003" in retried[0].text
    assert outcome.stages["montecarlo"]["retries"] == 1
    assert runner.retries == 1


def test_window_that_misses_twice_names_the_sample_and_point(built, monkeypatch):
    _, config_path, grids, build, _ = built
    run, _ = dropping({"sample1003", "sample1003_retry"}, "a0_p4_f_t")
    monkeypatch.setattr(Runner, "run", run)
    config = configuration.load(config_path)
    bench = Session(config, build, Runner(build, jobs=2, progress=False))
    with pytest.raises(CharacterizeError, match=r"1 windows missed their edge twice:\n  deck "
                                                r"typical/.*/sample1003_retry: point A->Y s\S+ "
                                                r"input fall missed its edge again"):
        run_corner(bench, config.corners[0], indices=record.read(grids), samples=50)


def test_failed_sample_is_never_reduced(built, monkeypatch):
    _, config_path, grids, build, _ = built
    original = Runner.run

    def fewer(self, decks, label="decks"):
        results = original(self, decks, label)
        return [values for deck, values in zip(decks, results)
                if not deck.name.endswith("/sample1049")] if "Monte Carlo" in label else results

    monkeypatch.setattr(Runner, "run", fewer)
    config = configuration.load(config_path)
    bench = Session(config, build, Runner(build, jobs=2, progress=False))
    with pytest.raises(CharacterizeError, match="49 samples, expected 50"):
        run_corner(bench, config.corners[0], indices=record.read(grids), samples=50)
