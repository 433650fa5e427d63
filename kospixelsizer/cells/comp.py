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

    # The hysteresis current of the long PMOS on VBN is steered by COMP: into
    # a2 through an NMOS while COMP is high, which moves the falling threshold
    # below VTH, and into VSS through a PMOS while COMP is low. The NMOS is
    # gated by COMP, so its charge at the rising edge pushes a2 further up,
    # where a PMOS switch on the inverted output made COMP bounce. The PMOS to
    # VSS keeps h from floating up to AVDD, whose charge threw a2 up by about
    # 0.9 V at the edge and stopped one mismatch run on its time step.
    lines.append(mos("MH1", "p", "h", "VBN", "AVDD", "AVDD", *part("hysteresis")))
    lines.append(mos("MH2", "n", "h", "COMP", "a2", "VSS", *part("switch")))
    lines.append(mos("MH3", "p", "VSS", "COMP", "h", "AVDD", *part("switch")))

    # output inverter
    lines.append(mos("I1N", "n", "COMP", "b", "VSS", "VSS",
                     {"w": inverter.get("wn"), "l": inverter.get("l")}, "comp.inverter"))
    lines.append(mos("I1P", "p", "COMP", "b", "AVDD", "AVDD",
                     {"w": inverter.get("wp"), "l": inverter.get("l")}, "comp.inverter"))
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"
