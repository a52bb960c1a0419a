# ==========================================================================
# blocks.py  block figures of one corner, read from their simulations
# ==========================================================================
"""What the block simulations give the model, and their reading.

The core's ports are driven by ngspice port sources, those at the load
nodes and outc through series capacitors, and the load nodes keep their DC
through feed inductors (p1 to vdd, p2 to p2c, p3 to p3c). Both fixtures are
ideal and known, so they are taken off the measured matrices here.

Every reader raises ValueError on missing, garbled or non-finite figures.
"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf

from measurement import measure
from model import amplifier
from model.detector import Detector
from model.noise import NoiseParameters

FIXTURE_CAPACITANCE = 1e-9
FEED_INDUCTANCE     = 1.0
FIXTURE_PORTS       = ("p1", "p2", "p2c", "p3", "p3c", "outc")
FEEDS               = (("p1", None), ("p2", "p2c"), ("p3", "p3c"))
PORT_IMPEDANCE      = 50.0


# --------------------------------------------------------------------------
# ngspice records
# --------------------------------------------------------------------------

def s_columns(count):
    return [f"s_{row}_{column}" for row in range(1, count + 1) for column in range(1, count + 1)]


def read_s_matrix(path, count):
    """Frequency and S (f, count, count) of a wrdata file of every s_i_j."""
    names = s_columns(count)
    table = measure.read_table(path, ["frequency"] + [name + suffix for name in names for suffix in ("", "_imag")])
    matrix = np.stack([measure.complex_column(table, name) for name in names], axis=1)
    return table["frequency"], matrix.reshape(len(table["frequency"]), count, count)


def read_values(path, names):
    """Named numbers of a file of "name = value" lines (ngspice print)."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip().lower()] = float(text.split()[0])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: garbled line {line.strip()!r}") from None
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ValueError(f"{path} lacks {missing}")
    result = {name: values[name.lower()] for name in names}
    if not all(np.isfinite(list(result.values()))):
        raise ValueError(f"{path} holds a non-finite value")
    return result


def core_admittance(frequency, scattering):
    """Y of the core at amplifier.PORTS, the fixtures taken off."""
    frequency = np.asarray(frequency, dtype=float)
    count = len(amplifier.PORTS)
    if scattering.shape != (len(frequency), count, count):
        raise ValueError(f"S has shape {scattering.shape}, not ({len(frequency)}, {count}, {count})")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=scattering, z0=PORT_IMPEDANCE)
    omega = 2 * np.pi * frequency
    impedance = network.z.copy()
    for port in FIXTURE_PORTS:
        index = amplifier.PORTS.index(port)
        impedance[:, index, index] -= 1 / (1j * omega * FIXTURE_CAPACITANCE)
    admittance = np.linalg.inv(impedance)
    feed = 1 / (1j * omega * FEED_INDUCTANCE)
    for hot, cold in FEEDS:
        first = amplifier.PORTS.index(hot)
        admittance[:, first, first] -= feed
        if cold is not None:
            second = amplifier.PORTS.index(cold)
            admittance[:, second, second] -= feed
            admittance[:, first, second] += feed
            admittance[:, second, first] += feed
    if not np.all(np.isfinite(admittance)):
        raise ValueError("the core's admittance is not finite")
    return admittance


# --------------------------------------------------------------------------
# figures of one corner
# --------------------------------------------------------------------------

@dataclass
class Blocks:
    corner: str
    temperature: float
    frequency: np.ndarray
    admittance: dict
    detector_admittance: np.ndarray
    tap_ratio: np.ndarray
    detector: Detector
    first_noise: NoiseParameters = None
    second_noise: dict = field(default_factory=dict)

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        count = len(self.frequency)
        if self.frequency.ndim != 1 or count == 0 or not np.all(np.isfinite(self.frequency)):
            raise ValueError("block frequencies are missing or garbled")
        if np.any(np.diff(self.frequency) <= 0):
            raise ValueError("block frequencies must rise")
        if set(self.admittance) != set(amplifier.MODES):
            raise ValueError(f"core admittance is needed in modes {amplifier.MODES}, got {sorted(self.admittance)}")
        for mode, values in self.admittance.items():
            values = np.asarray(values, dtype=complex)
            if values.shape != (count, len(amplifier.PORTS), len(amplifier.PORTS)) or not np.all(np.isfinite(values)):
                raise ValueError(f"core admittance of mode {mode} is garbled")
            self.admittance[mode] = values
        for name in ("detector_admittance", "tap_ratio"):
            values = np.asarray(getattr(self, name), dtype=complex)
            if values.shape != (count,) or not np.all(np.isfinite(values)):
                raise ValueError(f"{name} is garbled")
            setattr(self, name, values)
        if not isinstance(self.detector, Detector):
            raise ValueError("the detector's figures are missing")
        if self.second_noise and set(self.second_noise) != set(amplifier.MODES):
            raise ValueError("second-stage noise is needed in every mode")

    def tap_scale(self, frequency):
        """The tap's transfer at frequency against that at 28 GHz."""
        return float(np.abs(measure.at(self.frequency, self.tap_ratio, frequency))
                     / np.abs(measure.at(self.frequency, self.tap_ratio, 28e9)))

    # ----------------------------------------------------------------------
    # record of the figures, for the model's records
    # ----------------------------------------------------------------------

    def to_json(self):
        def pack(values):
            values = np.asarray(values)
            return {"real": values.real.tolist(), "imag": values.imag.tolist()}

        return json.dumps({
            "corner": self.corner,
            "temperature": self.temperature,
            "frequency": self.frequency.tolist(),
            "admittance": {mode: pack(values) for mode, values in self.admittance.items()},
            "detector_admittance": pack(self.detector_admittance),
            "tap_ratio": pack(self.tap_ratio),
            "detector": vars(self.detector),
            "first_noise": None if self.first_noise is None else _noise_record(self.first_noise),
            "second_noise": {mode: _noise_record(values) for mode, values in self.second_noise.items()},
        })

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
            first = data["first_noise"]
            return cls(corner=str(data["corner"]),
                       temperature=float(data["temperature"]),
                       frequency=data["frequency"],
                       admittance={mode: _unpack(values) for mode, values in data["admittance"].items()},
                       detector_admittance=_unpack(data["detector_admittance"]),
                       tap_ratio=_unpack(data["tap_ratio"]),
                       detector=Detector(**data["detector"]),
                       first_noise=None if first is None else _noise_from(first),
                       second_noise={mode: _noise_from(values) for mode, values in data["second_noise"].items()})
        except (KeyError, TypeError, AttributeError, json.JSONDecodeError) as error:
            raise ValueError(f"garbled block record: {error!r}") from None


def _unpack(values):
    real = np.asarray(values["real"], dtype=float)
    imaginary = np.asarray(values["imag"], dtype=float)
    if real.shape != imaginary.shape:
        raise ValueError("real and imaginary parts differ in shape")
    return real + 1j * imaginary


def _noise_record(parameters):
    return {"voltage": parameters.voltage.tolist(), "current": parameters.current.tolist(),
            "correlation": {"real": parameters.correlation.real.tolist(),
                            "imag": parameters.correlation.imag.tolist()}}


def _noise_from(values):
    return NoiseParameters(values["voltage"], values["current"], _unpack(values["correlation"]))
