# ==========================================================================
# load.py  three-winding transformer load and its Z11
# ==========================================================================
"""The gm stage's load: primary l1 from port 1 to vdd, secondaries l2 and l3
from ports 2 and 3 to their decoupled cold ends p2c and p3c.

Z11 of the lossless load with its port capacitances is equations (12) to
(14) of the three-winding transformer paper (Section II and Appendix A). It
has three poles and two finite zeros besides the zeros at DC and infinity.
The load used for the gain is the matrix form with the winding losses and
the ports' complex admittances, which holds whatever the cold ends carry.
"""

import numpy as np
import skrf

WINDINGS   = ("l1", "l2", "l3")
LOAD_NODES = ("p1", "p2", "p2c", "p3", "p3c")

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

def incidence(transformer):
    """Winding ends at LOAD_NODES: +1 at the hot end, -1 at the cold end."""
    matrix = np.zeros((len(LOAD_NODES), len(WINDINGS)))
    for column, name in enumerate(WINDINGS):
        winding = transformer.windings[name]
        for net, sign in ((winding.hot, 1.0), (winding.cold, -1.0)):
            if net in GROUNDS:
                continue
            if net not in LOAD_NODES:
                raise ValueError(f"winding {name} ends on {net}, which is not a port of the load")
            matrix[LOAD_NODES.index(net), column] = sign
    return matrix


def coil_admittance(transformer, frequency):
    """Nodal admittance of the three windings at LOAD_NODES (shape f, 5, 5)."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    branch = np.linalg.inv(transformer.branch_impedance(WINDINGS, omega))
    ends = incidence(transformer)
    return ends[None] @ branch @ ends.T[None]


def load_network(transformer, port_admittance, frequency):
    """The loaded transformer as a five-port, Z = (Y_coils + Y_ports)^-1.

    port_admittance is what the core presents at LOAD_NODES in operation
    (shape f, 5, 5). Z[0, 0] is Z11 of the three-winding load.
    """
    port_admittance = np.asarray(port_admittance, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    if port_admittance.shape != (len(frequency), 5, 5):
        raise ValueError(f"port admittance has shape {port_admittance.shape}, not ({len(frequency)}, 5, 5)")
    impedance = np.linalg.inv(coil_admittance(transformer, frequency) + port_admittance)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), z=impedance,
                        name="three-winding load")


def tank_capacitance(port_admittance, frequency):
    """Capacitances of the three tanks for the closed form.

    C1 is that of port 1. A secondary's tank is its hot port's capacitance
    in series with that of its decoupled cold end.
    """
    omega = 2 * np.pi * float(frequency)
    node = np.diag(np.asarray(port_admittance)).imag / omega
    if np.any(node <= 0):
        raise ValueError("a port's admittance is not capacitive")
    c1, c2, c2c, c3, c3c = node
    return c1, c2 * c2c / (c2 + c2c), c3 * c3c / (c3 + c3c)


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
