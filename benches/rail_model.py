# ==========================================================================
# rail_model.py   extracted column with distributed rails and substrate
# ==========================================================================

# Usage: python3 benches/rail_model.py EXTRACTED OUT [--vss OHM] [--dvss OHM]
#                                       [--supply OHM] [--substrate OHM]
#
# The sign-off extraction of the column holds capacitance only, so every row
# sees ideal supplies. This study model gives each row its own node of VSS,
# DVSS, AVDD and DVDD, joins the rows by the rail resistance of the drawn
# column (column datasheet, Section 6) from row 0 down to the ports at the bus
# end, and joins VSS and DVSS of each row through the substrate. A device or
# capacitor belongs to the row of its first terminal named after a row.

import argparse
import re
import sys

RAILS = ("VSS", "DVSS", "AVDD", "DVDD")
ROWS = 64
ROW_NET = re.compile(r"^(?:xr(\d+)_\S+|pfo(\d+)|IN(\d+))$")


class ModelError(Exception):
    pass


def row_of(nets):
    for net in nets:
        found = ROW_NET.match(net)
        if found:
            return int(next(group for group in found.groups() if group is not None))
    return None


def terminals(fields):
    """Net fields of an element line: X devices up to the model, R and C two nets."""
    if fields[0][0] in "CR":
        return 1, 3
    for index, field in enumerate(fields[1:], 1):
        if field.startswith(("sg13_", "cap_")):
            return 1, index
    raise ModelError(f"no model on device line {fields[0]}")


def split_rails(text):
    """The column subcircuit with every rail terminal moved to its row's node."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().startswith(".subckt column ")), None)
    end = None if start is None else next(
        (index for index, line in enumerate(lines[start:], start)
         if line.lower().startswith(".ends")), None)
    if start is None or end is None:
        raise ModelError("no .subckt column ... .ends in the extracted netlist")
    ports = lines[start].split()[2:]
    if not set(RAILS) <= set(ports):
        raise ModelError("the column has no port " + ", ".join(sorted(set(RAILS) - set(ports))))

    body, moved = [], 0
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0][0] not in "XCR":
            body.append(line)
            continue
        first, last = terminals(fields)
        nets = fields[first:last]
        row = row_of(nets)
        if row is not None and any(net in RAILS for net in nets):
            fields[first:last] = [f"{net}_{row}" if net in RAILS else net for net in nets]
            moved += 1
        body.append(" ".join(fields))
    if moved == 0:
        raise ModelError("no row of the column touches a rail")
    return lines[start], body, lines[end], moved


def ladders(vss, dvss, supply, substrate):
    """Rail resistors from row 0 down to the ports, and the substrate of each row."""
    total = {"VSS": vss, "DVSS": dvss, "AVDD": supply, "DVDD": supply}
    out = []
    for rail in RAILS:
        step = total[rail] / ROWS
        for row in range(ROWS):
            below = rail if row == ROWS - 1 else f"{rail}_{row + 1}"
            out.append(f"Rrail_{rail}_{row} {rail}_{row} {below} {step:.6g}")
    for row in range(ROWS):
        out.append(f"Rsub_{row} VSS_{row} DVSS_{row} {substrate:.6g}")
    return out


def write(text, path, vss, dvss, supply, substrate):
    header, body, footer, moved = split_rails(text)
    resistors = ladders(vss, dvss, supply, substrate)
    with open(path, "w") as handle:
        handle.write("* column with distributed rails and substrate, written by "
                     "benches/rail_model.py\n")
        handle.write("\n".join([header, *body, *resistors, footer]) + "\n")
    return moved, len(resistors)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("--vss", type=float, default=2.03)
    parser.add_argument("--dvss", type=float, default=31.8)
    parser.add_argument("--supply", type=float, default=31.8)
    parser.add_argument("--substrate", type=float, default=1000.0)
    arguments = parser.parse_args(argv)
    for name in ("vss", "dvss", "supply", "substrate"):
        if not getattr(arguments, name) > 0:
            sys.exit(f"rail_model: --{name} must be positive")
    try:
        with open(arguments.extracted) as handle:
            text = handle.read()
        moved, added = write(text, arguments.out, arguments.vss, arguments.dvss,
                             arguments.supply, arguments.substrate)
    except (OSError, ModelError) as error:
        sys.exit(f"rail_model: {error}")
    print(f"rail_model: {moved} elements moved to their row's rails, {added} resistors added")


if __name__ == "__main__":
    main(sys.argv[1:])
