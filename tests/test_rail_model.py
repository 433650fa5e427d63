# ==========================================================================
# test_rail_model.py   distributed rails of the column study model
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "rail_model.py"
TINY = ROOT / "tests" / "cases" / "rail_model" / "tiny.spice"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def elements(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines()
            if line[:1] in "XCR"}


def test_rows_take_their_own_rails(tmp_path):
    out = tmp_path / "rail.spice"
    done = run(TINY, out)
    assert done.returncode == 0, done.stderr
    found = elements(out)
    assert found["X0"][1:5] == ["xr3_out", "xr3_g", "IN3", "VSS_3"]
    assert found["X1"][1:5] == ["AB0", "xr7_addren", "DVSS_7", "DVSS_7"]
    # the bus end and the lines stay on the ports
    assert found["X2"][1:5] == ["AB0", "VBPU", "DVDD", "DVDD"]
    assert found["Cw0"][1:3] == ["xr3_out", "VSS_3"]
    assert found["Cw1"][1:3] == ["AB0", "VSS"]


@pytest.mark.parametrize("rail, option, total", [("VSS", "--vss", 2.03), ("DVSS", "--dvss", 31.8),
                                                 ("AVDD", "--supply", 40.0)])
def test_ladder_adds_up_to_the_rail_from_row_0_to_the_port(tmp_path, rail, option, total):
    out = tmp_path / "rail.spice"
    assert run(TINY, out, option, total).returncode == 0
    steps = [float(fields[3]) for name, fields in elements(out).items()
             if name.startswith(f"Rrail_{rail}_")]
    assert len(steps) == 64
    assert sum(steps) == pytest.approx(total, rel=1e-5)
    last = elements(out)[f"Rrail_{rail}_63"]
    assert last[1:3] == [f"{rail}_63", rail]


def test_substrate_joins_vss_and_dvss_of_each_row(tmp_path):
    out = tmp_path / "rail.spice"
    assert run(TINY, out, "--substrate", 1040).returncode == 0
    found = elements(out)
    assert found["Rsub_5"][1:4] == ["VSS_5", "DVSS_5", "1040"]


@pytest.mark.parametrize("content, message", [
    (None, "No such file"),
    ("* nothing here\n", "no .subckt column"),
    (".subckt column A B\nX0 xr1_a B A A sg13_hv_nmos w=1u l=1u\n.ends\n", "no port"),
    (".subckt column VSS DVSS AVDD DVDD\nX0 a b c VSS sg13_hv_nmos\n.ends\n", "no row"),
    (".subckt column VSS DVSS AVDD DVDD\nX0 xr1_a b c VSS\n.ends\n", "no model"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, content, message):
    source = tmp_path / "in.spice"
    if content is not None:
        source.write_text(content)
    done = run(source, tmp_path / "out.spice")
    assert done.returncode != 0
    assert message in done.stderr


def test_rail_resistance_must_be_positive(tmp_path):
    done = run(TINY, tmp_path / "out.spice", "--vss", 0)
    assert done.returncode != 0 and "--vss" in done.stderr
