# ==========================================================================
# rails.py   supply rail resistances, by hand and from Magic
# ==========================================================================

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as linalg

from .layout import layers

# Corner styles of the kit's Magic extraction: the typical values and the
# high-resistance variants, which the corners with res = "wcs" stand for
VARIANTS = {"typ": "", "wcs": "hrhc", "bcs": "lrlc"}

# Wiring that the rails cut keeps; no device, well or diffusion, so that the
# nets stay apart as drawn
CUT_LAYERS = (layers.METAL1, layers.VIA1, layers.METAL2, layers.VIA2, layers.METAL3,
              layers.VIA3, layers.METAL4, layers.VIA4, layers.METAL5, layers.TOPVIA1,
              layers.TOPMETAL1, layers.TOPMETAL1_PIN)
VMIM = (129, 0)

# Probe: a small cap_cmim under a TopMetal1 stub above the rail, um
STUB_LENGTH = 3.5
STUB_WIDTH  = 1.64

WIDE = 1e4            # um, wider than any cell


class RailError(Exception):
    pass


# --------------------------------------------------------------------------
# Sheet resistances
# --------------------------------------------------------------------------

def _variant_names(text):
    return [name.strip().strip("()") for name in text.split(",")]


def sheet_resistances(path):
    """Ohm per square of every plane, by variant, from a Magic extraction tech file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RailError(f"{path}: {error.strerror or error}") from None

    every, current, sheets = None, None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "style" and "variants" in words:
            every = _variant_names("".join(words[words.index("variants") + 1:]))
            sheets = {name: {} for name in every}
        elif words[0] == "variants":
            if every is None:
                raise RailError(f"{path}:{number}: variants before the style line")
            names = every if words[1:] == ["*"] else _variant_names("".join(words[1:]))
            unknown = [name for name in names if name not in sheets]
            if unknown:
                raise RailError(f"{path}:{number}: unknown variant {unknown[0]!r}")
            current = names
        elif words[0] == "resist" and len(words) >= 3 and "/" in words[1]:
            if current is None:
                raise RailError(f"{path}:{number}: resist outside a variants block")
            try:
                value = float(words[2])
            except ValueError:
                raise RailError(f"{path}:{number}: sheet resistance {words[2]!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise RailError(f"{path}:{number}: sheet resistance {words[2]!r}")
            plane = words[1].rsplit("/", 1)[1]
            for name in current:
                sheets[name][plane] = value / 1000.0
    if every is None:
        raise RailError(f"{path}: no extraction style with variants")
    return sheets


def sheets_of(path, corner, planes=("metal4", "metal6")):
    variant = VARIANTS[corner]
    sheets = sheet_resistances(path).get(variant)
    if sheets is None:
        raise RailError(f"{path}: no variant {variant!r} for {corner}")
    missing = [plane for plane in planes if plane not in sheets]
    if missing:
        raise RailError(f"{path}: no sheet resistance of {missing[0]} in variant {variant!r}")
    return {plane: sheets[plane] for plane in planes}


# --------------------------------------------------------------------------
# Drawn rails
# --------------------------------------------------------------------------

def flat_cell(path):
    path = Path(path)
    if not path.is_file():
        raise RailError(f"{path}: no such layout")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise RailError(f"{path}: {len(tops)} top cells")
    return tops[0].copy(tops[0].name + "_flat").flatten()


def shape_at(cell, layer, x, y):
    """The merged shape of one layer that holds the point (x, y)."""
    polygons = [polygon for polygon in cell.polygons
                if (polygon.layer, polygon.datatype) == layer]
    for shape in gdstk.boolean(polygons, [], "or"):
        if shape.contain((x, y)):
            return shape
    raise RailError(f"nothing on layer {layer[0]}/{layer[1]} at ({x:g}, {y:g}) um")


def width_at(shape, low, high):
    """Mean width of a vertical shape between low and high."""
    if shape is None:
        return 0.0
    band = gdstk.rectangle((-WIDE, low), (WIDE, high))
    return sum(piece.area() for piece in gdstk.boolean(shape, band, "and")) / (high - low)


def bands(shapes, low, high):
    """(bottom, top, widths) of the slices between low and high where no width changes."""
    cuts = {low, high}
    for shape in shapes:
        if shape is not None:
            cuts.update(y for _, y in shape.points if low < y < high)
    cuts = sorted(cuts)
    return [(bottom, top, [width_at(shape, bottom, top) for shape in shapes])
            for bottom, top in zip(cuts, cuts[1:])]


@dataclass
class Rail:
    net: str
    low: float                # um, the port
    high: float               # um, the top edge of row 0
    slices: list = field(default_factory=list)
    port: tuple = (0.0, 0.0)

    def squares(self, index):
        return sum((top - bottom) / widths[index]
                   for bottom, top, widths in self.slices if widths[index] > 0)

    def width(self, index):
        """The width that covers the longest part of the rail."""
        spans = {}
        for bottom, top, widths in self.slices:
            key = round(widths[index], 3)
            spans[key] = spans.get(key, 0.0) + top - bottom
        return max(spans, key=spans.get)

    def resistance(self, sheets):
        """Ohm with the layers in parallel at every height, as if tied everywhere."""
        total = 0.0
        for bottom, top, widths in self.slices:
            conductance = sum(width / sheet for width, sheet in zip(widths, sheets))
            if conductance <= 0:
                raise RailError(f"{self.net}: the rail is open between y {bottom:g} "
                                f"and {top:g} um")
            total += (top - bottom) / conductance
        return total


def rail(cell, net, column_x, row):
    """A rail of TopMetal1 over a Metal4 column at column_x, from its port to the top of row 0.

    The TopMetal1 is the shape under the port label, and row is the height of
    one row, the Metal4 column being found half a row under the top.
    """
    port = port_of(cell, net)
    top = shape_at(cell, layers.TOPMETAL1, *port)
    (_, _), (_, high) = top.bounding_box()
    column = shape_at(cell, layers.METAL4, column_x, high - row / 2)
    return Rail(net, port[1], high, bands([top, column], port[1], high), port)


def port_of(cell, net, layer=layers.TOPMETAL1_TEXT):
    found = [label.origin for label in cell.labels
             if label.text == net and (label.layer, label.texttype) == layer]
    if len(found) != 1:
        raise RailError(f"{net}: {len(found)} port labels on TopMetal1")
    return found[0]


# --------------------------------------------------------------------------
# Cut of the rails with probes
# --------------------------------------------------------------------------

def probe(cell, x, y):
    """A cap_cmim under a TopMetal1 stub on the top edge y of a rail.

    Extraction gives its top plate a terminal of the rail's net at
    (x, y + 2) um, so that the row end of the rail has a name of its own.
    """
    half = STUB_WIDTH / 2
    cell.add(gdstk.rectangle((x - half, y - 0.5), (x + half, y + STUB_LENGTH),
                             layer=layers.TOPMETAL1[0], datatype=layers.TOPMETAL1[1]))
    cell.add(gdstk.rectangle((x - half + 0.1, y + 0.5), (x + half - 0.1, y + STUB_LENGTH),
                             layer=layers.METAL5[0], datatype=layers.METAL5[1]))
    cell.add(gdstk.rectangle((x - half + 0.3, y + 0.8), (x + half - 0.3, y + 3.2),
                             layer=layers.MIM[0], datatype=layers.MIM[1]))
    cell.add(gdstk.rectangle((x - 0.21, y + 1.79), (x + 0.21, y + 2.21),
                             layer=VMIM[0], datatype=VMIM[1]))
    return x, y + 2.0


def write_cut(source, target, probes, every_layer=False):
    """Flat copy of a layout with its wiring only (or everything) and probes at (x, y)."""
    flat = flat_cell(source)
    cut = gdstk.Cell(flat.name.removesuffix("_flat") + "_rails")
    keep = set(CUT_LAYERS)
    cut.add(*[polygon for polygon in flat.polygons
              if every_layer or (polygon.layer, polygon.datatype) in keep])
    cut.add(*[label for label in flat.labels
              if every_layer or (label.layer, label.texttype) == layers.TOPMETAL1_TEXT])
    points = [probe(cut, x, y) for x, y in probes]
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cut)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target))
    return cut.name, points


def run_magic(script, gds, cell, corner, folder):
    """Resistance extraction of one cell at one corner style, in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(f"{cell}*.ext"):
        old.unlink()
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    environment = dict(os.environ, RAILS_GDS=str(Path(gds).resolve()), RAILS_CELL=cell,
                       RAILS_STYLE=VARIANTS[corner])
    with open(folder / "magic.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                               str(Path(script).resolve())], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    result = folder / f"{cell}.res.ext"
    if done.returncode:
        raise RailError(f"Magic stopped with {done.returncode}; see {folder / 'magic.log'}")
    if not result.is_file():
        raise RailError(f"Magic wrote no {result.name}; see {folder / 'magic.log'}")
    return result


# --------------------------------------------------------------------------
# Resistor networks
# --------------------------------------------------------------------------

@dataclass
class Network:
    nodes: dict = field(default_factory=dict)         # name: (x, y) um
    resistors: list = field(default_factory=list)     # (name, name, Ohm)


RNODE  = re.compile(r'rnode\s+"([^"]+)"\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s*$')
RESIST = re.compile(r'resist\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)\s*$')


def _of_net(name, net):
    return name == net or name.startswith(net + ".")


def read_network(path, net, joined=False):
    """The resistor network of one net from a Magic .res.ext file.

    A resistor from the net to a node of another net stops the read, unless
    joined is set, when the other node is kept as well.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RailError(f"{path}: {error.strerror or error}") from None

    rscale = lscale = None
    named, resistors = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "scale":
            try:
                rscale, _, lscale = (float(word) for word in words[1:4])
            except ValueError:
                raise RailError(f"{where}: unreadable scale line") from None
            if len(words) != 4 or rscale <= 0 or lscale <= 0:
                raise RailError(f"{where}: unreadable scale line")
        elif words[0] == "rnode":
            match = RNODE.match(line.strip())
            if not match:
                raise RailError(f"{where}: unreadable rnode line")
            named.setdefault(match[1], set()).add((int(match[4]), int(match[5])))
        elif words[0] == "resist":
            match = RESIST.match(line.strip())
            try:
                value = float(match[3]) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value <= 0:
                raise RailError(f"{where}: unreadable resist line")
            resistors.append((match[1], match[2], value, where))
        elif words[0] not in ("killnode", "device", "fet", "merge", "cap"):
            raise RailError(f"{where}: unknown line {words[0]!r}")
    if rscale is None:
        raise RailError(f"{path}: no scale line")

    network = Network()
    for first, second, value, where in resistors:
        inside = [_of_net(first, net), _of_net(second, net)]
        if not any(inside):
            continue
        if not all(inside) and not joined:
            other = second if inside[0] else first
            raise RailError(f"{where}: the network of {net} reaches {other}")
        for name in (first, second):
            places = named.get(name)
            if not places:
                raise RailError(f"{where}: node {name} has no rnode line")
            if len(places) > 1:
                raise RailError(f"{path}: node {name} stands at {len(places)} places")
            (x, y), = places
            # lscale is in centimicrons per unit of the file
            network.nodes[name] = (x * lscale / 100.0, y * lscale / 100.0)
        network.resistors.append((first, second, value * rscale / 1000.0))
    if not network.resistors:
        raise RailError(f"{path}: no resistor of {net}")
    return network


def port_node(network, net):
    """Magic names the drive point of a port after its net."""
    if net not in network.nodes:
        raise RailError(f"the network has no port node {net}")
    return net


def nearest(network, x, y, within=1.0):
    """The node nearest to (x, y) um, which must lie within the given distance."""
    if not network.nodes:
        raise RailError("the network has no nodes")
    name, (nx, ny) = min(network.nodes.items(),
                         key=lambda item: (math.hypot(item[1][0] - x, item[1][1] - y), item[0]))
    distance = math.hypot(nx - x, ny - y)
    if distance > within:
        raise RailError(f"no node within {within:g} um of ({x:g}, {y:g}); the nearest, "
                        f"{name}, is {distance:.3g} um away")
    return name


def solve(network, grounds, currents):
    """Node voltages with the grounds at 0 V and currents in A driven into nodes."""
    names = sorted({name for first, second, _ in network.resistors for name in (first, second)})
    index = {name: number for number, name in enumerate(names)}
    for name in [*grounds, *currents]:
        if name not in index:
            raise RailError(f"node {name} is not in the network")
    if not grounds:
        raise RailError("the network has no ground")

    first = np.array([index[a] for a, _, _ in network.resistors])
    second = np.array([index[b] for _, b, _ in network.resistors])
    conductance = 1.0 / np.array([value for _, _, value in network.resistors])
    size = len(names)
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([first, second, second, first])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    matrix = sparse.coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()

    # nodes with no path to a ground float, and may carry no current
    _, part = csgraph.connected_components(matrix, directed=False)
    grounded = {part[index[name]] for name in grounds}
    for name, current in currents.items():
        if current and part[index[name]] not in grounded:
            raise RailError(f"node {name} has no path to a ground")
    fixed = {index[name] for name in grounds}
    free = np.array([number for number in range(size)
                     if part[number] in grounded and number not in fixed])
    drive = np.zeros(size)
    for name, current in currents.items():
        drive[index[name]] += current
    voltages = np.zeros(size)
    if len(free):
        reduced = matrix[free][:, free].tocsc()
        voltages[free] = linalg.spsolve(reduced, drive[free])
    if not np.all(np.isfinite(voltages)):
        raise RailError("the nodal solve did not converge")
    return {name: float(voltages[index[name]]) for name in names}


def effective(network, first, second):
    """Resistance in Ohm between two nodes of a network."""
    if first == second:
        raise RailError(f"both ends are {first}")
    return solve(network, [second], {first: 1.0})[first]


def gap(hand, extracted):
    """Extracted over hand, less one."""
    if hand <= 0 or extracted <= 0:
        raise RailError(f"resistances must be positive, not {hand:g} and {extracted:g}")
    return extracted / hand - 1.0


def agree(hand, extracted, tolerance=0.2):
    return abs(gap(hand, extracted)) <= tolerance


# --------------------------------------------------------------------------
# Ground coupling through the substrate
# --------------------------------------------------------------------------

def ladder(rows, digital, analog, link):
    """Two rails of rows segments each, joined in every row by the substrate.

    digital and analog are the rail resistances from row 0 to the ports DVSS
    and VSS, link the substrate resistance of one row. Nodes D0.. and A0..,
    row 0 on top.
    """
    if rows < 1 or min(digital, analog, link) <= 0:
        raise RailError("a ladder needs rows and positive resistances")
    network = Network()
    for row in range(rows):
        last = row + 1 == rows
        network.resistors.append((f"D{row}", "DVSS" if last else f"D{row + 1}", digital / rows))
        network.resistors.append((f"A{row}", "VSS" if last else f"A{row + 1}", analog / rows))
        network.resistors.append((f"D{row}", f"A{row}", link))
    return network


def coupled(rows, digital, analog, link, hit, current):
    """Rise in V of the analog rail of every row, and of DVSS in row hit, with both ports
    at 0 V and current drawn into DVSS in row hit."""
    voltages = solve(ladder(rows, digital, analog, link), ["DVSS", "VSS"],
                     {f"D{hit}": current})
    return [voltages[f"A{row}"] for row in range(rows)], voltages[f"D{hit}"]


def fit_link(rows, digital, analog, between, steps=200):
    """The link of a ladder whose ports stand between Ohm apart."""
    def across(link):
        return effective(ladder(rows, digital, analog, link), "DVSS", "VSS")

    low, high = 1e-3, 1e9
    if not across(low) <= between <= across(high):
        raise RailError(f"no link gives {between:g} Ohm between the ports")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if across(middle) < between:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


def facing_pairs(strips):
    """Neighbouring tap strips (y0, y1, x0, x1, net) of different nets, bottom up, with
    the gap between them and the length over which they face each other."""
    strips = sorted(strips)
    pairs = []
    for lower, upper in zip(strips, strips[1:]):
        if lower[4] != upper[4]:
            overlap = min(lower[3], upper[3]) - max(lower[2], upper[2])
            if overlap <= 0 or upper[0] <= lower[1]:
                raise RailError(f"tap strips at y {lower[0]:g} and {upper[0]:g} um do not face "
                                f"each other")
            pairs.append((lower, upper, upper[0] - lower[1], overlap))
    return pairs


def strip_resistance(sheet, gap_um, length_um):
    """Ohm across a sheet between two parallel tap strips facing over length_um."""
    if min(sheet, gap_um, length_um) <= 0:
        raise RailError("a strip needs a positive sheet, gap and length")
    return sheet * gap_um / length_um


# --------------------------------------------------------------------------
# ngspice measures
# --------------------------------------------------------------------------

def measured(log, name):
    """The value of one .meas result in an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise RailError(f"{name}: {len(found)} results in the ngspice log")
    try:
        value = float(found[0])
    except ValueError:
        raise RailError(f"{name}: unreadable result {found[0]!r}") from None
    if not math.isfinite(value):
        raise RailError(f"{name}: result {found[0]!r}")
    return value
