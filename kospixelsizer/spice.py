# ==========================================================================
# spice.py   device lines of the generated netlists
# ==========================================================================

from .cmos import NMOS, PMOS
from .sizes import SizesError, length, width

# cap_cmim, fF/um2 and fF/um, from the kit's typical model
MIM_AREA_FF      = 1.5
MIM_PERIMETER_FF = 0.04
MIM_MIN_UM       = 1.14


def mos(name, kind, drain, gate, source, body, entry, where):
    """One transistor from a sizes entry holding w and l in um."""
    if not isinstance(entry, dict):
        raise SizesError(f"sizes file has no [{where}] table")
    w = width(entry.get("w"), f"{where}.w")
    l = length(entry.get("l"), "n" if kind == "n" else "p", f"{where}.l")
    model = NMOS if kind == "n" else PMOS
    return f"X{name} {drain} {gate} {source} {body} {model} w={w:g}u l={l:g}u ng=1 m=1"


def mim(name, top, bottom, side_um, where):
    if isinstance(side_um, bool) or not isinstance(side_um, (int, float)) or side_um < MIM_MIN_UM:
        raise SizesError(f"{where}: a cap_cmim side of {side_um!r} um is below {MIM_MIN_UM} um")
    return f"X{name} {top} {bottom} cap_cmim w={side_um:g}u l={side_um:g}u m=1"


def mim_ff(side_um):
    return MIM_AREA_FF * side_um ** 2 + MIM_PERIMETER_FF * 4 * side_um


def table(sizes, name):
    entry = sizes.get(name)
    if not isinstance(entry, dict):
        raise SizesError(f"sizes file has no [{name}] table")
    return entry


def number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizesError(f"{where}.{key}: expected a positive number, found {value!r}")
    return float(value)
