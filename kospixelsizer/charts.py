# ==========================================================================
# charts.py   gm/ID design charts from the device tables
# ==========================================================================

import math
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .lookup import read_table
from .tables import MODELS, OUT, TableError

OUT_FIGURES = Path("doc/figures")
CORNER      = "tt"
DRAIN_V     = 1.5
BULK_V      = 0.0
FLOOR_A_UM  = 1e-12
DPI         = 100
SIZE_IN     = (11.0, 3.6)

# Matplotlib stamps its own version into Software unless it is given, and
# writes no date into a PNG, so fixed metadata keeps the bytes repeatable.
SOFTWARE = "kospixelsizer charts"


# --------------------------------------------------------------------------
# Curves
# --------------------------------------------------------------------------

def load(path, device):
    table = read_table(path, device, CORNER)
    table["path"] = Path(path)
    return table


def index_of(table, axis, value):
    found = np.flatnonzero(np.isclose(table[axis], value))
    if not len(found):
        raise TableError(f"{table['path']}: {axis} = {value:g} V is not a swept point")
    return int(found[0])


def curves(table):
    drain = index_of(table, "vds", DRAIN_V)
    bulk = index_of(table, "vsb", BULK_V)
    width = float(table["width_um"])

    # The sweep runs past the top of the lookup's VGS range, which the charts keep to
    top = int(np.searchsorted(table["vgs"], float(table["vgs_top"]) + 1e-6))
    for length_index, length in enumerate(table["length_um"]):
        node = (length_index, bulk, drain, slice(0, top))
        current = table["id"][node] / width
        gm = table["gm"][node] / width

        # Leakage and PSP's small negative PMOS gm at cut-off are masked before
        # the peak is sought, so that they cannot pass for weak inversion.
        gm_id = np.where(current >= FLOOR_A_UM, gm / np.maximum(current, FLOOR_A_UM), -np.inf)
        peak = int(np.argmax(gm_id))
        if not np.isfinite(gm_id[peak]):
            continue
        rises = np.flatnonzero(np.diff(gm_id[peak:]) >= 0)
        keep = slice(peak, peak + (rises[0] + 1 if len(rises) else len(gm_id)))

        yield float(length), {
            "id": current[keep],
            "gm_id": gm_id[keep],
            "ft": (table["gm"][node] / (2 * math.pi * table["cgg"][node]))[keep],
            "gm_gds": (table["gm"][node] / table["gds"][node])[keep],
        }


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def labels(device):
    if device == "pmos":
        return "ID/W (A/um), magnitude", f"VSD = {DRAIN_V:g} V, VBS = {BULK_V:g} V"
    return "ID/W (A/um)", f"VDS = {DRAIN_V:g} V, VSB = {BULK_V:g} V"


def draw(table):
    device, width = str(table["device"]), float(table["width_um"])
    current_label, bias = labels(device)
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(figure)
    current_axes, ft_axes, gain_axes = figure.subplots(1, 3)
    drawn = list(curves(table))
    palette = colormaps["viridis"](np.linspace(0, 0.9, len(drawn)))

    for (length, curve), colour in zip(drawn, palette):
        label = f"L = {length:g} um"
        current_axes.plot(curve["id"], curve["gm_id"], color=colour, label=label)
        ft_axes.plot(curve["gm_id"], curve["ft"], color=colour)
        gain_axes.plot(curve["gm_id"], curve["gm_gds"], color=colour)

    current_axes.set_xscale("log")
    current_axes.set_xlabel(current_label)
    current_axes.set_ylabel("gm/ID (1/V)")
    ft_axes.set_yscale("log")
    ft_axes.set_xlabel("gm/ID (1/V)")
    ft_axes.set_ylabel("fT (Hz)")
    gain_axes.set_yscale("log")
    gain_axes.set_xlabel("gm/ID (1/V)")
    gain_axes.set_ylabel("gm/gds (V/V)")
    for axes, letter in zip((current_axes, ft_axes, gain_axes), "abc"):
        axes.grid(True, linewidth=0.3)
        axes.set_title(f"({letter})", loc="left", fontsize="medium")

    figure.suptitle(f"{MODELS[device]} at {CORNER}, {bias}, W = {width:g} um")
    figure.legend(loc="center right", fontsize="small", frameon=False)
    figure.tight_layout(rect=(0, 0, 0.88, 1))
    return figure


def metadata(table):
    version = str(table.get("ngspice", "unknown"))
    models = [str(entry).rsplit(" ", 1) for entry in table.get("models", [])]
    return {
        "Software": SOFTWARE,
        "Title": f"{MODELS[str(table['device'])]} gm/ID charts at {CORNER}",
        "Source": f"{table['path'].name}, ngspice-{version}",
        "Description": "; ".join(f"{Path(file).name} {digest}" for file, digest in models),
    }


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def write(out=OUT_FIGURES, tables=OUT, devices=("nmos", "pmos"), progress=print):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in devices:
        table = load(Path(tables) / f"{device}_{CORNER}.npz", device)
        figure = draw(table)
        path = out / f"{device}_{CORNER}_gm_id.png"
        figure.savefig(path, dpi=DPI, metadata=metadata(table), pil_kwargs={"optimize": True})
        written.append(path)
        progress(f"chart {path}: {path.stat().st_size / 1024:.0f} kB")
    return written
