# ==========================================================================
# lookup.py   interpolation in the device tables
# ==========================================================================

import bisect
import functools
import math
import zipfile
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .tables import OUT, QUANTITIES, TableError, corner_by_name

# Interpolated as logarithms per um, as ratios to ID, as logarithms of the
# ratio to ID, and linearly per um. gds falls by decades with VDS in weak
# inversion, so only its logarithm is smooth enough, and it is never negative.
LOGARITHMIC = ("id", "sth", "sfl")
PER_ID      = ("gm", "gmb")
LOG_PER_ID  = ("gds",)
PER_WIDTH   = ("cgg", "cgs", "cgd", "cdb", "cdd")
EXTENSIVE   = LOGARITHMIC + PER_ID + LOG_PER_ID + PER_WIDTH

# The stored fug is not looked up. PSP gives a PMOS a fug of zero or below at
# cut-off, whose logarithm spoils every cubic that reaches it, and the fT of
# the lookup, gm / (2 pi cgg), is the same figure.
LOOKED_UP = tuple(name for name in QUANTITIES if name != "fug")

# Interpolated over the whole VGS sweep at each VSB node of a lookup, for the
# searches and the threshold shifts; the rest only at the VGS nodes in use
SEARCHED = ("id", "gm", "vth")

# The threshold rises about as sqrt(BODY_V + VSB), so the VSB axis is
# interpolated in that coordinate, along which it is nearly straight.
BODY_V = 0.7

TINY   = 1e-40
EDGE   = 1e-9
FLOOR  = 1e-12                                # A/um, below which gm/ID is leakage noise
SCAN   = 32                                   # steps that bracket a VGS search in its interval
NEWTON = 3
CACHED = 256                                  # (L, VDS, VSB) curves kept per table


class RangeError(TableError):
    pass


def read_table(path, device=None, corner=None):
    """The arrays of a table file, with its keys, device, corner and shapes checked."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            content = {key: data[key] for key in data.files}
    except FileNotFoundError:
        raise TableError(f"{path}: no such table; run `kospixelsizer tables`, "
                         f"with --crossings for a crossing") from None
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: unreadable or truncated table ({error})") from None
    needed = (("device", "corner", "length_um", "length_breaks_um", "vgs", "vgs_top", "vds",
               "vsb", "width_um") + QUANTITIES)
    missing = [key for key in needed if key not in content]
    if missing:
        raise TableError(f"{path}: table lacks {', '.join(missing)}")
    if device is not None and str(content["device"]) != device:
        raise TableError(f"{path}: holds {content['device']}, not {device}")
    if corner is not None and str(content["corner"]) != corner:
        raise TableError(f"{path}: holds corner {content['corner']}, not {corner}")
    shape = tuple(len(content[axis]) for axis in ("length_um", "vsb", "vds", "vgs"))
    for name in QUANTITIES:
        if content[name].shape != shape:
            raise TableError(f"{path}: {name} has shape {content[name].shape}, "
                             f"expected {shape}")
    return content


# --------------------------------------------------------------------------
# Cubic Hermite stencils
# --------------------------------------------------------------------------

def locate(axis, value):
    """Lower node of the interval that holds value on a sorted axis, and the share across it."""
    lower = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return lower, (value - axis[lower]) / (axis[lower + 1] - axis[lower])


def _slope(first, second, third, at):
    """Weights on three nodes of the slope at `at` of the parabola through them."""
    return ((2 * at - second - third) / ((first - second) * (first - third)),
            (2 * at - first - third) / ((second - first) * (second - third)),
            (2 * at - first - second) / ((third - first) * (third - second)))


def cubic(axis, lower, breaks=()):
    """Nodes lower - 1 to lower + 2 around an interval, and the weights on them of the slopes
    at its two ends, times its width. A slope is that of the parabola through the node and its
    neighbours; at an end of the axis or at a break node the parabola takes the next two nodes
    inward, and an interval with neither has its secant."""
    count = len(axis)
    left = lower >= 1 and lower not in breaks
    right = lower + 2 < count and lower + 1 not in breaks
    nodes = (max(lower - 1, 0), lower, lower + 1, min(lower + 2, count - 1))
    x0, x1, x2, x3 = (axis[node] for node in nodes)
    width = x2 - x1
    if left:
        at_lower = (*_slope(x0, x1, x2, x1), 0.0)
    elif right:
        at_lower = (0.0, *_slope(x1, x2, x3, x1))
    else:
        at_lower = (0.0, -1 / width, 1 / width, 0.0)
    if right:
        at_upper = (0.0, *_slope(x1, x2, x3, x2))
    elif left:
        at_upper = (*_slope(x0, x1, x2, x2), 0.0)
    else:
        at_upper = (0.0, -1 / width, 1 / width, 0.0)
    return (nodes, tuple(width * weight for weight in at_lower),
            tuple(width * weight for weight in at_upper))


def hermite(stencil, share):
    """Weights on the four nodes of a cubic stencil at a share across its interval. The stencil
    may also be arrays of several (any leading shape, then nodes), with shares of that shape."""
    _, at_lower, at_upper = stencil
    if isinstance(at_lower, np.ndarray):
        share = np.asarray(share)[..., None]
    square, cube = share * share, share * share * share
    lower, upper = cube - 2 * square + share, cube - square
    if isinstance(at_lower, np.ndarray):
        weights = lower * at_lower + upper * at_upper
        weights[..., 1:2] += 2 * cube - 3 * square + 1
        weights[..., 2:3] += 3 * square - 2 * cube
        return weights
    weights = [lower * first + upper * second for first, second in zip(at_lower, at_upper)]
    weights[1] += 2 * cube - 3 * square + 1
    weights[2] += 3 * square - 2 * cube
    return weights


def weighted(axis, value, breaks=()):
    """Four nodes around value and their cubic Hermite weights."""
    lower, share = locate(axis, value)
    stencil = cubic(axis, lower, breaks)
    return stencil[0], hermite(stencil, share)


def cubic_root(values, at_lower, at_upper, slope, target):
    """Share across an interval where its cubic meets target, given the values on its four
    nodes and the slope weights of cubic. The cubic must start on the near side of target
    (below it for slope +1, above it for slope -1) and end on or past it. One interval at a
    time is faster in plain floats than in numpy."""
    values = [float(value) for value in values]
    y1, y2 = values[1], values[2]
    m1 = sum(float(weight) * value for weight, value in zip(at_lower, values))
    m2 = sum(float(weight) * value for weight, value in zip(at_upper, values))
    square, cube = 3 * (y2 - y1) - 2 * m1 - m2, 2 * (y1 - y2) + m1 + m2

    def value(share):
        return y1 + share * (m1 + share * (square + share * cube))

    # A scan brackets the first crossing, and Newton steps from the chord polish it
    low, below = 0.0, y1
    for step in range(1, SCAN + 1):
        high, above = step / SCAN, value(step / SCAN)
        if slope * (above - target) >= 0:
            break
        low, below = high, above
    share = low + (target - below) / (above - below) * (high - low) if above != below else low
    for _ in range(NEWTON):
        slope_here = m1 + share * (2 * square + 3 * share * cube)
        if not slope_here:
            break
        share = min(max(share - (value(share) - target) / slope_here, low), high)
    return min(max(share, low), high)


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

@dataclass
class Curves:
    """The L and VDS nodes around one L and VDS with their weights (by_row holds the L
    weights of each quantity), the VSB nodes around one VSB with theirs, and log ID, gm/ID
    and vth against the whole VGS sweep at each VSB node. line holds log ID and gm/ID
    combined at the asked VSB, and parts the searched stretch of each, once a search has
    needed them."""
    lengths: np.ndarray
    by_row: np.ndarray
    drains: np.ndarray
    by_drain: np.ndarray
    drain_shift: float
    bulks: np.ndarray
    by_bulk: np.ndarray
    search: np.ndarray
    line: np.ndarray = None
    parts: dict = field(default_factory=dict)


class Table:
    """One device at one corner, as swept by `kospixelsizer tables`."""

    def __init__(self, path, device=None, corner=None):
        self.path = Path(path)
        content = read_table(self.path, device, corner)
        self.device = str(content["device"])
        self.corner = str(content["corner"])
        self.lengths = content["length_um"].astype(float)
        self.vgs = content["vgs"].astype(float)
        self.vds = content["vds"].astype(float)
        self.vsb = content["vsb"].astype(float)
        self.width = float(content["width_um"])
        self.axes = {"length": self.lengths.tolist(), "log_length": np.log(self.lengths).tolist(),
                     "vds": self.vds.tolist(), "vsb": np.sqrt(BODY_V + self.vsb).tolist()}
        self.breaks = []
        for length in content["length_breaks_um"].astype(float):
            found = np.flatnonzero(np.isclose(self.lengths, length, rtol=0, atol=1e-6))
            if not len(found):
                raise TableError(f"{self.path}: break L = {length:g} um is not a swept length")
            self.breaks.append(int(found[0]))

        # The sweep runs past the top of the VGS range, so that a VSB node can be
        # read at the gate voltage that matches the asked threshold there.
        top = float(content["vgs_top"])
        found = np.flatnonzero(np.isclose(self.vgs, top, rtol=0, atol=1e-6))
        if not len(found):
            raise TableError(f"{self.path}: top VGS {top:g} V is not a swept point")
        self.top = int(found[0])
        self.gate_range = (float(self.vgs[0]), top)

        # The optimiser asks for the same lengths and drain voltages again and again
        self._curves = functools.lru_cache(maxsize=CACHED)(self._curves_once)

        raw = {name: content[name].astype(float) for name in LOOKED_UP}
        current = np.maximum(raw["id"], TINY)
        grid = {}
        for name, values in raw.items():
            if name in LOGARITHMIC:
                values = np.log(np.maximum(values, TINY) / self.width)
            elif name in PER_ID:
                values = values / current
            elif name in LOG_PER_ID:
                values = np.log(np.maximum(values, TINY) / current)
            elif name in PER_WIDTH:
                values = values / self.width
            grid[name] = values
        self.stack = np.stack([grid[name] for name in LOOKED_UP])
        self.row = {name: index for index, name in enumerate(LOOKED_UP)}
        self.search_rows = [self.row[name] for name in SEARCHED]
        self.searched = self.stack[self.search_rows]

        # Capacitances grow about linearly with L, so they are interpolated in L, the rest in log L
        self.in_length = np.array([name in PER_WIDTH for name in LOOKED_UP])

        # ID grows as VDS at the bottom of the VDS range, which log ID follows
        # poorly, so the interpolation across VDS nodes is of log(ID / VDS).
        self.log_vds = np.log(self.vds)

        # Every VGS interval's cubic
        stencils = [cubic(self.vgs.tolist(), lower) for lower in range(len(self.vgs) - 1)]
        self.gate_nodes, self.gate_lower, self.gate_upper = (
            np.array([stencil[part] for stencil in stencils]) for part in range(3))

    @classmethod
    def load(cls, device, corner, folder=OUT):
        corner_by_name(corner)
        return cls(Path(folder) / f"{device}_{corner}.npz", device, corner)

    # ----------------------------------------------------------------------
    # Curves at one L, VDS and VSB
    # ----------------------------------------------------------------------

    def _outside(self, quantity, value, low, high):
        return RangeError(f"{self.device} at {self.corner}: {quantity} = {value:.6g} is outside "
                          f"the swept range {low:.6g} to {high:.6g}")

    def _inside(self, axis, value, quantity):
        low, high = float(axis[0]), float(axis[-1])
        if not low - EDGE <= value <= high + EDGE:
            raise self._outside(quantity, value, low, high)
        return min(max(value, low), high)

    def _name(self, voltage):
        if self.device == "pmos":
            return {"VGS": "VSG (V)", "VDS": "VSD (V)", "VSB": "VBS (V)"}[voltage]
        return f"{voltage} (V)"

    def _found(self, length, vds, vsb):
        length = self._inside(self.lengths, length, "L (um)")
        vsb = self._inside(self.vsb, vsb, self._name("VSB"))
        vds = self._inside(self.vds, vds, self._name("VDS"))
        return self._curves(length, vds, vsb)

    def _curves_once(self, length, vds, vsb):
        l_nodes, by_log = weighted(self.axes["log_length"], math.log(length), self.breaks)
        _, by_length = weighted(self.axes["length"], length, self.breaks)
        d_nodes, d_weights = weighted(self.axes["vds"], vds)
        b_nodes, b_weights = weighted(self.axes["vsb"], math.sqrt(BODY_V + vsb))
        used = [index for index, weight in enumerate(b_weights) if weight]
        l_nodes = np.array(l_nodes)
        b_nodes, b_weights = np.array(b_nodes)[used], np.array(b_weights)[used]
        d_nodes, d_weights = np.array(d_nodes), np.array(d_weights)
        by_row = np.where(self.in_length[:, None], np.array(by_length), np.array(by_log))
        drain_shift = math.log(vds) - float(d_weights @ self.log_vds[d_nodes])

        # L and VDS first, so that each VSB node holds one curve at the asked L and VDS
        block = self.searched[:, l_nodes[:, None, None], b_nodes[None, :, None],
                              d_nodes[None, None, :]]
        search = np.einsum("qlbdg,ql,d->qbg", block, by_row[self.search_rows], d_weights)
        search[SEARCHED.index("id")] += drain_shift
        return Curves(l_nodes, by_row, d_nodes, d_weights, drain_shift, b_nodes, b_weights,
                      search)

    def _gate_stencils(self, gates):
        """VGS nodes and cubic weights of each gate voltage (any shape, then nodes)."""
        gates = np.clip(gates, self.vgs[0], self.vgs[-1])
        lower = np.clip(np.searchsorted(self.vgs, gates, side="right") - 1, 0, len(self.vgs) - 2)
        share = (gates - self.vgs[lower]) / (self.vgs[lower + 1] - self.vgs[lower])
        return self.gate_nodes[lower], hermite((None, self.gate_lower[lower],
                                                 self.gate_upper[lower]), share)

    def _searched(self, found, gates):
        """log ID, gm/ID and vth of each VSB node at that node's gate voltages (quantities by
        nodes by points)."""
        nodes, weights = self._gate_stencils(gates)
        bulk = np.arange(len(found.bulks))[:, None, None]
        return (found.search[:, bulk, nodes] * weights).sum(axis=-1)

    def _shifted(self, found, gates):
        """Gate voltages at each VSB node (nodes by points) for a row of asked ones, or for
        the whole VGS sweep if gates is None.

        The threshold moves by up to 0.2 V from one VSB node to the next, so at
        equal VGS the nodes lie in different regions of operation. Each node is read
        at the asked VGS shifted by what its threshold exceeds the interpolated one,
        which puts them all at the same overdrive."""
        if gates is None:
            gates = self.vgs
            thresholds = found.search[SEARCHED.index("vth")]
        else:
            gates = np.asarray(gates, dtype=float)
            thresholds = self._searched(found, np.broadcast_to(gates, (len(found.bulks),
                                                                       len(gates))))
            thresholds = thresholds[SEARCHED.index("vth")]
        return gates + thresholds - found.by_bulk @ thresholds

    def _aligned(self, found, vgs):
        """Every quantity at the asked bias and VGS."""
        gates = [vgs] * len(found.bulks)
        if len(found.bulks) > 1:
            gates = self._shifted(found, [vgs])[:, 0]
        nodes, weights = self._gate_stencils(np.array(gates))
        block = self.stack[:, found.lengths[:, None, None, None],
                           found.bulks[None, :, None, None], found.drains[None, None, :, None],
                           nodes[None, :, None]]

        # Two operands at a time: einsum is slow on more
        by_node = found.by_drain[None, :, None] * weights[:, None, :]
        values = np.einsum("qlbdg,bdg->qlb", block, by_node)
        values = np.einsum("qlb,ql->qb", values, found.by_row) @ found.by_bulk
        values[self.row["id"]] += found.drain_shift
        return values

    # ----------------------------------------------------------------------
    # Requests
    # ----------------------------------------------------------------------

    def at_vgs(self, length, vgs, vds, vsb=0.0):
        """Quantities per um of width at one bias; voltages are magnitudes."""
        found = self._found(length, vds, vsb)
        vgs = self._inside(self.gate_range, vgs, self._name("VGS"))
        return self._point(self._aligned(found, vgs), vgs)

    def at_gm_id(self, gm_id, length, vds, vsb=0.0):
        """Quantities per um of width where gm/ID takes the asked value."""
        return self._search("gm", -1, gm_id, gm_id, "gm/ID (1/V)", self._found(length, vds, vsb))

    def at_id(self, id_per_um, length, vds, vsb=0.0):
        """Quantities per um of width at a drain current density in A/um."""
        if not id_per_um > 0:
            raise self._outside("ID/W (A/um)", id_per_um, 0, math.inf)
        return self._search("id", 1, math.log(id_per_um), id_per_um, "ID/W (A/um)",
                            self._found(length, vds, vsb))

    def _part(self, found, name):
        """The curve of name at the asked bias up to the top of the VGS range, and the
        stretch of it that a search reads: ID from the leakage floor while it rises, gm/ID
        from its weak-inversion peak while it falls."""
        if name in found.parts:
            return found.parts[name]
        if found.line is None:
            if len(found.bulks) == 1:
                found.line = found.search[:2, 0]
            else:
                shifted = self._shifted(found, None)
                found.line = np.einsum("qbk,b->qk", self._searched(found, shifted)[:2],
                                       found.by_bulk)
        current = found.line[0, :self.top + 1]
        above = current >= math.log(FLOOR)
        if name == "id":
            curve, slope = current, 1
            start = int(np.argmax(above)) if above.any() else self.top

        # PSP gives a PMOS a small negative gm at cut-off, so the gm/ID curve
        # is only read where the current is above leakage.
        else:
            curve, slope = np.where(above, found.line[1, :self.top + 1], -np.inf), -1
            start = int(np.argmax(curve)) if above.any() else self.top
        ends = np.flatnonzero(slope * np.diff(curve[start:]) <= 0)
        stop = start + (int(ends[0]) + 1 if len(ends) else len(curve) - start)
        found.parts[name] = (curve, start, stop)
        return found.parts[name]

    def _search(self, name, slope, target, asked, quantity, found):
        """The VGS where the curve of name at the asked bias meets target, and the
        quantities there. slope is +1 for ID and -1 for gm/ID."""
        curve, start, stop = self._part(found, name)
        low, high = sorted((float(curve[start]), float(curve[stop - 1])))
        if stop - start < 2 or not low - EDGE <= target <= high + EDGE:
            if name == "id":
                low, high = math.exp(low), math.exp(high)
            raise self._outside(quantity, asked, low, high)

        # The interval is the last one whose lower node has not passed target
        passed = np.flatnonzero(slope * (target - curve[start:stop - 1]) >= 0)
        lower = start + (int(passed[-1]) if len(passed) else 0)
        nodes = self.gate_nodes[lower]
        line = found.line[0 if name == "id" else 1]
        share = cubic_root(line[nodes], self.gate_lower[lower], self.gate_upper[lower], slope,
                           target)
        vgs = float(self.vgs[lower] + share * (self.vgs[lower + 1] - self.vgs[lower]))
        values = self._aligned(found, vgs)
        values[self.row[name]] = target
        return self._point(values, vgs)

    def _point(self, values, vgs):
        point = {name: float(value) for name, value in zip(LOOKED_UP, values)}
        for name in LOGARITHMIC + LOG_PER_ID:
            point[name] = math.exp(point[name])
        for name in PER_ID + LOG_PER_ID:
            point[name] *= point["id"]
        point["vgs"] = float(vgs)
        point["gm_id"] = point["gm"] / point["id"]
        point["gm_gds"] = point["gm"] / point["gds"]
        point["ft"] = point["gm"] / (2 * math.pi * point["cgg"])
        return point


# --------------------------------------------------------------------------
# Worst corner
# --------------------------------------------------------------------------

def scaled(point, width):
    """Absolute values of a device of the given width in um."""
    return {name: value * width if name in EXTENSIVE else value for name, value in point.items()}


def worst(tables, quantity, pick, request):
    """The corner whose table gives the least ("min") or greatest ("max") value."""
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be min or max, not {pick}")
    if not tables:
        raise TableError("no table to pick a worst corner from")
    results = [(table.corner, request(table)[quantity]) for table in tables]
    choose = min if pick == "min" else max
    return choose(results, key=lambda result: result[1])
