# --------------------------------------------------------------------------
# test_models.py   model subset against the full kit library
# --------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from guardsig.core import config
from guardsig.spice.measure import collect
from guardsig.spice.models import (Library, ModelError, RANDOM_CALL, Statement, devices_of,
                                   read_statements, write_subset)

CASES = Path(__file__).parent / "cases" / "models"
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A"
MODELS = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
NETLIST = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

BUFFER = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
DEVICES = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8",
}
MEASURES = ["buf_delay", "buf_trans", "lat_delay", "lat_trans", "buf_mean", "lat_mean"]

# hsa and nomodcheck change how the netlist is parsed, so they go into
# .spiceinit; set in the control block they came too late to act.
BASELINE = config.load(Path(__file__).resolve().parents[1] / "configs" / "baseline.toml")
SECTIONS = sorted({section for corner in BASELINE.corners
                   for section in (corner.nominal, corner.mismatch)})

DECK = """\
* model subset check
{models}
.option seed={seed}
.include "{cells}"

* supplies
VPWR vpwr   0 1.8
VGND vgnd   0 0

* isobufsrc_8 with SLEEP low, A rising
VA   a      0 PWL(0 0 100p 0 140p 1.8)
VSL  sleep  0 0
Xbuf a sleep vgnd vgnd vpwr vpwr x {buffer}
CX   x      0 10f

* inputisolatch_1 transparent, D rising
VD   d      0 PWL(0 0 100p 0 140p 1.8)
VSB  sleepb 0 1.8
Xlat d sleepb vgnd vgnd vpwr vpwr q {latch}
CQ   q      0 10f

.control
tran 1p 1n 0 1p
meas tran buf_delay trig v(a) val=0.9 rise=1 targ v(x) val=0.9  rise=1
meas tran buf_trans trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
meas tran lat_delay trig v(d) val=0.9 rise=1 targ v(q) val=0.9  rise=1
meas tran lat_trans trig v(q) val=0.36 rise=1 targ v(q) val=1.44 rise=1
let buf_mean = mean(v(x))
let lat_mean = mean(v(q))
set numdgt=15
print buf_delay buf_trans lat_delay lat_trans buf_mean lat_mean
.endc
.end
"""


# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

def cell_text(names: list[str]) -> str:
    """Subcircuits of the named cells, read from the kit netlist."""
    found, keep = [], False
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            keep = words[1] in names
        if keep:
            found.append(line)
        if words[:1] and words[0].lower() == ".ends":
            keep = False
    assert sum(line.lower().startswith(".subckt") for line in found) == len(names)
    return "\n".join(found) + "\n"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    folder = tmp_path_factory.mktemp("models_run")
    (folder / ".spiceinit").write_text(BASELINE.simulator.init)
    (folder / "cells.spice").write_text(cell_text([BUFFER, LATCH]))
    return folder


_runs: dict = {}


def printed(bench: Path, models: str, seed: int, name: str) -> dict[str, str]:
    """Printed text of every measure of one deck, as ngspice wrote it."""
    key = (models, seed)
    if key not in _runs:
        deck = bench / f"{name}.sp"
        deck.write_text(DECK.format(models=models, seed=seed, cells="cells.spice",
                                    buffer=BUFFER, latch=LATCH))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=bench, capture_output=True,
                             text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
        output = run.stdout + run.stderr
        assert run.returncode == 0, f"{deck}: ngspice exit {run.returncode}\n{output[-2000:]}"
        collect(output, MEASURES, str(deck))

        # the last print, at 15 digits, is the one compared
        text = {}
        for measure in MEASURES:
            lines = re.findall(rf"^{measure}\s*=\s*(\S+)", output, re.MULTILINE)
            text[measure] = lines[-1]
        _runs[key] = text
    return _runs[key]


def full_models(section: str) -> str:
    return f'.lib "{MODELS}" {section}'


def subset_models(section: str, out_dir: Path) -> str:
    return f'.include "{write_subset(MODELS, section, DEVICES, out_dir)}"'


def copy_cases(folder: Path) -> Path:
    for path in CASES.iterdir():
        shutil.copy(path, folder / path.name)
    return folder / "library.spice"


def counts(statements) -> tuple[int, int]:
    """Top-level .param statements and random calls, which set the draw order."""
    params = sum(statement.head == ".param" for statement in statements)
    draws = sum(len(RANDOM_CALL.findall(statement.text)) for statement in statements)
    return params, draws


def section_counts(path: Path, section: str) -> tuple[int, int]:
    return counts([item for item in Library(path, section).items if isinstance(item, Statement)])


def subset_counts(path: Path) -> tuple[int, int]:
    top, depth = [], 0
    for statement in read_statements(path)[0]:
        if statement.head == ".subckt":
            depth += 1
        elif statement.head == ".ends":
            depth -= 1
        elif depth == 0:
            top.append(statement)
    return counts(top)


# --------------------------------------------------------------------------
# Devices of the cells
# --------------------------------------------------------------------------

def test_devices_of_kit_cells():
    assert devices_of(NETLIST, [BUFFER]) == {"sky130_fd_pr__nfet_01v8",
                                             "sky130_fd_pr__pfet_01v8_hvt"}
    assert devices_of(NETLIST, [BUFFER, LATCH]) == DEVICES


def test_devices_of_nested_cells():
    assert devices_of(CASES / "cells.spice", ["cell_top"]) == {
        "dev_fet", "dev_mos", "dev_diode", "dev_pfet"}


def test_devices_of_missing_cell():
    with pytest.raises(ModelError, match="sky130_fd_sc_hd__nokit_1"):
        devices_of(NETLIST, [BUFFER, "sky130_fd_sc_hd__nokit_1"])


def test_devices_of_garbled_instance():
    with pytest.raises(ModelError, match=r"cells\.spice:\d+: cannot read instance in cell_garbled"):
        devices_of(CASES / "cells.spice", ["cell_garbled"])


def test_devices_of_missing_netlist(tmp_path):
    with pytest.raises(ModelError, match="nokit.spice"):
        devices_of(tmp_path / "nokit.spice", [BUFFER])


# --------------------------------------------------------------------------
# Subset content
# --------------------------------------------------------------------------

def test_subset_keeps_needed_definitions(tmp_path):
    library = copy_cases(tmp_path)
    subset = write_subset(library, "tt", {"dev_fet", "dev_diode"}, tmp_path / "out")
    text = subset.read_text()
    names = [line.split()[1] for line in text.splitlines()
             if line.split()[:1] and line.split()[0] in (".subckt", ".model")]

    assert text.splitlines()[0] == f"* generated by guardsig from {library} section tt"
    assert names == ["dev_fet", "dev_fet_model.1", "dev_fet_model.2", "shared_core",
                     "core_res", "unused_random", "dev_diode"]
    assert "+ lmin=1 lmax=10 wmin=0.1 wmax=1" in text
    assert text.index(".param MC_MM_SWITCH=0") < text.index(".param sw_vth") \
        < text.index(".option scale=1.0u") < text.index(".param extra_factor=1")
    assert "extra_factor=2" not in text


def test_subset_of_kit_sections(tmp_path):
    for section in ("tt", "ss", "ff", "tt_mm", "ss_mm", "ff_mm"):
        subset = write_subset(MODELS, section, DEVICES, tmp_path)
        text = subset.read_text()
        subckts = {line.split()[1] for line in text.splitlines()
                   if line.lower().startswith(".subckt")}

        assert f"from {MODELS} section {section}" in text.splitlines()[0]
        assert subckts == DEVICES
        assert ".option scale=1.0u" in text
        assert section_counts(MODELS, section) == subset_counts(subset)


def test_subset_reused_and_renamed(tmp_path):
    library = copy_cases(tmp_path)
    out = tmp_path / "out"
    first = write_subset(library, "tt", {"dev_fet"}, out)
    stamp = first.stat().st_mtime_ns

    assert write_subset(library, "tt", {"dev_fet"}, out) == first
    assert first.stat().st_mtime_ns == stamp
    assert write_subset(library, "tt_mm", {"dev_fet"}, out) != first
    assert write_subset(library, "tt", {"dev_fet", "dev_diode"}, out) != first

    devices = tmp_path / "devices.spice"
    devices.write_text(devices.read_text().replace("rsh=2", "rsh=3"))
    changed = write_subset(library, "tt", {"dev_fet"}, out)
    assert changed != first
    assert first.is_file() and changed.is_file()
    assert [path.name for path in out.iterdir() if path.name.endswith(".tmp")] == []


def test_subset_written_by_parallel_workers(tmp_path):
    library = copy_cases(tmp_path)
    out = tmp_path / "out"
    jobs = [(library, "tt_mm", {"dev_fet", "dev_diode"}, out)] * 4
    with ProcessPoolExecutor(max_workers=2) as pool:
        paths = list(pool.map(write_subset, *zip(*jobs)))

    assert len(set(paths)) == 1
    assert paths[0].read_text() == write_subset(*jobs[0]).read_text()
    assert paths[0].read_text().endswith(".model dev_diode d is=1e-15\n")
    assert sorted(path.name for path in out.iterdir()) == [paths[0].name]


# --------------------------------------------------------------------------
# Failure cases
# --------------------------------------------------------------------------

def test_missing_section(tmp_path):
    with pytest.raises(ModelError, match=rf"{re.escape(str(MODELS))}: no section zz"):
        write_subset(MODELS, "zz", DEVICES, tmp_path)


def test_missing_model_file(tmp_path):
    missing = tmp_path / "nokit.lib.spice"
    with pytest.raises(ModelError, match=rf"{re.escape(str(missing))}: model file not found \(section tt\)"):
        write_subset(missing, "tt", DEVICES, tmp_path)


def test_missing_include(tmp_path):
    library = copy_cases(tmp_path)
    (tmp_path / "params.spice").unlink()
    with pytest.raises(ModelError, match=r"library\.spice:\d+: included file .*params\.spice not found"):
        write_subset(library, "tt", {"dev_fet"}, tmp_path / "out")


def test_missing_device(tmp_path):
    library = copy_cases(tmp_path)
    with pytest.raises(ModelError, match="section tt defines no nokit_fet"):
        write_subset(library, "tt", {"dev_fet", "nokit_fet"}, tmp_path / "out")


def test_section_without_end(tmp_path):
    library = copy_cases(tmp_path)
    library.write_text(library.read_text().replace(".endl tt_mm", ""))
    with pytest.raises(ModelError, match="section tt_mm has no .endl"):
        write_subset(library, "tt_mm", {"dev_fet"}, tmp_path / "out")


def test_element_outside_subcircuit(tmp_path):
    library = copy_cases(tmp_path)
    params = tmp_path / "params.spice"
    params.write_text(params.read_text() + "R1 a b 1k\n")
    with pytest.raises(ModelError, match=r"params\.spice:\d+: unexpected R1 outside a subcircuit"):
        write_subset(library, "tt", {"dev_fet"}, tmp_path / "out")


# --------------------------------------------------------------------------
# Simulation against the full library
# --------------------------------------------------------------------------

def test_every_baseline_section_is_compared():
    assert SECTIONS == ["ff", "ff_mm", "ss", "ss_mm", "tt", "tt_mm"]


@pytest.mark.parametrize("section", SECTIONS)
def test_subset_matches_full(bench, section):
    full = printed(bench, full_models(section), 1101, f"full_{section}")
    subset = printed(bench, subset_models(section, bench), 1101, f"subset_{section}")
    assert subset == full


def test_seed_changes_mismatch(bench):
    models = subset_models("tt_mm", bench)
    first = printed(bench, models, 1101, "subset_tt_mm")
    other = printed(bench, models, 2207, "subset_tt_mm_2207")
    assert all(first[name] != other[name] for name in ("buf_delay", "lat_delay", "buf_mean"))
