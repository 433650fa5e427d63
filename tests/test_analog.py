# ==========================================================================
# test_analog.py   analog row generator, comparator and bias layouts
# ==========================================================================

from pathlib import Path

import pytest

from kospixelsizer import sizes as sizes_file
from kospixelsizer.cells import bias, comp
from kospixelsizer.layout import analog, layers, lines
from kospixelsizer.layout import bias as bias_layout, comp as comp_layout
from kospixelsizer.layout.row import RouteError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "analog"


@pytest.fixture(scope="module")
def sizes():
    return sizes_file.load(ROOT / "designs" / "pixel.sizes.toml")


@pytest.fixture(scope="module")
def cells(sizes):
    return {"comp": comp_layout.build(sizes), "bias": bias_layout.build(sizes)}


def pins(cell):
    return [polygon for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) in
            (layers.METAL1_PIN, layers.METAL3_PIN, layers.METAL4_PIN)]


# --------------------------------------------------------------------------
# Netlist reading
# --------------------------------------------------------------------------

def test_devices_of_a_cell():
    found = analog.devices((CASES / "two_devices.spice").read_text(), "pair")
    assert [device.name for device in found] == ["MA", "CD"]
    assert found[0] == analog.Transistor("MA", "n", "OUT", "IN", "VSS", "VSS", 2.0, 0.45)
    assert found[1] == analog.Capacitor("CD", "VSS", "OUT", 10.0)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "cannot draw netlist line"),
    ("unfinished.spice", "no complete .subckt pair"),
    ("oblong_mim.spice", "must be square"),
])
def test_bad_netlists_are_refused(case, message):
    with pytest.raises(RouteError, match=message):
        analog.devices((CASES / case).read_text(), "pair")


def test_other_cell_is_not_read():
    with pytest.raises(RouteError, match="no complete .subckt other"):
        analog.devices((CASES / "two_devices.spice").read_text(), "other")


# --------------------------------------------------------------------------
# Fingers
# --------------------------------------------------------------------------

@pytest.mark.parametrize("w, most, count, width", [
    (10.0, 10.0, 1, 10.0),
    (10.005, 10.0, 3, 3.335),
    (12.1, 10.0, 2, 6.05),
    (150.0, 10.0, 15, 10.0),
    (0.3, 4.0, 1, 0.3),
])
def test_fingers_stay_on_the_grid(w, most, count, width):
    device = analog.Transistor("M", "n", "D", "G", "S", "VSS", w, 0.45)
    assert analog.fingers(device, most) == (count, width)


def test_finger_below_the_minimum_width_is_refused():
    device = analog.Transistor("M", "n", "D", "G", "S", "VSS", 0.595, 0.45)
    with pytest.raises(RouteError, match="splits into no fingers"):
        analog.fingers(device, 0.5)


# --------------------------------------------------------------------------
# Rows that cannot be drawn
# --------------------------------------------------------------------------

def netlist(*devices):
    return ".subckt pair OUT IN AVDD VSS\n" + "\n".join(devices) + "\n.ends pair\n"


NMOS = "XMA OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1"
PMOS = "XMB OUT IN AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1"


def test_inverter_routes():
    cell = analog.AnalogCell("pair", netlist(NMOS, PMOS), ("OUT", "IN", "AVDD", "VSS"),
                             "AVDD", "VSS").draw()
    assert {label.text for label in cell.labels} == {"OUT", "IN", "AVDD", "VSS"}


def test_body_off_the_rail_is_refused():
    device = "XMA OUT IN VSS IN sg13_hv_nmos w=1u l=0.45u ng=1 m=1"
    with pytest.raises(RouteError, match="body IN"):
        analog.AnalogCell("pair", netlist(device), ("OUT", "IN", "AVDD", "VSS"), "AVDD", "VSS")


def test_supply_on_the_nmos_strip_drops_to_its_rail():
    device = "XMA OUT IN AVDD VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1"
    cell = analog.AnalogCell("pair", netlist(device, PMOS), ("OUT", "IN", "AVDD", "VSS"),
                             "AVDD", "VSS")
    drops = [drop for drop in cell.drops if drop["kind"] == "rail"]
    assert [drop["net"] for drop in drops] == ["AVDD"]
    drawn = cell.draw()
    top = cell.ntap[1]
    metal4 = [polygon.bounding_box() for polygon in drawn.polygons
              if (polygon.layer, polygon.datatype) == layers.METAL4]
    assert any(box[1][1] >= top - 0.5 and box[0][0] <= drops[0]["x"] <= box[1][0]
               for box in metal4)


BANK = [f"XMP{index} OUT OUT AVDD AVDD sg13_hv_pmos w=1.5u l=2u ng=1 m=1" for index in (1, 2, 3)]


def activ(cell, strip):
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layers.ACTIV]
    return sorted((box[0][1], box[1][1]) for box in boxes
                  if box[0][0] == pytest.approx(strip.left) and box[1][0] == pytest.approx(strip.right)
                  and strip.bottom - 1e-6 <= box[0][1] and box[1][1] <= strip.top + 1e-6)


def test_stacked_bank_is_one_finger_over_islands():
    cell = analog.AnalogCell("pair", netlist(NMOS, *BANK), ("OUT", "IN", "AVDD", "VSS"),
                             "AVDD", "VSS", stacked=("MP",))
    strip = cell.strips["p"][0]
    assert (strip.fingers, strip.islands, strip.finger_w) == (1, 3, 1.5)
    assert strip.top - strip.bottom == pytest.approx(3 * 1.5 + 2 * analog.ACTIV_SPACE)
    islands = activ(cell.draw(), strip)
    assert [high - low for low, high in islands] == pytest.approx([1.5, 1.5, 1.5])
    assert [upper[0] - lower[1] for lower, upper in zip(islands, islands[1:])] == \
        pytest.approx([analog.ACTIV_SPACE] * 2)


def test_bank_without_stacking_lies_side_by_side():
    cell = analog.AnalogCell("pair", netlist(NMOS, *BANK), ("OUT", "IN", "AVDD", "VSS"),
                             "AVDD", "VSS")
    strip = cell.strips["p"][0]
    assert (strip.fingers, strip.islands) == (3, 1)
    assert len(activ(cell.draw(), strip)) == 1


def test_stacked_device_of_two_fingers_is_refused():
    wide = "XMP1 OUT OUT AVDD AVDD sg13_hv_pmos w=3u l=2u ng=1 m=1"
    with pytest.raises(RouteError, match="MP1: a stacked device must be one finger"):
        analog.AnalogCell("pair", netlist(NMOS, wide), ("OUT", "IN", "AVDD", "VSS"),
                          "AVDD", "VSS", finger=2.0, stacked=("MP",))


def test_stacking_a_bank_that_is_not_there_is_refused():
    with pytest.raises(RouteError, match="names no device MQ"):
        analog.AnalogCell("pair", netlist(NMOS, *BANK), ("OUT", "IN", "AVDD", "VSS"),
                          "AVDD", "VSS", stacked=("MQ",))


def test_bias_master_of_vbp_is_stacked(cells, sizes):
    load = sizes["csa"]["load"]
    cell = analog.AnalogCell(bias.NAME, bias.netlist(sizes), bias.PORTS, "AVDD", "VSS",
                             finger=15.0, exits={name: lines.X[name] for name in lines.BIAS},
                             mim_columns=2, mim_origin=(lines.RIGHT, 0.0), stacked=("MBP",))
    strip = next(strip for strip in cell.strips["p"] if strip.device.name == "MBP1")
    assert (strip.fingers, strip.islands) == (1, sizes["bias"]["load_copies"])
    assert strip.finger_w == pytest.approx(load["w"])


def test_floorplan_naming_no_device_is_refused():
    with pytest.raises(RouteError, match="names no device MX"):
        analog.AnalogCell("pair", netlist(NMOS, PMOS), ("OUT", "IN", "AVDD", "VSS"),
                          "AVDD", "VSS", flipped=("MX",))


def test_port_without_device_is_refused():
    with pytest.raises(RouteError, match="port EN reaches no device"):
        analog.AnalogCell("pair", netlist(NMOS, PMOS), ("OUT", "IN", "EN", "AVDD", "VSS"),
                          "AVDD", "VSS")


def test_order_must_name_every_device():
    with pytest.raises(RouteError, match="order leaves out MB"):
        analog.AnalogCell("pair", netlist(NMOS, PMOS), ("OUT", "IN", "AVDD", "VSS"),
                          "AVDD", "VSS", order=("MA",))


def test_exit_of_an_unrouted_net_is_refused():
    with pytest.raises(RouteError, match="exit VFB is no routed net"):
        analog.AnalogCell("pair", netlist(NMOS, PMOS), ("OUT", "IN", "AVDD", "VSS"),
                          "AVDD", "VSS", exits={"VFB": 1.0})


def test_too_many_nets_for_the_tracks(monkeypatch):
    monkeypatch.setattr(analog, "ROUTE_STEPS", 300)
    # every gate of a long chain also drives one shared node, so each net spans the row
    chain = [f"XM{index} n{index + 1} n{index} VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1"
             for index in range(60)]
    chain += [f"XS{index} hub n{index} VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1"
              for index in range(0, 60, 3)]
    text = ".subckt pair n0 VSS AVDD\n" + "\n".join(chain) + "\n.ends pair\n"
    with pytest.raises(RouteError, match="do not fit|within"):
        analog.AnalogCell("pair", text, ("n0", "AVDD", "VSS"), "AVDD", "VSS", finger=0.3)


# --------------------------------------------------------------------------
# Comparator and bias cell
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name, ports", [("comp", comp.PORTS), ("bias", bias.PORTS)])
def test_every_port_is_labelled_on_a_pin(cells, name, ports):
    cell = cells[name]
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == set(ports)
    for text, label in labels.items():
        assert any(polygon.contain(label.origin) for polygon in pins(cell)), text


@pytest.mark.parametrize("name", ["comp", "bias"])
def test_everything_on_the_grid(cells, name):
    for polygon in cells[name].polygons:
        for x, y in polygon.points:
            assert abs(x / 0.005 - round(x / 0.005)) < 1e-6
            assert abs(y / 0.005 - round(y / 0.005)) < 1e-6


def test_bias_fits_under_a_pixel(cells):
    (x0, _), (x1, _) = cells["bias"].bounding_box()
    assert x1 - x0 <= 50


def test_bias_lines_leave_the_top_edge_in_pixel_order(cells):
    cell = cells["bias"]
    top = cell.bounding_box()[1][1]
    at_top = {label.text: label.origin for label in cell.labels
              if (label.layer, label.texttype) == layers.METAL4_TEXT}
    assert set(at_top) == set(lines.BIAS)
    assert sorted(at_top, key=lambda name: at_top[name][0]) == list(lines.BIAS)
    for name, (x, y) in at_top.items():
        assert x == pytest.approx(lines.X[name])
        assert top - y < 0.5


def test_one_mim_per_decoupled_line(cells, sizes):
    mims = [polygon for polygon in cells["bias"].polygons
            if (polygon.layer, polygon.datatype) == layers.MIM]
    side = sizes["bias"]["decoupling_um"]
    assert len(mims) == bias.netlist(sizes).count("cap_cmim")
    for polygon in mims:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert (x1 - x0, y1 - y0) == pytest.approx((side, side))


@pytest.mark.xfail(strict=True, raises=RouteError,
                   reason="the band of the pixel has no room left for a wider comparator since "
                          "the address lines got an empty slot between them")
def test_sizes_edit_reaches_the_comparator(sizes):
    before = comp_layout.build(sizes).bounding_box()
    edited = {**sizes, "comp": {**sizes["comp"], "pair": {"w": 3.8, "l": 1.2}}}
    after = comp_layout.build(edited).bounding_box()
    assert after != before


def test_nets_kept_apart_are_not_neighbours(sizes):
    cell = analog.AnalogCell(comp.NAME, comp.netlist(sizes), comp.PORTS, "AVDD", "VSS",
                             order=comp_layout.ORDER, finger=4.0, fingers=comp_layout.FINGERS,
                             apart=(("b", "COMP"),))
    assert abs(cell.track_of["b"] - cell.track_of["COMP"]) >= 2 * analog.TRACK_PITCH - 1e-9


def test_net_kept_apart_must_be_routed():
    with pytest.raises(RouteError, match="kept apart are not routed: VFB"):
        analog.AnalogCell("pair", netlist(NMOS, PMOS), ("OUT", "IN", "AVDD", "VSS"),
                          "AVDD", "VSS", apart=(("OUT", "VFB"),))
