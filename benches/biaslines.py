#!/usr/bin/env python3
# ==========================================================================
# biaslines.py   settling times of the bias lines at start-up
# ==========================================================================

import math
import os
import sys
from pathlib import Path

import wrdata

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

def parse(path):
    """Columns of a wrdata file by vector name; the first column is its scale."""
    names, rows = wrdata.read(path, BiasLinesError, scale="scale")
    missing = [name for name in (SUPPLY,) + LINES if name not in names]
    if missing:
        raise BiasLinesError(f"{path}: no column for {' '.join(missing)}")
    return {name: [values[index] for _, values in rows] for index, name in enumerate(names)}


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
