# ==========================================================================
# test_pixel_layout.py   pixel generator: ports, edges, rows, electrode
# ==========================================================================

from pathlib import Path

import gdstk
import pytest

from kospixelsizer import sizes as sizes_file
from kospixelsizer.cells import pixel
from kospixelsizer.layout import layers, lines
from kospixelsizer.layout.pixel import (CENTRE, ELECTRODE, OPENING, PITCH, PixelLayout)
from kospixelsizer.layout.row import RouteError

ROOT = Path(__file__).resolve().parents[1]
PIN_LAYERS = {layers.METAL4_PIN, layers.TOPMETAL1_PIN, layers.TOPMETAL2_PIN}


@pytest.fixture(scope="module")
def sizes():
    return sizes_file.load(ROOT / "designs" / "pixel.sizes.toml")


@pytest.fixture(scope="module")
def drawn(sizes):
    layout = PixelLayout(sizes)
    cell = layout.draw()
    return layout, cell, cell.copy("flat").flatten()


def shapes(flat, layer):
    return [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]


def reaches(flat, layer, x, y):
    return any(polygon.contain((x, y)) for polygon in shapes(flat, layer))


# --------------------------------------------------------------------------
# Ports and edges
# --------------------------------------------------------------------------

def test_box_is_the_pitch(drawn):
    _, cell, _ = drawn
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))
    assert (x1, y1) == pytest.approx((PITCH, PITCH))


def test_every_port_is_labelled_on_a_pin(drawn):
    _, cell, _ = drawn
    pins = [polygon for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) in PIN_LAYERS]
    labelled = {}
    for label in cell.labels:
        if any(polygon.contain(label.origin) for polygon in pins):
            labelled[label.text] = label
    assert set(labelled) == set(pixel.PORTS)


def test_probed_nets_are_named(drawn):
    _, cell, _ = drawn
    assert {"OUT", "G"} <= {label.text for label in cell.labels}


def test_subcells_carry_no_labels(drawn):
    _, cell, _ = drawn
    for dependency in cell.dependencies(True):
        assert not dependency.labels, dependency.name


def test_bias_lines_abut_the_bias_cell(drawn):
    # the bias cell sends its lines up at lines.X, so every row must carry them there
    _, _, flat = drawn
    for net in lines.BIAS:
        if net == "VBPU":
            continue
        for y in (0.1, PITCH / 2, PITCH - 0.1):
            assert reaches(flat, layers.METAL4, lines.X[net], y), (net, y)


def test_chain_enters_at_the_top_and_leaves_at_the_bottom(drawn):
    layout, _, flat = drawn
    x = layout.line["PFI"]
    assert layout.line["PFO"] == x
    assert reaches(flat, layers.METAL4, x, PITCH - 0.05)
    assert reaches(flat, layers.METAL4, x, 0.05)
    # PFI and PFO are two nets, so the line is broken between them
    assert not all(reaches(flat, layers.METAL4, x, y) for y in [i * 0.25 for i in range(201)])


def test_vertical_lines_and_supplies_cross_both_edges(drawn):
    layout, _, flat = drawn
    for net in ("VTH", "MASK", "FREEZE", "COL_RST", *(f"AB{bit}" for bit in range(7))):
        for y in (0.05, PITCH - 0.05):
            assert reaches(flat, layers.METAL4, layout.line[net], y), net
    for net in ("AVDD", "DVDD", "DVSS"):
        for y in (0.05, PITCH - 0.05):
            assert reaches(flat, layers.TOPMETAL1, layout.column[net], y), net
    left, right = layout.shield
    for y in (0.05, PITCH - 0.05):
        assert reaches(flat, layers.TOPMETAL1, (left + right) / 2, y)
        assert reaches(flat, layers.TOPMETAL2, CENTRE[0], y)


def test_everything_on_the_grid(drawn):
    _, _, flat = drawn
    for polygon in flat.polygons:
        for x, y in polygon.points:
            assert abs(x / 0.005 - round(x / 0.005)) < 1e-6
            assert abs(y / 0.005 - round(y / 0.005)) < 1e-6


# --------------------------------------------------------------------------
# Electrode, ring, shield
# --------------------------------------------------------------------------

def test_electrode_and_opening(drawn):
    _, _, flat = drawn
    cx, cy = CENTRE
    electrode = [polygon for polygon in shapes(flat, layers.TOPMETAL2)
                 if polygon.contain((cx, cy))]
    assert len(electrode) == 1
    (x0, y0), (x1, y1) = electrode[0].bounding_box()
    assert (x1 - x0, y1 - y0) == pytest.approx((ELECTRODE, ELECTRODE))
    (opening,) = shapes(flat, layers.PASSIV)
    (x0, y0), (x1, y1) = opening.bounding_box()
    assert (x1 - x0, y1 - y0) == pytest.approx((OPENING, OPENING))


def test_in_reaches_the_electrode_through_a_hole_in_the_shield(drawn):
    layout, _, flat = drawn
    (x, y), _ = layout._in_copper()
    assert reaches(flat, layers.TOPVIA2, x, y)
    tm1 = [polygon for polygon in shapes(flat, layers.TOPMETAL1) if polygon.contain((x, y))]
    # the TopMetal1 under the TopVia2 is IN, not the shield
    left, right = layout.shield
    assert all(polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0] < right - left
               for polygon in tm1)


def test_ring_stands_apart_from_the_electrode(drawn):
    _, _, flat = drawn
    cx, cy = CENTRE
    half = ELECTRODE / 2
    assert not reaches(flat, layers.TOPMETAL2, cx + half + 1.0, cy + 5.0)
    assert reaches(flat, layers.TOPMETAL2, cx + half + 3.5, cy + 5.0)


def test_logic_stands_on_its_own_substrate(drawn):
    layout, _, flat = drawn
    (marker,) = shapes(flat, layers.DIGIBND)
    (_, low), (_, high) = marker.bounding_box()
    for key in ("prio", "logic"):
        rails = layout.cells[key].rails()
        assert all(low < y < high for y in rails.values()), key
    for key in ("csa", "comp"):
        rails = layout.cells[key].rails()
        assert all(not low < y < high for y in rails.values()), key


# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------

@pytest.mark.parametrize("row", [5, 63])
def test_row_parameter_draws_its_pulldowns(sizes, row):
    layout = PixelLayout(sizes, row)
    cell = layout.draw()
    assert cell.name == f"pixel_{row}"
    router = layout.cells["logic"].router
    drawn_bits = {device.drain for device in router.transistors if device.name.startswith("MA")}
    assert drawn_bits == {f"AB{bit}" for bit in range(7) if not row >> bit & 1}
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x1 - x0, y1 - y0) == pytest.approx((PITCH, PITCH))


def test_row_outside_the_address_fails(sizes):
    with pytest.raises(ValueError, match="address"):
        PixelLayout(sizes, 128)


def test_cells_too_tall_for_the_pitch_fail(sizes):
    grown = {**sizes, "csa": {**sizes["csa"], "load": {"w": 30.0, "l": 10.0}}}
    with pytest.raises(RouteError):
        PixelLayout(grown).draw()


def test_missing_sizes_table_fails(sizes):
    broken = {key: value for key, value in sizes.items() if key != "selector"}
    with pytest.raises(sizes_file.SizesError):
        PixelLayout(broken)


def test_one_edit_moves_the_layout(sizes):
    before = PixelLayout(sizes)
    before.draw()
    grown = {**sizes, "csa": {**sizes["csa"], "cf_um": 2.61}}
    after = PixelLayout(grown)
    after.draw()
    first = next(m for m in before.cells["csa"].router.mims if m.device.name == "CF")
    second = next(m for m in after.cells["csa"].router.mims if m.device.name == "CF")
    assert second.device.side == pytest.approx(2.61)
    assert first.device.side == pytest.approx(1.845)


def test_write_and_read_back(drawn, tmp_path):
    _, cell, _ = drawn
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(tmp_path / "pixel.gds")
    names = {read.name for read in gdstk.read_gds(tmp_path / "pixel.gds").cells}
    assert {"pixel", "csa", "logic_0", "comp", "prio"} <= names
