#!/usr/bin/env python3
# ==========================================================================
# prio_check.py   truth table and race figures from prio samples
# ==========================================================================

import os
import sys
from pathlib import Path

import wrdata

SAMPLES = "prio_samples.txt"

TRUTH_INPUTS  = ("t_comp", "t_mask", "t_pfi", "t_freeze", "t_col_rst")
TRUTH_OUTPUTS = ("t_hit", "t_addren", "t_pfo", "t_csa_rst")

RACE_INPUTS  = ("r_mask", "r_freeze", "r_col_rst", "r_latch", "a_comp", "b_comp", "a_pfi")
RACE_OUTPUTS = ("a_hit", "a_addren", "a_pfo", "a_csa_rst",
                "b_pfi", "b_hit", "b_addren", "b_pfo", "b_csa_rst")
CELLS = ("a", "b")

COLUMNS = ("dvdd",) + TRUTH_INPUTS + TRUTH_OUTPUTS + RACE_INPUTS + RACE_OUTPUTS

LOW  = 0.1
HIGH = 0.9


class PrioError(Exception):
    pass


# ==========================================================================
# Samples file
# ==========================================================================

def parse(path):
    names, rows = wrdata.read(path, PrioError, "samples file")
    if names[0] != "time":
        raise PrioError(f"{path}: header does not start with time")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise PrioError(f"{path}: no column for {' '.join(missing)}")

    samples = []
    last = None
    for number, values in rows:
        sample = dict(zip(names, values))
        if last is not None and sample["time"] <= last:
            raise PrioError(f"{path}:{number}: time does not increase")
        last = sample["time"]
        if sample["dvdd"] <= 0:
            raise PrioError(f"{path}:{number}: dvdd is {sample['dvdd']:g} V")
        samples.append(sample)
    return samples


# ==========================================================================
# Logic levels
# ==========================================================================

def level(voltage, vdd):
    if not vdd > 0:
        raise PrioError(f"supply of {vdd:g} V")
    if voltage <= LOW * vdd:
        return 0
    if voltage >= HIGH * vdd:
        return 1
    return None


def decided(sample, name):
    value = level(sample[name], sample["dvdd"])
    if value is None:
        raise PrioError(f"{name} undecided ({sample[name]:.4g} V) at {sample['time']:.4g} s")
    return value


def measured(sample, name):
    return level(sample[name], sample["dvdd"])


# ==========================================================================
# Truth table of cell t
# ==========================================================================

def expected(comp, mask, pfi, freeze, col_rst, held):
    hit = comp & mask
    if not hit or pfi or not freeze:
        addren = hit & (1 - pfi)
    elif held is None:
        addren = None
    else:
        addren = held
    if addren is None:
        return None
    return {"t_hit": hit, "t_addren": addren, "t_pfo": pfi | addren,
            "t_csa_rst": addren & col_rst}


def truth(samples):
    held = None
    rows = set()
    wrong = set()
    for sample in samples:
        inputs = tuple(decided(sample, name) for name in TRUTH_INPUTS)
        outputs = expected(*inputs, held)
        if outputs is None:
            raise PrioError(f"t_addren depends on an unknown held state "
                            f"at {sample['time']:.4g} s")

        # A sample before the held state is known is checked, but is no row
        row = inputs + (held,)
        if any(measured(sample, name) != value for name, value in outputs.items()):
            wrong.add(row)
        if held is not None:
            rows.add(row)

        # Carry the expected ADDREN, not the measured one, because a faulty
        # hold loop would otherwise steer its own reference.
        held = outputs["t_addren"]
    return len(rows), len(wrong)


# ==========================================================================
# Race scoreboard of cells a and b
# ==========================================================================

UNPAIRED = "unpaired"


class Pulse:
    def __init__(self, latched):
        self.latched = latched
        self.reset = set()

    def judge(self, reads):
        if self.latched == UNPAIRED:
            return 1
        if self.latched is None:
            return 1 if self.reset else 0
        if self.reset != {self.latched}:
            return 1
        reads[self.latched] += 1
        return 0


def race(samples):
    errors = 0
    hits = {cell: 0 for cell in CELLS}
    reads = {cell: 0 for cell in CELLS}
    hitting = {cell: 0 for cell in CELLS}
    events = []
    latching = 0
    pulse = None

    for sample in samples:
        levels = {name: decided(sample, name) for name in RACE_INPUTS + RACE_OUTPUTS}

        # hits
        for cell in CELLS:
            hit = levels[f"{cell}_comp"] & levels["r_mask"]
            if hit and not hitting[cell]:
                hits[cell] += 1
            hitting[cell] = hit

        # latch events
        if levels["r_latch"] and not latching:
            holders = [cell for cell in CELLS if levels[f"{cell}_addren"]]
            if len(holders) != 1:
                errors += 1
            # An event with no single holder is kept as latching nothing, so
            # the pulse after it stays paired with it and must reset no cell.
            events.append(holders[0] if len(holders) == 1 else None)
        latching = levels["r_latch"]

        # reset pulses
        resetting = {cell for cell in CELLS if levels[f"{cell}_csa_rst"]}
        if levels["r_col_rst"]:
            if pulse is None:
                pulse = Pulse(events.pop() if events else UNPAIRED)
            pulse.reset |= resetting
            continue
        if pulse is not None:
            errors += pulse.judge(reads)
            pulse = None
        if resetting:
            errors += 1

    if pulse is not None:
        errors += pulse.judge(reads)
    for cell in CELLS:
        errors += abs(reads[cell] - hits[cell])
    return errors


# ==========================================================================
# Command line
# ==========================================================================

def samples_path(arguments):
    if len(arguments) > 1:
        raise PrioError("usage: prio_check.py [samples file]")
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PrioError("no samples file given and SIGNOFF_DIR is not set")
    return Path(folder) / SAMPLES


def main(arguments=None):
    if arguments is None:
        arguments = sys.argv[1:]
    try:
        samples = parse(samples_path(arguments))
        rows_checked, rows_wrong = truth(samples)
        race_errors = race(samples)
    except PrioError as error:
        print(f"prio_check: {error}", file=sys.stderr)
        return 1

    print(f"rows_checked = {rows_checked}")
    print(f"rows_wrong = {rows_wrong}")
    print(f"race_errors = {race_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
