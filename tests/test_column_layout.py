# ==========================================================================
# test_column_layout.py   column generator: rows, ports, bus end
# ==========================================================================

from pathlib import Path

import pytest

from kospixelsizer import sizes as sizes_file
from kospixelsizer.cells import column, pixel
from kospixelsizer.layout import layers
from kospixelsizer.layout.column import GLOBAL, ColumnLayout
from kospixelsizer.layout.pixel import PITCH
from kospixelsizer.layout.row import METAL_SPACE, RouteError

ROOT = Path(__file__).resolve().parents[1]
PIN_LAYERS = {layers.METAL3_PIN, layers.METAL4_PIN, layers.TOPMETAL1_PIN, layers.TOPMETAL2_PIN}


@pytest.fixture(scope="module")
def sizes():
    return sizes_file.load(ROOT / "designs" / "pixel.sizes.toml")


@pytest.fixture(scope="module")
def drawn(sizes):
    layout = ColumnLayout(sizes)
    return layout, layout.draw()


def test_every_port_is_labelled_on_a_pin(drawn):
    _, cell = drawn
    pins = [polygon for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) in PIN_LAYERS]
    labelled = {label.text for label in cell.labels
                if any(polygon.contain(label.origin) for polygon in pins)}
    assert labelled == set(column.PORTS)


def test_rows_stand_at_the_pitch_with_row_0_on_top(drawn):
    layout, cell = drawn
    placed = {reference.cell.name: reference.origin[1] for reference in cell.references}
    for row in range(column.ROWS):
        assert placed[pixel.name(row)] == pytest.approx(layout.strip_top
                                                        + (column.ROWS - 1 - row) * PITCH)
    assert placed[pixel.name(0)] > placed[pixel.name(63)] > placed["bias"]


def test_shared_cells_are_drawn_once(drawn):
    _, cell = drawn
    names = [dependency.name for dependency in cell.dependencies(True)]
    assert len(names) == len(set(names))
    for name in ("csa", "comp", "prio", "busend", "bias", "logic_0", "logic_63"):
        assert name in names


def test_lines_leave_the_bottom_edge_apart(drawn):
    layout, _ = drawn
    xs = sorted(layout.corridor[net] for net in GLOBAL)
    assert min(right - left for left, right in zip(xs, xs[1:])) >= 0.3 + METAL_SPACE
    assert max(xs) + 0.15 < PITCH


def test_pullups_that_do_not_fit_fail(sizes):
    wide = {**sizes, "bias": {**sizes["bias"], "pullup_w": 400.0}}
    with pytest.raises(RouteError):
        ColumnLayout(wide).draw()
