#!/usr/bin/env python3
# ==========================================================================
# det.py  detector reading against output power, whole amplifier
# ==========================================================================
"""Command bench of the detector rows.

One ngspice run holds one mismatch draw: the tester's ratio offset at 27 C
with the tone off, then a stepped 28 GHz tone at the corner's temperature.
The reading of each step goes through the fixed reading law of
model/detector_law.json and is compared with the power that the
amplifier delivers into the mixer's 50 ohm.

    det.py          bench run, inside signoff
    det.py --fit    sets the law's constants from this run (typical corner);
                    TRILNA_DET_FIT=1 does the same under signoff sim
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import detector_error  # noqa: E402
import measure         # noqa: E402

LAW_FILE   = ROOT / "model" / "detector_law.json"
TONE       = 28e9
STEP       = 15e-9
WINDOW     = 3e-9
LOW_DBM    = -25.0
HIGH_DBM   = -10.0
MIN_POINTS = 4

# output power aimed at in each step, dBm. The run first takes the small-signal
# gain at 28 GHz and sets the source from it, so the steps land in the range
# at every corner. Each step is 4.4 time constants of the detector filter.
TARGET_DBM = [-24.6, -21.0, -17.4, -13.8, -10.3]


def source_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source of this available power."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def deck(header, netlist, temperature):
    points = ["0 0"]
    for index, dbm in enumerate(TARGET_DBM):
        start = index * STEP
        points.append(f"{start + 0.05e-9:.5e} {source_amplitude(dbm):.5e}")
        points.append(f"{start + STEP:.5e} {source_amplitude(dbm):.5e}")
    stop = len(TARGET_DBM) * STEP
    return f"""* det run
.include {header}
.include {netlist}
.include {ROOT}/circuits/lna_core.sp
.include {ROOT}/circuits/trilna.sp
.include {ROOT}/benches/mixer_load.sp
.param tone=0 scale=0.1

vdd    vdd    0  {{vdd}}
vddd   vddd   0  {{vddd}}
ven    en     0  {{vddd}}
vmd1   mode1  0  0
vmd0   mode0  0  0
vclk   cmp_clk 0 0
vthr   vthr   0  1.4

vamp   amp    0  pwl({' '.join(points)})
vac    acsrc  0  dc 0 ac 1
bsrc   src    acsrc  v = {{tone}} * {{scale}} * v(amp) * sin(6.283185307 * {TONE:g} * time)
rsrc   src    rfin  50
xload  rfout  0  mixer_load

xdut   rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd 0 trilna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3 trtol=1
save rfout det_out det_ref vdd amp

* tester's offset, 27 C, tone off
option temp=27
reset
tran 50p 40n
wrdata calibration.txt v(det_ref) v(det_out) v(vdd)

* small-signal gain at 28 GHz sets the source, at the corner's temperature
option temp={temperature}
reset
ac lin 1 {TONE:g} {TONE:g}
let gain = 2 * abs(v(rfout))
let scale_now = 1 / gain
alterparam scale = $&scale_now
alterparam tone = 1
reset
save rfout det_out det_ref vdd amp
tran 10p {stop:.4e} 0 2.5p
wrdata steps.txt v(rfout) v(det_ref) v(det_out) v(vdd) v(amp)
.endc
.end
"""


def window_mean(table, name, stop):
    inside = (table["time"] >= stop - WINDOW) & (table["time"] <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"too few points of {name} before {stop:g} s")
    return float(np.mean(table[name][inside]))


def analyse(folder, constants):
    """Readings, output powers and the error of one run folder."""
    folder = Path(folder)
    names = ["time", "v(det_ref)", "v(det_out)", "v(vdd)"]
    calibration = measure.read_table(folder / "calibration.txt", names)
    stop = calibration["time"][-1]
    k = detector_error.ratio_offset(window_mean(calibration, "v(det_ref)", stop),
                                    window_mean(calibration, "v(det_out)", stop),
                                    window_mean(calibration, "v(vdd)", stop))

    steps = measure.read_table(folder / "steps.txt", names + ["v(rfout)"])
    power, readings = [], []
    for index in range(len(TARGET_DBM)):
        end = (index + 1) * STEP
        amplitude = measure.fundamental_amplitude(steps["time"], steps["v(rfout)"], TONE, end - WINDOW, end)
        power.append(measure.dbm(amplitude))
        readings.append(detector_error.reading(window_mean(steps, "v(det_ref)", end),
                                               window_mean(steps, "v(det_out)", end),
                                               window_mean(steps, "v(vdd)", end), k))
    power = np.array(power)
    readings = np.array(readings, dtype=float).ravel()
    inside = (power >= LOW_DBM) & (power <= HIGH_DBM)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise ValueError(f"only {np.count_nonzero(inside)} steps fall between {LOW_DBM} and {HIGH_DBM} dBm")
    result = {"k": float(k), "power": power[inside], "readings": readings[inside]}
    if constants is not None:
        estimate = detector_error.law_dbm(readings[inside], constants)
        result["error_max_db"] = detector_error.error_max_db(power[inside], estimate)
    return result


def run(folder):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    path = Path(folder) / "det.sp"
    path.write_text(deck(header, netlist, temperature))
    spiceinit = Path(folder) / ".spiceinit"
    if not spiceinit.exists():
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        spiceinit.write_text("".join(f"osdi {file}\n" for file in sorted(osdi.glob("*.osdi"))))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "det.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout, re.M):
        raise RuntimeError(f"ngspice failed, see {folder}/det.log")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit", action="store_true", help="set the law from this run and write it")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    run(folder)

    if args.fit or os.environ.get("TRILNA_DET_FIT") == "1":
        if os.environ.get("SIGNOFF_SEED") or os.environ.get("SIGNOFF_CORNER", "typ") != "typ":
            raise SystemExit("the law is set from the typical corner without mismatch only")
        result = analyse(folder, None)
        constants = detector_error.fit_law(result["readings"], result["power"])
        LAW_FILE.write_text(json.dumps({
            "generated_by": "benches/det.py --fit (make detector-law), typical corner, schematic",
            "law": "p_dbm = a + b L + c L^2, L = log10(v / 1 V)",
            "constants": [float(value) for value in constants],
        }, indent=2) + "\n")
        print(f"law constants = {list(constants)}")

    if not LAW_FILE.is_file():
        raise SystemExit(f"{LAW_FILE} is missing; make detector-law sets it")
    constants = json.loads(LAW_FILE.read_text())["constants"]
    result = analyse(folder, constants)
    print(f"error_max_db = {result['error_max_db']:.4f}")
    print(f"k_ratio = {result['k']:.6f}")
    print(f"points_in_range = {len(result['power'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
