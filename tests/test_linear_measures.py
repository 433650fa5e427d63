# ==========================================================================
# test_linear_measures.py   gain and linearity error of linear.sp
# ==========================================================================

import re
from pathlib import Path

import pytest

from decks import lines_of, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "linear.sp"

BASELINE = 0.6
GAIN     = 0.17   # V per fC
LARGE    = 10


def block(pattern):
    return lines_of(DECK, pattern)


def measures():
    return "\n".join([block(r"^\.param charge=1$"), block(r"^\.csparam large_fc = .*?$"),
                      block(r"^\.control$.*?^\.endc$")])


def response(bend):
    """OUT of a made-up pixel, whose gain at the large charge is 1 + bend times that at 1 fC."""
    top = f"{{{BASELINE} + {GAIN} * charge * (charge > 1.5 ? {1 + bend} : 1)}}"
    return f"pwl(0 {BASELINE} 0.35u {BASELINE} 0.45u {top})"


def run(tmp_path, out=response(0.0), large=LARGE):
    deck = "\n".join([
        "linear measures on made-up waveforms",
        f".param large={large}",
        "xpixel anchor fake",
        "ranchor anchor 0 1k",
        ".subckt fake anchor",
        f"vout out 0 {out}" if out else "rspare spare anchor 1k",
        "rout out anchor 1meg" if out else "",
        ".ends fake",
        measures(),
        ".end", ""])
    return simulate(tmp_path, deck)


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.M)
    assert match, f"no {name} in\n{log}"
    return float(match[1])


# --------------------------------------------------------------------------
# Gains and error
# --------------------------------------------------------------------------

def test_linear_pixel(tmp_path):
    log = run(tmp_path)
    assert figure(log, "gain_small_mv_fc") == pytest.approx(1e3 * GAIN, rel=1e-6)
    assert figure(log, "gain_large_mv_fc") == pytest.approx(1e3 * GAIN, rel=1e-6)
    assert figure(log, "error_pct") == pytest.approx(0, abs=1e-6)
    assert figure(log, "peak_v") == pytest.approx(BASELINE + LARGE * GAIN, rel=1e-6)
    assert figure(log, "baseline_v") == pytest.approx(BASELINE, rel=1e-6)


@pytest.mark.parametrize("bend, error", [(0.051, 5.1), (-0.051, 5.1), (0.049, 4.9),
                                         (-0.049, 4.9)])
def test_error_just_past_and_inside_5_percent(tmp_path, bend, error):
    log = run(tmp_path, out=response(bend))
    assert figure(log, "error_pct") == pytest.approx(error, rel=1e-4)
    assert figure(log, "gain_large_mv_fc") == pytest.approx(1e3 * GAIN * (1 + bend), rel=1e-6)


def test_large_charge_follows_its_parameter(tmp_path):
    log = run(tmp_path, out=response(-0.1), large=14)
    assert figure(log, "error_pct") == pytest.approx(10, rel=1e-4)
    assert figure(log, "peak_v") == pytest.approx(BASELINE + 14 * GAIN * 0.9, rel=1e-6)


# --------------------------------------------------------------------------
# Missing and garbled input
# --------------------------------------------------------------------------

def test_missing_output_fails(tmp_path):
    log = run(tmp_path, out=None)
    assert re.search(r"error", log, re.I)
    assert not re.search(r"^error_pct = ", log, re.M)


def test_flat_output_fails(tmp_path):
    log = run(tmp_path, out=f"pwl(0 {BASELINE})")
    assert re.search(r"error", log, re.I)
    assert not re.search(r"^error_pct = ", log, re.M)


@pytest.mark.parametrize("large", ["0", "nan"])
def test_garbled_charge_fails(tmp_path, large):
    log = run(tmp_path, large=large)
    assert re.search(r"error", log, re.I)
    assert not re.search(r"^error_pct = ", log, re.M)
