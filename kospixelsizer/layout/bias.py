# ==========================================================================
# bias.py   layout of the column bias cell
# ==========================================================================

from ..cells import bias
from . import lines
from .analog import AnalogCell


def router(sizes):
    exits = {name: lines.X[name] for name in lines.BIAS}
    return AnalogCell(bias.NAME, bias.netlist(sizes), bias.PORTS, "AVDD", "VSS",
                      finger=15.0, exits=exits, mim_columns=2, mim_origin=(lines.RIGHT, 0.0),
                      stacked=("MBP",))


def build(sizes):
    return router(sizes).draw()
