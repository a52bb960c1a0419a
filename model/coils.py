# ==========================================================================
# coils.py  windings and couplings of circuits/coils.sp
# ==========================================================================
"""The lumped coils as the netlist holds them.

Each winding is an inductor in series with its loss resistor, from a hot
node to a cold node. The couplings are the K elements of the file.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import netlist

ROOT       = Path(__file__).resolve().parent.parent
COILS_FILE = ROOT / "circuits" / "coils.sp"
TOP_FILE   = ROOT / "circuits" / "trilna.sp"
MIXER_FILE = ROOT / "benches" / "mixer_load.sp"


@dataclass(frozen=True)
class Winding:
    name: str
    hot: str
    cold: str
    inductance: float
    resistance: float


@dataclass
class Transformer:
    windings: dict
    couplings: dict = field(default_factory=dict)

    def coupling(self, first, second):
        return self.couplings.get(frozenset((first, second)), 0.0)

    def inductance_matrix(self, names):
        """Self and mutual inductances, M = k sqrt(L1 L2)."""
        inductance = np.array([self.windings[name].inductance for name in names])
        matrix = np.diag(inductance)
        for row, first in enumerate(names):
            for column, second in enumerate(names):
                if row != column:
                    matrix[row, column] = (self.coupling(first, second)
                                           * np.sqrt(inductance[row] * inductance[column]))
        return matrix

    def branch_impedance(self, names, omega):
        """R + jwM of the windings, one matrix a frequency (shape f, n, n)."""
        resistance = np.diag([self.windings[name].resistance for name in names])
        omega = np.atleast_1d(np.asarray(omega, dtype=float))
        return resistance[None] + 1j * omega[:, None, None] * self.inductance_matrix(names)[None]


def read(path=COILS_FILE, subckt="coils", top=TOP_FILE, instance="xcoil"):
    """Windings and couplings of the coils subcircuit.

    Each winding's ends are named by the nets of the top level that its pins
    reach through the coil instance, so the load follows the wiring as drawn.
    """
    _, elements = netlist.read_subckt(path, subckt)
    pins = netlist.subckt_pins(path, subckt)
    nets = netlist.instance_nets(top, instance, subckt)
    if len(pins) != len(nets):
        raise ValueError(f"{top}: {instance} joins {len(nets)} nets, {subckt} has {len(pins)} pins")
    outside = dict(zip(pins, nets))
    inductors = {name: (nodes, value) for name, nodes, value in elements if name[0] == "l"}
    resistors = [(name, nodes, value) for name, nodes, value in elements if name[0] == "r"]
    if not inductors:
        raise ValueError(f"{path}: no inductors in {subckt}")

    windings = {}
    for name, ((hot, inner), inductance) in inductors.items():
        series = [(nodes, value) for _, nodes, value in resistors if inner in nodes]
        if len(series) != 1:
            raise ValueError(f"{path}: {name} needs exactly one loss resistor on {inner}")
        (first, second), resistance = series[0]
        cold = second if first == inner else first
        if inductance <= 0 or resistance <= 0:
            raise ValueError(f"{path}: {name} has a value that is not positive")
        if hot not in outside or cold not in outside:
            raise ValueError(f"{path}: {name} does not end on pins of {subckt}")
        windings[name] = Winding(name, outside[hot], outside[cold], inductance, resistance)

    couplings = {}
    for name, (first, second), value in elements:
        if name[0] != "k":
            continue
        if first not in windings or second not in windings:
            raise ValueError(f"{path}: {name} couples an inductor that is not there")
        if not 0 <= value < 1:
            raise ValueError(f"{path}: {name} = {value} is not a coupling factor")
        couplings[frozenset((first, second))] = value
    return Transformer(windings, couplings)


def mixer_load(path=MIXER_FILE, subckt="mixer_load"):
    """Resistance and capacitance of the mixer's input model."""
    _, elements = netlist.read_subckt(path, subckt)
    resistors = [value for name, _, value in elements if name[0] == "r"]
    capacitors = [value for name, _, value in elements if name[0] == "c"]
    if len(resistors) != 1 or len(capacitors) != 1:
        raise ValueError(f"{path}: the mixer load is one resistor and one capacitor")
    return resistors[0], capacitors[0]
