# ==========================================================================
# test_detector_error.py  detector offset, reading law and error
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import det  # noqa: E402
from measurement import detector_error as de  # noqa: E402

VDD = 2.0
DET_REF = 1.50
DET_OUT = 1.48

# square-law points, 3 dB apart: v doubles with each step
LAW = (20.0, 10.0, 0.0)
V_POINTS = [0.01, 0.02, 0.04, 0.08]
P_POINTS = [0.0, 3.0103, 6.0206, 9.0309]


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_ratio_offset_known_answer():
    assert de.ratio_offset(DET_REF, DET_OUT, VDD) == pytest.approx(0.04, abs=1e-12)


def test_ratio_offset_swapped_pins_differ():
    swapped = de.ratio_offset(DET_OUT, DET_REF, VDD)
    assert swapped == pytest.approx(-0.02 / 0.52, abs=1e-12)
    assert abs(swapped - 0.04) > 0.05


def test_reading_known_answer():
    k = de.ratio_offset(DET_REF, DET_OUT, VDD)
    # RF on: det_out falls by 10 mV more than the offset
    assert de.reading(DET_REF, 1.47, VDD, k) == pytest.approx(0.010, abs=1e-12)


def test_reading_removes_offset_that_scales_with_load():
    k = de.ratio_offset(DET_REF, DET_OUT, VDD)
    # both branches' drops grow by 1.5 at another temperature, RF off
    hot_ref = VDD - 1.5 * (VDD - DET_REF)
    hot_out = VDD - 1.5 * (VDD - DET_OUT)
    assert de.reading(hot_ref, hot_out, VDD, k) == pytest.approx(0.0, abs=1e-12)


def test_reading_catches_swap_and_sign():
    k = de.ratio_offset(DET_REF, DET_OUT, VDD)
    right = de.reading(DET_REF, 1.47, VDD, k)
    assert de.reading(1.47, DET_REF, VDD, k) < 0 < right
    assert de.reading(DET_REF, 1.47, VDD, -k) == pytest.approx(0.050, abs=1e-12)


def test_reading_lists():
    values = de.reading([1.5, 1.5], [1.48, 1.46], [2.0, 2.0], 0.0)
    assert np.allclose(values, [0.02, 0.04], atol=1e-12)


def test_law_known_answer():
    assert de.law_dbm(0.01, LAW) == pytest.approx(0.0, abs=1e-12)
    assert de.law_dbm(0.1, (1.0, 10.0, 2.0)) == pytest.approx(1.0 - 10.0 + 2.0, abs=1e-12)


def test_law_doubling_adds_3_db():
    assert de.law_dbm(0.02, LAW) - de.law_dbm(0.01, LAW) == pytest.approx(3.0103, abs=1e-4)


def test_fit_recovers_constants():
    constants = de.fit_law(V_POINTS, P_POINTS)
    assert np.allclose(constants, LAW, atol=1e-3)
    assert np.allclose(de.law_dbm(V_POINTS, constants), P_POINTS, atol=1e-3)


def test_fit_recovers_curvature():
    truth = (-3.3, 9.9, -0.4)
    v = np.array([0.006, 0.013, 0.026, 0.052, 0.105, 0.21])
    constants = de.fit_law(v, de.law_dbm(v, truth))
    assert np.allclose(constants, truth, atol=1e-9)


def test_error_known_answer():
    assert de.error_max_db([-25.0, -10.0], [-24.6, -10.3]) == pytest.approx(0.4, abs=1e-12)


def test_error_same_whichever_position_holds_the_worst():
    truth = [-25.0, -20.0, -15.0, -10.0]
    worst_first = [-26.5, -20.1, -15.2, -9.9]
    worst_last = [-25.1, -20.1, -15.2, -8.5]
    assert de.error_max_db(truth, worst_first) == pytest.approx(1.5, abs=1e-12)
    assert de.error_max_db(truth, worst_last) == pytest.approx(1.5, abs=1e-12)
    assert de.error_max_db(truth[::-1], worst_first[::-1]) == pytest.approx(1.5, abs=1e-12)


def test_error_counts_a_low_reading_as_much_as_a_high_one():
    assert de.error_max_db([0.0, 0.0], [0.7, -0.9]) == pytest.approx(0.9, abs=1e-12)
    assert de.error_max_db([0.0, 0.0], [-0.9, 0.7]) == pytest.approx(0.9, abs=1e-12)


def test_evaluate_record():
    k = de.ratio_offset(DET_REF, DET_OUT, VDD)
    points = [{"p_dbm": p, "det_ref": DET_REF, "vdd": VDD,
               "det_out": DET_REF - k * (VDD - DET_REF) - v}
              for v, p in zip(V_POINTS, P_POINTS)]
    record = {"offset": {"det_ref": DET_REF, "det_out": DET_OUT, "vdd": VDD},
              "points": points}
    error, k_found, _, _ = de.evaluate(record, LAW)
    assert k_found == pytest.approx(0.04, abs=1e-12)
    assert error < 1e-3


def test_settled_reading_known_answer():
    # each window closes half the gap that is left, so 0.125 V is still to come
    assert de.settled_reading([0.5, 0.75, 0.875]) == pytest.approx(1.0, abs=1e-12)


def test_settled_reading_of_window_means_either_direction():
    tau, width, final = 3.4e-9, 2e-9, 0.08
    time = np.linspace(0.0, 3 * width, 30001)
    for start in (0.02, 0.3):
        wave = final + (start - final) * np.exp(-(time + 1e-9) / tau)
        means = [np.trapezoid(wave[part], time[part]) / width
                 for part in (time <= width,
                              (time >= width) & (time <= 2 * width),
                              time >= 2 * width)]
        assert abs(means[2] - final) > 1e-3
        assert de.settled_reading(means) == pytest.approx(final, abs=1e-9)


def test_settled_reading_that_no_longer_moves():
    assert de.settled_reading([0.05, 0.05, 0.05]) == pytest.approx(0.05, abs=1e-15)
    assert de.settled_reading([0.05, 0.0500004, 0.0500005]) == pytest.approx(0.0500005, abs=1e-15)


@pytest.mark.parametrize("means", [
    [0.0, 0.1, 0.19],
    [0.0, 0.1, 0.05],
    [0.0, 0.1, 0.3],
    [0.1, 0.1, 0.2],
    [0.5, 0.75],
    [0.5, 0.75, 0.875, 0.9375],
    [0.5, math.nan, 0.875],
    "0.5 0.75 0.875",
    None,
])
def test_settled_reading_rejects(means):
    with pytest.raises(ValueError):
        de.settled_reading(means)


# --------------------------------------------------------------------------
# Bad input must raise
# --------------------------------------------------------------------------

@pytest.mark.parametrize("args", [
    (None, DET_OUT, VDD),
    (DET_REF, math.nan, VDD),
    (DET_REF, DET_OUT, "2.0 V"),
    ([], DET_OUT, VDD),
    ([1.5, 1.6], DET_OUT, VDD),
    (DET_REF, DET_OUT, DET_REF),
    (True, DET_OUT, VDD),
])
def test_ratio_offset_rejects(args):
    with pytest.raises(ValueError):
        de.ratio_offset(*args)


@pytest.mark.parametrize("args", [
    (DET_REF, DET_OUT, VDD, None),
    (DET_REF, None, VDD, 0.0),
    ([1.5, 1.5, 1.5], [1.48, 1.46], VDD, 0.0),
    ([1.5, math.inf], [1.48, 1.46], VDD, 0.0),
    ([[1.5], [1.5]], [1.48, 1.46], VDD, 0.0),
    ([1.5, "x"], [1.48, 1.46], VDD, 0.0),
    (DET_REF, DET_OUT, VDD, [0.1, 0.2]),
])
def test_reading_rejects(args):
    with pytest.raises(ValueError):
        de.reading(*args)


@pytest.mark.parametrize("v, constants", [
    (None, LAW),
    ([], LAW),
    ([0.01, math.nan], LAW),
    ([0.01, 0.0], LAW),
    ([0.01, -0.02], LAW),
    (0.01, (1.0, 2.0)),
    (0.01, None),
    ("0.01", LAW),
])
def test_law_rejects(v, constants):
    with pytest.raises(ValueError):
        de.law_dbm(v, constants)


@pytest.mark.parametrize("v, p", [
    (V_POINTS, P_POINTS[:3]),
    (V_POINTS[:2], P_POINTS[:2]),
    ([0.01, 0.01, 0.01], [0.0, 0.0, 0.0]),
    (None, P_POINTS),
    (V_POINTS, []),
    (V_POINTS, [0.0, math.nan, 6.0, 9.0]),
])
def test_fit_rejects(v, p):
    with pytest.raises(ValueError):
        de.fit_law(v, p)


@pytest.mark.parametrize("truth, read", [
    ([], []),
    (None, [0.0]),
    ([0.0, 1.0], [0.0]),
    ([0.0, math.nan], [0.0, 1.0]),
    ([0.0, 1.0], "0.0 1.0"),
    ([0.0, 1.0], [True, False]),
    ([0.0, 1.0], [0.5, [1.0]]),
    ([0.0, 1.0], [0.5, "1.0"]),
    ([0.0, 1.0], [0.5, None]),
])
def test_error_rejects(truth, read):
    with pytest.raises(ValueError):
        de.error_max_db(truth, read)


@pytest.mark.parametrize("record", [
    None,
    {"points": []},
    {"offset": {"det_ref": DET_REF, "det_out": DET_OUT, "vdd": VDD}, "points": []},
    {"offset": {"det_ref": DET_REF, "det_out": DET_OUT, "vdd": VDD},
     "points": [{"p_dbm": -20.0, "det_ref": DET_REF, "vdd": VDD}]},
    {"offset": {"det_ref": DET_REF, "det_out": DET_OUT, "vdd": VDD}, "points": ["garbled"]},
])
def test_evaluate_rejects(record):
    with pytest.raises(ValueError):
        de.evaluate(record, LAW)


# --------------------------------------------------------------------------
# Bench record
# --------------------------------------------------------------------------

RECORD = """cal_det_ref = 1.5
cal_det_out = 1.48
cal_vdd = 2.0
p_dbm0 = 0.0
det_ref0 = 1.5
det_out0 = 1.47
vdd0 = 2.0
p_dbm1 = 3.0103
det_ref1 = 1.5
det_out1 = 1.46
vdd1 = 2.0
p_dbm2 = 6.0206
det_ref2 = 1.5
det_out2 = 1.44
vdd2 = 2.0
p_dbm3 = 9.0309
det_ref3 = 1.5
det_out3 = 1.40
vdd3 = 2.0
"""


def test_record_known_answer(tmp_path):
    path = tmp_path / de.RECORD_NAME
    path.write_text(RECORD)
    error, k, v, _ = de.evaluate(de.read_record(path), LAW)
    assert k == pytest.approx(0.04, abs=1e-12)
    assert np.allclose(v, V_POINTS, atol=1e-12)
    assert error < 1e-3


@pytest.mark.parametrize("text", [
    "",
    RECORD.replace("cal_det_out = 1.48\n", ""),
    RECORD.replace("det_out2 = 1.44", "det_out2 = nonsense"),
    RECORD.replace("det_out2 = 1.44\n", ""),
    RECORD + "cal_vdd = 2.0\n",
    RECORD + "gain = 1.0\n",
    RECORD + "p_dbm5 = -20.0\n",
    RECORD + "det_out4 1.40\n",
])
def test_record_rejects(tmp_path, text):
    path = tmp_path / de.RECORD_NAME
    path.write_text(text)
    with pytest.raises(ValueError):
        de.evaluate(de.read_record(path), LAW)


def test_record_missing_file(tmp_path):
    with pytest.raises(OSError):
        de.read_record(tmp_path / "absent.txt")


# --------------------------------------------------------------------------
# Bench analysis of det.py
# --------------------------------------------------------------------------

BENCH_LAW = (0.0, 10.0, 0.0)
BENCH_K = 0.04
BENCH_STEP_POINTS = 40


def bench_files(folder, readings=None, columns=None, amplitudes=None, tau=0.0):
    """calibration.txt and steps.txt of a run whose readings and powers are known.

    With the law 10 log10(v / 1 V) dBm, each step's reading is set to the
    value the law maps to its output power, unless readings says otherwise.
    With tau, each step's reading settles from the last one with that time
    constant, as behind the detector filter.
    """
    names = columns or list(det.COLUMNS.values())
    power = np.array(det.TARGET_DBM)
    if amplitudes is None:
        amplitudes = np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
    if readings is None:
        readings = 10 ** (power / 10)

    # det_ref 1.5 V, det_out 1.48 V, vdd 2.0 V, so k = 0.04
    calibration_time = np.linspace(0.0, 40e-9, 801)
    lines = [" ".join(["time"] + names)]
    lines += [f"{t:.6e} 1.48 1.5 2.0" for t in calibration_time]
    (folder / "calibration.txt").write_text("\n".join(lines) + "\n")

    stop = len(power) * det.STEP
    time = np.arange(0.0, stop + 1e-15, 1.0 / (det.TONE * BENCH_STEP_POINTS))
    # each step's level starts 50 ps into it, as in the deck's source
    index = np.clip(((time - 0.05e-9) / det.STEP).astype(int), 0, len(power) - 1)
    rfout = np.asarray(amplitudes)[index] * np.sin(2 * np.pi * det.TONE * time)
    levels = np.asarray(readings)[index]
    if tau:
        start = index * det.STEP + 0.05e-9
        before = np.concatenate([[0.0], np.asarray(readings)[:-1]])[index]
        levels = np.where(time < start, before,
                          levels + (before - levels) * np.exp(-np.clip(time - start, 0, None) / tau))
    det_out = 1.5 - BENCH_K * 0.5 - levels
    lines = [" ".join(["time", "v(rfout)"] + names + ["v(amp)"])]
    lines += [f"{t:.9e} {r:.9e} {o:.9e} 1.5 2.0 0.0" for t, r, o in zip(time, rfout, det_out)]
    (folder / "steps.txt").write_text("\n".join(lines) + "\n")
    return power


def test_bench_known_answer(tmp_path):
    power = bench_files(tmp_path)
    result = det.analyse(tmp_path, BENCH_LAW)
    assert result["k"] == pytest.approx(BENCH_K, abs=1e-12)
    assert np.allclose(result["power"], power, atol=0.01)
    assert np.allclose(result["readings"], 10 ** (power / 10), rtol=1e-9)
    assert result["error_max_db"] < 0.01


def test_bench_extrapolates_settling_steps(tmp_path):
    power = bench_files(tmp_path, tau=3.4e-9)
    steps = det.measure.read_table(tmp_path / "steps.txt", ["time", det.COLUMNS["det_out"]])
    end = steps["time"] <= det.STEP
    # the first step is still 3 % short of its final reading at its end
    assert 1.5 - BENCH_K * 0.5 - steps[det.COLUMNS["det_out"]][end][-1] < 0.97 * 10 ** (power[0] / 10)
    result = det.analyse(tmp_path, BENCH_LAW)
    assert np.allclose(result["readings"], 10 ** (power / 10), rtol=1e-3)
    assert result["error_max_db"] < 0.01


def test_bench_error_of_one_low_step(tmp_path):
    readings = 10 ** (np.array(det.TARGET_DBM) / 10)
    readings[2] /= 2
    bench_files(tmp_path, readings=readings)
    assert det.analyse(tmp_path, BENCH_LAW)["error_max_db"] == pytest.approx(3.0103, abs=0.01)


def test_bench_worst_step_whichever_end(tmp_path):
    base = 10 ** (np.array(det.TARGET_DBM) / 10)
    for worst, other in ((0, -1), (-1, 0)):
        readings = base.copy()
        readings[worst] *= 10 ** (1.2 / 10)
        readings[other] *= 10 ** (-0.5 / 10)
        bench_files(tmp_path, readings=readings)
        assert det.analyse(tmp_path, BENCH_LAW)["error_max_db"] == pytest.approx(1.2, abs=0.01)


def test_bench_power_from_fundamental(tmp_path):
    # 0.2 dB more power at every step, so the law reads 0.2 dB low
    power = np.array(det.TARGET_DBM)
    amplitudes = 10 ** (0.2 / 20) * np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
    bench_files(tmp_path, amplitudes=amplitudes)
    result = det.analyse(tmp_path, BENCH_LAW)
    assert np.allclose(result["power"], power + 0.2, atol=0.01)
    assert result["error_max_db"] == pytest.approx(0.2, abs=0.01)


def test_bench_drops_steps_outside_the_range(tmp_path):
    # 1 dB more power pushes the top step above -10 dBm, which leaves four
    power = np.array(det.TARGET_DBM)
    bench_files(tmp_path, amplitudes=10 ** (1 / 20) * np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10)))
    result = det.analyse(tmp_path, BENCH_LAW)
    assert np.allclose(result["power"], power[:4] + 1.0, atol=0.01)
    assert result["error_max_db"] == pytest.approx(1.0, abs=0.01)


def test_bench_rejects_too_few_steps_in_range(tmp_path):
    power = np.array(det.TARGET_DBM)
    bench_files(tmp_path, amplitudes=2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10)))
    with pytest.raises(ValueError):
        det.analyse(tmp_path, BENCH_LAW)


def test_bench_swapped_pins_fail(tmp_path):
    names = list(det.COLUMNS.values())
    bench_files(tmp_path, columns=[names[1], names[0], names[2]])
    with pytest.raises(ValueError):
        det.analyse(tmp_path, BENCH_LAW)


@pytest.mark.parametrize("damage", ["no steps", "no calibration", "garbled", "short", "column"])
def test_bench_rejects(tmp_path, damage):
    bench_files(tmp_path)
    steps = tmp_path / "steps.txt"
    if damage == "no steps":
        steps.unlink()
    elif damage == "no calibration":
        (tmp_path / "calibration.txt").unlink()
    elif damage == "garbled":
        lines = steps.read_text().splitlines()
        lines[500] = lines[500].replace(" ", " x", 1)
        steps.write_text("\n".join(lines) + "\n")
    elif damage == "short":
        lines = steps.read_text().splitlines()
        steps.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    elif damage == "column":
        steps.write_text(steps.read_text().replace("v(xdet.reference_out)", "v(det_ref)", 1))
    with pytest.raises(ValueError):
        det.analyse(tmp_path, BENCH_LAW)
