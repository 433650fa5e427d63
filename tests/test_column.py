# ==========================================================================
# test_column.py   netlist of the 64-row column
# ==========================================================================

import re
from pathlib import Path

import pytest

from kospixelsizer import sizes as sizes_file
from kospixelsizer.cells import column, pixel
from kospixelsizer.sizes import SizesError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sizes():
    return sizes_file.load(ROOT / "designs" / "pixel.sizes.toml")


@pytest.fixture(scope="module")
def text(sizes):
    return column.netlist(sizes)


def instances(text):
    body = re.search(r"^\.subckt column .*?^\.ends column$", text, re.M | re.S)[0]
    return {line.split()[0]: line.split()[1:] for line in body.splitlines()[1:-1]}


def test_ports_match_the_configuration(text):
    config = (ROOT / "signoff" / "column.toml").read_text()
    ports = re.search(r'name\s*=\s*"column".*?ports\s*=\s*"([^"]+)"', config, re.S)[1]
    assert text.splitlines()[0] == ".subckt column " + ports


def test_every_subcircuit_once(text):
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))
    used = {line[-1] for line in instances(text).values()}
    assert used <= set(names)
    assert {pixel.name(row) for row in range(64)} <= used


def test_priority_chain_runs_from_row_0_to_the_port(text):
    rows = instances(text)
    at = {port: index for index, port in enumerate(pixel.PORTS)}
    assert rows["XR0"][at["PFI"]] == "DVSS"
    for row in range(1, 64):
        assert rows[f"XR{row}"][at["PFI"]] == rows[f"XR{row - 1}"][at["PFO"]]
    assert rows["XR63"][at["PFO"]] == "PFO"
    outputs = [rows[f"XR{row}"][at["PFO"]] for row in range(64)]
    assert len(set(outputs)) == 64


def test_each_row_has_its_own_electrode_and_address(text):
    rows = instances(text)
    at = pixel.PORTS.index("IN")
    assert [rows[f"XR{row}"][at] for row in range(64)] == [f"IN{row}" for row in range(64)]
    assert [rows[f"XR{row}"][-1] for row in (0, 5, 63)] == ["pixel", "pixel_5", "pixel_63"]


def test_pullups_on_vbpu_and_avdd(text):
    body = re.search(r"^\.subckt busend .*?^\.ends busend$", text, re.M | re.S)[0]
    devices = [line.split() for line in body.splitlines() if line.startswith("X")]
    assert sorted(device[1] for device in devices) == [f"AB{bit}" for bit in range(7)]
    # the master of VBPU stands on AVDD in the bias cell
    assert all(device[2:5] == ["VBPU", "AVDD", "AVDD"] for device in devices)
    assert all("sg13_hv_pmos" in device for device in devices)


def test_missing_pullup_size_fails(sizes):
    broken = {**sizes, "bias": {key: value for key, value in sizes["bias"].items()
                                if key != "pullup_w"}}
    with pytest.raises(SizesError):
        column.netlist(broken)


def test_first_guess_names_every_inner_node_of_every_row():
    text = column.nodesets()
    assert all(line.startswith(".nodeset v(") for line in text.splitlines())
    entries = text.split()
    for row in (0, 31, 63):
        assert f"v(xdut.xr{row}.out)=0.584" in entries
        assert f"v(in{row})=0.584" in entries
        assert f"v(xdut.xr{row}.xcsa.x)=0.171" in entries
    assert "v(xdut.pfo62)=0" in entries and "v(xdut.pfo63)=0" not in entries
    # plates inside cap_cmim have no name after extraction
    assert not any(".xcf." in entry or ".xcl." in entry for entry in entries)
    rows = sum(entry.startswith("v(xdut.xr") for entry in entries)
    assert rows == column.ROWS * len(column.PIXEL_GUESS)


def nets_of(text, subckt):
    """Ports and inner nets of a subcircuit, lower case."""
    body = re.search(rf"^\.subckt {subckt} (.*?)$(.*?)^\.ends {subckt}$", text, re.M | re.S)
    nets = set(body[1].lower().split())
    instances = {}
    for line in body[2].splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        model = next(index for index, field in enumerate(fields)
                     if "=" in field or field.startswith(("sg13_", "cap_"))) \
            if any(field.startswith(("sg13_", "cap_")) for field in fields) else len(fields) - 1
        nets |= {field.lower() for field in fields[1:model]}
        if not any(field.startswith(("sg13_", "cap_")) for field in fields):
            instances[fields[0].lower()] = fields[-1]
    return nets, instances


def test_first_guess_names_only_nodes_of_the_netlist(text):
    column_nets, rows = nets_of(text, "column")
    known = set(column_nets)
    for instance, subckt in rows.items():
        nets, inner = nets_of(text, subckt)
        known |= {f"xdut.{instance}.{net}" for net in nets}
        for child, child_subckt in inner.items():
            known |= {f"xdut.{instance}.{child}.{net}"
                      for net in nets_of(text, child_subckt)[0]}
    known |= {f"xdut.{net}" for net in column_nets}
    named = re.findall(r"v\(([^)]+)\)", column.nodesets())
    missing = [name for name in named if name not in known]
    assert not missing
