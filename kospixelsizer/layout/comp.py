# ==========================================================================
# comp.py   layout of the pixel comparator
# ==========================================================================

from ..cells import comp
from .analog import AnalogCell

# Input pair and tail together, then the mirror, the second stage and the inverters
ORDER = ("MT", "M1", "M2", "M7", "MH1", "MH2", "I1P", "I2P",
         "M3", "M4", "M6", "I1N", "I2N")


def build(sizes):
    cell = AnalogCell(comp.NAME, comp.netlist(sizes), comp.PORTS, "AVDD", "VSS",
                      order=ORDER, finger=4.0)
    return cell.draw()
