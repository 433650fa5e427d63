# ==========================================================================
# comp.py   pixel comparator with hysteresis
# ==========================================================================

from ..spice import mos, table

NAME = "comp"
PORTS = ("INP", "INN", "VBN", "COMP", "AVDD", "VSS")


def netlist(sizes):
    comp = table(sizes, "comp")
    inverter = table(comp, "inverter")

    def part(name):
        return comp.get(name), f"comp.{name}"

    lines = [f".subckt {NAME} {' '.join(PORTS)}"]

    # PMOS input pair on a PMOS tail, NMOS mirror load
    lines.append(mos("MT", "p", "tail", "VBN", "AVDD", "AVDD", *part("tail")))
    lines.append(mos("M1", "p", "a1", "INP", "tail", "AVDD", *part("pair")))
    lines.append(mos("M2", "p", "a2", "INN", "tail", "AVDD", *part("pair")))
    lines.append(mos("M3", "n", "a1", "a1", "VSS", "VSS", *part("mirror")))
    lines.append(mos("M4", "n", "a2", "a1", "VSS", "VSS", *part("mirror")))

    # common-source second stage
    lines.append(mos("M6", "n", "b", "a2", "VSS", "VSS", *part("second")))
    lines.append(mos("M7", "p", "b", "VBN", "AVDD", "AVDD", *part("source")))

    # While COMP is high an NMOS switch passes a small current from a long
    # PMOS on VBN into a2, which moves the falling threshold below VTH by the
    # hysteresis. The switch is gated by COMP itself, so the charge it injects
    # as COMP rises pushes a2 further up. A PMOS switch on the inverted output
    # pulled a2 down at that edge, and the faster stage then made COMP bounce.
    lines.append(mos("MH1", "p", "h", "VBN", "AVDD", "AVDD", *part("hysteresis")))
    lines.append(mos("MH2", "n", "h", "COMP", "a2", "VSS", *part("switch")))

    # output inverter
    lines.append(mos("I1N", "n", "COMP", "b", "VSS", "VSS",
                     {"w": inverter.get("wn"), "l": inverter.get("l")}, "comp.inverter"))
    lines.append(mos("I1P", "p", "COMP", "b", "AVDD", "AVDD",
                     {"w": inverter.get("wp"), "l": inverter.get("l")}, "comp.inverter"))
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"
