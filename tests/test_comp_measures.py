# ==========================================================================
# test_comp_measures.py   supply with COMP high in comp.sp
# ==========================================================================

import re
from pathlib import Path

import pytest

from decks import printed, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "comp.sp"

HALF = 1.65
LOAD = 1e6   # Ohm from the comparator supply, 3.3 uA


def measures():
    """The lines of the comp bench that measure the supply with COMP high."""
    text = DECK.read_text()
    block = re.search(r"^\* The supply with COMP high.*?^end$", text, re.M | re.S)
    assert block, "comp.sp lost its COMP-high block"
    return block[0]


def run(tmp_path, comp):
    deck = "\n".join([
        "comp measures on made-up waveforms",
        "vinp inp 0 dc 0.65 pwl(0 0.65 1u 0.65)",
        "rinp inp 0 1meg",
        "vcavdd cavdd 0 3.3",
        f"rload cavdd 0 {LOAD}",
        f"vcomp comp 0 {comp}" if comp else "rspare spare 0 1k",
        ".control",
        "set threshold = 0.75",
        f"set half = {HALF}",
        measures(),
        ".endc",
        ".end", ""])
    return simulate(tmp_path, deck)


def test_supply_while_comp_stays_high(tmp_path):
    log = run(tmp_path, "pwl(0 3.3)")
    assert printed(log, "supply_high_ua") == pytest.approx(3.3, rel=1e-3)


@pytest.mark.parametrize("dip, shown", [(HALF + 0.01, True), (HALF - 0.01, False)])
def test_dip_just_either_side_of_half(tmp_path, dip, shown):
    comp = f"pwl(0 3.3 0.7u 3.3 0.71u {dip} 0.72u 3.3)"
    value = printed(run(tmp_path, comp), "supply_high_ua")
    assert (value is not None) == shown


def test_dip_outside_the_window_is_not_seen(tmp_path):
    comp = "pwl(0 0 0.4u 0 0.41u 3.3)"
    assert printed(run(tmp_path, comp), "supply_high_ua") == pytest.approx(3.3, rel=1e-3)


def test_comp_low_gives_no_figure(tmp_path):
    assert printed(run(tmp_path, "pwl(0 0)"), "supply_high_ua") is None


def test_missing_comp_node_gives_no_figure(tmp_path):
    assert printed(run(tmp_path, None), "supply_high_ua") is None
