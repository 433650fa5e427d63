# ==========================================================================
# prio.py   priority cell logic, source of schematic and layout
# ==========================================================================

from ..cmos import Gate, subckt
from ..sizes import SizesError, length, width

NAME = "prio"
PORTS = ("COMP", "MASK", "PFI", "FREEZE", "COL_RST",
         "HIT", "ADDREN", "PFO", "CSA_RST", "DVDD", "VSS")
SUPPLY = "DVDD"
GROUND = "VSS"


def table_length(sizes):
    try:
        return sizes["prio"]["l"]
    except (KeyError, TypeError):
        raise SizesError("sizes file has no [prio] table with l") from None


def gates(sizes):
    table = sizes.get("prio")
    if not isinstance(table, dict):
        raise SizesError("sizes file has no [prio] table")
    l = length(table_length(sizes), "n", "prio.l")

    def gate(name, inputs, n, p):
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise SizesError(f"sizes file has no [prio.{name}] table")
        return Gate(name, inputs, n, p, width(entry.get("wn"), f"prio.{name}.wn"),
                    width(entry.get("wp"), f"prio.{name}.wp"), l)

    return [
        # G0 and HIT
        gate("mask", ("COMP", "MASK"), ("VSS", "mask_n", "HITB"), ("DVDD", "HITB", "DVDD")),
        gate("hit", ("HITB",), ("VSS", "HIT"), ("DVDD", "HIT")),

        # inverted chain input and freeze line
        gate("pfib", ("PFI",), ("VSS", "PFIB"), ("DVDD", "PFIB")),
        gate("freezeb", ("FREEZE",), ("VSS", "FREEZEB"), ("DVDD", "FREEZEB")),

        # ADDREN hold loop: ADDRENB = not (HIT and PFIB and (FREEZEB or ADDREN))
        gate("hold", ("HIT", "PFIB", "FREEZEB", "ADDREN"),
             ("VSS", "hold_n1", "hold_n2", "ADDRENB", "hold_n2"),
             ("ADDRENB", "DVDD", "ADDRENB", "hold_p1", "DVDD")),
        gate("addren", ("ADDRENB",), ("VSS", "ADDREN"), ("DVDD", "ADDREN")),

        # priority out: PFO = PFI or ADDREN
        gate("pfo", ("PFIB", "ADDRENB"), ("VSS", "pfo_n", "PFO"), ("DVDD", "PFO", "DVDD")),

        # CSA reset
        gate("rstb", ("ADDREN", "COL_RST"), ("VSS", "rstb_n", "CSA_RSTB"),
             ("DVDD", "CSA_RSTB", "DVDD")),
        gate("rst", ("CSA_RSTB",), ("VSS", "CSA_RST"), ("DVDD", "CSA_RST")),
    ]


def netlist(sizes):
    return subckt(NAME, PORTS, gates(sizes), SUPPLY, GROUND)
