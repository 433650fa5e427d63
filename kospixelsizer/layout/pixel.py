# ==========================================================================
# pixel.py   layout of one pixel row of the column
# ==========================================================================

import gdstk

from ..cells import comp, pixel, prio
from . import layers, lines
from .analog import M4_HALF, M5_ISLAND, TOPVIA_HALF, AnalogCell
from .row import (M2_HALF, M2_LENGTH, M3_HALF, M3_LENGTH, RAIL_HALF, VIA_END, RouteError, Row,
                  label, rectangle, snap, via)

# --------------------------------------------------------------------------
# Floorplan, um
# --------------------------------------------------------------------------

PITCH        = 50.0
CELL_X       = 0.70    # origin of every cell, so that its NWell stays inside the pixel
CELL_GAP     = 1.60    # between the boxes of stacked cells
BAND_GAP     = 0.80    # right edge of the widest cell to the first line of the band
LINE_PITCH   = 0.55
COLUMN_HALF  = 0.50    # Metal4 supply columns
COLUMN_SPACE = 0.40

# Electrode, ring and shield, Section 2.7 of the plan
CENTRE        = (23.0, 25.0)
ELECTRODE     = 20.0
RING_GAP      = 2.5
RING_WIDTH    = 2.5
OPENING       = 15.8
SHIELD_MARGIN = 3.0    # TopMetal1 shield past the electrode on the left
TM1_SPACE     = 1.64
HOLE_MARGIN   = 1.70   # shield to the TopMetal1 of IN
TV2_HALF      = 0.45
TV2_PAD       = 1.00   # half side of the TopMetal1 under a TopVia2
STRAP_WIDTH   = 1.64

# Lines between neighbouring cells run over the cells, right of the bias
# lines, and two nets share a slot where their cells never overlap in y.
INNER_X = 7.10
INNER = (("S_FB",), ("S_HOLD",), ("CSA_RST",), ("OUT", "HIT"), ("ADDREN",), ("CSA_RSTB",))

# Band of vertical Metal4 lines right of the cells, left to right. VTH is
# global and driven from outside the column, so it stands next to the quiet
# VSS column with an empty slot (None) between it and the logic lines.
# Neighbouring address lines coupled by 0.7 pF over the column at one slot's
# pitch, so an empty slot stands between every two of them. COL_RST, which
# rests during a hit, keeps AB0 off the priority chain, whose rising PFO
# segments held AB0 up until the ripple had passed.
BAND = ("VTH", None, "COMP", "MASK", "FREEZE", "PFI", "COL_RST",
        *sum(((f"AB{bit}", None) for bit in range(pixel.ADDRESS_BITS)), ())[:-1])
GLOBAL = ("VTH", "MASK", "FREEZE", "COL_RST", *(f"AB{bit}" for bit in range(pixel.ADDRESS_BITS)))
SUPPLIES = ("AVDD", "DVDD", "DVSS")
STRAP_VIAS = 5          # TopVia1 joints of each supply column to its strap
SHIELD_VIAS = 6


# The input device and Mf stand at the right end of the CSA, under Cf, so that
# IN stays short. Every line that swings at a reset keeps a track away from IN.
CSA_ORDER = ("MST", "MSF", "MSH", "MSRN", "M2", "MF", "M1", "M3", "MSRP")
SWITCHING = ("CSA_RST", "CSA_RSTB", "S_HOLD", "S_FB")
CSA_APART = (tuple(("IN", net) for net in ("OUT", "G", *SWITCHING))
             + tuple(("OUT", net) for net in SWITCHING))
CSA_MIMS  = 10.0        # x of the MIM column in the CSA



COMP_NETS = {"INP": "OUT", "INN": "VTH"}
PRIO_NETS = {"VSS": "DVSS"}


def rail_stack(cell, x, y):
    """Vias from a Metal1 rail at y up to Metal4 at x."""
    via(cell, layers.VIA1, x, y)
    cell.add(rectangle(layers.METAL2, x - M2_LENGTH / 2, y - M2_HALF, x + M2_LENGTH / 2,
                       y + M2_HALF))
    via(cell, layers.VIA2, x, y)
    cell.add(rectangle(layers.METAL3, x - M3_LENGTH / 2, y - M3_HALF, x + M3_LENGTH / 2,
                       y + M3_HALF))
    via(cell, layers.VIA3, x, y)


def up_to_topmetal(cell, x, y):
    """Metal4 at (x, y) up to TopMetal1."""
    via(cell, layers.VIA4, x, y)
    cell.add(rectangle(layers.METAL5, x - M5_ISLAND, y - M5_ISLAND, x + M5_ISLAND,
                       y + M5_ISLAND))
    cell.add(rectangle(layers.TOPVIA1, x - TOPVIA_HALF, y - TOPVIA_HALF, x + TOPVIA_HALF,
                       y + TOPVIA_HALF))


class Placed:
    """A cell of the pixel with its router, its offset and its nets in the pixel."""

    def __init__(self, router, cell, x, y, ports, nets):
        self.router = router
        self.cell = cell
        self.x = x
        self.y = y
        self.ports = ports
        self.nets = nets

    def track(self, port):
        return snap(self.y + self.router.track_of[port])

    def rails(self):
        router = self.router
        return {router.ground: snap(self.y + (router.ptap[0] + router.ptap[1]) / 2),
                router.supply: snap(self.y + (router.ntap[0] + router.ntap[1]) / 2)}

    def right(self):
        """Right end of the Metal1 rails."""
        router = self.router
        return snap(self.x + (router.right if isinstance(router, Row) else router.right_edge))


class PixelLayout:
    """One pixel of a given row: cells stacked on the left, lines in a band on the right."""

    def __init__(self, sizes, row=0, shared=None):
        self.sizes = sizes
        # cells that every row draws alike, built once for a whole column
        self.shared = {} if shared is None else shared
        self.row = row
        self.name = pixel.name(row)
        self.logic_name = pixel.logic_name(row)
        self.netlist = pixel.netlist(sizes, row)
        self.logic_ports = pixel.logic_netlist(sizes, row)[1]
        self._plan_band()
        self.cells = {}

    # ----------------------------------------------------------------------
    # Band and cells
    # ----------------------------------------------------------------------

    def _plan_band(self):
        # The widest cell is the comparator, drawn before the band is known
        left = snap(CELL_X + self._comp_width() + BAND_GAP)
        self.column = {"VSS": snap(left + COLUMN_HALF)}
        x = snap(self.column["VSS"] + COLUMN_HALF + COLUMN_SPACE + M4_HALF)
        self.line = {}
        for net in BAND:
            if net:
                self.line[net] = x
            x = snap(x + LINE_PITCH)
        self.line["PFO"] = self.line["PFI"]
        self.inner = {}
        for index, nets in enumerate(INNER):
            for net in nets:
                self.inner[net] = snap(INNER_X + index * LINE_PITCH)

        # Supply columns under their TopMetal1 straps, one strap pitch apart
        pitch = STRAP_WIDTH + TM1_SPACE + 0.02
        first = snap(PITCH - 0.8 - STRAP_WIDTH / 2 - (len(SUPPLIES) - 1) * pitch)
        for index, net in enumerate(SUPPLIES):
            self.column[net] = snap(first + index * pitch)
        last_line = max(self.line.values())
        if self.column[SUPPLIES[0]] - COLUMN_HALF - COLUMN_SPACE < last_line + M4_HALF:
            raise RouteError(f"{self.name}: the band of lines runs into the supply columns")
        # The shield reaches over the band up to the straps, so that the lines
        # under the ring are covered as well.
        self.shield = (snap(CENTRE[0] - ELECTRODE / 2 - SHIELD_MARGIN),
                       snap(self.column[SUPPLIES[0]] - STRAP_WIDTH / 2 - TM1_SPACE - 0.02))
        if self.shield[1] < CENTRE[0] + ELECTRODE / 2 + SHIELD_MARGIN:
            raise RouteError(f"{self.name}: the supply straps run into the shield")
        self.bias = {net: lines.X[net] for net in lines.BIAS}

    def _comp_width(self):
        from .comp import FINGERS, FLIPPED, ORDER
        router = AnalogCell(comp.NAME, comp.netlist(self.sizes), comp.PORTS, "AVDD", "VSS",
                            order=ORDER, finger=4.0, fingers=FINGERS, flipped=FLIPPED)
        return router.row_right + 0.62

    def comp_router(self):
        """The comparator as drawn in the pixel, which is also the comp cell."""
        from .comp import APART, FINGERS, FLIPPED, ORDER
        exits, keepout = self._local(COMP_NETS, comp.PORTS)
        return AnalogCell(comp.NAME, comp.netlist(self.sizes), comp.PORTS, "AVDD", "VSS",
                          order=ORDER, finger=4.0, fingers=FINGERS, flipped=FLIPPED,
                          apart=APART, exits=exits, keepout=keepout, exit_to_edge=False)

    _comp_router = comp_router

    def _csa_router(self):
        exits, keepout = self._local({}, pixel.CSA_PORTS)
        return AnalogCell(pixel.CSA, self.netlist, pixel.CSA_PORTS, "AVDD", "VSS",
                          order=CSA_ORDER, finger=3.1, mim_columns=1,
                          mim_origin=(CSA_MIMS, 0.0), exits=exits, keepout=keepout,
                          apart=CSA_APART, slide=False, exit_to_edge=False)

    def _logic_router(self):
        exits, keepout = self._local({}, self.logic_ports)
        return AnalogCell(self.logic_name, self.netlist, self.logic_ports, "DVDD", "DVSS",
                          finger=4.0, exits=exits, keepout=keepout, slide=False,
                          exit_to_edge=False)

    def _prio_router(self):
        every = {**self.inner, **self.line}
        reach = {port: snap(every[PRIO_NETS.get(port, port)] - CELL_X)
                 for port in prio.PORTS if PRIO_NETS.get(port, port) in every}
        return Row(prio.gates(self.sizes), prio.PORTS, prio.SUPPLY, prio.GROUND, reach=reach)

    def _local(self, nets, ports):
        """Exits and keep-outs of a cell at x of its own, for its pixel nets."""
        exits, keepout = {}, []
        inside = {nets.get(port, port): port for port in ports}
        crossing = {**self.bias, **self.inner}
        for net, x in {**crossing, **self.line}.items():
            if net in inside:
                exits[inside[net]] = snap(x - CELL_X)
            elif net in crossing and snap(x - CELL_X) not in exits.values():
                keepout.append(snap(x - CELL_X))
        keepout = [x for x in keepout if x not in exits.values()]
        return exits, sorted(set(keepout))

    def _build_cells(self):
        # stacked from the bottom edge: priority cell, logic, CSA, comparator
        y = 0.0
        for key, ports, nets in (("prio", prio.PORTS, PRIO_NETS),
                                 ("logic", self.logic_ports, {}),
                                 ("csa", pixel.CSA_PORTS, {}),
                                 ("comp", comp.PORTS, COMP_NETS)):
            if key == "logic" or key not in self.shared:
                router = getattr(self, f"_{key}_router")()
                if isinstance(router, Row):
                    cell = router.draw(prio.NAME, labels=False)
                else:
                    cell = router.draw(labels=False)
                if key != "logic":
                    self.shared[key] = router, cell
            else:
                router, cell = self.shared[key]
            (x0, y0), (x1, y1) = cell.bounding_box()
            origin = snap(y + CELL_GAP / 2 - y0)
            self.cells[key] = Placed(router, cell, CELL_X, origin, ports, nets)
            y = snap(origin + y1 + CELL_GAP / 2)
        if y > PITCH:
            raise RouteError(f"{self.name}: the cells stand {y:.2f} um high")

    # ----------------------------------------------------------------------
    # Drawing
    # ----------------------------------------------------------------------

    def draw(self, labels=True):
        self._build_cells()
        top = gdstk.Cell(self.name)
        self.top = top
        for placed in self.cells.values():
            top.add(gdstk.Reference(placed.cell, (placed.x, placed.y)))
        self._draw_lines()
        self._draw_supplies()
        self._draw_electrode()
        self._draw_digital_substrate()
        if labels:
            self._draw_labels()
        return top

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(rectangle(layer, x0, y0, x1, y1))

    def _connections(self):
        """Every (net, y) where a cell's track meets a line of the pixel."""
        found = {}
        for key, placed in self.cells.items():
            for port in placed.ports:
                if port not in placed.router.track_of:
                    continue
                y = placed.router.track_of[port]
                net = placed.nets.get(port, port)
                if net in self.line or net in self.bias or net in self.inner:
                    found.setdefault(net, []).append((key, snap(placed.y + y)))
        return found

    def _draw_lines(self):
        found = self._connections()
        spans = {}
        for net, x in {**self.bias, **self.inner, **self.line}.items():
            if net == "VBPU":
                continue
            if net in ("PFI", "PFO"):
                continue
            # an address line passes a row whose bit is 1 without a pull-down
            if net not in found and net not in GLOBAL:
                raise RouteError(f"{self.name}: line {net} meets no cell")
            if net in lines.BIAS or net in GLOBAL:
                low, high = 0.0, PITCH
            else:
                ys = [y for _, y in found[net]]
                low, high = snap(min(ys) - VIA_END), snap(max(ys) + VIA_END)
                if len(ys) < 2:
                    raise RouteError(f"{self.name}: net {net} reaches one cell only")
            for other, (other_low, other_high) in spans.get(x, {}).items():
                if low < other_high + 0.3 and other_low < high + 0.3:
                    raise RouteError(f"{self.name}: lines {net} and {other} overlap at x {x}")
            spans.setdefault(x, {})[net] = (low, high)
            self.box(layers.METAL4, x - M4_HALF, low, x + M4_HALF, high)

            # a row cell draws no Metal4, so its Via3 is drawn here
            for key, y in found.get(net, ()):
                if key == "prio":
                    via(self.top, layers.VIA3, x, y)
        self._draw_chain(found)

    def _draw_chain(self, found):
        """PFI from the top edge and PFO to the bottom edge, on one x so that rows abut."""
        x = self.line["PFI"]
        (_, pfi), = found["PFI"]
        (_, pfo), = found["PFO"]
        via(self.top, layers.VIA3, x, pfi)
        via(self.top, layers.VIA3, x, pfo)
        if pfi > pfo:
            self.box(layers.METAL4, x - M4_HALF, pfi - VIA_END, x + M4_HALF, PITCH)
            self.box(layers.METAL4, x - M4_HALF, 0.0, x + M4_HALF, pfo + VIA_END)
            if pfi - pfo < 2 * VIA_END + 0.21:
                raise RouteError(f"{self.name}: PFI and PFO tracks too close for one line")
            return
        raise RouteError(f"{self.name}: the PFI track lies under the PFO track")

    def _stack(self, x, y, top):
        """Vias from a Metal1 rail at y up to Metal4 at x, or further to TopMetal1."""
        rail_stack(self.top, x, y)
        if top:
            self._up(x, y)

    def _up(self, x, y):
        up_to_topmetal(self.top, x, y)

    def _draw_supplies(self):
        rails = {}
        for placed in self.cells.values():
            right = placed.right()
            for port, y in placed.rails().items():
                net = placed.nets.get(port, port)
                rails.setdefault(net, []).append((right, y))
        for net, x in self.column.items():
            if net not in rails:
                raise RouteError(f"{self.name}: supply {net} reaches no cell")
            self.box(layers.METAL4, x - COLUMN_HALF, 0.0, x + COLUMN_HALF, PITCH)
            for right, y in rails[net]:
                if right > x - COLUMN_HALF:
                    raise RouteError(f"{self.name}: a rail of {net} ends past its column")
                self.box(layers.METAL1, right - 0.5, y - RAIL_HALF, x + COLUMN_HALF + 0.3,
                         y + RAIL_HALF)
                for offset in (-0.25, 0.25):
                    self._stack(snap(x + offset), y, top=False)

        # TopMetal1: straps over the supply columns, the shield over VSS
        for net in SUPPLIES:
            x = self.column[net]
            self.box(layers.TOPMETAL1, x - STRAP_WIDTH / 2, 0.0, x + STRAP_WIDTH / 2, PITCH)
            for index in range(STRAP_VIAS):
                self._up(x, snap((index + 0.5) * PITCH / STRAP_VIAS))
        x = self.column["VSS"]
        for index in range(SHIELD_VIAS):
            y = snap((index + 0.5) * PITCH / SHIELD_VIAS)
            if any(abs(y - rail) < 1.0 for _, rail in rails["VSS"]):
                y = snap(y + 1.0)
            self._up(x, y)

    def _in_copper(self):
        """TopMetal1 of IN: the top plate strap of Cf and the pad of its TopVia2."""
        placed = self.cells["csa"]
        router = placed.router
        mim = next(mim for mim in router.mims if mim.device.top == "IN")
        side = mim.device.side
        x, y = mim.landing
        x, y = snap(placed.x + x), snap(placed.y + y)
        # one rectangle over the PCell's TopMetal1, the strap and the pad
        x0, y0 = snap(placed.x + mim.x + 0.29), snap(placed.y + mim.y + 0.29)
        x1, y1 = snap(placed.x + mim.x + side - 0.29), snap(placed.y + mim.y + side - 0.29)
        copper = (x0, min(y0, y - TV2_PAD), max(x1, x + TV2_PAD), max(y1, y + TV2_PAD))
        return (x, y), [copper]

    def _draw_electrode(self):
        cx, cy = CENTRE
        half = ELECTRODE / 2
        (vx, vy), copper = self._in_copper()
        if not (cx - half + 1.0 <= vx <= cx + half - 1.0 and cy - half + 1.0 <= vy <= cy + half - 1.0):
            raise RouteError(f"{self.name}: the TopVia2 of IN lies outside the electrode")

        # electrode, its opening and its TopVia2 onto the Cf strap
        self.box(layers.TOPMETAL2, cx - half, cy - half, cx + half, cy + half)
        opening = OPENING / 2
        self.box(layers.PASSIV, cx - opening, cy - opening, cx + opening, cy + opening)
        for x0, y0, x1, y1 in copper:
            self.box(layers.TOPMETAL1, x0, y0, x1, y1)
        self.box(layers.TOPVIA2, vx - TV2_HALF, vy - TV2_HALF, vx + TV2_HALF, vy + TV2_HALF)

        # ring and its arms to every edge, so that the grid joins by abutment
        inner = half + RING_GAP
        outer = inner + RING_WIDTH
        ring = gdstk.boolean(gdstk.rectangle((cx - outer, cy - outer), (cx + outer, cy + outer)),
                             gdstk.rectangle((cx - inner, cy - inner), (cx + inner, cy + inner)),
                             "not", layer=layers.TOPMETAL2[0], datatype=layers.TOPMETAL2[1])
        arm = RING_WIDTH / 2
        ring += [rectangle(layers.TOPMETAL2, cx - arm, cy + outer, cx + arm, PITCH),
                 rectangle(layers.TOPMETAL2, cx - arm, 0.0, cx + arm, cy - outer),
                 rectangle(layers.TOPMETAL2, 0.0, cy - arm, cx - outer, cy + arm),
                 rectangle(layers.TOPMETAL2, cx + outer, cy - arm, PITCH, cy + arm)]
        self.top.add(*ring)

        # shield under the electrode, full height, with a hole round IN
        left, right = self.shield
        shield = gdstk.rectangle((left, 0.0), (right, PITCH))
        hole = [gdstk.rectangle((x0 - HOLE_MARGIN, y0 - HOLE_MARGIN),
                                (x1 + HOLE_MARGIN, y1 + HOLE_MARGIN))
                for x0, y0, x1, y1 in copper]
        hole = gdstk.boolean(hole, [], "or")
        self.top.add(*gdstk.boolean(shield, hole, "not", layer=layers.TOPMETAL1[0],
                                    datatype=layers.TOPMETAL1[1]))

    def _draw_digital_substrate(self):
        """Logic and pull-downs on a substrate of their own, tied to DVSS.

        The kit's Magic extraction reads the digital substrate from DigiBnd
        (16/0), not from DigiSub (60/0) as its KLayout deck does.
        """
        low = min(self.cells[key].cell.bounding_box()[0][1] + self.cells[key].y
                  for key in ("prio", "logic"))
        high = max(self.cells[key].cell.bounding_box()[1][1] + self.cells[key].y
                   for key in ("prio", "logic"))
        self.box(layers.DIGIBND, 0.0, snap(low - 0.3), PITCH, snap(high + 0.3))

    def _draw_labels(self):
        cx, cy = CENTRE
        half = ELECTRODE / 2
        label(self.top, layers.TOPMETAL2, "IN", cx - 2.0, cy - 2.0, cx + 2.0, cy + 2.0)
        arm = RING_WIDTH / 2
        label(self.top, layers.TOPMETAL2, "GRING", cx - arm, PITCH - 2.0, cx + arm, PITCH)
        for net, x in {**self.bias, **self.line}.items():
            if net in ("VBPU", "PFO") or net not in pixel.PORTS:
                continue
            label(self.top, layers.METAL4, net, x - M4_HALF, PITCH - 0.5, x + M4_HALF, PITCH)
        x = self.line["PFO"]
        label(self.top, layers.METAL4, "PFO", x - M4_HALF, 0.0, x + M4_HALF, 0.5)
        for net in SUPPLIES:
            x = self.column[net]
            label(self.top, layers.TOPMETAL1, net, x - STRAP_WIDTH / 2, PITCH - 2.0,
                  x + STRAP_WIDTH / 2, PITCH)
        left = self.shield[0]
        label(self.top, layers.TOPMETAL1, "VSS", left, PITCH - 2.0, left + 4.0, PITCH)

        # inner nets that the benches probe
        x = self.inner["OUT"]
        y = min(y for _, y in self._connections()["OUT"])
        self.top.add(gdstk.Label("OUT", (x, y), layer=layers.METAL4_TEXT[0],
                                 texttype=layers.METAL4_TEXT[1]))
        placed = self.cells["csa"]
        left, right = placed.router.track_span("G")
        self.top.add(gdstk.Label("G", (snap(placed.x + (left + right) / 2), placed.track("G")),
                                 layer=layers.METAL3_TEXT[0], texttype=layers.METAL3_TEXT[1]))


def build(sizes, row=0):
    return PixelLayout(sizes, row).draw()
