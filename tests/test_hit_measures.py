# ==========================================================================
# test_hit_measures.py   readout count, pedestal and start-up of hit.sp
# ==========================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "hit.sp"

BASELINE = 0.6
RESPONSE = 0.2   # V per fC
GATE     = 1.0


def measures():
    """The measuring lines of the hit bench, from the readout count to the print."""
    text = DECK.read_text()
    block = re.search(r"^\* readouts are COL_RST pulses$.*?^print count.*?$", text, re.M | re.S)
    assert block, "hit.sp lost its measuring block"
    return block[0]


def pulses(starts):
    points = ["0 0"]
    for start in starts:
        points += [f"{start}u 0", f"{start + 0.001}u 3.3", f"{start + 0.24}u 3.3",
                   f"{start + 0.241}u 0"]
    return " ".join(points)


def run(tmp_path, col_rst="pwl(0 0)", out="pwl(0 0.6)", gate=f"pwl(0 {GATE})"):
    deck = "\n".join([
        "hit measures on made-up waveforms",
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
        "tran 10n 40u",
        f"set response = {RESPONSE}",
        "set level = 0.7",
        measures(),
        ".endc",
        ".end", ""])
    (tmp_path / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return done.stdout + done.stderr


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.M)
    assert match, f"no {name} in\n{log}"
    return float(match[1])


@pytest.mark.parametrize("starts, count", [((), 0), ((33.0,), 1), ((33.0, 35.0), 2)])
def test_readouts_are_counted(tmp_path, starts, count):
    log = run(tmp_path, col_rst=f"pwl({pulses(starts)})")
    assert figure(log, "count") == count


@pytest.mark.parametrize("after", [BASELINE + 0.002, BASELINE - 0.002])
def test_pedestal_of_either_sign(tmp_path, after):
    out = f"pwl(0 {BASELINE} 35u {BASELINE} 35.1u {after})"
    log = run(tmp_path, out=out)
    assert figure(log, "pedestal_fc") == pytest.approx(0.002 / RESPONSE, rel=1e-3)


@pytest.mark.parametrize("offset, startup", [(0.011, 3.0), (0.009, 0.0)])
def test_startup_just_past_and_inside_10_mv(tmp_path, offset, startup):
    out = f"pwl(0 {BASELINE + offset} 5u {BASELINE + offset} 5.01u {BASELINE})"
    log = run(tmp_path, out=out)
    assert figure(log, "startup_us") == pytest.approx(startup, abs=0.02)


@pytest.mark.parametrize("offset, ready", [(0.011, 6.0), (-0.011, 6.0), (0.009, 0.0)])
def test_gate_just_past_and_inside_10_mv(tmp_path, offset, ready):
    gate = f"pwl(0 {GATE + offset} 8u {GATE + offset} 8.01u {GATE})"
    log = run(tmp_path, gate=gate)
    assert figure(log, "gate_us") == pytest.approx(ready, abs=0.02)
    assert figure(log, "startup_us") == 0


def test_gate_settles_after_out(tmp_path):
    out = f"pwl(0 {BASELINE + 0.02} 5u {BASELINE + 0.02} 5.01u {BASELINE})"
    gate = f"pwl(0 {GATE + 0.02} 12u {GATE + 0.02} 12.01u {GATE})"
    log = run(tmp_path, out=out, gate=gate)
    assert figure(log, "startup_us") == pytest.approx(3.0, abs=0.02)
    assert figure(log, "gate_us") == pytest.approx(10.0, abs=0.02)


def test_missing_gate_fails(tmp_path):
    log = run(tmp_path, gate=None)
    assert re.search(r"error", log, re.I)
    assert not re.search(r"^gate_us = ", log, re.M)


def test_missing_reset_line_fails(tmp_path):
    log = run(tmp_path, col_rst=None)
    assert re.search(r"error", log, re.I)
    assert not re.search(r"^count = ", log, re.M)
