# ==========================================================================
# bias.py   column bias cell: masters, replica and VRST
# ==========================================================================

from ..sizes import SizesError
from ..spice import mim, mos, number, table

NAME = "bias"
PMOS_LINES = ("VBN", "VBP", "VBPU")

# Reference currents: drawn out of VBN, VBP and VBPU, fed into the others
PORTS = ("VBN", "VBP", "VBPU", "VCAS", "VREP", "VFB", "VBR", "VRST", "AVDD", "VSS")


def netlist(sizes):
    csa = table(sizes, "csa")
    comp = table(sizes, "comp")
    bias = table(sizes, "bias")
    selector = table(sizes, "selector")
    feedback = csa.get("feedback", {})

    def scaled(entry, ratio, where):
        if not isinstance(entry, dict) or "w" not in entry:
            raise SizesError(f"sizes file has no [{where}] table with w")
        return {"w": round(entry["w"] * number(bias, ratio, "bias") / 0.005) * 0.005,
                "l": entry.get("l")}

    lines = [f".subckt {NAME} {' '.join(PORTS)}"]

    # PMOS masters
    lines.append(mos("MBN", "p", "VBN", "VBN", "AVDD", "AVDD", comp.get("tail"), "comp.tail"))
    lines.append(mos("MBP", "p", "VBP", "VBP", "AVDD", "AVDD", csa.get("load"), "csa.load"))
    lines.append(mos("MBPU", "p", "VBPU", "VBPU", "AVDD", "AVDD",
                     {"w": bias.get("pullup_w"), "l": bias.get("pullup_l")}, "bias.pullup"))

    # cascode bias: diode over a triode copy of the input device
    lines.append(mos("MCAS1", "n", "VCAS", "VCAS", "cas", "VSS", csa.get("cascode"), "csa.cascode"))
    lines.append(mos("MCAS2", "n", "cas", "VCAS", "VSS", "VSS",
                     {"w": bias.get("cascode_w"), "l": bias.get("cascode_l")}, "bias.cascode"))

    # replica of the input device sets the baseline VREP
    lines.append(mos("MREP", "n", "VREP", "VREP", "VSS", "VSS",
                     scaled(csa.get("input"), "replica_ratio", "csa.input"), "csa.input"))

    # Mf replica above the baseline gives VFB
    lines.append(mos("MFREP", "n", "VFB", "VFB", "VREP", "VSS",
                     scaled(feedback, "feedback_ratio", "csa.feedback"), "csa.feedback"))

    # release master: starve device over its own Mf replica
    lines.append(mos("MREL", "n", "VBR", "VBR", "rel", "VSS",
                     {"w": selector.get("starve_w"), "l": selector.get("starve_l")}, "selector"))
    lines.append(mos("MRELREP", "n", "rel", "rel", "VREP", "VSS",
                     scaled(feedback, "release_ratio", "csa.feedback"), "csa.feedback"))

    # VRST from three stacked diodes
    stack = {"w": bias.get("vrst_w"), "l": bias.get("vrst_l")}
    for index, (top, bottom) in enumerate((("VRST", "rst1"), ("rst1", "rst2"), ("rst2", "VSS"))):
        lines.append(mos(f"MRST{index}", "n", top, top, bottom, "VSS", stack, "bias.vrst"))

    # Decoupling at the bus end. The supply takes the top plate, so that the
    # plates of one supply share a TopMetal1 sheet and the lines stay on Metal5.
    for line in ("VBN", "VBP", "VBPU", "VCAS", "VFB", "VBR"):
        lines.append(mim(f"CD{line}", "AVDD" if line in PMOS_LINES else "VSS", line,
                         number(bias, "decoupling_um", "bias"), "bias.decoupling_um"))

    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def references(sizes):
    """Reference currents that the benches feed to the bias cell, as .param lines."""
    csa = table(sizes, "csa")
    comp = table(sizes, "comp")
    bias = table(sizes, "bias")
    current = number(csa, "current_ua", "csa")
    values = {
        "iref_bn":  number(comp, "tail_ua", "comp") * 1e-6,
        "iref_bp":  current * 1e-6,
        "iref_bpu": number(bias, "pullup_ua", "bias") * 1e-6,
        "iref_cas": current * 1e-6,
        "iref_rep": current * number(bias, "replica_ratio", "bias") * 1e-6,
        "iref_fb":  number(bias, "feedback_na", "bias") * 1e-9,
        "iref_br":  number(bias, "release_na", "bias") * 1e-9,
        "iref_rst": number(bias, "vrst_ua", "bias") * 1e-6,
    }
    return "".join(f".param {name}={value:.6g}\n" for name, value in values.items())
