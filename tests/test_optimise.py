# ==========================================================================
# test_optimise.py   CSA optimiser and the size command
# ==========================================================================

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kospixelsizer import cli, optimise, sizes
from kospixelsizer.optimise import OptimiseError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "optimise"
TARGETS = ROOT / "designs" / "targets.toml"

# Two free variables at tt, the others held near the full optimum
FREE  = ("current_ua", "input_gm_id")
HELD  = {"cf_um": 1.8, "cl_um": 2.0, "input_l": 0.6, "cascode_gm_id": 12.0, "cascode_l": 0.6,
         "load_gm_id": 4.0, "load_l": 3.0}
CLOSE = 0.02


# ==========================================================================
# Fixtures
# ==========================================================================

@pytest.fixture(scope="module", autouse=True)
def at_root():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield


@pytest.fixture(scope="module")
def targets():
    return optimise.read_targets(TARGETS)


@pytest.fixture(scope="module")
def model(targets):
    return optimise.Model(targets)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    out = tmp_path_factory.mktemp("size") / "pixel.sizes.toml"
    result = optimise.size_file(out, TARGETS, printer=lambda line: None)
    return result, out


def quiet(line):
    pass


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "kospixelsizer.cli", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def write_sizes(path, design, targets):
    document = {"csa": design, **targets.fixed}
    path.write_text(optimise.HEADER.format(targets="test") + "\n" + optimise.emit(document))
    return path


# ==========================================================================
# Optimiser against a grid search
# ==========================================================================

def test_optimiser_matches_a_grid_search(targets, model):
    result = optimise.optimise(targets, model, corners=("tt",), fixed=HELD)
    assert result.feasible
    assert all(optimise.slacks(targets, result.figures) >= 0)

    # every grid point is sized and rounded exactly as the optimiser's answer
    low, high = targets.bounds["current_ua"]
    currents = np.arange(low, high + 1e-9, 0.02)
    low, high = targets.bounds["input_gm_id"]
    ratios = np.arange(low, high + 1e-9, 0.5)
    best = None
    for current in currents:
        for ratio in ratios:
            variables = dict(HELD, current_ua=float(current), input_gm_id=float(ratio))
            figures = model.evaluate(model.design(variables), ("tt",))
            if all(optimise.slacks(targets, figures) >= 0):
                pixel = figures["tt"]["pixel_ua"]
                best = pixel if best is None else min(best, pixel)

    assert best is not None, "the grid holds no feasible point"
    print(f"optimiser {result.pixel_ua:.3f} uA, grid {best:.3f} uA")
    assert result.pixel_ua <= best * (1 + CLOSE)


def test_full_optimum_meets_every_row(sized, targets):
    result, _ = sized
    assert result.feasible
    assert optimise.misses(targets, result.figures) == []
    assert set(result.figures) == {"tt", "ss_hot", "ff_cold"}


# ==========================================================================
# Refusals
# ==========================================================================

def test_infeasible_gain_names_the_row_and_writes_nothing(tmp_path):
    out = tmp_path / "pixel.sizes.toml"
    done = run("size", "--targets", str(CASES / "infeasible_gain.toml"), "--out", str(out))
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    line = next(line for line in done.stderr.splitlines() if "charge_gain" in line)
    assert "best" in line and "mV/fC" in line and ">= 500" in line
    assert not out.exists()


@pytest.mark.parametrize("case, request_text", [
    ("outside_length.toml", "L (um) = 0.25"),
    ("outside_gm_id.toml", "gm/ID (1/V) = 34"),
])
def test_lookup_outside_the_tables_is_reported(tmp_path, case, request_text):
    out = tmp_path / "pixel.sizes.toml"
    done = run("size", "--targets", str(CASES / case), "--out", str(out))
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    assert "nmos at tt" in done.stderr
    assert "M1" in done.stderr
    assert request_text in done.stderr
    assert not out.exists()


def test_probe_outside_the_tables_counts_as_a_miss(targets, model):
    search = optimise.Search(targets, model, ("tt",), {"input_l": 0.2})
    values = search.constraints(search.unit(targets.starts["middle"]))
    assert np.all(values < 0)
    assert "L (um) = 0.2 is outside the swept range" in str(search.failure)


@pytest.mark.parametrize("arguments, message", [
    (["--check", "tests/cases/optimise/missing.sizes.toml"], "cannot read the sizes file"),
    (["--check", "tests/cases/optimise/garbled.sizes.toml"], "not a valid sizes file"),
    (["--targets", "tests/cases/optimise/missing.toml"], "cannot read the targets file"),
    (["--targets", "tests/cases/optimise/garbled.toml"], "not a valid targets file"),
    (["--targets", "tests/cases/optimise/garbled.toml", "--check"], "not a valid targets file"),
])
def test_missing_and_garbled_files_fail_clearly(tmp_path, capsys, arguments, message):
    out = tmp_path / "pixel.sizes.toml"
    assert cli.main(["size", "--out", str(out), *arguments]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_margins_only_tighten(tmp_path):
    text = TARGETS.read_text()
    eased = tmp_path / "eased.toml"
    eased.write_text(text.replace("binding = 0.15", "binding = -0.05"))
    with pytest.raises(OptimiseError, match="ease"):
        optimise.read_targets(eased)
    below = tmp_path / "below.toml"
    below.write_text(text.replace("binding = 0.15", "binding = 0.15\nenc     = 0.1"))
    with pytest.raises(OptimiseError, match="only tighten"):
        optimise.read_targets(below)


def test_limits_are_read_not_retyped(targets):
    rows = {row.name: row for row in targets.rows}
    assert rows["charge_gain"].target == pytest.approx(115)
    assert rows["csa_rise"].target == pytest.approx(50 / 1.15)
    assert rows["enc"].target == pytest.approx(100 / 1.15)
    assert rows["pixel_current"].target == pytest.approx(5 / 1.15)
    assert rows["reset_pedestal"].target == pytest.approx(0.1 / 1.15)
    assert rows["linear_range"].target == pytest.approx(10)
    assert rows["linear_range"].sense == "min"
    assert rows["linear_range"].corners == ("tt", "ss_hot", "ff_cold")
    assert "gain_ceiling" not in rows
    assert targets.cdet_ff == pytest.approx(100)
    assert {corner.name: corner.cap for corner in targets.corners} == {
        "tt": 1.0, "ss_hot": 1.1, "ff_cold": 0.9}


# ==========================================================================
# Worst corner and the check
# ==========================================================================

@pytest.mark.parametrize("values", [
    {"tt": 120.0, "ss_hot": 110.0, "ff_cold": 130.0},
    {"ff_cold": 130.0, "ss_hot": 110.0, "tt": 120.0},
])
def test_worst_corner_in_both_orders(values):
    assert optimise.worst_corner(values, "min") == ("ss_hot", 110.0)
    assert optimise.worst_corner(values, "max") == ("ff_cold", 130.0)


def test_worst_values_pick_per_row(targets):
    figures = {
        "tt":      {"gain_mv_fc": 140, "rise_ns": 30, "enc_e": 70, "pixel_ua": 3,
                    "pedestal_fc": 0.01, "linear_fc": 12},
        "ss_hot":  {"gain_mv_fc": 150, "rise_ns": 20, "enc_e": 80, "pixel_ua": 3,
                    "pedestal_fc": 0.02, "linear_fc": 11},
        "ff_cold": {"gain_mv_fc": 120, "rise_ns": 40, "enc_e": 60, "pixel_ua": 3,
                    "pedestal_fc": 0.03, "linear_fc": 13},
    }
    worst = optimise.worst_values(targets, figures)
    assert worst["charge_gain"] == ("ff_cold", 120)
    assert worst["csa_rise"] == ("ff_cold", 40)
    assert worst["enc"] == ("ss_hot", 80)
    assert worst["reset_pedestal"] == ("ff_cold", 0.03)
    assert worst["linear_range"] == ("ss_hot", 11)
    assert optimise.misses(targets, figures) == []

    figures["ss_hot"]["gain_mv_fc"] = 114.9
    missed = optimise.misses(targets, figures)
    assert [(row.name, corner) for row, corner, _ in missed] == [("charge_gain", "ss_hot")]


LINEAR = {"gain_mv_fc": 150, "rise_ns": 30, "enc_e": 70, "pixel_ua": 3, "pedestal_fc": 0.01}


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
@pytest.mark.parametrize("worst, missed", [(10 * (1 - 1e-6), True), (10 * (1 + 1e-6), False)])
def test_linear_range_just_past_and_inside(targets, order, worst, missed):
    values = {"tt": 12.0, "ss_hot": worst, "ff_cold": 11.0}
    figures = {name: dict(LINEAR, linear_fc=values[name]) for name in order}
    assert optimise.worst_values(targets, figures)["linear_range"] == ("ss_hot", worst)
    found = [(row.name, corner) for row, corner, _ in optimise.misses(targets, figures)]
    assert found == ([("linear_range", "ss_hot")] if missed else [])


def test_check_holds_the_linear_range(targets, model, tmp_path):
    design = optimise.design_from_sizes(sizes.load(ROOT / "designs" / "pixel.sizes.toml"))
    figures = model.evaluate(design)
    corner, least = optimise.worst_values(targets, figures)["linear_range"]
    text = TARGETS.read_text()
    assert "linear_fc = 10.0\n" in text

    inside = tmp_path / "inside.toml"
    inside.write_text(text.replace("linear_fc = 10.0\n", f"linear_fc = {least * (1 - 1e-6)!r}\n"))
    optimise.check_file(ROOT / "designs" / "pixel.sizes.toml", inside, printer=quiet)

    past = tmp_path / "past.toml"
    past.write_text(text.replace("linear_fc = 10.0\n", f"linear_fc = {least * (1 + 1e-6)!r}\n"))
    with pytest.raises(OptimiseError) as caught:
        optimise.check_file(ROOT / "designs" / "pixel.sizes.toml", past, printer=quiet)
    assert "linear_range" in str(caught.value) and corner in str(caught.value)
    assert "fC" in str(caught.value)


def test_linear_range_follows_the_load_edge(targets, model):
    design = optimise.design_from_sizes(sizes.load(ROOT / "designs" / "pixel.sizes.toml"))
    figures = model.figures(design, "ss_hot")
    want = 1000 * (figures["edge_v"] - figures["baseline_mv"] / 1000) / figures["gain_mv_fc"]
    assert figures["linear_fc"] == pytest.approx(want, rel=1e-9)
    assert 0 < targets.corner("ss_hot").vdd - figures["edge_v"] < 1.0


@pytest.mark.parametrize("change, message", [
    (("linear_fc = 10.0", "linear_fc = 0.0"), "linear_fc must be positive"),
    (("linear_fc = 10.0", "linear_fc = \"ten\""), "linear_fc must be a number"),
    (("linear_fc = 10.0", "gain_max_mv_fc = 190"), "unknown gain_max_mv_fc"),
    (("[design]\nlinear_fc = 10.0", ""), "no [design] table"),
    (("load_slope_n        = 1.3", "load_slope_n        = 0.9"), "load_slope_n"),
    (("load_slope_n        = 1.3", "# none"), "load_slope_n must be a number"),
])
def test_design_row_and_load_slope_are_checked(tmp_path, change, message):
    text = TARGETS.read_text()
    assert change[0] in text
    broken = tmp_path / "broken.toml"
    broken.write_text(text.replace(change[0], change[1]))
    with pytest.raises(OptimiseError, match=re.escape(message)):
        optimise.read_targets(broken)


def test_check_fails_just_past_a_margin_and_passes_just_inside(sized, targets, model, tmp_path):
    result, _ = sized
    design = {key: dict(value) if isinstance(value, dict) else value
              for key, value in result.design.items()}

    # widen Cf until the first row crosses its target
    inside, past = design["cf_um"], targets.bounds["cf_um"][1]
    assert not optimise.misses(targets, model.evaluate(design))
    assert optimise.misses(targets, model.evaluate(dict(design, cf_um=past)))
    for _ in range(30):
        middle = (inside + past) / 2
        if optimise.misses(targets, model.evaluate(dict(design, cf_um=middle))):
            past = middle
        else:
            inside = middle
    assert past - inside < 1e-6

    passing = write_sizes(tmp_path / "inside.toml", dict(design, cf_um=inside), targets)
    optimise.check_file(passing, TARGETS, printer=quiet)

    failing = write_sizes(tmp_path / "past.toml", dict(design, cf_um=past), targets)
    with pytest.raises(OptimiseError) as caught:
        optimise.check_file(failing, TARGETS, printer=quiet)
    (row, corner, value), = optimise.misses(targets, model.evaluate(dict(design, cf_um=past)))
    assert abs(row.slack(value)) < 1e-4
    assert row.name in str(caught.value) and corner in str(caught.value)

    done = run("size", "--check", str(failing))
    assert done.returncode != 0 and row.name in done.stderr
    assert "Traceback" not in done.stderr
    assert run("size", "--check", str(passing)).returncode == 0


# ==========================================================================
# Written sizes file
# ==========================================================================

def test_written_file_reads_back(sized, targets):
    result, out = sized
    text = out.read_text()
    assert text.splitlines()[0] == ("# Generated by kospixelsizer size from "
                                    f"{TARGETS.as_posix()} and the device tables. Do not edit.")
    back = sizes.load(out)
    assert back["csa"] == result.design
    assert back["prio"] == targets.fixed["prio"]
    for name in targets.fixed:
        assert back[name] == targets.fixed[name]
    assert back["csa"]["feedback"] == {"w": 0.3, "l": 0.45}
    assert set(back["predicted"]) == {"tt", "ss_hot", "ff_cold"}
    assert set(back["predicted"]["ss_hot"]) == set(optimise.PREDICTED)
    for name in ("input", "cascode", "load"):
        entry = back["csa"][name]
        sizes.width(entry["w"], name)
        sizes.length(entry["l"], "p" if name == "load" else "n", name)


def test_written_file_passes_the_check(sized):
    _, out = sized
    done = run("size", "--check", str(out))
    assert done.returncode == 0, done.stderr


def test_emitter_round_trip():
    document = {
        "top": {"count": 3, "ratio": 0.45, "tiny": 1e-13, "name": 'a "quoted" name',
                "inner": {"w": 0.3, "deep": {"l": 10.0}}},
        "only": {"sub": {"x": -2}},
        "dotted key": {"value": 1.5},
    }
    assert tomllib.loads(optimise.emit(document)) == document
    with pytest.raises(ValueError):
        optimise.emit({"table": {"list": [1, 2]}})


def test_predict_rewrites_only_the_predictions(tmp_path):
    committed = ROOT / "designs" / "pixel.sizes.toml"
    copy = tmp_path / "pixel.sizes.toml"
    text = committed.read_text().replace("pedestal_fc = ", "pedestal_fc = 9")
    copy.write_text(text)
    optimise.predict_file(copy, ROOT / "designs" / "targets.toml", printer=lambda line: None)
    before = tomllib.loads(committed.read_text())
    after = tomllib.loads(copy.read_text())
    assert {key: value for key, value in after.items() if key != "predicted"} == \
        {key: value for key, value in before.items() if key != "predicted"}
    assert after["predicted"] == before["predicted"]


def test_predict_refuses_a_garbled_sizes_file(tmp_path):
    copy = tmp_path / "pixel.sizes.toml"
    copy.write_text("[csa\ncurrent_ua = 1.27\n")
    with pytest.raises((OptimiseError, sizes.SizesError)):
        optimise.predict_file(copy, ROOT / "designs" / "targets.toml", printer=lambda line: None)
