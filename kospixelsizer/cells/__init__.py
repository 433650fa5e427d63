# ==========================================================================
# __init__.py   netlist writers of every cell
# ==========================================================================

from . import bias, column, comp, pixel, prio

NETLISTS = {"prio": prio.netlist, "bias": bias.netlist, "comp": comp.netlist,
            "pixel": pixel.netlist, "column": column.netlist}
