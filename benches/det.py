#!/usr/bin/env python3
# ==========================================================================
# det.py  detector reading against output power at 28 GHz
# ==========================================================================
"""Command bench of the detector rows.

One ngspice run holds one mismatch draw: the tester's ratio offset at 27 C
with the tone off, then a stepped 28 GHz tone at the corner's temperature.
The reading of each step goes through the fixed reading law of
model/detector_law.json and is compared with the power that the
amplifier delivers into the mixer's 50 ohm.

The deck holds the bias cell, gm stage, output buffer and detector as
schematics, included from circuits/ by path, and drives port 1 from a 40 ohm
source in place of the input stage. It lists no cells in
signoff/trilna.toml, so $SIGNOFF_NETLIST (which would hold drawn blocks as
extracted) defines none of them a second time.

Each step is under two time constants of the detector filter at 85 C.
The reading is averaged over three adjacent windows at the end of the
step and extrapolated to its settled value, because the filter settles as
one exponential and settling each step fully would double the run.

    det.py          bench run, inside signoff
    det.py --fit    sets the law's constants from this run (typical corner);
                    TRILNA_DET_FIT=1 does the same under signoff sim
"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measurement import detector_error, measure, spice  # noqa: E402

LAW_FILE   = ROOT / "model" / "detector_law.json"
BLOCKS     = ["bias", "gm_stage", "output_buffer", "detector"]
TONE       = 28e9
STEP       = 4.5e-9
WINDOW     = 28 / TONE
MAX_STEP   = 3.2e-12
LOW_DBM    = -25.0
HIGH_DBM   = -10.0
MIN_POINTS = 4

# output power aimed at in each step, dBm. The run first takes the small-signal
# gain at 28 GHz and sets the source from it, so the steps land in the range
# at every corner.
TARGET_DBM = [-24.6, -21.0, -17.4, -13.8, -10.3]

# The readings are taken behind the 200 kohm pin resistors, at det_int and the
# reference branch's load, which is where the pins settle to at DC.
COLUMNS = {"det_out": "v(det_int)", "det_ref": "v(xdet.reference_out)", "vdd": "v(vdd)"}


def source_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source of this available power."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def deck(header, temperature):
    points = ["0 0"]
    for index, dbm in enumerate(TARGET_DBM):
        start = index * STEP
        points.append(f"{start + 0.05e-9:.5e} {source_amplitude(dbm):.5e}")
        points.append(f"{start + STEP:.5e} {source_amplitude(dbm):.5e}")
    stop = len(TARGET_DBM) * STEP
    blocks = "\n".join(f".include {ROOT}/circuits/{block}.sp" for block in BLOCKS)
    saved = " ".join(["rfout", "det_int", "xdet.reference_out", "vdd", "amp"])
    readings = " ".join(COLUMNS.values())
    return f"""* det run
.include {header}
{blocks}
.include {ROOT}/benches/mixer_load.sp
.param tone=0 scale=0.1

* supplies
vdd    vdd      0  {{vdd}}

* control levels as the level shifters drive them, wideband mode
ven    en_src    0  {{vdd}}
venb   enb_src   0  0
vm1    m1_src    0  0
vm1b   m1b_src   0  {{vdd}}
vm0    m0_src    0  0
vm0b   m0b_src   0  {{vdd}}
ren    en_src    en_h   1k
renb   enb_src   enb_h  1k
rm1    m1_src    m1_h   1k
rm1b   m1b_src   m1b_h  1k
rm0    m0_src    m0_h   1k
rm0b   m0b_src   m0b_h  1k

* ------------------------------------------------------------------------
* Amplifier from port 1 on
* ------------------------------------------------------------------------

* Port 1 sits at vdd through the primary. The source's 40 ohm stands for
* |Z11| of the three-winding load, and the run sets its level from the gain.
vamp   amp      0       pwl({' '.join(points)})
vac    acsrc    0       dc {{vdd}} ac 1
bsrc   src      acsrc   v = {{tone}} * {{scale}} * v(amp) * sin(6.283185307 * {TONE:g} * time)
rport  src      p1      40

* secondaries' windings at DC, 2 pi f L / Q at 28 GHz
rl2    p2       p2c     7.62
rl3    p3       p3c     1.47

xgm    p1  p2  p2c  p3  p3c  vcas2  ib_main  ib_low  ib_high
+      m1_h  m1b_h  m0_h  m0b_h  outc  vdd  0  gm_stage
xbuf   outc  rfout  ib_buf  vdd  0  output_buffer
xload  rfout  0  mixer_load

xbias  en_h  enb_h  vcas1  vcas2  ib_in  ib_main  ib_low  ib_high  ib_buf  ib_det
+      vdd  0  bias

* input stage's reference diode and cascode base decoupling
xqref  ib_in  ib_in  0  0  npn13G2  Nx=1
xccas  vcas1  0  cap_cmim  w=36.5u  l=36.5u

* ------------------------------------------------------------------------
* Detector and tester
* ------------------------------------------------------------------------

* The comparator is left out. With its strobe low it only adds gate
* capacitance on det_int, which the extrapolation does not depend on.
xdet   rfout  det_out  det_ref  det_int  ib_det  vdd  0  detector
ctdo   det_out  0  100p
ctdr   det_ref  0  100p

* estimated wire loads, as in the core and the top
xwp1   p1       0  cparasitic  c=5f
xwp2   p2       0  cparasitic  c=5f
xwp3   p3       0  cparasitic  c=5f
xwout  outc     0  cparasitic  c=5f
xwc1   vcas1    0  cparasitic  c=15f
xwc2   vcas2    0  cparasitic  c=15f
xwbi   ib_in    0  cparasitic  c=15f
xwbm   ib_main  0  cparasitic  c=15f
xwbl   ib_low   0  cparasitic  c=15f
xwbh   ib_high  0  cparasitic  c=15f
xwbb   ib_buf   0  cparasitic  c=15f
xwbd   ib_det   0  cparasitic  c=15f
xwen   en_h     0  cparasitic  c=10f
xwenb  enb_h    0  cparasitic  c=10f
xwm1   m1_h     0  cparasitic  c=10f
xwm1b  m1b_h    0  cparasitic  c=10f
xwm0   m0_h     0  cparasitic  c=10f
xwm0b  m0b_h    0  cparasitic  c=10f
xwdi   det_int  0  cparasitic  c=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}

* Every reset reloads the header's .temp and drops what the option command
* set, so the temperature is set after it.

* tester's offset, 27 C, tone off
reset
option temp=27
tran 50p 20n
wrdata calibration.txt {readings}

* small-signal gain at 28 GHz sets the source, at the corner's temperature
reset
option temp={temperature}
ac lin 1 {TONE:g} {TONE:g}
let gain = 2 * abs(v(rfout))
let scale_now = 1 / gain
alterparam scale = $&scale_now
alterparam tone = 1
reset
option temp={temperature}
save {saved}
tran 10p {stop:.4e} 0 {MAX_STEP:g}
wrdata steps.txt v(rfout) {readings} v(amp)
.endc
.end
"""


def window_means(table, stop):
    return [measure.window_mean(table, COLUMNS[pin], stop, WINDOW) for pin in ("det_ref", "det_out", "vdd")]


def window_reading(table, stop, k):
    return detector_error.reading(*window_means(table, stop), k)


def analyse(folder, constants):
    """Readings, output powers and the error of one run folder."""
    folder = Path(folder)
    names = ["time"] + list(COLUMNS.values())
    calibration = measure.read_table(folder / "calibration.txt", names)
    stop = calibration["time"][-1]
    k = detector_error.ratio_offset(*window_means(calibration, stop))

    steps = measure.read_table(folder / "steps.txt", names + ["v(rfout)"])
    if steps["time"][-1] < len(TARGET_DBM) * STEP * (1 - 1e-6):
        raise ValueError(f"the stepped run ends at {steps['time'][-1]:g} s")
    power, readings = [], []
    for index in range(len(TARGET_DBM)):
        end = (index + 1) * STEP
        amplitude = measure.fundamental_amplitude(steps["time"], steps["v(rfout)"], TONE, end - WINDOW, end)
        power.append(measure.dbm(amplitude))
        means = [window_reading(steps, end - shift * WINDOW, k) for shift in (2, 1, 0)]
        readings.append(detector_error.settled_reading(means))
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
    """The offset runs at 27 C, and the gain and steps at the corner's temperature."""
    header = os.environ["SIGNOFF_HEADER"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    spice.run_ngspice(folder, "det", deck(header, temperature), [27.0, temperature, temperature])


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
