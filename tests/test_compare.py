# ==========================================================================
# test_compare.py   predictions against canned schematic bench output
# ==========================================================================

import math
import tomllib
from pathlib import Path

import pytest

from kospixelsizer import cli, compare
from kospixelsizer.compare import ELECTRODE, NOT_MEASURED, OFF, WITHIN, CompareError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"

PREDICTED = CASES / "predicted.sizes.toml"

# Figures as printed by the canned tt runs
SIMULATED = {"gain_mv_fc": 171.25, "rise_ns": 57.389, "enc_e": 61.543, "pixel_ua": 3.0191,
             "pedestal_fc": 0.0096543, "baseline_mv": 665.33}
CDET_ZERO = {"gain_mv_fc": 172.42, "rise_ns": 12.326, "enc_e": 35.631}

CSA_CASES = ("csa_tt.out", "csa_tt_reordered.out", "csa_tt_no_samples.out")


def canned(**chosen):
    names = {"csa": "csa_tt.out", "current": "current_tt.out", "hit": "hit_tt.out"}
    names.update(chosen)
    return {bench: (CASES / name).read_text() for bench, name in names.items()}


def by_figure(comparisons):
    return {item.figure: item for item in comparisons}


def predicted_tt():
    return tomllib.loads(PREDICTED.read_text())["predicted"]["tt"]


# ==========================================================================
# Fixtures
# ==========================================================================

@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def benches(monkeypatch):
    """Canned output in place of signoff sim, and every run recorded."""
    outputs = canned()
    ran = []

    def simulate(bench):
        ran.append(bench)
        return outputs[bench]

    monkeypatch.setattr(compare, "signoff_sim", simulate)
    monkeypatch.setattr(compare, "stale_netlists", lambda sizes, folder=None: [])
    return outputs, ran


def sizes_with(tmp_path, figures):
    path = tmp_path / "pixel.sizes.toml"
    path.write_text("[predicted.tt]\n" + "".join(f"{name} = {value!r}\n"
                                                 for name, value in figures.items()))
    return path


# ==========================================================================
# Parsing
# ==========================================================================

@pytest.mark.parametrize("case", CSA_CASES)
def test_csa_figures_come_from_the_electrode_run(case):
    runs = compare.parse((CASES / case).read_text())
    run = compare.find(runs, "csa", ELECTRODE)
    assert run is not None and not run.error
    for figure in ("gain_mv_fc", "rise_ns", "enc_e", "baseline_mv"):
        assert run.figures[figure] == SIMULATED[figure]


@pytest.mark.parametrize("case", CSA_CASES)
def test_bare_electrode_run_is_kept_apart(case):
    runs = compare.parse((CASES / case).read_text())
    bare = compare.find(runs, "csa", {"cdet": 0})
    for figure, value in CDET_ZERO.items():
        assert bare.figures[figure] == value


def test_mismatch_lines_are_not_runs():
    runs = compare.parse((CASES / "csa_tt.out").read_text())
    assert sorted(runs) == ["csa tt cdet=0", "csa tt cdet=1e-13"]


@pytest.mark.parametrize("case", CSA_CASES)
def test_compare_takes_the_electrode_run(case):
    found = by_figure(compare.compare(predicted_tt(), canned(csa=case)))
    for figure, value in SIMULATED.items():
        assert found[figure].simulated == value


def test_current_and_hit_figures():
    current = compare.parse((CASES / "current_tt.out").read_text())
    hit = compare.parse((CASES / "hit_tt.out").read_text())
    assert compare.find(current, "current", {}).figures["pixel_ua"] == SIMULATED["pixel_ua"]
    assert compare.find(hit, "hit", {}).figures["pedestal_fc"] == SIMULATED["pedestal_fc"]


def test_failed_run_keeps_its_message():
    runs = compare.parse((CASES / "csa_failed.out").read_text())
    run = compare.find(runs, "csa", ELECTRODE)
    assert run.figures == {}
    assert run.error.startswith("ngspice: Error:")


def test_unknown_line_is_refused():
    text = "Segmentation fault\n" + (CASES / "hit_tt.out").read_text()
    with pytest.raises(CompareError, match="unparsed line"):
        compare.parse(text)


def test_cut_output_is_refused():
    lines = (CASES / "hit_tt.out").read_text().splitlines()
    with pytest.raises(CompareError, match="Not a sign-off"):
        compare.parse("\n".join(lines[:-1]))


# ==========================================================================
# Ratio limit
# ==========================================================================

@pytest.mark.parametrize("predicted, simulated, within", [
    (1.49, 1.0, True),
    (1.51, 1.0, False),
    (1.0, 1.49, True),
    (1.0, 1.51, False),
    (1.5, 1.0, True),
    (1.0, 1.5, True),
    (-1.49, -1.0, True),
    (-1.51, -1.0, False),
])
def test_ratio_limit(predicted, simulated, within):
    ratio, agreed = compare.judge(predicted, simulated)
    assert agreed is within
    assert ratio == pytest.approx(predicted / simulated)


@pytest.mark.parametrize("predicted, simulated", [(1.0, -1.0), (-0.5, 0.6)])
def test_sign_mismatch_is_off(predicted, simulated):
    assert compare.judge(predicted, simulated)[1] is False


@pytest.mark.parametrize("predicted, simulated, within", [
    (0.0, 1e-6, False),
    (1e-6, 0.0, False),
    (0.0, 0.0, True),
])
def test_zero(predicted, simulated, within):
    assert compare.judge(predicted, simulated)[1] is within


def test_not_a_number_is_off():
    assert compare.judge(math.nan, 1.0)[1] is False
    assert compare.judge(1.0, math.inf)[1] is False


@pytest.mark.parametrize("factor, verdict", [
    (1.49, WITHIN),
    (1 / 1.49, WITHIN),
    (1.51, OFF),
    (1 / 1.51, OFF),
    (-1.0, OFF),
    (0.0, OFF),
])
def test_verdict_of_every_figure(factor, verdict):
    predicted = {name: value * factor for name, value in SIMULATED.items()}
    comparisons = compare.compare(predicted, canned())
    assert {item.verdict for item in comparisons} == {verdict}
    assert all(bool(item.problem) is (verdict != WITHIN) for item in comparisons)


# ==========================================================================
# Figures that cannot be compared
# ==========================================================================

def test_bare_electrode_run_is_never_used_in_place():
    outputs = canned()
    outputs["csa"] = "".join(line for line in outputs["csa"].splitlines(keepends=True)
                             if not line.startswith("csa tt cdet=1e-13"))
    found = by_figure(compare.compare(predicted_tt(), outputs))
    assert found["gain_mv_fc"].verdict == NOT_MEASURED
    assert found["gain_mv_fc"].simulated is None
    assert "no run csa tt cdet=1e-13" in found["gain_mv_fc"].problem


def test_missing_figure_fails():
    found = by_figure(compare.compare(predicted_tt(), canned(hit="hit_no_pedestal.out")))
    assert found["pedestal_fc"].verdict == NOT_MEASURED
    assert "prints no pedestal_fc" in found["pedestal_fc"].problem


def test_failed_bench_fails_its_figures():
    found = by_figure(compare.compare(predicted_tt(), canned(csa="csa_failed.out")))
    for figure in ("gain_mv_fc", "rise_ns", "enc_e", "baseline_mv"):
        assert found[figure].verdict == NOT_MEASURED
        assert "ngspice" in found[figure].problem
    assert found["pixel_ua"].verdict == WITHIN


def test_garbled_line_fails():
    found = by_figure(compare.compare(predicted_tt(), canned(current="current_garbled.out")))
    assert found["pixel_ua"].verdict == NOT_MEASURED
    assert "unparsed" in found["pixel_ua"].problem


def test_bench_output_without_runs_fails():
    outputs = canned()
    outputs["hit"] = "Not a sign-off. Schematic of bias, pixel\n"
    found = by_figure(compare.compare(predicted_tt(), outputs))
    assert found["pedestal_fc"].verdict == NOT_MEASURED
    assert "no run hit tt" in found["pedestal_fc"].problem


def test_missing_prediction_fails():
    predicted = predicted_tt()
    del predicted["enc_e"]
    found = by_figure(compare.compare(predicted, canned()))
    assert found["enc_e"].problem
    assert found["gain_mv_fc"].verdict == WITHIN


# ==========================================================================
# Command
# ==========================================================================

def test_run_writes_the_datasheet(benches, tmp_path):
    out = tmp_path / "predictions.rst"
    status = compare.run(PREDICTED, out, printer=lambda line: None)
    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith("..") and "kospixelsizer compare --schematic" in first
    assert "Do not edit" in first
    assert benches[1] == ["csa", "current", "hit"]

    # the canned rise time is off the prediction of this sizes file
    assert status == 1
    assert "rise_ns: predicted 38.13 ns" in text
    for figure in ("tau_ns", "a0"):
        assert f"   * - {figure}\n" in text


def test_bench_messages_cannot_start_markup():
    assert compare.escape("avg(*) of `x` | y") == "avg(\\*) of \\`x\\` \\| y"


def test_run_passes_when_every_figure_agrees(benches, tmp_path):
    out = tmp_path / "predictions.rst"
    sizes = sizes_with(tmp_path, dict(SIMULATED, tau_ns=17.33, a0=650.8))
    assert compare.run(sizes, out, printer=lambda line: None) == 0
    assert "Every compared prediction is within a factor of 1.5" in out.read_text()


def test_run_with_a_failed_bench_still_writes(benches, tmp_path):
    benches[0]["csa"] = (CASES / "csa_failed.out").read_text()
    out = tmp_path / "predictions.rst"
    assert compare.run(PREDICTED, out, printer=lambda line: None) == 1
    assert NOT_MEASURED in out.read_text()


def test_sizes_without_predictions_fail_before_any_bench(benches, tmp_path):
    out = tmp_path / "predictions.rst"
    assert compare.run(CASES / "no_predicted.sizes.toml", out, printer=lambda line: None) == 1
    assert benches[1] == [] and not out.exists()


def test_stale_netlists_stop_the_run(benches, monkeypatch, tmp_path):
    monkeypatch.setattr(compare, "stale_netlists", lambda sizes, folder=None: ["pixel.spice"])
    out = tmp_path / "predictions.rst"
    assert compare.run(PREDICTED, out, printer=lambda line: None) == 1
    assert benches[1] == [] and not out.exists()


def test_extracted_comparison_is_refused(benches, tmp_path, capsys):
    out = tmp_path / "predictions.rst"
    assert compare.run(PREDICTED, out, schematic=False) == 1
    assert "pixel layout" in capsys.readouterr().err
    assert benches[1] == [] and not out.exists()


def test_command_exits_non_zero(benches, tmp_path):
    out = tmp_path / "predictions.rst"
    with pytest.raises(SystemExit) as stop:
        cli.main(["compare", "--schematic", "--sizes", str(PREDICTED), "--out", str(out)])
    assert stop.value.code == 1
    assert out.exists()


def test_netlists_are_checked_against_the_sizes(tmp_path):
    from kospixelsizer import sizes as sizes_file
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
