# --------------------------------------------------------------------------
# test_bench.py   rusage parsing, cost fits and the bench command
# --------------------------------------------------------------------------

from __future__ import annotations

import json
from pathlib import Path

import pytest
from click.testing import CliRunner

from guardsig.cli import bench
from guardsig.core import config as configuration
from guardsig.spice.runner import Deck, Window
from guardsig.stages import bench as bench_stage
from guardsig.stages.bench import (ArcSet, Probe, Timed, Timer, Usage, increments, instrument,
                                   load_only, parse_rusage)
from guardsig.stages.benchreport import (BenchError, fit_cost, median, read_record, reset_cost,
                                         reset_difference, side_rows)
from guardsig.stages.session import config_hash

BASELINE = Path(__file__).parent.parent / "configs" / "baseline.toml"

TWO_WINDOWS = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
guardsig_rusage 0
Transient analysis time = 0.230135
Transient timepoints = 614
Transient iterations = 1481
p0_r_d              =  1.692108e-11 targ=  2.962108e-11 trig=  1.270000e-11
guardsig_rusage 1
Transient analysis time = 0.489382
Transient timepoints = 1228
Transient iterations = 3516
"""


# --------------------------------------------------------------------------
# parse_rusage
# --------------------------------------------------------------------------

def test_rusage_two_windows():
    assert parse_rusage(TWO_WINDOWS, 2) == [Usage(0.230135, 614, 1481),
                                            Usage(0.489382, 1228, 3516)]


def test_rusage_count_short_and_long():
    with pytest.raises(BenchError, match="2 windows, 3 expected"):
        parse_rusage(TWO_WINDOWS, 3)
    with pytest.raises(BenchError, match="2 windows, 1 expected"):
        parse_rusage(TWO_WINDOWS, 1)


def test_rusage_missing_line():
    text = TWO_WINDOWS.replace("Transient timepoints = 1228\n", "")
    with pytest.raises(BenchError, match="window 1: rusage printed no tranpoints"):
        parse_rusage(text, 2)


def test_rusage_garbled_value():
    text = TWO_WINDOWS.replace("= 614", "= 6l4")
    with pytest.raises(BenchError, match="window 0: rusage tranpoints value '6l4'"):
        parse_rusage(text, 2)


def test_rusage_twice_in_a_window():
    text = TWO_WINDOWS.replace("Transient iterations = 1481\n",
                               "Transient iterations = 1481\nTransient iterations = 1481\n")
    with pytest.raises(BenchError, match="printed twice"):
        parse_rusage(text, 2)


def test_rusage_marker_out_of_order():
    text = TWO_WINDOWS.replace("guardsig_rusage 1", "guardsig_rusage 2")
    with pytest.raises(BenchError, match="out of order"):
        parse_rusage(text, 2)


def test_rusage_empty_output():
    with pytest.raises(BenchError, match="0 windows"):
        parse_rusage("", 1)


# --------------------------------------------------------------------------
# increments
# --------------------------------------------------------------------------

def test_increments_cumulative():
    steps = increments(parse_rusage(TWO_WINDOWS, 2), cumulative=True)
    assert steps[0] == Usage(0.230135, 614, 1481)
    assert steps[1].tranpoints == 614
    assert steps[1].traniter == 2035
    assert steps[1].trantime == pytest.approx(0.259247, abs=1e-12)


def test_increments_after_reset_are_kept():
    usages = [Usage(0.3, 600, 1500), Usage(0.2, 500, 1400)]
    assert increments(usages, cumulative=False) == usages


def test_increments_counter_going_down_fails():
    # a deck with reset read as cumulative
    with pytest.raises(BenchError, match="window 1: rusage counters did not grow"):
        increments([Usage(0.3, 600, 1500), Usage(0.2, 500, 1400)], cumulative=True)


def test_increments_counter_standing_still_fails():
    with pytest.raises(BenchError, match="did not grow"):
        increments([Usage(0.3, 600, 1500), Usage(0.4, 600, 1600)], cumulative=True)


# --------------------------------------------------------------------------
# fit_cost and reset_cost
# --------------------------------------------------------------------------

def test_fit_recovers_line_in_either_order():
    samples = [(0, 0.25), (6, 0.25 + 6 * 0.12), (24, 0.25 + 24 * 0.12)]
    for ordered in (samples, samples[::-1]):
        fit = fit_cost(ordered)
        assert fit.fixed == pytest.approx(0.25, abs=1e-12)
        assert fit.per_edge == pytest.approx(0.12, abs=1e-12)


def test_fit_edge_cost_zero_fails_and_just_above_passes():
    with pytest.raises(BenchError, match="cost per edge"):
        fit_cost([(0, 0.5), (6, 0.5)])
    assert fit_cost([(0, 0.5), (6, 0.5 + 6e-9)]).per_edge == pytest.approx(1e-9, rel=1e-6)


def test_fit_negative_fixed_cost_fails_and_zero_passes():
    with pytest.raises(BenchError, match="fixed cost"):
        fit_cost([(2, 0.399999), (6, 1.2)])
    assert fit_cost([(2, 0.4), (6, 1.2)]).fixed == pytest.approx(0.0, abs=1e-12)


def test_fit_needs_two_edge_counts():
    with pytest.raises(BenchError, match="two different edge counts"):
        fit_cost([(6, 1.0), (6, 1.1)])


@pytest.mark.parametrize("samples, message", [
    ([(0, 0.2), (6, "1.0")], "not a number"),
    ([(0, 0.2), (6, float("nan"))], "is nan"),
    ([(0, -0.2), (6, 1.0)], "is -0.2"),
    ([(0, 0.2), (6.0, 1.0)], "not a count"),
    ([(0, 0.2), (6,)], "not an \\(edges, seconds\\) pair"),
])
def test_fit_garbled_samples_fail(samples, message):
    with pytest.raises(BenchError, match=message):
        fit_cost(samples)


def test_reset_cost():
    assert reset_cost([(6, 2.0, 2.3), (6, 1.0, 1.3)]) == pytest.approx(0.05, abs=1e-12)


def test_reset_cost_zero_fails_and_just_above_passes():
    with pytest.raises(BenchError, match="timing noise hides the reset"):
        reset_cost([(6, 2.0, 2.1), (6, 1.1, 1.0)])
    assert reset_cost([(6, 2.0, 2.1), (6, 1.1, 1.000001)]) > 0


def test_reset_cost_garbled_fails():
    with pytest.raises(BenchError, match="reset count"):
        reset_cost([(0, 2.0, 2.3)])
    with pytest.raises(BenchError, match="no reset samples"):
        reset_cost([])


def test_median_order_does_not_matter():
    assert median([0.3, 0.1, 0.2], "x") == median([0.1, 0.2, 0.3], "x") == 0.2
    assert median([0.4, 0.1], "x") == median([0.1, 0.4], "x") == pytest.approx(0.25)
    with pytest.raises(BenchError, match="no values"):
        median([], "x")


# --------------------------------------------------------------------------
# Deck edits
# --------------------------------------------------------------------------

DECK_TEXT = """\
* title
.control
alter cload 1e-15
tran 1e-12 1e-9 0 1e-12
meas tran p0_r_d trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
alter cload 2e-15
tran 1e-12 1e-9 0 1e-12
.endc
.end
"""


def test_instrument_marks_every_tran():
    text = instrument(DECK_TEXT, reset=False)
    assert text.count("rusage tranpoints") == 2
    assert "guardsig_rusage 1\nrusage trantime" in text
    assert "reset" not in text


def test_instrument_resets_before_every_window():
    lines = instrument(DECK_TEXT, reset=True).splitlines()
    resets = [position for position, line in enumerate(lines) if line == "reset"]
    assert [lines[position + 1] for position in resets] == ["alter cload 1e-15",
                                                            "alter cload 2e-15"]


def test_load_only_adds_one_op():
    deck = Deck(init="set num_threads=1\n", name="fixed", text="* t\n.control\n.endc\n.end\n", includes=[], expected=[])
    assert load_only(deck).text == "* t\n.control\nop\n.endc\n.end\n"


def test_load_only_refuses_a_deck_with_windows():
    deck = Deck(init="set num_threads=1\n", name="arc", text=DECK_TEXT, includes=[], expected=[],
                windows=[Window(point="p0", end_measure="p0_r_end", tstop=1e-9)])
    with pytest.raises(BenchError, match="not an arc deck without windows"):
        load_only(deck)


# --------------------------------------------------------------------------
# Characterisation record
# --------------------------------------------------------------------------

ROW = {"workers": 2, "wall_s": 610.2, "ngspice_cpu_s": 1150.4, "python_cpu_s": 60.1,
       "decks_simulated": 700, "edges_simulated": 9000, "library": "x.lib"}
HASH = "0123456789abcdef"


def write(tmp_path: Path, data, digest: str = HASH) -> Path:
    """A figures file of written corners under a configuration hash, or the text given."""
    path = tmp_path / "characterize.json"
    if isinstance(data, str):
        path.write_text(data)
    else:
        path.write_text(json.dumps({"corners": {
            name: {"status": "written", "config_hash": digest, **row}
            for name, row in data.items()}}))
    return path


def test_record_read(tmp_path):
    rows = read_record(write(tmp_path, {"typical": ROW}), ["typical"], HASH)
    assert rows["typical"]["edges_simulated"] == 9000
    assert "library" not in rows["typical"]


def test_record_missing_key(tmp_path):
    row = {key: value for key, value in ROW.items() if key != "ngspice_cpu_s"}
    with pytest.raises(BenchError, match="typical lacks ngspice_cpu_s"):
        read_record(write(tmp_path, {"typical": row}), ["typical"], HASH)


def test_record_missing_corner(tmp_path):
    with pytest.raises(BenchError, match="no corner hot_slow"):
        read_record(write(tmp_path, {"typical": ROW}), ["typical", "hot_slow"], HASH)


def test_record_of_another_configuration_fails(tmp_path):
    with pytest.raises(BenchError, match="typical was written under configuration hash "
                                         f"{HASH}, not fedcba9876543210"):
        read_record(write(tmp_path, {"typical": ROW}), ["typical"], "fedcba9876543210")


def test_record_of_a_failed_corner_fails(tmp_path):
    path = tmp_path / "characterize.json"
    path.write_text(json.dumps({"corners": {"typical": {
        "status": "failed", "config_hash": HASH, "reason": "deck x failed"}}}))
    with pytest.raises(BenchError, match="typical failed .deck x failed"):
        read_record(path, ["typical"], HASH)


def test_record_garbled(tmp_path):
    with pytest.raises(BenchError, match="not JSON"):
        read_record(write(tmp_path, '{"typical": {"workers": 2,'), ["typical"], HASH)
    with pytest.raises(BenchError, match="no table of corners"):
        read_record(write(tmp_path, json.dumps({"typical": ROW})), ["typical"], HASH)
    with pytest.raises(BenchError, match="not a number"):
        read_record(write(tmp_path, {"typical": dict(ROW, wall_s="slow")}), ["typical"], HASH)


def test_record_of_a_cached_run_fails(tmp_path):
    with pytest.raises(BenchError, match="0 edges"):
        read_record(write(tmp_path, {"typical": dict(ROW, edges_simulated=0)}), ["typical"],
                    HASH)


def test_record_file_missing(tmp_path):
    with pytest.raises(BenchError, match="cannot be read"):
        read_record(tmp_path / "none.json", ["typical"], HASH)


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def test_command_garbled_record_fails(tmp_path):
    record = write(tmp_path, "not json")
    result = CliRunner().invoke(bench, [str(BASELINE), "--build", str(tmp_path / "b"),
                                        "--record", str(record), "--corner", "typical"])
    assert result.exit_code == 1
    assert "not JSON" in result.output


def test_command_slew_position_past_the_grid_fails(tmp_path):
    result = CliRunner().invoke(bench, [str(BASELINE), "--build", str(tmp_path / "b"),
                                        "--slews", "0,7"])
    assert result.exit_code == 1
    assert "outside grid.slew_ns (7 slews)" in result.output


def test_command_wrong_kit_fails(tmp_path):
    text = BASELINE.read_text().replace("$PDK_ROOT/sky130A", "$PDK_ROOT/nokit")
    config = tmp_path / "nokit.toml"
    config.write_text(text)
    record = write(tmp_path, {name: ROW for name in ("cold_fast", "typical", "hot_slow")},
                   config_hash(configuration.load(config)))
    result = CliRunner().invoke(bench, [str(config), "--build", str(tmp_path / "b"),
                                        "--record", str(record)])
    assert result.exit_code == 1
    assert "nokit" in result.output


# --------------------------------------------------------------------------
# Missed windows in the timed decks
# --------------------------------------------------------------------------

CELL     = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
ARC      = "A->X"
MEASURES = ("p0_r_d", "p0_r_t", "p0_f_d", "p0_f_t")
SOUND    = dict.fromkeys(MEASURES, 50e-12)


def timed_probe(tag: str, reset: bool = False, windows: bool = True) -> Probe:
    """A one-point probe of the side cell at typical, named as build_sets names its decks."""
    deck = Deck(init="set num_threads=1\n", name=f"typical/{CELL}/{ARC}/{tag}", text="* t\n",
                includes=[], expected=list(MEASURES) if windows else [],
                windows=[Window(point=f"s0.01_l0.005 input {edge}", end_measure=f"p0_{edge[0]}_end",
                                tstop=1e-9) for edge in ("rise", "fall")] if windows else [])
    return Probe(("typical", CELL, ARC, tag), deck, reset=reset)


def ran(probe: Probe, values: dict) -> Probe:
    probe.runs.append(Timed(cpu=0.5, wall=0.5, usages=[Usage(0.1, 600, 1500)] * probe.edges,
                            values=dict(values)))
    return probe


def reset_pair(shift_ps: float) -> ArcSet:
    """An arc whose deck with reset moves p0_f_t by shift_ps."""
    plain = ran(timed_probe("bench_l0"), SOUND)
    reset = ran(timed_probe("bench_l0", reset=True), dict(SOUND, p0_f_t=50e-12 + shift_ps * 1e-12))
    return ArcSet("typical", CELL, ARC, [0.005], ran(timed_probe("bench_fixed", windows=False), {}),
                  [plain], [reset])


def test_reset_difference_takes_the_largest_in_either_order():
    small, large = reset_pair(2.0), reset_pair(-5.0)
    assert reset_difference([small, large]) == pytest.approx(5.0, rel=1e-9)
    assert reset_difference([large, small]) == pytest.approx(5.0, rel=1e-9)


def test_side_rows_take_the_largest_difference_in_either_order():
    for first, second in ((1e-12, 4e-12), (4e-12, 1e-12)):
        point = dict(SOUND, p0_r_d=SOUND["p0_r_d"] + first, p0_f_t=SOUND["p0_f_t"] + second)
        side = {ARC: {"product": [ran(timed_probe("bench_chunk0"), SOUND)],
                      "subset_point": [ran(timed_probe("bench_point0"), point)],
                      "full_point": [ran(timed_probe("bench_full0"), SOUND)]}}
        rows = {row["way"]: row for row in side_rows(side)}
        assert rows["subset_point"]["max_difference_ps"] == pytest.approx(4.0, rel=1e-9)
        assert rows["full_point"]["max_difference_ps"] == 0.0


# a missed measure in the first and in the second deck of each difference
MISSED = {
    "reset":        ("bench_l0", True),
    "plain":        ("bench_l0", False),
    "subset_point": ("bench_point0", False),
    "product":      ("bench_chunk0", False),
}


def fake_sets(session, corners, slew_positions, side_cell, side_corner, folder):
    fixed = timed_probe("bench_fixed", windows=False)
    arc_set = ArcSet("typical", CELL, ARC, [0.005], fixed, [timed_probe("bench_l0")],
                     [timed_probe("bench_l0", reset=True)])
    side = {ARC: {"product": [timed_probe("bench_chunk0")],
                  "subset_point": [timed_probe("bench_point0")],
                  "full_point": [timed_probe("bench_full0")]}}
    return [0.01], [arc_set], side


@pytest.mark.parametrize("missed", sorted(MISSED))
def test_command_names_a_missed_measure(tmp_path, monkeypatch, missed):
    tag, reset = MISSED[missed]
    cpu = {"bench_fixed": 0.2, "bench_l0": 0.5}

    def fake_run(self, probe):
        values = dict(SOUND) if probe.edges else {}
        if probe.key[3] == tag and probe.reset == reset:
            values["p0_r_d"] = None
        return Timed(cpu=cpu.get(probe.key[3], 0.5) + 0.1 * probe.reset, wall=1.0,
                     usages=[Usage(0.1, 600, 1500)] * probe.edges, values=values)

    monkeypatch.setattr(bench_stage, "build_sets", fake_sets)
    monkeypatch.setattr(bench_stage, "Session", lambda config, build, runner: None)
    monkeypatch.setattr(Timer, "run", fake_run)
    record = write(tmp_path, {"typical": ROW}, config_hash(configuration.load(BASELINE)))
    result = CliRunner().invoke(bench, [str(BASELINE), "--build", str(tmp_path / "b"),
                                        "--record", str(record), "--corner", "typical",
                                        "--repeat", "1", "--quiet"])
    assert result.exit_code == 1
    assert isinstance(result.exception, SystemExit), result.exception
    deck = f"typical/{CELL}/{ARC}/{tag}" + (" with reset" if reset else "")
    assert f"deck {deck} (corner typical, cell {CELL}, arc {ARC}): measure p0_r_d is missing" \
        in result.output
