# ==========================================================================
# bias.py   layout of the column bias cell
# ==========================================================================

from ..cells import bias
from . import lines
from .analog import AnalogCell


def build(sizes):
    exits = {name: lines.X[name] for name in lines.BIAS}
    cell = AnalogCell(bias.NAME, bias.netlist(sizes), bias.PORTS, "AVDD", "VSS",
                      finger=15.0, exits=exits, mim_columns=2, mim_origin=(lines.RIGHT, 0.0),
                      stacked=("MBP",))
    return cell.draw()
