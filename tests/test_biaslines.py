# ==========================================================================
# test_biaslines.py   checks of the bias line settling post script
# ==========================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "biaslines.py"
CASES = ROOT / "tests" / "cases" / "biaslines"

spec = importlib.util.spec_from_file_location("biaslines", SCRIPT)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

VDD = 3.3
TOLERANCE = 0.010
JUST = 0.0005
FINAL = {"avdd": VDD, "vbn": 2.5, "vbp": 1.87, "vbpu": 2.08, "vcas": 0.99, "vrep": 0.58,
         "vfb": 1.0, "vbr": 1.7, "vrst": 1.95}
NAMES = ("avdd",) + check.LINES


# ==========================================================================
# Data builders
# ==========================================================================

def ramp(**offsets):
    """Samples at 0 to 6 us, supply ramp over 2 us, each line at its final
    value from 2 us on plus the offsets given as {time in us: volts}."""
    columns = {"scale": [1e-6 * step for step in range(7)]}
    for name in NAMES:
        columns[name] = [FINAL[name] * min(1.0, step / 2) for step in range(7)]
    for name, moved in offsets.items():
        for step, offset in moved.items():
            columns[name][step] += offset
    return columns


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_ramp(path, columns):
    header = ["time"] + [f"v({name})" for name in NAMES]
    rows = zip(columns["scale"], *(columns[name] for name in NAMES))
    return write(path, header, rows)


def write_final(path, values=FINAL, points=1):
    header = ["avdd"] + [f"v({name})" for name in NAMES]
    return write(path, header, [[values["avdd"]] + [values[name] for name in NAMES]] * points)


def run(arguments, capsys):
    code = check.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def assert_fails(arguments, capsys, reason=""):
    code, out, err = run(arguments, capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("biaslines: ")
    assert reason in err
    assert len(err.splitlines()) == 1


def figures(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines())}


# ==========================================================================
# Settling
# ==========================================================================

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, settled", [
    (TOLERANCE + JUST, True),
    (TOLERANCE - JUST, False),
])
def test_band_edge_from_either_side(sign, offset, settled):
    result = check.figures(ramp(vfb={4: sign * offset}), FINAL)
    if settled:
        # off at 4 us, inside at 5 us: the band edge lies just past 4 us
        share = JUST / (TOLERANCE + JUST)
        assert result["vfb_settle_us"] == pytest.approx(2 + share)
    else:
        assert result["vfb_settle_us"] == 0


def test_crossing_is_interpolated():
    # 50 mV at 3 us to 5 mV at 4 us crosses the 10 mV edge at 3 + 40/45 us
    result = check.figures(ramp(vfb={3: 0.05, 4: 0.005}), FINAL)
    assert result["vfb_settle_us"] == pytest.approx(1 + 40 / 45)


def test_crossing_through_the_band():
    # 30 mV high, then 30 mV low: the line comes back through the lower edge
    result = check.figures(ramp(vbr={3: 0.03, 4: -0.03}), FINAL)
    assert result["vbr_settle_us"] == pytest.approx(2 + 2 / 3)


def test_excursion_during_the_ramp_is_not_counted():
    result = check.figures(ramp(vfb={1: 0.5}), FINAL)
    assert result["vfb_settle_us"] == 0


@pytest.mark.parametrize("first, second", [("vfb", "vbr"), ("vbr", "vfb")])
def test_worst_line_in_either_order(first, second):
    result = check.figures(ramp(**{first: {3: 0.05}, second: {4: 0.05}}), FINAL)
    assert result[f"{first}_settle_us"] == pytest.approx(1 + 40 / 50)
    assert result[f"{second}_settle_us"] == pytest.approx(2 + 40 / 50)
    assert result["settle_us"] == result[f"{second}_settle_us"]


def test_slow_ramp_counts_from_its_end():
    # the same samples with every time scaled from a 2 us ramp to a 1 ms one
    columns = ramp(vbr={4: 0.05})
    columns["scale"] = [500 * moment for moment in columns["scale"]]
    result = check.figures(columns, FINAL)
    assert result["vbr_settle_us"] == pytest.approx(500 * (2 + 40 / 50))


def test_line_off_at_the_end_fails():
    with pytest.raises(check.BiasLinesError, match="vrst is still \\+11.0 mV off"):
        check.figures(ramp(vrst={6: 0.011}), FINAL)


@pytest.mark.parametrize("short, found", [(check.SUPPLY_UP - JUST / 10, 2.0),
                                          (check.SUPPLY_UP + JUST / 10, 3.0)])
def test_ramp_end_just_inside_and_past(short, found):
    columns = ramp(avdd={2: -short})
    assert check.ramp_end(columns["scale"], columns["avdd"], VDD) == pytest.approx(found * 1e-6)


def test_supply_that_never_arrives_fails():
    columns = ramp()
    with pytest.raises(check.BiasLinesError, match="never reaches"):
        check.ramp_end(columns["scale"], columns["avdd"], VDD + 0.1)


# ==========================================================================
# Files and command line
# ==========================================================================

def test_clean_case(capsys):
    code, out, err = run([CASES / "ramp.txt", CASES / "final.txt"], capsys)
    assert code == 0
    assert err == ""
    result = figures(out)
    assert list(result) == [f"{name}_settle_us" for name in check.LINES] + ["settle_us"]
    assert result["vfb_settle_us"] == pytest.approx(1.889, abs=1e-3)
    assert result["vbr_settle_us"] == pytest.approx(1.8, abs=1e-3)
    assert result["settle_us"] == pytest.approx(1.889, abs=1e-3)


def test_garbled_ramp_fails(capsys):
    assert_fails([CASES / "ramp_garbled.txt", CASES / "final.txt"], capsys,
                 "not a line of numbers")


def test_two_operating_points_fail(capsys):
    assert_fails([CASES / "ramp.txt", CASES / "final_two_points.txt"], capsys,
                 "2 operating points")


def test_missing_file_fails(tmp_path, capsys):
    assert_fails([CASES / "ramp.txt", tmp_path / "absent.txt"], capsys, "cannot read")


def test_empty_file_fails(tmp_path, capsys):
    (tmp_path / "ramp.txt").write_text("")
    assert_fails([tmp_path / "ramp.txt", CASES / "final.txt"], capsys, "empty")


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "ramp.txt"
    path.write_text(CASES.joinpath("ramp.txt").read_text().replace("v(vbr)", "v(other)", 1))
    assert_fails([path, CASES / "final.txt"], capsys, "no column for vbr")


def test_short_row_fails(tmp_path, capsys):
    text = CASES.joinpath("ramp.txt").read_text().splitlines()
    text[3] = text[3].rsplit(maxsplit=1)[0]
    path = tmp_path / "ramp.txt"
    path.write_text("\n".join(text) + "\n")
    assert_fails([path, CASES / "final.txt"], capsys, ":4: 9 fields")


def test_value_that_is_not_finite_fails(tmp_path, capsys):
    values = dict(FINAL, vfb=float("nan"))
    assert_fails([CASES / "ramp.txt", write_final(tmp_path / "final.txt", values)], capsys,
                 "not finite")


def test_time_going_back_fails(tmp_path, capsys):
    columns = ramp()
    columns["scale"][4] = columns["scale"][3]
    path = write_ramp(tmp_path / "ramp.txt", columns)
    assert_fails([path, write_final(tmp_path / "final.txt")], capsys, "does not increase")


def test_header_without_samples_fails(tmp_path, capsys):
    path = write_final(tmp_path / "final.txt", points=0)
    assert_fails([CASES / "ramp.txt", path], capsys, "no samples")


def test_one_argument_fails(capsys):
    assert_fails([CASES / "ramp.txt"], capsys, "usage")


def test_signoff_folder_is_read(tmp_path):
    write_ramp(tmp_path / check.RAMP, ramp(vbr={3: 0.05}))
    write_final(tmp_path / check.FINAL)
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0
    assert figures(done.stdout)["settle_us"] == pytest.approx(1.8)


def test_no_signoff_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr
