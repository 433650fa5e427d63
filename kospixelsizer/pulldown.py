# ==========================================================================
# pulldown.py   address pull-down width against the bus time
# ==========================================================================

import math
from dataclasses import dataclass

import numpy as np

from . import equations
from .equations import FEMTO, MICRO
from .lookup import RangeError
from .optimise import OptimiseError
from .sizes import GRID, MIN_L, MIN_W, SizesError, length, width

FIGURE = "valid_ns"
KEYS   = ("aim_ns", "width_um", "length_um", "wiring_ff", "end_ff", "drains", "lines",
          "return_ohm", "line_ohm", "logic_ns")

# The line is valid once it is 30 % of DVDD at the bus end
LOW_SHARE = 0.3

SWING_POINTS = 29
GROUND_STEPS = 4

REPORTED = ("valid_ns", "logic_ns", "discharge_ns", "wire_ns", "ground_ns", "bus_ff",
            "drains_ff", "current_ua", "ground_mv")


# ==========================================================================
# Conditions
# ==========================================================================

class WeakPulldown(OptimiseError):
    pass


@dataclass(frozen=True)
class Bus:
    aim_ns: float
    width_um: tuple
    length_um: float
    wiring_ff: float
    end_ff: float
    drains: int
    lines: int
    return_ohm: float
    line_ohm: dict
    logic_ns: dict
    row: object
    corners: tuple

    def line_kohm(self, corner):
        return self.line_ohm[corner.res] / 1000


def _number(table, key, where, strict=True):
    """A finite number, positive when strict and otherwise not negative."""
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OptimiseError(f"{where}: {key} must be a number, found {value!r}")
    if value < 0 or (strict and value == 0):
        raise OptimiseError(f"{where}: {key} = {value:g} must be "
                            f"{'positive' if strict else 'zero or more'}")
    return float(value)


def _count(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise OptimiseError(f"{where}: {key} must be a whole number of at least 1, "
                            f"found {value!r}")
    return value


def read_bus(table, where, row, corners):
    """The [bus] table of the targets, checked against the address-valid row and the corners."""
    if not isinstance(table, dict):
        raise OptimiseError(f"{where}: no [bus] table")
    unknown = [key for key in table if key not in KEYS]
    if unknown:
        raise OptimiseError(f"{where} [bus]: unknown {', '.join(unknown)}")
    place = f"{where} [bus]"

    aim = _number(table, "aim_ns", place)
    if aim > row.target:
        raise OptimiseError(f"{place}: aim_ns = {aim:g} is above the {row.name} target "
                            f"{row.describe()}, which would ease the binding margin")

    bounds = table.get("width_um")
    if (not isinstance(bounds, list) or len(bounds) != 2
            or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in bounds)
            or not MIN_W <= bounds[0] <= bounds[1]):
        raise OptimiseError(f"{place}: width_um must be [low, high] from {MIN_W} um, "
                            f"found {bounds!r}")
    pulldown_l = _number(table, "length_um", place)
    if pulldown_l < MIN_L["n"] - 1e-9 or abs(pulldown_l / GRID - round(pulldown_l / GRID)) > 1e-6:
        raise OptimiseError(f"{place}: length_um = {pulldown_l:g} is below {MIN_L['n']} um "
                            f"or off the {GRID} um grid")

    resistances = table.get("line_ohm")
    if not isinstance(resistances, dict):
        raise OptimiseError(f"{place}: no [bus.line_ohm] table")
    for corner in corners:
        if corner.res not in resistances:
            raise OptimiseError(f"{place}: no line_ohm for the {corner.res} wiring of corner "
                                f"{corner.name}")
    line_ohm = {kind: _number(resistances, kind, f"{place} line_ohm", strict=False)
                for kind in resistances}

    delays = table.get("logic_ns")
    if not isinstance(delays, dict):
        raise OptimiseError(f"{place}: no [bus.logic_ns] table")
    missing = [name for name in row.corners if name not in delays]
    if missing:
        raise OptimiseError(f"{place}: no logic_ns for corner {', '.join(missing)}")
    logic_ns = {name: _number(delays, name, f"{place} logic_ns", strict=False)
                for name in row.corners}

    chosen = tuple(corner for corner in corners if corner.name in row.corners)
    return Bus(aim, (float(bounds[0]), float(bounds[1])), pulldown_l,
               _number(table, "wiring_ff", place), _number(table, "end_ff", place, strict=False),
               _count(table, "drains", place), _count(table, "lines", place),
               _number(table, "return_ohm", place, strict=False), line_ohm, logic_ns, row,
               chosen)


# ==========================================================================
# Bus time at one corner
# ==========================================================================

def figures(bus, model, corner, pulldown_w, pulldown_l, pullup_ua, return_ohm=None):
    """The address-valid time of row 0 with its terms, at one corner.

    Each drain voltage of the swing takes the DVSS rise that the current of
    every pulled line makes in the return, found by a few fixed-point steps.
    """
    table = model.table("nmos", corner.name)
    vdd = corner.vdd
    resistance = bus.return_ohm if return_ohm is None else return_ohm
    volts = np.linspace(LOW_SHARE * vdd, vdd, SWING_POINTS)
    currents, drains, rises = [], [], []
    for volt in volts:
        rise = 0.0
        for _ in range(GROUND_STEPS):
            on = table.at_vgs(pulldown_l, vdd - rise, volt - rise, 0.0)
            rise = bus.lines * on["id"] * pulldown_w * resistance
        off = table.at_vgs(pulldown_l, 0.0, volt, 0.0)
        currents.append(on["id"] * pulldown_w / MICRO - pullup_ua)
        drains.append(pulldown_w * ((bus.drains - 1) * off["cdd"] + on["cdd"]) / FEMTO)
        rises.append(rise)

    least = min(currents)
    if not least > 0:
        raise WeakPulldown(f"pull-down {pulldown_w:g}/{pulldown_l:g} um at {corner.name}: the net "
                           f"current falls to {least:.4g} uA after the {pullup_ua:g} uA of the "
                           f"pull-up, so the line never reaches {LOW_SHARE:.0%} of DVDD")
    current = equations.discharge_current_ua(volts.tolist(), currents)
    drains_ff = float(np.trapezoid(drains, volts) / (volts[-1] - volts[0]))
    bus_ff = bus.wiring_ff * corner.cap + drains_ff + bus.end_ff
    bus_pf = bus_ff / 1000
    line_kohm = bus.line_kohm(corner)
    logic = bus.logic_ns[corner.name]
    return {
        "valid_ns":     equations.bus_valid_ns(logic, bus_pf, vdd, current, line_kohm),
        "logic_ns":     logic,
        "discharge_ns": equations.bus_discharge_ns(bus_pf, vdd, current),
        "wire_ns":      equations.bus_wire_ns(line_kohm, bus_pf),
        "bus_ff":       bus_ff,
        "drains_ff":    drains_ff,
        "current_ua":   current,
        "ground_mv":    max(rises) * 1000,
    }


def evaluate(bus, model, pulldown_w, pulldown_l, pullup_ua, terms=True):
    """Figures at every corner of the row. With terms, ground_ns is the part of the
    discharge that the DVSS return adds."""
    found = {}
    for corner in bus.corners:
        values = figures(bus, model, corner, pulldown_w, pulldown_l, pullup_ua)
        if terms:
            ideal = figures(bus, model, corner, pulldown_w, pulldown_l, pullup_ua, 0.0)
            values["ground_ns"] = values["discharge_ns"] - ideal["discharge_ns"]
        found[corner.name] = values
    return found


def worst(found):
    name = max(found, key=lambda corner: found[corner][FIGURE])
    return name, found[name][FIGURE]


def _worst_at(bus, model, pulldown_w, pullup_ua):
    """Worst time over the corners, infinite where the pull-down cannot beat the pull-up."""
    try:
        return worst(evaluate(bus, model, pulldown_w, bus.length_um, pullup_ua, False))
    except WeakPulldown:
        return None, math.inf
    except RangeError as error:
        raise OptimiseError(f"pull-down W {pulldown_w:g} um: {error}") from None


# ==========================================================================
# Width
# ==========================================================================

def narrowest(bus, model, pullup_ua):
    """The narrowest W on the grid, at the length of the targets, that meets the aim at
    every corner, by bisection over the grid steps between the bounds."""
    low = math.ceil(bus.width_um[0] / GRID - 1e-6)
    high = math.floor(bus.width_um[1] / GRID + 1e-6)

    def meets(step):
        return _worst_at(bus, model, _grid_w(step), pullup_ua)[1] <= bus.aim_ns

    corner, value = _worst_at(bus, model, _grid_w(high), pullup_ua)
    if not value <= bus.aim_ns:
        shown = "never gets there" if math.isinf(value) else f"gives {value:.4g} ns at {corner}"
        raise OptimiseError(f"no pull-down up to W {_grid_w(high):g} um meets the {bus.row.name} "
                            f"aim of {bus.aim_ns:g} ns: the widest {shown}")
    if meets(low):
        return _grid_w(low)

    # low misses and high meets
    while high - low > 1:
        middle = (low + high) // 2
        if meets(middle):
            high = middle
        else:
            low = middle
    return _grid_w(high)


def _grid_w(step):
    return round(step * GRID, 3)


def entry(bus, pulldown_w):
    return {"w": pulldown_w, "l": bus.length_um}


def from_sizes(sizes):
    """The [pulldown] entry of a sizes file, checked like the netlist generator does."""
    found = sizes.get("pulldown")
    if not isinstance(found, dict):
        raise SizesError("sizes file has no [pulldown] table")
    return {"w": width(found.get("w"), "pulldown.w"),
            "l": length(found.get("l"), "n", "pulldown.l")}


def pullup_ua(bias, where):
    """Current of each bus-end pull-up, from a [bias] table."""
    current = bias.get("pullup_ua") if isinstance(bias, dict) else None
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not current > 0:
        raise SizesError(f"{where}.pullup_ua: expected a positive number, found {current!r}")
    return float(current)


def misses(bus, found):
    """Corners at which the time is past the aim, with their values."""
    return [(name, values[FIGURE]) for name, values in found.items()
            if not values[FIGURE] <= bus.aim_ns]


def report(pulldown, found, printer=print):
    names = list(found)
    printer(f"pull-down {pulldown['w']:g}/{pulldown['l']:g} um")
    printer(f"{'':<13}" + "".join(f"{name:>10}" for name in names))
    for figure in REPORTED:
        printer(f"{figure:<13}" + "".join(f"{found[name][figure]:>10.4g}" for name in names))
