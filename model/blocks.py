# ==========================================================================
# blocks.py  block figures of one corner, read from their simulations
# ==========================================================================
"""What the block simulations give the model, and their reading.

The block is wired as the top level has it, so its load ports are the
coils' ends of the core's leads (lp1 for the pin p1). The ports are driven
by ngspice port sources, all but rfin and rfout through series capacitors,
and every coil that the block leaves out is replaced by a feed across its
ends, an inductor open at RF in series with the coil's own resistance. The
feed keeps the coil's DC drop, which matters at lemit, where le's
resistance degenerates the input device. Both fixtures are ideal and known,
so they are taken off the measured matrices here.

The gm cells read the pins, not the coils' ends, and the first stage's
current through the primary's lead would reach gm_main by a path that
bypasses the load. The leads, a known series L and R each, are therefore
taken off as well, so the core is known at its pins, and the model puts
them back into the load.

The bare core, which the coil search reads in the modes whose gain it
judges, is the same block without the input coils, so its ports add their
ends lgin, lgbase and lemit. Its twelve ports are more than ngspice's sp
analysis takes (it hangs from ten ports on), so its Y is taken by ac runs
instead, one a driven port, with every port shorted through its fixture and
rfout on its own DC load.

Every reader raises ValueError on missing, garbled or non-finite figures.
"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf

from measurement import measure
from model import amplifier, load
from model.coils import Winding
from model.detector import Detector
from model.noise import NoiseParameters

FIXTURE_CAPACITANCE = 1e-9
FEED_INDUCTANCE     = 1.0
PORT_IMPEDANCE      = 50.0
OPEN_PORTS          = ("rfin", "rfout")
OUTPUT_LOAD         = 50.0
BARE_PORTS          = ("rfin", "lgin", "lgbase", "lemit") + load.LOAD_NODES + ("outc", "rfout")
BARE_MODES          = ("wb", "lb")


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


def measured_ports(ports, leads):
    """The block's port nets: the coils' end of the lead of every pin that has one."""
    return tuple(leads[port].cold if port in leads else port for port in ports)


def feeds(windings):
    """The feed of each left-out coil, (hot, cold, resistance), cold None on AC ground."""
    return tuple((winding.hot, None if winding.cold in load.GROUNDS else winding.cold, winding.resistance)
                 for winding in windings)


def core_admittance(frequency, scattering, ports, feed_list):
    """Y of the block at ports from its S, the fixtures taken off."""
    frequency = np.asarray(frequency, dtype=float)
    count = len(ports)
    if scattering.shape != (len(frequency), count, count):
        raise ValueError(f"S has shape {scattering.shape}, not ({len(frequency)}, {count}, {count})")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=scattering, z0=PORT_IMPEDANCE)
    capped = [port for port in ports if port not in OPEN_PORTS]
    admittance = _without_fixtures(frequency, network.z, ports, capped)
    return _without_feeds(frequency, admittance, ports, feed_list)


def shorted_admittance(frequency, columns, ports, feed_list):
    """Y of the block at ports from the currents into its shorted ports,
    columns[f, n, k] into port n with 1 V on port k, the fixtures and the
    DC load of rfout taken off."""
    frequency = np.asarray(frequency, dtype=float)
    count = len(ports)
    columns = np.asarray(columns, dtype=complex)
    if columns.shape != (len(frequency), count, count) or not np.all(np.isfinite(columns)):
        raise ValueError(f"the shorted block's currents are garbled, not ({len(frequency)}, {count}, {count})")
    capped = [port for port in ports if port != "rfin"]
    admittance = _without_fixtures(frequency, np.linalg.inv(columns), ports, capped)
    output = ports.index("rfout")
    admittance[:, output, output] -= 1 / OUTPUT_LOAD
    return _without_feeds(frequency, admittance, ports, feed_list)


def _without_fixtures(frequency, impedance, ports, capped):
    """Y of Z less the series fixture capacitor of each capped port."""
    omega = 2 * np.pi * frequency
    impedance = np.array(impedance, dtype=complex)
    for port in capped:
        index = ports.index(port)
        impedance[:, index, index] -= 1 / (1j * omega * FIXTURE_CAPACITANCE)
    return np.linalg.inv(impedance)


def _without_feeds(frequency, admittance, ports, feed_list):
    for hot, cold, resistance in feed_list:
        feed = 1 / (resistance + 2j * np.pi * frequency * FEED_INDUCTANCE)
        first = ports.index(hot)
        admittance[:, first, first] -= feed
        if cold is not None:
            second = ports.index(cold)
            admittance[:, second, second] -= feed
            admittance[:, first, second] += feed
            admittance[:, second, first] += feed
    if not np.all(np.isfinite(admittance)):
        raise ValueError("the core's admittance is not finite")
    return admittance


def take_off_leads(frequency, admittance, ports, leads):
    """Y at the pins of a block whose ports sit at the coils' end of the
    leads (ports named by the block's nets); a lead in series with port k
    adds R + jwL to Z[k, k]."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    impedance = np.linalg.inv(np.asarray(admittance, dtype=complex))
    for lead in leads.values():
        if lead.cold in ports:
            index = ports.index(lead.cold)
            impedance[:, index, index] -= lead.resistance + 1j * omega * lead.inductance
    admittance = np.linalg.inv(impedance)
    if not np.all(np.isfinite(admittance)):
        raise ValueError("the core's admittance at its pins is not finite")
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
    leads: dict
    first_noise: NoiseParameters = None
    second_noise: dict = field(default_factory=dict)
    bare_frequency: np.ndarray = None
    bare_admittance: dict = field(default_factory=dict)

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
            self.admittance[mode] = _matrix(f"core admittance of mode {mode}", values, count, len(amplifier.PORTS))
        if self.bare_admittance:
            if set(self.bare_admittance) != set(BARE_MODES):
                raise ValueError(f"bare core admittance is needed in modes {BARE_MODES}")
            self.bare_frequency = np.asarray(self.bare_frequency, dtype=float)
            if (self.bare_frequency.ndim != 1 or len(self.bare_frequency) == 0
                    or not np.all(np.isfinite(self.bare_frequency)) or np.any(np.diff(self.bare_frequency) <= 0)):
                raise ValueError("bare core frequencies are missing or garbled")
            for mode, values in self.bare_admittance.items():
                self.bare_admittance[mode] = _matrix(f"bare core admittance of mode {mode}", values,
                                                     len(self.bare_frequency), len(BARE_PORTS))
        for name in ("detector_admittance", "tap_ratio"):
            values = np.asarray(getattr(self, name), dtype=complex)
            if values.shape != (count,) or not np.all(np.isfinite(values)):
                raise ValueError(f"{name} is garbled")
            setattr(self, name, values)
        if not isinstance(self.detector, Detector):
            raise ValueError("the detector's figures are missing")
        if set(self.leads) != set(load.LOAD_NODES):
            raise ValueError(f"a lead is needed at every pin of the load, {load.LOAD_NODES}")
        for pin, lead in self.leads.items():
            if (not isinstance(lead, Winding) or lead.hot != pin
                    or not all(_positive(value) for value in (lead.inductance, lead.resistance))):
                raise ValueError(f"the lead of {pin} is garbled")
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
            "leads": {pin: vars(lead) for pin, lead in self.leads.items()},
            "first_noise": None if self.first_noise is None else _noise_record(self.first_noise),
            "second_noise": {mode: _noise_record(values) for mode, values in self.second_noise.items()},
            "bare_frequency": None if self.bare_frequency is None else np.asarray(self.bare_frequency).tolist(),
            "bare_admittance": {mode: pack(values) for mode, values in self.bare_admittance.items()},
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
                       leads={pin: Winding(**values) for pin, values in data["leads"].items()},
                       first_noise=None if first is None else _noise_from(first),
                       second_noise={mode: _noise_from(values) for mode, values in data["second_noise"].items()},
                       bare_frequency=data.get("bare_frequency"),
                       bare_admittance={mode: _unpack(values)
                                        for mode, values in data.get("bare_admittance", {}).items()})
        except (KeyError, TypeError, AttributeError, json.JSONDecodeError) as error:
            raise ValueError(f"garbled block record: {error!r}") from None


def _positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and np.isfinite(value) and value > 0)


def _matrix(name, values, count, size):
    values = np.asarray(values, dtype=complex)
    if values.shape != (count, size, size) or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is garbled")
    return values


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
