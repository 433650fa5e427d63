# ==========================================================================
# comp.py   layout of the pixel comparator
# ==========================================================================

from ..cells import comp
from .analog import AnalogCell

# The first-stage output a2 is the slow node, so its devices stand together:
# the pair drain above the mirror drain, the hysteresis switch and M6.
ORDER   = ("MT", "M1", "M2", "MH3", "MH1", "M7", "I1P",
           "M3", "M4", "MH2", "M6", "I1N")
FINGERS = {"M1": 2.0, "M2": 2.0}
FLIPPED = ()

# Tracks of a stage's input and output are not neighbours, because their
# coupling is Miller capacitance across the gain of the stage.
APART = (("b", "COMP"),)


def build(sizes):
    cell = AnalogCell(comp.NAME, comp.netlist(sizes), comp.PORTS, "AVDD", "VSS",
                      order=ORDER, finger=4.0, fingers=FINGERS, flipped=FLIPPED,
                      apart=APART)
    return cell.draw()
