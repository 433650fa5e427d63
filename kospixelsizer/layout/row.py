# ==========================================================================
# row.py   one row of static CMOS gates with routed tracks
# ==========================================================================

import gdstk

from . import layers

# --------------------------------------------------------------------------
# Drawing rules, um
# --------------------------------------------------------------------------

GRID            = 0.005
CONT            = 0.16
CONT_PITCH      = 0.34
CONT_ACTIV      = 0.07    # Activ enclosure of Cont
CONT_EDGE       = 0.15    # Activ edge to the first contact centre
POLY_CONT       = 0.50    # poly centre to contact column centre
POLY_SERIES     = 0.75    # poly pitch over an uncontacted node
STRIP_GAP       = 0.30    # Activ space between gates
ENDCAP          = 0.20    # poly past Activ
POLY_CONT_ACTIV = 0.22    # Activ to the centre of a contact on poly
M1_HALF         = 0.13
PAD_HALF        = 0.15    # Metal1 over a poly contact and its Via1
VIA_HALF        = 0.095
VIA_END         = 0.145   # half a via and its end enclosure
M2_HALF         = 0.10
M3_HALF         = 0.12
METAL_SPACE     = 0.21
TRACK_PITCH     = 0.50
RAIL_HALF       = 0.25
TAP_HALF        = 0.15
PSD_OVER        = 0.18    # pSD enclosure of P+ Activ
PSD_GATE        = 0.40    # pSD past a thick-oxide PMOS gate
WELL_OVER       = 0.62    # NWell rules of thick-oxide devices
TGO_OVER        = 0.40    # ThickGateOx past every Activ and gate
N_FROM_TAP      = 0.65    # ptap Activ to the NMOS strips
GAP             = 1.30    # NMOS to PMOS Activ, NWell rules need 1.24
P_TO_TAP        = 0.65    # PMOS strips to the ntap Activ
M1_LENGTH       = 0.36    # least lengths for the metal area rules
M2_LENGTH       = 0.74
M3_LENGTH       = 0.62

ROUTE_STEPS     = 20000   # track search steps of one row


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class RouteError(Exception):
    pass


# --------------------------------------------------------------------------
# Row of gates
# --------------------------------------------------------------------------

class Row:
    """Places gates left to right and routes every signal net on one Metal3 track.

    Diffusion and poly contacts go up to Metal2 stubs, which run upright to
    the net's track. Supplies stay on Metal1 rails with built-in taps.
    """

    def __init__(self, gates, ports, supply, ground, reach=None):
        self.gates = list(gates)
        self.ports = tuple(ports)
        self.supply = supply
        self.ground = ground
        self.reach = {net: snap(x) for net, x in (reach or {}).items()}
        self._count_nets()
        self._place_columns()
        self._place_rows()
        self._collect_pins()
        self._assign_tracks()

    # ----------------------------------------------------------------------
    # Placement
    # ----------------------------------------------------------------------

    def _count_nets(self):
        self.diffusion_count = {}
        self.gate_nets = set()
        for gate in self.gates:
            for net in gate.n + gate.p:
                self.diffusion_count[net] = self.diffusion_count.get(net, 0) + 1
            self.gate_nets.update(gate.inputs)

    def contacted(self, net):
        return (net in (self.supply, self.ground) or net in self.ports
                or net in self.gate_nets or self.diffusion_count[net] > 1)

    def _place_columns(self):
        self.strips = []
        cursor = 0.0
        for gate in self.gates:
            nodes = len(gate.inputs) + 1
            for end in (0, nodes - 1):
                if not (self.contacted(gate.n[end]) and self.contacted(gate.p[end])):
                    raise RouteError(f"gate {gate.name}: strip end {end} is not contacted")
            columns = [snap(cursor + CONT_EDGE)]
            polys = []
            for index in range(len(gate.inputs)):
                if index == 0:
                    poly = columns[0] + POLY_CONT
                elif columns[index] is None:
                    poly = polys[-1] + POLY_SERIES
                else:
                    poly = columns[index] + POLY_CONT
                polys.append(snap(poly))
                node = index + 1
                if node == nodes - 1 or self.contacted(gate.n[node]) or self.contacted(gate.p[node]):
                    columns.append(snap(poly + POLY_CONT))
                else:
                    columns.append(None)
            right = snap(columns[-1] + CONT_EDGE)
            self.strips.append({"gate": gate, "left": snap(cursor), "right": right,
                                "columns": columns, "polys": polys})
            cursor = right + STRIP_GAP
        self.left = 0.0
        self.right = self.strips[-1]["right"]

    def _place_rows(self):
        wn = max(gate.wn for gate in self.gates)
        wp = max(gate.wp for gate in self.gates)
        self.ptap = (0.0 - TAP_HALF, 0.0 + TAP_HALF)
        self.n_low = snap(self.ptap[1] + N_FROM_TAP)
        self.n_high = snap(self.n_low + wn)
        self.p_low = snap(self.n_high + GAP)
        self.p_high = snap(self.p_low + wp)
        tap = snap(self.p_high + P_TO_TAP + TAP_HALF)
        self.ntap = (tap - TAP_HALF, tap + TAP_HALF)
        self.well = (snap(self.p_low - WELL_OVER), snap(self.ntap[1] + WELL_OVER))
        if self.well[0] - self.n_high < WELL_OVER:
            raise RouteError("NWell too close to the NMOS strips")
        first = snap(self.ptap[1] + TRACK_PITCH / 2)
        self.tracks = []
        while first + len(self.tracks) * TRACK_PITCH <= self.ntap[0] - TRACK_PITCH / 2 + 1e-9:
            self.tracks.append(snap(first + len(self.tracks) * TRACK_PITCH))

    def n_active(self, gate):
        return self.n_low, snap(self.n_low + gate.wn)

    def p_active(self, gate):
        return snap(self.p_high - gate.wp), self.p_high

    # ----------------------------------------------------------------------
    # Pins and tracks
    # ----------------------------------------------------------------------

    def _collect_pins(self):
        self.pins = {}
        for strip in self.strips:
            gate = strip["gate"]
            for node, x in enumerate(strip["columns"]):
                if x is None:
                    continue
                for side, net, active in (("n", gate.n[node], self.n_active(gate)),
                                          ("p", gate.p[node], self.p_active(gate))):
                    if net in (self.supply, self.ground):
                        if (net == self.ground) != (side == "n"):
                            raise RouteError(f"gate {gate.name}: {net} on the {side} strip")
                        continue
                    if self.contacted(net):
                        low, high = contact_range(*active)
                        self.pins.setdefault(net, []).append(("diffusion", x, low, high))
            n_high = self.n_active(gate)[1]
            p_low = self.p_active(gate)[0]
            for net, x in zip(gate.inputs, strip["polys"]):
                low = snap(n_high + POLY_CONT_ACTIV)
                high = snap(p_low - POLY_CONT_ACTIV)
                self.pins.setdefault(net, []).append(("poly", x, low, high))
        for port in self.ports:
            if port not in (self.supply, self.ground) and port not in self.pins:
                raise RouteError(f"port {port} reaches no device")

    def stubs(self, net, track):
        """Metal2 spans of a net at each of its columns, for a given track."""
        spans = {}
        for kind, x, low, high in self.pins[net]:
            via = min(max(track, low), high)
            span = spans.get(x, (track, track))
            spans[x] = (min(span[0], via), max(span[1], via))
        return {x: stretch(low - VIA_END, high + VIA_END, M2_LENGTH)
                for x, (low, high) in spans.items()}

    def track_span(self, net):
        """Metal3 of a net, out to the x that an enclosing cell reaches it at."""
        xs = [x for _, x, _, _ in self.pins[net]]
        if net in self.reach:
            xs.append(self.reach[net])
        return stretch(min(xs) - VIA_END, max(xs) + VIA_END, M3_LENGTH)

    def _assign_tracks(self):
        order = sorted(self.pins, key=lambda net: (-len(self.pins[net]), net))
        natural = {net: sum((low + high) / 2 for _, _, low, high in self.pins[net])
                   / len(self.pins[net]) for net in order}
        self.track_of = {}
        strangers = sorted(set(self.reach) - set(self.pins))
        if strangers:
            raise RouteError(f"reached nets are not routed: {', '.join(strangers)}")
        steps = [0]

        def free(net, track):
            span = self.track_span(net)
            stubs = self.stubs(net, track)
            for other, other_track in self.track_of.items():
                if other_track == track and overlap(span, self.track_span(other)):
                    return False
                other_stubs = self.stubs(other, other_track)
                for x, stub in stubs.items():
                    if x in other_stubs and overlap(stub, other_stubs[x]):
                        return False
            return True

        def place(index):
            if index == len(order):
                return True
            net = order[index]
            steps[0] += 1
            if steps[0] > ROUTE_STEPS:
                raise RouteError(f"no track assignment within {ROUTE_STEPS} steps")
            for track in sorted(self.tracks, key=lambda y: abs(y - natural[net])):
                if free(net, track):
                    self.track_of[net] = track
                    if place(index + 1):
                        return True
                    del self.track_of[net]
            return False

        if not place(0):
            raise RouteError(f"{len(order)} nets do not fit on {len(self.tracks)} tracks")

    # ----------------------------------------------------------------------
    # Drawing
    # ----------------------------------------------------------------------

    def draw(self, name, labels=True):
        """The cell; without labels when an enclosing cell names the nets."""
        cell = gdstk.Cell(name)
        box = lambda layer, x0, y0, x1, y1: cell.add(rectangle(layer, x0, y0, x1, y1))

        # strips, poly and contacts
        for strip in self.strips:
            gate = strip["gate"]
            n_low, n_high = self.n_active(gate)
            p_low, p_high = self.p_active(gate)
            box(layers.ACTIV, strip["left"], n_low, strip["right"], n_high)
            box(layers.ACTIV, strip["left"], p_low, strip["right"], p_high)
            for x in strip["polys"]:
                box(layers.GATPOLY, x - gate.l / 2, n_low - ENDCAP, x + gate.l / 2, p_high + ENDCAP)
            for node, x in enumerate(strip["columns"]):
                if x is None:
                    continue
                for net, (low, high) in ((gate.n[node], (n_low, n_high)),
                                         (gate.p[node], (p_low, p_high))):
                    if self.contacted(net):
                        self._draw_contacts(cell, net, x, low, high)

        # poly contacts and stubs
        for net, pins in self.pins.items():
            track = self.track_of[net]
            for kind, x, low, high in pins:
                if kind == "poly":
                    y = snap(min(max(track, low), high))
                    box(layers.CONT, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
                    box(layers.METAL1, x - PAD_HALF, y - M1_LENGTH / 2, x + PAD_HALF, y + M1_LENGTH / 2)
                    via(cell, layers.VIA1, x, y)
            for x, (low, high) in self.stubs(net, track).items():
                box(layers.METAL2, x - M2_HALF, low, x + M2_HALF, high)
                via(cell, layers.VIA2, x, track)
            left, right = self.track_span(net)
            box(layers.METAL3, left, track - M3_HALF, right, track + M3_HALF)

        # taps and rails
        for (low, high), net in ((self.ptap, self.ground), (self.ntap, self.supply)):
            box(layers.ACTIV, self.left, low, self.right, high)
            middle = (low + high) / 2
            box(layers.METAL1, self.left, middle - RAIL_HALF, self.right, middle + RAIL_HALF)
            count = int((self.right - self.left - 2 * CONT_EDGE) / (2 * CONT_PITCH)) + 1
            start = snap((self.left + self.right) / 2 - (count - 1) * CONT_PITCH)
            for index in range(count):
                x = start + index * 2 * CONT_PITCH
                box(layers.CONT, x - CONT / 2, middle - CONT / 2, x + CONT / 2, middle + CONT / 2)
        box(layers.PSD, self.left - PSD_OVER, self.ptap[0] - PSD_OVER,
            self.right + PSD_OVER, self.ptap[1] + PSD_OVER)
        p_bottom = min(self.p_active(gate)[0] for gate in self.gates)
        box(layers.PSD, self.left - PSD_OVER, p_bottom - PSD_GATE,
            self.right + PSD_OVER, self.p_high + PSD_GATE)
        box(layers.NWELL, self.left - WELL_OVER, snap(p_bottom - WELL_OVER),
            self.right + WELL_OVER, self.well[1])
        box(layers.THICKGATEOX, self.left - TGO_OVER, self.ptap[0] - TGO_OVER,
            self.right + TGO_OVER, self.ntap[1] + TGO_OVER)

        # port labels
        for port in self.ports if labels else ():
            if port in (self.supply, self.ground):
                tap = self.ntap if port == self.supply else self.ptap
                middle = (tap[0] + tap[1]) / 2
                label(cell, layers.METAL1, port, self.left, middle - RAIL_HALF,
                      self.right, middle + RAIL_HALF)
            else:
                left, right = self.track_span(port)
                track = self.track_of[port]
                label(cell, layers.METAL3, port, left, track - M3_HALF, right, track + M3_HALF)
        return cell

    def _draw_contacts(self, cell, net, x, low, high):
        first, last = contact_range(low, high)
        y = first
        while y <= last + 1e-9:
            cell.add(rectangle(layers.CONT, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2))
            y = snap(y + CONT_PITCH)
        bottom, top = stretch(first - M1_HALF, last + M1_HALF, M1_LENGTH)
        if net == self.ground:
            bottom = self.ptap[0]
        elif net == self.supply:
            top = self.ntap[1]
        else:
            via_y = snap(min(max(self.track_of[net], first), last))
            bottom, top = min(bottom, via_y - VIA_END), max(top, via_y + VIA_END)
            via(cell, layers.VIA1, x, via_y)
        cell.add(rectangle(layers.METAL1, x - M1_HALF, bottom, x + M1_HALF, top))


# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

def contact_range(low, high):
    """Centres of the first and last contact in an Activ span."""
    room = high - low - 2 * CONT_ACTIV
    count = int((room - CONT) / CONT_PITCH + 1e-9) + 1
    if room < CONT - 1e-9:
        raise RouteError(f"Activ of {high - low:.3f} um holds no contact")
    first = snap((low + high) / 2 - (count - 1) * CONT_PITCH / 2)
    return first, snap(first + (count - 1) * CONT_PITCH)


def stretch(low, high, least):
    """Widens a span about its middle to a least length."""
    if high - low >= least:
        return low, high
    middle = (low + high) / 2
    return snap(middle - least / 2), snap(middle + least / 2)


def overlap(first, second):
    return first[0] < second[1] + METAL_SPACE and second[0] < first[1] + METAL_SPACE


def rectangle(layer, x0, y0, x1, y1):
    return gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                           layer=layer[0], datatype=layer[1])


def via(cell, layer, x, y):
    cell.add(rectangle(layer, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))


def label(cell, metal, text, x0, y0, x1, y1):
    pin, note = layers.PIN_LAYERS[metal]
    cell.add(rectangle(pin, x0, y0, x1, y1))
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=note[0], texttype=note[1]))
