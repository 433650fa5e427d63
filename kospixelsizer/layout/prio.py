# ==========================================================================
# prio.py   layout of the priority cell
# ==========================================================================

from ..cells import prio
from .row import Row


def build(sizes):
    row = Row(prio.gates(sizes), prio.PORTS, prio.SUPPLY, prio.GROUND)
    return row.draw(prio.NAME)
