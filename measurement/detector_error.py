#!/usr/bin/env python3
# ==========================================================================
# detector_error.py  detector reading law and error after offset
# ==========================================================================
"""Reading and error of the trilna power detector.

The tester takes one offset, the ratio k, with RF off at 27 C. Every later
reading is v = (det_ref - det_out) - k (vdd - det_ref), which cancels any
branch mismatch that scales with the load current. The reading is mapped to
output power by

    p = a + b L + c L^2,   L = log10(v / 1 V)

A pure square-law detector gives b = 10 and c = 0. The HBT pair follows
I0(x) - 1, which grows faster than x^2/4 as x nears 2, while the base and
emitter resistances compress it, and the one curvature term takes up what is
left of both over -25 to -10 dBm. The law is linear in its constants, so the
fit is a least-squares solve with no starting guess. An inverse of the I0
characteristic fits the typical corner as closely (both within 0.01 dB) but
needs an iterative fit, so the polynomial was kept.

Every function raises ValueError on missing, empty, non-finite, garbled or
mismatched input rather than returning a number (a missing record file
raises OSError).
"""

import argparse
import json
import os
import sys

import numpy as np

LAW_CONSTANTS = 3
SETTLE_RATIO_MAX = 0.8
SETTLED_VOLTS = 1e-6
RECORD_NAME = "detector_record.txt"
LAW_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir,
                        "model", "detector_law.json")


# --------------------------------------------------------------------------
# Input checks
# --------------------------------------------------------------------------

def _vector(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{name} is text, not numbers")
    try:
        raw = np.asarray(values)
        if raw.dtype.kind not in "iuf":
            raise ValueError(f"holds {raw.dtype} values")
        array = raw.astype(float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _scalar(name, value):
    array = _vector(name, value)
    if array.size != 1:
        raise ValueError(f"{name} must be one number, got {array.size}")
    return float(array[0])


def _same_length(**vectors):
    lengths = {name: vector.size for name, vector in vectors.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


# --------------------------------------------------------------------------
# Offset and reading
# --------------------------------------------------------------------------

def ratio_offset(det_ref, det_out, vdd):
    """k = (det_ref - det_out) / (vdd - det_ref) at 27 C with RF off."""
    det_ref = _scalar("det_ref", det_ref)
    det_out = _scalar("det_out", det_out)
    vdd = _scalar("vdd", vdd)
    drop = vdd - det_ref
    if drop <= 0:
        raise ValueError(f"det_ref ({det_ref} V) is not below vdd ({vdd} V)")
    return (det_ref - det_out) / drop


def reading(det_ref, det_out, vdd, k):
    """v = (det_ref - det_out) - k (vdd - det_ref), element by element.

    det_ref, det_out and vdd are each one number or one list, and lists must
    have equal length. k is one number.
    """
    k = _scalar("k", k)
    arrays = {"det_ref": _vector("det_ref", det_ref),
              "det_out": _vector("det_out", det_out),
              "vdd": _vector("vdd", vdd)}
    lists = {name: array for name, array in arrays.items() if array.size > 1}
    if lists:
        _same_length(**lists)
    det_ref, det_out, vdd = arrays["det_ref"], arrays["det_out"], arrays["vdd"]
    value = (det_ref - det_out) - k * (vdd - det_ref)
    return float(value[0]) if value.size == 1 else value


def settled_reading(means):
    """Final value of a reading that settles as one exponential.

    means holds the reading averaged over three equal, adjacent windows,
    oldest first. Their differences shrink by the same factor q each window,
    so the value still to come is d2 q / (1 - q) (Aitken's extrapolation).
    A reading that moves by at most 1 uV in the last window is returned as
    it stands. One whose differences change sign or do not shrink to below
    0.8 of the one before raises, because it is not settling as one time
    constant.
    """
    means = _vector("means", means)
    if means.size != 3:
        raise ValueError(f"the extrapolation takes three window means, got {means.size}")
    first, second = np.diff(means)
    if abs(second) <= SETTLED_VOLTS:
        return float(means[2])
    ratio = second / first if first != 0 else np.inf
    if not 0 <= ratio <= SETTLE_RATIO_MAX:
        raise ValueError(f"the windows do not settle as one exponential (ratio {ratio:.3g})")
    return float(means[2] + second * ratio / (1 - ratio))


# --------------------------------------------------------------------------
# Reading law
# --------------------------------------------------------------------------

def _log_reading(v):
    v = _vector("v", v)
    if np.any(v <= 0):
        raise ValueError("a reading is zero or negative, below the law's range")
    return np.log10(v)


def _constants(constants):
    constants = _vector("constants", constants)
    if constants.size != LAW_CONSTANTS:
        raise ValueError(f"the law takes {LAW_CONSTANTS} constants, got {constants.size}")
    return constants


def law_dbm(v, constants):
    """Output power in dBm for reading v (V)."""
    a, b, c = _constants(constants)
    scalar_input = np.ndim(v) == 0
    level = _log_reading(v)
    power = a + b * level + c * level**2
    return float(power[0]) if scalar_input else power


def fit_law(v_points, p_dbm_points):
    """Constants (a, b, c) of the law, least squares through the points."""
    level = _log_reading(v_points)
    power = _vector("p_dbm_points", p_dbm_points)
    _same_length(v_points=level, p_dbm_points=power)
    if np.unique(level).size < LAW_CONSTANTS:
        raise ValueError(f"the fit needs at least {LAW_CONSTANTS} distinct readings")
    basis = np.column_stack([np.ones_like(level), level, level**2])
    constants, _, rank, _ = np.linalg.lstsq(basis, power, rcond=None)
    if rank < LAW_CONSTANTS:
        raise ValueError("the readings do not determine the law")
    if not np.all(np.isfinite(constants)):
        raise ValueError("the fit did not converge to finite constants")
    return constants


# --------------------------------------------------------------------------
# Error
# --------------------------------------------------------------------------

def error_max_db(p_out_dbm, readings_dbm):
    """Largest |reading - true output power| in dB."""
    truth = _vector("p_out_dbm", p_out_dbm)
    read = _vector("readings_dbm", readings_dbm)
    _same_length(p_out_dbm=truth, readings_dbm=read)
    return float(np.max(np.abs(read - truth)))


def _fields(name, item, keys):
    if not isinstance(item, dict):
        raise ValueError(f"garbled {name}: {item!r}")
    missing = set(keys) - set(item)
    if missing:
        raise ValueError(f"{name} lacks {sorted(missing)}")
    return [item[key] for key in keys]


def evaluate(data, constants=None):
    """Error, k, readings and law constants of one corner's record.

    Without constants the law is fitted to the record itself, which is how
    the typical corner sets them.
    """
    offset, points = _fields("record", data, ("offset", "points"))
    k = ratio_offset(*_fields("offset", offset, ("det_ref", "det_out", "vdd")))
    if not isinstance(points, list) or not points:
        raise ValueError("points is empty")
    rows = [_fields("point", point, ("p_dbm", "det_ref", "det_out", "vdd")) for point in points]
    power, det_ref, det_out, vdd = (list(column) for column in zip(*rows))
    v = reading(det_ref, det_out, vdd, k)
    if constants is None:
        constants = fit_law(v, power)
    return error_max_db(power, law_dbm(v, constants)), k, v, constants


# --------------------------------------------------------------------------
# Measurement record and command line
# --------------------------------------------------------------------------

def read_record(path):
    """Parse the record a detector bench prints with ngspice "print ... > file".

    Each line is "name = value". The 27 C RF-off point is cal_det_ref,
    cal_det_out and cal_vdd, and power level i is p_dbm<i>, det_ref<i>,
    det_out<i> and vdd<i>, numbered from 0.
    """
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            name = name.strip()
            try:
                if not equals or not name.isidentifier():
                    raise ValueError
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: garbled line {line.strip()!r}") from None
            if name in values:
                raise ValueError(f"{path}:{number}: {name} given twice")
            values[name] = value
    offset = {field: values.pop(f"cal_{field}", None) for field in ("det_ref", "det_out", "vdd")}
    if None in offset.values():
        raise ValueError(f"{path} lacks the 27 C offset point (cal_det_ref, cal_det_out, cal_vdd)")
    points = []
    while f"p_dbm{len(points)}" in values:
        index = len(points)
        point = {field: values.pop(f"{field}{index}", None)
                 for field in ("p_dbm", "det_ref", "det_out", "vdd")}
        missing = [field for field, value in point.items() if value is None]
        if missing:
            raise ValueError(f"{path}: level {index} lacks {missing}")
        points.append(point)
    if values:
        raise ValueError(f"{path}: unexpected entries {sorted(values)}")
    return {"offset": offset, "points": points}


def main(argv=None):
    parser = argparse.ArgumentParser(description="detector error of one corner")
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), RECORD_NAME)
    parser.add_argument("record", nargs="?", default=default,
                        help=f"text record (default: {RECORD_NAME} in $SIGNOFF_DIR)")
    parser.add_argument("--law", help="the three law constants as a JSON list "
                        "(default: the constants of model/detector_law.json)")
    parser.add_argument("--fit", action="store_true",
                        help="fit the law to this record and print its constants")
    args = parser.parse_args(argv)
    data = read_record(args.record)
    if args.fit:
        constants = None
    elif args.law:
        constants = _constants(json.loads(args.law))
    else:
        with open(LAW_FILE) as handle:
            constants = _constants(json.load(handle).get("constants"))
    error, k, _, constants = evaluate(data, constants)
    print(f"k = {k:.6g}")
    print("law = " + json.dumps([round(float(c), 6) for c in constants]))
    print(f"error_max_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
