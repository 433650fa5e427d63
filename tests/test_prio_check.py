# ==========================================================================
# test_prio_check.py   checks of the prio sample post script
# ==========================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "prio_check.py"
CASES = ROOT / "tests" / "cases" / "prio_check"

spec = importlib.util.spec_from_file_location("prio_check", SCRIPT)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

VDD = 3.3
LOW = 0.1 * VDD
HIGH = 0.9 * VDD
JUST = 1e-3


# ==========================================================================
# Sample builders
# ==========================================================================

def sample(high=(), time=0.0, **volts):
    values = {name: 0.0 for name in check.COLUMNS}
    values["time"] = time
    values["dvdd"] = VDD
    for name in high:
        values[name] = VDD
    values.update(volts)
    return values


def truth_sample(inputs, outputs, **volts):
    high = [name for name, bit in zip(check.TRUTH_INPUTS, inputs) if bit == "1"]
    high += [name for name, bit in zip(check.TRUTH_OUTPUTS, outputs) if bit == "1"]
    return sample(high, **volts)


def steps(*lines):
    return [sample(line.split(), time=20e-9 * (index + 1)) for index, line in enumerate(lines)]


def run(arguments, capsys):
    code = check.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def assert_fails(arguments, capsys, reason=""):
    code, out, err = run(arguments, capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("prio_check: ")
    assert reason in err
    assert len(err.splitlines()) == 1


def figures(out):
    return {name: int(value) for name, value in
            (line.split(" = ") for line in out.splitlines())}


# Prefix that leaves the model with a known held state of 0
SETTLE = ("00000", "0000")

# Chain input asserted, so HIT is passed but ADDREN stays low
BLOCKED = "11101"


# ==========================================================================
# Levels
# ==========================================================================

@pytest.mark.parametrize("voltage, logic", [
    (LOW * (1 - JUST), 0),
    (LOW * (1 + JUST), None),
    (HIGH * (1 - JUST), None),
    (HIGH * (1 + JUST), 1),
    (0.0, 0),
    (VDD, 1),
])
def test_level_thresholds(voltage, logic):
    assert check.level(voltage, VDD) == logic


@pytest.mark.parametrize("vdd", [0.0, -1.2])
def test_level_rejects_dead_supply(vdd):
    with pytest.raises(check.PrioError):
        check.level(0.0, vdd)


# ==========================================================================
# Truth table
# ==========================================================================

@pytest.mark.parametrize("voltage, wrong", [
    (LOW * (1 - JUST), 0),
    (LOW * (1 + JUST), 1),
])
def test_output_near_low_threshold(voltage, wrong):
    samples = [truth_sample(*SETTLE), truth_sample(BLOCKED, "1010", t_addren=voltage)]
    assert check.truth(samples) == (1, wrong)


@pytest.mark.parametrize("voltage, wrong", [
    (HIGH * (1 + JUST), 0),
    (HIGH * (1 - JUST), 1),
])
def test_output_near_high_threshold(voltage, wrong):
    samples = [truth_sample(*SETTLE), truth_sample(BLOCKED, "1010", t_pfo=voltage)]
    assert check.truth(samples) == (1, wrong)


@pytest.mark.parametrize("voltage", [LOW * (1 + JUST), HIGH * (1 - JUST)])
def test_undecided_input_fails(voltage):
    samples = [truth_sample(*SETTLE), truth_sample(BLOCKED, "1010", t_pfi=voltage)]
    with pytest.raises(check.PrioError, match="t_pfi undecided"):
        check.truth(samples)


@pytest.mark.parametrize("voltage, outputs", [
    (LOW * (1 - JUST), "0010"),
    (HIGH * (1 + JUST), "1010"),
])
def test_decided_input_near_threshold(voltage, outputs):
    samples = [truth_sample(*SETTLE), truth_sample(BLOCKED, outputs, t_comp=voltage)]
    assert check.truth(samples) == (1, 0)


def test_wrong_then_right_row():
    samples = [truth_sample(*SETTLE), truth_sample(BLOCKED, "1000"),
               truth_sample(BLOCKED, "1010")]
    assert check.truth(samples) == (1, 1)


def test_right_then_wrong_row():
    samples = [truth_sample(*SETTLE), truth_sample(BLOCKED, "1010"),
               truth_sample(BLOCKED, "1000")]
    assert check.truth(samples) == (1, 1)


def test_repeated_row_counted_once():
    samples = [truth_sample(*SETTLE)] + [truth_sample(BLOCKED, "1010")] * 3
    assert check.truth(samples) == (1, 0)


def test_held_state_splits_rows():
    # Same inputs with held state 0 and then 1
    samples = [truth_sample(*SETTLE), truth_sample("11001", "1111"),
               truth_sample("11001", "1111")]
    assert check.truth(samples) == (2, 0)


def test_freeze_holds_expected_state():
    samples = [truth_sample(*SETTLE), truth_sample("11000", "1110"),
               truth_sample("11010", "1110"), truth_sample("01010", "0000"),
               truth_sample("11010", "1000")]
    assert check.truth(samples) == (4, 0)


def test_model_ignores_measured_addren():
    # A stuck-low ADDREN must be wrong again under freeze, because the model
    # keeps its own expected state of 1.
    samples = [truth_sample(*SETTLE), truth_sample("11000", "1000"),
               truth_sample("11010", "1000")]
    assert check.truth(samples) == (2, 2)


def test_freeze_from_unknown_state_fails():
    with pytest.raises(check.PrioError, match="unknown held state"):
        check.truth([truth_sample("11010", "1110")])


def test_first_sample_without_freeze_is_decided():
    # Checked, but no row of the table, because its held state is unknown
    assert check.truth([truth_sample("11000", "1110")]) == (0, 0)


def test_wrong_first_sample_still_counts():
    assert check.truth([truth_sample("11000", "1100")]) == (0, 1)


# ==========================================================================
# Race scoreboard
# ==========================================================================

CLEAN_RACE = (
    "r_mask a_comp b_comp a_hit b_hit a_addren a_pfo b_pfi b_pfo",
    "r_mask a_comp b_comp a_hit b_hit a_addren a_pfo b_pfi b_pfo r_freeze r_latch",
    "r_mask a_comp b_comp a_hit b_hit a_addren a_pfo b_pfi b_pfo r_freeze r_col_rst a_csa_rst",
    "r_mask b_comp b_hit b_addren b_pfo",
    "r_mask b_comp b_hit b_addren b_pfo r_freeze r_latch",
    "r_mask b_comp b_hit b_addren b_pfo r_freeze r_col_rst b_csa_rst",
    "r_mask",
)


def test_race_clean():
    assert check.race(steps(*CLEAN_RACE)) == 0


def test_race_reset_of_cell_not_latched():
    # b is latched, a then takes ADDREN and is reset instead. One error for
    # the reset and one for each hit left unread.
    samples = steps(
        "r_mask b_comp b_hit b_addren b_pfo",
        "r_mask b_comp b_hit b_addren b_pfo r_freeze r_latch",
        "r_mask b_comp b_hit a_comp a_hit a_addren a_pfo b_pfi b_pfo r_freeze",
        "r_mask b_comp b_hit a_comp a_hit a_addren a_pfo b_pfi b_pfo r_freeze r_col_rst a_csa_rst",
        "r_mask",
    )
    assert check.race(samples) == 3


def test_race_latch_with_two_holders():
    # Latch error, a reset against nothing latched, and two unread hits
    samples = steps(
        "r_mask a_comp b_comp a_hit b_hit a_addren b_addren a_pfo b_pfi b_pfo",
        "r_mask a_comp b_comp a_hit b_hit a_addren b_addren a_pfo b_pfi b_pfo r_freeze r_latch",
        "r_mask a_comp b_comp a_hit b_hit a_addren b_addren a_pfo b_pfi b_pfo r_freeze "
        "r_col_rst a_csa_rst b_csa_rst",
        "r_mask",
    )
    assert check.race(samples) == 4


def test_race_latch_with_no_holder():
    assert check.race(steps("r_mask", "r_mask r_latch", "r_mask r_col_rst", "r_mask")) == 1


@pytest.mark.parametrize("extra, errors", [(1, 1), (2, 2)])
def test_race_csa_reset_outside_pulse(extra, errors):
    samples = steps(*CLEAN_RACE, *["r_mask a_csa_rst"] * extra)
    assert check.race(samples) == errors


def test_race_hit_never_read():
    assert check.race(steps("r_mask a_comp a_hit a_addren a_pfo b_pfi b_pfo", "r_mask")) == 1


def test_race_comparator_under_mask_is_no_hit():
    assert check.race(steps("a_comp", "")) == 0


def test_race_pulse_without_latch():
    assert check.race(steps("r_col_rst", "")) == 1


def test_race_pulse_takes_latest_latch():
    samples = steps(
        "r_mask a_comp b_comp a_hit b_hit a_addren a_pfo b_pfi b_pfo r_latch",
        "r_mask a_comp b_comp a_hit b_hit b_addren b_pfo",
        "r_mask a_comp b_comp a_hit b_hit b_addren b_pfo r_latch",
        "r_mask a_comp b_comp a_hit b_hit b_addren b_pfo r_col_rst b_csa_rst",
        "r_mask a_comp b_comp a_hit b_hit",
        "r_mask a_comp b_comp a_hit b_hit r_col_rst a_csa_rst",
        "r_mask",
    )
    assert check.race(samples) == 0


def test_race_pulse_open_at_end_is_judged():
    samples = steps(*CLEAN_RACE[:2], "r_mask a_comp b_comp a_hit b_hit r_col_rst")
    assert check.race(samples) == 3


@pytest.mark.parametrize("name", ["r_latch", "a_pfi", "b_comp", "a_csa_rst", "b_addren"])
def test_race_undecided_level_fails(name):
    samples = steps(*CLEAN_RACE)
    samples[2][name] = 0.5 * VDD
    with pytest.raises(check.PrioError, match=f"{name} undecided"):
        check.race(samples)


# ==========================================================================
# Samples file and command line
# ==========================================================================

def clean_lines():
    return (CASES / "clean.txt").read_text().splitlines()


def write(folder, lines):
    path = folder / "prio_samples.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def drop_column(lines, name):
    index = lines[0].split().index(f"v({name})")
    return [" ".join(field for position, field in enumerate(line.split()) if position != index)
            for line in lines]


def test_clean_file(capsys):
    code, out, err = run([CASES / "clean.txt"], capsys)
    assert (code, err) == (0, "")
    assert out.splitlines() == ["rows_checked = 10", "rows_wrong = 0", "race_errors = 0"]


def test_upper_case_names(tmp_path, capsys):
    lines = clean_lines()
    lines[0] = lines[0].upper()
    code, out, _ = run([write(tmp_path, lines)], capsys)
    assert code == 0
    assert figures(out) == {"rows_checked": 10, "rows_wrong": 0, "race_errors": 0}


def test_time_must_increase(tmp_path, capsys):
    lines = clean_lines()
    lines[3], lines[4] = lines[4], lines[3]
    assert_fails([write(tmp_path, lines)], capsys, "time does not increase")


def test_missing_file(tmp_path, capsys):
    assert_fails([tmp_path / "absent.txt"], capsys, "cannot read")


def test_empty_file(tmp_path, capsys):
    assert_fails([write(tmp_path, [])], capsys, "empty")


def test_binary_file(tmp_path, capsys):
    path = tmp_path / "prio_samples.txt"
    path.write_bytes(b"\x00\xff\xfe\x80 raw\n")
    assert_fails([path], capsys, "not text")


def test_header_without_samples(tmp_path, capsys):
    assert_fails([write(tmp_path, clean_lines()[:1])], capsys, "no samples")


@pytest.mark.parametrize("name", ["b_csa_rst", "dvdd", "r_latch"])
def test_missing_column(tmp_path, capsys, name):
    assert_fails([write(tmp_path, drop_column(clean_lines(), name))], capsys, name)


def test_garbled_line(tmp_path, capsys):
    lines = clean_lines()
    lines[4] = lines[4].replace("e+00", "e+0O", 1)
    assert_fails([write(tmp_path, lines)], capsys, "not a line of numbers")


def test_short_line(tmp_path, capsys):
    lines = clean_lines()
    lines[4] = lines[4].rsplit(maxsplit=1)[0]
    assert_fails([write(tmp_path, lines)], capsys, "fields")


def test_not_finite_value(tmp_path, capsys):
    lines = clean_lines()
    fields = lines[3].split()
    fields[2] = "nan"
    lines[3] = " ".join(fields)
    assert_fails([write(tmp_path, lines)], capsys, "not finite")


def test_dead_supply(tmp_path, capsys):
    lines = clean_lines()
    index = lines[0].split().index("v(dvdd)")
    fields = lines[5].split()
    fields[index] = "0.00000000e+00"
    lines[5] = " ".join(fields)
    assert_fails([write(tmp_path, lines)], capsys, "dvdd")


def test_header_without_time(tmp_path, capsys):
    lines = clean_lines()
    lines[0] = lines[0].replace("time", "clock", 1)
    assert_fails([write(tmp_path, lines)], capsys, "time")


def test_no_path_and_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_fails([], capsys, "SIGNOFF_DIR")


def script(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_script_reads_signoff_folder(tmp_path):
    write(tmp_path, clean_lines())
    result = script(tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout) == {"rows_checked": 10, "rows_wrong": 0, "race_errors": 0}


def test_script_fails_without_samples(tmp_path):
    result = script(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("prio_check: ")
