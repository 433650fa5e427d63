# ==========================================================================
# test_tables.py   device tables and their lookup
# ==========================================================================

import functools
import os
import re
import struct
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kospixelsizer import tables
from kospixelsizer.lookup import EXTENSIVE, RangeError, Table, worst
from kospixelsizer.tables import TableError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "tables"
LIMITS    = ROOT / "signoff" / "column.limits.toml"
CROSSINGS = ROOT / "designs" / "crossings.toml"

DEVICES = ("nmos", "pmos")

# Bias of the checks against fresh ngspice runs, off the VGS and VDS grids
GM_ID  = 12.0
LENGTH = 1.0
VDS    = 1.2
VSB    = 0.0

# Grid point of the interpolation checks
GRID_VGS = 1.2
GRID_VDS = 1.5
GRID_VSB = 0.5

JUST = 1e-3

NAMES = {"nmos": {"length": "L (um)", "vgs": "VGS (V)", "vds": "VDS (V)", "vsb": "VSB (V)"},
         "pmos": {"length": "L (um)", "vgs": "VSG (V)", "vds": "VSD (V)", "vsb": "VBS (V)"}}


# ==========================================================================
# Fixtures
# ==========================================================================

@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="session")
def folder(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    tables.build(chosen=tables.corners(limits=LIMITS), out=out, progress=lambda line: None)
    return out


@pytest.fixture(scope="session")
def table(folder):
    @functools.cache
    def load(device, corner="tt"):
        return Table(folder / f"{device}_{corner}.npz", device, corner)
    return load


# ==========================================================================
# Fresh ngspice runs
# ==========================================================================

def bench(device, vgs, vds, vsb, control):
    corner = tables.corner_by_name("tt", LIMITS, CROSSINGS)
    models, _ = tables.kit_models()
    sign = 1 if device == "nmos" else -1
    lines = [f"{device} at {corner.name} against its table",
             f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
             f".temp {corner.temp:g}",
             ".option num_threads=1",
             f"vd d 0 {sign * vds:.9g}",
             f"vg g 0 dc {sign * vgs:.9g} ac 1",
             "vs s 0 0",
             f"vb b 0 {-sign * vsb:.9g}",
             "vsense d drain 0",
             "hsense out 0 vsense 1",
             f"xm0 drain g s b {tables.MODELS[device]} w={tables.WIDTH:g}u l={LENGTH:g}u ng=1",
             ".control",
             "set numdgt=10",
             *control,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, deck):
    (folder / ".spiceinit").write_text(tables.spiceinit())
    (folder / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    assert done.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    return log


def printed(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
        assert match, f"ngspice printed no {name}\n{log}"
        values[name] = float(match[1])
    return values


def saved(device, name):
    return f"@n.xm0.n{tables.MODELS[device]}[{name}]"


def deviation(table_value, fresh_value):
    return table_value / fresh_value - 1


@pytest.mark.parametrize("device", DEVICES)
def test_tt_point_matches_fresh_op(device, table, tmp_path):
    point = table(device).at_gm_id(GM_ID, LENGTH, VDS, VSB)
    names = [saved(device, name) for name in ("ids", "gm", "fug")]
    log = ngspice(tmp_path, bench(device, point["vgs"], VDS, VSB, ["op", "print " + " ".join(names)]))
    ids, gm, fug = (printed(log, names)[name] for name in names)
    print(f"\n{device} VGS {point['vgs']:.4f} V: gm/ID {point['gm_id']:.4g} against {gm / ids:.4g}, "
          f"ID/W {point['id']:.4g} against {abs(ids) / tables.WIDTH:.4g} A/um, "
          f"fT {point['ft']:.4g} against {fug:.4g} Hz")

    assert deviation(point["gm_id"], gm / ids) == pytest.approx(0, abs=0.02)
    assert deviation(point["id"], abs(ids) / tables.WIDTH) == pytest.approx(0, abs=0.02)
    assert deviation(point["ft"], fug) == pytest.approx(0, abs=0.02)


def test_nmos_drain_noise_matches_noise_analysis(table, tmp_path):
    point = table("nmos").at_gm_id(GM_ID, LENGTH, VDS, VSB)

    # Drain current noise appears as 1 V/A at out through the CCVS on the drain
    frequency = f"{tables.FLICKER_HZ:g}"
    spectrum = "noise1.onoise_spectrum"
    control = [f"noise v(out) vg dec 1 {frequency} {frequency}", f"print {spectrum}"]
    log = ngspice(tmp_path, bench("nmos", point["vgs"], VDS, VSB, control))
    density = printed(log, [spectrum])[spectrum] ** 2 / tables.WIDTH
    print(f"\nnmos noise at 1 kHz: {point['sth'] + point['sfl']:.4g} against {density:.4g} A2/Hz per um")

    assert deviation(point["sth"] + point["sfl"], density) == pytest.approx(0, abs=0.05)


# ==========================================================================
# Swept ranges
# ==========================================================================

def test_pmos_top_of_vsg_at_ff_cold(table):
    pmos = table("pmos", "ff_cold")
    assert pmos.at_vgs(LENGTH, 3.6, 2.95)["id"] > 0

    with pytest.raises(RangeError) as caught:
        pmos.at_vgs(LENGTH, 3.7, 2.95)
    for word in ("pmos", "ff_cold", "VSG", "0 to 3.6"):
        assert word in str(caught.value)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("axis", ["length", "vgs", "vds", "vsb"])
@pytest.mark.parametrize("end", ["low", "high"])
def test_at_vgs_edges(device, axis, end, table):
    grid = {"length": tables.LENGTHS[device], "vgs": tables.VGS,
            "vds": tables.VDS, "vsb": tables.VSB}[axis]
    edge, outward = (grid[0], -1) if end == "low" else (grid[-1], 1)
    bias = {"length": LENGTH, "vgs": GRID_VGS, "vds": VDS, "vsb": VSB}
    lookup = table(device)

    for inside in (edge, edge - outward * JUST):
        lookup.at_vgs(**(bias | {axis: inside}))

    with pytest.raises(RangeError) as caught:
        lookup.at_vgs(**(bias | {axis: edge + outward * JUST}))
    message = str(caught.value)
    assert NAMES[device][axis] in message
    assert f"{grid[0]:g} to {grid[-1]:g}" in message


@pytest.mark.parametrize("end", ["peak", "top of VGS"])
def test_nmos_gm_id_edges(end, table):
    nmos = table("nmos")
    node = (nmos.lengths.tolist().index(LENGTH), 0, tables.VDS.index(GRID_VDS))
    curve = nmos.gm_id[node]
    edge, outward = (curve.max(), 1) if end == "peak" else (curve[-1], -1)

    nmos.at_gm_id(edge * (1 - outward * JUST), LENGTH, GRID_VDS)

    with pytest.raises(RangeError) as caught:
        nmos.at_gm_id(edge * (1 + outward * JUST), LENGTH, GRID_VDS)
    assert "nmos at tt: gm/ID" in str(caught.value)


# In deep subthreshold the PMOS drain leakage falls as VSG rises, so gm is
# negative there and its magnitude gives a false gm/ID peak at VSG = 0.
def test_pmos_gm_id_at_high_vsd_is_above_leakage(table):
    point = table("pmos").at_gm_id(GM_ID, LENGTH, 3.6)
    assert point["gm_id"] == pytest.approx(GM_ID, rel=0.01)
    assert point["vgs"] > 0.5


def test_pmos_gm_id_above_real_peak_raises(table):
    with pytest.raises(RangeError):
        table("pmos").at_gm_id(30.0, LENGTH, 3.6)


# ==========================================================================
# Worst corner
# ==========================================================================

def fake(corner, value):
    return SimpleNamespace(corner=corner, value=value)


def current(table):
    return {"id": table.value}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_ignores_order(reverse):
    candidates = [fake("ss_hot", 1.0), fake("ff_cold", 3.0)]
    if reverse:
        candidates.reverse()
    assert worst(candidates, "id", "min", current) == ("ss_hot", 1.0)
    assert worst(candidates, "id", "max", current) == ("ff_cold", 3.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_real_tables(reverse, table):
    candidates = [table("nmos", corner.name) for corner in tables.corners(limits=LIMITS)]
    if reverse:
        candidates.reverse()

    def request(lookup):
        return lookup.at_vgs(LENGTH, GRID_VGS, VDS, VSB)

    currents = {lookup.corner: request(lookup)["id"] for lookup in candidates}
    assert worst(candidates, "id", "min", request)[0] == min(currents, key=currents.get)
    assert worst(candidates, "id", "max", request)[0] == max(currents, key=currents.get)


def test_worst_rejects_unknown_pick():
    with pytest.raises(ValueError):
        worst([fake("tt", 1.0)], "id", "mean", current)


def test_worst_of_nothing():
    with pytest.raises(TableError):
        worst([], "id", "min", current)


# ==========================================================================
# Failing inputs
# ==========================================================================

def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        Table(tmp_path / "nmos_tt.npz")
    with pytest.raises(TableError, match="no such table"):
        Table.load("nmos", "tt", tmp_path)


def test_truncated_table(folder, tmp_path):
    content = (folder / "nmos_tt.npz").read_bytes()
    (tmp_path / "nmos_tt.npz").write_bytes(content[:len(content) // 2])
    with pytest.raises(TableError, match="truncated"):
        Table(tmp_path / "nmos_tt.npz")


# A first deflate byte of 0xff asks for the reserved block type, so zlib
# rejects the member before its CRC is ever checked.
def test_corrupt_table(folder, tmp_path):
    content = bytearray((folder / "nmos_tt.npz").read_bytes())
    name_length, extra_length = struct.unpack("<HH", content[26:30])
    content[30 + name_length + extra_length] = 0xff
    (tmp_path / "nmos_tt.npz").write_bytes(content)
    with pytest.raises(TableError):
        Table(tmp_path / "nmos_tt.npz")


def test_table_of_other_device(folder):
    with pytest.raises(TableError, match="holds pmos, not nmos"):
        Table(folder / "pmos_tt.npz", "nmos")


def test_table_of_other_corner(folder):
    with pytest.raises(TableError, match="holds corner tt, not ss_hot"):
        Table(folder / "nmos_tt.npz", "nmos", "ss_hot")


def test_table_lacking_quantity(folder, tmp_path):
    with np.load(folder / "nmos_tt.npz") as data:
        content = {key: data[key] for key in data.files if key != "sfl"}
    np.savez(tmp_path / "nmos_tt.npz", **content)
    with pytest.raises(TableError, match="lacks sfl"):
        Table(tmp_path / "nmos_tt.npz")


def test_unknown_corner(folder):
    with pytest.raises(TableError, match="corner nokit is not in"):
        tables.corner_by_name("nokit")
    with pytest.raises(TableError, match="nokit"):
        Table.load("nmos", "nokit", folder)


def test_corner_on_missing_process(tmp_path):
    corner = tables.corner_by_name("nokit", CASES / "nokit.limits.toml")
    assert corner.process == "nokit"
    with pytest.raises(TableError, match="ngspice failed for nmos at nokit"):
        tables.build(devices=("nmos",), chosen=[corner], out=tmp_path, progress=lambda line: None)


@pytest.mark.parametrize("name, reason", [
    ("garbled.toml",   "not valid TOML"),
    ("no_corner.toml", r"no \[\[corner\]\] entries"),
    ("no_temp.toml",   "lacks name, process or temp"),
    ("absent.toml",    "cannot read"),
])
def test_bad_corner_files(name, reason):
    with pytest.raises(TableError, match=reason):
        tables.read_corners(CASES / name)


# ==========================================================================
# Interpolation
# ==========================================================================

@pytest.mark.parametrize("device", DEVICES)
def test_grid_point_is_stored_value(device, folder, table):
    point = table(device).at_vgs(LENGTH, GRID_VGS, GRID_VDS, GRID_VSB)

    with np.load(folder / f"{device}_tt.npz") as data:
        index = (tables.LENGTHS[device].index(LENGTH), tables.VSB.index(GRID_VSB),
                 tables.VDS.index(GRID_VDS), tables.VGS.index(GRID_VGS))
        for name in tables.QUANTITIES:
            stored = float(data[name][index])
            if name in EXTENSIVE:
                stored /= tables.WIDTH
            assert point[name] == pytest.approx(stored, rel=1e-9), name


@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_round_trip(device, table):
    lookup = table(device)
    gm_id = lookup.at_vgs(LENGTH, GRID_VGS, GRID_VDS, VSB)["gm_id"]
    assert lookup.at_gm_id(gm_id, LENGTH, GRID_VDS, VSB)["vgs"] == pytest.approx(GRID_VGS, abs=1e-3)


@pytest.mark.parametrize("device", DEVICES)
def test_length_between_neighbours(device, table):
    lookup = table(device)
    shorter, longer = (lookup.at_vgs(length, GRID_VGS, GRID_VDS, VSB)["id"] for length in (1.0, 1.5))
    middle = lookup.at_vgs(1.2, GRID_VGS, GRID_VDS, VSB)["id"]
    assert min(shorter, longer) < middle < max(shorter, longer)


# ==========================================================================
# Corners from the limits file
# ==========================================================================

def corner_names(path):
    return [entry["name"] for entry in tomllib.loads(path.read_text())["corner"]]


def test_corners_follow_limits():
    assert [corner.name for corner in tables.corners()] == corner_names(LIMITS)


def test_corners_with_crossings():
    expected = corner_names(LIMITS) + corner_names(CROSSINGS)
    assert [corner.name for corner in tables.corners(crossings=True)] == expected


# ==========================================================================
# Lookup by current density
# ==========================================================================

@pytest.mark.parametrize("device", DEVICES)
def test_current_density_round_trip(device, table):
    point = table(device).at_gm_id(GM_ID, LENGTH, VDS, VSB)
    again = table(device).at_id(point["id"], LENGTH, VDS, VSB)
    assert again["vgs"] == pytest.approx(point["vgs"], abs=1e-3)
    assert again["gm_id"] == pytest.approx(GM_ID, rel=0.01)


@pytest.mark.parametrize("density", [0.0, 1.0])
def test_current_density_out_of_range(density, table):
    with pytest.raises(RangeError, match="ID/W"):
        table("nmos").at_id(density, LENGTH, VDS, VSB)
