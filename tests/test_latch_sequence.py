# --------------------------------------------------------------------------
# test_latch_sequence.py   latch arcs and the enable-edge sequence
# --------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.kit.structure import SequentialStructure
from guardsig.spice.decks import (ArcPoint, DeckError, EnableSequence, START_S, Thresholds, number,
                                  point_windows)
from guardsig.spice.measure import parse_values
from guardsig.spice.runner import Runner
from guardsig.stages.session import CharacterizeError, Session

ROOT = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
VDD = 1.8
BEFORE_S = 1e-12

TRAN = re.compile(r"^tran .*$", re.MULTILINE)
THRESHOLDS = Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                        lower_rise=0.2, upper_rise=0.8, lower_fall=0.2, upper_fall=0.8,
                        derate=1.0)
SEQUENCE = EnableSequence(data_pin="D", fast_swing_s=16.667e-12, settle_s=0.2e-9)


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    build = tmp_path_factory.mktemp("latch_sequence")
    runner = Runner(build, jobs=3, progress=False)
    return Session(BASELINE, runner.build, runner)


def pwl_pairs(text: str) -> list[tuple[float, float]]:
    values = [float(item) for item in text.split()]
    return list(zip(values[::2], values[1::2]))


# --------------------------------------------------------------------------
# Sequence waveforms
# --------------------------------------------------------------------------

@pytest.mark.parametrize("edge, old, new", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
def test_data_starts_opposite_to_the_output_edge(edge, old, new):
    pairs = pwl_pairs(SEQUENCE.data_pwl(VDD, edge))
    assert pairs[0][1] == old and pairs[-1][1] == new
    assert pairs[-1][0] < SEQUENCE.start_s


def test_enable_opens_closes_then_rises_at_the_start():
    pairs = pwl_pairs(SEQUENCE.enable_pwl(VDD, 0.5e-9))
    levels = [level for _, level in pairs]
    assert levels == [VDD, VDD, 0.0, 0.0, VDD]
    assert pairs[3][0] == pytest.approx(SEQUENCE.start_s)
    assert pairs[4][0] - pairs[3][0] == pytest.approx(0.5e-9)
    assert SEQUENCE.start_s == pytest.approx(START_S + 2 * (16.667e-12 + 0.2e-9))


def test_windows_named_by_output_edge_with_a_rising_input():
    point = ArcPoint(label="p", slew_ns=0.01, load_pf=0.0005, full_swing_s=16.667e-12)
    rendered, expected, windows, _ = point_windows("p0", "p", point, "positive_unate", VDD,
                                                   THRESHOLDS, 0.02, sequence=SEQUENCE)
    assert [window["input_edge"] for window in rendered] == ["rise", "rise"]
    assert [window["output_edge"] for window in rendered] == ["rise", "fall"]
    assert [window["sequence"][0][0] for window in rendered] == ["vd", "vd"]
    assert expected == ["p0_r_d", "p0_r_t", "p0_f_d", "p0_f_t"]
    assert all(float(window["tstop"]) > SEQUENCE.start_s for window in rendered)


def test_sequence_needs_windows_named_by_output_edge():
    point = ArcPoint(label="p", slew_ns=0.01, load_pf=0.0005, full_swing_s=16.667e-12)
    with pytest.raises(DeckError, match="positive_unate"):
        point_windows("p0", "p", point, "negative_unate", VDD, THRESHOLDS, 0.02,
                      sequence=SEQUENCE)


# --------------------------------------------------------------------------
# Latch arcs
# --------------------------------------------------------------------------

def test_latch_arcs_from_the_latch_group(product):
    corner = BASELINE.corner("typical")
    context = product.cell_context(LATCH, corner)
    jobs = {job.related_pin: job for job in product.arc_jobs(context, corner)}
    assert sorted(jobs) == ["D", "SLEEP_B"]
    assert jobs["D"].sides == [("SLEEP_B", corner.vdd)] and jobs["D"].sequence is None
    assert jobs["SLEEP_B"].sides == [] and jobs["SLEEP_B"].sequence.data_pin == "D"
    assert jobs["SLEEP_B"].timing_sense == "non_unate"
    assert jobs["SLEEP_B"].timing_type == "rising_edge"


@pytest.mark.parametrize("names, data, enable, message", [
    (("IQ", "IQ_N"), "SLEEP_B", "D", "not characterised"),
    (("IQ_N", "IQ"), "D", "SLEEP_B", "of the latch state"),
])
def test_latch_of_another_shape_fails(product, names, data, enable, message):
    corner = BASELINE.corner("typical")
    context = product.cell_context(LATCH, corner)
    group = SequentialStructure(kind="latch", names=names,
                                attributes={"data_in": data, "enable": enable})
    structure = dataclasses.replace(context.structure, sequential=[group])
    with pytest.raises(CharacterizeError, match=message):
        product.arc_jobs(dataclasses.replace(context, structure=structure), corner)


# --------------------------------------------------------------------------
# Q before the measured edge, in ngspice
# --------------------------------------------------------------------------

@pytest.mark.parametrize("corner_name", ["cold_fast", "typical", "hot_slow"])
def test_q_differs_from_d_before_the_enable_edge(product, corner_name, tmp_path):
    corner = BASELINE.corner(corner_name)
    subset = product.subset(corner.nominal)
    context = product.cell_context(LATCH, corner)
    job = next(job for job in product.arc_jobs(context, corner) if job.sequence is not None)
    deck = product.deck(job, corner, subset, product.arc_points([(0.01, 0.0005)], None), "pre")

    # Q and D are read 1 ps before the measured edge of each window.
    at = number(job.sequence.start_s - BEFORE_S)
    names = iter(["r", "f"])
    text = TRAN.sub(lambda match: (f"{match.group(0)}\n"
                                   f"meas tran pre_{(name := next(names))}_q find v(q) at={at}\n"
                                   f"meas tran pre_{name}_d find v(d) at={at}"), deck.text)
    path = tmp_path / "pre.sp"
    path.write_text(text)
    (tmp_path / ".spiceinit").write_text(BASELINE.simulator.init)
    output = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120).stdout
    values = parse_values(output)
    for name, q_level, d_level in (("r", 0.0, corner.vdd), ("f", corner.vdd, 0.0)):
        assert abs(values[f"pre_{name}_q"] - q_level) < 0.1 * corner.vdd, name
        assert abs(values[f"pre_{name}_d"] - d_level) < 0.1 * corner.vdd, name
