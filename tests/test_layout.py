# ==========================================================================
# test_layout.py   priority cell layout and the row generator
# ==========================================================================

from pathlib import Path

import gdstk
import pytest

from kospixelsizer import sizes as sizes_file
from kospixelsizer.cells import prio
from kospixelsizer.cmos import Gate
from kospixelsizer.layout import layers, prio as prio_layout
from kospixelsizer.layout.row import Row, RouteError, contact_range

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cell():
    return prio_layout.build(sizes_file.load(ROOT / "designs" / "pixel.sizes.toml"))


def test_cell_fits_the_pixel(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert x1 - x0 <= 50
    assert y1 - y0 <= 8


def test_every_port_is_labelled_on_a_pin(cell):
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == set(prio.PORTS)
    pins = [polygon for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) in (layers.METAL1_PIN, layers.METAL3_PIN)]
    for name, label in labels.items():
        assert any(polygon.contain(label.origin) for polygon in pins), name


def test_everything_on_the_grid(cell):
    for polygon in cell.polygons:
        for x, y in polygon.points:
            assert abs(x / 0.005 - round(x / 0.005)) < 1e-6
            assert abs(y / 0.005 - round(y / 0.005)) < 1e-6


def test_one_edit_changes_layout():
    sizes = sizes_file.load(ROOT / "designs" / "pixel.sizes.toml")
    before = prio_layout.build(sizes).bounding_box()
    sizes["prio"]["pfo"]["wp"] = 2.4
    after = prio_layout.build(sizes).bounding_box()
    assert after[1][1] - after[0][1] > before[1][1] - before[0][1]


def inverter(name, source, drain):
    return Gate(name, (source,), ("VSS", drain), ("DVDD", drain), 0.3, 0.6, 0.45)


def test_too_many_nets_for_the_tracks():
    chain = [inverter(f"i{index}", f"n{index}", f"n{index + 1}") for index in range(40)]
    # every net spans the whole row, so no two can share a track
    chain.append(Gate("all", tuple(f"n{index}" for index in range(41)),
                      ("VSS",) * 42, ("DVDD",) * 42, 0.3, 0.6, 0.45))
    with pytest.raises(RouteError, match="do not fit"):
        Row(chain, ("n0", "DVDD", "VSS"), "DVDD", "VSS")


def test_ground_on_the_pmos_strip_is_refused():
    gate = Gate("bad", ("A",), ("VSS", "Y"), ("VSS", "Y"), 0.3, 0.6, 0.45)
    with pytest.raises(RouteError, match="VSS on the p strip"):
        Row([gate], ("A", "Y", "DVDD", "VSS"), "DVDD", "VSS")


def test_port_without_device_is_refused():
    with pytest.raises(RouteError, match="port B reaches no device"):
        Row([inverter("i", "A", "Y")], ("A", "B", "Y", "DVDD", "VSS"), "DVDD", "VSS")


@pytest.mark.parametrize("height, count", [(0.3, 1), (0.63, 1), (0.64, 2)])
def test_contacts_in_an_activ(height, count):
    first, last = contact_range(0.0, height)
    assert round((last - first) / 0.34) + 1 == count


def test_activ_without_room_for_a_contact():
    with pytest.raises(RouteError, match="holds no contact"):
        contact_range(0.0, 0.29)


def test_written_gds_reads_back(tmp_path, cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell.copy("prio"))
    library.write_gds(tmp_path / "prio.gds")
    assert [top.name for top in gdstk.read_gds(tmp_path / "prio.gds").top_level()] == ["prio"]
