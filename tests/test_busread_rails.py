# ==========================================================================
# test_busread_rails.py   the busread command bench on the rail model
# ==========================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "busread_rails.py"
TINY = ROOT / "tests" / "cases" / "rail_model" / "tiny.spice"

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("busread_rails", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.mark.parametrize("corner, style", [("tt", "typ"), ("ss_hot", "wcs"), ("ff_cold", "bcs")])
def test_corner_takes_the_rails_of_its_resistance_entry(corner, style):
    assert bench.resistance_style(corner) == style


def test_unknown_corner_fails():
    with pytest.raises(bench.BenchError, match="nokit_corner"):
        bench.resistance_style("nokit_corner")


def test_deck_writes_out_its_includes_and_flat_probes():
    text = bench.deck("header.spice", "rails.spice")
    lines = text.splitlines()
    assert lines[0].startswith("column readout testbench")
    assert lines[1:3] == [".include header.spice", ".include rails.spice"]
    assert not any(line.lower().startswith(".include") for line in lines[3:])
    assert lines[3].startswith(".nodeset v(xdut.AVDD_0)={vdd}")
    # the first guess and the probes name the extracted nets
    assert "v(xdut.xr0_out)=0.584" in text
    assert "v(xdut.xr32_out)" in text and "v(xdut.xr32.out)" not in text
    assert "v(xdut.pfo0)=0" in text
    assert "cdet63 in63 0 100f" in text
    # the supply nodes of the rows start at vdd
    assert "v(xdut.AVDD_63)={vdd}" in text and "v(xdut.DVDD_0)={vdd}" in text


def test_include_loop_fails(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text("title\n.include loop.sp\n")
    with pytest.raises(bench.BenchError, match="includes itself"):
        bench.inline(deck.resolve())


def test_hierarchical_netlist_is_refused(tmp_path):
    netlist = tmp_path / "schematic.spice"
    netlist.write_text(".subckt column VSS DVSS AVDD DVDD\nXR0 a b pixel\n.ends\n")
    with pytest.raises(bench.BenchError, match="extracted column"):
        bench.run(tmp_path, "header.spice", netlist, "tt")


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=environment, cwd=tmp_path)
    assert done.returncode == 1
    assert "is not set" in done.stderr


def test_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=environment, cwd=tmp_path)
    assert done.returncode == 1
    assert "busread_rails" in done.stderr
