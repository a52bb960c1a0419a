# ==========================================================================
# load.py  three-winding transformer load and its Z11
# ==========================================================================
"""The gm stage's load at the core's pins: primary l1 from p1 to its cold
end p1c, secondaries l2 and l3 from p2 and p3 to p2c and p3c, each end
through the core's lead to the pin. Every cold end is decoupled inside the
core.

Z11 of the lossless load with its port capacitances is equations (12) to
(14) of the three-winding transformer paper (Section II and Appendix A). It
has three poles and two finite zeros besides the zeros at DC and infinity.
The load used for the gain is the matrix form with the winding and lead
losses and the ports' complex admittances, which holds whatever the cold
ends carry.
"""

import numpy as np
import skrf

WINDINGS   = ("l1", "l2", "l3")
LOAD_NODES = ("p1", "p1c", "p2", "p2c", "p3", "p3c")

# nets of the load that are AC ground
GROUNDS = ("vdd", "vss", "0")


# --------------------------------------------------------------------------
# closed form, lossless
# --------------------------------------------------------------------------

def z11_polynomials(inductance, coupling, capacitance):
    """Numerator and denominator of Z11(s) = N(s)/D(s), highest power first.

    inductance (L1, L2, L3), coupling (k12, k13), capacitance (C1, C2, C3),
    equations (13) and (14) of the three-winding transformer paper.
    """
    l1, l2, l3 = _positive("inductance", inductance, 3)
    k12, k13 = _coupling(coupling)
    c1, c2, c3 = _positive("capacitance", capacitance, 3)
    a12, a13 = 1 - k12**2, 1 - k13**2
    a123 = 1 - k12**2 - k13**2
    if a123 <= 0:
        raise ValueError("k12^2 + k13^2 must stay below 1")

    numerator = l1 * np.array([c2 * c3 * l2 * l3 * a123, 0.0,
                               c2 * l2 * a12 + c3 * l3 * a13, 0.0,
                               1.0, 0.0])
    denominator = np.array([c1 * c2 * c3 * l1 * l2 * l3 * a123, 0.0,
                            c1 * c2 * l1 * l2 * a12 + c1 * c3 * l1 * l3 * a13 + c2 * c3 * l2 * l3, 0.0,
                            c1 * l1 + c2 * l2 + c3 * l3, 0.0,
                            1.0])
    return numerator, denominator


def z11_closed_form(frequency, inductance, coupling, capacitance):
    numerator, denominator = z11_polynomials(inductance, coupling, capacitance)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def poles_and_zeros(inductance, coupling, capacitance):
    """Pole and finite zero frequencies of Z11 in Hz, rising.

    With t = s^2 the numerator is quadratic and the denominator cubic in t,
    and every root t is real and negative for a passive lossless load.
    """
    numerator, denominator = z11_polynomials(inductance, coupling, capacitance)
    frequencies = []
    for polynomial in (denominator[::2], numerator[:-1][::2]):
        roots = np.roots(polynomial)
        if np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots)) or np.any(roots.real >= 0):
            raise ValueError("the load has a root off the imaginary axis")
        frequencies.append(np.sort(np.sqrt(-roots.real)) / (2 * np.pi))
    return frequencies[0], frequencies[1]


def natural_frequencies(inductance_matrix, capacitance):
    """Resonances in Hz of coupled tanks, each inductor with a capacitor to ground.

    The nodal equation (sC + 1/s L^-1) V = 0 has solutions where w^2 is an
    eigenvalue of (L C)^-1.
    """
    inductance_matrix = np.asarray(inductance_matrix, dtype=float)
    capacitance = np.diag(_positive("capacitance", capacitance, len(inductance_matrix)))
    squares = np.linalg.eigvals(np.linalg.inv(inductance_matrix @ capacitance))
    if np.any(np.abs(squares.imag) > 1e-9 * np.abs(squares)) or np.any(squares.real <= 0):
        raise ValueError("the inductance matrix is not positive definite")
    return np.sort(np.sqrt(squares.real)) / (2 * np.pi)


# --------------------------------------------------------------------------
# matrix form, with losses and the ports' admittances
# --------------------------------------------------------------------------

def branches(transformer):
    """The load's branches: the three windings, then the leads."""
    return WINDINGS + tuple(transformer.leads)


def incidence(transformer):
    """Branch ends at the load's nodes: +1 at the hot end, -1 at the cold end.

    The nodes are LOAD_NODES, then the inner nodes that the leads join to
    the windings. An inner node that fewer than two branches reach is a
    wiring fault.
    """
    names = branches(transformer)
    nodes = list(LOAD_NODES)
    for name in names:
        branch = transformer.branch(name)
        nodes += [net for net in (branch.hot, branch.cold) if net not in GROUNDS and net not in nodes]
    matrix = np.zeros((len(nodes), len(names)))
    for column, name in enumerate(names):
        branch = transformer.branch(name)
        for net, sign in ((branch.hot, 1.0), (branch.cold, -1.0)):
            if net not in GROUNDS:
                matrix[nodes.index(net), column] = sign
    for row in range(len(LOAD_NODES), len(nodes)):
        if np.count_nonzero(matrix[row]) < 2:
            raise ValueError(f"the load's net {nodes[row]} reaches no port of the core")
    return tuple(nodes), matrix


def _reduction(transformer, frequency):
    """Nodal admittance of the branches and the map of branch voltages to
    currents injected at LOAD_NODES, the inner nodes eliminated."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    branch = np.linalg.inv(transformer.branch_impedance(branches(transformer), omega))
    _, ends = incidence(transformer)
    outer, inner = slice(0, len(LOAD_NODES)), slice(len(LOAD_NODES), None)
    nodal = ends[None] @ branch @ ends.T[None]
    injection = ends[None] @ branch
    if ends.shape[0] > len(LOAD_NODES):
        fold = nodal[:, outer, inner] @ np.linalg.inv(nodal[:, inner, inner])
        return (nodal[:, outer, outer] - fold @ nodal[:, inner, outer],
                injection[:, outer] - fold @ injection[:, inner])
    return nodal, injection


def coil_admittance(transformer, frequency):
    """Nodal admittance of the windings and leads at LOAD_NODES (shape f, 6, 6)."""
    return _reduction(transformer, frequency)[0]


def branch_injection(transformer, frequency):
    """Currents into LOAD_NODES per volt in series with each branch, with
    LOAD_NODES shorted (shape f, 6, branches)."""
    return _reduction(transformer, frequency)[1]


def end_pins(transformer, name):
    """The core's pins that the ends of a winding reach through their leads."""
    winding = transformer.windings[name]
    pins = []
    for net in (winding.hot, winding.cold):
        reaching = [lead.hot for lead in transformer.leads.values() if lead.cold == net]
        if net in LOAD_NODES or net in GROUNDS:
            pins.append(net)
        elif len(reaching) == 1 and reaching[0] in LOAD_NODES:
            pins.append(reaching[0])
        else:
            raise ValueError(f"winding {name} ends on {net}, which one lead does not join to a pin")
    return tuple(pins)


def series_inductance(transformer, name):
    """Inductance of the leads in series with a winding."""
    winding = transformer.windings[name]
    return sum(lead.inductance for lead in transformer.leads.values() if lead.cold in (winding.hot, winding.cold))


def load_network(transformer, port_admittance, frequency):
    """The loaded transformer at the pins, Z = (Y_coils + Y_ports)^-1.

    port_admittance is what the core presents at LOAD_NODES in operation
    (shape f, 6, 6). Z[0, 0] is Z11 of the three-winding load.
    """
    port_admittance = np.asarray(port_admittance, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    count = len(LOAD_NODES)
    if port_admittance.shape != (len(frequency), count, count):
        raise ValueError(f"port admittance has shape {port_admittance.shape}, "
                         f"not ({len(frequency)}, {count}, {count})")
    impedance = np.linalg.inv(coil_admittance(transformer, frequency) + port_admittance)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), z=impedance,
                        name="three-winding load")


def tank_capacitance(port_admittance, frequency, transformer):
    """Capacitances of the three tanks for the closed form.

    Each winding sees the pin of its hot end in series with that of its cold
    end, so a tank is C = -1 / (w Im(1/y_hot + 1/y_cold)), from the diagonal
    of port_admittance at frequency. A cold end on AC ground adds nothing.
    """
    omega = 2 * np.pi * float(frequency)
    node = np.diag(np.asarray(port_admittance, dtype=complex))
    if node.shape != (len(LOAD_NODES),) or not np.all(np.isfinite(node)) or np.any(node == 0):
        raise ValueError("the port admittance of the load nodes is missing or garbled")
    capacitance = []
    for name in WINDINGS:
        impedance = sum(1 / node[LOAD_NODES.index(pin)] for pin in end_pins(transformer, name)
                        if pin not in GROUNDS)
        if not impedance.imag < 0:
            raise ValueError(f"the ends of winding {name} are not capacitive")
        capacitance.append(-1 / (omega * impedance.imag))
    return tuple(capacitance)


# --------------------------------------------------------------------------
# input checks
# --------------------------------------------------------------------------

def _positive(name, values, count):
    values = np.asarray(values, dtype=float).ravel()
    if values.size != count or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{name} must be {count} positive numbers")
    return values


def _coupling(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size != 2 or not np.all(np.isfinite(values)) or np.any((values < 0) | (values >= 1)):
        raise ValueError("coupling must be (k12, k13), each from 0 to below 1")
    return values
