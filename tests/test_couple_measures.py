# ==========================================================================
# test_couple_measures.py   OUT steps of couple.sp as charge
# ==========================================================================

import re
from pathlib import Path

import pytest

from decks import lines_of, printed, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "couple.sp"

BASELINE = 0.6
GAIN     = 0.2   # V per fC

LINES = ["ab0", "ab1", "ab2", "ab3", "ab4", "ab5", "ab6", "col_rst", "freeze", "mask", "pfi"]

# times of the bench, us
START  = 0.5
HALF   = 1.4
SLOT   = 2 * HALF
CHARGE = START + len(LINES) * SLOT
END    = CHARGE + HALF


def block(pattern):
    return lines_of(DECK, pattern)


def timing():
    return "\n".join([block(r"^\.param t_start=.*?$"), block(r"^\.param t_inj=.*?$"),
                      block(r"^\.csparam t_start .*?t_settle .*?$")])


def measures():
    return block(r"^\* response to the charge.*?^print gain_mv_fc coupling_fc$")


def edges(line):
    first = START + LINES.index(line) * SLOT
    return first, first + HALF


def wave(steps=None, charge=1.0, extra=()):
    """OUT as a pwl: steps maps a line to its two steps in fC, extra adds
    (time in us, step in V) pairs, and the charge comes last."""
    events = list(extra)
    for line, (away, back) in (steps or {}).items():
        first, second = edges(line)
        events += [(first, away * GAIN), (second, back * GAIN)]
    events.append((CHARGE, charge * GAIN))
    level = BASELINE
    points = [f"0 {level}"]
    for at, step in sorted(events):
        points.append(f"{at}u {level}")
        level += step
        points.append(f"{at + 0.01}u {level}")
    return "pwl(" + " ".join(points) + ")"


def run(tmp_path, out, end=END):
    deck = "\n".join([
        "couple measures on made-up waveforms",
        timing(),
        "xpixel anchor fake",
        "ranchor anchor 0 1k",
        ".subckt fake anchor",
        f"vout out 0 {out}" if out else "rspare spare anchor 1k",
        "rout out anchor 1meg" if out else "",
        ".ends fake",
        ".control",
        f"tran 10n {end}u",
        measures(),
        ".endc",
        ".end", ""])
    return simulate(tmp_path, deck)


# --------------------------------------------------------------------------
# Steps and the largest
# --------------------------------------------------------------------------

def test_quiet_lines_read_zero(tmp_path):
    log = run(tmp_path, wave())
    assert printed(log, "gain_mv_fc") == pytest.approx(1e3 * GAIN, rel=1e-3)
    for line in LINES:
        assert printed(log, f"{line}_fc") == pytest.approx(0, abs=1e-6)
    assert printed(log, "coupling_fc") == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("charge", [0.051, 0.049])
def test_just_either_side_of_the_limit(tmp_path, charge):
    log = run(tmp_path, wave({"ab3": (charge, -charge)}))
    assert printed(log, "ab3_fc") == pytest.approx(charge, rel=1e-3)
    assert printed(log, "coupling_fc") == pytest.approx(charge, rel=1e-3)


@pytest.mark.parametrize("first, last", [(0.04, 0.03), (0.03, 0.04)])
def test_largest_line_is_taken(tmp_path, first, last):
    log = run(tmp_path, wave({"ab1": (first, -first), "pfi": (last, -last)}))
    assert printed(log, "ab1_fc") == pytest.approx(first, rel=1e-3)
    assert printed(log, "pfi_fc") == pytest.approx(last, rel=1e-3)
    assert printed(log, "coupling_fc") == pytest.approx(0.04, rel=1e-3)


@pytest.mark.parametrize("away, back", [(0.045, -0.02), (0.02, -0.045)])
def test_larger_edge_of_a_line_is_taken(tmp_path, away, back):
    log = run(tmp_path, wave({"freeze": (away, back)}))
    assert printed(log, "freeze_fc") == pytest.approx(0.045, rel=1e-3)


def test_negative_step_reads_its_magnitude(tmp_path):
    log = run(tmp_path, wave({"col_rst": (-0.06, 0.06)}))
    assert printed(log, "col_rst_fc") == pytest.approx(0.06, rel=1e-3)
    assert printed(log, "coupling_fc") == pytest.approx(0.06, rel=1e-3)


def test_glitch_that_settles_is_not_counted(tmp_path):
    # 0.5 fC for 300 ns after the MASK edge, gone before OUT is read again
    first, _ = edges("mask")
    log = run(tmp_path, wave(extra=[(first, 0.5 * GAIN), (first + 0.3, -0.5 * GAIN)]))
    assert printed(log, "mask_fc") == pytest.approx(0, abs=1e-6)


# --------------------------------------------------------------------------
# Missing and garbled input
# --------------------------------------------------------------------------

def test_missing_out_fails(tmp_path):
    log = run(tmp_path, None)
    assert re.search(r"error", log, re.I)
    assert not re.search(r"_fc = ", log)


@pytest.mark.parametrize("charge", [0.0, -1.0])
def test_flat_or_inverted_response_fails(tmp_path, charge):
    log = run(tmp_path, wave({"ab0": (0.1, -0.1)}, charge=charge))
    assert re.search(r"error", log, re.I)
    assert not re.search(r"_fc = ", log)


def test_run_cut_short_fails(tmp_path):
    log = run(tmp_path, wave({"ab0": (0.1, -0.1)}), end=CHARGE + 1.1)
    assert re.search(r"error", log, re.I)
    assert not re.search(r"_fc = ", log)
