# ==========================================================================
# comp.py   layout of the pixel comparator
# ==========================================================================

from ..cells import comp
from .analog import AnalogCell

# The first-stage output a2 is the slow node, so its devices sit together:
# the pair drains face the hysteresis switch above the mirror and M6.
ORDER   = ("MT", "M1", "M2", "MH2", "MH1", "M7", "I1P", "I2P",
           "M3", "M4", "M6", "I1N", "I2N")
FINGERS = {"M1": 2.0, "M2": 2.0}
FLIPPED = ("MH2",)


def build(sizes):
    cell = AnalogCell(comp.NAME, comp.netlist(sizes), comp.PORTS, "AVDD", "VSS",
                      order=ORDER, finger=4.0, fingers=FINGERS, flipped=FLIPPED)
    return cell.draw()
