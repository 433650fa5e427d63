# ==========================================================================
# test_bus_measures.py   address-valid and chain-ripple measures of bus.sp
# ==========================================================================

import re
from pathlib import Path

import pytest

from decks import lines_of, printed, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bus.sp"

VDD = 3.3
LINES = tuple(f"ab{bit}" for bit in range(7))

# times of the bench, ns: MASK crosses half of DVDD half way up its 1 ns edge
MASK = 80.5
END = 120.0


def block(pattern):
    return lines_of(DECK, pattern)


def falling(at, width=1.0):
    """A bus line pulled from DVDD to 0 V, crossing 30 % at `at` ns."""
    start = at - 0.7 * width
    return f"pwl(0 {VDD} {start}n {VDD} {start + width}n 0)"


def rising(at, width=1.0):
    """PFO from 0 V to DVDD, crossing half of DVDD at `at` ns."""
    start = at - 0.5 * width
    return f"pwl(0 0 {start}n 0 {start + width}n {VDD})"


def run(tmp_path, lines=None, pfo=None, mask=f"pwl(0 0 80n 0 81n {VDD})"):
    lines = dict({name: falling(MASK + 10) for name in LINES}, **(lines or {}))
    sources = [f"v{name} {name} 0 {wave}" for name, wave in lines.items() if wave]
    deck = "\n".join([
        "bus measures on made-up waveforms",
        f".param vdd={VDD}",
        block(r"^\.param tinj=.*?$"),
        block(r"^\.csparam t_end .*?^\.csparam low .*?$"),
        f"vmask mask 0 {mask}",
        f"vpfo pfo 0 {pfo or rising(MASK + 15)}",
        *sources,
        ".control",
        block(r"^tran .*?$"),
        block(r"^meas tran t_mask .*?^print valid_ns .*?$"),
        ".endc",
        ".end", ""])
    return simulate(tmp_path, deck)


def figure(log, name):
    value = printed(log, name)
    assert value is not None, f"no {name} in\n{log}"
    return value


# --------------------------------------------------------------------------
# Address valid and chain ripple
# --------------------------------------------------------------------------

def test_window_of_the_bench():
    # the made-up waveforms below put MASK at 80 ns and end at 120 ns
    assert block(r"^\.param tinj=.*?$") == ".param tinj=10n tmask=80n window=40n tend={tmask + window}"


def test_clean_record(tmp_path):
    log = run(tmp_path)
    assert figure(log, "valid_ns") == pytest.approx(10.0, abs=0.05)
    assert figure(log, "ripple_ns") == pytest.approx(15.0, abs=0.05)
    assert figure(log, "capped") == 0


@pytest.mark.parametrize("last", ["ab0", "ab6"])
def test_last_line_in_either_order(tmp_path, last):
    lines = {name: falling(MASK + 5 + bit) for bit, name in enumerate(LINES)}
    if last == "ab0":
        lines = {name: falling(MASK + 11 - bit) for bit, name in enumerate(LINES)}
    lines[last] = falling(MASK + 14.0)
    log = run(tmp_path, lines=lines)
    assert figure(log, "valid_ns") == pytest.approx(14.0, abs=0.05)


@pytest.mark.parametrize("delay", [19.8, 20.2])
def test_address_valid_either_side_of_its_limit(tmp_path, delay):
    log = run(tmp_path, lines={"ab3": falling(MASK + delay)})
    assert figure(log, "valid_ns") == pytest.approx(delay, abs=0.05)


@pytest.mark.parametrize("delay", [19.8, 20.2])
def test_chain_ripple_either_side_of_its_limit(tmp_path, delay):
    log = run(tmp_path, pfo=rising(MASK + delay))
    assert figure(log, "ripple_ns") == pytest.approx(delay, abs=0.05)


def test_slow_fall_is_timed_at_30_percent(tmp_path):
    # 0 V reached 15 ns after the MASK edge, 30 % of DVDD 10.5 ns after it
    log = run(tmp_path, lines={"ab5": f"pwl(0 {VDD} {MASK}n {VDD} {MASK + 15}n 0)"})
    assert figure(log, "valid_ns") == pytest.approx(10.5, abs=0.05)


def test_line_that_stops_short_counts_the_window(tmp_path):
    # a weak pull-down leaves AB2 at 40 % of DVDD: the figure is past the limit
    log = run(tmp_path, lines={"ab2": f"pwl(0 {VDD} {MASK + 5}n {VDD} {MASK + 25}n {0.4 * VDD})"})
    assert figure(log, "valid_ns") == pytest.approx(END - MASK, abs=0.05)
    assert figure(log, "capped") == 1


def test_pfo_that_never_rises_counts_the_window(tmp_path):
    log = run(tmp_path, pfo="0")
    assert figure(log, "ripple_ns") == pytest.approx(END - MASK, abs=0.05)
    assert figure(log, "capped") == 1


@pytest.mark.xfail(reason="bus.sp takes the first fall of a line in the whole run, so a dip "
                          "under 30 % before the MASK edge is timed in place of the fall after it",
                   strict=True)
def test_dip_before_mask_is_not_the_address(tmp_path):
    # AB4 is the last line to fall, 14 ns after MASK
    dip = f"pwl(0 {VDD} 40n {VDD} 41n 0.5 42n {VDD} {MASK + 13.3}n {VDD} {MASK + 14.3}n 0)"
    log = run(tmp_path, lines={"ab4": dip})
    assert figure(log, "valid_ns") == pytest.approx(14.0, abs=0.05)


# --------------------------------------------------------------------------
# Missing and garbled input
# --------------------------------------------------------------------------

def test_missing_line_fails(tmp_path):
    # ngspice goes on past the missing vector, and the error voids the run
    log = run(tmp_path, lines={"ab6": None})
    assert re.search(r"^Warning from checkvalid: vector ab6 is not available", log, re.M)
    assert re.search(r"^Error", log, re.M)


def test_mask_that_never_rises_fails(tmp_path):
    log = run(tmp_path, mask="0")
    assert re.search(r"error", log, re.I)
    assert printed(log, "valid_ns") is None
    assert printed(log, "ripple_ns") is None
