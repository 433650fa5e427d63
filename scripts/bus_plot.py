# ==========================================================================
# bus_plot.py   bus lines of the bus bench, from its own waveform file
# ==========================================================================

# Usage: .venv/bin/python scripts/bus_plot.py BUS_TXT PNG [TITLE]
# BUS_TXT is the bus.txt that benches/bus.sp writes into its run folder,
# build/signoff/column/spec/bus/CORNER/bus.txt after a sign-off run.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wrdata  # noqa: E402

LINES = tuple(f"ab{bit}" for bit in range(7))


class PlotError(Exception):
    pass


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: bus_plot.py BUS_TXT PNG [TITLE]")
    try:
        names, rows = wrdata.read(argv[1], PlotError, scale="time")
    except PlotError as error:
        sys.exit(f"bus_plot: {error}")
    missing = [name for name in ("mask", *LINES, "pfo") if name not in names]
    if missing:
        sys.exit(f"bus_plot: no column for {' '.join(missing)}")
    column = {name: [values[index] for _, values in rows] for index, name in enumerate(names)}
    time = [moment * 1e9 for moment in column["time"]]

    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=110)
    axis.plot(time, column["mask"], color="black", linewidth=1.2, label="MASK")
    for name in LINES:
        axis.plot(time, column[name], linewidth=0.9, label=name.upper())
    axis.plot(time, column["pfo"], color="grey", linestyle="--", linewidth=1.0, label="PFO")
    vdd = max(column["mask"])
    axis.axhline(0.3 * vdd, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_xlim(time[0], time[-1])
    if len(argv) == 4:
        axis.set_title(argv[3], fontsize=9)
    axis.legend(ncol=5, fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv)
