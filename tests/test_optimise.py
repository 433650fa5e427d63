# ==========================================================================
# test_optimise.py   CSA optimiser, pull-down step and the size command
# ==========================================================================

import dataclasses
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kospixelsizer import cli, optimise, pulldown, sizes
from kospixelsizer.optimise import OptimiseError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "optimise"
TARGETS = ROOT / "designs" / "targets.toml"
SIZES   = ROOT / "designs" / "pixel.sizes.toml"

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
    document = {"csa": design, **targets.fixed, "pulldown": sizes.load(SIZES)["pulldown"]}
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
    assert back["pulldown"] == sizes.load(SIZES)["pulldown"]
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


# ==========================================================================
# Address pull-down
# ==========================================================================

@pytest.fixture(scope="module")
def committed():
    return sizes.load(SIZES)


@pytest.fixture(scope="module")
def pullup(committed):
    return pulldown.pullup_ua(committed["bias"], "bias")


def bus_time(targets, model, width, pullup, length=None):
    bus = targets.bus
    return pulldown.worst(pulldown.evaluate(bus, model, width, length or bus.length_um, pullup,
                                            terms=False))


def changed_targets(tmp_path, old, new, name="changed.toml"):
    text = TARGETS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_pulldown_is_the_narrowest_on_the_grid(targets, model, committed, pullup):
    bus = targets.bus
    found = pulldown.narrowest(bus, model, pullup)
    assert committed["pulldown"] == {"w": found, "l": bus.length_um}
    corner, value = bus_time(targets, model, found, pullup)
    assert corner == "ss_hot" and value <= bus.aim_ns
    _, value = bus_time(targets, model, round(found - sizes.GRID, 3), pullup)
    assert value > bus.aim_ns


def test_bus_terms_add_up(targets, model, committed, pullup):
    bus = targets.bus
    entry = committed["pulldown"]
    found = pulldown.evaluate(bus, model, entry["w"], entry["l"], pullup)
    assert set(found) == {"tt", "ss_hot", "ff_cold"}
    for corner in targets.corners:
        values = found[corner.name]
        assert values["valid_ns"] == pytest.approx(
            values["logic_ns"] + values["discharge_ns"] + values["wire_ns"], rel=1e-12)
        assert values["logic_ns"] == bus.logic_ns[corner.name]
        assert values["bus_ff"] == pytest.approx(
            bus.wiring_ff * corner.cap + values["drains_ff"] + bus.end_ff, rel=1e-12)
        assert values["discharge_ns"] == pytest.approx(
            values["bus_ff"] * 1e-15 * 0.7 * corner.vdd / (values["current_ua"] * 1e-6) / 1e-9,
            rel=1e-12)
        assert values["wire_ns"] == pytest.approx(
            0.4 * bus.line_ohm[corner.res] * values["bus_ff"] * 1e-15 / 1e-9, rel=1e-12)
        assert 0 < values["ground_ns"] < values["discharge_ns"]
        assert 0 < values["ground_mv"] < 100
    assert {corner.name: corner.res for corner in targets.corners} == {
        "tt": "typ", "ss_hot": "wcs", "ff_cold": "bcs"}


def test_wider_pulldown_is_faster_and_loads_the_bus_more(targets, model, pullup):
    narrow = pulldown.evaluate(targets.bus, model, 0.3, 0.45, pullup, terms=False)["ss_hot"]
    wide = pulldown.evaluate(targets.bus, model, 0.6, 0.45, pullup, terms=False)["ss_hot"]
    assert wide["valid_ns"] < narrow["valid_ns"]
    assert wide["drains_ff"] == pytest.approx(2 * narrow["drains_ff"], rel=0.05)


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_worst_bus_corner_in_both_orders(order):
    values = {"tt": 6.5, "ss_hot": 9.9, "ff_cold": 4.6}
    found = {name: {"valid_ns": values[name]} for name in order}
    assert pulldown.worst(found) == ("ss_hot", 9.9)


@pytest.mark.parametrize("share, missed", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_check_holds_the_pulldown_aim_just_past_and_inside(targets, model, committed, pullup,
                                                          tmp_path, share, missed):
    corner, value = bus_time(targets, model, committed["pulldown"]["w"], pullup)
    changed = changed_targets(tmp_path, "aim_ns     = 10.0", f"aim_ns     = {value * share!r}")
    if not missed:
        optimise.check_file(SIZES, changed, printer=quiet)
        return
    with pytest.raises(OptimiseError) as caught:
        optimise.check_file(SIZES, changed, printer=quiet)
    assert "address_valid" in str(caught.value) and corner in str(caught.value)
    assert "ns" in str(caught.value)
    done = run("size", "--check", str(SIZES), "--targets", str(changed))
    assert done.returncode != 0 and "address_valid" in done.stderr
    assert "Traceback" not in done.stderr


def test_check_fails_one_grid_step_narrower(committed, tmp_path):
    narrower = round(committed["pulldown"]["w"] - sizes.GRID, 3)
    text = SIZES.read_text()
    old = f"[pulldown]\nw = {committed['pulldown']['w']:g}\n"
    assert text.count(old) == 1
    path = tmp_path / "narrower.sizes.toml"
    path.write_text(text.replace(old, f"[pulldown]\nw = {narrower:g}\n"))
    done = run("size", "--check", str(path))
    assert done.returncode != 0
    assert "address_valid" in done.stderr and "ss_hot" in done.stderr
    assert "Traceback" not in done.stderr


def test_pulldown_rewrites_only_its_table(committed, tmp_path):
    text = SIZES.read_text()
    old = f"[pulldown]\nw = {committed['pulldown']['w']:g}\n"
    copy = tmp_path / "pixel.sizes.toml"
    copy.write_text(text.replace(old, "[pulldown]\nw = 0.3\n"))
    assert copy.read_text() != text
    # the header names the targets as given
    entry, found = optimise.pulldown_file(copy, "designs/targets.toml", printer=quiet)
    assert copy.read_text() == text
    assert entry == committed["pulldown"]
    assert pulldown.worst(found)[1] <= 10.0


@pytest.mark.parametrize("old, new, message", [
    ("[pulldown]\nw = 0.435\nl = 0.45\n", "", "no [pulldown] table"),
    ("[pulldown]\nw = 0.435\n", "[pulldown]\nw = \"wide\"\n", "pulldown.w"),
    ("[pulldown]\nw = 0.435\n", "[pulldown]\nw = 0.25\n", "below the kit minimum"),
    ("[pulldown]\nw = 0.435\nl = 0.45\n", "[pulldown]\nw = 0.435\nl = 0.4\n",
     "below the kit minimum"),
    ("pullup_ua      = 20.0\n", "", "bias.pullup_ua"),
])
def test_check_refuses_a_missing_or_garbled_pulldown(tmp_path, old, new, message):
    text = SIZES.read_text()
    assert text.count(old) == 1
    path = tmp_path / "broken.sizes.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(sizes.SizesError, match=re.escape(message)):
        optimise.check_file(path, TARGETS, printer=quiet)


@pytest.mark.parametrize("name, content, message", [
    ("missing.sizes.toml", None, "cannot read the sizes file"),
    ("garbled.sizes.toml", "[pulldown\nw = 0.435\n", "not a valid sizes file"),
])
def test_pulldown_command_refuses_missing_and_garbled_files(tmp_path, capsys, name, content,
                                                            message):
    path = tmp_path / name
    if content is not None:
        path.write_text(content)
    assert cli.main(["size", "--pulldown", "--out", str(path)]) == 1
    assert message in capsys.readouterr().err
    assert content is None or path.read_text() == content


@pytest.mark.parametrize("old, new, message", [
    ("aim_ns     = 10.0", "aim_ns     = 17.4", "would ease the binding margin"),
    ("aim_ns     = 10.0", "aim_ns     = 0.0", "aim_ns = 0 must be positive"),
    ("aim_ns     = 10.0", "aim_ns     = \"soon\"", "aim_ns must be a number"),
    ("width_um   = [0.3, 2.0]", "width_um   = [0.2, 2.0]", "width_um must be [low, high]"),
    ("width_um   = [0.3, 2.0]", "width_um   = [0.6, 0.5]", "width_um must be [low, high]"),
    ("length_um  = 0.45", "length_um  = 0.452", "off the 0.005 um grid"),
    ("wiring_ff  = 480.0", "wiring_ff  = \"lots\"", "wiring_ff must be a number"),
    ("drains     = 64", "drains     = 0", "drains must be a whole number"),
    ("lines      = 7", "lines      = 7.0", "lines must be a whole number"),
    ("return_ohm = 30.0", "return_ohm = -1.0", "return_ohm = -1 must be zero or more"),
    ("return_ohm = 30.0", "return_ohm = 30.0\nrows       = 64", "unknown rows"),
    ("wcs = 1099.0\n", "", "no line_ohm for the wcs wiring of corner ss_hot"),
    ("[bus.logic_ns]\ntt      = 0.619\n", "[bus.logic_ns]\n", "no logic_ns for corner tt"),
    ("ss_hot  = 0.881", "ss_hot  = nan", "logic_ns: ss_hot must be a number"),
    ("binding = 0.15", "binding = 0.15\naddress_valid = 0.1", "only tighten"),
    ("[fixed.bias]", "[fixed.pulldown]\nw = 0.3\n\n[fixed.bias]", "would clash"),
])
def test_bus_targets_are_checked(tmp_path, old, new, message):
    with pytest.raises(OptimiseError, match=re.escape(message)):
        optimise.read_targets(changed_targets(tmp_path, old, new))


def test_aim_just_inside_the_binding_target(tmp_path):
    # 20 ns over 1.15 is 17.3913 ns
    targets = optimise.read_targets(changed_targets(tmp_path, "aim_ns     = 10.0",
                                                    "aim_ns     = 17.391"))
    assert targets.bus.aim_ns == 17.391
    assert targets.bus.row.target == pytest.approx(20 / 1.15)


def test_check_and_sizing_need_the_bus_table(tmp_path, capsys):
    text = TARGETS.read_text()
    start = text.index("[bus]")
    path = tmp_path / "no_bus.toml"
    path.write_text(text[:start])
    assert optimise.read_targets(path).bus is None
    with pytest.raises(OptimiseError, match=re.escape("no [bus] table")):
        optimise.check_file(SIZES, path, printer=quiet)
    out = tmp_path / "pixel.sizes.toml"
    assert cli.main(["size", "--targets", str(path), "--out", str(out)]) == 1
    assert "no [bus] table" in capsys.readouterr().err
    assert not out.exists()


def test_pulldown_that_cannot_beat_the_pullup(targets, model):
    with pytest.raises(pulldown.WeakPulldown, match="never reaches 30% of DVDD"):
        pulldown.evaluate(targets.bus, model, 0.3, 0.45, 1000.0)
    with pytest.raises(OptimiseError, match="the widest never gets there"):
        pulldown.narrowest(targets.bus, model, 10000.0)


def test_pulldown_outside_the_tables_is_reported(targets, model, pullup):
    with pytest.raises(OptimiseError, match=re.escape("L (um) = 12 is outside")):
        pulldown.narrowest(dataclasses.replace(targets.bus, length_um=12.0), model, pullup)
