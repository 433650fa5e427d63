# ==========================================================================
# tables.py   batch ngspice sweeps of the 3.3 V devices
# ==========================================================================

import hashlib
import os
import re
import shutil
import subprocess
import time
import tomllib
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LIMITS    = Path("signoff/column.limits.toml")
CROSSINGS = Path("designs/crossings.toml")
OUT       = Path("build/tables")

# --------------------------------------------------------------------------
# Sweep points, V and um
# --------------------------------------------------------------------------

LENGTHS = {"nmos": (0.45, 0.475, 0.5, 0.55, 0.6, 0.6676, 0.7, 0.7772, 0.9, 1.0, 1.5, 2.0, 3.0,
                    5.0, 7.0, 10.0),
           "pmos": (0.4, 0.425, 0.45, 0.4772, 0.525, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0,
                    10.0)}
WIDTH    = 10.0
VGS_STEP = 0.025
VGS_TOP  = 3.6
VGS      = tuple(round(VGS_STEP * step, 3) for step in range(161))
VDS      = (0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.225, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5,
            0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.65, 1.8, 2.0,
            2.2, 2.4, 2.6, 2.8, 3.0, 3.2, 3.4, 3.6)
VSB      = (0.0, 0.25, 0.5, 1.0, 1.5, 2.2)
FLICKER_HZ = 1e3

# A lookup between VSB nodes reads each node at the gate voltage that matches
# its threshold to the asked one, up to 0.4 V above the asked VGS for a PMOS.
# The sweep therefore runs from VGS_TOP, the top of the lookup's range, to 4 V.

# The PSP cards have a slope step in L at these lengths, found by a fine scan
# in L at every corner of the limits file. Each is a sweep point, and the
# lookup never lets a cubic span one, which would spread the step into both
# neighbouring intervals.
LENGTH_BREAKS = {"nmos": (0.6676, 0.7772), "pmos": (0.4772,)}

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# Operating-point outputs of the PSP model, saved at every point
SAVED = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgsol", "cgdol",
         "cdb", "cdd", "cjd", "sid", "sfl", "vth", "fug")

# Quantities kept in a table; the capacitances include overlap and junction
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "cdd", "sth", "sfl", "vth",
              "fug")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

def read_corners(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TableError(f"{path}: cannot read the corners ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not valid TOML ({error})") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list):
        raise TableError(f"{path}: corners must be [[corner]] entries")
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}: a corner lacks name, process or temp") from None
    if not corners:
        raise TableError(f"{path}: no [[corner]] entries")
    return corners


def corners(crossings=False, limits=LIMITS, crossings_file=CROSSINGS):
    found = read_corners(limits)
    if crossings:
        found += read_corners(crossings_file)
    return found


def corner_by_name(name, limits=LIMITS, crossings_file=CROSSINGS):
    everything = corners(False, limits)
    if Path(crossings_file).exists():
        everything += read_corners(crossings_file)
    for corner in everything:
        if corner.name == name:
            return corner
    raise TableError(f"corner {name} is not in {limits} nor in {crossings_file}")


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    return root / "models", root / "osdi"


def deck(device, corner):
    models, _ = kit_models()
    sign = 1 if device == "nmos" else -1
    lines = [f"{device} table sweep at {corner.name}",
             f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
             f".temp {corner.temp:g}",
             ".option num_threads=1",
             "vd d 0 0", "vg g 0 0", "vs s 0 0", "vb b 0 0"]
    for index, length in enumerate(LENGTHS[device]):
        lines.append(f"xm{index} d g s b {MODELS[device]} w={WIDTH:g}u l={length:g}u ng=1")
    saved = " ".join(f"@n.xm{index}.n{MODELS[device]}[{name}]"
                     for index in range(len(LENGTHS[device])) for name in SAVED)

    # A bare write puts the whole plot, which holds only the saved vectors, in
    # binary. Text from wrdata, or a write that lists the vectors (ngspice then
    # parses every name again at each write), made a table take up to 60 % longer.
    lines += [".control", f"save {saved}", "set filetype=binary"]
    for bulk_index, vsb in enumerate(VSB):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for drain_index, vds in enumerate(VDS):
            lines.append(f"alter vd dc = {sign * vds:g}")
            lines.append(f"dc vg 0 {sign * VGS[-1]:g} {sign * VGS_STEP:g}")
            lines.append(f"write sweep_{bulk_index}_{drain_index}.raw")
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit():
    _, osdi = kit_models()
    return "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi"))


# --------------------------------------------------------------------------
# Running and reading
# --------------------------------------------------------------------------

def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", done.stdout)
    if done.returncode or not match:
        raise TableError("cannot read the ngspice version")
    return match[1]


def sweep(device, corner, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "table.sp").write_text(deck(device, corner))
    (folder / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=environment)
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if done.returncode or errors:
        raise TableError(f"ngspice failed for {device} at {corner.name}: "
                         f"{errors[0].strip() if errors else 'exit ' + str(done.returncode)}; "
                         f"see {folder / 'ngspice.log'}")
    values = read_sweeps(device, folder)

    # The raw sweeps are larger than the table, and every fault run copies build/
    for path in folder.glob("sweep_*.raw"):
        path.unlink()
    return values


def read_raw(path):
    """Vector names and an array of points by vectors from a binary ngspice rawfile."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path}: cannot read the sweep ({error.strerror})") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: not a binary rawfile")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line)
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = header.index("Variables:") + 1
    except (KeyError, ValueError):
        raise TableError(f"{path}: rawfile header lacks the variable or point count") from None
    if fields.get("Flags", "").strip() != "real":
        raise TableError(f"{path}: expected real data, found flags {fields.get('Flags', '')!r}")
    lines = header[first:first + count]
    if len(lines) != count or any(len(line.split()) < 2 for line in lines):
        raise TableError(f"{path}: rawfile lists fewer than {count} variables")

    # ngspice wraps the vectors that it takes for voltages or currents in v(...) or i(...)
    names = [re.sub(r"^[vi]\((.*)\)$", r"\1", line.split()[1]) for line in lines]
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise TableError(f"{path}: {len(data)} bytes of data, expected {points} points "
                         f"of {count} vectors")
    return names, np.frombuffer(data, dtype="<f8").reshape(points, count)


def read_sweeps(device, folder):
    lengths = LENGTHS[device]
    shape = (len(lengths), len(VSB), len(VDS), len(VGS))
    raw = {name: np.empty(shape) for name in SAVED}
    for bulk_index in range(len(VSB)):
        for drain_index in range(len(VDS)):
            path = Path(folder) / f"sweep_{bulk_index}_{drain_index}.raw"
            names, data = read_raw(path)
            if len(data) != len(VGS) or not np.allclose(np.abs(data[:, 0]), VGS, atol=1e-9):
                raise TableError(f"{path}: the sweep does not run over the {len(VGS)} VGS points")
            columns = {name: index for index, name in enumerate(names)}
            for length_index in range(len(lengths)):
                for name in SAVED:
                    key = f"@n.xm{length_index}.n{MODELS[device]}[{name}]"
                    if key not in columns:
                        raise TableError(f"{path}: no column {key}")
                    raw[name][length_index, bulk_index, drain_index] = data[:, columns[key]]
    # PSP reports current and threshold of a PMOS as magnitudes already
    return {
        "id":  raw["ids"],
        "gm":  raw["gm"],
        "gds": raw["gds"],
        "gmb": raw["gmb"],
        "cgg": raw["cgg"] + raw["cgsol"] + raw["cgdol"],
        "cgs": raw["cgs"] + raw["cgsol"],
        "cgd": raw["cgd"] + raw["cgdol"],
        "cdb": raw["cdb"] + raw["cjd"],
        # the drain node's load with gate, source and bulk held still
        "cdd": raw["cdd"] + raw["cgdol"] + raw["cjd"],
        "sth": raw["sid"],
        # PSP gives the flicker density at 1 Hz with exponent EF = 1 for these models
        "sfl": raw["sfl"] / FLICKER_HZ,
        "vth": raw["vth"],
        "fug": raw["fug"],
    }


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def metadata(device, corner, version):
    """Everything that decides the content of a table, as it is stored in it."""
    models, osdi = kit_models()
    files = [models / "cornerMOShv.lib", models / "sg13g2_moshv_mod.lib",
             models / "sg13g2_moshv_parm.lib", osdi / "psp103.osdi"]
    return {
        "device":           device,
        "corner":           corner.name,
        "process":          corner.process,
        "temp":             corner.temp,
        "ngspice":          version,
        "models":           np.array([f"{file} sha256:{file_digest(file)}" for file in files]),
        "source":           f"kospixelsizer/tables.py sha256:{file_digest(__file__)}",
        "width_um":         WIDTH,
        "length_um":        np.array(LENGTHS[device]),
        "length_breaks_um": np.array(LENGTH_BREAKS[device]),
        "vgs":              np.array(VGS),
        "vgs_top":          VGS_TOP,
        "vds":              np.array(VDS),
        "vsb":              np.array(VSB),
        "flicker_hz":       FLICKER_HZ,
    }


def build_one(device, corner, out, version):
    started = time.monotonic()
    values = sweep(device, corner, Path(out) / "run" / f"{device}_{corner.name}")
    path = Path(out) / f"{device}_{corner.name}.npz"
    np.savez_compressed(path, **metadata(device, corner, version), **values)
    return path, time.monotonic() - started


def up_to_date(folder, chosen, devices=("nmos", "pmos")):
    """Whether folder holds a table of every device and corner with the metadata that a
    build would give it now: the same grid, ngspice, model files and this file."""
    version = ngspice_version()
    for corner in chosen:
        for device in devices:
            path = Path(folder) / f"{device}_{corner.name}.npz"
            try:
                with np.load(path, allow_pickle=False) as data:
                    for key, value in metadata(device, corner, version).items():
                        if key not in data.files or not np.array_equal(data[key], value):
                            return False
            except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error):
                return False
    return True


def cores():
    """Cores this process may run on, fewer than the machine's under a cpuset or taskset."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def build(devices=("nmos", "pmos"), chosen=None, out=OUT, jobs=None, crossings=False,
          progress=print):
    chosen = chosen or corners(crossings)
    version = ngspice_version()
    Path(out).mkdir(parents=True, exist_ok=True)
    jobs = jobs or cores()
    work = [(device, corner) for corner in chosen for device in devices]
    written = []

    # Each worker thread waits on one single-threaded ngspice process.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build_one, device, corner, out, version): (device, corner)
                   for device, corner in work}
        for count, future in enumerate(as_completed(futures), 1):
            device, corner = futures[future]
            path, seconds = future.result()
            written.append(path)
            progress(f"[{count}/{len(work)}] {device} at {corner.name}: {path} in {seconds:.1f} s")
    return sorted(written)
