# --------------------------------------------------------------------------
# test_mismatch.py   mismatch terms, bins, groups and model copies
# --------------------------------------------------------------------------

from __future__ import annotations

import re
from fractions import Fraction
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.spice import mismatch
from guardsig.spice.netlist import subcircuit
from guardsig.spice.runner import Runner
from guardsig.stages.session import Session

ROOT = Path(__file__).resolve().parents[1]
BASELINE = config.load(ROOT / "configs" / "baseline.toml")
SECTIONS = sorted({corner.nominal for corner in BASELINE.corners})
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"

KIT_TERM  = "mc_mm_switch*agauss"
UNIT_TERM = "MC_MM_SWITCH*AGAUSS(0,1.0,1)"
KIT_SCALE = Fraction(1, 10**6)     # .option scale=1.0u of the subset
MICRO     = Fraction(1, 10**6)     # suffix u of the kit netlist

# terms and variables of each baseline cell
EXPECTED = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1":    (6,  6),
    "sky130_fd_sc_hd__lpflow_isobufsrc_8":     (36, 6),
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_4":   (10, 4),
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2":   (5,  2),
    "sky130_fd_sc_hd__lpflow_inputisolatch_1": (22, 22),
}

# A device block with one term outside any bin and two bins of two terms,
# the second bin starting where the first ends.
MODELS = """\
.subckt devx d g s b mult=1
.param l = 1 w = 1
+ swx = {0.01*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
mdevx d g s b nmodel l = {l} w = {w} delvto = {swx}
.model nmodel.0 nmos level = 54
+ lmin = 1.5e-7 lmax = 1.8e-7 wmin = 3.9e-7 wmax = 4.2e-7
+ vth0 = {0.4 + MC_MM_SWITCH*AGAUSS(0,1.0,1)*0.01}
+ toxe = {4e-9 + MC_MM_SWITCH*AGAUSS(0,1.0,1)*4e-11}
.model nmodel.1 nmos level = 54
+ lmin = 1.5e-7 lmax = 1.8e-7 wmin = 3.6e-7 wmax = 3.9e-7
+ vth0 = {0.4 + MC_MM_SWITCH*AGAUSS(0,1.0,1)*0.01}
+ voff = {-0.1 + MC_MM_SWITCH*AGAUSS(0,1.0,1)*0.001}
.ends devx
"""
VTH0_LINE = 7            # line of the first bin's vth0 term in MODELS

CELL = """\
.subckt cellx A B Y VGND VNB
{devices}
.ends
"""


# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

def written(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


def read(folder: Path, text: str, devices=("devx",)):
    return mismatch.read_models(written(folder, "models.spice", text), devices)


def cell_of(folder: Path, devices: list[str], models: str = MODELS, names=("devx",)):
    return mismatch.cell_mismatch(
        written(folder, "models.spice", models),
        written(folder, "cells.spice", CELL.format(devices="\n".join(devices))),
        "cellx", names, folder / "copies")


def blocks_of(text: str) -> dict[str, list[str]]:
    """Lines of each .subckt block of a subset file, by lower-case name."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        if name is not None:
            found[name].append(line)
            if words[0].lower() == ".ends":
                name = None
    return found


def live(line: str) -> bool:
    return not line.lstrip().startswith("*")


def counted_terms(block: list[str], length: Fraction, width: Fraction) -> int:
    """Live term lines outside any .model and in each .model whose bounds
    hold the size. A .model without bounds holds every size. Sizes and bounds
    are exact fractions, so a size on a bound needs no tolerance."""
    sections = [[]]
    for line in block:
        if line.lower().startswith(".model"):
            sections.append([])
        sections[-1].append(line)

    count = sum(KIT_TERM in line.lower() for line in sections[0] if live(line))
    for section in sections[1:]:
        text = " ".join(line.lstrip("+") for line in section if live(line))
        bounds = {key.lower(): Fraction(value) for key, value in
                  re.findall(r"\b([lw]m(?:in|ax))\s*=\s*(\S+)", text, re.IGNORECASE)}
        if bounds and not (bounds["lmin"] <= length <= bounds["lmax"]
                           and bounds["wmin"] <= width <= bounds["wmax"]):
            continue
        count += sum(KIT_TERM in line.lower() for line in section if live(line))
    return count


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    build = tmp_path_factory.mktemp("mismatch")
    runner = Runner(build, jobs=1, progress=False)
    return Session(BASELINE, runner.build, runner)


@pytest.fixture(scope="module")
def subsets(product):
    return {section: product.subset(section) for section in SECTIONS}


# --------------------------------------------------------------------------
# Term counts of the baseline cells
# --------------------------------------------------------------------------

def test_baseline_uses_three_nominal_sections():
    assert SECTIONS == ["ff", "ss", "tt"]


@pytest.mark.parametrize("section", SECTIONS)
def test_term_and_variable_counts(product, subsets, section, tmp_path):
    """Terms and variables of each cell against a count of its subset text."""
    for cell, (terms, variables) in EXPECTED.items():
        text = subsets[section].of(cell).read_text()
        assert ".option scale=1.0u" in text
        blocks = blocks_of(text)
        model = mismatch.cell_mismatch(subsets[section].of(cell), BASELINE.kit.netlist, cell,
                                       product.devices[cell], tmp_path)
        bench_terms = sum(len(device.names) for device in model.devices)

        # independent count from the kit netlist and the subset text
        groups: dict[tuple, int] = {}
        count = 0
        for line in subcircuit(BASELINE.kit.netlist, cell).text.splitlines()[1:-1]:
            words = line.split()
            drain, gate, source, bulk, device = words[1:6]
            sizes = dict(word.split("=") for word in words[6:])
            length = Fraction(sizes["l"].removesuffix("u")) * MICRO * KIT_SCALE
            width = Fraction(sizes["w"].removesuffix("u")) * MICRO * KIT_SCALE
            found = counted_terms(blocks[device.lower()], length, width)
            count += found
            groups.setdefault((device, length, width, gate, bulk,
                               frozenset((drain, source))), found)

        print(f"{section} {cell}: bench {bench_terms} terms, {len(model.variables)} "
              f"variables; text {count} terms, {sum(groups.values())} variables")
        assert bench_terms == count == terms
        assert len(model.variables) == sum(groups.values()) == variables


def test_special_nfet_of_the_latch_reads_one_bin(product, subsets, tmp_path):
    """w = 0.36 um lies in bin .1 only, whose three terms the device reads."""
    blocks = blocks_of(subsets["tt"].of(LATCH).read_text())
    assert counted_terms(blocks[SPECIAL], Fraction("0.15e-6"), Fraction("0.36e-6")) == 3
    assert counted_terms(blocks[SPECIAL], Fraction("0.15e-6"), Fraction("0.39e-6")) == 6

    model = mismatch.cell_mismatch(subsets["tt"].of(LATCH), BASELINE.kit.netlist, LATCH,
                                   product.devices[LATCH], tmp_path)
    special = [device for device in model.devices if device.model == SPECIAL]
    assert [device.instance for device in special] == ["X2", "X4", "X5"]
    assert all(device.names == ("toxe", "voff", "vth0") for device in special)


# --------------------------------------------------------------------------
# Live terms
# --------------------------------------------------------------------------

def test_commented_term_does_not_count(tmp_path):
    models, _ = read(tmp_path, """\
.subckt devx d g s b
.param l = 1 w = 1
* + deltox = {1e-10*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
+ swx = {0.01*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
mdevx d g s b nmodel l = {l} w = {w} delvto = {swx}
.model nmodel nmos level = 54
.ends devx
""")
    assert [term.name for term in models["devx"].terms] == ["swx"]
    assert "MC_MM_SWITCH" not in mismatch.model_copy(models["devx"])


def test_terms_are_named_by_their_parameter_and_bin(tmp_path):
    models, scale = read(tmp_path, MODELS)
    model = models["devx"]
    assert scale == 1.0
    assert sorted((term.model_bin or "", term.name) for term in model.terms) == [
        ("", "swx"), ("nmodel.0", "toxe"), ("nmodel.0", "vth0"),
        ("nmodel.1", "voff"), ("nmodel.1", "vth0")]
    assert model.term_names == ["swx", "toxe", "voff", "vth0"]


# --------------------------------------------------------------------------
# Refusals
# --------------------------------------------------------------------------

@pytest.mark.parametrize("term", [
    "AGAUSS(0,1,3)",
    "MC_MM_SWITCH*GAUSS(0,1.0,1)",
    "MC_MM_SWITCH*AGAUSS(0,2.0,1)",
    "MC_MM_SWITCH*AUNIF(0,1.0,1)",
    "AGAUSS(0,1.0,1)*MC_MM_SWITCH",
])
def test_random_term_of_another_form_fails(tmp_path, term):
    text = MODELS.replace(f"0.4 + {UNIT_TERM}*0.01", f"0.4 + {term}*0.01", 1)
    assert text.splitlines()[VTH0_LINE - 1].endswith(f"{term}*0.01}}")
    path = tmp_path / "models.spice"
    with pytest.raises(mismatch.MismatchError,
                       match=re.escape(f"{path}:") + r"\d+: a random term of devx"):
        read(tmp_path, text)


def test_random_term_message_names_the_line_of_the_term(tmp_path):
    text = MODELS.replace(f"0.4 + {UNIT_TERM}*0.01", "0.4 + AGAUSS(0,1,3)*0.01", 1)
    path = tmp_path / "models.spice"
    with pytest.raises(mismatch.MismatchError, match=re.escape(f"{path}:{VTH0_LINE}: ")):
        read(tmp_path, text)


def test_random_limit_term_fails(tmp_path):
    text = MODELS.replace(f"0.4 + {UNIT_TERM}*0.01", "0.4 + limit(0, 0.01)", 1)
    with pytest.raises(mismatch.MismatchError, match="a random term of devx"):
        read(tmp_path, text)


def test_term_on_the_line_after_its_parameter_fails(tmp_path):
    text = MODELS.replace(f"+ vth0 = {{0.4 + {UNIT_TERM}*0.01}}",
                          f"+ vth0 = {{0.4\n+ + {UNIT_TERM}*0.01}}", 1)
    with pytest.raises(mismatch.MismatchError, match="named on an earlier line"):
        read(tmp_path, text)


def test_term_split_over_two_lines_fails(tmp_path):
    text = MODELS.replace(f"0.4 + {UNIT_TERM}*0.01",
                          "0.4 + MC_MM_SWITCH*\n+ AGAUSS(0,1.0,1)*0.01", 1)
    with pytest.raises(mismatch.MismatchError, match="spans two lines"):
        read(tmp_path, text)


@pytest.mark.parametrize("second", [
    f" + {UNIT_TERM}*0.002}}",
    f"}}\n+ vth0 = {{0.4 + {UNIT_TERM}*0.002}}",
], ids=["same line", "next line"])
def test_two_terms_in_one_parameter_of_one_bin_fail(tmp_path, second):
    text = MODELS.replace(f"0.4 + {UNIT_TERM}*0.01}}", f"0.4 + {UNIT_TERM}*0.01{second}", 1)
    with pytest.raises(mismatch.MismatchError, match=r"\('nmodel.0', 'vth0'\).*two"):
        read(tmp_path, text)


def test_one_parameter_outside_and_inside_a_bin_fails(tmp_path):
    text = MODELS.replace("+ swx = {", "+ vth0 = {", 1).replace("delvto = {swx}",
                                                                "delvto = {vth0}", 1)
    with pytest.raises(mismatch.MismatchError, match="two mismatch terms"):
        read(tmp_path, text)


@pytest.mark.parametrize("bound", ["lmin", "lmax", "wmin", "wmax"])
def test_bin_without_one_bound_fails(tmp_path, bound):
    text = re.sub(rf"\b{bound} = \S+", "", MODELS, count=1)
    with pytest.raises(mismatch.MismatchError, match="bin bounds .* are incomplete"):
        read(tmp_path, text)


def test_garbled_bound_fails(tmp_path):
    text = MODELS.replace("wmax = 4.2e-7", "wmax = big", 1)
    with pytest.raises(mismatch.MismatchError, match="incomplete"):
        read(tmp_path, text)


def test_missing_device_block_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no subcircuit devy"):
        read(tmp_path, MODELS, ("devx", "devy"))


def test_device_of_a_model_outside_the_subset_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="X1 uses devz, which has no model block"):
        cell_of(tmp_path, ["X0 Y A VGND VNB devx w=0.4e-6 l=0.15e-6",
                           "X1 Y A VGND VNB devz w=0.4e-6 l=0.15e-6"])


@pytest.mark.parametrize("extra", ["m=2", "nf=2", "mult=2"])
def test_device_with_another_parameter_fails(tmp_path, extra):
    with pytest.raises(mismatch.MismatchError, match=re.escape(f"X0 has the parameter '{extra}'")):
        cell_of(tmp_path, [f"X0 Y A VGND VNB devx w=0.4e-6 l=0.15e-6 {extra}"])


@pytest.mark.parametrize("sizes, message", [
    ("w=0.4e-6", "X0 lacks w or l"),
    ("w=0.4e-6 l=short", "cannot read the number 'short'"),
])
def test_device_with_missing_or_garbled_size_fails(tmp_path, sizes, message):
    with pytest.raises(mismatch.MismatchError, match=re.escape(message)):
        cell_of(tmp_path, [f"X0 Y A VGND VNB devx {sizes}"])


@pytest.mark.parametrize("sizes", [
    "w=4.3e-7 l=0.15e-6",
    "w=3.5e-7 l=0.15e-6",
    "w=0.4e-6 l=0.19e-6",
    "w=0.4e-6 l=0.14e-6",
])
def test_device_in_no_bin_fails_naming_it(tmp_path, sizes):
    with pytest.raises(mismatch.MismatchError, match="cellx X1: no bin of devx holds"):
        cell_of(tmp_path, ["X0 Y A VGND VNB devx w=0.4e-6 l=0.15e-6",
                           f"X1 Y A VGND VNB devx {sizes}"])


# --------------------------------------------------------------------------
# Bins
# --------------------------------------------------------------------------

@pytest.mark.parametrize("width, names", [
    (3.9e-7, ("swx", "toxe", "voff", "vth0")),
    (4.0e-7, ("swx", "toxe", "vth0")),
    (3.7e-7, ("swx", "voff", "vth0")),
    (4.2e-7, ("swx", "toxe", "vth0")),
    (3.6e-7, ("swx", "voff", "vth0")),
])
def test_terms_of_the_bins_a_size_may_select(tmp_path, width, names):
    """A width on the border of two bins reads the terms of both."""
    model = cell_of(tmp_path, [f"X0 Y A VGND VNB devx w={width!r} l=0.15e-6"])
    assert model.devices[0].names == names


def test_bin_bounds_hold_within_their_tolerance(tmp_path):
    models, _ = read(tmp_path, MODELS)
    model = models["devx"]
    inside = 4.2e-7 * (1 + 0.5 * mismatch.BIN_TOLERANCE)
    outside = 4.2e-7 * (1 + 2 * mismatch.BIN_TOLERANCE)
    assert model.names_for(0.15e-6, inside, "X0") == ["swx", "toxe", "vth0"]
    with pytest.raises(mismatch.MismatchError, match="X0: no bin"):
        model.names_for(0.15e-6, outside, "X0")
    below = 3.6e-7 * (1 - 2 * mismatch.BIN_TOLERANCE)
    with pytest.raises(mismatch.MismatchError, match="X0: no bin"):
        model.names_for(0.15e-6, below, "X0")


def test_terms_outside_bins_apply_to_every_size(tmp_path):
    text = """\
.subckt devx d g s b
.param l = 1 w = 1
+ swx = {0.01*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
mdevx d g s b nmodel l = {l} w = {w} delvto = {swx}
.model nmodel nmos level = 54
+ vth0 = {0.4 + MC_MM_SWITCH*AGAUSS(0,1.0,1)*0.01}
.ends devx
"""
    models, _ = read(tmp_path, text)
    for length, width in ((0.15e-6, 0.36e-6), (1e-6, 1e-3), (20e-6, 7e-6)):
        assert models["devx"].names_for(length, width, "X0") == ["swx", "vth0"]


def test_kit_scale_applies_to_device_sizes(tmp_path):
    text = ".option scale=1.0u\n" + MODELS
    model = cell_of(tmp_path, ["X0 Y A VGND VNB devx w=390000u l=150000u"], models=text)
    device = model.devices[0]
    assert device.length == pytest.approx(1.5e-7, rel=1e-12)
    assert device.width == pytest.approx(3.9e-7, rel=1e-12)
    assert device.names == ("swx", "toxe", "voff", "vth0")


# --------------------------------------------------------------------------
# Groups
# --------------------------------------------------------------------------

def test_inverter_groups(product, subsets, tmp_path):
    """X1 has drain and source swapped against X0 and X2 and joins their group."""
    model = mismatch.cell_mismatch(subsets["tt"].of(INVERTER), BASELINE.kit.netlist, INVERTER,
                                   product.devices[INVERTER], tmp_path)
    assert [(variable.name, variable.count, variable.members)
            for variable in model.variables] == [
        ("z_x0_delvto", 3, ("X0", "X1", "X2")),
        ("z_x3_swx_vth", 2, ("X3", "X4")),
    ]
    assert model.parameters == ["z_x0_delvto", "z_x1_delvto", "z_x2_delvto",
                                "z_x3_swx_vth", "z_x4_swx_vth"]


def test_devices_on_two_gates_are_two_groups(tmp_path):
    model = cell_of(tmp_path, ["X0 Y A VGND VNB devx w=0.4e-6 l=0.15e-6",
                               "X1 Y B VGND VNB devx w=0.4e-6 l=0.15e-6"])
    assert [(variable.device, variable.count) for variable in model.variables] == \
        [("X0", 1)] * 3 + [("X1", 1)] * 3


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_group_takes_its_first_device_in_netlist_order(tmp_path, order):
    lines = ["X0 Y A VGND VNB devx w=0.4e-6 l=0.15e-6",
             "X1 VGND A Y VNB devx w=0.4e-6 l=0.15e-6"]
    model = cell_of(tmp_path, [lines[position] for position in order])
    first, second = (f"X{position}" for position in order)
    assert [(variable.name, variable.count, variable.members)
            for variable in model.variables] == [
        (f"z_{first.lower()}_{term}", 2, (first, second)) for term in ("swx", "toxe", "vth0")]


def test_devices_of_two_widths_are_two_groups(tmp_path):
    model = cell_of(tmp_path, ["X0 Y A VGND VNB devx w=0.4e-6 l=0.15e-6",
                               "X1 Y A VGND VNB devx w=0.41e-6 l=0.15e-6"])
    assert [variable.count for variable in model.variables] == [1] * 6


# --------------------------------------------------------------------------
# Model copies
# --------------------------------------------------------------------------

@pytest.mark.parametrize("cell, device, names", [
    (LATCH,    SPECIAL,                       ["toxe", "voff", "vth0"]),
    (INVERTER, "sky130_fd_pr__nfet_01v8",     ["swx_vth"]),
    (INVERTER, "sky130_fd_pr__pfet_01v8_hvt", ["delvto"]),
], ids=["special_nfet_01v8", "nfet_01v8", "pfet_01v8_hvt"])
def test_model_copy_of_kit_block(product, subsets, cell, device, names):
    subset = subsets["tt"].of(cell)
    models, _ = mismatch.read_models(subset, product.devices[cell])
    copy = mismatch.model_copy(models[device]).splitlines()
    original = [line for line in blocks_of(subset.read_text())[device] if live(line)]
    renamed = device + mismatch.SUFFIX

    # renamed ends, parameters declared at 0
    assert copy[0].split()[:2] == [".subckt", renamed]
    assert copy[0].endswith("".join(f" mm_{name}=0" for name in names))
    assert copy[-1] == f".ends {renamed}"
    assert all(KIT_TERM not in line.lower() and "agauss" not in line.lower()
               for line in copy if live(line))

    # every other line unchanged but for its term
    assert len(copy) == len(original)
    replaced = 0
    for before, after in zip(original[1:-1], copy[1:-1]):
        if KIT_TERM in before.lower():
            name = re.findall(r"(\w+)\s*=\s*\{[^=]*" + re.escape(UNIT_TERM), before)[-1]
            before = before.replace(UNIT_TERM, f"mm_{name}")
            replaced += 1
        assert after == before.rstrip()
    assert replaced == sum(KIT_TERM in line.lower() for line in original)
    assert replaced == (6 if device == SPECIAL else 1)


def test_model_copy_of_hand_block(tmp_path):
    models, _ = read(tmp_path, MODELS)
    copy = mismatch.model_copy(models["devx"])
    assert copy.splitlines()[0] == \
        ".subckt devx__sensitivity d g s b mult=1 mm_swx=0 mm_toxe=0 mm_voff=0 mm_vth0=0"
    assert "+ vth0 = {0.4 + mm_vth0*0.01}" in copy
    assert copy.count("mm_vth0") == 3
    assert copy.splitlines()[-1] == ".ends devx__sensitivity"
    assert "MC_MM_SWITCH" not in copy


def test_model_copy_keeps_a_commented_term_out(tmp_path):
    text = MODELS.replace("wmax = 4.2e-7\n",
                          f"wmax = 4.2e-7 ; deltox = {{{UNIT_TERM}}}\n", 1)
    assert "; deltox" in text
    models, _ = read(tmp_path, text)
    assert len(models["devx"].terms) == 5
    assert "MC_MM_SWITCH" not in mismatch.model_copy(models["devx"])


def test_block_already_using_the_name_fails(tmp_path):
    text = MODELS.replace(".param l = 1 w = 1", ".param l = 1 w = 1 mm_vth0 = 0", 1)
    models, _ = read(tmp_path, text)
    with pytest.raises(mismatch.MismatchError, match="devx already uses the name mm_vth0"):
        mismatch.model_copy(models["devx"])
