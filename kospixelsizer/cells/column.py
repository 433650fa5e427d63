# ==========================================================================
# column.py   64 pixels, the priority chain, the bus end and the bias cell
# ==========================================================================

from ..spice import mos, table
from . import bias, comp, pixel, prio

NAME = "column"
ROWS = 64
BUSEND = "busend"
BITS = tuple(f"AB{bit}" for bit in range(pixel.ADDRESS_BITS))
ELECTRODES = tuple(f"IN{row}" for row in range(ROWS))
BIAS_LINES = ("VBN", "VBP", "VBPU", "VCAS", "VREP", "VFB", "VBR", "VRST")
PORTS = (*BITS, "PFO", "COL_RST", "FREEZE", "MASK", "GRING", "VTH", *BIAS_LINES, *ELECTRODES,
         "AVDD", "DVDD", "VSS", "DVSS")

# The seven pull-ups at the bus end, on DVDD like the logic that they serve.
# Their gate line VBPU comes from its own master in the bias cell.
BUSEND_PORTS = (*BITS, "VBPU", "DVDD", "DVSS")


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
    pullup = table(sizes, "bias")
    entry = {"w": pullup.get("pullup_w"), "l": pullup.get("pullup_l")}
    lines = [f".subckt {BUSEND} {' '.join(BUSEND_PORTS)}"]
    for bit in BITS:
        lines.append(mos(f"MPU{bit[2:]}", "p", bit, "VBPU", "DVDD", "DVDD", entry,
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
