# ==========================================================================
# test_busread.py   readouts, addresses and bus times of the busread post script
# ==========================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "busread.py"

spec = importlib.util.spec_from_file_location("busread", SCRIPT)
check = importlib.util.module_from_spec(spec)
sys.path.insert(0, str(SCRIPT.parent))
spec.loader.exec_module(check)

VDD = 3.3
NS = 1e-9
END = 6000


# ==========================================================================
# Data builder
# ==========================================================================

def edge(start, low, high, width=1.0):
    """A ramp from low to high over width ns, starting at start ns."""
    def level(moment):
        if moment <= start:
            return low
        if moment >= start + width:
            return high
        return low + (high - low) * (moment - start) / width
    return level


def steps(*changes, first=0.0):
    """A waveform from (start ns, new level, ramp ns) changes."""
    def level(moment):
        value = first
        for start, new, width in changes:
            if moment >= start:
                value = edge(start, value, new, width)(moment)
        return value
    return level


# A line of address bit b: low from its fall in each case whose row has the
# bit 0, back up after the release of that case's reset.
ROWS = {"a": (0,), "b": (32,), "c": (5, 58)}
STARTS = {"a": 0, "b": 2000, "c": 4000}


def clean(release=60.0, late_line=None, late_by=0.0, two_hit_rise=40.0, rise_at=300.0):
    waves = {"dvdd": lambda moment: VDD}
    waves["mask"] = steps((80, VDD, 1), (2000, 0, 1), (2080, VDD, 1), (4000, 0, 1),
                          (4080, VDD, 1), (5999, VDD, 0))
    waves["col_rst"] = steps((250, VDD, 2), (490, 0, 2), (2250, VDD, 2), (2490, 0, 2),
                             (4250, VDD, 2), (4490, 0, 2), (4750, VDD, 2), (4990, 0, 2))
    for bit in range(7):
        changes = []
        # row 0: every line falls at 85 ns and rises after the reset
        rise = release + (late_by if late_line == bit else 0.0)
        changes += [(85, 0.0, 5), (rise_at, VDD, rise)]
        # row 32: lines whose bit is 0
        if not 32 >> bit & 1:
            changes += [(2085, 0.0, 5), (2500, VDD, release)]
        # rows 5 and 58 together: wired AND until 58 lets go at 4100 ns
        if not 5 >> bit & 1 or not 58 >> bit & 1:
            changes += [(4085, 0.0, 5)]
            if 5 >> bit & 1:
                changes += [(4100, VDD, two_hit_rise)]
            else:
                changes += [(4500, VDD, release)]
        if not 58 >> bit & 1:
            changes += [(4600, 0.0, 5), (5000, VDD, release)]
        waves[f"ab{bit}"] = steps(*changes, first=VDD)
    for name in check.UNHIT:
        waves[name] = lambda moment: 0.6
    waves["vth"] = lambda moment: 0.63
    return waves


def write(path, waves, times=None):
    times = times or [float(step) for step in range(END)]
    names = ["time", *waves]
    lines = [" ".join(names)]
    for moment in times:
        lines.append(" ".join([f"{moment * NS:.9e}"]
                              + [f"{waves[name](moment):.6f}" for name in waves]))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(tmp_path, waves):
    return check.figures(check.read(write(tmp_path / "busread.txt", waves)))


# ==========================================================================
# Figures
# ==========================================================================

def test_clean_record(tmp_path):
    found = figures(tmp_path, clean())
    assert found["readouts"] == 1
    assert found["middle_readouts"] == 1
    assert found["two_hit_readouts"] == 2
    assert found["address_errors"] == 0
    # COL_RST at half swing 251 ns, lines at 70 % 300 + 0.7 x 60 ns
    assert found["release_ns"] == pytest.approx(342 - 251, abs=0.01)
    # MASK at 4080.5 ns, AB0 and AB2 at 70 % 4100 + 0.7 x 40 ns
    assert found["two_hit_ns"] == pytest.approx(4128 - 4080.5, abs=0.01)
    assert found["disturb_mv"] == pytest.approx(0.0, abs=1e-9)


def test_release_just_past_its_limit(tmp_path):
    # 100 ns is the row's limit: 70 % of the rise lands 100.5 ns after COL_RST
    found = figures(tmp_path, clean(release=(351.5 - 300) / 0.7))
    assert found["release_ns"] == pytest.approx(100.5, abs=0.01)


@pytest.mark.parametrize("late", [0, 6])
def test_release_waits_for_the_last_line(tmp_path, late):
    found = figures(tmp_path, clean(late_line=late, late_by=30.0))
    assert found["release_ns"] == pytest.approx(300 + 0.7 * 90 - 251, abs=0.01)


def test_two_hits_just_past_their_limit(tmp_path):
    # 100 ns is the row's limit: AB0 and AB2 reach 70 % 100.5 ns after MASK
    found = figures(tmp_path, clean(two_hit_rise=(100.5 + 4080.5 - 4100) / 0.7))
    assert found["two_hit_ns"] == pytest.approx(100.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(5.0, 2.0), (2.0, 5.0)])
def test_disturb_is_the_largest_excursion_of_any_unhit_row(tmp_path, first, second):
    waves = clean()
    names = check.UNHIT
    waves[names[0]] = steps((200, 0.6 + first * 1e-3, 10), first=0.6)
    waves[names[2]] = steps((300, 0.6 - second * 1e-3, 10), first=0.6)
    assert figures(tmp_path, waves)["disturb_mv"] == pytest.approx(max(first, second), abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(9.0, 4.0), (4.0, 9.0)])
def test_vth_kick_is_the_largest_excursion_either_way(tmp_path, rise, fall):
    waves = clean()
    waves["vth"] = steps((180, 0.63 + rise * 1e-3, 5), (200, 0.63, 5), (250, 0.63 - fall * 1e-3, 5),
                         (270, 0.63, 5), first=0.63)
    assert figures(tmp_path, waves)["vth_kick_mv"] == pytest.approx(max(rise, fall), abs=1e-6)


def test_disturb_after_the_release_does_not_count(tmp_path):
    waves = clean()
    waves[check.UNHIT[1]] = steps((1500, 0.7, 10), first=0.6)
    assert figures(tmp_path, waves)["disturb_mv"] == pytest.approx(0.0, abs=1e-9)


def test_second_readout_and_wrong_address_are_counted(tmp_path):
    waves = clean()
    waves["col_rst"] = steps((250, VDD, 2), (490, 0, 2), (1250, VDD, 2), (1490, 0, 2),
                             (2250, VDD, 2), (2490, 0, 2), (4250, VDD, 2), (4490, 0, 2),
                             (4750, VDD, 2), (4990, 0, 2))
    found = figures(tmp_path, waves)
    assert found["readouts"] == 2
    # the second read of case a finds the released bus, 1111111
    assert found["address_errors"] == 1


def test_middle_row_read_at_a_wrong_address(tmp_path):
    waves = clean()
    # AB5 dragged low by its neighbours while row 32 holds the bus
    line = waves["ab5"]
    waves["ab5"] = lambda moment: 0.5 if 2085 <= moment < 2300 else line(moment)
    assert figures(tmp_path, waves)["address_errors"] == 1


def test_first_read_of_two_hits_must_be_row_5(tmp_path):
    waves = clean()
    # row 58 read first: AB0 and AB2 low, AB1 high at the first COL_RST
    for bit, level in ((0, 0.0), (1, VDD), (2, 0.0), (3, VDD), (4, VDD), (5, VDD)):
        line = waves[f"ab{bit}"]
        waves[f"ab{bit}"] = (lambda line, level: lambda moment:
                             level if 4240 <= moment <= 4260 else line(moment))(line, level)
    assert figures(tmp_path, waves)["address_errors"] == 1


# ==========================================================================
# Inputs that must fail
# ==========================================================================

def test_no_readout_of_row_0_fails(tmp_path):
    waves = clean()
    waves["col_rst"] = steps((2250, VDD, 2), (2490, 0, 2), (4250, VDD, 2), (4490, 0, 2),
                             (4750, VDD, 2), (4990, 0, 2))
    with pytest.raises(check.BusReadError, match="release_ns is undecided"):
        figures(tmp_path, waves)


def test_two_hits_never_settled_count_up_to_the_read(tmp_path):
    found = figures(tmp_path, clean(two_hit_rise=1000.0))
    assert found["two_hit_ns"] == pytest.approx(4251 - 4080.5, abs=0.01)
    assert found["address_errors"] >= 1


def test_line_still_low_at_the_end_of_a_case_fails(tmp_path):
    waves = clean(release=3000.0)
    with pytest.raises(check.BusReadError, match="still low"):
        figures(tmp_path, waves)


def test_mask_rising_twice_fails(tmp_path):
    waves = clean()
    waves["mask"] = steps((80, VDD, 1), (2000, 0, 1), (2080, VDD, 1))
    with pytest.raises(check.BusReadError, match="MASK rises 2 times"):
        figures(tmp_path, waves)


def test_missing_column_fails(tmp_path):
    waves = clean()
    del waves["ab3"]
    with pytest.raises(check.BusReadError, match="no column for ab3"):
        figures(tmp_path, waves)


def test_time_running_back_fails(tmp_path):
    path = write(tmp_path / "busread.txt", clean(), times=[0.0, 2.0, 1.0, 3.0])
    with pytest.raises(check.BusReadError, match="time does not increase"):
        check.read(path)


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("", "empty"),
    ("time mask\n0 x\n", "not a line of numbers"),
])
def test_missing_or_garbled_file_fails(tmp_path, content, message):
    path = tmp_path / "busread.txt"
    if content is not None:
        path.write_text(content)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert message in done.stderr


def test_flat_names_of_the_extraction_are_read(tmp_path):
    waves = clean()
    for name in check.UNHIT:
        waves[name.replace(".out", "_out")] = waves.pop(name)
    assert figures(tmp_path, waves)["readouts"] == 1


def test_address_is_read_before_the_col_rst_edge_lifts_ab0(tmp_path):
    waves = clean()
    line = waves["ab0"]
    # COL_RST rises at 250 ns and lifts AB0 of row 0 to mid level for 3 ns
    waves["ab0"] = lambda moment: 1.6 if 250 <= moment < 253 else line(moment)
    assert figures(tmp_path, waves)["address_errors"] == 0
