# ==========================================================================
# test_faults.py   planted faults on the sizes file
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from kospixelsizer import optimise, pulldown, sizes

ROOT   = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
SIZES  = ROOT / "designs" / "pixel.sizes.toml"

SIZES_FAULTS = ("doubled_feedback_cap", "narrowed_bus_pulldown")


@pytest.fixture(scope="module", autouse=True)
def at_root():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield


def apply(tmp_path, name):
    """The sizes file of a copy of the project with one fault patched in, and patch's output."""
    copy = tmp_path / "project"
    (copy / "designs").mkdir(parents=True)
    shutil.copy(SIZES, copy / "designs" / "pixel.sizes.toml")
    patch = FAULTS / f"{name}.patch"
    done = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return sizes.load(copy / "designs" / "pixel.sizes.toml"), done.stdout


@pytest.mark.parametrize("name", SIZES_FAULTS)
def test_sizes_faults_say_what_they_are_and_apply_cleanly(tmp_path, name):
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
    assert "deliberate test bug" in first.lower()
    _, output = apply(tmp_path, name)
    assert "offset" not in output and "fuzz" not in output


def test_narrowed_pulldown_takes_a_quarter_of_w_over_l(tmp_path):
    clean = sizes.load(SIZES)
    patched, _ = apply(tmp_path, "narrowed_bus_pulldown")
    before, after = clean["pulldown"], patched["pulldown"]

    # drawable: on the grid and at least the kit minimum
    sizes.width(after["w"], "pulldown.w")
    sizes.length(after["l"], "n", "pulldown.l")

    half = round(round(before["w"] / 2 / sizes.GRID) * sizes.GRID, 3)
    assert after["w"] == max(half, sizes.MIN_W)
    assert after["l"] >= 2 * before["l"]
    share = (after["w"] / after["l"]) / (before["w"] / before["l"])
    assert share <= 0.25
    assert share == pytest.approx(0.25, rel=0.01)

    # nothing else of the sizes file moves
    assert {key: value for key, value in patched.items() if key != "pulldown"} == \
        {key: value for key, value in clean.items() if key != "pulldown"}


def test_narrowed_pulldown_misses_the_limit_by_hand(tmp_path):
    targets = optimise.read_targets()
    bus = targets.bus
    patched, _ = apply(tmp_path, "narrowed_bus_pulldown")
    entry = pulldown.from_sizes(patched)
    current = pulldown.pullup_ua(patched["bias"], "bias")
    corner, value = pulldown.worst(pulldown.evaluate(bus, optimise.Model(targets), entry["w"],
                                                     entry["l"], current, terms=False))
    assert corner == "ss_hot"
    assert bus.row.limit < value < 100
