# ==========================================================================
# test_prio_cell.py   priority cell gate list, netlist and sizes
# ==========================================================================

import shutil
import subprocess
import tomllib
from itertools import product
from pathlib import Path

import pytest

from kospixelsizer import sizes as sizes_file
from kospixelsizer.cells import prio
from kospixelsizer.cmos import Gate

from logic import settle

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "pixel.sizes.toml"


def equations(comp, mask, pfi, freeze, col_rst, held):
    hit = comp and mask
    addren = hit and not pfi and (not freeze or held)
    return {"HIT": hit, "ADDREN": addren, "PFO": pfi or addren,
            "CSA_RST": addren and col_rst}


def wrong_rows(gates):
    wrong = 0
    for comp, mask, pfi, freeze, col_rst, held in product((False, True), repeat=6):
        # set the held value with FREEZE low, then apply the row
        state = settle(gates, {"COMP": held, "MASK": held, "PFI": False, "FREEZE": False,
                               "COL_RST": False}, prio.SUPPLY, prio.GROUND)
        state |= {"FREEZE": freeze, "COL_RST": col_rst}
        state = settle(gates, state, prio.SUPPLY, prio.GROUND)
        state |= {"COMP": comp, "MASK": mask, "PFI": pfi}
        state = settle(gates, state, prio.SUPPLY, prio.GROUND)
        want = equations(comp, mask, pfi, freeze, col_rst, held)
        wrong += any(state[name] != value for name, value in want.items())
    return wrong


@pytest.fixture
def sizes():
    return sizes_file.load(SIZES)


# --------------------------------------------------------------------------
# Logic
# --------------------------------------------------------------------------

def test_gate_list_meets_equations(sizes):
    assert wrong_rows(prio.gates(sizes)) == 0


def test_fault_patch_breaks_the_truth_table(tmp_path, sizes):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "kospixelsizer", copy / "kospixelsizer")
    patch = ROOT / "tests" / "faults" / "two_bus_drivers.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    namespace = {}
    source = (copy / "kospixelsizer" / "cells" / "prio.py").read_text()
    source = source.replace("from ..cmos", "from kospixelsizer.cmos")
    source = source.replace("from ..sizes", "from kospixelsizer.sizes")
    exec(compile(source, "patched prio.py", "exec"), namespace)
    gates = namespace["gates"](sizes)
    hold = next(gate for gate in gates if gate.name == "hold")
    assert "PFIB" not in hold.inputs
    assert wrong_rows(gates) > 0


def test_pfi_reaches_pfo_through_two_gates(sizes):
    # Static CMOS inverts, so one gate cannot pass PFI to PFO with its sense kept
    gates = prio.gates(sizes)
    first = [gate for gate in gates if "PFI" in gate.inputs]
    assert [gate.name for gate in first] == ["pfib"]
    second = [gate for gate in gates if "PFIB" in gate.inputs and "PFO" in gate.n]
    assert [gate.name for gate in second] == ["pfo"]


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

def test_netlist_devices_follow_the_sizes(sizes):
    text = prio.netlist(sizes)
    lines = text.splitlines()
    assert lines[0] == ".subckt prio " + " ".join(prio.PORTS)
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 30
    assert all("ng=1 m=1" in line for line in devices)
    mask = [line for line in devices if line.startswith("XMN_mask_")]
    assert all(f"w={sizes['prio']['mask']['wn']:g}u" in line for line in mask)
    assert all(" VSS sg13_hv_nmos " in line for line in devices if line.startswith("XMN"))
    assert all(" DVDD sg13_hv_pmos " in line for line in devices if line.startswith("XMP"))


def test_one_edit_changes_netlist(sizes):
    sizes["prio"]["pfo"]["wp"] = 2.4
    assert "XMP_pfo_0 DVDD PFIB PFO DVDD sg13_hv_pmos w=2.4u" in prio.netlist(sizes)


def test_strip_lengths_are_checked():
    with pytest.raises(ValueError, match="one net more"):
        Gate("bad", ("A",), ("VSS", "Y"), ("DVDD",), 0.3, 0.3, 0.45)


# --------------------------------------------------------------------------
# Sizes file
# --------------------------------------------------------------------------

def test_sizes_file_names_its_writer():
    assert SIZES.read_text().splitlines()[0].startswith("# Written by hand")


def test_missing_sizes_file(tmp_path):
    with pytest.raises(sizes_file.SizesError, match="cannot read"):
        sizes_file.load(tmp_path / "absent.toml")


def test_garbled_sizes_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[prio\nl = 0.45\n")
    with pytest.raises(sizes_file.SizesError, match="not a valid sizes file"):
        sizes_file.load(path)


def test_missing_gate_entry(sizes):
    del sizes["prio"]["hold"]
    with pytest.raises(sizes_file.SizesError, match=r"\[prio.hold\]"):
        prio.gates(sizes)


@pytest.mark.parametrize("value, ok", [(0.3, True), (0.295, False), (0.3025, False),
                                       ("0.6", False), (True, False)])
def test_width_limits(value, ok):
    if ok:
        assert sizes_file.width(value, "w") == value
    else:
        with pytest.raises(sizes_file.SizesError):
            sizes_file.width(value, "w")


@pytest.mark.parametrize("value, ok", [(0.45, True), (0.445, False)])
def test_length_limit(value, ok):
    if ok:
        assert sizes_file.length(value, "n", "l") == value
    else:
        with pytest.raises(sizes_file.SizesError, match="kit minimum"):
            sizes_file.length(value, "n", "l")


def test_committed_sizes_parse():
    assert "prio" in tomllib.loads(SIZES.read_text())
