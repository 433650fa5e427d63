# ==========================================================================
# lookup.py   interpolation in the device tables
# ==========================================================================

import bisect
import functools
import math
import zipfile
import zlib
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

# fug falls about as 1/L^2, so a chord in log L overshoots it unless it is a logarithm too
FREQUENCIES = ("fug",)

TINY   = 1e-40
EDGE   = 1e-9
FLOOR  = 1e-12                                # A/um, below which gm/ID is leakage noise
SCAN   = np.linspace(0.0, 1.0, 33)[:, None]   # shares that bracket a VGS search in its interval
NEWTON = 3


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
    needed = (("device", "corner", "length_um", "length_breaks_um", "vgs", "vds", "vsb",
               "width_um") + QUANTITIES)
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
    may also be arrays of several (intervals by nodes), with shares as a column."""
    _, at_lower, at_upper = stencil
    square, cube = share * share, share * share * share
    lower, upper = cube - 2 * square + share, cube - square
    if isinstance(at_lower, np.ndarray):
        weights = lower * at_lower + upper * at_upper
        weights[:, 1:2] += 2 * cube - 3 * square + 1
        weights[:, 2:3] += 3 * square - 2 * cube
        return weights
    weights = [lower * first + upper * second for first, second in zip(at_lower, at_upper)]
    weights[1] += 2 * cube - 3 * square + 1
    weights[2] += 3 * square - 2 * cube
    return weights


def weighted(axis, value, breaks=(), smooth=True):
    """Four nodes around value and their weights, by cubic Hermite or, if not smooth, linear."""
    lower, share = locate(axis, value)
    if smooth:
        stencil = cubic(axis, lower, breaks)
        return stencil[0], hermite(stencil, share)
    return (lower, lower + 1), [1 - share, share]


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

def segments(curves, start, keep):
    """Start and stop of the part of each curve that begins at start and lasts while keep
    holds between neighbours."""
    count = curves.shape[-1]
    steps = np.arange(count - 1)
    ends = ~keep(curves[..., :-1], curves[..., 1:]) & (steps >= start[..., None])
    stop = np.where(ends.any(axis=-1), np.argmax(ends, axis=-1) + 1, count)
    return start, stop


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
                     "vgs": self.vgs.tolist(), "vds": self.vds.tolist(), "vsb": self.vsb.tolist()}
        self.breaks = []
        for length in content["length_breaks_um"].astype(float):
            found = np.flatnonzero(np.isclose(self.lengths, length, rtol=0, atol=1e-6))
            if not len(found):
                raise TableError(f"{self.path}: break L = {length:g} um is not a swept length")
            self.breaks.append(int(found[0]))

        # The optimiser asks for the same lengths and drain voltages again and again
        self._weighted = functools.lru_cache(maxsize=4096)(self._weighted_once)

        raw = {name: content[name].astype(float) for name in QUANTITIES}
        current = np.maximum(raw["id"], TINY)
        self.grid = {}
        for name, values in raw.items():
            if name in LOGARITHMIC:
                values = np.log(np.maximum(values, TINY) / self.width)
            elif name in FREQUENCIES:
                values = np.log(np.maximum(values, TINY))
            elif name in PER_ID:
                values = values / current
            elif name in LOG_PER_ID:
                values = np.log(np.maximum(values, TINY) / current)
            elif name in PER_WIDTH:
                values = values / self.width
            self.grid[name] = values
        self.stack = np.stack([self.grid[name] for name in QUANTITIES])

        # Capacitances grow about linearly with L, so they are interpolated in L, the rest in log L
        self.in_length = np.array([name in PER_WIDTH for name in QUANTITIES])

        # ID grows as VDS at the bottom of the VDS range, which log ID follows
        # poorly, so the interpolation across VDS nodes is of log(ID / VDS).
        self.current_row = QUANTITIES.index("id")
        self.log_vds = np.log(self.vds)

        # Every VGS interval's cubic, for the searches along VGS
        stencils = [cubic(self.axes["vgs"], lower) for lower in range(len(self.vgs) - 1)]
        self.gate_nodes, self.gate_lower, self.gate_upper = (
            np.array([stencil[part] for stencil in stencils]) for part in range(3))

        # PSP gives a PMOS a small negative gm at cut-off, so the gm/ID curve
        # is only read where the current is above leakage.
        self.gm_id = np.where(raw["id"] / self.width >= FLOOR, self.grid["gm"], -np.inf)

        # gm/ID is sought from its weak-inversion peak while it falls, ID from
        # the leakage floor while it rises
        self.falling = segments(self.gm_id, np.argmax(self.gm_id, axis=-1),
                                lambda before, after: after < before)
        usable = self.grid["id"] >= math.log(FLOOR)
        first = np.where(usable.any(axis=-1), np.argmax(usable, axis=-1), len(self.vgs) - 1)
        self.rising = segments(self.grid["id"], first, lambda before, after: after > before)

    @classmethod
    def load(cls, device, corner, folder=OUT):
        corner_by_name(corner)
        return cls(Path(folder) / f"{device}_{corner}.npz", device, corner)

    # ----------------------------------------------------------------------
    # Stencils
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

    def _weighted_once(self, axis, value, smooth):
        breaks = self.breaks if axis in ("length", "log_length") else ()
        return weighted(self.axes[axis], value, breaks, smooth)

    def _nodes(self, length, vds, vsb, smooth=True):
        """(L, VSB, VDS) nodes around a bias, leaving out nodes of no weight, with their
        weights for the quantities interpolated in log L and for those in L, and what each
        node's log VDS lacks of the bias's."""
        length = self._inside(self.lengths, length, "L (um)")
        vsb = self._inside(self.vsb, vsb, self._name("VSB"))
        vds = self._inside(self.vds, vds, self._name("VDS"))
        l_nodes, by_log = self._weighted("log_length", math.log(length), smooth)
        _, by_length = self._weighted("length", length, smooth)
        b_nodes, b_weights = self._weighted("vsb", vsb, smooth)
        d_nodes, d_weights = self._weighted("vds", vds, smooth)
        nodes, logs, linears = [], [], []
        for l_node, log_weight, length_weight in zip(l_nodes, by_log, by_length):
            for b_node, b_weight in zip(b_nodes, b_weights):
                for d_node, d_weight in zip(d_nodes, d_weights):
                    if b_weight * d_weight and (log_weight or length_weight):
                        nodes.append((l_node, b_node, d_node))
                        logs.append(log_weight * b_weight * d_weight)
                        linears.append(length_weight * b_weight * d_weight)
        nodes = np.array(nodes)
        return nodes, np.array(logs), np.array(linears), math.log(vds) - self.log_vds[nodes[:, 2]]

    def _combine(self, per_node, found):
        """Quantities from their values at each node (quantities by nodes)."""
        _, by_log, by_length, drain = found
        per_node[self.current_row] += drain
        return np.where(self.in_length, per_node @ by_length, per_node @ by_log)

    # ----------------------------------------------------------------------
    # Requests
    # ----------------------------------------------------------------------

    def at_vgs(self, length, vgs, vds, vsb=0.0):
        """Quantities per um of width at one bias; voltages are magnitudes."""
        found = self._nodes(length, vds, vsb)
        nodes = found[0]
        vgs = self._inside(self.vgs, vgs, self._name("VGS"))
        gate, weights = weighted(self.axes["vgs"], vgs)
        block = self.stack[:, nodes[:, 0, None], nodes[:, 1, None], nodes[:, 2, None],
                           np.array(gate)]
        values = self._combine(block @ np.array(weights), found)
        return self._point(dict(zip(QUANTITIES, values)), vgs)

    def at_gm_id(self, gm_id, length, vds, vsb=0.0):
        """Quantities per um of width where gm/ID takes the asked value."""
        return self._search("gm", self.gm_id, self.falling, -1, gm_id, gm_id, "gm/ID (1/V)",
                            length, vds, vsb)

    def at_id(self, id_per_um, length, vds, vsb=0.0):
        """Quantities per um of width at a drain current density in A/um."""
        if not id_per_um > 0:
            raise self._outside("ID/W (A/um)", id_per_um, 0, math.inf)
        return self._search("id", self.grid["id"], self.rising, 1, math.log(id_per_um),
                            id_per_um, "ID/W (A/um)", length, vds, vsb)

    def _search(self, name, curves, parts, slope, target, asked, quantity, length, vds, vsb):
        try:
            return self._search_at(name, curves, parts, slope, target, asked, quantity,
                                   self._nodes(length, vds, vsb))
        except RangeError:
            # Near the ends of its range an outer node of a cubic may miss a
            # request that the two nodes either side still reach.
            return self._search_at(name, curves, parts, slope, target, asked, quantity,
                                   self._nodes(length, vds, vsb, smooth=False))

    def _search_at(self, name, curves, parts, slope, target, asked, quantity, found):
        """VGS at each node where the curve of name meets target, and the quantities there.
        slope is +1 for a rising curve and -1 for a falling one."""
        nodes, by_log = found[:2]
        index = (nodes[:, 0], nodes[:, 1], nodes[:, 2])
        start, stop = parts[0][index], parts[1][index]
        curve = curves[index]
        every = np.arange(len(nodes))
        first, last = curve[every, start], curve[every, stop - 1]
        lows, highs = np.minimum(first, last), np.maximum(first, last)
        missed = (stop - start < 2) | (target < lows - EDGE) | (target > highs + EDGE)
        if missed.any():
            node = int(np.argmax(missed))
            low, high = float(lows[node]), float(highs[node])
            if name == "id":
                low, high = math.exp(low), math.exp(high)
            raise self._outside(quantity, asked, low, high)

        # Each curve's interval is the last one whose lower node has not passed target
        steps = np.arange(len(self.vgs))
        inside = (steps >= start[:, None]) & (steps < stop[:, None])
        before = inside & (slope * (target - curve) >= 0)
        lowers = np.minimum(np.maximum(start + before.sum(axis=1) - 1, start), stop - 2)
        gates, at_lower, at_upper = (self.gate_nodes[lowers], self.gate_lower[lowers],
                                     self.gate_upper[lowers])

        line = self.grid[name][index[0][:, None], index[1][:, None], index[2][:, None], gates]
        shares = cubic_root(line, at_lower, at_upper, slope, target)

        weights = hermite((gates, at_lower, at_upper), shares[:, None])
        block = self.stack[:, index[0][:, None], index[1][:, None], index[2][:, None], gates]
        values = self._combine((block * weights).sum(axis=2), found)
        if name == "id":
            values[self.current_row] = target
        gate = self.vgs[lowers] + shares * (self.vgs[lowers + 1] - self.vgs[lowers])
        return self._point(dict(zip(QUANTITIES, values)), float(gate @ by_log))

    def _point(self, values, vgs):
        point = {name: float(value) for name, value in values.items()}
        for name in LOGARITHMIC + FREQUENCIES:
            point[name] = math.exp(point[name])
        for name in LOG_PER_ID:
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
