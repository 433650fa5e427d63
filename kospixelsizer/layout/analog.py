# ==========================================================================
# analog.py   analog cell from its netlist: one row, tracks, MIMs
# ==========================================================================

import math
import re
from dataclasses import dataclass, field

import gdstk

from . import layers, pcell
from .row import (CONT, CONT_EDGE, CONT_PITCH, ENDCAP, GAP, M1_HALF, M1_LENGTH,
                  M2_HALF, M2_LENGTH, M3_HALF, M3_LENGTH, METAL_SPACE, N_FROM_TAP, P_TO_TAP,
                  PAD_HALF, POLY_CONT_ACTIV, PSD_GATE, PSD_OVER, RAIL_HALF, STRIP_GAP, TAP_HALF,
                  TGO_OVER, TRACK_PITCH, VIA_END, VIA_HALF, WELL_OVER, RouteError, contact_range,
                  label, rectangle, snap, stretch, via)

# --------------------------------------------------------------------------
# Drawing rules, um
# --------------------------------------------------------------------------

GATE_CONT     = 0.12   # gate edge to the contact column edge, Cnt.f with 10 nm to spare
M1_PAD_HALF   = 0.105  # Metal1 over a poly contact, narrow so that it clears the columns
M1_PAD_LENGTH = 0.43
RAIL_TRACK    = 0.60   # rail centre to the nearest Metal3 track
VIA_SPACE     = 0.22
M4_HALF       = 0.15
TM1_HALF      = 0.82   # TopMetal1 strap, 1.64 um wide (TM1.a)
TM1_SPACE     = 1.64
TOPVIA_HALF   = 0.21
M5_ISLAND     = 0.50   # half side of the Metal5 landing under a TopVia1
ACTIV_SPACE   = 0.30   # between the Activ islands of a stacked strip
MIM_M5        = 0.60   # Metal5 of a PCell MIM past its MIM layer
WIDE_SPACE    = 0.60   # Metal5 space beside a plate wider than 10 um

# --------------------------------------------------------------------------
# Placement and routing effort
# --------------------------------------------------------------------------

M4_PITCH      = 0.50   # candidate spacing of the Metal4 drops
LANDING_SLIDE = 3.00   # room to move a TopVia1 landing off an exit
PMOS_SLIDE    = 1.00   # PMOS band offsets tried against the NMOS band
SLIDE_STEP    = 0.10
WIDEST_GAP    = 8      # tracks added at most to the gate gap
TRACK_STEPS   = 400    # search steps for one placement before the next is tried
ROUTE_STEPS   = 6000   # search steps for the whole cell

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
MIM_MODEL = "cap_cmim"

LINE = re.compile(r"^X(?P<name>\S+)\s+(?P<nets>(?:\S+\s+)+?)(?P<model>sg13_hv_nmos|sg13_hv_pmos|"
                  r"cap_cmim)\s+w=(?P<w>[0-9.eE+-]+)u\s+l=(?P<l>[0-9.eE+-]+)u\b")


class Unrouted(RouteError):
    pass


class Exhausted(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    side: float


def devices(netlist, cell):
    """Transistors and MIMs of one .subckt of a generated netlist."""
    inside = False
    found = []
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt") and line.split()[1] == cell:
            inside = True
            continue
        if not inside:
            continue
        if line.lower().startswith(".ends"):
            return found
        if not line or line.startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise RouteError(f"{cell}: cannot draw netlist line {line!r}")
        nets = match["nets"].split()
        w, l = float(match["w"]), float(match["l"])
        if match["model"] == MIM_MODEL:
            if len(nets) != 2 or abs(w - l) > 1e-9:
                raise RouteError(f"{cell}: MIM {match['name']} must be square with two nets")
            found.append(Capacitor(match["name"], nets[0], nets[1], w))
        else:
            if len(nets) != 4:
                raise RouteError(f"{cell}: transistor {match['name']} needs four nets")
            kind = "n" if match["model"] == NMOS else "p"
            found.append(Transistor(match["name"], kind, *nets, w, l))
    raise RouteError(f"netlist has no complete .subckt {cell}")


# --------------------------------------------------------------------------
# Placement
# --------------------------------------------------------------------------

@dataclass
class Strip:
    device: Transistor
    fingers: int
    finger_w: float
    left: float = 0.0
    right: float = 0.0
    bottom: float = 0.0
    top: float = 0.0
    columns: list = field(default_factory=list)
    polys: list = field(default_factory=list)
    flipped: bool = False
    islands: int = 1

    @property
    def height(self):
        return snap(self.islands * self.finger_w + (self.islands - 1) * ACTIV_SPACE)

    def spans(self):
        """Activ islands from the bottom up, each one finger wide."""
        pitch = self.finger_w + ACTIV_SPACE
        return [(snap(self.bottom + index * pitch), snap(self.bottom + index * pitch
                                                         + self.finger_w))
                for index in range(self.islands)]

    def contacts(self):
        """Centres of the lowest and the highest contact of a column."""
        spans = self.spans()
        return contact_range(*spans[0])[0], contact_range(*spans[-1])[1]

    def column_net(self, index):
        first, second = self.device.source, self.device.drain
        if self.flipped:
            first, second = second, first
        return first if index % 2 == 0 else second


def fingers(device, most):
    """Finger count and finger width, on the grid, for a largest finger width."""
    count = max(1, math.ceil(device.w / most - 1e-9))
    for tries in range(count, count + 40):
        width = device.w / tries
        if abs(width / 0.005 - round(width / 0.005)) < 1e-6 and width >= 0.3 - 1e-9:
            return tries, round(width, 4)
    raise RouteError(f"{device.name}: W {device.w} um splits into no fingers on the grid")


def parallel_groups(transistors):
    """Runs of neighbouring equal devices on the same nets, drawn as one strip.

    Each device keeps its own finger width, so a bank of narrow replicas stays
    narrow, and the fingers share their diffusion columns.
    """
    groups = []
    for device in transistors:
        key = (device.kind, device.drain, device.gate, device.source, device.body,
               device.w, device.l)
        if groups and groups[-1][0] == key:
            groups[-1][1].append(device)
        else:
            groups.append((key, [device]))
    return [devices for _, devices in groups]


def bank(device):
    return device.name.rstrip("0123456789")


def gate_offset(l):
    return CONT / 2 + GATE_CONT + l / 2


@dataclass
class Mim:
    device: Capacitor
    x: float
    y: float
    shift: float = 0.0
    shares: object = None   # the MIM to the left whose TopMetal1 landing this one uses

    @property
    def plate(self):
        """Metal5 bottom plate."""
        side = self.device.side
        return (self.x - MIM_M5, self.y - MIM_M5, self.x + side + MIM_M5, self.y + side + MIM_M5)

    @property
    def landing(self):
        """Centre of the TopVia1 that takes the top plate down to Metal5."""
        side = self.device.side
        x = self.x + side + MIM_M5 + WIDE_SPACE + M5_ISLAND + self.shift
        return snap(x), snap(self.y + side / 2)


class AnalogCell:
    """Draws NMOS devices on the bottom, PMOS on the top, every net on one Metal3 track.

    Diffusion columns and poly contacts reach their track through Metal2 stubs.
    MIMs sit over the row on Metal5 and TopMetal1 and reach their tracks through
    Metal4 drops. Ports in `exits` leave the top edge on Metal4 at given x. A
    bank of equal devices named in `stacked` (its name without the number) is
    drawn as one finger over as many Activ islands, one above the other.
    """

    def __init__(self, name, netlist, ports, supply, ground, order=None, finger=10.0,
                 mim_columns=3, mim_origin=(0.0, 0.0), exits=None, fingers=None, flipped=(),
                 apart=(), stacked=(), keepout=(), slide=True, exit_to_edge=True):
        self.name = name
        self.ports = tuple(ports)
        self.supply = supply
        self.ground = ground
        self.exits = dict(exits or {})
        self.keepout = tuple(snap(x) for x in keepout)
        self.exit_to_edge = exit_to_edge
        self.apart = {frozenset(pair) for pair in apart}
        found = devices(netlist, name)
        self.transistors = [device for device in found if isinstance(device, Transistor)]
        self.capacitors = [device for device in found if isinstance(device, Capacitor)]
        if order:
            rank = {name: index for index, name in enumerate(order)}
            missing = [device.name for device in self.transistors if device.name not in rank]
            if missing:
                raise RouteError(f"{name}: order leaves out {', '.join(missing)}")
            self.transistors.sort(key=lambda device: rank[device.name])
        self._check_bodies()
        names = {device.name for device in self.transistors}
        self.stacked = set(stacked)
        unknown = sorted((set(fingers or {}) | set(flipped)) - names)
        unknown += sorted(self.stacked - {bank(device) for device in self.transistors})
        if unknown:
            raise RouteError(f"{name}: floorplan names no device {', '.join(unknown)}")
        # A row that does not route is tried with the PMOS band slid against the
        # NMOS band, and then opened up at the gate gap one track at a time.
        self.steps = 0
        slides = int(PMOS_SLIDE / SLIDE_STEP) + 1 if slide else 1
        attempts = [(extra, offset) for extra in range(WIDEST_GAP + 1)
                    for offset in range(slides)]
        for extra, offset in attempts:
            self.gap = snap(GAP + extra * TRACK_PITCH)
            self._place_strips(finger, fingers or {}, set(flipped), snap(offset * SLIDE_STEP))
            self._place_rows()
            self._place_mims(mim_columns, mim_origin)
            self._collect_pins()
            self._place_drops()
            try:
                self._assign_tracks()
                break
            except Unrouted:
                if (extra, offset) == attempts[-1]:
                    raise

    def _check_bodies(self):
        for device in self.transistors:
            body = self.ground if device.kind == "n" else self.supply
            if device.body != body:
                raise RouteError(f"{device.name}: body {device.body}, the row ties it to {body}")

    def _place_strips(self, finger, largest, flipped, slide):
        self.strips = {"n": [], "p": []}
        cursors = {"n": 0.0, "p": slide}
        for group in parallel_groups(self.transistors):
            device = group[0]
            count, width = fingers(device, largest.get(device.name, finger))
            islands = 1
            if bank(device) in self.stacked:
                if count != 1:
                    raise RouteError(f"{device.name}: a stacked device must be one finger")
                islands = len(group)
            else:
                count *= len(group)
            strip = Strip(device, count, width, flipped=device.name in flipped, islands=islands)
            offset = gate_offset(device.l)
            x = snap(cursors[device.kind] + CONT_EDGE)
            strip.columns = [x]
            for _ in range(count):
                poly = snap(x + offset)
                strip.polys.append(poly)
                x = snap(poly + offset)
                strip.columns.append(x)
            strip.left = cursors[device.kind]
            strip.right = snap(x + CONT_EDGE)
            cursors[device.kind] = snap(strip.right + STRIP_GAP)
            self.strips[device.kind].append(strip)
        self.row_right = max([strip.right for strips in self.strips.values() for strip in strips]
                             or [1.0])

    def _place_rows(self):
        wn = max([strip.height for strip in self.strips["n"]] or [0.3])
        wp = max([strip.height for strip in self.strips["p"]] or [0.3])
        self.ptap = (-TAP_HALF, TAP_HALF)
        self.n_low = snap(TAP_HALF + N_FROM_TAP)
        self.n_high = snap(self.n_low + wn)
        self.p_low = snap(self.n_high + self.gap)
        self.p_high = snap(self.p_low + wp)
        centre = snap(self.p_high + P_TO_TAP + TAP_HALF)
        self.ntap = (centre - TAP_HALF, centre + TAP_HALF)
        for strip in self.strips["n"]:
            strip.bottom, strip.top = self.n_low, snap(self.n_low + strip.height)
        for strip in self.strips["p"]:
            strip.bottom, strip.top = snap(self.p_high - strip.height), self.p_high
        first = snap(RAIL_TRACK)
        last = snap(centre - RAIL_TRACK)
        self.tracks = [snap(first + index * TRACK_PITCH)
                       for index in range(int((last - first) / TRACK_PITCH + 1e-9) + 1)]

    def _place_mims(self, columns, origin):
        self.mims = []
        if not self.capacitors:
            return
        side = max(device.side for device in self.capacitors)
        pitch_x = snap(side + 2 * MIM_M5 + WIDE_SPACE + 2 * M5_ISLAND + LANDING_SLIDE
                       + TM1_SPACE + 0.2)
        pitch_y = snap(side + 2 * MIM_M5 + WIDE_SPACE + 0.2)
        for index, device in enumerate(self.capacitors):
            column, row = index % columns, index // columns
            mim = Mim(device, snap(origin[0] + MIM_M5 + column * pitch_x),
                      snap(origin[1] + MIM_M5 + row * pitch_y))
            if column and self.mims[-1].device.top == device.top:
                mim.shares = self.mims[-1].shares or self.mims[-1]
            self.mims.append(mim)

    # ----------------------------------------------------------------------
    # Pins, drops and tracks
    # ----------------------------------------------------------------------

    def _collect_pins(self):
        self.pins = {}
        self.rail_nets = set()
        for kind, strips in self.strips.items():
            for strip in strips:
                rail = self.ground if kind == "n" else self.supply
                for index, x in enumerate(strip.columns):
                    net = strip.column_net(index)
                    if net == rail:
                        continue
                    if net in (self.supply, self.ground):
                        # a supply on the other band's strip reaches its rail from a track
                        self.rail_nets.add(net)
                    low, high = strip.contacts()
                    self.pins.setdefault(net, []).append(("diffusion", x, low, high))
                for x in strip.polys:
                    if kind == "n":
                        low = snap(strip.top + POLY_CONT_ACTIV)
                        high = max(low, snap(self.n_high + POLY_CONT_ACTIV))
                    else:
                        high = snap(strip.bottom - POLY_CONT_ACTIV)
                        low = min(high, snap(self.p_low - POLY_CONT_ACTIV))
                    self.pins.setdefault(strip.device.gate, []).append((f"poly {kind}", x, low,
                                                                        high))
        for port in self.ports:
            if port not in (self.supply, self.ground) and port not in self.pins:
                raise RouteError(f"{self.name}: port {port} reaches no device")

    def _place_drops(self):
        """Metal4 drops of the exits and of both plates of every MIM."""
        self.drops = []

        # Metal4 of the enclosing cell crosses at these x, so nothing of this cell's may
        for x in self.keepout:
            self.drops.append({"net": None, "x": x, "kind": "keepout"})
        for net, x in self.exits.items():
            if net not in self.pins:
                raise RouteError(f"{self.name}: exit {net} is no routed net")
            self.drops.append({"net": net, "x": snap(x), "kind": "exit"})
        for net in sorted(self.rail_nets):
            xs = [x for _, x, _, _ in self.pins[net]]
            centre = sum(xs) / len(xs)
            candidates = sorted((snap(centre + index * M4_PITCH) for index in range(-20, 21)),
                                key=lambda value: abs(value - centre))
            self._add_drop(net, candidates, {"kind": "rail"})
        for mim in self.mims:
            if mim.shares is not None:
                self._add_drop(mim.device.bottom, self._plate_candidates(mim),
                               {"kind": "bottom", "mim": mim})
                continue
            shifts = [snap(index * M4_PITCH) for index in range(int(LANDING_SLIDE / M4_PITCH) + 1)]
            for shift in shifts:
                mim.shift = shift
                if self._room(mim.landing[0]):
                    break
            x, y = mim.landing
            self._add_drop(mim.device.top, [x], {"kind": "top", "mim": mim, "y": y})
            self._add_drop(mim.device.bottom, self._plate_candidates(mim),
                           {"kind": "bottom", "mim": mim})

    @staticmethod
    def _plate_candidates(mim):
        x0, _, x1, _ = mim.plate
        centre = (x0 + x1) / 2
        return sorted((snap(x0 + 0.5 + index * M4_PITCH)
                       for index in range(int((x1 - x0 - 1.0) / M4_PITCH) + 1)),
                      key=lambda value: abs(value - centre))

    def _room(self, x):
        return all(abs(x - drop["x"]) >= 2 * M4_HALF + METAL_SPACE for drop in self.drops)

    def _add_drop(self, net, candidates, extra):
        for x in candidates:
            if self._room(x):
                self.drops.append({"net": net, "x": x, **extra})
                return
        raise RouteError(f"{self.name}: no room for the Metal4 drop of {net}")

    def _signal_drops(self, net):
        return [drop["x"] for drop in self.drops if drop["net"] == net]

    def stubs(self, net, track):
        """Metal2 of a net for a given track, as (left, right, low, high) rectangles.

        Two stubs of one net closer than a Metal2 space are joined where both
        reach the track, because a gap there would be a notch.
        """
        spans = {}
        for kind, x, low, high in self.pins[net]:
            via_y = min(max(track, low), high)
            span = spans.get(x, (track, track))
            spans[x] = (min(span[0], via_y), max(span[1], via_y))
        stubs = {x: stretch(low - VIA_END, high + VIA_END, M2_LENGTH)
                 for x, (low, high) in spans.items()}
        rectangles = [(x - M2_HALF, x + M2_HALF, low, high) for x, (low, high) in stubs.items()]
        xs = sorted(stubs)
        for left, right in zip(xs, xs[1:]):
            if right - left < 2 * M2_HALF + METAL_SPACE - 1e-9:
                low = max(stubs[left][0], stubs[right][0])
                high = min(stubs[left][1], stubs[right][1])
                rectangles.append((left - M2_HALF, right + M2_HALF, low, high))
        return rectangles

    def track_span(self, net):
        xs = [x for _, x, _, _ in self.pins[net]] + self._signal_drops(net)
        return stretch(min(xs) - VIA_END, max(xs) + VIA_END, M3_LENGTH)

    def _assign_tracks(self):
        nets = sorted(self.pins)
        strangers = sorted(set().union(*self.apart) - set(nets)) if self.apart else []
        if strangers:
            raise RouteError(f"{self.name}: nets kept apart are not routed: "
                             f"{', '.join(strangers)}")
        natural = {net: sum((low + high) / 2 for _, _, low, high in self.pins[net])
                   / len(self.pins[net]) for net in nets}
        spans = {net: self.track_span(net) for net in nets}
        stubs = {(net, track): self.stubs(net, track) for net in nets for track in self.tracks}

        def clash(net, track, other, other_track):
            if other_track == track and overlap(spans[net], spans[other]):
                return True
            if (frozenset((net, other)) in self.apart and overlap(spans[net], spans[other])
                    and abs(track - other_track) < 2 * TRACK_PITCH - 1e-9):
                return True
            for left, right, low, high in stubs[net, track]:
                for other_left, other_right, other_low, other_high in stubs[other, other_track]:
                    if (overlap((left, right), (other_left, other_right))
                            and overlap((low, high), (other_low, other_high))):
                        return True
            return False

        # Nets that can never clash are left out of each other's checks
        near = {net: [other for other in nets if other != net
                      and any(abs(x - other_x) < 2 * M2_HALF + METAL_SPACE
                              for _, x, _, _ in self.pins[net]
                              for _, other_x, _, _ in self.pins[other])
                      or (other != net and overlap(spans[net], spans[other]))]
                for net in nets}
        self.track_of = {}

        def options(net):
            return [track for track in sorted(self.tracks, key=lambda y: (abs(y - natural[net]), y))
                    if not any(clash(net, track, other, self.track_of[other])
                               for other in near[net] if other in self.track_of)]

        steps = [0]

        def place():
            left = [net for net in nets if net not in self.track_of]
            if not left:
                return True
            self.steps += 1
            if self.steps > ROUTE_STEPS:
                raise RouteError(f"{self.name}: no track assignment within {ROUTE_STEPS} steps")
            steps[0] += 1
            if steps[0] > TRACK_STEPS:
                raise Exhausted()
            choices = {net: options(net) for net in left}
            net = min(left, key=lambda name: (len(choices[name]), -len(self.pins[name]), name))
            for track in choices[net]:
                self.track_of[net] = track
                if place():
                    return True
                del self.track_of[net]
            return False

        try:
            routed = place()
        except Exhausted:
            routed = False
        if not routed:
            raise Unrouted(f"{self.name}: {len(nets)} nets do not fit on "
                           f"{len(self.tracks)} tracks")

    # ----------------------------------------------------------------------
    # Drawing
    # ----------------------------------------------------------------------

    def draw(self, labels=True):
        """The cell; without labels when an enclosing cell names the nets."""
        cell = gdstk.Cell(self.name)
        self.cell = cell
        for kind, strips in self.strips.items():
            for strip in strips:
                self._draw_strip(strip, kind)
        self._draw_routes()
        self._draw_mims()
        self._draw_wells()
        if labels:
            self._draw_labels()
        return cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(rectangle(layer, x0, y0, x1, y1))

    def _draw_strip(self, strip, kind):
        device = strip.device
        for low, high in strip.spans():
            self.box(layers.ACTIV, strip.left, low, strip.right, high)
        for x in strip.polys:
            if kind == "n":
                top = max(self._poly_contact(device.gate, x, strip) + PAD_HALF,
                          strip.top + ENDCAP)
                self.box(layers.GATPOLY, x - device.l / 2, strip.bottom - ENDCAP,
                         x + device.l / 2, top)
            else:
                bottom = min(self._poly_contact(device.gate, x, strip) - PAD_HALF,
                             strip.bottom - ENDCAP)
                self.box(layers.GATPOLY, x - device.l / 2, bottom,
                         x + device.l / 2, strip.top + ENDCAP)
        rail = self.ground if kind == "n" else self.supply
        for index, x in enumerate(strip.columns):
            net = strip.column_net(index)
            for low, high in strip.spans():
                y, last = contact_range(low, high)
                while y <= last + 1e-9:
                    self.box(layers.CONT, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
                    y = snap(y + CONT_PITCH)
            first, last = strip.contacts()
            bottom, top = stretch(first - M1_HALF, last + M1_HALF, M1_LENGTH)
            if net == rail:
                if kind == "n":
                    bottom = self.ptap[0]
                else:
                    top = self.ntap[1]
            else:
                via_y = snap(min(max(self.track_of[net], first), last))
                bottom, top = min(bottom, via_y - VIA_END), max(top, via_y + VIA_END)
                via(self.cell, layers.VIA1, x, via_y)
            self.box(layers.METAL1, x - M1_HALF, bottom, x + M1_HALF, top)

    def _poly_contact(self, net, x, strip):
        band = f"poly {strip.device.kind}"
        for kind, pin_x, low, high in self.pins[net]:
            if kind == band and pin_x == x:
                return snap(min(max(self.track_of[net], low), high))
        raise RouteError(f"{strip.device.name}: poly at {x} has no pin")

    def _draw_routes(self):
        for net, pins in self.pins.items():
            track = self.track_of[net]
            for kind, x, low, high in pins:
                if kind.startswith("poly"):
                    y = snap(min(max(track, low), high))
                    self.box(layers.CONT, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
                    self.box(layers.METAL1, x - M1_PAD_HALF, y - M1_PAD_LENGTH / 2,
                             x + M1_PAD_HALF, y + M1_PAD_LENGTH / 2)
                    via(self.cell, layers.VIA1, x, y)
            for left, right, low, high in self.stubs(net, track):
                self.box(layers.METAL2, left, low, right, high)
            placed = []
            for x in sorted({x for _, x, _, _ in pins}):
                if not placed or x - placed[-1] >= 2 * VIA_HALF + VIA_SPACE:
                    via(self.cell, layers.VIA2, x, track)
                    placed.append(x)
            left, right = self.track_span(net)
            self.box(layers.METAL3, left, track - M3_HALF, right, track + M3_HALF)

    @property
    def top_edge(self):
        tops = [self.ntap[1] + RAIL_HALF]
        for mim in self.mims:
            tops.append(mim.plate[3])
            tops.append(mim.landing[1] + TM1_HALF)
        return snap(max(tops) + 1.0)

    @property
    def right_edge(self):
        rights = [self.row_right]
        for mim in self.mims:
            rights.append(mim.landing[0] + TM1_HALF)
        rights += [drop["x"] + M4_HALF for drop in self.drops
                   if drop["kind"] not in ("keepout", "exit") or drop["x"] < self.row_right]
        return snap(max(rights))

    def _drop_to(self, net, x, y):
        """Metal4 from (x, y) down or up to the net's track or rail, with the via stack there."""
        if net in (self.supply, self.ground):
            tap = self.ptap if net == self.ground else self.ntap
            end = snap((tap[0] + tap[1]) / 2)
            via(self.cell, layers.VIA3, x, end)
            self.box(layers.METAL3, x - M3_LENGTH / 2, end - M3_HALF, x + M3_LENGTH / 2,
                     end + M3_HALF)
            via(self.cell, layers.VIA2, x, end)
            self.box(layers.METAL2, x - M2_LENGTH / 2, end - M2_HALF, x + M2_LENGTH / 2,
                     end + M2_HALF)
            via(self.cell, layers.VIA1, x, end)
        else:
            end = self.track_of[net]
            via(self.cell, layers.VIA3, x, end)
        low, high = stretch(min(y, end) - VIA_END, max(y, end) + VIA_END, M2_LENGTH)
        self.box(layers.METAL4, x - M4_HALF, low, x + M4_HALF, high)

    def _draw_mims(self):
        for drop in self.drops:
            if drop["kind"] == "exit":
                # Without the edge, an enclosing cell draws the Metal4 line on the pad
                end = self.top_edge if self.exit_to_edge else self.track_of[drop["net"]]
                self._drop_to(drop["net"], drop["x"], end)
            elif drop["kind"] == "rail":
                track = self.track_of[drop["net"]]
                via(self.cell, layers.VIA3, drop["x"], track)
                self._drop_to(drop["net"], drop["x"], track)
        for mim in self.mims:
            side = mim.device.side
            for polygon in pcell.shapes("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}):
                self.cell.add(polygon.translate(mim.x, mim.y))
            if mim.shares is None:
                x, y = mim.landing
                strap_left = mim.x + side / 2
                self.box(layers.TOPMETAL1, strap_left, y - TM1_HALF, x + TM1_HALF, y + TM1_HALF)
                self.box(layers.TOPVIA1, x - TOPVIA_HALF, y - TOPVIA_HALF, x + TOPVIA_HALF,
                         y + TOPVIA_HALF)
                self.box(layers.METAL5, x - M5_ISLAND, y - M5_ISLAND, x + M5_ISLAND,
                         y + M5_ISLAND)
                via(self.cell, layers.VIA4, x, y)
                self._drop_to(mim.device.top, x, y)
            else:
                left = self.mims[self.mims.index(mim) - 1]
                y = snap(mim.y + side / 2)
                self.box(layers.TOPMETAL1, left.x + left.device.side / 2, y - TM1_HALF,
                         mim.x + side / 2, y + TM1_HALF)
            bottom = next(drop for drop in self.drops
                          if drop.get("mim") is mim and drop["kind"] == "bottom")
            x0, y0, x1, y1 = mim.plate
            target = self._target_y(mim.device.bottom)
            via_y = snap(min(max(target, y0 + 0.5), y1 - 0.5))
            via(self.cell, layers.VIA4, bottom["x"], via_y)
            self._drop_to(mim.device.bottom, bottom["x"], via_y)

    def _target_y(self, net):
        if net == self.ground:
            return (self.ptap[0] + self.ptap[1]) / 2
        if net == self.supply:
            return (self.ntap[0] + self.ntap[1]) / 2
        return self.track_of[net]

    def _draw_wells(self):
        left, right = 0.0, self.right_edge
        for (low, high), net in ((self.ptap, self.ground), (self.ntap, self.supply)):
            self.box(layers.ACTIV, left, low, right, high)
            middle = (low + high) / 2
            self.box(layers.METAL1, left, middle - RAIL_HALF, right, middle + RAIL_HALF)
            count = int((right - left - 2 * CONT_EDGE) / (2 * CONT_PITCH)) + 1
            start = snap((left + right) / 2 - (count - 1) * CONT_PITCH)
            for index in range(count):
                x = start + index * 2 * CONT_PITCH
                self.box(layers.CONT, x - CONT / 2, middle - CONT / 2, x + CONT / 2,
                         middle + CONT / 2)
        self.box(layers.PSD, left - PSD_OVER, self.ptap[0] - PSD_OVER, right + PSD_OVER,
                 self.ptap[1] + PSD_OVER)
        if self.strips["p"]:
            self.box(layers.PSD, left - PSD_OVER, self.p_low - PSD_GATE, right + PSD_OVER,
                     self.p_high + PSD_GATE)
        self.box(layers.NWELL, left - WELL_OVER, snap(self.p_low - WELL_OVER),
                 right + WELL_OVER, snap(self.ntap[1] + WELL_OVER))
        self.box(layers.THICKGATEOX, left - TGO_OVER, self.ptap[0] - TGO_OVER,
                 right + TGO_OVER, self.ntap[1] + TGO_OVER)

    def _draw_labels(self):
        exits = {drop["net"]: drop["x"] for drop in self.drops
                 if drop["kind"] == "exit" and self.exit_to_edge}
        top = self.top_edge
        for port in self.ports:
            if port in (self.supply, self.ground):
                tap = self.ntap if port == self.supply else self.ptap
                middle = (tap[0] + tap[1]) / 2
                label(self.cell, layers.METAL1, port, 0.0, middle - RAIL_HALF, self.right_edge,
                      middle + RAIL_HALF)
            elif port in exits:
                x = exits[port]
                label(self.cell, layers.METAL4, port, x - M4_HALF, top - 0.5, x + M4_HALF, top)
            else:
                left, right = self.track_span(port)
                track = self.track_of[port]
                label(self.cell, layers.METAL3, port, left, track - M3_HALF, right,
                      track + M3_HALF)


def overlap(first, second):
    return first[0] < second[1] + METAL_SPACE and second[0] < first[1] + METAL_SPACE
