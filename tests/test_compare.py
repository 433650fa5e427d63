# ==========================================================================
# test_compare.py   predictions against written sign-off and schematic runs
# ==========================================================================

import copy
import json
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from kospixelsizer import cli, compare, equations
from kospixelsizer import sizes as sizes_file
from kospixelsizer.compare import (NO_PREDICTION, NOT_MEASURED, OFF, SCHEMATIC_ONLY, WITHIN,
                                   CompareError)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"

PREDICTED = CASES / "predicted.sizes.toml"
EXTRACTED = CASES / "extracted"
SCHEMATIC = CASES / "schematic.csv"
VALUES    = EXTRACTED / "spec" / "values.csv"

CORNERS = ["tt", "ss_hot", "ff_cold"]
DIGEST  = "0" * 64

# Written out here rather than taken from the module, so a wrong constant shows
EPS0_FF_UM = 8.8541878128e-3
PLATE_FF   = EPS0_FF_UM * 3.9 * 3 * 80 / 2.5                      # 3.315
FRINGE_FF  = EPS0_FF_UM * 3.9 * 80 / math.pi * math.log(3)         # 0.966
CINJ_FF    = PLATE_FF + 2 * FRINGE_FF                              # 5.247


def predicted_tables():
    return tomllib.loads(PREDICTED.read_text())["predicted"]


def extracted_values(text=None):
    return compare.read_values(VALUES.read_text() if text is None else text, "values")


def schematic_values():
    return compare.read_schematic(SCHEMATIC)


def by_key(comparisons):
    return {(item.figure, item.corner): item for item in comparisons}


def run_copy(tmp_path, values=None, report=None):
    """The extracted case copied, with its values or report replaced."""
    folder = tmp_path / "run"
    shutil.copytree(EXTRACTED, folder)
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    if report is not None:
        (folder / "report.json").write_text(json.dumps(report))
    return folder


def report_with(**changes):
    report = json.loads((EXTRACTED / "report.json").read_text())
    report.update(changes)
    return report


def edited(line_start, new_line):
    lines = VALUES.read_text().splitlines(keepends=True)
    hits = [index for index, line in enumerate(lines) if line.startswith(line_start)]
    assert len(hits) == 1
    lines[hits[0]] = new_line
    return "".join(lines)


def quiet(line):
    pass


# ==========================================================================
# Fixtures
# ==========================================================================

@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(autouse=True)
def design(monkeypatch):
    """The case sizes hold predictions only, so no netlist can be made from them."""
    monkeypatch.setattr(compare, "design_digest", lambda sizes: DIGEST)
    monkeypatch.setattr(compare, "stale_netlists", lambda sizes, folder=None: [])


# ==========================================================================
# Test capacitance
# ==========================================================================

def test_injection_estimate():
    assert equations.sidewall_plate_ff(3, 80, 2.5) == pytest.approx(PLATE_FF, rel=1e-9)
    assert equations.sidewall_fringe_ff(80, 2.5, 2.5) == pytest.approx(FRINGE_FF, rel=1e-9)
    assert equations.injection_cap_ff(3, 80, 2.5, 2.5) == pytest.approx(CINJ_FF, rel=1e-9)
    assert compare.hand_injection_cap_ff() == pytest.approx(CINJ_FF, rel=1e-9)


def test_injection_estimate_lies_in_the_planned_range():
    assert 3 <= PLATE_FF < CINJ_FF <= 6


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan])
def test_injection_estimate_refuses_bad_geometry(bad):
    with pytest.raises(ValueError):
        equations.injection_cap_ff(3, 80, bad, 2.5)


@pytest.mark.parametrize("extracted, verdict", [
    (CINJ_FF / 1.49, WITHIN),
    (CINJ_FF / 1.51, OFF),
    (CINJ_FF * 1.49, WITHIN),
    (CINJ_FF * 1.51, OFF),
    (-0.0011, OFF),
])
def test_injection_cap_against_the_extracted_row(extracted, verdict):
    values = extracted_values(edited("injection_cap,tt",
                                     f"injection_cap,tt cdet=1e-13,{extracted!r},fF,layout\n"))
    found = by_key(compare.compare(predicted_tables(), values, schematic_values(), CORNERS))
    item = found[("cinj_ff", "tt")]
    assert item.predicted == pytest.approx(CINJ_FF, rel=1e-9)
    assert item.extracted == extracted
    assert item.verdict == verdict
    assert bool(item.problems) is (verdict != WITHIN)
    assert found[("cinj_ff", "ss_hot")].verdict == WITHIN


# ==========================================================================
# Ratio limit
# ==========================================================================

@pytest.mark.parametrize("predicted, measured, within", [
    (1.5, 1.0, True),
    (1.51, 1.0, False),
    (2 / 3, 1.0, True),
    (0.66, 1.0, False),
    (-1.5, -1.0, True),
    (-1.51, -1.0, False),
])
def test_ratio_limit(predicted, measured, within):
    quotient, agreed = compare.judge(predicted, measured)
    assert agreed is within
    assert quotient == pytest.approx(predicted / measured)


@pytest.mark.parametrize("predicted, measured, within", [
    (1.0, -1.0, False),
    (0.0, 1e-6, False),
    (1e-6, 0.0, False),
    (0.0, 0.0, True),
    (math.nan, 1.0, False),
    (1.0, math.inf, False),
])
def test_sign_zero_and_not_a_number(predicted, measured, within):
    assert compare.judge(predicted, measured)[1] is within


@pytest.mark.parametrize("factor, verdict", [
    (1.5, WITHIN),
    (1.51, OFF),
    (0.667, WITHIN),
    (0.66, OFF),
])
def test_ratio_edges_for_every_figure(factor, verdict):
    """Extracted values set to the predictions over factor, at every corner."""
    predicted = predicted_tables()
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for figure in compare.FIGURES:
            value = (compare.hand_injection_cap_ff() if figure.name == "cinj_ff"
                     else predicted[corner][figure.name])
            lines.append(f"{figure.row},{compare.where(figure, corner)},{value / factor!r},"
                         f"{figure.unit},layout")
    comparisons = compare.compare(predicted, extracted_values("\n".join(lines) + "\n"),
                                  schematic_values(), CORNERS)
    assert len(comparisons) == len(CORNERS) * len(compare.FIGURES)
    assert {item.verdict for item in comparisons} == {verdict}
    for item in comparisons:
        assert item.extracted_ratio == pytest.approx(factor)
        assert bool(item.problems) is (verdict == OFF)


# ==========================================================================
# Order
# ==========================================================================

def test_order_of_the_values_does_not_matter():
    lines = VALUES.read_text().splitlines(keepends=True)
    reversed_text = lines[0] + "".join(reversed(lines[1:]))
    forward = compare.compare(predicted_tables(), extracted_values(), schematic_values(), CORNERS)
    backward = compare.compare(predicted_tables(), extracted_values(reversed_text),
                               schematic_values(), CORNERS)
    assert forward == backward


@pytest.mark.parametrize("first, second", [(1.4, 1.2), (1.2, 1.4), (1 / 1.4, 1.2),
                                           (1.2, 1 / 1.4)])
def test_largest_error_in_both_orders(first, second):
    items = [compare.Comparison("gain_mv_fc", "tt", "mV/fC", predicted=first, extracted=1.0),
             compare.Comparison("rise_ns", "ss_hot", "ns", predicted=second, extracted=1.0)]
    worst, factor = compare.largest_error(items, "extracted")
    assert factor == pytest.approx(1.4)
    assert worst.figure == ("gain_mv_fc" if abs(first - 1.2) > 1e-9 else "rise_ns")
    assert compare.largest_error(list(reversed(items)), "extracted")[0] is worst


def test_largest_error_skips_figures_without_a_ratio():
    items = [compare.Comparison("gain_mv_fc", "tt", "mV/fC", predicted=1.0, extracted=-1.0),
             compare.Comparison("rise_ns", "tt", "ns", predicted=1.0, extracted=None),
             compare.Comparison("enc_e", "tt", "e-", predicted=1.1, extracted=1.0)]
    assert compare.largest_error(items, "extracted")[0].figure == "enc_e"
    assert compare.largest_error(items[:2], "extracted") is None


# ==========================================================================
# Values that cannot be compared
# ==========================================================================

def test_schematic_only_row_fails():
    values = extracted_values(edited("charge_gain,tt",
                                     "charge_gain,tt cdet=1e-13,191.9,mV/fC,schematic\n"))
    found = by_key(compare.compare(predicted_tables(), values, schematic_values(), CORNERS))
    item = found[("gain_mv_fc", "tt")]
    assert item.verdict == SCHEMATIC_ONLY
    assert item.extracted is None
    assert "only the schematic value of row charge_gain" in item.problems[0]
    assert found[("gain_mv_fc", "ss_hot")].verdict == WITHIN


def test_missing_row_fails():
    values = extracted_values(edited("csa_rise,ss_hot", ""))
    item = by_key(compare.compare(predicted_tables(), values, schematic_values(),
                                  CORNERS))[("rise_ns", "ss_hot")]
    assert item.verdict == NOT_MEASURED
    assert "no value of row csa_rise at ss_hot cdet=1e-13" in item.problems[0]


def test_value_printed_twice_fails():
    values = extracted_values(VALUES.read_text() + "enc,tt cdet=1e-13,82.0,e-,layout\n")
    item = by_key(compare.compare(predicted_tables(), values, schematic_values(),
                                  CORNERS))[("enc_e", "tt")]
    assert item.verdict == NOT_MEASURED
    assert "2 values of row enc" in item.problems[0]


def test_bare_electrode_value_is_never_used_in_place():
    values = extracted_values(edited("enc,ff_cold", ""))
    item = by_key(compare.compare(predicted_tables(), values, schematic_values(),
                                  CORNERS))[("enc_e", "ff_cold")]
    assert item.verdict == NOT_MEASURED


def test_unparsed_value_fails():
    values = extracted_values(edited("pixel_current,tt", "pixel_current,tt,3.1uA,uA,layout\n"))
    item = by_key(compare.compare(predicted_tables(), values, schematic_values(),
                                  CORNERS))[("pixel_ua", "tt")]
    assert item.verdict == NOT_MEASURED
    assert "unparsed value '3.1uA'" in item.problems[0]


@pytest.mark.parametrize("line, message", [
    ("reset_pedestal,tt,0.0102,fC\n", "4 fields"),
    ("reset_pedestal,tt,0.0102,fC,extracted,x\n", "6 fields"),
    ("reset_pedestal,tt,0.0102,fC,spice\n", "unknown netlist"),
    ("reset_pedestal,at tt,0.0102,fC,layout\n", "unparsed place"),
])
def test_garbled_line_is_refused(line, message):
    with pytest.raises(CompareError, match=message):
        extracted_values(edited("reset_pedestal,tt", line))


def test_garbled_header_is_refused():
    with pytest.raises(CompareError, match="line 1: not the header"):
        extracted_values("row;where;value;unit;netlist\n")


def test_missing_prediction_fails():
    predicted = predicted_tables()
    del predicted["ss_hot"]["enc_e"]
    del predicted["ff_cold"]
    found = by_key(compare.compare(predicted, extracted_values(), schematic_values(), CORNERS))
    assert found[("enc_e", "ss_hot")].verdict == NO_PREDICTION
    assert "holds no number" in found[("enc_e", "ss_hot")].problems[0]
    assert "no [predicted.ff_cold] table" in found[("gain_mv_fc", "ff_cold")].problems[0]
    assert found[("cinj_ff", "ff_cold")].verdict == WITHIN


def test_missing_schematic_value_fails_but_is_not_judged():
    schematic = schematic_values()
    schematic.values = [value for value in schematic.values
                        if not (value.row == "enc" and value.corner == "tt")]
    item = by_key(compare.compare(predicted_tables(), extracted_values(), schematic,
                                  CORNERS))[("enc_e", "tt")]
    assert item.verdict == WITHIN
    assert "the schematic run holds no value of row enc" in item.problems[0]


# ==========================================================================
# Sign-off run
# ==========================================================================

def test_case_run_is_read():
    report, values = compare.read_run(EXTRACTED)
    assert report["verdict"] == "OPEN"
    assert {value.netlist for value in values} == {"layout"}


def test_missing_values_file_fails(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(CompareError, match="values.csv is missing"):
        compare.read_run(folder)


def test_missing_report_fails(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(CompareError, match="no sign-off run"):
        compare.read_run(folder)


@pytest.mark.parametrize("changes, message", [
    ({"verdict": "PARTIAL"}, "not a full sign-off run"),
    ({"verdict": "ERROR"}, "not a full sign-off run"),
    ({"not_run": ["drc"]}, "left out drc"),
    ({"early": True}, "left out"),
    ({"name": "crossings"}, "not of signoff/column.toml"),
    ({"checks": {"spec": {"status": "error"}}}, "spec check did not run"),
    ({"checks": {}}, "spec check did not run"),
])
def test_not_a_full_run_fails(tmp_path, changes, message):
    folder = run_copy(tmp_path, report=report_with(**changes))
    with pytest.raises(CompareError, match=message):
        compare.read_run(folder)


def test_garbled_report_fails(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "report.json").write_text('{"verdict": "OPEN",')
    with pytest.raises(CompareError, match="not JSON"):
        compare.read_run(folder)


def test_changed_inputs_are_named():
    digest = "f" * 64
    report = report_with(inputs={"tests/cases/compare/predicted.sizes.toml": digest,
                                 "tests/cases/compare/gone.spice": digest})
    changed = compare.changed_inputs(report)
    assert changed == ["tests/cases/compare/gone.spice is missing here",
                       "tests/cases/compare/predicted.sizes.toml has changed since the run"]
    assert compare.changed_inputs(report_with(inputs={})) == []
    assert compare.changed_inputs(report_with(inputs=None)) == ["the report lists no inputs"]


# ==========================================================================
# Schematic values
# ==========================================================================

def test_schematic_case_is_read():
    schematic = schematic_values()
    assert schematic.provenance["netlists"] == [DIGEST]
    assert len(schematic.provenance["command"]) == 3
    assert len(schematic.values) == 18


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "first line"),
    (lambda lines: lines[:1] + ["# seed 1\n"] + lines[1:], "unparsed line"),
    (lambda lines: [line for line in lines if not line.startswith("# netlists")],
     "does not record its netlists"),
    (lambda lines: lines + ["enc,tt cdet=1e-13,68.4,e-,layout\n"], "line 27: unknown netlist"),
])
def test_garbled_schematic_values_are_refused(tmp_path, change, message):
    path = tmp_path / "schematic.csv"
    path.write_text("".join(change(SCHEMATIC.read_text().splitlines(keepends=True))))
    with pytest.raises(CompareError, match=message):
        compare.read_schematic(path)


def test_simulation_writes_the_schematic_values(monkeypatch, tmp_path):
    text = (CASES / "sim_tt.csv").read_text()
    ran = []

    def simulate(corner):
        ran.append(corner)
        return text.replace("tt", corner)

    monkeypatch.setattr(compare, "signoff_sim", simulate)
    path = tmp_path / "schematic.csv"
    compare.simulate({}, PREDICTED, path, tmp_path / "predictions.rst", quiet)
    assert ran == CORNERS
    assert path.read_text().splitlines()[0] == compare.GENERATED
    schematic = compare.read_schematic(path)
    assert schematic.provenance["netlists"] == [DIGEST]
    assert [command.split("--corner ")[1].split()[0]
            for command in schematic.provenance["command"]] == CORNERS
    found = by_key(compare.compare(predicted_tables(), extracted_values(), schematic, CORNERS))
    assert found[("gain_mv_fc", "ff_cold")].schematic == 191.9
    assert all(not item.problems for item in found.values())


@pytest.mark.parametrize("output, message", [
    (CompareError("signoff sim exited with 2"), "exited with 2"),
    ("row,where,value,unit,netlist\nenc,tt cdet=1e-13,68.4,e-,layout\n", "unknown netlist"),
    ("row,where,value\n", "not the header"),
])
def test_failed_simulation_writes_nothing(monkeypatch, tmp_path, output, message):
    def simulate(corner):
        if isinstance(output, Exception):
            raise output
        return output

    monkeypatch.setattr(compare, "signoff_sim", simulate)
    path = tmp_path / "schematic.csv"
    with pytest.raises(CompareError, match=message):
        compare.simulate({}, PREDICTED, path, tmp_path / "predictions.rst", quiet)
    assert not path.exists()


def test_design_digest_follows_the_netlists(monkeypatch):
    monkeypatch.undo()
    monkeypatch.chdir(ROOT)
    sizes = sizes_file.load(sizes_file.DEFAULT)
    digest = compare.design_digest(sizes)
    assert len(digest) == 64
    assert compare.design_digest(copy.deepcopy(sizes)) == digest

    changed = copy.deepcopy(sizes)
    changed["csa"]["input"]["w"] += 0.5
    assert compare.design_digest(changed) != digest


# ==========================================================================
# Command
# ==========================================================================

def test_case_run_passes_and_writes_the_datasheet(tmp_path):
    out = tmp_path / "predictions.rst"
    lines = []
    assert compare.run(PREDICTED, out, EXTRACTED, SCHEMATIC, printer=lines.append) == 0
    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith("..") and "Generated by kospixelsizer compare" in first
    for corner in CORNERS:
        assert f"1.{CORNERS.index(corner) + 1} {corner}\n" in text
    assert "Every prediction is within a factor of 1.5" in text
    assert lines[-1].startswith("compare PASS: 18 of 18 predictions")
    for figure in ("tau_ns", "a0", "baseline_mv"):
        assert f"   * - {figure}\n" in text


def test_schematic_only_run_fails_and_says_so(tmp_path, capsys):
    values = VALUES.read_text().replace(",layout\n", ",schematic\n")
    folder = run_copy(tmp_path, values=values)
    out = tmp_path / "predictions.rst"
    assert compare.run(PREDICTED, out, folder, SCHEMATIC) == 1
    captured = capsys.readouterr()
    assert captured.err.count("holds only the schematic value") == 18
    assert "compare FAIL: 0 of 18" in captured.out
    assert "18 schematic only" in captured.out
    assert SCHEMATIC_ONLY in out.read_text()


def test_missing_schematic_values_fail_the_run(tmp_path, capsys):
    out = tmp_path / "predictions.rst"
    assert compare.run(PREDICTED, out, EXTRACTED, tmp_path / "none.csv", printer=quiet) == 1
    assert "none.csv is missing" in capsys.readouterr().err
    assert "No schematic figures could be read" in out.read_text()


def test_stale_schematic_values_fail_the_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(compare, "design_digest", lambda sizes: "1" * 64)
    out = tmp_path / "predictions.rst"
    assert compare.run(PREDICTED, out, EXTRACTED, SCHEMATIC, printer=quiet) == 1
    assert "simulated from other netlists" in capsys.readouterr().err


def test_run_without_a_report_writes_nothing(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "report.json").unlink()
    out = tmp_path / "predictions.rst"
    assert compare.run(PREDICTED, out, folder, SCHEMATIC, printer=quiet) == 1
    assert not out.exists()


def test_sizes_without_predictions_fail_first(tmp_path):
    out = tmp_path / "predictions.rst"
    status = compare.run(CASES / "no_predicted.sizes.toml", out, EXTRACTED, SCHEMATIC,
                         printer=quiet)
    assert status == 1 and not out.exists()


def test_command_exits_non_zero(tmp_path):
    out = tmp_path / "predictions.rst"
    folder = run_copy(tmp_path, values=edited("enc,tt", "enc,tt cdet=1e-13,40.0,e-,layout\n"))
    with pytest.raises(SystemExit) as stop:
        cli.main(["compare", "--sizes", str(PREDICTED), "--run", str(folder),
                  "--schematic-values", str(SCHEMATIC), "--out", str(out)])
    assert stop.value.code == 1
    assert "enc_e at tt: predicted 75.53 e-, extracted 40 e-, ratio 1.89" in out.read_text()


def test_messages_cannot_start_markup():
    assert compare.escape("avg(*) of `x` | y") == "avg(\\*) of \\`x\\` \\| y"


def test_netlists_are_checked_against_the_sizes(tmp_path, monkeypatch):
    monkeypatch.undo()
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "spice"
    assert cli.main(["netlist", "--sizes", str(sizes_file.DEFAULT), "--out", str(folder)]) == 0
    sizes = sizes_file.load(sizes_file.DEFAULT)
    assert compare.stale_netlists(sizes, folder) == []

    pixel = folder / "pixel.spice"
    pixel.write_text(pixel.read_text().replace("w=", "w=1", 1))
    (folder / "references.inc").unlink()
    stale = compare.stale_netlists(sizes, folder)
    assert len(stale) == 2
    assert any("pixel.spice" in line for line in stale)
    assert any("references.inc is missing" in line for line in stale)
