# ==========================================================================
# pixel.py   CSA, Mf gate selector, comparator, logic, one row
# ==========================================================================

from ..cmos import Gate, device_lines
from ..sizes import length, width
from ..spice import mim, mos, number, table
from . import comp, prio

NAME = "pixel"
ADDRESS_BITS = 7
PORTS = ("IN", "GRING", "VTH", "VFB", "VBR", "VRST", "VBN", "VBP", "VCAS",
         "MASK", "PFI", "FREEZE", "COL_RST", "PFO",
         *(f"AB{bit}" for bit in range(ADDRESS_BITS)), "AVDD", "DVDD", "VSS", "DVSS")

# The CSA with its feedback and the switches of the Mf gate, on AVDD and VSS.
# G, the Mf gate, is a port so that the benches can probe it in the pixel.
CSA = "csa"
CSA_PORTS = ("IN", "OUT", "G", "VCAS", "VBP", "VFB", "VBR", "VRST",
             "CSA_RST", "CSA_RSTB", "S_HOLD", "S_FB", "AVDD", "VSS")

# The selector logic and the address pull-downs, on DVDD and DVSS. The
# pull-downs depend on the row, so the cell does as well.
LOGIC_PORTS = ("HIT", "CSA_RST", "CSA_RSTB", "S_HOLD", "S_FB", "ADDREN")


def name(row=0):
    return NAME if row == 0 else f"{NAME}_{row}"


def logic_name(row=0):
    return f"logic_{row}"


def zero_bits(row):
    if not isinstance(row, int) or isinstance(row, bool) or not 0 <= row < 2 ** ADDRESS_BITS:
        raise ValueError(f"row {row!r} is not a {ADDRESS_BITS}-bit address")
    return [bit for bit in range(ADDRESS_BITS) if not row >> bit & 1]


def selector_gates(sizes):
    entry = table(sizes, "selector")
    wn = width(entry.get("logic_wn"), "selector.logic_wn")
    wp = width(entry.get("logic_wp"), "selector.logic_wp")
    l = length(prio.table_length(sizes), "n", "prio.l")

    def inverter(name, source, drain):
        return Gate(name, (source,), ("DVSS", drain), ("DVDD", drain), wn, wp, l)

    def nor(name, first, second, drain):
        return Gate(name, (first, second), ("DVSS", drain, "DVSS"),
                    ("DVDD", f"{name}_p", drain), wn, 2 * wp, l)

    return [
        inverter("hitb", "HIT", "HITB"),
        inverter("rstb", "CSA_RST", "CSA_RSTB"),
        nor("hold", "HITB", "CSA_RST", "S_HOLD"),
        nor("fb", "HIT", "CSA_RST", "S_FB"),
    ]


def csa_netlist(sizes):
    csa = table(sizes, "csa")
    selector = table(sizes, "selector")
    switch = {"w": selector.get("switch_w"), "l": selector.get("switch_l")}
    starve = {"w": selector.get("starve_w"), "l": selector.get("starve_l")}
    number(csa, "cf_um", "csa")

    lines = [f".subckt {CSA} {' '.join(CSA_PORTS)}"]

    # CSA: cascoded NMOS input, PMOS load, Cf and Mf from IN to OUT
    lines.append(mos("M1", "n", "X", "IN", "VSS", "VSS", csa.get("input"), "csa.input"))
    lines.append(mos("M2", "n", "OUT", "VCAS", "X", "VSS", csa.get("cascode"), "csa.cascode"))
    lines.append(mos("M3", "p", "OUT", "VBP", "AVDD", "AVDD", csa.get("load"), "csa.load"))
    lines.append(mim("CF", "IN", "OUT", csa["cf_um"], "csa.cf_um"))

    # A MIM on OUT narrows the noise bandwidth, because the comparator is slow anyway.
    # Its top plate is VSS, so that it can sit under the shield and join it.
    lines.append(mim("CL", "VSS", "OUT", number(csa, "cl_um", "csa"), "csa.cl_um"))
    lines.append(mos("MF", "n", "OUT", "G", "IN", "VSS", csa.get("feedback"), "csa.feedback"))

    # Mf gate: VRST while reset, VSS while hit, VFB through the starve device otherwise.
    # The PMOS of the reset gate shares the NWell of the CSA load, so its body is AVDD.
    lines.append(mos("MSRN", "n", "G", "CSA_RST", "VRST", "VSS", switch, "selector.switch"))
    lines.append(mos("MSRP", "p", "G", "CSA_RSTB", "VRST", "AVDD", switch, "selector.switch"))
    lines.append(mos("MSH", "n", "G", "S_HOLD", "VSS", "VSS", switch, "selector.switch"))
    lines.append(mos("MSF", "n", "G", "S_FB", "REL", "VSS", switch, "selector.switch"))
    lines.append(mos("MST", "n", "REL", "VBR", "VFB", "VSS", starve, "selector.starve"))
    lines.append(f".ends {CSA}")
    return "\n".join(lines) + "\n"


def logic_netlist(sizes, row=0):
    pulldown = table(sizes, "pulldown")
    bits = zero_bits(row)
    ports = (*LOGIC_PORTS, *(f"AB{bit}" for bit in bits), "DVDD", "DVSS")
    lines = [f".subckt {logic_name(row)} {' '.join(ports)}"]
    lines += device_lines(selector_gates(sizes), "DVDD", "DVSS")

    # address pull-downs for the bits of the row that are 0
    for bit in bits:
        lines.append(mos(f"MA{bit}", "n", f"AB{bit}", "ADDREN", "DVSS", "DVSS",
                         pulldown, "pulldown"))
    lines.append(f".ends {logic_name(row)}")
    return "\n".join(lines) + "\n", ports


def netlist(sizes, row=0):
    logic, logic_ports = logic_netlist(sizes, row)
    lines = [f".subckt {name(row)} {' '.join(PORTS)}",
             f"XCSA {' '.join(CSA_PORTS)} {CSA}",
             f"XLOGIC {' '.join(logic_ports)} {logic_name(row)}",
             f"XCOMP OUT VTH VBN COMP AVDD VSS {comp.NAME}",
             # the priority cell's ground is the logic ground DVSS of the pixel
             f"XPRIO COMP MASK PFI FREEZE COL_RST HIT ADDREN PFO CSA_RST DVDD DVSS {prio.NAME}",
             f".ends {name(row)}"]
    return ("\n".join(lines) + "\n" + csa_netlist(sizes) + logic
            + comp.netlist(sizes) + prio.netlist(sizes))
