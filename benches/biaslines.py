#!/usr/bin/env python3
# ==========================================================================
# biaslines.py   settling times of the bias lines at start-up
# ==========================================================================

import math
import os
import sys
from pathlib import Path

RAMP  = "biaslines_ramp.txt"
FINAL = "biaslines_final.txt"

LINES  = ("vbn", "vbp", "vbpu", "vcas", "vrep", "vfb", "vbr", "vrst")
SUPPLY = "avdd"

TOLERANCE = 0.010   # V, a line is settled inside this band around its final value
SUPPLY_UP = 0.001   # V, the ramp ends where AVDD comes this close to its final value


class BiasLinesError(Exception):
    pass


# ==========================================================================
# Data files
# ==========================================================================

def vector_name(token):
    name = token.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def parse(path):
    """Columns of a wrdata file by vector name; the first column is its scale."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BiasLinesError(f"{path}: cannot read the file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise BiasLinesError(f"{path}: file is not text") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise BiasLinesError(f"{path}: file is empty")

    # header
    _, header = lines[0]
    names = ["scale"] + [vector_name(token) for token in header[1:]]
    if len(set(names)) != len(names):
        raise BiasLinesError(f"{path}: header repeats a vector name")
    missing = [name for name in (SUPPLY,) + LINES if name not in names]
    if missing:
        raise BiasLinesError(f"{path}: no column for {' '.join(missing)}")

    # rows
    columns = {name: [] for name in names}
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise BiasLinesError(f"{path}:{number}: {len(fields)} fields, "
                                 f"header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BiasLinesError(f"{path}:{number}: not a line of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BiasLinesError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if not columns["scale"]:
        raise BiasLinesError(f"{path}: header but no samples")
    return columns


def read_ramp(path):
    ramp = parse(path)
    time = ramp["scale"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BiasLinesError(f"{path}: time does not increase")
    return ramp


def read_final(path):
    final = parse(path)
    if len(final["scale"]) != 1:
        raise BiasLinesError(f"{path}: {len(final['scale'])} operating points, expected one")
    return {name: values[0] for name, values in final.items()}


# ==========================================================================
# Settling
# ==========================================================================

def ramp_end(time, supply, final):
    """First time at which the supply has come within SUPPLY_UP of its final value."""
    for moment, value in zip(time, supply):
        if value >= final - SUPPLY_UP:
            return moment
    raise BiasLinesError(f"{SUPPLY} never reaches its final {final:.4g} V")


def settling(time, values, final, start, name):
    """Time after start at which the line last leaves the band around final."""
    last = None
    for index, value in enumerate(values):
        if abs(value - final) > TOLERANCE:
            last = index
    if last is None:
        return 0.0
    if last == len(values) - 1:
        raise BiasLinesError(f"{name} is still {1e3 * (values[-1] - final):+.1f} mV off its "
                             f"final {final:.4g} V at the end of the run")

    # crossing of the band edge between the last sample outside and the next
    before, after = values[last], values[last + 1]
    edge = final + math.copysign(TOLERANCE, before - final)
    share = (edge - before) / (after - before)
    crossing = time[last] + share * (time[last + 1] - time[last])
    return max(0.0, crossing - start)


def figures(ramp, final):
    start = ramp_end(ramp["scale"], ramp[SUPPLY], final[SUPPLY])
    times = {name: settling(ramp["scale"], ramp[name], final[name], start, name)
             for name in LINES}
    result = {f"{name}_settle_us": 1e6 * value for name, value in times.items()}
    result["settle_us"] = 1e6 * max(times.values())
    return result


# ==========================================================================
# Command line
# ==========================================================================

def paths(arguments):
    if len(arguments) == 2:
        return Path(arguments[0]), Path(arguments[1])
    if arguments:
        raise BiasLinesError("usage: biaslines.py [ramp file final file]")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BiasLinesError("no files given and SIGNOFF_DIR is not set")
    return Path(folder) / RAMP, Path(folder) / FINAL


def main(arguments=None):
    if arguments is None:
        arguments = sys.argv[1:]
    try:
        ramp_path, final_path = paths(arguments)
        result = figures(read_ramp(ramp_path), read_final(final_path))
    except BiasLinesError as error:
        print(f"biaslines: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
