# ==========================================================================
# coils.py  windings and couplings of circuits/coils.sp
# ==========================================================================
"""The lumped coils and the core's leads as the netlists hold them.

Each winding is an inductor in series with its loss resistor, from a hot
node to a cold node. The couplings are the K elements of the file. A lead
is a series L and R from a core pin to the coils' end of the lead, read
from the lead netlist of the drawn core.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import netlist

ROOT       = Path(__file__).resolve().parent.parent
COILS_FILE = ROOT / "circuits" / "coils.sp"
TOP_FILE   = ROOT / "circuits" / "trilna.sp"
MIXER_FILE = ROOT / "benches" / "mixer_load.sp"
LEADS_FILE = ROOT / "build" / "layout" / "lna_core_leads.sp"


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
    leads: dict = field(default_factory=dict)

    def branch(self, name):
        """A winding or a lead, by name."""
        if name in self.windings:
            return self.windings[name]
        if name in self.leads:
            return self.leads[name]
        raise ValueError(f"no winding or lead {name}")

    def with_leads(self, leads):
        """The same coils behind the given leads (Winding), uncoupled series branches."""
        leads = {lead.name: lead for lead in leads}
        if set(leads) & set(self.windings):
            raise ValueError("a lead has the name of a winding")
        return Transformer(self.windings, self.couplings, leads)

    def coupling(self, first, second):
        return self.couplings.get(frozenset((first, second)), 0.0)

    def inductance_matrix(self, names):
        """Self and mutual inductances, M = k sqrt(L1 L2)."""
        names = list(names)
        inductance = np.array([self.branch(name).inductance for name in names])
        matrix = np.diag(inductance)
        for pair, value in self.couplings.items():
            if pair <= set(names):
                row, column = (names.index(name) for name in pair)
                matrix[row, column] = matrix[column, row] = value * np.sqrt(inductance[row] * inductance[column])
        return matrix

    def branch_impedance(self, names, omega):
        """R + jwM of the windings, one matrix a frequency (shape f, n, n)."""
        resistance = np.diag([self.branch(name).resistance for name in names])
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


def leads(path=LEADS_FILE, subckt="core_leads", top=TOP_FILE, instance="xlead"):
    """Leads of the core, keyed by the core pin's net, as Winding(hot = pin,
    cold = coils' end), with both ends named by the nets of the top level.

    The subcircuit's pins are the core's pins, then their coils' ends in the
    same order, and each lead is one inductor and one resistor in series.
    """
    _, elements = netlist.read_subckt(path, subckt)
    pins = netlist.subckt_pins(path, subckt)
    nets = netlist.instance_nets(top, instance, subckt)
    if len(pins) != len(nets) or len(pins) % 2:
        raise ValueError(f"{top}: {instance} joins {len(nets)} nets, {subckt} has {len(pins)} pins")
    half = len(pins) // 2
    outside = dict(zip(pins, nets))
    if len(elements) != 2 * half:
        raise ValueError(f"{path}: {subckt} holds {len(elements)} elements, not one L and one R a lead")

    found = {}
    for core_pin, coil_pin in zip(pins[:half], pins[half:]):
        inductors = [(nodes, value) for name, nodes, value in elements if name[0] == "l" and core_pin in nodes]
        if len(inductors) != 1:
            raise ValueError(f"{path}: lead {core_pin} needs exactly one inductor")
        (first, second), inductance = inductors[0]
        middle = second if first == core_pin else first
        resistors = [value for name, nodes, value in elements
                     if name[0] == "r" and set(nodes) == {middle, coil_pin}]
        if len(resistors) != 1 or middle in pins:
            raise ValueError(f"{path}: lead {core_pin} is not one inductor and one resistor to {coil_pin}")
        if inductance <= 0 or resistors[0] <= 0:
            raise ValueError(f"{path}: lead {core_pin} has a value that is not positive")
        net = outside[core_pin]
        found[net] = Winding(f"lead_{net}", net, outside[coil_pin], inductance, resistors[0])
    return found


def mixer_load(path=MIXER_FILE, subckt="mixer_load"):
    """Resistance and capacitance of the mixer's input model."""
    _, elements = netlist.read_subckt(path, subckt)
    resistors = [value for name, _, value in elements if name[0] == "r"]
    capacitors = [value for name, _, value in elements if name[0] == "c"]
    if len(resistors) != 1 or len(capacitors) != 1:
        raise ValueError(f"{path}: the mixer load is one resistor and one capacitor")
    return resistors[0], capacitors[0]
