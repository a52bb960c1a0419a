# ==========================================================================
# test_detector_error.py  detector offset, reading law and error
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import detector_error as de  # noqa: E402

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
