# ==========================================================================
# column.py   layout of the 64-row column with its bus end
# ==========================================================================

import gdstk

from ..cells import column
from . import bias as bias_layout, layers, lines
from .analog import M4_HALF, M5_ISLAND, AnalogCell
from .pixel import (CELL_GAP, CELL_X, CENTRE, COLUMN_HALF, PITCH, RING_WIDTH, STRAP_WIDTH,
                    TM1_SPACE, PixelLayout, Placed, rail_stack, up_to_topmetal)
from .row import M3_HALF, RAIL_HALF, VIA_END, RouteError, label, rectangle, snap, via

# --------------------------------------------------------------------------
# Floorplan, um
# --------------------------------------------------------------------------

# Lines that leave the column at its bottom edge, left to right
GLOBAL = ("VTH", "MASK", "FREEZE", "COL_RST", "PFO", *column.BITS)

# The band of the pixel stands over the MIMs of the bias cell, so the lines
# of the bus end turn right and pass the bias cell where it has no metal
# above Metal3.
CORRIDOR    = 42.70
CORRIDOR_PITCH = 0.55
JOG_PITCH   = 0.60
M5_HALF     = 0.15
STRIP_GAP   = 1.00
CAP         = 1.50    # above row 0, where PFI turns to DVSS
VSS_STRAP   = 38.40   # Metal4 from the shield down to the VSS rail of the bias cell
VSS_VIA     = 0.60    # its TopVia1 to the shield, above the bias cell and under the jogs
JOG_GAP     = 2.00    # bias cell to the lowest jog
BIAS_RAILS  = {"VSS": 0.0, "AVDD": 25.04}   # Metal1 rails of the bias cell, its own y
TM1_BIAS_TOP = 34.64  # highest TopMetal1 of the bias cell, its own y
AVDD_VIAS    = 27.00  # lowest TopVia1 of the AVDD strap over the bias cell, its own y


class ColumnLayout:
    """Rows 0 to 63 from the top, the bus end under row 63 and the bias cell at the bottom."""

    def __init__(self, sizes):
        self.sizes = sizes
        self.shared = {}
        self.rows = [PixelLayout(sizes, row, self.shared) for row in range(column.ROWS)]
        self.band = self.rows[0].line
        self.columns = self.rows[0].column
        self.shield = self.rows[0].shield
        self.corridor = {net: snap(CORRIDOR + index * CORRIDOR_PITCH)
                         for index, net in enumerate(GLOBAL)}

    # ----------------------------------------------------------------------
    # Cells
    # ----------------------------------------------------------------------

    def _busend_router(self):
        exits = {bit: snap(self.band[bit] - CELL_X) for bit in column.BITS}
        exits["VBPU"] = snap(lines.X["VBPU"] - CELL_X)
        crossing = [lines.X[net] for net in lines.BIAS if net != "VBPU"]
        crossing += [self.band[net] for net in GLOBAL if net not in column.BITS]
        crossing += [self.columns["AVDD"]]
        keepout = [snap(x - CELL_X) for x in crossing]
        return AnalogCell(column.BUSEND, column.netlist(self.sizes), column.BUSEND_PORTS,
                          "AVDD", "DVSS", finger=4.0, exits=exits, keepout=keepout, slide=False,
                          exit_to_edge=False)

    def _floorplan(self):
        self.bias_router = bias_layout.router(self.sizes)
        self.bias_cell = self.bias_router.draw(labels=False)
        (_, low), (_, high) = self.bias_cell.bounding_box()
        self.bias_y = snap(-low)
        self.bias_top = snap(high - low)

        self.jog = [snap(self.bias_top + JOG_GAP + index * JOG_PITCH)
                    for index in range(len(GLOBAL))]

        router = self._busend_router()
        cell = router.draw(labels=False)
        (_, low), (_, high) = cell.bounding_box()
        y = snap(self.jog[-1] + STRIP_GAP - low)
        self.busend = Placed(router, cell, CELL_X, y, column.BUSEND_PORTS, {})
        self.strip_top = snap(y + high + CELL_GAP / 2)
        self.row_y = {row: snap(self.strip_top + (column.ROWS - 1 - row) * PITCH)
                      for row in range(column.ROWS)}
        self.top_y = snap(self.row_y[0] + PITCH)

    # ----------------------------------------------------------------------
    # Drawing
    # ----------------------------------------------------------------------

    def draw(self):
        self._floorplan()
        top = gdstk.Cell(column.NAME)
        self.top = top
        for row, layout in enumerate(self.rows):
            top.add(gdstk.Reference(layout.draw(labels=False), (0.0, self.row_y[row])))
        top.add(gdstk.Reference(self.bias_cell, (0.0, self.bias_y)))
        top.add(gdstk.Reference(self.busend.cell, (self.busend.x, self.busend.y)))
        self._draw_strip_lines()
        self._draw_jogs()
        self._draw_supplies()
        self._draw_chain_start()
        self._draw_ring()
        self._draw_digital_substrate()
        self._draw_labels()
        return top

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(rectangle(layer, x0, y0, x1, y1))

    def _draw_strip_lines(self):
        """Bias lines from the bias cell up to row 63, and the band down to the jogs."""
        for net in lines.BIAS:
            x = lines.X[net]
            high = self.busend.track(net) + VIA_END if net == "VBPU" else self.strip_top
            self.box(layers.METAL4, x - M4_HALF, self.bias_top, x + M4_HALF, high)
        for index, net in enumerate(GLOBAL):
            x = self.band[net]
            self.box(layers.METAL4, x - M4_HALF, self.jog[index] - VIA_END, x + M4_HALF,
                     self.strip_top)
            if net in column.BITS:
                via(self.top, layers.VIA3, x, self.busend.track(net))

    def _draw_jogs(self):
        """Each line of the band turns right on Metal5 and runs down to the bottom edge."""
        for index, net in enumerate(GLOBAL):
            y = self.jog[index]
            left, right = self.band[net], self.corridor[net]
            via(self.top, layers.VIA4, left, y)
            via(self.top, layers.VIA4, right, y)
            self.box(layers.METAL5, left - VIA_END, y - M5_HALF, right + VIA_END, y + M5_HALF)
            self.box(layers.METAL4, right - M4_HALF, 0.0, right + M4_HALF, y + VIA_END)

    def _stack(self, x, y):
        rail_stack(self.top, x, y)

    def _up(self, x, y):
        up_to_topmetal(self.top, x, y)

    def _draw_supplies(self):
        busend = self.busend
        rails = busend.rails()
        right = busend.right()

        # AVDD and DVSS of the pull-ups from the Metal4 columns of row 63
        for net in ("AVDD", "DVSS"):
            x, y = self.columns[net], rails[net]
            if right > x - COLUMN_HALF:
                raise RouteError(f"{column.BUSEND}: a rail of {net} ends past its column")
            self.box(layers.METAL1, right - 0.5, y - RAIL_HALF, x + COLUMN_HALF + 0.3,
                     y + RAIL_HALF)
            self.box(layers.METAL4, x - COLUMN_HALF, y - VIA_END, x + COLUMN_HALF,
                     self.strip_top)
            for offset in (-0.25, 0.25):
                self._stack(snap(x + offset), y)

        # AVDD down to the upper rail of the bias cell
        x = self.columns["AVDD"]
        y = snap(self.bias_y + BIAS_RAILS["AVDD"])
        self._stack(x, y)
        self.box(layers.METAL4, x - COLUMN_HALF, y - VIA_END, x + COLUMN_HALF, self.strip_top)

        # VSS: the shield goes on as one TopMetal1 rail, and a strap takes it
        # down to the lower rail of the bias cell
        low = snap(self.bias_y + TM1_BIAS_TOP + TM1_SPACE + 0.02)
        self.box(layers.TOPMETAL1, self.shield[0], low, self.shield[1], self.strip_top)
        y = snap(self.bias_y + BIAS_RAILS["VSS"])
        top = snap(self.bias_top + VSS_VIA)
        self._stack(VSS_STRAP, y)
        self.box(layers.METAL4, VSS_STRAP - M4_HALF, y - VIA_END, VSS_STRAP + M4_HALF,
                 top + M5_ISLAND)
        self._up(VSS_STRAP, top)
        if top + M5_ISLAND + 0.21 > self.jog[0] - M5_HALF:
            raise RouteError(f"{column.NAME}: the VSS via runs into the lowest jog")

        # straps of AVDD, DVDD and DVSS down to the bottom edge
        for net in ("AVDD", "DVDD", "DVSS"):
            x = self.columns[net]
            self.box(layers.TOPMETAL1, x - STRAP_WIDTH / 2, 0.0, x + STRAP_WIDTH / 2,
                     self.strip_top)
        # under the jogs, where the bias cell has no Metal5
        for index in range(3):
            self._up(self.columns["AVDD"], snap(self.bias_y + AVDD_VIAS + index * 2.5))

    def _draw_chain_start(self):
        """PFI of row 0 turns to the DVSS column above the top edge."""
        x, y = self.band["PFI"], snap(self.top_y + CAP / 2)
        dvss = self.columns["DVSS"]
        self.box(layers.METAL4, x - M4_HALF, self.top_y - 0.5, x + M4_HALF, y + M4_HALF)
        self.box(layers.METAL4, x - M4_HALF, y - M4_HALF, dvss + M4_HALF, y + M4_HALF)
        self.box(layers.METAL4, dvss - COLUMN_HALF, self.top_y - 0.5, dvss + COLUMN_HALF,
                 y + M4_HALF)

    def _draw_ring(self):
        """The ring arm of row 63 on to the bottom edge, where GRING is a port."""
        x = CENTRE[0]
        arm = RING_WIDTH / 2
        self.box(layers.TOPMETAL2, x - arm, 0.0, x + arm, self.strip_top)

    def _draw_digital_substrate(self):
        """The pull-ups on the substrate of the logic, tied to DVSS."""
        (_, low), (_, high) = self.busend.cell.bounding_box()
        self.box(layers.DIGIBND, 0.0, snap(self.busend.y + low - 0.3), PITCH,
                 snap(self.busend.y + high + 0.3))

    def _draw_labels(self):
        arm = RING_WIDTH / 2
        for row in range(column.ROWS):
            x, y = CENTRE[0], snap(self.row_y[row] + CENTRE[1])
            label(self.top, layers.TOPMETAL2, f"IN{row}", x - 2.0, y - 2.0, x + 2.0, y + 2.0)
        label(self.top, layers.TOPMETAL2, "GRING", CENTRE[0] - arm, 0.0, CENTRE[0] + arm, 2.0)
        for net in GLOBAL:
            x = self.corridor[net]
            label(self.top, layers.METAL4, net, x - M4_HALF, 0.0, x + M4_HALF, 0.5)
        for net in lines.BIAS:
            x = lines.X[net]
            label(self.top, layers.METAL4, net, x - M4_HALF, self.bias_top,
                  x + M4_HALF, self.bias_top + 0.5)
        for net in ("AVDD", "DVDD", "DVSS"):
            x = self.columns[net]
            label(self.top, layers.TOPMETAL1, net, x - STRAP_WIDTH / 2, 0.0,
                  x + STRAP_WIDTH / 2, 2.0)
        label(self.top, layers.TOPMETAL1, "VSS", self.shield[0], self.strip_top - 4.0,
              self.shield[0] + 4.0, self.strip_top)
        # VREP has no line of the column, so its port is the track in the bias cell
        left, right = self.bias_router.track_span("VREP")
        y = snap(self.bias_y + self.bias_router.track_of["VREP"])
        label(self.top, layers.METAL3, "VREP", left, y - M3_HALF, right, y + M3_HALF)


def build(sizes):
    return ColumnLayout(sizes).draw()
