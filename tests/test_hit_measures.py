# ==========================================================================
# test_hit_measures.py   readout count, pedestal and start-up of hit.sp
# ==========================================================================

import re
from pathlib import Path

import pytest

from decks import lines_of, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "hit.sp"

BASELINE = 0.6
RESPONSE = 0.2   # V per fC
GATE     = 1.0

# times of the bench, us
RAMP   = 2.0
MASK   = 22.0
CHARGE = 24.0
END    = 38.0


def block(pattern):
    return lines_of(DECK, pattern)


def timing():
    """The bench's time parameters and the constants that its measures read."""
    return "\n".join([block(r"^\.param tramp=.*?$"), block(r"^\.csparam t_ramp .*?t_end .*?$")])


def startup_measures():
    return block(r"^\* Start-up, from this run.*?^set mask_offset_mv = .*?$")


def hit_measures():
    return block(r"^\* readouts are COL_RST pulses$.*?^print count.*?$")


def pulses(starts):
    points = ["0 0"]
    for start in starts:
        points += [f"{start}u 0", f"{start + 0.001}u 3.3", f"{start + 0.24}u 3.3",
                   f"{start + 0.241}u 0"]
    return " ".join(points)


def run(tmp_path, col_rst="pwl(0 0)", out=f"pwl(0 {BASELINE})", gate=f"pwl(0 {GATE})",
        baseline=BASELINE):
    deck = "\n".join([
        "hit measures on made-up waveforms",
        timing(),
        f"vcol col_rst 0 {col_rst}" if col_rst else "rcol spare 0 1k",
        "xpixel anchor fake",
        "ranchor anchor 0 1k",
        ".subckt fake anchor",
        f"vout out 0 {out}",
        "rout out anchor 1meg",
        f"vg g 0 {gate}" if gate else "rg spare anchor 1k",
        "rg g anchor 1meg" if gate else "",
        ".ends fake",
        ".control",
        f"set baseline = {baseline}" if baseline is not None else "",
        f"set gate = {GATE}",
        "tran 10n $&t_end",
        startup_measures(),
        f"set response = {RESPONSE}",
        "set level = 0.7",
        hit_measures(),
        ".endc",
        ".end", ""])
    return simulate(tmp_path, deck)


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.M)
    assert match, f"no {name} in\n{log}"
    return float(match[1])


def step(before, after, at):
    """OUT or the gate at one value until a time in us, then at another."""
    return f"pwl(0 {before} {at}u {before} {at + 0.01}u {after})"


# --------------------------------------------------------------------------
# Readouts and pedestal
# --------------------------------------------------------------------------

@pytest.mark.parametrize("starts, count", [((), 0), ((CHARGE + 1,), 1),
                                           ((CHARGE + 1, CHARGE + 3), 2)])
def test_readouts_are_counted(tmp_path, starts, count):
    log = run(tmp_path, col_rst=f"pwl({pulses(starts)})")
    assert figure(log, "count") == count


@pytest.mark.parametrize("after", [BASELINE + 0.002, BASELINE - 0.002])
def test_pedestal_of_either_sign(tmp_path, after):
    log = run(tmp_path, out=step(BASELINE, after, CHARGE + 3))
    assert figure(log, "pedestal_fc") == pytest.approx(0.002 / RESPONSE, rel=1e-3)


# --------------------------------------------------------------------------
# Start-up against the baseline of the operating point
# --------------------------------------------------------------------------

@pytest.mark.parametrize("offset, startup", [(0.011, 3.0), (-0.011, 3.0), (0.009, 0.0)])
def test_startup_just_past_and_inside_10_mv(tmp_path, offset, startup):
    log = run(tmp_path, out=step(BASELINE + offset, BASELINE, 5.0))
    assert figure(log, "startup_us") == pytest.approx(startup, abs=0.02)


def test_startup_is_held_to_the_operating_point(tmp_path):
    # OUT settles, but 11 mV above the baseline that the bench is given
    log = run(tmp_path, out=step(BASELINE + 0.05, BASELINE + 0.011, 5.0))
    assert figure(log, "startup_us") == pytest.approx(CHARGE - RAMP, abs=0.02)


@pytest.mark.parametrize("until, startup", [(MASK - 0.5, MASK - 0.5 - RAMP),
                                            (MASK + 0.5, MASK + 0.5 - RAMP)])
def test_startup_runs_on_past_mask(tmp_path, until, startup):
    log = run(tmp_path, out=step(BASELINE + 0.02, BASELINE, until))
    assert figure(log, "startup_us") == pytest.approx(startup, abs=0.02)


def test_startup_ignores_the_charge(tmp_path):
    log = run(tmp_path, out=step(BASELINE, BASELINE + 0.2, CHARGE + 0.1))
    assert figure(log, "startup_us") == 0


@pytest.mark.parametrize("level", [BASELINE + 0.02, BASELINE - 0.02])
def test_offset_when_mask_rises(tmp_path, level):
    log = run(tmp_path, out=step(BASELINE, level, MASK - 1.0))
    assert figure(log, "mask_offset_mv") == pytest.approx(1e3 * (level - BASELINE), abs=0.01)


@pytest.mark.parametrize("offset, ready", [(0.011, 6.0), (-0.011, 6.0), (0.009, 0.0)])
def test_gate_just_past_and_inside_10_mv(tmp_path, offset, ready):
    log = run(tmp_path, gate=step(GATE + offset, GATE, 8.0))
    assert figure(log, "gate_us") == pytest.approx(ready, abs=0.02)
    assert figure(log, "startup_us") == 0


def test_gate_settles_after_out(tmp_path):
    log = run(tmp_path, out=step(BASELINE + 0.02, BASELINE, 5.0),
              gate=step(GATE + 0.02, GATE, 12.0))
    assert figure(log, "startup_us") == pytest.approx(3.0, abs=0.02)
    assert figure(log, "gate_us") == pytest.approx(10.0, abs=0.02)


# --------------------------------------------------------------------------
# Missing input
# --------------------------------------------------------------------------

def test_missing_gate_fails(tmp_path):
    log = run(tmp_path, gate=None)
    assert re.search(r"error", log, re.I)
    assert not re.search(r"^gate_us = ", log, re.M)


def test_missing_reset_line_fails(tmp_path):
    log = run(tmp_path, col_rst=None)
    assert re.search(r"error", log, re.I)
    assert not re.search(r"^count = ", log, re.M)


def test_missing_baseline_fails(tmp_path):
    log = run(tmp_path, baseline=None)
    assert not re.search(r"^startup_us = ", log, re.M)
    assert not re.search(r"^count = ", log, re.M)


def test_garbled_baseline_fails(tmp_path):
    log = run(tmp_path, baseline="nan")
    assert re.search(r"error", log, re.I)
    assert not re.search(r"^startup_us = ", log, re.M)
