#!/usr/bin/env python3
# ==========================================================================
# busread_rails.py   busread bench on the column with its rails and substrate
# ==========================================================================

# The sign-off extraction of the column holds no resistance (signoff/pending,
# the tool row), so this bench gives every row its own VSS, DVSS, AVDD and
# DVDD on the rail resistance of the drawn column and joins VSS and DVSS of
# each row through the substrate (rail_model.py), then runs busread.sp on it
# and reads it with busread.py. Run by signoff as a command bench, once for
# each corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import busread
import rail_model

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "busread.sp"
LIMITS = ROOT / "signoff" / "column.limits.toml"

# Row 0 to the ports, Ohm, by the res entry of the corner: hand figures from
# the drawn widths, which the resistance extraction of the rails matched
# within 1.3 % (column datasheet, Section 6)
RAILS = {"typ": {"vss": 2.03, "dvss": 31.8, "supply": 31.8},
         "wcs": {"vss": 2.36, "dvss": 37.1, "supply": 37.1},
         "bcs": {"vss": 1.69, "dvss": 26.5, "supply": 26.5}}
SUBSTRATE = 1010.0        # Ohm between the DVSS and VSS taps of one row, by hand

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
PROBE = re.compile(r"v\(xdut\.([A-Za-z0-9_.]+)\)")


class BenchError(Exception):
    pass


def resistance_style(corner):
    limits = tomllib.loads(LIMITS.read_text())
    for entry in limits.get("corner", []):
        if entry.get("name") == corner:
            style = entry.get("res", "typ")
            if style not in RAILS:
                raise BenchError(f"corner {corner}: no rail figures for res {style!r}")
            return style
    raise BenchError(f"corner {corner!r} is not in {LIMITS.name}")


def inline(path, seen=()):
    """Deck lines with every .include of the benches folder written out."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path} ({error.strerror})") from None
    out = []
    for line in lines:
        found = INCLUDE.match(line)
        if found:
            out += inline((path.parent / found[1]).resolve(), (*seen, path))
        else:
            out.append(line)
    return out


def flat(line):
    """Probes of inner nets as the extraction names them: xr0.out is xr0_out."""
    return PROBE.sub(lambda found: "v(xdut." + found[1].replace(".", "_") + ")", line)


def supply_guess(per_line=8):
    """First guess of the rail nodes of every row: the supplies at vdd."""
    entries = [f"v(xdut.{rail}_{row})={{vdd}}" for rail in ("AVDD", "DVDD")
               for row in range(rail_model.ROWS)]
    return [".nodeset " + " ".join(entries[start:start + per_line])
            for start in range(0, len(entries), per_line)]


def deck(header, netlist):
    lines = inline(DECK.resolve())
    title, body = lines[0], lines[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}", *supply_guess(),
                      *(flat(line) for line in body)]) + "\n"


def run(folder, header, netlist, corner):
    text = Path(netlist).read_text()
    if "xr0_out" not in text:
        raise BenchError("the netlist has no flat inner names; the rail model needs the "
                         "extracted column")
    rails = RAILS[resistance_style(corner)]
    moved, added = rail_model.write(text, folder / "rails.spice", rails["vss"], rails["dvss"],
                                    rails["supply"], SUBSTRATE)
    (folder / "run.sp").write_text(deck(header, folder / "rails.spice"))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        raise BenchError(f"ngspice stopped with {done.returncode} (run.log)")
    for line in (folder / "run.log").read_text().splitlines():
        if "non-existent node" in line or line.lower().startswith("error"):
            raise BenchError(f"ngspice: {line.strip()}")
    print(f"rail_model: {moved} elements on the rails of their rows, {added} resistors")
    return busread.figures(busread.read(folder / busread.DATA))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"busread_rails: {missing} is not set", file=sys.stderr)
        return 1
    try:
        result = run(folder, header, netlist, corner)
    except (BenchError, busread.BusReadError, rail_model.ModelError, OSError) as error:
        print(f"busread_rails: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
