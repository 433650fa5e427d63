# ==========================================================================
# lookup.py   interpolation in the device tables
# ==========================================================================

import bisect
import functools
import math
import zipfile
import zlib
from dataclasses import dataclass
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

# The threshold rises about as sqrt(BODY_V + VSB), so the VSB axis is
# interpolated in that coordinate, along which it is nearly straight.
BODY_V = 0.7

TINY   = 1e-40
EDGE   = 1e-9
FLOOR  = 1e-12                                # A/um, below which gm/ID is leakage noise
SCAN   = np.linspace(0.0, 1.0, 33)[:, None]   # shares that bracket a VGS search in its interval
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


def cubic_root(line, at_lower, at_upper, slope, target):
    """Share across each interval where its cubic meets target, given the values on the
    four nodes of each (intervals by nodes) and the slope weights of cubic. The cubic must
    start on the near side of target (below it for slope +1, above it for slope -1) and end
    on or past it."""
    y1, y2 = line[:, 1], line[:, 2]
    m1, m2 = (at_lower * line).sum(axis=1), (at_upper * line).sum(axis=1)
    square, cube = 3 * (y2 - y1) - 2 * m1 - m2, 2 * (y1 - y2) + m1 + m2

    def value(share):
        return y1 + share * (m1 + share * (square + share * cube))

    # A scan brackets the first crossing, and Newton steps from the chord polish it
    scan = value(SCAN)
    passed = slope * (scan - target) >= 0
    after = np.where(passed.any(axis=0), np.argmax(passed, axis=0), len(SCAN) - 1)
    after = np.maximum(after, 1)
    low, high = SCAN[after - 1, 0], SCAN[after, 0]
    every = np.arange(len(line))
    below, above = scan[after - 1, every], scan[after, every]
    with np.errstate(divide="ignore", invalid="ignore"):
        shares = np.where(above != below,
                          low + (target - below) / (above - below) * (high - low), low)
        for _ in range(NEWTON):
            change = (value(shares) - target) / (m1 + shares * (2 * square + 3 * shares * cube))
            shares = np.where(np.isfinite(change), shares - change, shares)
            shares = np.minimum(np.maximum(shares, low), high)
    return np.minimum(np.maximum(shares, low), high)


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

@dataclass
class Curves:
    """Every quantity against VGS at one L and VDS, on the VSB nodes around the asked VSB
    (quantities by nodes by VGS) with their weights. line holds log ID and gm/ID combined
    at the asked VSB, once a search has needed them."""
    weights: np.ndarray
    nodes: np.ndarray
    line: np.ndarray = None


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
        b_nodes = np.array(b_nodes)[used]
        b_weights = np.array(b_weights)[used]
        l_nodes, d_nodes, d_weights = np.array(l_nodes), np.array(d_nodes), np.array(d_weights)

        # L and VDS first, so that each VSB node holds one curve at the asked L and VDS
        block = self.stack[:, l_nodes[:, None, None], b_nodes[None, :, None],
                           d_nodes[None, None, :]]
        by_row = np.where(self.in_length[:, None], np.array(by_length), np.array(by_log))
        nodes = np.einsum("qlbdg,ql,d->qbg", block, by_row, d_weights)
        nodes[self.row["id"]] += math.log(vds) - d_weights @ self.log_vds[d_nodes]

        return Curves(b_weights, nodes)

    def _along_gate(self, nodes, gates):
        """Each quantity of each VSB node's curve at that node's gate voltages (nodes by
        points), by the cubic in VGS."""
        gates = np.clip(gates, self.vgs[0], self.vgs[-1])
        lower = np.clip(np.searchsorted(self.vgs, gates, side="right") - 1, 0, len(self.vgs) - 2)
        share = (gates - self.vgs[lower]) / (self.vgs[lower + 1] - self.vgs[lower])
        weights = hermite((None, self.gate_lower[lower], self.gate_upper[lower]), share)
        bulk = np.arange(nodes.shape[1])[:, None, None]
        return (nodes[:, bulk, self.gate_nodes[lower]] * weights).sum(axis=-1)

    def _aligned(self, found, gates, rows=slice(None)):
        """Quantities at the asked VSB for a row of gate voltages (quantities by gates).

        The threshold moves by 0.1 V to 0.2 V from one VSB node to the next, so at
        equal VGS the nodes lie in different regions of operation. Each node is read
        at the asked VGS shifted by what its threshold exceeds the interpolated one,
        which puts them all at the same overdrive."""
        count = len(found.weights)
        gates = np.broadcast_to(np.asarray(gates, dtype=float), (count, len(gates)))
        if count == 1:
            return self._along_gate(found.nodes[rows], gates)[:, 0]
        vth = self.row["vth"]
        thresholds = self._along_gate(found.nodes[vth:vth + 1], gates)[0]
        shifted = gates + thresholds - found.weights @ thresholds
        return np.einsum("qbk,b->qk", self._along_gate(found.nodes[rows], shifted),
                         found.weights)

    # ----------------------------------------------------------------------
    # Requests
    # ----------------------------------------------------------------------

    def at_vgs(self, length, vgs, vds, vsb=0.0):
        """Quantities per um of width at one bias; voltages are magnitudes."""
        found = self._found(length, vds, vsb)
        vgs = self._inside(self.gate_range, vgs, self._name("VGS"))
        return self._point(self._aligned(found, [vgs])[:, 0], vgs)

    def at_gm_id(self, gm_id, length, vds, vsb=0.0):
        """Quantities per um of width where gm/ID takes the asked value."""
        return self._search("gm", -1, gm_id, gm_id, "gm/ID (1/V)", self._found(length, vds, vsb))

    def at_id(self, id_per_um, length, vds, vsb=0.0):
        """Quantities per um of width at a drain current density in A/um."""
        if not id_per_um > 0:
            raise self._outside("ID/W (A/um)", id_per_um, 0, math.inf)
        return self._search("id", 1, math.log(id_per_um), id_per_um, "ID/W (A/um)",
                            self._found(length, vds, vsb))

    def _search(self, name, slope, target, asked, quantity, found):
        """The VGS where the curve of name at the asked bias meets target, and the
        quantities there. slope is +1 for ID, sought from the leakage floor while it
        rises, and -1 for gm/ID, sought from its weak-inversion peak while it falls."""
        if found.line is None:
            rows = [self.row["id"], self.row["gm"]]
            if len(found.weights) == 1:
                found.line = found.nodes[rows, 0]
            else:
                found.line = self._aligned(found, self.vgs, rows)
        line = dict(zip(("id", "gm"), found.line))
        above = line["id"][:self.top + 1] >= math.log(FLOOR)
        if slope > 0:
            curve = line["id"][:self.top + 1]
            start = int(np.argmax(above)) if above.any() else self.top

        # PSP gives a PMOS a small negative gm at cut-off, so the gm/ID curve
        # is only read where the current is above leakage.
        else:
            curve = np.where(above, line["gm"][:self.top + 1], -np.inf)
            start = int(np.argmax(curve)) if above.any() else self.top
        ends = np.flatnonzero(slope * np.diff(curve[start:]) <= 0)
        stop = start + (int(ends[0]) + 1 if len(ends) else len(curve) - start)
        low, high = sorted((float(curve[start]), float(curve[stop - 1])))
        if stop - start < 2 or not low - EDGE <= target <= high + EDGE:
            if name == "id":
                low, high = math.exp(low), math.exp(high)
            raise self._outside(quantity, asked, low, high)

        # The interval is the last one whose lower node has not passed target
        passed = np.flatnonzero(slope * (target - curve[start:stop - 1]) >= 0)
        lower = start + (int(passed[-1]) if len(passed) else 0)
        nodes = self.gate_nodes[lower]
        at_lower, at_upper = self.gate_lower[lower:lower + 1], self.gate_upper[lower:lower + 1]
        share = cubic_root(line[name][nodes][None], at_lower, at_upper, slope, target)[0]
        weights = hermite((nodes, at_lower[0], at_upper[0]), share)
        values = self._aligned(found, self.vgs[nodes]) @ weights
        values[self.row[name]] = target
        vgs = self.vgs[lower] + share * (self.vgs[lower + 1] - self.vgs[lower])
        return self._point(values, float(vgs))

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
