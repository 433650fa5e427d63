# ==========================================================================
# test_rails.py   rail resistances, networks and the substrate ladder
# ==========================================================================

import os
from pathlib import Path

import gdstk
import pytest

from kospixelsizer import rails
from kospixelsizer.layout import layers
from kospixelsizer.layout.analog import M5_ISLAND, TOPVIA_HALF
from kospixelsizer.layout.row import via

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "rails"
SCRIPT = ROOT / "scripts" / "rails.tcl"
MAGICRC = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")


# --------------------------------------------------------------------------
# Networks
# --------------------------------------------------------------------------

def test_two_resistors_in_series_add():
    network = rails.read_network(CASES / "series.res.ext", "A")
    assert rails.effective(network, "A", "A.t0") == pytest.approx(4.0)
    assert rails.effective(network, "A.t0", "A") == pytest.approx(4.0)
    assert network.nodes["A.t0"] == pytest.approx((0.0, 2.0))


@pytest.mark.parametrize("case", ["parallel.res.ext", "parallel_swapped.res.ext"])
def test_unequal_branches_in_parallel_in_either_order(case):
    network = rails.read_network(CASES / case, "A")
    assert rails.effective(network, "A", "A.t0") == pytest.approx(1.5)


def test_a_missing_network_fails(tmp_path):
    with pytest.raises(rails.RailError, match="No such file"):
        rails.read_network(tmp_path / "none.res.ext", "A")


@pytest.mark.parametrize("case, message", [
    ("garbled.res.ext", "unreadable resist"),
    ("truncated.res.ext", "unreadable rnode"),
    ("unscaled.res.ext", "no scale line"),
    ("twice.res.ext", "stands at 2 places"),
])
def test_a_garbled_network_fails(case, message):
    with pytest.raises(rails.RailError, match=message):
        rails.read_network(CASES / case, "A")


def test_a_net_with_no_resistor_fails():
    with pytest.raises(rails.RailError, match="no resistor of C"):
        rails.read_network(CASES / "series.res.ext", "C")


def test_a_network_that_reaches_another_net_fails_unless_joined():
    with pytest.raises(rails.RailError, match="reaches B"):
        rails.read_network(CASES / "joined.res.ext", "A")
    network = rails.read_network(CASES / "joined.res.ext", "A", joined=True)
    assert rails.effective(network, "A", "B") == pytest.approx(4.0)


def test_ends_without_a_path_fail():
    network = rails.read_network(CASES / "split.res.ext", "A")
    with pytest.raises(rails.RailError, match="no path"):
        rails.effective(network, "A.t0", "A")


def test_the_port_node_is_named_after_its_net():
    network = rails.read_network(CASES / "series.res.ext", "A")
    assert rails.port_node(network, "A") == "A"
    with pytest.raises(rails.RailError, match="no port node"):
        rails.port_node(network, "B")


@pytest.mark.parametrize("case", ["parallel.res.ext", "parallel_swapped.res.ext"])
def test_the_nearest_node_wins_in_either_order(case):
    network = rails.read_network(CASES / case, "A")
    assert rails.nearest(network, 0.1, 1.9) == "A.t0"
    assert rails.nearest(network, 0.1, 0.1) == "A"
    assert rails.nearest(network, 0.9, 1.1) == "A.n0"


def test_a_node_just_past_the_distance_fails():
    network = rails.read_network(CASES / "series.res.ext", "A")
    assert rails.nearest(network, 0.0, 2.99, within=1.0) == "A.t0"
    with pytest.raises(rails.RailError, match="no node within"):
        rails.nearest(network, 0.0, 3.01, within=1.0)


@pytest.mark.parametrize("extracted, agrees", [
    (11.99, True), (12.01, False), (8.01, True), (7.99, False)])
def test_hand_and_extracted_agree_within_a_fifth_either_way(extracted, agrees):
    assert rails.agree(10.0, extracted, 0.2) is agrees


def test_a_resistance_of_zero_cannot_be_compared():
    with pytest.raises(rails.RailError):
        rails.gap(0.0, 1.0)


# --------------------------------------------------------------------------
# Sheet resistances
# --------------------------------------------------------------------------

def test_sheets_per_corner_from_the_tech_file():
    assert rails.sheets_of(CASES / "extract.tech", "typ") == pytest.approx(
        {"metal4": 0.088, "metal6": 0.018})
    assert rails.sheets_of(CASES / "extract.tech", "wcs") == pytest.approx(
        {"metal4": 0.103, "metal6": 0.021})
    assert rails.sheets_of(CASES / "extract.tech", "bcs")["metal6"] == pytest.approx(0.015)
    assert rails.sheets_of(CASES / "extract.tech", "wcs", planes=("well",)) == \
        pytest.approx({"well": 3000.0})


def test_a_missing_tech_file_fails(tmp_path):
    with pytest.raises(rails.RailError, match="No such file"):
        rails.sheet_resistances(tmp_path / "none.tech")


def test_a_garbled_sheet_resistance_fails():
    with pytest.raises(rails.RailError, match="sheet resistance '2l'"):
        rails.sheet_resistances(CASES / "garbled.tech")


def test_a_plane_missing_from_a_variant_fails():
    with pytest.raises(rails.RailError, match="no sheet resistance of metal6"):
        rails.sheets_of(CASES / "lacking.tech", "bcs")


# --------------------------------------------------------------------------
# Drawn rails
# --------------------------------------------------------------------------

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def strap(path, notch=True, length=100):
    """A TopMetal1 strap 2 um wide over a Metal4 column 1 um wide, joined every 10 um."""
    cell = gdstk.Cell("strap")
    # with the notch, the strap is 1 um wide from y 40 to 50
    cut = [gdstk.rectangle((1.0, 40.0), (2.0, 50.0))] if notch else []
    cell.add(*gdstk.boolean(gdstk.rectangle((0.0, 0.0), (2.0, length)), cut, "not",
                            layer=layers.TOPMETAL1[0], datatype=layers.TOPMETAL1[1]))
    box(cell, layers.METAL4, 0.5, 0.0, 1.5, length)

    # joints of the column to the strap, as the pixel draws them
    for y in range(5, length, 10):
        via(cell, layers.VIA4, 1.0, y)
        box(cell, layers.METAL5, 1.0 - M5_ISLAND, y - M5_ISLAND, 1.0 + M5_ISLAND, y + M5_ISLAND)
        box(cell, layers.TOPVIA1, 1.0 - TOPVIA_HALF, y - TOPVIA_HALF, 1.0 + TOPVIA_HALF,
            y + TOPVIA_HALF)
    box(cell, layers.TOPMETAL1_PIN, 0.0, 0.0, 2.0, 2.0)
    cell.add(gdstk.Label("A", (1.0, 1.0), layer=layers.TOPMETAL1_TEXT[0],
                         texttype=layers.TOPMETAL1_TEXT[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_squares_of_a_notched_strap(tmp_path):
    cell = rails.flat_cell(strap(tmp_path / "strap.gds"))
    rail = rails.rail(cell, "A", 1.0, 50.0)
    assert (rail.low, rail.high) == (1.0, 100.0)
    assert rail.squares(0) == pytest.approx(89.0 / 2.0 + 10.0 / 1.0)
    assert rail.squares(1) == pytest.approx(99.0)
    assert rail.width(0) == pytest.approx(2.0)
    top, column = 0.018, 0.088
    expected = 89.0 / (2.0 / top + 1.0 / column) + 10.0 / (1.0 / top + 1.0 / column)
    assert rail.resistance([top, column]) == pytest.approx(expected)


def test_a_layout_without_the_port_fails(tmp_path):
    cell = rails.flat_cell(strap(tmp_path / "strap.gds"))
    with pytest.raises(rails.RailError, match="0 port labels"):
        rails.rail(cell, "B", 1.0, 50.0)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(rails.RailError, match="no such layout"):
        rails.flat_cell(tmp_path / "none.gds")


def test_magic_extraction_of_a_strap_matches_the_hand_figure(tmp_path):
    # Each joint has about 11 Ohm of vias, so the column carries its share only
    # over lengths well past some 35 um, as in the column.
    source = strap(tmp_path / "strap.gds", notch=False, length=1000)
    cell = rails.flat_cell(source)
    rail = rails.rail(cell, "A", 1.0, 50.0)
    name, (point,) = rails.write_cut(source, tmp_path / "cut.gds", [(1.0, rail.high)])
    result = rails.run_magic(SCRIPT, tmp_path / "cut.gds", name, "typ", tmp_path / "typ")
    network = rails.read_network(result, "A")
    ohm = rails.effective(network, rails.port_node(network, "A"),
                          rails.nearest(network, *point))
    sheets = rails.sheets_of(MAGICRC.parent / "ihp-sg13g2-extract.tech", "typ")
    hand = rail.resistance([sheets["metal6"], sheets["metal4"]])
    assert rails.agree(hand, ohm, 0.05)


# --------------------------------------------------------------------------
# Substrate ladder and ngspice results
# --------------------------------------------------------------------------

def test_a_ladder_of_one_row_is_a_series_path():
    network = rails.ladder(1, 30.0, 2.0, 1000.0)
    assert rails.effective(network, "DVSS", "VSS") == pytest.approx(1032.0)


def test_the_analog_rail_takes_its_share_of_the_current():
    analog, digital = rails.coupled(1, 30.0, 2.0, 1000.0, 0, 1e-3)
    assert digital == pytest.approx(1e-3 * 30.0 * 1002.0 / 1032.0)
    assert analog[0] == pytest.approx(digital * 2.0 / 1002.0)


def test_the_fitted_link_gives_the_resistance_between_the_ports():
    assert rails.fit_link(1, 30.0, 2.0, 1032.0) == pytest.approx(1000.0, rel=1e-6)
    link = rails.fit_link(64, 30.0, 2.0, 25.0)
    assert rails.effective(rails.ladder(64, 30.0, 2.0, link), "DVSS", "VSS") == \
        pytest.approx(25.0, rel=1e-6)
    with pytest.raises(rails.RailError, match="no link"):
        rails.fit_link(1, 30.0, 2.0, 20.0)


def test_a_ladder_needs_positive_resistances():
    with pytest.raises(rails.RailError):
        rails.ladder(64, 30.0, 0.0, 1000.0)


STRIPS = [(1.2, 1.5, 0.7, 20.8, "DVSS"), (10.6, 10.9, 0.7, 19.3, "DVSS"),
          (18.4, 18.7, 0.7, 16.6, "VSS"), (29.3, 29.6, 0.7, 27.2, "VSS")]


@pytest.mark.parametrize("strips", [STRIPS, STRIPS[::-1]])
def test_only_strips_of_different_nets_face_each_other(strips):
    (lower, upper, distance, overlap), = rails.facing_pairs(strips)
    assert (lower[4], upper[4]) == ("DVSS", "VSS")
    assert distance == pytest.approx(7.5)
    assert overlap == pytest.approx(15.9)


def test_strips_side_by_side_do_not_face_each_other():
    with pytest.raises(rails.RailError, match="do not face"):
        rails.facing_pairs([(1.0, 1.3, 0.0, 5.0, "DVSS"), (1.0, 1.3, 6.0, 9.0, "VSS")])


def test_a_strip_pair_across_a_sheet():
    assert rails.strip_resistance(3000.0, 7.5, 15.0) == pytest.approx(1500.0)


LOG = """
dvss_peak           =  3.983520e-02 at=  1.200000e-09
current_peak        =  1.252939e-03 at=  1.200000e-09
line_fall           =  failed
"""


def test_an_ngspice_result_is_read():
    assert rails.measured(LOG, "dvss_peak") == pytest.approx(0.0398352)


@pytest.mark.parametrize("name, message", [
    ("line_fall", "unreadable"), ("rise", "0 results")])
def test_a_failed_or_missing_ngspice_result_fails(name, message):
    with pytest.raises(rails.RailError, match=message):
        rails.measured(LOG, name)


def test_a_result_printed_twice_fails():
    with pytest.raises(rails.RailError, match="2 results"):
        rails.measured(LOG + LOG, "dvss_peak")
