#!/usr/bin/env python3
# ==========================================================================
# records.py  the model's records from the block figures of every corner
# ==========================================================================
"""Writes the records into model/records/ from the block figures that the
model bench leaves, one CORNER.json a corner, when TRILNA_MODEL_RECORDS
names their folder.

    records.py FIGURES_FOLDER RECORDS_FOLDER
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

# run as a script, the root takes this folder's place, so that model is
# imported as the package
if not __package__:
    sys.path[0] = str(Path(__file__).resolve().parent.parent)

from model import amplifier, blocks, coils, corner, detector  # noqa: E402

CORNERS       = ("typ", "slow_hot", "slow_cold", "fast_cold")
DETECTOR_DBM  = np.arange(-30.0, -4.9, 1.0)
MODE_NAMES    = {"wb": "wideband", "lb": "low band", "hb": "high band"}


def origin(what):
    return (f"# {what}, made by the behavioural model (model/records.py, make model-records) "
            f"from block simulations of the extracted lna_core with its leads, the coils and the detector "
            f"schematic at {', '.join(CORNERS)}\n")


def write_csv(path, header, columns, rows):
    with open(path, "w", newline="") as handle:
        handle.write(header)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def read_corners(folder):
    figures = {}
    for name in CORNERS:
        path = Path(folder) / f"{name}.json"
        if not path.is_file():
            raise ValueError(f"{path} is missing; the model bench writes it with TRILNA_MODEL_RECORDS set")
        figures[name] = blocks.Blocks.from_json(path.read_text())
        if figures[name].corner != name:
            raise ValueError(f"{path} holds corner {figures[name].corner!r}")
    return figures


def gain_and_noise(figures, transformer, target):
    rows, curves = [], {}
    for name, corner_figures in figures.items():
        gains = corner.gains(corner_figures, transformer)
        noise = corner.noise_figures(corner_figures, transformer)
        for mode in amplifier.MODES:
            curves[name, mode] = (corner_figures.frequency, gains[mode], noise[mode])
            rows += [[name, mode, f"{frequency / 1e9:.1f}", f"{gain:.3f}", f"{figure:.3f}"]
                     for frequency, gain, figure in zip(corner_figures.frequency, gains[mode], noise[mode])]
    write_csv(target / "gain_nf.csv", origin("Gain S21 into the mixer load and noise figure, 20 to 35 GHz"),
              ["corner", "mode", "frequency_ghz", "gain_db", "nf_db"], rows)
    return curves


def load_resonances(figures, transformer, target):
    rows = []
    for name, corner_figures in figures.items():
        for mode in amplifier.MODES:
            poles, zeros = corner.load_resonances(corner_figures, transformer, mode)
            rows.append([name, mode] + [f"{value / 1e9:.2f}" for value in list(poles) + list(zeros)])
    write_csv(target / "load_z11.csv",
              origin("Poles and zeros of Z11 of the load, equations (12) to (14) of the three-winding "
                     "transformer paper, port capacitances at 28 GHz"),
              ["corner", "mode", "pole1_ghz", "pole2_ghz", "pole3_ghz", "zero1_ghz", "zero2_ghz"], rows)


def detector_record(figures, constants, target):
    rows, curves = [], {}
    for name, corner_figures in figures.items():
        readings, errors = corner.detector_errors(corner_figures, DETECTOR_DBM, constants)
        curves[name] = errors
        rows += [[name, f"{level:.1f}", f"{reading * 1e3:.4f}", f"{level + error:.3f}", f"{error:.3f}"]
                 for level, reading, error in zip(DETECTOR_DBM, readings, errors)]
    write_csv(target / "detector_error.csv",
              origin("Detector reading at 28 GHz through the fixed reading law, after the tester's ratio offset"),
              ["corner", "output_dbm", "reading_mv", "reading_dbm", "error_db"], rows)
    return curves


def selftest_record(figures, transformer, constants, target):
    rows = []
    for name, corner_figures in figures.items():
        tests = corner.selftest(corner_figures, corner.gains(corner_figures, transformer), constants)
        for mode in amplifier.MODES:
            test = tests[mode]
            rows.append([name, mode, f"{test['output_dbm']:.2f}", f"{test['reading'] * 1e3:.4f}",
                         f"{test['threshold'] * 1e3:.4f}", f"{test['margin_db']:.2f}",
                         int(test["margin_db"] > 0)])
    write_csv(target / "selftest_margin.csv",
              origin(f"Self-test at {corner.SELFTEST_FREQUENCY / 1e9:g} GHz, {corner.SELFTEST_DBM:g} dBm "
                     f"available, threshold {corner.THRESHOLD_DB:g} dB under the wideband reading"),
              ["corner", "mode", "output_dbm", "reading_mv", "threshold_mv", "margin_db", "pass_bit"], rows)


def plots(curves, errors, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain_axes, noise_axes) = plt.subplots(1, 2, figsize=(9, 3.6))
    styles = dict(zip(CORNERS, ("-", "--", "-.", ":")))
    colours = dict(zip(amplifier.MODES, ("tab:blue", "tab:orange", "tab:green")))
    for (name, mode), (frequency, gain, figure_db) in curves.items():
        label = f"{MODE_NAMES[mode]}, {name}"
        gain_axes.plot(frequency / 1e9, gain, styles[name], color=colours[mode], label=label, linewidth=1)
        noise_axes.plot(frequency / 1e9, figure_db, styles[name], color=colours[mode], linewidth=1)
    gain_axes.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", title="gain into the mixer load")
    noise_axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", title="noise figure")
    for axes in (gain_axes, noise_axes):
        axes.axvspan(24, 30, color="0.92")
        axes.grid(True, linewidth=0.3)
    gain_axes.legend(fontsize=5, ncol=2)
    figure.tight_layout()
    figure.savefig(target / "gain_nf.png", dpi=80)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(4.5, 3.2))
    for name, values in errors.items():
        axes.plot(DETECTOR_DBM, values, styles[name], color="k", label=name, linewidth=1)
    axes.axvspan(-25, -10, color="0.92")
    axes.set(xlabel="output power at 28 GHz (dBm)", ylabel="reading error (dB)",
             title="detector through the fixed law")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target / "detector_error.png", dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's records from the corners' block figures")
    parser.add_argument("figures", help="folder of the block figures, one CORNER.json a corner")
    parser.add_argument("records", help="folder the records are written into")
    args = parser.parse_args(argv)
    target = Path(args.records)
    target.mkdir(parents=True, exist_ok=True)

    figures = read_corners(args.figures)
    transformer = coils.read()
    constants = detector.law_constants()
    curves = gain_and_noise(figures, transformer, target)
    load_resonances(figures, transformer, target)
    errors = detector_record(figures, constants, target)
    selftest_record(figures, transformer, constants, target)
    plots(curves, errors, target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
