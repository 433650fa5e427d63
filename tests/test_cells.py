# ==========================================================================
# test_cells.py   netlists of the pixel, comparator and bias cell
# ==========================================================================

import re
from pathlib import Path

import pytest

from kospixelsizer import sizes as sizes_file
from kospixelsizer.cells import bias, comp, pixel, prio
from kospixelsizer.spice import mim_ff

from logic import settle

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def sizes():
    return sizes_file.load(ROOT / "designs" / "pixel.sizes.toml")


def devices(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends {subckt}$", text, re.M | re.S)[0]
    return [line for line in body.splitlines() if line.startswith("X")]


# --------------------------------------------------------------------------
# Pixel
# --------------------------------------------------------------------------

def test_pixel_ports_and_definitions(sizes):
    text = pixel.netlist(sizes)
    assert text.splitlines()[0] == ".subckt pixel " + " ".join(pixel.PORTS)
    for name in ("pixel", comp.NAME, prio.NAME):
        assert re.search(rf"^\.subckt {name} ", text, re.M)


@pytest.mark.parametrize("row, pulldowns", [(0, 7), (5, 5), (58, 3), (63, 1)])
def test_pulldowns_for_the_zero_bits(sizes, row, pulldowns):
    lines = devices(pixel.netlist(sizes, row), "pixel")
    found = [line.split()[1] for line in lines if line.startswith("XMA")]
    assert len(found) == pulldowns
    assert "AB6" in found


def test_feedback_device_is_the_kit_minimum(sizes):
    line = next(line for line in devices(pixel.netlist(sizes), "pixel") if line.startswith("XMF "))
    assert "w=0.3u l=0.45u" in line
    assert line.split()[1:4] == ["OUT", "G", "IN"]


def test_no_ideal_element_in_the_cells(sizes):
    for text in (pixel.netlist(sizes), bias.netlist(sizes), comp.netlist(sizes)):
        for line in text.splitlines():
            if line and not line.startswith((".", "*")):
                assert line[0] == "X", line


def selector_state(sizes, hit, reset):
    values = settle(pixel.selector_gates(sizes), {"HIT": hit, "CSA_RST": reset},
                    "DVDD", "VSS")
    return values["S_HOLD"], values["S_FB"], values["CSA_RSTB"]


@pytest.mark.parametrize("hit, reset, hold, feedback", [
    (False, False, False, True),
    (True, False, True, False),
    (False, True, False, False),
    (True, True, False, False),
])
def test_selector_picks_one_source(sizes, hit, reset, hold, feedback):
    s_hold, s_fb, reset_bar = selector_state(sizes, hit, reset)
    assert (s_hold, s_fb, reset_bar) == (hold, feedback, not reset)


# --------------------------------------------------------------------------
# Comparator
# --------------------------------------------------------------------------

def test_hysteresis_current_is_steered_by_comp(sizes):
    lines = devices(comp.netlist(sizes), comp.NAME)
    into_a2 = next(line for line in lines if line.startswith("XMH2 "))
    into_vss = next(line for line in lines if line.startswith("XMH3 "))
    assert into_a2.split()[1:6] == ["h", "COMP", "a2", "VSS", "sg13_hv_nmos"]
    assert into_vss.split()[1:6] == ["VSS", "COMP", "h", "AVDD", "sg13_hv_pmos"]
    assert not any("COMPB" in line for line in lines)


def test_comparator_uses_only_the_high_voltage_devices(sizes):
    for line in devices(comp.netlist(sizes), comp.NAME):
        assert line.split()[5] in ("sg13_hv_nmos", "sg13_hv_pmos"), line


def test_missing_switch_size(sizes):
    del sizes["comp"]["switch"]
    with pytest.raises(sizes_file.SizesError, match="comp.switch"):
        comp.netlist(sizes)


# --------------------------------------------------------------------------
# Bias cell and references
# --------------------------------------------------------------------------

def test_references_follow_the_sizes(sizes):
    text = bias.references(sizes)
    values = dict(re.findall(r"\.param (\w+)=(\S+)", text))
    assert float(values["iref_bp"]) == pytest.approx(sizes["csa"]["current_ua"] * 1e-6)
    assert float(values["iref_bn"]) == pytest.approx(sizes["comp"]["tail_ua"] * 1e-6)
    assert float(values["iref_fb"]) == pytest.approx(sizes["bias"]["feedback_na"] * 1e-9)


def test_masters_copy_their_devices(sizes):
    lines = devices(bias.netlist(sizes), "bias")
    master = next(line for line in lines if line.startswith("XMBP "))
    load = sizes["csa"]["load"]
    assert f"w={load['w']:g}u l={load['l']:g}u" in master
    replica = next(line for line in lines if line.startswith("XMFREP "))
    assert f"w={0.3 * sizes['bias']['feedback_ratio']:g}u" in replica


def test_missing_reference_current(sizes):
    del sizes["bias"]["feedback_na"]
    with pytest.raises(sizes_file.SizesError, match="feedback_na"):
        bias.references(sizes)


# --------------------------------------------------------------------------
# MIM
# --------------------------------------------------------------------------

def test_mim_value_by_hand():
    # 1.5 fF/um2 on 2 x 2 um, and 0.04 fF/um on its 8 um of edge
    assert mim_ff(2.0) == pytest.approx(1.5 * 4 + 0.04 * 8)


def test_mim_below_the_kit_minimum(sizes):
    sizes["csa"]["cf_um"] = 1.1
    with pytest.raises(sizes_file.SizesError, match="cap_cmim"):
        pixel.netlist(sizes)
