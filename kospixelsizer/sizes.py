# ==========================================================================
# sizes.py   reading and checking the sizes file
# ==========================================================================

import tomllib
from pathlib import Path

DEFAULT = Path("designs/pixel.sizes.toml")

# Thick-oxide limits of the kit, um
MIN_W = 0.3
MIN_L = {"n": 0.45, "p": 0.4}
GRID = 0.005


class SizesError(Exception):
    pass


def load(path=DEFAULT):
    return read_toml(path, "sizes")


def read_toml(path, what, error=SizesError):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read the {what} file ({failure.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not a valid {what} file ({failure})") from None


def length(value, kind, where):
    return _dimension(value, MIN_L[kind], where)


def width(value, where):
    return _dimension(value, MIN_W, where)


def _dimension(value, least, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{where}: expected a number in um, found {value!r}")
    if value < least - 1e-9:
        raise SizesError(f"{where}: {value} um is below the kit minimum of {least} um")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise SizesError(f"{where}: {value} um is off the {GRID} um grid")
    return float(value)
