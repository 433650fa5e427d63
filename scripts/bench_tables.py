#!/usr/bin/env python3
# ==========================================================================
# bench_tables.py   wall time of the table build per job count
# ==========================================================================

import os
import platform
import shutil
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kospixelsizer import tables  # noqa: E402


def cpu_model():
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or "unknown"


def same_tables(first, second):
    for path in sorted(Path(first).glob("*.npz")):
        with np.load(path) as one, np.load(Path(second) / path.name) as other:
            for key in one.files:
                if not np.array_equal(one[key], other[key]):
                    return f"{path.name}: {key} differs"
    return None


def main():
    # The corners are read from signoff/, relative to the working folder.
    os.chdir(ROOT)
    cores = tables.cores()
    counts = sorted({1, 2, cores})

    # Machine
    print(f"machine  {platform.node()}, {platform.platform()}")
    print(f"cpu      {cpu_model()}, os.cpu_count() = {os.cpu_count()}, {cores} for this process")
    print(f"load     {' '.join(f'{value:.2f}' for value in os.getloadavg())} (1, 5, 15 min)")
    print(f"ngspice  ngspice-{tables.ngspice_version()}")
    print(f"corners  {', '.join(corner.name for corner in tables.corners())}")
    print()

    # Builds
    # The scratch folder is kept after a failure, so its ngspice logs can be read.
    scratch = Path(tempfile.mkdtemp(prefix="bench_tables_"))
    results = []
    for jobs in counts:
        out = scratch / f"jobs{jobs}"
        started = time.perf_counter()
        try:
            written = tables.build(out=out, jobs=jobs, progress=lambda line: print("  " + line))
        except tables.TableError as error:
            print(f"bench_tables: build with jobs={jobs} failed: {error}", file=sys.stderr)
            return 1
        seconds = time.perf_counter() - started
        if len(written) != 2 * len(tables.corners()):
            print(f"bench_tables: jobs={jobs} wrote {len(written)} tables, see {out}",
                  file=sys.stderr)
            return 1
        print(f"jobs={jobs}: {len(written)} tables in {seconds:.1f} s")
        results.append((jobs, seconds, out))

    # Every job count must give the same tables, else the runs interfere.
    for jobs, _, out in results[1:]:
        difference = same_tables(results[0][2], out)
        if difference:
            print(f"bench_tables: jobs={jobs} differs from jobs=1 ({difference}), see {scratch}",
                  file=sys.stderr)
            return 1
    shutil.rmtree(scratch)

    # Summary
    print()
    print(f"{'jobs':>4}  {'wall (s)':>8}  {'speed-up':>8}")
    for jobs, seconds, _ in results:
        print(f"{jobs:>4}  {seconds:>8.1f}  {results[0][1] / seconds:>8.2f}")
    print("tables identical across job counts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
