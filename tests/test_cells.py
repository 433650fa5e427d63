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
    for name in ("pixel", pixel.CSA, "logic_0", comp.NAME, prio.NAME):
        assert re.search(rf"^\.subckt {name} ", text, re.M)


@pytest.mark.parametrize("row, pulldowns", [(0, 7), (5, 5), (58, 3), (63, 1)])
def test_pulldowns_for_the_zero_bits(sizes, row, pulldowns):
    text = pixel.netlist(sizes, row)
    lines = devices(text, f"logic_{row}")
    found = [line.split()[1] for line in lines if line.startswith("XMA")]
    assert len(found) == pulldowns
    assert "AB6" in found
    # every pull-down returns on the logic ground
    assert all(line.split()[3:5] == ["DVSS", "DVSS"] for line in lines
               if line.startswith("XMA"))
    assert re.search(rf"^\.subckt {pixel.name(row)} ", text, re.M)


@pytest.mark.parametrize("row", [-1, 128, 1.0, True])
def test_row_outside_the_address_fails(sizes, row):
    with pytest.raises(ValueError, match="address"):
        pixel.netlist(sizes, row)


def test_logic_returns_on_dvss(sizes):
    text = pixel.netlist(sizes)
    xprio = next(line for line in devices(text, "pixel") if line.startswith("XPRIO "))
    assert xprio.split()[-3:] == ["DVDD", "DVSS", prio.NAME]
    for line in devices(text, "logic_0"):
        if "sg13_hv_nmos" in line:
            assert line.split()[4] == "DVSS", line
    for line in devices(text, pixel.CSA):
        if "sg13_hv_nmos" in line:
            assert line.split()[4] == "VSS", line


def test_feedback_device_is_the_kit_minimum(sizes):
    line = next(line for line in devices(pixel.netlist(sizes), pixel.CSA)
                if line.startswith("XMF "))
    assert "w=0.3u l=0.45u" in line
    assert line.split()[1:4] == ["OUT", "G", "IN"]


def test_no_ideal_element_in_the_cells(sizes):
    for text in (pixel.netlist(sizes), bias.netlist(sizes), comp.netlist(sizes)):
        for line in text.splitlines():
            if line and not line.startswith((".", "*")):
                assert line[0] == "X", line


def selector_state(sizes, hit, reset):
    values = settle(pixel.selector_gates(sizes), {"HIT": hit, "CSA_RST": reset},
                    "DVDD", "DVSS")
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
    assert float(values["iref_bp"]) == pytest.approx(sizes["csa"]["current_ua"]
                                                     * sizes["bias"]["load_copies"] * 1e-6)
    assert float(values["iref_bn"]) == pytest.approx(sizes["comp"]["tail_ua"] * 1e-6)
    assert float(values["iref_fb"]) == pytest.approx(sizes["bias"]["feedback_na"] * 1e-9)


def test_masters_copy_their_devices(sizes):
    sizes["bias"]["load_copies"] = 3
    lines = devices(bias.netlist(sizes), "bias")
    masters = named(lines, "MBP")
    load = sizes["csa"]["load"]
    assert len(masters) == 3
    assert all(f"w={load['w']:g}u l={load['l']:g}u" in line for line in masters)
    assert all(line.split()[1:5] == ["VBP", "VBP", "AVDD", "AVDD"] for line in masters)
    tail = next(line for line in lines if line.startswith("XMBN "))
    assert f"w={sizes['comp']['tail']['w']:g}u" in tail


def named(lines, prefix):
    return [line for line in lines if re.match(rf"X{prefix}\d+ ", line)]


def test_replicas_keep_the_density_of_mf(sizes):
    sizes["bias"].update(feedback_na=3.0, release_na=8.0, replica_na=1.0, starve_na=2.0)
    lines = devices(bias.netlist(sizes), "bias")
    width = f"w={0.3 * sizes['bias']['feedback_ratio']:g}u l=0.45u"
    feedback = named(lines, "MFREP")
    release = named(lines, "MRELREP")
    starve = named(lines, "MREL")
    assert (len(feedback), len(release), len(starve)) == (3, 8, 4)
    assert all(width in line for line in feedback + release)
    assert all(line.split()[1:4] == ["VFB", "VFB", "VREP"] for line in feedback)
    assert all(line.split()[1:4] == ["rel", "rel", "VREP"] for line in release)
    assert all(line.split()[1:4] == ["VBR", "VBR", "rel"] for line in starve)
    assert all("w=0.3u l=0.45u" in line for line in starve)


@pytest.mark.parametrize("key, value", [("feedback_na", 2.25), ("release_na", 3.0),
                                        ("replica_na", 0.0)])
def test_replicas_need_whole_copies(sizes, key, value):
    sizes["bias"][key] = value
    with pytest.raises(sizes_file.SizesError, match="bias"):
        bias.netlist(sizes)


def test_startup_path(sizes):
    lines = {line.split()[0]: line.split() for line in devices(bias.netlist(sizes), "bias")}
    assert lines["XMHOLD"][1:5] == ["low", "VBPU", "AVDD", "AVDD"]
    assert lines["XMTIMER"][1:5] == ["charge", "VBPU", "AVDD", "AVDD"]
    assert lines["XMGATE"][1:5] == ["timer", "low", "charge", "AVDD"]
    assert lines["XMLATCH"][1:5] == ["timer", "starting", "AVDD", "AVDD"]
    timers = [line for name, line in lines.items() if name.startswith("XCTIMER")]
    assert len(timers) == sizes["bias"]["timer_mims"]
    assert all(line[1:3] == ["timer", "VSS"] for line in timers)
    assert lines["XMSTARTN"][1:3] == lines["XMSTARTP"][1:3] == ["starting", "timer"]
    assert lines["XMRUNN"][1:3] == lines["XMRUNP"][1:3] == ["running", "starting"]
    for line in bias.PRECHARGED:
        assert lines[f"XMPRE{line}"][1:5] == [line, "running", "AVDD", "AVDD"]
        assert "sg13_hv_pmos" in lines[f"XMPRE{line}"]


def test_watch_copies_the_release_replicas(sizes):
    lines = devices(bias.netlist(sizes), "bias")
    watch = named(lines, "MWATCH")
    replica = named(lines, "MRELREP")[0].split()
    assert len(watch) == sizes["bias"]["watch_count"]
    assert all(line.split()[1:5] == ["low", "rel", "VREP", "VSS"] for line in watch)
    assert all(line.split()[5:] == replica[5:] for line in watch)


@pytest.mark.parametrize("key, value", [("load_copies", 2.5), ("watch_count", 1.5),
                                        ("timer_mims", 0), ("watch_count", "two")])
def test_counts_must_be_whole(sizes, key, value):
    sizes["bias"][key] = value
    with pytest.raises(sizes_file.SizesError, match=key):
        bias.netlist(sizes)


def test_precharged_lines_have_no_mim(sizes):
    lines = devices(bias.netlist(sizes), "bias")
    decoupled = {line.split()[2] for line in lines if line.startswith("XCD")}
    assert decoupled == {"VBN", "VBP", "VBPU", "VCAS"}


def test_bias_devices_on_the_grid(sizes):
    for line in devices(bias.netlist(sizes), "bias"):
        for size in re.findall(r"\b[wl]=([0-9.]+)u", line):
            assert abs(float(size) / 0.005 - round(float(size) / 0.005)) < 1e-6, line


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
