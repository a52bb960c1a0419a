# ==========================================================================
# noise.py  noise parameters, Friis and the noise figure of trilna
# ==========================================================================
"""Two-port noise as an input voltage source en and current source in.

A source of impedance Zs sees the equivalent input noise

    |en + in Zs|^2 = Sv + Si |Zs|^2 + 2 Re(Cvi Zs),   Cvi = <en* in>

so four .noise runs with four known source impedances give Sv, Si and Cvi
by a linear solve. Fmin, Rn and Zopt follow from them, and the noise
factor at any source is F = 1 + |en + in Zs|^2 / (4 k T0 Re Zs).
"""

from dataclasses import dataclass

import numpy as np

from measurement.measure import BOLTZMANN, T0
from model import load

KELVIN = 273.15

# source impedances of the four .noise runs, series R, L and C; the
# reactive ones are +50 and -50 ohm at 28 GHz, and 1e-18 H and 1 uF stand
# for no inductor and no capacitor
SOURCE_SET = ((10.0,  1e-18,   1e-6),
              (100.0, 1e-18,   1e-6),
              (10.0,  284e-12, 1e-6),
              (10.0,  1e-18,   114e-15))


def source_impedances(frequency, source_set=SOURCE_SET):
    """Zs of each run at each frequency (shape runs, f)."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return np.array([resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
                     for resistance, inductance, capacitance in source_set])


@dataclass
class NoiseParameters:
    """Sv (V^2/Hz), Si (A^2/Hz) and Cvi (V A/Hz) at each frequency."""
    voltage: np.ndarray
    current: np.ndarray
    correlation: np.ndarray

    def __post_init__(self):
        self.voltage = _finite("voltage noise", self.voltage, float)
        self.current = _finite("current noise", self.current, float)
        self.correlation = _finite("correlation", self.correlation, complex)
        if not (self.voltage.shape == self.current.shape == self.correlation.shape):
            raise ValueError("noise parameters differ in length")
        if np.any(self.voltage < 0) or np.any(self.current < 0):
            raise ValueError("a noise density is negative")

    @classmethod
    def from_runs(cls, impedances, densities):
        """Solve the four runs. densities are the input-referred spectra
        (V/sqrt(Hz)) of runs whose source resistors are noiseless."""
        impedances = np.asarray(impedances, dtype=complex)
        densities = _finite("input noise", densities, float)
        if impedances.shape != densities.shape or impedances.shape[0] != 4:
            raise ValueError("four runs of equal length are needed")
        voltage, current, correlation = [], [], []
        for impedance, density in zip(impedances.T, densities.T):
            rows = np.column_stack([np.ones(4), np.abs(impedance) ** 2,
                                    2 * impedance.real, -2 * impedance.imag])
            if np.linalg.cond(rows) > 1e9:
                raise ValueError("the source impedances do not separate the noise sources")
            sv, si, real, imaginary = np.linalg.solve(rows, density ** 2)
            voltage.append(sv)
            current.append(si)
            correlation.append(real + 1j * imaginary)
        return cls(np.array(voltage), np.array(current), np.array(correlation))

    def equivalent(self, impedance):
        """|en + in Zs|^2 in V^2/Hz."""
        impedance = np.asarray(impedance, dtype=complex)
        return (self.voltage + self.current * np.abs(impedance) ** 2
                + 2 * np.real(self.correlation * impedance))

    def factor(self, impedance):
        impedance = np.asarray(impedance, dtype=complex)
        if np.any(impedance.real <= 0):
            raise ValueError("the noise factor needs a source with positive resistance")
        return 1 + self.equivalent(impedance) / (4 * BOLTZMANN * T0 * impedance.real)

    @property
    def optimum_impedance(self):
        reactance = self.correlation.imag / self.current
        resistance = np.sqrt(self.voltage / self.current - reactance ** 2)
        return resistance + 1j * reactance

    @property
    def minimum_factor(self):
        return 1 + (self.current * self.optimum_impedance.real
                    + self.correlation.real) / (2 * BOLTZMANN * T0)

    @property
    def noise_resistance(self):
        return self.voltage / (4 * BOLTZMANN * T0)

    def less_current(self, current):
        """The same two-port without an uncorrelated current noise at its input."""
        return NoiseParameters(self.voltage, self.current - current, self.correlation)


def friis(first_factor, second_factor, first_gain):
    """F = F1 + (F2 - 1) / G1, with G1 the first stage's available gain."""
    first_gain = np.asarray(first_gain, dtype=float)
    if np.any(first_gain == 0) or not np.all(np.isfinite(first_gain)):
        raise ValueError("the first stage's available gain must be finite and not zero")
    return np.asarray(first_factor) + (np.asarray(second_factor) - 1) / first_gain


def factor_db(factor):
    factor = np.asarray(factor, dtype=float)
    if np.any(factor < 1 - 1e-9):
        raise ValueError("a noise factor below 1")
    return 10 * np.log10(factor)


# --------------------------------------------------------------------------
# trilna
# --------------------------------------------------------------------------

def winding_noise(transformer, frequency, temperature, impedance, port):
    """Open-circuit noise at a load node from the loss resistors of the
    windings and leads.

    Each branch's 4kTR at temperature (C) is a voltage in series with it,
    which the network impedance (f, 6, 6) carries to the node. V^2/Hz.
    """
    kelvin = temperature + KELVIN
    transfer = impedance @ load.branch_injection(transformer, frequency)
    resistance = np.array([transformer.branch(name).resistance for name in load.branches(transformer)])
    return np.sum(np.abs(transfer[:, port, :]) ** 2 * 4 * BOLTZMANN * kelvin * resistance, axis=1)


def noise_figure(first, second, norton, load_admittance, port, port_self,
                 transformer, frequency, temperature, source_resistance=50.0):
    """Noise factor of one mode by Friis: the input stage with the load
    first, the gm path, cascode, RL and follower second.

    first            input stage's noise parameters, load nodes shorted
    second           noise parameters at the mode's port, the other load
                     nodes shorted and the first stage's own noise left out
    norton           input stage's Norton current per volt of source (f, 5)
    load_admittance  Y_coils + Y_ports at the load nodes (f, 6, 6)
    port             index of the mode's port among the load nodes
    port_self        the core's own admittance at that port, which the
                     second stage's parameters already hold (f,)
    temperature      the windings' temperature, C

    Seen from the port, the first stage is a Thevenin source of Voc and Zth.
    Where the core makes Re Zth negative the available gain is negative
    too, and F2 - 1 with it, so their ratio stays the noise that the
    second stage adds.
    """
    source = np.array(load_admittance, dtype=complex)
    source[:, port, port] -= port_self
    impedance = np.linalg.inv(source)
    open_voltage = np.einsum("fj,fj->f", impedance[:, port, :], norton)
    thevenin = impedance[:, port, port]
    reference = 4 * BOLTZMANN * T0 * source_resistance * np.abs(open_voltage) ** 2

    first_factor = (first.factor(np.full(len(thevenin), source_resistance + 0j))
                    + winding_noise(transformer, frequency, temperature, impedance, port) / reference)
    available_gain = np.abs(open_voltage) ** 2 * source_resistance / thevenin.real
    second_factor = 1 + second.equivalent(thevenin) / (4 * BOLTZMANN * T0 * thevenin.real)
    return friis(first_factor, second_factor, available_gain)


def _finite(name, values, kind):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim == 0 or array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array
