# ==========================================================================
# lookup.py   interpolation in the device tables
# ==========================================================================

import math
import zipfile
import zlib
from pathlib import Path

import numpy as np

from .tables import OUT, QUANTITIES, TableError, corner_by_name

# Interpolated as logarithms per um, as ratios to ID, and linearly per um
LOGARITHMIC = ("id", "sth", "sfl")
PER_ID      = ("gm", "gds", "gmb")
PER_WIDTH   = ("cgg", "cgs", "cgd", "cdb", "cdd")
EXTENSIVE   = LOGARITHMIC + PER_ID + PER_WIDTH
TINY  = 1e-40
EDGE  = 1e-9
FLOOR = 1e-12   # A/um, below which gm/ID is leakage noise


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
    needed = ("device", "corner", "length_um", "vgs", "vds", "vsb", "width_um") + QUANTITIES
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
        raw = {name: content[name].astype(float) for name in QUANTITIES}
        current = np.maximum(raw["id"], TINY)
        self.grid = {}
        for name, values in raw.items():
            if name in LOGARITHMIC:
                values = np.log(np.maximum(values, TINY) / self.width)
            elif name in PER_ID:
                values = values / current
            elif name in PER_WIDTH:
                values = values / self.width
            self.grid[name] = values

        # PSP gives a PMOS a small negative gm at cut-off, so the gm/ID curve
        # is only read where the current is above leakage.
        self.gm_id = np.where(raw["id"] / self.width >= FLOOR, self.grid["gm"], -np.inf)

    @classmethod
    def load(cls, device, corner, folder=OUT):
        corner_by_name(corner)
        return cls(Path(folder) / f"{device}_{corner}.npz", device, corner)

    # ----------------------------------------------------------------------
    # Requests
    # ----------------------------------------------------------------------

    def _outside(self, quantity, value, low, high):
        return RangeError(f"{self.device} at {self.corner}: {quantity} = {value:.6g} is outside "
                          f"the swept range {low:.6g} to {high:.6g}")

    def _bracket(self, axis, value, quantity, logarithmic=False):
        low, high = float(axis[0]), float(axis[-1])
        if not low - EDGE <= value <= high + EDGE:
            raise self._outside(quantity, value, low, high)
        value = min(max(value, low), high)
        upper = int(np.searchsorted(axis, value))
        upper = min(max(upper, 1), len(axis) - 1)
        lower = upper - 1
        if logarithmic:
            share = math.log(value / axis[lower]) / math.log(axis[upper] / axis[lower])
        else:
            share = (value - axis[lower]) / (axis[upper] - axis[lower])
        return ((lower, 1 - share), (upper, share))

    def _corners(self, length, vds, vsb):
        for l_index, l_weight in self._bracket(self.lengths, length, "L (um)", True):
            for b_index, b_weight in self._bracket(self.vsb, vsb, self._name("VSB")):
                for d_index, d_weight in self._bracket(self.vds, vds, self._name("VDS")):
                    weight = l_weight * b_weight * d_weight
                    if weight > 0:
                        yield (l_index, b_index, d_index), weight

    def _name(self, voltage):
        if self.device == "pmos":
            return {"VGS": "VSG (V)", "VDS": "VSD (V)", "VSB": "VBS (V)"}[voltage]
        return f"{voltage} (V)"

    def at_vgs(self, length, vgs, vds, vsb=0.0):
        """Quantities per um of width at one bias; voltages are magnitudes."""
        gate = self._bracket(self.vgs, vgs, self._name("VGS"))
        values = {name: 0.0 for name in QUANTITIES}
        for node, weight in self._corners(length, vds, vsb):
            for g_index, g_weight in gate:
                for name in QUANTITIES:
                    values[name] += weight * g_weight * self.grid[name][node + (g_index,)]
        return self._point(values, vgs)

    def at_gm_id(self, gm_id, length, vds, vsb=0.0):
        """Quantities per um of width where gm/ID takes the asked value."""
        values = {name: 0.0 for name in QUANTITIES}
        vgs = 0.0
        for node, weight in self._corners(length, vds, vsb):
            curve = self.gm_id[node]
            start = int(np.argmax(curve))
            steps = np.diff(curve[start:])
            rises = np.nonzero(steps >= 0)[0]
            falling = curve[start:start + (rises[0] + 1 if len(rises) else len(curve))]
            if len(falling) < 2 or not falling[-1] - EDGE <= gm_id <= falling[0] + EDGE:
                raise self._outside("gm/ID (1/V)", gm_id, float(falling[-1]), float(falling[0]))
            # gm/ID falls with VGS past its weak-inversion peak
            position = float(np.interp(-gm_id, -falling, np.arange(len(falling)))) + start
            vgs += self._add_along_vgs(values, node, weight, position)
        return self._point(values, vgs)

    def at_id(self, id_per_um, length, vds, vsb=0.0):
        """Quantities per um of width at a drain current density in A/um."""
        if not id_per_um > 0:
            raise self._outside("ID/W (A/um)", id_per_um, 0, math.inf)
        target = math.log(id_per_um)
        values = {name: 0.0 for name in QUANTITIES}
        vgs = 0.0
        for node, weight in self._corners(length, vds, vsb):
            curve = self.grid["id"][node]
            usable = np.nonzero(curve >= math.log(FLOOR))[0]
            start = int(usable[0]) if len(usable) else len(curve) - 1
            steps = np.diff(curve[start:])
            falls = np.nonzero(steps <= 0)[0]
            rising = curve[start:start + (falls[0] + 1 if len(falls) else len(curve))]
            if len(rising) < 2 or not rising[0] - EDGE <= target <= rising[-1] + EDGE:
                raise self._outside("ID/W (A/um)", id_per_um, math.exp(rising[0]),
                                    math.exp(rising[-1]))
            position = float(np.interp(target, rising, np.arange(len(rising)))) + start
            vgs += self._add_along_vgs(values, node, weight, position)
        return self._point(values, vgs)

    def _add_along_vgs(self, values, node, weight, position):
        """Adds one grid node's share at a fractional VGS index, and returns its VGS share."""
        lower = min(int(position), len(self.vgs) - 2)
        share = position - lower
        for name in QUANTITIES:
            line = self.grid[name][node]
            values[name] += weight * ((1 - share) * line[lower] + share * line[lower + 1])
        return weight * ((1 - share) * self.vgs[lower] + share * self.vgs[lower + 1])

    def _point(self, values, vgs):
        point = {name: float(value) for name, value in values.items()}
        for name in LOGARITHMIC:
            point[name] = math.exp(point[name])
        for name in PER_ID:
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
