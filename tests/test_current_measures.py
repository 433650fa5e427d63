# ==========================================================================
# test_current_measures.py   pixel current of current.sp, COMP high and low
# ==========================================================================

import re
from pathlib import Path

import pytest

from decks import lines_of, printed, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "current.sp"

# the bench moves from COMP high to COMP low at 5 us
SWITCH = 5.0
END    = 10.1


def block(pattern):
    return lines_of(DECK, pattern)


def measures():
    return block(r"^\* A run cut short.*?^print comp_high_ua .*?$")


def supply(high_ua, low_ua):
    """A current sink that takes one value until the switch, then the other."""
    return (f"pwl(0 {high_ua}u {SWITCH}u {high_ua}u {SWITCH + 0.01}u {low_ua}u)")


def run(tmp_path, analog=(3.0, 3.0), digital=(0.0, 0.0), end=END, ammeters=True,
        comp=f"pwl(0 3.3 {SWITCH}u 3.3 {SWITCH + 0.01}u 0)"):
    deck = "\n".join([
        "current measures on made-up supply currents",
        ".param vdd=3.3",
        block(r"^\.csparam t_end .*?^\.csparam supply .*?$"),
        "xpixel anchor fake",
        "ranchor anchor 0 1k",
        ".subckt fake anchor",
        f"vcomp comp 0 {comp}" if comp else "rspare spare anchor 1k",
        "rcomp comp anchor 1meg" if comp else "",
        ".ends fake",
        "vavdd avdd 0 3.3",
        "vdvdd dvdd 0 3.3",
        "vpavdd avdd pavdd 0",
        "vpdvdd dvdd pdvdd 0" if ammeters else "rpdvdd dvdd pdvdd 1",
        f"ianalog pavdd 0 {supply(*analog)}",
        f"idigital pdvdd 0 {supply(*digital)}",
        ".control",
        f"tran 10n {end}u",
        measures(),
        ".endc",
        ".end", ""])
    return simulate(tmp_path, deck)


# --------------------------------------------------------------------------
# Both states and the larger of the two
# --------------------------------------------------------------------------

def test_analog_and_digital_add_up(tmp_path):
    log = run(tmp_path, analog=(3.0, 2.5), digital=(0.25, 0.5))
    assert printed(log, "comp_high_ua") == pytest.approx(3.25, rel=1e-4)
    assert printed(log, "comp_low_ua") == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("high, low", [(5.01, 3.3), (3.3, 5.01)])
def test_just_past_the_limit_in_either_state(tmp_path, high, low):
    log = run(tmp_path, analog=(high, low))
    assert printed(log, "pixel_ua") == pytest.approx(5.01, rel=1e-4)


@pytest.mark.parametrize("high, low", [(4.0, 3.5), (3.5, 4.0)])
def test_larger_state_is_taken(tmp_path, high, low):
    log = run(tmp_path, analog=(high, low))
    assert printed(log, "pixel_ua") == pytest.approx(4.0, rel=1e-4)
    assert printed(log, "comp_high_ua") == pytest.approx(high, rel=1e-4)
    assert printed(log, "comp_low_ua") == pytest.approx(low, rel=1e-4)


# --------------------------------------------------------------------------
# Missing and garbled input
# --------------------------------------------------------------------------

def test_missing_ammeter_fails(tmp_path):
    log = run(tmp_path, ammeters=False)
    assert re.search(r"error", log, re.I)
    assert printed(log, "pixel_ua") is None


def test_missing_comp_fails(tmp_path):
    log = run(tmp_path, comp=None)
    assert re.search(r"error", log, re.I)
    assert printed(log, "pixel_ua") is None


@pytest.mark.parametrize("comp", ["pwl(0 3.3)", "pwl(0 0)", "pwl(0 2.9 5u 2.9 5.01u 0)",
                                  "pwl(0 3.3 5u 3.3 5.01u 0.4)"])
def test_state_not_reached_fails(tmp_path, comp):
    log = run(tmp_path, comp=comp)
    assert re.search(r"error", log, re.I)
    assert printed(log, "pixel_ua") is None


def test_run_cut_short_fails(tmp_path):
    log = run(tmp_path, end=9.0)
    assert re.search(r"error", log, re.I)
    assert printed(log, "pixel_ua") is None
