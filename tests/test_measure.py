# ==========================================================================
# test_measure.py  known answers for the RF measurements
# ==========================================================================

import math

import numpy as np
import pytest

from measurement import measure


# --------------------------------------------------------------------------
# mu
# --------------------------------------------------------------------------

def test_mu_known_answer():
    # S11 = 0.5, S22 = 0.2, S12 = 0.1, S21 = 2: delta = 0.1 - 0.2 = -0.1,
    # |S22 - delta S11*| = |0.2 + 0.05| = 0.25, |S12 S21| = 0.2, mu = 0.75 / 0.45
    value = measure.mu([0.5], [0.1], [2.0], [0.2])
    assert value[0] == pytest.approx(0.75 / 0.45, rel=1e-9)


def test_mu_input_side_not_output_side():
    # swapping S11 and S22 gives the output-side mu', which differs here
    forward = measure.mu([0.5], [0.1], [2.0], [0.2])[0]
    swapped = measure.mu([0.2], [0.1], [2.0], [0.5])[0]
    assert forward == pytest.approx(1.6667, abs=1e-3)
    assert swapped == pytest.approx(0.96 / 0.72, abs=1e-3)      # |0.5 + 0.02| + 0.2


def test_mu_unstable_below_one():
    # |S11| above 1 is a negative input resistance
    assert measure.mu([1.2], [0.0], [1.0], [0.1])[0] < 0


def test_mu_minimum_whichever_order():
    low = (0.9, 0.05, 3.0, 0.3)
    high = (0.1, 0.01, 1.0, 0.1)
    for first, second in ((low, high), (high, low)):
        values = measure.mu(*[[first[i], second[i]] for i in range(4)])
        assert np.min(values) == pytest.approx(measure.mu(*[[x] for x in low])[0])


def test_mu_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.mu([0.5, 0.4], [0.1], [2.0], [0.2])
    with pytest.raises(ValueError):
        measure.mu([], [], [], [])
    with pytest.raises(ValueError):
        measure.mu([math.nan], [0.1], [2.0], [0.2])
    with pytest.raises(ValueError):
        measure.mu(None, [0.1], [2.0], [0.2])


# --------------------------------------------------------------------------
# noise figure
# --------------------------------------------------------------------------

def test_added_noise_figure_known_answer():
    # amplifier noise equal to the source's doubles the noise power: 3.01 dB
    source = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * 50)
    assert measure.added_noise_figure_db([0.0])[0] == pytest.approx(0.0, abs=1e-12)
    assert measure.added_noise_figure_db([source])[0] == pytest.approx(3.0103, abs=1e-4)
    # density, not power: twice the density is F = 5
    assert measure.added_noise_figure_db([2 * source])[0] == pytest.approx(6.9897, abs=1e-4)
    # the same density against 100 ohm is half the noise power
    assert measure.added_noise_figure_db([source], 100.0)[0] == pytest.approx(1.7609, abs=1e-4)


def test_added_noise_figure_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.added_noise_figure_db([])
    with pytest.raises(ValueError):
        measure.added_noise_figure_db([-1e-9])
    with pytest.raises(ValueError):
        measure.added_noise_figure_db([math.nan])
    with pytest.raises(ValueError):
        measure.added_noise_figure_db([1e-9], 0.0)


# --------------------------------------------------------------------------
# band and point selection
# --------------------------------------------------------------------------

def test_band_and_at():
    frequency = np.array([20e9, 24e9, 27e9, 30e9, 33e9])
    values = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert list(measure.band(frequency, values, 24e9, 30e9)) == [2.0, 3.0, 4.0]
    assert measure.at(frequency, values, 30e9) == 4.0
    with pytest.raises(ValueError):
        measure.at(frequency, values, 28.5e9)
    with pytest.raises(ValueError):
        measure.band(frequency, values, 40e9, 50e9)


# --------------------------------------------------------------------------
# driving-point impedance
# --------------------------------------------------------------------------

SWEEP = np.linspace(1e9, 60e9, 119)


def dip(depth, centre, width=2e9):
    return depth * np.exp(-((SWEEP - centre) / width) ** 2)


def test_least_real_part_known_answer():
    # 20 ohm less a 25 ohm dip at 37 GHz is -5 ohm there; the reactance
    # dips to -100 ohm at 12 GHz, where the real part is still 20 ohm
    impedance = 20 - dip(25, 37e9) - 1j * dip(100, 12e9)
    value, frequency = measure.least_real_part(SWEEP, impedance, 1e9, 60e9)
    assert value == pytest.approx(-5.0, abs=1e-9)
    assert frequency == pytest.approx(37e9, rel=1e-12)


def test_least_real_part_reads_only_the_band():
    # a deeper dip at 55 GHz lies outside 1 to 50 GHz
    impedance = 20 - dip(25, 37e9) - dip(40, 55e9) + 5j
    assert measure.least_real_part(SWEEP, impedance, 1e9, 50e9) == pytest.approx((-5.0, 37e9), abs=1e-3)
    assert measure.least_real_part(SWEEP, impedance, 1e9, 60e9) == pytest.approx((-20.0, 55e9), abs=1e-3)


def test_least_real_part_whichever_order():
    shallow_first = 20 - dip(23, 10e9) - dip(27, 40e9)
    deep_first = 20 - dip(27, 10e9) - dip(23, 40e9)
    assert measure.least_real_part(SWEEP, shallow_first, 1e9, 60e9) == pytest.approx((-7.0, 40e9), abs=1e-3)
    assert measure.least_real_part(SWEEP, deep_first, 1e9, 60e9) == pytest.approx((-7.0, 10e9), abs=1e-3)


def test_least_real_part_rejects_missing_or_garbled():
    impedance = 20 - dip(25, 37e9)
    with pytest.raises(ValueError):
        measure.least_real_part(SWEEP, None, 1e9, 60e9)
    with pytest.raises(ValueError):
        measure.least_real_part([], [], 1e9, 60e9)
    with pytest.raises(ValueError):
        measure.least_real_part(SWEEP, impedance[:-1], 1e9, 60e9)
    with pytest.raises(ValueError):
        measure.least_real_part(SWEEP, np.where(SWEEP > 30e9, np.nan, impedance), 1e9, 60e9)
    with pytest.raises(ValueError):
        measure.least_real_part(SWEEP[:99], impedance[:99], 1e9, 60e9)      # stops at 50 GHz
    with pytest.raises(ValueError):
        measure.least_real_part(SWEEP, np.zeros(119, dtype=complex), 1e9, 60e9)
    with pytest.raises(ValueError):
        measure.least_real_part(SWEEP, ["garbled"] * 119, 1e9, 60e9)
    with pytest.raises(ValueError):
        measure.least_real_part(SWEEP, impedance, 60e9, 1e9)


# --------------------------------------------------------------------------
# settle error
# --------------------------------------------------------------------------

def tone(amplitude_of_time, frequency=28e9, stop=20e-9, points_per_cycle=40):
    time = np.arange(0, stop, 1 / frequency / points_per_cycle)
    return time, amplitude_of_time(time) * np.sin(2 * np.pi * frequency * time)


def test_settle_error_known_answer():
    # amplitude 0.5 before 10 ns and 1.0 after: 6.02 dB before, 0 after
    time, voltage = tone(lambda t: np.where(t < 10e-9, 0.5, 1.0))
    assert measure.settle_error_db(time, voltage, 28e9, 10.1e-9, 1.0) == pytest.approx(0.0, abs=0.01)
    assert measure.settle_error_db(time, voltage, 28e9, 2e-9, 1.0) == pytest.approx(6.02, abs=0.02)


def test_settle_error_catches_late_droop_and_overshoot():
    # worst cycle anywhere after the check time, above or below the final value
    droop, voltage = tone(lambda t: np.where(t > 15e-9, 0.8, 1.0))
    assert measure.settle_error_db(droop, voltage, 28e9, 5e-9, 1.0) == pytest.approx(1.94, abs=0.02)
    peak, voltage = tone(lambda t: np.where((t > 6e-9) & (t < 7e-9), 1.26, 1.0))
    assert measure.settle_error_db(peak, voltage, 28e9, 5e-9, 1.0) == pytest.approx(2.01, abs=0.02)


def test_settle_error_rejects_bad_input():
    time, voltage = tone(lambda t: np.ones_like(t))
    with pytest.raises(ValueError):
        measure.settle_error_db(time, voltage, 28e9, 30e-9, 1.0)      # after the record
    with pytest.raises(ValueError):
        measure.settle_error_db(time, voltage, 28e9, 5e-9, 0.0)
    with pytest.raises(ValueError):
        measure.settle_error_db(time[::-1], voltage, 28e9, 5e-9, 1.0)
    with pytest.raises(ValueError):
        measure.settle_error_db(time, voltage[:-3], 28e9, 5e-9, 1.0)
    with pytest.raises(ValueError):
        measure.settle_error_db(time[::20], voltage[::20], 28e9, 5e-9, 1.0)   # too sparse


# --------------------------------------------------------------------------
# window mean
# --------------------------------------------------------------------------

def ramp_table():
    # 0 to 1 over 10 ns, on uneven steps
    time = np.sort(np.concatenate([np.linspace(0.0, 10e-9, 1001), [9.3e-9, 9.31e-9, 9.33e-9]]))
    return {"time": time, "x": time / 10e-9}


def test_window_mean_known_answer():
    # a ramp's mean over a window is its value at the window's centre
    table = ramp_table()
    assert measure.window_mean(table, "x", 10e-9, 1e-9) == pytest.approx(0.95, abs=1e-3)
    assert measure.window_mean(table, "x", 10e-9, 2e-9) == pytest.approx(0.90, abs=1e-3)
    assert measure.window_mean(table, "x", 5e-9, 2e-9) == pytest.approx(0.40, abs=1e-3)


def test_window_mean_weights_by_time():
    # the extra points near 9.3 ns must not pull the mean towards them
    table = ramp_table()
    time = table["time"][table["time"] >= 9e-9 - 1e-15]
    expected = (time[0] + time[-1]) / 2 / 10e-9
    assert measure.window_mean(table, "x", 10e-9, 1e-9) == pytest.approx(expected, abs=1e-12)


def test_window_mean_rejects_bad_input():
    table = ramp_table()
    with pytest.raises(ValueError):
        measure.window_mean(table, "x", 10e-9, 1e-11)                   # two points
    with pytest.raises(ValueError):
        measure.window_mean(table, "x", 30e-9, 1e-9)                    # after the record
    with pytest.raises(ValueError):
        measure.window_mean(table, "y", 10e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.window_mean({"x": table["x"]}, "x", 10e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.window_mean(table, "x", 10e-9, 0.0)
    with pytest.raises(ValueError):
        measure.window_mean({"time": table["time"], "x": table["x"][:-3]}, "x", 10e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.window_mean({"time": table["time"], "x": np.where(table["x"] > 0.99, np.nan, table["x"])},
                            "x", 10e-9, 1e-9)


# --------------------------------------------------------------------------
# wrdata files
# --------------------------------------------------------------------------

def test_read_table(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text(" frequency s_2_1 s_2_1\n 1e9 0.5 -0.25\n 2e9 1.0 0.0\n")
    table = measure.read_table(path, ["frequency", "s_2_1", "s_2_1_imag"])
    assert measure.complex_column(table, "s_2_1")[0] == pytest.approx(0.5 - 0.25j)


def test_read_table_rejects_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    with pytest.raises(ValueError):
        measure.read_table(path, ["frequency"])                       # missing
    path.write_text(" frequency gain\n 1e9 abc\n")
    with pytest.raises(ValueError):
        measure.read_table(path, ["frequency", "gain"])                # unparsed
    path.write_text(" frequency gain\n 1e9 1.0 2.0\n")
    with pytest.raises(ValueError):
        measure.read_table(path, ["frequency", "gain"])                # extra field
    path.write_text(" frequency gain\n 1e9 1.0\n")
    with pytest.raises(ValueError):
        measure.read_table(path, ["frequency", "loss"])                # no such column
    path.write_text(" frequency gain\n")
    with pytest.raises(ValueError):
        measure.read_table(path, ["frequency", "gain"])                # no rows


# --------------------------------------------------------------------------
# compression
# --------------------------------------------------------------------------

def test_fundamental_amplitude_known_answer():
    time, voltage = tone(lambda t: 0.3 + 0 * t, stop=2e-9, points_per_cycle=64)
    voltage = voltage + 0.1 * np.sin(2 * np.pi * 56e9 * time) + 0.05
    assert measure.fundamental_amplitude(time, voltage, 28e9, 0.2e-9, 1.8e-9) == pytest.approx(0.3, rel=2e-3)


def test_compression_point_known_answer():
    # gain 20 dB, falling 0.5 dB per dB above -20 dBm in: -1 dB at -18 dBm in, +1 dBm out
    pin = np.arange(-30.0, -10.0, 1.0)
    pout = pin + 20 - 0.5 * np.clip(pin + 20, 0, None)
    assert measure.compression_point(pin, pout) == pytest.approx(1.0, abs=1e-9)
    assert measure.dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)


def test_compression_point_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.compression_point([-30, -20, -10], [-10, 0, 10])          # never compresses
    with pytest.raises(ValueError):
        measure.compression_point([-10, -20, -30], [5, 0, -10])           # falling input
    with pytest.raises(ValueError):
        measure.compression_point([-30, -20], [-10, 0])                   # too few


def test_cycle_amplitude_does_not_depend_on_sampling():
    # 14 points a cycle with a phase that keeps the samples off the peaks
    time = np.arange(0, 2e-9, 1 / 28e9 / 14) + 0.3e-12
    voltage = 0.2 + 0.08 * np.sin(2 * np.pi * 28e9 * time + 0.11)
    _, amplitudes = measure.cycle_amplitude(time, voltage, 28e9)
    assert np.allclose(amplitudes, 0.08, rtol=1e-6)


# --------------------------------------------------------------------------
# model against transistors
# --------------------------------------------------------------------------

def test_largest_difference_known_answer():
    model = {"wb": 26.0, "lb": 17.2, "hb": 21.4}
    reference = {"wb": 25.9, "lb": 17.5, "hb": 21.4}
    assert measure.largest_difference(model, reference) == pytest.approx(0.3, abs=1e-12)


def test_largest_difference_whichever_order_and_sign():
    small = {"wb": 20.0, "lb": 10.0}
    large = {"wb": 20.4, "lb": 8.0}
    assert measure.largest_difference(small, large) == pytest.approx(2.0, abs=1e-12)
    assert measure.largest_difference(large, small) == pytest.approx(2.0, abs=1e-12)
    assert measure.largest_difference({"lb": 8.0, "wb": 20.4},
                                      {"wb": 20.0, "lb": 10.0}) == pytest.approx(2.0, abs=1e-12)


def test_largest_difference_rejects_missing_or_garbled():
    with pytest.raises(ValueError):
        measure.largest_difference({"wb": 20.0}, {"wb": 20.0, "lb": 10.0})
    with pytest.raises(ValueError):
        measure.largest_difference({}, {})
    with pytest.raises(ValueError):
        measure.largest_difference({"wb": float("nan")}, {"wb": 20.0})
    with pytest.raises(ValueError):
        measure.largest_difference({"wb": "garbled"}, {"wb": 20.0})
