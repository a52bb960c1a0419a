# ==========================================================================
# detector.py  square-law detector and the tester's reading
# ==========================================================================
"""The signal branch's HBTs see x = alpha A / VT of the output amplitude A
through the tap, and their mean current rises by the factor I0(x). The
rise lowers their mean base-emitter voltage through the base feed and the
emitter and base resistances, which the model takes as one compression
factor rho on the rise y itself:

    1 + y = I0(x) exp(-rho y),   det_out = vdd - D (1 + y)

with D = Ic RL of the branch with the tone off. The tester reads
v = (det_ref - det_out) - k (vdd - det_ref), with k taken at 27 C, and maps
v to dBm by the fixed reading law of model/detector_law.json.

alpha and rho are set from two tone levels of the detector's block
simulation; D, det_ref, vdd and k from its operating points.
"""

import json
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import i0

from measurement import detector_error
from measurement.measure import BOLTZMANN

CHARGE          = 1.602176634e-19
KELVIN          = 273.15
MAX_X           = 20.0
MAX_COMPRESSION = 20.0


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + KELVIN) / CHARGE


def amplitude(power_dbm, resistance=50.0):
    """Peak voltage of power_dbm into resistance."""
    return np.sqrt(2 * resistance * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def rise(x, compression):
    """y from 1 + y = I0(x) exp(-rho y), for rho >= 0."""
    if compression < 0:
        raise ValueError("the compression factor must not be negative")

    def solve(value):
        ideal = i0(value) - 1
        if ideal <= 0:
            return 0.0
        return brentq(lambda y: 1 + y - i0(value) * math.exp(-compression * y), 0.0, ideal)

    values = np.asarray(x, dtype=float)
    return np.vectorize(solve, otypes=[float])(values) if values.ndim else solve(float(values))


def law_constants(path=detector_error.LAW_FILE):
    """The reading law's (a, b, c), as the det bench uses them."""
    with open(path) as handle:
        constants = np.asarray(json.load(handle).get("constants"), dtype=float)
    if constants.shape != (detector_error.LAW_CONSTANTS,) or not np.all(np.isfinite(constants)):
        raise ValueError(f"{path} holds no valid law constants")
    return constants


@dataclass
class Detector:
    vdd: float
    signal_drop: float
    reference_drop: float
    offset: float
    temperature: float
    tap: float
    compression: float
    resistance: float = 50.0

    def __post_init__(self):
        for name in ("vdd", "signal_drop", "reference_drop", "offset", "temperature",
                     "tap", "compression", "resistance"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"detector {name} is missing or not a number")
        if self.signal_drop <= 0 or self.reference_drop <= 0 or self.tap <= 0:
            raise ValueError("the detector's drops and tap must be positive")

    def x(self, power_dbm, tap_scale=1.0):
        return self.tap * tap_scale * amplitude(power_dbm, self.resistance) / thermal_voltage(self.temperature)

    def pins(self, power_dbm, tap_scale=1.0):
        """det_ref and det_out at the given output power."""
        det_out = self.vdd - self.signal_drop * (1 + rise(self.x(power_dbm, tap_scale), self.compression))
        return self.vdd - self.reference_drop, det_out

    def reading(self, power_dbm, tap_scale=1.0):
        det_ref, det_out = self.pins(power_dbm, tap_scale)
        return detector_error.reading(det_ref, det_out, self.vdd, self.offset)

    def reading_dbm(self, power_dbm, constants, tap_scale=1.0):
        return detector_error.law_dbm(self.reading(power_dbm, tap_scale), constants)


def characterise(levels_dbm, readings, vdd, signal_drop, reference_drop, offset, temperature,
                 resistance=50.0):
    """Detector whose alpha and rho reproduce two simulated tone levels.

    readings are the tester's settled readings v at levels_dbm (low, high).
    For a trial rho the low level sets alpha, and rho is the one for which
    the high level then holds as well.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if levels.shape != (2,) or readings.shape != (2,) or not levels[0] < levels[1]:
        raise ValueError("two tone levels, low then high, are needed")
    if not np.all(np.isfinite(readings)) or np.any(readings <= 0):
        raise ValueError("the detector's readings must be positive")
    # rise y of the signal branch behind each reading
    rises = (readings + reference_drop * (1 + offset)) / signal_drop - 1
    if np.any(rises <= 0):
        raise ValueError("a reading is below the detector's offset")
    peak = amplitude(levels, resistance) / thermal_voltage(temperature)

    def tap_for(compression):
        target = (1 + rises[0]) * math.exp(compression * rises[0])
        return brentq(lambda x: i0(x) - target, 0.0, MAX_X) / peak[0]

    def mismatch(compression):
        x = tap_for(compression) * peak[1]
        return 1 + rises[1] - i0(x) * math.exp(-compression * rises[1])

    if mismatch(0.0) * mismatch(MAX_COMPRESSION) > 0:
        raise ValueError("the detector's levels do not fit a compressed square law")
    compression = brentq(mismatch, 0.0, MAX_COMPRESSION)
    return Detector(float(vdd), float(signal_drop), float(reference_drop), float(offset),
                    float(temperature), float(tap_for(compression)), float(compression), resistance)
