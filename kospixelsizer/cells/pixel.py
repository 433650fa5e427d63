# ==========================================================================
# pixel.py   CSA, Mf gate selector, comparator, logic, row 0
# ==========================================================================

from ..cmos import Gate, device_lines
from ..sizes import length, width
from ..spice import mim, mos, number, table
from . import comp, prio

NAME = "pixel"
ADDRESS_BITS = 7
PORTS = ("IN", "GRING", "VTH", "VFB", "VBR", "VRST", "VBN", "VBP", "VCAS",
         "MASK", "PFI", "FREEZE", "COL_RST", "PFO",
         *(f"AB{bit}" for bit in range(ADDRESS_BITS)), "AVDD", "DVDD", "VSS")


def selector_gates(sizes):
    entry = table(sizes, "selector")
    wn = width(entry.get("logic_wn"), "selector.logic_wn")
    wp = width(entry.get("logic_wp"), "selector.logic_wp")
    l = length(prio.table_length(sizes), "n", "prio.l")

    def inverter(name, source, drain):
        return Gate(name, (source,), ("VSS", drain), ("DVDD", drain), wn, wp, l)

    def nor(name, first, second, drain):
        return Gate(name, (first, second), ("VSS", drain, "VSS"),
                    ("DVDD", f"{name}_p", drain), wn, 2 * wp, l)

    return [
        inverter("hitb", "HIT", "HITB"),
        inverter("rstb", "CSA_RST", "CSA_RSTB"),
        nor("hold", "HITB", "CSA_RST", "S_HOLD"),
        nor("fb", "HIT", "CSA_RST", "S_FB"),
    ]


def netlist(sizes, row=0):
    csa = table(sizes, "csa")
    selector = table(sizes, "selector")
    pulldown = table(sizes, "pulldown")
    switch = {"w": selector.get("switch_w"), "l": selector.get("switch_l")}
    starve = {"w": selector.get("starve_w"), "l": selector.get("starve_l")}
    number(csa, "cf_um", "csa")

    lines = [f".subckt {NAME} {' '.join(PORTS)}"]

    # CSA: cascoded NMOS input, PMOS load, Cf and Mf from IN to OUT
    lines.append(mos("M1", "n", "X", "IN", "VSS", "VSS", csa.get("input"), "csa.input"))
    lines.append(mos("M2", "n", "OUT", "VCAS", "X", "VSS", csa.get("cascode"), "csa.cascode"))
    lines.append(mos("M3", "p", "OUT", "VBP", "AVDD", "AVDD", csa.get("load"), "csa.load"))
    lines.append(mim("CF", "IN", "OUT", csa["cf_um"], "csa.cf_um"))

    # A MIM on OUT narrows the noise bandwidth, because the comparator is slow anyway
    lines.append(mim("CL", "OUT", "VSS", number(csa, "cl_um", "csa"), "csa.cl_um"))
    lines.append(mos("MF", "n", "OUT", "G", "IN", "VSS", csa.get("feedback"), "csa.feedback"))

    # Mf gate selector: VRST while reset, VSS while hit, VFB through the starve device otherwise
    lines += device_lines(selector_gates(sizes), "DVDD", "VSS")
    lines.append(mos("MSRN", "n", "G", "CSA_RST", "VRST", "VSS", switch, "selector.switch"))
    lines.append(mos("MSRP", "p", "G", "CSA_RSTB", "VRST", "DVDD", switch, "selector.switch"))
    lines.append(mos("MSH", "n", "G", "S_HOLD", "VSS", "VSS", switch, "selector.switch"))
    lines.append(mos("MSF", "n", "G", "S_FB", "REL", "VSS", switch, "selector.switch"))
    lines.append(mos("MST", "n", "REL", "VBR", "VFB", "VSS", starve, "selector.starve"))

    # comparator and priority logic
    lines.append(f"XCOMP OUT VTH VBN COMP AVDD VSS {comp.NAME}")
    lines.append(f"XPRIO COMP MASK PFI FREEZE COL_RST HIT ADDREN PFO CSA_RST DVDD VSS {prio.NAME}")

    # address pull-downs for the bits of the row that are 0
    for bit in range(ADDRESS_BITS):
        if not row >> bit & 1:
            lines.append(mos(f"MA{bit}", "n", f"AB{bit}", "ADDREN", "VSS", "VSS",
                             pulldown, "pulldown"))
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n" + comp.netlist(sizes) + prio.netlist(sizes)
