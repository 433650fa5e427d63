# ==========================================================================
# bias.py   column bias cell: masters, replicas, VRST and start-up
# ==========================================================================

from ..sizes import SizesError
from ..spice import mim, mos, number, table

NAME = "bias"
PMOS_LINES = ("VBN", "VBP", "VBPU")
PRECHARGED = ("VFB", "VBR")

# Reference currents: drawn out of VBN, VBP and VBPU, fed into the others
PORTS = ("VBN", "VBP", "VBPU", "VCAS", "VREP", "VFB", "VBR", "VRST", "AVDD", "VSS")


def copies(bias, total, each):
    """Number of equal devices that share a reference current."""
    count = number(bias, total, "bias") / number(bias, each, "bias")
    if round(count) < 1 or abs(count - round(count)) > 1e-9:
        raise SizesError(f"bias.{total} is not a whole number of bias.{each}")
    return round(count)


def whole(bias, key):
    value = number(bias, key, "bias")
    if abs(value - round(value)) > 1e-9:
        raise SizesError(f"bias.{key} is not a whole number")
    return round(value)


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

    def sized(prefix):
        return {"w": bias.get(f"{prefix}_w"), "l": bias.get(f"{prefix}_l")}

    replica = scaled(feedback, "feedback_ratio", "csa.feedback")
    starve = {"w": selector.get("starve_w"), "l": selector.get("starve_l")}

    lines = [f".subckt {NAME} {' '.join(PORTS)}"]

    # PMOS masters. VBP takes copies of the CSA load, each as narrow as the
    # load, because one wide device reads 15 mV higher. Four of them at four
    # times the load current settle the line under its 64 load gates within a
    # microsecond of the supply ramp.
    lines.append(mos("MBN", "p", "VBN", "VBN", "AVDD", "AVDD", comp.get("tail"), "comp.tail"))
    for index in range(whole(bias, "load_copies")):
        lines.append(mos(f"MBP{index + 1}", "p", "VBP", "VBP", "AVDD", "AVDD", csa.get("load"),
                         "csa.load"))
    lines.append(mos("MBPU", "p", "VBPU", "VBPU", "AVDD", "AVDD", sized("pullup"), "bias.pullup"))

    # cascode bias: diode over a triode copy of the input device
    lines.append(mos("MCAS1", "n", "VCAS", "VCAS", "cas", "VSS", csa.get("cascode"), "csa.cascode"))
    lines.append(mos("MCAS2", "n", "cas", "VCAS", "VSS", "VSS", sized("cascode"), "bias.cascode"))

    # replica of the input device sets the baseline VREP
    lines.append(mos("MREP", "n", "VREP", "VREP", "VSS", "VSS",
                     scaled(csa.get("input"), "replica_ratio", "csa.input"), "csa.input"))

    # Every Mf replica carries replica_na at the current density of Mf. A
    # single wide device would read higher than its pieces (9 mV for 60 um
    # against 30 um ones), so each replica is a device of its own, as tall as
    # one finger of the layout.
    for index in range(copies(bias, "feedback_na", "replica_na")):
        lines.append(mos(f"MFREP{index + 1}", "n", "VFB", "VFB", "VREP", "VSS",
                         replica, "csa.feedback"))

    # release master: copies of the starve device over their own Mf replicas
    for index in range(copies(bias, "release_na", "starve_na")):
        lines.append(mos(f"MREL{index + 1}", "n", "VBR", "VBR", "rel", "VSS",
                         starve, "selector.starve"))
    for index in range(copies(bias, "release_na", "replica_na")):
        lines.append(mos(f"MRELREP{index + 1}", "n", "rel", "rel", "VREP", "VSS",
                         replica, "csa.feedback"))

    # VRST from three stacked diodes
    stack = sized("vrst")
    for index, (top, bottom) in enumerate((("VRST", "rst1"), ("rst1", "rst2"), ("rst2", "VSS"))):
        lines.append(mos(f"MRST{index}", "n", top, top, bottom, "VSS", stack, "bias.vrst"))

    # Decoupling at the bus end. The supply takes the top plate, so that the
    # plates of one supply share a TopMetal1 sheet and the lines stay on
    # Metal5. VFB and VBR have none, because the column line holds them and a
    # MIM would slow their start-up.
    for line in ("VBN", "VBP", "VBPU", "VCAS"):
        lines.append(mim(f"CD{line}", "AVDD" if line in PMOS_LINES else "VSS", line,
                         number(bias, "decoupling_um", "bias"), "bias.decoupling_um"))

    # Supply watch: copies of the release replicas see the precharged VBR, and
    # pull node low down once the line stands above its value by a few V_s.
    # Until then AVDD is too low for VBR to settle from above, and the timer
    # waits.
    for index in range(whole(bias, "watch_count")):
        lines.append(mos(f"MWATCH{index + 1}", "n", "low", "rel", "VREP", "VSS", replica,
                         "csa.feedback"))
    lines.append(mos("MHOLD", "p", "low", "VBPU", "AVDD", "AVDD", sized("hold"), "bias.hold"))

    # Start-up timer: a VBPU copy charges the timer MIMs through a switch that
    # opens while low is high, and two inverters square it up. Once the timer
    # has ended, the latch holds it at AVDD, because low rises again when VBR
    # has settled.
    lines.append(mos("MTIMER", "p", "charge", "VBPU", "AVDD", "AVDD", sized("timer"),
                     "bias.timer"))
    lines.append(mos("MGATE", "p", "timer", "low", "charge", "AVDD", sized("gate"), "bias.gate"))
    lines.append(mos("MLATCH", "p", "timer", "starting", "AVDD", "AVDD", sized("latch"),
                     "bias.latch"))
    for index in range(whole(bias, "timer_mims")):
        lines.append(mim(f"CTIMER{index + 1}", "timer", "VSS", number(bias, "timer_um", "bias"),
                         "bias.timer_um"))
    for name, kind, rail in (("MSTARTN", "n", "VSS"), ("MSTARTP", "p", "AVDD")):
        lines.append(mos(name, kind, "starting", "timer", rail, rail, sized("sense"), "bias.sense"))
    for name, kind, rail in (("MRUNN", "n", "VSS"), ("MRUNP", "p", "AVDD")):
        lines.append(mos(name, kind, "running", "starting", rail, rail, sized("drive"),
                         "bias.drive"))

    # Until the timer ends, VFB and VBR are held above their values, so that
    # they settle from above, where the diode current grows exponentially.
    for line in PRECHARGED:
        lines.append(mos(f"MPRE{line}", "p", line, "running", "AVDD", "AVDD", sized("precharge"),
                         "bias.precharge"))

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
        "iref_bp":  current * whole(bias, "load_copies") * 1e-6,
        "iref_bpu": number(bias, "pullup_ua", "bias") * 1e-6,
        "iref_cas": current * 1e-6,
        "iref_rep": current * number(bias, "replica_ratio", "bias") * 1e-6,
        "iref_fb":  number(bias, "feedback_na", "bias") * 1e-9,
        "iref_br":  number(bias, "release_na", "bias") * 1e-9,
        "iref_rst": number(bias, "vrst_ua", "bias") * 1e-6,
    }
    return "".join(f".param {name}={value:.6g}\n" for name, value in values.items())
