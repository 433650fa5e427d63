# ==========================================================================
# test_tables.py   device tables and their lookup
# ==========================================================================

import functools
import math
import os
import re
import struct
import subprocess
import time
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kospixelsizer import tables
from kospixelsizer.lookup import (BODY_V, EXTENSIVE, FLOOR, LOOKED_UP, RangeError, Table, cubic,
                                  cubic_root, hermite, weighted, worst)
from kospixelsizer.tables import TableError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "tables"
LIMITS    = ROOT / "signoff" / "column.limits.toml"
CROSSINGS = ROOT / "designs" / "crossings.toml"

DEVICES = ("nmos", "pmos")

# Bias of the checks against fresh ngspice runs, off the VGS grid
GM_ID  = 12.0
LENGTH = 1.0
VDS    = 1.2
VSB    = 0.0

# Grid point of the interpolation checks
GRID_VGS = 1.2
GRID_VDS = 1.5
GRID_VSB = 0.5

JUST = 1e-3

# Points between grid nodes (W 10 um, VSB 0) where the multilinear lookup was
# 2.0 % and 2.3 % low in fT, with device, corner, L (um), VGS and VDS (V)
OFF_GRID = [
    ("pmos", "tt",      0.7217, 1.2196, 1.1667),
    ("nmos", "ff_cold", 5.1644, 2.1087, 0.7249),
    ("pmos", "tt",      0.7076, 1.4621, 0.7856),
]
LIMIT = 0.01

# Biases where the lookup of commit 25e393d was off, with device, corner, L (um),
# VGS, VDS and VSB (V) and what it gave
FOUND_OFF = [
    ("nmos", "tt", 4.0,    2.5,    0.3,    0.0,    "at_id 174 mV off"),
    ("pmos", "tt", 4.0,    2.5,    0.3,    0.0,    "at_id 105 mV off, gm/ID +6.1 %"),
    ("nmos", "tt", 3.851,  2.959,  3.316,  0.5,    "at_id 27.7 mV off, gds +17 %"),
    ("nmos", "tt", 3.096,  2.373,  0.1856, 0.0,    "at_id refused"),
    ("pmos", "tt", 7.3985, 0.9074, 0.1751, 0.6541, "at_vgs cgd -121 %"),
    ("pmos", "tt", 5.2037, 0.41,   3.3444, 0.1471, "at_vgs gm/ID +800 %"),
]

# Requests next to the weak-inversion peak of gm/ID, where the lookup of
# commit 25e393d fell back to linear stencils, with device, corner, L (um), VDS,
# VSB (V) and gm/ID (1/V)
NEAR_PEAK = [
    ("nmos", "tt", 0.45,   0.35, 0.25, 28.0),
    ("nmos", "tt", 0.4625, 0.35, 0.25, 28.3),
    ("nmos", "tt", 0.4625, 0.35, 0.3,  28.3),
]

# PSP outputs printed by the fresh runs, and the figures compared with them
FRESH    = ("ids", "gm", "gds", "cgg", "cgd", "cgsol", "cgdol")
COMPARED = ("gm_id", "id", "cgg", "ft")
SHOWN    = ("gds", "cgd")

# Random points of the scores, drawn again identically on every run at every
# corner, each with its count, its ranges of VGS, VDS and VSB (V, None for the
# swept range) and the least ID/W (A/um) of a judged point
SCORE_SEED  = 20261220
SCORE_LEAST = 100
SAVED       = 40   # vectors per save command of a probe deck
SCORES = {
    "VSB 0":     (104, (0.4, 3.6), None,        (0.0, 0.0), FLOOR),
    "VSB drawn": (150, (0.4, 3.6), None,        (0.0, 2.2), 1e-9),
    "triode":    (100, (1.0, 3.6), (0.05, 0.4), (0.0, 0.0), FLOOR),
}

# Steps of the fine scans in L across each break
BREAK_STEP  = 0.005
BREAK_SPAN  = 5
BREAK_RATIO = 5.0

# Uneven axis of the stencil checks
AXIS = [0.0, 0.5, 1.5, 2.0, 4.0, 4.5]

NAMES = {"nmos": {"length": "L (um)", "vgs": "VGS (V)", "vds": "VDS (V)", "vsb": "VSB (V)"},
         "pmos": {"length": "L (um)", "vgs": "VSG (V)", "vds": "VSD (V)", "vsb": "VBS (V)"}}


# ==========================================================================
# Fixtures
# ==========================================================================

@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# The tables of `make tables` serve when a build now would give them the same
# metadata; the session builds its own otherwise.
@pytest.fixture(scope="session")
def folder(tmp_path_factory):
    chosen = tables.corners(limits=LIMITS)
    if tables.up_to_date(ROOT / tables.OUT, chosen):
        return ROOT / tables.OUT
    out = tmp_path_factory.mktemp("tables")
    tables.build(chosen=chosen, out=out, progress=lambda line: None)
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

def bench(device, vgs, vds, vsb, control, corner="tt", length=LENGTH):
    corner = tables.corner_by_name(corner, LIMITS, CROSSINGS)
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
             f"xm0 drain g s b {tables.MODELS[device]} w={tables.WIDTH:g}u l={length:.9g}u ng=1",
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


def saved_in(device, index, name):
    return f"@n.xm{index}.n{tables.MODELS[device]}[{name}]"


def probed(device, index, name):
    return f"@n.x{device[0]}{index}.n{tables.MODELS[device]}[{name}]"


def fresh_point(values, device, index=0, name_of=saved_in):
    """gm/ID, ID/W, cgg per um, fT, gds and cgd per um of one 10 um device from PSP values."""
    def value(name):
        return values[name_of(device, index, name)]
    cgg = (value("cgg") + value("cgsol") + value("cgdol")) / tables.WIDTH
    gm = value("gm") / tables.WIDTH
    return {"gm_id": value("gm") / value("ids"), "id": abs(value("ids")) / tables.WIDTH,
            "cgg": cgg, "ft": gm / (2 * math.pi * cgg), "gds": value("gds") / tables.WIDTH,
            "cgd": (value("cgd") + value("cgdol")) / tables.WIDTH}


def probe(folder, corner, draws):
    """Fresh operating points of a 10 um device at each bias of draws (device to list of L,
    VGS, VDS and VSB), all in one deck at one corner, written as a binary rawfile."""
    corner = tables.corner_by_name(corner, LIMITS, CROSSINGS)
    models, _ = tables.kit_models()
    lines = [f"random points at {corner.name} against the tables",
             f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
             f".temp {corner.temp:g}",
             ".option num_threads=1"]
    names = []
    for device, points in draws.items():
        sign = 1 if device == "nmos" else -1
        for index, (length, vgs, vds, vsb) in enumerate(points):
            node = f"{device[0]}{index}"
            lines += [f"vd{node} d{node} 0 {sign * vds:.9g}",
                      f"vg{node} g{node} 0 {sign * vgs:.9g}",
                      f"vb{node} b{node} 0 {-sign * vsb:.9g}",
                      f"x{node} d{node} g{node} 0 b{node} {tables.MODELS[device]} "
                      f"w={tables.WIDTH:g}u l={length:.9g}u ng=1"]
            names += [probed(device, index, name) for name in FRESH]

    # A long print or save line is slow or cut short, so the vectors are
    # saved in groups and written in binary.
    lines.append(".control")
    lines += ["save " + " ".join(names[first:first + SAVED])
              for first in range(0, len(names), SAVED)]
    lines += ["set filetype=binary", "op", "write probe.raw", ".endc", ".end"]
    started = time.monotonic()
    ngspice(folder, "\n".join(lines) + "\n")
    seconds = time.monotonic() - started
    found, data = tables.read_raw(folder / "probe.raw")
    values = dict(zip(found, data[0]))
    missing = [name for name in names if name not in values]
    assert not missing, f"the probe wrote no {missing[0]}"
    return {device: [fresh_point(values, device, index, probed) for index in range(len(points))]
            for device, points in draws.items()}, seconds


def sought_deviations(sought, fresh, vgs):
    """Deviations of a lookup by current: the VGS found, as the share of ID that it
    stands for, and the quantities there."""
    found = {"vgs_as_id": (sought["vgs"] - vgs) * fresh["gm_id"]}
    found |= {f"{name} at ID": deviation(sought[name], fresh[name])
              for name in COMPARED if name != "id"}
    return found


@pytest.mark.parametrize("device, corner, length, vgs, vds", OFF_GRID)
def test_off_grid_point_matches_fresh_op(device, corner, length, vgs, vds, table, tmp_path):
    point = table(device, corner).at_vgs(length, vgs, vds, 0.0)
    names = [saved(device, name) for name in FRESH]
    log = ngspice(tmp_path, bench(device, vgs, vds, 0.0, ["op", "print " + " ".join(names)],
                                  corner, length))
    fresh = fresh_point(printed(log, names), device)
    found = {name: deviation(point[name], fresh[name]) for name in COMPARED}
    print(f"\n{device} {corner} L {length} VGS {vgs} VDS {vds}: "
          + ", ".join(f"{name} {100 * value:+.4f} %" for name, value in found.items()))

    for name, value in found.items():
        assert abs(value) < LIMIT, name


@pytest.mark.parametrize("device, corner, length, vgs, vds, vsb, before", FOUND_OFF)
def test_biases_found_off_match_fresh_op(device, corner, length, vgs, vds, vsb, before, table,
                                         tmp_path):
    fresh = probe(tmp_path, corner, {device: [(length, vgs, vds, vsb)]})[0][device][0]
    lookup = table(device, corner)
    point = lookup.at_vgs(length, vgs, vds, vsb)
    found = {name: deviation(point[name], fresh[name]) for name in COMPARED + SHOWN}
    sought = lookup.at_id(fresh["id"], length, vds, vsb)
    found |= sought_deviations(sought, fresh, vgs)
    found |= {f"{name} at ID": deviation(sought[name], fresh[name]) for name in SHOWN}
    print(f"\n{device} {corner} L {length} VGS {vgs} VDS {vds} VSB {vsb} ({before}): ID/W "
          f"{fresh['id']:.3g} A/um, VGS found {1000 * (sought['vgs'] - vgs):+.3f} mV, "
          + ", ".join(f"{name} {100 * value:+.3f} %" for name, value in found.items()))

    for name, value in found.items():
        assert abs(value) < LIMIT, name


@pytest.mark.parametrize("device, corner, length, vds, vsb, gm_id", NEAR_PEAK)
def test_gm_id_near_the_peak_matches_fresh_op(device, corner, length, vds, vsb, gm_id, table,
                                              tmp_path):
    point = table(device, corner).at_gm_id(gm_id, length, vds, vsb)
    fresh = probe(tmp_path, corner, {device: [(length, point["vgs"], vds, vsb)]})[0][device][0]
    found = {"gm_id": deviation(gm_id, fresh["gm_id"]), "id": deviation(point["id"], fresh["id"])}
    print(f"\n{device} {corner} L {length} VDS {vds} VSB {vsb} gm/ID {gm_id}: VGS "
          f"{point['vgs']:.4f} V, " + ", ".join(f"{name} {100 * value:+.3f} %"
                                               for name, value in found.items()))

    for name, value in found.items():
        assert abs(value) < LIMIT, name


def draw(lookup, score):
    count, vgs, vds, vsb, _ = SCORES[score]
    random = np.random.default_rng(SCORE_SEED)
    lengths = np.exp(random.uniform(math.log(lookup.lengths[0]), math.log(lookup.lengths[-1]),
                                    count))
    return list(zip(lengths, random.uniform(*vgs, count),
                    random.uniform(*(vds or (lookup.vds[0], lookup.vds[-1])), count),
                    random.uniform(*vsb, count)))


# Every random point above the least ID/W of its score is looked up at its VGS
# and sought by its current, as the optimiser does, and both must stay within 1 %.
@pytest.mark.parametrize("corner", [corner.name for corner in tables.corners(limits=LIMITS)])
@pytest.mark.parametrize("score", SCORES)
def test_random_off_grid_score(score, corner, table, tmp_path):
    draws = {device: draw(table(device, corner), score) for device in DEVICES}
    fresh, seconds = probe(tmp_path, corner, draws)
    print(f"\n{score} at {corner}, seed {SCORE_SEED}, ngspice {seconds:.2f} s")

    missed = []
    for device, points in draws.items():
        lookup = table(device, corner)
        worst_found = {}
        judged = 0
        for (length, vgs, vds, vsb), measured in zip(points, fresh[device]):
            if measured["id"] < SCORES[score][4]:
                continue
            judged += 1
            point = lookup.at_vgs(length, vgs, vds, vsb)
            found = {name: deviation(point[name], measured[name]) for name in COMPARED + SHOWN}
            sought = lookup.at_id(measured["id"], length, vds, vsb)
            found |= sought_deviations(sought, measured, vgs)
            for name, value in found.items():
                if abs(value) >= abs(worst_found.get(name, (0.0,))[0]):
                    worst_found[name] = (value, (length, vgs, vds, vsb))

        print(f"{device}, {judged} of {len(points)} points judged:")
        for name, (value, (length, vgs, vds, vsb)) in worst_found.items():
            print(f"  worst {name:12s} {100 * value:+8.3f} % at L {length:.4f} um, "
                  f"VGS {vgs:.4f} V, VDS {vds:.4f} V, VSB {vsb:.4f} V")
        if judged < SCORE_LEAST:
            missed.append((device, "judged", judged))
        missed += [(device, name, value, bias) for name, (value, bias) in worst_found.items()
                   if name not in SHOWN and abs(value) >= LIMIT]

    assert not missed


def break_deck(device, corner, lengths):
    corner = tables.corner_by_name(corner, LIMITS, CROSSINGS)
    models, _ = tables.kit_models()
    sign = 1 if device == "nmos" else -1
    lines = [f"{device} at {corner.name}, fine scan in L",
             f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
             f".temp {corner.temp:g}",
             ".option num_threads=1",
             f"vd d 0 {sign * GRID_VDS:g}", f"vg g 0 {sign * GRID_VGS:g}"]
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 {tables.MODELS[device]} w={tables.WIDTH:g}u "
                     f"l={length:.9g}u ng=1")
    names = [saved_in(device, index, name) for index in range(len(lengths))
             for name in ("ids", "cgg")]
    lines += [".control", "set numdgt=10", "op", "print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The lookup keeps its cubics off the far side of each break, which only pays
# if the model really has a slope step there. The step shows as a spike in the
# second difference of log ID or log cgg next to the break.
@pytest.mark.parametrize("corner", [corner.name for corner in tables.corners(limits=LIMITS)])
@pytest.mark.parametrize("device, length, name", [
    ("nmos", 0.6676, "ids"),
    ("nmos", 0.7772, "cgg"),
    ("pmos", 0.4772, "cgg"),
])
def test_length_breaks_are_slope_steps(device, length, name, corner, tmp_path):
    assert length in tables.LENGTH_BREAKS[device]
    scan = [length + BREAK_STEP * step for step in range(-BREAK_SPAN, BREAK_SPAN + 1)]
    log = ngspice(tmp_path, break_deck(device, corner, scan))
    values = printed(log, [saved_in(device, index, name) for index in range(len(scan))])
    curve = np.log(np.abs(list(values.values())))
    second = np.diff(curve, 2)
    residual = np.abs(second - np.median(second))

    # Differences centred on the two scan points either side of the break
    near = residual[BREAK_SPAN - 1:BREAK_SPAN + 1].max()
    far = np.delete(residual, [BREAK_SPAN - 2, BREAK_SPAN - 1, BREAK_SPAN]).max()
    print(f"\n{device} {name} at L {length} um, {corner}: step {near:.3g} against {far:.3g} "
          f"elsewhere")
    assert near > BREAK_RATIO * far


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
    grid = {"length": tables.LENGTHS[device], "vgs": (tables.VGS[0], tables.VGS_TOP),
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


def gm_id_curve(lookup, length, vds, vsb):
    """gm/ID at every swept VGS up to the top of the range, where ID is above the floor."""
    points = [lookup.at_vgs(length, vgs, vds, vsb)
              for vgs in tables.VGS if vgs <= tables.VGS_TOP]
    return np.array([point["gm_id"] for point in points if point["id"] >= FLOOR])


# At L = 1 um on a node, and at 1.2 um and VSB 0.7 V, between nodes
@pytest.mark.parametrize("length, vsb", [(LENGTH, VSB), (1.2, 0.7)])
@pytest.mark.parametrize("end", ["peak", "top of VGS"])
def test_nmos_gm_id_edges(end, length, vsb, table):
    nmos = table("nmos")
    curve = gm_id_curve(nmos, length, GRID_VDS, vsb)
    edge, outward = (curve.max(), 1) if end == "peak" else (curve[-1], -1)

    inside = edge * (1 - outward * JUST)
    assert nmos.at_gm_id(inside, length, GRID_VDS, vsb)["gm_id"] == pytest.approx(inside)

    with pytest.raises(RangeError) as caught:
        nmos.at_gm_id(edge * (1 + outward * JUST), length, GRID_VDS, vsb)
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


# PSP gives a PMOS a negative gm and fug at cut-off. Every cubic in VGS that
# reaches a point above the leakage floor must keep to nodes of positive gm, and
# fug is not looked up at all.
@pytest.mark.parametrize("device", DEVICES)
def test_cubics_above_the_floor_keep_to_positive_gm(device, folder, table):
    for corner in tables.corners(limits=LIMITS):
        with np.load(folder / f"{device}_{corner.name}.npz") as data:
            above = data["id"] / tables.WIDTH >= FLOOR
            gm = data["gm"]

        # Node j is in the cubics of the intervals j - 2 to j + 1
        reached = above.copy()
        reached[..., 1:] |= above[..., :-1]
        for step in (1, 2):
            reached[..., :-step] |= above[..., step:]
        assert (gm[reached] > 0).all(), corner.name

    assert "fug" not in table(device).at_vgs(LENGTH, GRID_VGS, VDS)


# Between VSB nodes, each node of the cubic is read at the asked VGS plus its
# threshold less the asked one, so the sweep must reach that far above the top
# of the VGS range.
@pytest.mark.parametrize("device", DEVICES)
def test_sweep_reaches_every_threshold_shift(device, folder):
    axis = [math.sqrt(BODY_V + vsb) for vsb in tables.VSB]
    top = tables.VGS.index(tables.VGS_TOP)
    for corner in tables.corners(limits=LIMITS):
        with np.load(folder / f"{device}_{corner.name}.npz") as data:
            vth = data["vth"][..., top]
        shifts = [(vth[:, list(cubic(axis, lower)[0])].max(axis=1) - vth[:, lower]).max()
                  for lower in range(len(axis) - 1)]
        print(f"\n{device} at {corner.name}: largest shift {max(shifts):.3f} V")
        assert tables.VGS_TOP + max(shifts) <= tables.VGS[-1]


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


def test_break_off_the_swept_lengths(folder, tmp_path):
    with np.load(folder / "nmos_tt.npz") as data:
        content = {key: data[key] for key in data.files}
    content["length_breaks_um"] = np.array([0.66])
    np.savez(tmp_path / "nmos_tt.npz", **content)
    with pytest.raises(TableError, match="break L = 0.66 um is not a swept length"):
        Table(tmp_path / "nmos_tt.npz")


def write_raw(path, names, rows, flags="real", marker="Binary:"):
    header = ["Title: sweep written by the test", "Date: none",
              "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    content = ("\n".join(header) + f"\n{marker}\n").encode()
    path.write_bytes(content + np.asarray(rows, dtype="<f8").tobytes())
    return path


def test_raw_sweep_is_read(tmp_path):
    names = ["v(v-sweep)", "i(@n.xm0.nsg13_hv_nmos[ids])", "@n.xm0.nsg13_hv_nmos[gm]"]
    rows = [[0.0, 1e-12, 4e-11], [0.025, 2e-12, 8e-11]]
    found, data = tables.read_raw(write_raw(tmp_path / "sweep.raw", names, rows))
    assert found == ["v-sweep", "@n.xm0.nsg13_hv_nmos[ids]", "@n.xm0.nsg13_hv_nmos[gm]"]
    assert data.tolist() == rows


def test_missing_raw_sweep(tmp_path):
    with pytest.raises(TableError, match="cannot read the sweep"):
        tables.read_raw(tmp_path / "sweep.raw")


@pytest.mark.parametrize("change, reason", [
    ("truncated", "bytes of data"),
    ("ascii",     "not a binary rawfile"),
    ("complex",   "expected real data"),
    ("no count",  "lacks the variable or point count"),
    ("few names", "lists fewer than 3 variables"),
])
def test_garbled_raw_sweep(change, reason, tmp_path):
    path = write_raw(tmp_path / "sweep.raw", ["v(v-sweep)", "x"], [[0.0, 1.0], [0.025, 2.0]],
                     flags="complex" if change == "complex" else "real",
                     marker="Values:" if change == "ascii" else "Binary:")
    content = path.read_bytes()
    if change == "truncated":
        content = content[:-4]
    if change == "no count":
        content = content.replace(b"No. Points: 2", b"No. Points: two")
    if change == "few names":
        content = content.replace(b"No. Variables: 2", b"No. Variables: 3")
    path.write_bytes(content)
    with pytest.raises(TableError, match=reason):
        tables.read_raw(path)


@pytest.fixture
def tiny_grid(monkeypatch):
    monkeypatch.setattr(tables, "LENGTHS", {"nmos": (1.0,)})
    monkeypatch.setattr(tables, "VGS", (0.0, 0.025, 0.05))
    monkeypatch.setattr(tables, "VDS", (0.1,))
    monkeypatch.setattr(tables, "VSB", (0.0,))


def tiny_sweep(folder, sweep=(0.0, 0.025, 0.05), leave_out=None):
    names = ["v(v-sweep)"] + [saved("nmos", name) for name in tables.SAVED if name != leave_out]
    rows = [[vgs] + [float(index + 1)] * (len(names) - 1) for index, vgs in enumerate(sweep)]
    write_raw(folder / "sweep_0_0.raw", names, rows)


def test_tiny_sweep_is_read(tiny_grid, tmp_path):
    tiny_sweep(tmp_path)
    values = tables.read_sweeps("nmos", tmp_path)
    assert values["id"].shape == (1, 1, 1, 3)
    assert values["cgg"][0, 0, 0].tolist() == [3.0, 6.0, 9.0]


def test_sweep_over_other_gate_voltages(tiny_grid, tmp_path):
    tiny_sweep(tmp_path, sweep=(0.0, 0.05, 0.1))
    with pytest.raises(TableError, match="does not run over the 3 VGS points"):
        tables.read_sweeps("nmos", tmp_path)


def test_sweep_lacking_a_vector(tiny_grid, tmp_path):
    tiny_sweep(tmp_path, leave_out="cdd")
    with pytest.raises(TableError, match=r"no column @n.xm0.nsg13_hv_nmos\[cdd\]"):
        tables.read_sweeps("nmos", tmp_path)


def test_default_jobs_follow_the_cores_of_the_process():
    assert 1 <= tables.cores() <= (os.cpu_count() or 1)


# ==========================================================================
# Interpolation
# ==========================================================================

@pytest.mark.parametrize("device", DEVICES)
def test_grid_point_is_stored_value(device, folder, table):
    point = table(device).at_vgs(LENGTH, GRID_VGS, GRID_VDS, GRID_VSB)

    with np.load(folder / f"{device}_tt.npz") as data:
        index = (tables.LENGTHS[device].index(LENGTH), tables.VSB.index(GRID_VSB),
                 tables.VDS.index(GRID_VDS), tables.VGS.index(GRID_VGS))
        for name in LOOKED_UP:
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


def parabola(value):
    return 2 * value * value - 3 * value + 1


def through(nodes, weights, function):
    return sum(weight * function(AXIS[node]) for node, weight in zip(nodes, weights))


@pytest.mark.parametrize("value", [0.0, 0.2, 0.9, 1.7, 3.1, 4.4, 4.5])
def test_cubic_is_exact_for_a_parabola(value):
    nodes, weights = weighted(AXIS, value)
    assert through(nodes, weights, parabola) == pytest.approx(parabola(value), abs=1e-12)
    assert sum(weights) == pytest.approx(1, abs=1e-12)


@pytest.mark.parametrize("node", range(len(AXIS)))
def test_cubic_at_a_node_is_that_node(node):
    nodes, weights = weighted(AXIS, AXIS[node])
    assert {found: weight for found, weight in zip(nodes, weights) if weight} == {node: 1.0}


# Break at node 2 (1.5): each side keeps to its own nodes and stays exact
@pytest.mark.parametrize("value, far", [(1.0, 3), (1.75, 1)])
def test_cubic_keeps_to_its_side_of_a_break(value, far):
    nodes, weights = weighted(AXIS, value, breaks=(2,))
    assert dict(zip(nodes, weights)).get(far, 0.0) == 0.0
    assert through(nodes, weights, parabola) == pytest.approx(parabola(value), abs=1e-12)

    nodes, weights = weighted(AXIS, value)
    assert dict(zip(nodes, weights))[far] != 0.0


@pytest.mark.parametrize("slope", [1, -1])
def test_cubic_root_meets_the_target(slope):
    stencil = cubic(AXIS, 2)
    line = [slope * value ** 3 for value in AXIS[1:5]]
    target = slope * 5.0
    share = cubic_root(line, stencil[1], stencil[2], slope, target)
    assert 0 < share < 1
    assert float(np.dot(hermite(stencil, share), line)) == pytest.approx(target, rel=1e-12)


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


# Between VSB nodes the three requests read the same curve
@pytest.mark.parametrize("device", DEVICES)
def test_requests_agree_between_vsb_nodes(device, table):
    lookup = table(device)
    point = lookup.at_vgs(1.3, GRID_VGS + 0.01, 1.1, 0.7)
    for found in (lookup.at_id(point["id"], 1.3, 1.1, 0.7),
                  lookup.at_gm_id(point["gm_id"], 1.3, 1.1, 0.7)):
        assert found["vgs"] == pytest.approx(point["vgs"], abs=1e-4)
        assert found["cgg"] == pytest.approx(point["cgg"], rel=1e-4)


# ==========================================================================
# Reuse of built tables
# ==========================================================================

STALE = {
    "source":  lambda content: content | {"source": "kospixelsizer/tables.py sha256:0"},
    "ngspice": lambda content: content | {"ngspice": "44"},
    "models":  lambda content: content | {"models": content["models"][:-1]},
    "grid":    lambda content: content | {"vsb": content["vsb"][1:]},
    "no key":  lambda content: {key: value for key, value in content.items()
                                if key != "source"},
}


def stamp(folder, chosen, change=None):
    """Table files that hold only the metadata, one of them changed."""
    version = tables.ngspice_version()
    for corner in chosen:
        for device in DEVICES:
            content = tables.metadata(device, corner, version)
            if change and (device, corner) == ("pmos", chosen[-1]):
                content = STALE[change](content)
            np.savez(folder / f"{device}_{corner.name}.npz", **content)


def test_tables_alike_are_reused(tmp_path):
    chosen = tables.corners(limits=LIMITS)
    stamp(tmp_path, chosen)
    assert tables.up_to_date(tmp_path, chosen)


@pytest.mark.parametrize("change", STALE)
def test_stale_tables_are_rebuilt(change, tmp_path):
    chosen = tables.corners(limits=LIMITS)
    stamp(tmp_path, chosen, change)
    assert not tables.up_to_date(tmp_path, chosen)


@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_unreadable_tables_are_rebuilt(fault, tmp_path):
    chosen = tables.corners(limits=LIMITS)
    stamp(tmp_path, chosen)
    path = tmp_path / f"nmos_{chosen[0].name}.npz"
    if fault == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:100])
    assert not tables.up_to_date(tmp_path, chosen)
