# ==========================================================================
# column.py   64 pixels, the priority chain, the bus end and the bias cell
# ==========================================================================

from ..spice import mos, number, table
from . import bias, comp, pixel, prio

NAME = "column"
ROWS = 64
BUSEND = "busend"
BITS = tuple(f"AB{bit}" for bit in range(pixel.ADDRESS_BITS))
ELECTRODES = tuple(f"IN{row}" for row in range(ROWS))
BIAS_LINES = ("VBN", "VBP", "VBPU", "VCAS", "VREP", "VFB", "VBR", "VRST")
PORTS = (*BITS, "PFO", "COL_RST", "FREEZE", "MASK", "GRING", "VTH", *BIAS_LINES, *ELECTRODES,
         "AVDD", "DVDD", "VSS", "DVSS")

# The seven pull-ups at the bus end. Their gate line VBPU comes from its own
# master in the bias cell, which stands on AVDD, so they do as well, and each is
# bus_ratio masters wide. Neighbouring address lines couple by about 0.7 pF
# over the column, so a line that stays high between two falling ones dips to
# about 0.5 V, and a pull-up of one master (20 uA) brought it back to 70 % of
# DVDD only as the readout unit sampled, 160 ns after the MASK edge.
BUSEND_PORTS = (*BITS, "VBPU", "AVDD", "DVSS")


def chain_in(row):
    """PFI of a row: DVSS for row 0, the PFO of the row above otherwise."""
    return "DVSS" if row == 0 else f"PFO{row - 1}"


def chain_out(row):
    return "PFO" if row == ROWS - 1 else f"PFO{row}"


def pixel_nets(row):
    """Column nets on the ports of one pixel, in the order of pixel.PORTS."""
    nets = {port: port for port in pixel.PORTS}
    nets.update(IN=f"IN{row}", PFI=chain_in(row), PFO=chain_out(row))
    return [nets[port] for port in pixel.PORTS]


def busend_netlist(sizes):
    bias_table = table(sizes, "bias")
    ratio = number(bias_table, "bus_ratio", "bias")
    entry = {"w": number(bias_table, "pullup_w", "bias") * ratio, "l": bias_table.get("pullup_l")}
    lines = [f".subckt {BUSEND} {' '.join(BUSEND_PORTS)}"]
    for bit in BITS:
        lines.append(mos(f"MPU{bit[2:]}", "p", bit, "VBPU", "AVDD", "AVDD", entry,
                         "bias.pullup"))
    lines.append(f".ends {BUSEND}")
    return "\n".join(lines) + "\n"


def pixel_subckt(sizes, row):
    """The pixel subcircuit of one row and its logic cell, without the shared cells."""
    text = pixel.netlist(sizes, row)
    own = (f".subckt {pixel.name(row)} ", f".subckt {pixel.logic_name(row)} ")
    kept, keep = [], False
    for line in text.splitlines():
        if line.startswith(".subckt "):
            keep = line.startswith(own)
        if keep:
            kept.append(line)
        if line.startswith(".ends"):
            keep = False
    return "\n".join(kept) + "\n"


def netlist(sizes):
    lines = [f".subckt {NAME} {' '.join(PORTS)}"]
    for row in range(ROWS):
        lines.append(f"XR{row} {' '.join(pixel_nets(row))} {pixel.name(row)}")
    lines.append(f"XBUSEND {' '.join(BUSEND_PORTS)} {BUSEND}")
    lines.append(f"XBIAS {' '.join(bias.PORTS)} {bias.NAME}")
    lines.append(f".ends {NAME}")
    text = "\n".join(lines) + "\n"
    text += "".join(pixel_subckt(sizes, row) for row in range(ROWS))
    text += pixel.csa_netlist(sizes) + comp.netlist(sizes) + prio.netlist(sizes)
    return text + busend_netlist(sizes) + bias.netlist(sizes)


# --------------------------------------------------------------------------
# First guess of the operating point
# --------------------------------------------------------------------------

# From zero, the operating point of 64 rows does not converge (32 rows did
# not either, 16 did), so the benches give ngspice a first guess of every
# node: one pixel's operating point at tt from an 8-row cut of the column
# with VTH out of reach, the same for every row. Nodes at the logic supply
# follow vdd. The MIM plates inside cap_cmim have no name after extraction
# and are left out.
HIGH = "{vdd}"
PIXEL_GUESS = {
    "out": 0.584, "g": 1.005, "xcsa.x": 0.171, "xcsa.rel": 1.005,
    "xcomp.a1": 1.219, "xcomp.a2": 0, "xcomp.b": HIGH, "xcomp.h": 1.274, "xcomp.tail": 1.93,
    "comp": 0, "hit": 0, "addren": 0, "csa_rst": 0, "csa_rstb": HIGH, "s_fb": HIGH,
    "s_hold": 0, "xlogic.fb_p": HIGH, "xlogic.hitb": HIGH, "xlogic.hold_p": 0.899,
    "xprio.addrenb": HIGH, "xprio.csa_rstb": HIGH, "xprio.freezeb": HIGH, "xprio.hitb": HIGH,
    "xprio.hold_n1": 2.713, "xprio.hold_n2": 2.74, "xprio.hold_p1": HIGH,
    "xprio.mask_n": 0.057, "xprio.pfib": HIGH, "xprio.pfo_n": 0, "xprio.rstb_n": 0.057,
}
BIAS_GUESS = {
    "vbn": 2.317, "vbp": 1.874, "vbpu": 2.085, "vbr": 1.681, "vcas": 0.986, "vfb": 1.005,
    "vrep": 0.576, "vrst": 1.947,
    "xdut.xbias.cas": 0.186, "xdut.xbias.charge": HIGH, "xdut.xbias.low": HIGH,
    "xdut.xbias.rel": 1.005, "xdut.xbias.rst1": 1.188, "xdut.xbias.rst2": 0.537,
    "xdut.xbias.running": HIGH, "xdut.xbias.starting": 0, "xdut.xbias.timer": HIGH,
}


def nodesets(per_line=8):
    """.nodeset lines for a bench that names the column xdut, its electrodes inN
    and its bias lines after their ports."""
    entries = []
    for row in range(ROWS):
        entries += [f"v(xdut.xr{row}.{node})={value}" for node, value in PIXEL_GUESS.items()]
        entries.append(f"v(in{row})={PIXEL_GUESS['out']}")
        if row < ROWS - 1:
            entries.append(f"v(xdut.pfo{row})=0")
    entries += [f"v({node})={value}" for node, value in BIAS_GUESS.items()]
    return "".join(".nodeset " + " ".join(entries[start:start + per_line]) + "\n"
                   for start in range(0, len(entries), per_line))
