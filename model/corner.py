# ==========================================================================
# corner.py  the model's figures of one corner from its block figures
# ==========================================================================

import numpy as np

from measurement import detector_error, measure
from model import amplifier, coils, load, noise

SOURCE_RESISTANCE = 50.0

# self-test: the top bench's 30 GHz tone, and the tester's threshold 5 dB
# under the wideband reading
SELFTEST_FREQUENCY = 30e9
SELFTEST_DBM       = -42.0
THRESHOLD_DB       = 5.0


def output_load(figures):
    """The mixer's input and the detector's tap on rfout."""
    resistance, capacitance = coils.mixer_load()
    return amplifier.mixer_admittance(figures.frequency, resistance, capacitance) + figures.detector_admittance


def with_leads(figures, transformer):
    """The coils behind the core's leads that the block simulation held."""
    return transformer.with_leads(figures.leads.values())


def stages(figures, transformer, mode):
    return amplifier.stages(figures.admittance[mode], with_leads(figures, transformer), figures.frequency,
                            output_load(figures), SOURCE_RESISTANCE)


def gains(figures, transformer):
    """S21 in dB of each mode on the block frequencies."""
    return {mode: amplifier.gain_db(stages(figures, transformer, mode)["s21"]) for mode in amplifier.MODES}


def input_match(figures, transformer, mode):
    return amplifier.s11(figures.admittance[mode], with_leads(figures, transformer), figures.frequency,
                         output_load(figures), SOURCE_RESISTANCE)


def noise_figures(figures, transformer):
    """NF in dB of each mode, by Friis from the two stages' noise parameters."""
    if figures.first_noise is None or not figures.second_noise:
        raise ValueError("the block figures hold no noise parameters")
    load_coils = with_leads(figures, transformer)
    result = {}
    for mode in amplifier.MODES:
        chain = stages(figures, transformer, mode)
        port = amplifier.LOAD.index(amplifier.PORTS.index(amplifier.MODE_PORT[mode]))
        ports = chain["port_admittance"]
        second = figures.second_noise[mode]
        if port == 0:
            # the input stage's own noise current flowed into p1 in the
            # second stage's runs; it belongs to the first stage
            source = np.full(len(figures.frequency), SOURCE_RESISTANCE + 0j)
            second = second.less_current(figures.first_noise.equivalent(source)
                                         * np.abs(chain["norton"][:, 0]) ** 2)
        factor = noise.noise_figure(figures.first_noise, second, chain["norton"],
                                    load.coil_admittance(load_coils, figures.frequency) + ports,
                                    port, ports[:, port, port], load_coils, figures.frequency,
                                    figures.temperature, SOURCE_RESISTANCE)
        result[mode] = noise.factor_db(factor)
    return result


def load_resonances(figures, transformer, mode, frequency=28e9):
    """Poles and zeros of Z11 in Hz, closed form, with the port
    capacitances of the mode at frequency.

    The leads add their inductance to the winding they are in series with,
    uncoupled, so the couplings fall by sqrt(L / (L + L_leads)) at each end.
    """
    load_coils = with_leads(figures, transformer)
    ports = stages(figures, transformer, mode)["port_admittance"]
    capacitance = load.tank_capacitance(measure.at(figures.frequency, ports, frequency), frequency, load_coils)
    own = np.array([transformer.windings[name].inductance for name in load.WINDINGS])
    inductance = own + [load.series_inductance(load_coils, name) for name in load.WINDINGS]
    scale = np.sqrt(own / inductance)
    coupling = [transformer.coupling("l1", other) * scale[0] * scale[index]
                for index, other in ((1, "l2"), (2, "l3"))]
    return load.poles_and_zeros(inductance, coupling, capacitance)


def detector_errors(figures, levels_dbm, constants):
    """Reading in V and error in dB of the fixed law, at 28 GHz."""
    readings = figures.detector.reading(levels_dbm)
    return readings, detector_error.law_dbm(readings, constants) - np.asarray(levels_dbm)


def selftest(figures, mode_gains, constants):
    """Each mode's output power, reading, the threshold, and the margin in
    the law's dB, for the 30 GHz tone."""
    scale = figures.tap_scale(SELFTEST_FREQUENCY)
    power = {mode: SELFTEST_DBM + float(measure.at(figures.frequency, mode_gains[mode], SELFTEST_FREQUENCY))
             for mode in amplifier.MODES}
    readings = {mode: figures.detector.reading(power[mode], scale) for mode in amplifier.MODES}
    threshold = readings["wb"] * 10 ** (-THRESHOLD_DB / 10)
    return {mode: {"output_dbm": power[mode], "reading": readings[mode], "threshold": threshold,
                   "margin_db": detector_error.law_dbm(readings[mode], constants)
                   - detector_error.law_dbm(threshold, constants)}
            for mode in amplifier.MODES}
