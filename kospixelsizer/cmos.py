# ==========================================================================
# cmos.py   static CMOS gates as diffusion strips
# ==========================================================================

from dataclasses import dataclass

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


@dataclass(frozen=True)
class Gate:
    """One gate as an NMOS and a PMOS strip under shared poly columns.

    A transistor sits under every input between two neighbouring diffusion
    nets, so each strip lists one net more than there are inputs.
    """

    name: str
    inputs: tuple
    n: tuple
    p: tuple
    wn: float
    wp: float
    l: float

    def __post_init__(self):
        if len(self.n) != len(self.inputs) + 1 or len(self.p) != len(self.inputs) + 1:
            raise ValueError(f"gate {self.name}: each strip needs one net more than its inputs")

    def devices(self, supply, ground):
        for index, gate_net in enumerate(self.inputs):
            yield (f"MN_{self.name}_{index}", NMOS, self.n[index], gate_net,
                   self.n[index + 1], ground, self.wn, self.l)
            yield (f"MP_{self.name}_{index}", PMOS, self.p[index], gate_net,
                   self.p[index + 1], supply, self.wp, self.l)


def device_lines(gates, supply, ground):
    lines = []
    for gate in gates:
        for device, model, drain, gate_net, source, body, w, l in gate.devices(supply, ground):
            lines.append(f"X{device} {drain} {gate_net} {source} {body} {model} "
                         f"w={w:g}u l={l:g}u ng=1 m=1")
    return lines


def subckt(name, ports, gates, supply, ground):
    lines = [f".subckt {name} {' '.join(ports)}", *device_lines(gates, supply, ground),
             f".ends {name}"]
    return "\n".join(lines) + "\n"
