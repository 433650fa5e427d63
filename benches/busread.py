#!/usr/bin/env python3
# ==========================================================================
# busread.py   readouts, addresses and bus times of the busread bench
# ==========================================================================

import os
import sys
from pathlib import Path

import wrdata

DATA = "busread.txt"

BITS     = tuple(f"ab{bit}" for bit in range(7))
UNHIT    = ("xdut.xr1.out", "xdut.xr32.out", "xdut.xr63.out")
NEEDED   = ("dvdd", "mask", "col_rst", *BITS, *UNHIT, "vth")
CASES    = ("a", "b", "c")
MIDDLE   = 32
TWO_HITS = (5, 58)
LOW, HIGH = 0.3, 0.7
LATCH    = 5e-9        # s before the COL_RST crossing, the length of its edge


class BusReadError(Exception):
    pass


# ==========================================================================
# Data file
# ==========================================================================

def read(path):
    """Columns of the wrdata file by vector name, with time as 'time'."""
    names, rows = wrdata.read(path, BusReadError, scale="time")
    # the extraction names inner nets flat: xdut.xr1_out for xdut.xr1.out
    names = [name if not name.startswith("xdut.") else "xdut." + name[5:].replace("_", ".", 1)
             if "." not in name[5:] else name for name in names]
    missing = [name for name in NEEDED if name not in names]
    if missing:
        raise BusReadError(f"{path}: no column for {' '.join(missing)}")
    data = {name: [values[index] for _, values in rows] for index, name in enumerate(names)}
    time = data["time"]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BusReadError(f"{path}: time does not increase")
    return data


# ==========================================================================
# Edges
# ==========================================================================

def crossings(time, values, level, rising):
    """Interpolated times at which values pass level in the given sense."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    """Linear interpolation of values at moment, inside the record."""
    if not time[0] <= moment <= time[-1]:
        raise BusReadError(f"{moment:.4g} s lies outside the record")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = (moment - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def address(data, moment, vdd):
    """Row address on the bus at moment. A line between the levels is undecided."""
    value = 0
    for bit, name in enumerate(BITS):
        level = value_at(data["time"], data[name], moment)
        if level >= HIGH * vdd:
            value |= 1 << bit
        elif level > LOW * vdd:
            return None
    return value


def settled(time, values, start, end, want_high, vdd):
    """Moment after which a line stays on the right side of its level (70 % of
    vdd for a 1, 30 % for a 0) up to end: start if it is never wrong there,
    None if it is still wrong at end."""
    edge = (HIGH if want_high else LOW) * vdd
    last = start
    window = [index for index, moment in enumerate(time) if start <= moment <= end]
    for index in window:
        value = values[index]
        if (value < edge) if want_high else (value > edge):
            if index == window[-1]:
                return None
            after = values[index + 1]
            if (after >= edge) if want_high else (after <= edge):
                share = (edge - value) / (after - value)
                last = time[index] + share * (time[index + 1] - time[index])
    return last


# ==========================================================================
# Figures
# ==========================================================================

def cases(data, vdd):
    """(MASK rise, end) of each case: from its MASK rise to the next or the end."""
    time = data["time"]
    rises = crossings(time, data["mask"], vdd / 2, rising=True)
    if len(rises) != len(CASES):
        raise BusReadError(f"MASK rises {len(rises)} times, expected {len(CASES)}")
    ends = rises[1:] + [time[-1]]
    return dict(zip(CASES, zip(rises, ends)))


def figures(data):
    time = data["time"]
    vdd = max(data["dvdd"])
    if not vdd > 0:
        raise BusReadError("DVDD is not positive")
    spans = cases(data, vdd)
    resets = crossings(time, data["col_rst"], vdd / 2, rising=True)
    reads = {case: [moment for moment in resets if start <= moment < end]
             for case, (start, end) in spans.items()}
    result = {"readouts": len(reads["a"]), "middle_readouts": len(reads["b"]),
              "two_hit_readouts": len(reads["c"])}

    # addresses latched by the readout unit just before COL_RST rises, because
    # the rising COL_RST couples into AB0 beside it
    found = {case: [address(data, max(moment - LATCH, time[0]), vdd) for moment in moments]
             for case, moments in reads.items()}
    # case c ends once the first of its two rows, row 5, has been read
    result["address_errors"] = (sum(value != 0 for value in found["a"])
                                + sum(value != MIDDLE for value in found["b"])
                                + sum(value != TWO_HITS[0] for value in found["c"][:1]))

    # rows 5 and 58: every line at the row 5 address before the first read. A
    # line still wrong at the read counts up to the read, which is past the
    # limit, and the read address is wrong as well.
    start, end = spans["c"]
    if not reads["c"]:
        raise BusReadError("no readout of rows 5 and 58, so two_hit_ns is undecided")
    first = reads["c"][0]
    moments = [settled(time, data[name], start, first, bool(TWO_HITS[0] >> bit & 1), vdd)
               for bit, name in enumerate(BITS)]
    last = max(first if moment is None else moment for moment in moments)
    result["two_hit_ns"] = (last - start) * 1e9

    # row 0: COL_RST to every line above 70 % again, and the unhit rows meanwhile
    start, end = spans["a"]
    if not reads["a"]:
        raise BusReadError("no readout of row 0, so release_ns is undecided")
    reset = reads["a"][0]
    moments = [settled(time, data[name], reset, end, True, vdd) for name in BITS]
    if None in moments:
        raise BusReadError("a bus line is still low at the end of case a")
    released = max(moments)
    result["release_ns"] = (released - reset) * 1e9
    excursions = []
    for name in UNHIT:
        base = value_at(time, data[name], start)
        excursions += [abs(value - base) for moment, value in zip(time, data[name])
                       if start <= moment <= released]
    result["disturb_mv"] = max(excursions) * 1e3

    # the threshold line, which the readout couples into through its source
    base = value_at(time, data["vth"], start)
    result["vth_kick_mv"] = max(abs(value - base) for moment, value in zip(time, data["vth"])
                                if start <= moment <= released) * 1e3
    return result


# ==========================================================================
# Command line
# ==========================================================================

def path_of(arguments):
    if len(arguments) == 1:
        return Path(arguments[0])
    if arguments:
        raise BusReadError("usage: busread.py [data file]")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BusReadError("no file given and SIGNOFF_DIR is not set")
    return Path(folder) / DATA


def main(arguments=None):
    if arguments is None:
        arguments = sys.argv[1:]
    try:
        result = figures(read(path_of(arguments)))
    except BusReadError as error:
        print(f"busread: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
