# ==========================================================================
# measure.py  RF measurements of the trilna benches
# ==========================================================================
"""Gain, stability factor mu, noise figure and settle error.

Every function raises ValueError on missing, empty, non-finite or
mismatched input, because a measurement that cannot run must fail.
"""

import math
import os
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0        = 290.0

# an amplitude read from fewer points a cycle is too coarse to trust
MIN_POINTS_PER_CYCLE = 10


# --------------------------------------------------------------------------
# input checks
# --------------------------------------------------------------------------

def _array(values, name, complex_ok=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=complex if complex_ok else float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _same_length(**arrays):
    lengths = {name: len(value) for name, value in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector's name stands twice in the header, over its real and
    imaginary columns; the second is read as NAME_imag. Returns a dict of
    column name to array. Every name in columns must be present, and every
    row must parse.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data")
    names = []
    for name in lines[0].split():
        names.append(name + "_imag" if names and names[-1] == name else name)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    result = {}
    for column in columns:
        if column not in names:
            raise ValueError(f"{path}: no column {column}")
        result[column] = _array(table[:, names.index(column)], column)
    return result


def complex_column(table, name):
    """Join the real and imaginary columns that wrdata writes for a complex vector."""
    return table[name] + 1j * table[name + "_imag"]


# --------------------------------------------------------------------------
# two-port
# --------------------------------------------------------------------------

def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor, input-side mu."""
    s11 = _array(s11, "s11", True)
    s12 = _array(s12, "s12", True)
    s21 = _array(s21, "s21", True)
    s22 = _array(s22, "s22", True)
    _same_length(s11=s11, s12=s12, s21=s21, s22=s22)
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise ValueError("mu is undefined where S22 - delta S11* and S12 S21 both vanish")
    return (1 - np.abs(s11) ** 2) / denominator


def band(frequency, values, low, high):
    """Values whose frequency lies in [low, high]; the band must hold points."""
    frequency = _array(frequency, "frequency")
    values = np.asarray(values)
    _same_length(frequency=frequency, values=values)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise ValueError(f"no point between {low:g} and {high:g} Hz")
    return values[inside]


def at(frequency, values, target):
    """Value at the frequency point nearest to target, within 1 %."""
    frequency = _array(frequency, "frequency")
    values = np.asarray(values)
    _same_length(frequency=frequency, values=values)
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 0.01 * target:
        raise ValueError(f"no point near {target:g} Hz")
    return values[index]


def db20(values):
    magnitude = np.abs(np.asarray(values))
    if np.any(magnitude == 0):
        raise ValueError("magnitude of zero has no dB value")
    return 20 * np.log10(magnitude)


# --------------------------------------------------------------------------
# driving-point impedance
# --------------------------------------------------------------------------

def least_real_part(frequency, impedance, low, high):
    """Least real part of an impedance in [low, high] and the frequency where it falls.

    The sweep must reach both ends of the band. An impedance that is zero at
    every point is refused, because ngspice reads exactly zero on a net that
    the injected current does not reach, such as a misspelled one.
    """
    frequency = _array(frequency, "frequency")
    impedance = _array(impedance, "impedance", complex_ok=True)
    _same_length(frequency=frequency, impedance=impedance)
    if not low < high:
        raise ValueError("band must have low below high")
    if frequency.min() > low * (1 + 1e-9) or frequency.max() < high * (1 - 1e-9):
        raise ValueError(f"sweep {frequency.min():g} to {frequency.max():g} Hz does not cover "
                         f"{low:g} to {high:g} Hz")
    if np.all(impedance == 0):
        raise ValueError("impedance is zero at every point, so the injection missed its net")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    resistance = impedance.real[inside]
    index = int(np.argmin(resistance))
    return float(resistance[index]), float(frequency[inside][index])


# --------------------------------------------------------------------------
# noise
# --------------------------------------------------------------------------

def added_noise_figure_db(amplifier_noise, source_resistance=50.0):
    """NF from the input-referred noise density (V/sqrt(Hz)) of a noiseless source.

    The density holds the amplifier's noise alone, so F = 1 + e^2 / (4 k T0 R)
    with the source at 290 K by definition, whatever the circuit's temperature.
    """
    density = _array(amplifier_noise, "input noise")
    if source_resistance <= 0:
        raise ValueError("source resistance must be positive")
    if np.any(density < 0):
        raise ValueError("input noise density must not be negative")
    return 10 * np.log10(1 + density ** 2 / (4 * BOLTZMANN * T0 * source_resistance))


# --------------------------------------------------------------------------
# transient envelope
# --------------------------------------------------------------------------

def cycle_amplitude(time, voltage, frequency):
    """Amplitude of the carrier in each whole cycle.

    Each cycle's samples are fitted by least squares with an offset and the
    carrier's cosine and sine, so the figure does not depend on whether a
    time point falls on the peak. Returns the centre time of each cycle and
    its amplitude.
    """
    time = _array(time, "time")
    voltage = _array(voltage, "voltage")
    _same_length(time=time, voltage=voltage)
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    period = 1.0 / frequency
    cycles = int(math.floor((time[-1] - time[0]) / period))
    if cycles < 1:
        raise ValueError("record is shorter than one carrier cycle")
    centres, amplitudes = [], []
    for index in range(cycles):
        start = time[0] + index * period
        inside = (time >= start) & (time < start + period)
        if np.count_nonzero(inside) < MIN_POINTS_PER_CYCLE:
            raise ValueError(f"fewer than {MIN_POINTS_PER_CYCLE} points in a carrier cycle")
        phase = 2 * np.pi * frequency * time[inside]
        basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
        coefficients, *_ = np.linalg.lstsq(basis, voltage[inside], rcond=None)
        centres.append(start + period / 2)
        amplitudes.append(math.hypot(coefficients[1], coefficients[2]))
    return np.array(centres), np.array(amplitudes)


def settle_error_db(time, voltage, frequency, from_time, final_amplitude):
    """Largest |20 log10(A / A_final)| over every carrier cycle after from_time."""
    if final_amplitude is None or not np.isfinite(final_amplitude) or final_amplitude <= 0:
        raise ValueError("final amplitude must be positive")
    time = _array(time, "time")
    voltage = _array(voltage, "voltage")
    _same_length(time=time, voltage=voltage)
    after = time >= from_time
    if np.count_nonzero(after) < 2:
        raise ValueError("no record after the check time")
    _, amplitudes = cycle_amplitude(time[after], voltage[after], frequency)
    if np.any(amplitudes <= 0):
        return math.inf
    return float(np.max(np.abs(20 * np.log10(amplitudes / final_amplitude))))


def window_mean(table, name, stop, width):
    """Time-weighted mean of a table's column over the window of this width that ends at stop."""
    if not width > 0:
        raise ValueError("window width must be positive")
    for column in ("time", name):
        if column not in table:
            raise ValueError(f"no column {column}")
    time = _array(table["time"], "time")
    values = _array(table[name], name)
    _same_length(time=time, values=values)
    inside = (time >= stop - width) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"too few points of {name} before {stop:g} s")
    time = time[inside]
    return float(np.trapezoid(values[inside], time) / (time[-1] - time[0]))


# --------------------------------------------------------------------------
# compression
# --------------------------------------------------------------------------

def fundamental_amplitude(time, voltage, frequency, start, stop):
    """Amplitude of the frequency component over [start, stop], whole cycles, trapezoidal DFT."""
    time = _array(time, "time")
    voltage = _array(voltage, "voltage")
    _same_length(time=time, voltage=voltage)
    period = 1.0 / frequency
    cycles = int(math.floor((stop - start) / period + 1e-9))
    if cycles < 1:
        raise ValueError("window is shorter than one cycle")
    stop = start + cycles * period
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_POINTS_PER_CYCLE * cycles:
        raise ValueError(f"fewer than {MIN_POINTS_PER_CYCLE} points a cycle in the window")
    t, v = time[inside], voltage[inside]
    phase = np.exp(-2j * np.pi * frequency * t)
    integral = np.trapezoid(v * phase, t)
    return float(2 * abs(integral) / (t[-1] - t[0]))


def dbm(amplitude, resistance=50.0):
    if amplitude <= 0:
        raise ValueError("amplitude must be positive")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def compression_point(input_dbm, output_dbm, drop_db=1.0):
    """Output power where the gain has fallen drop_db below its value at the lowest input.

    Points must rise in input power; the crossing is interpolated linearly.
    """
    pin = _array(input_dbm, "input power")
    pout = _array(output_dbm, "output power")
    _same_length(pin=pin, pout=pout)
    if len(pin) < 3 or np.any(np.diff(pin) <= 0):
        raise ValueError("need at least three input powers in rising order")
    gain = pout - pin
    target = gain[0] - drop_db
    for index in range(1, len(pin)):
        if gain[index] <= target:
            share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
            return float(pout[index - 1] + share * (pout[index] - pout[index - 1]))
    raise ValueError("gain never fell by the drop within the swept range")


def largest_difference(model, reference):
    """Largest absolute difference between two figures of the same names."""
    if not model or set(model) != set(reference):
        raise ValueError(f"figures differ in name: {sorted(model)} against {sorted(reference)}")
    names = sorted(model)
    first = _array([model[name] for name in names], "model figures")
    second = _array([reference[name] for name in names], "reference figures")
    return float(np.max(np.abs(first - second)))


# --------------------------------------------------------------------------
# post-processing entry
# --------------------------------------------------------------------------

def report(figures):
    """Print the figures of the run folder in $SIGNOFF_DIR as 'name = value'."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4f}")
    return 0
