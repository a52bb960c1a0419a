#!/usr/bin/env python3
# ==========================================================================
# figures.py  datasheet plots from a signoff run's folders
# ==========================================================================
"""Plots S21, S11, NF, the wake envelope and the detector error.

    figures.py RUN [--out doc]

RUN is the folder of one `signoff run signoff/trilna.toml` (for example
build/signoff/trilna), whose spec/BENCH/CORNER folders hold each bench's
data files. Every figure is drawn from those files as the benches left them.
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import det                       # noqa: E402
import noise_post                # noqa: E402
import sp_post                   # noqa: E402
import wake_post                 # noqa: E402
from measurement import measure  # noqa: E402

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
STYLES  = {"typ": "-", "slow_hot": "--", "slow_cold": "-.", "fast_cold": ":"}
MODES   = {"wb": "wideband", "lb": "low band", "hb": "high band"}
DPI     = 90


def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"no run folder {folder}")
    return folder


def plot_corner(axis, x, y, corner, **style):
    axis.plot(x, y, STYLES[corner], color="k", label=corner, **style)


def s_parameter_db(run, corner, mode, name):
    """One S-parameter of a mode, dB, over 15 to 40 GHz."""
    frequency, parameters = sp_post.load(corner_folder(run, "sp", corner) / f"sp_{mode}.txt")
    inside = (frequency >= 15e9) & (frequency <= 40e9)
    return frequency[inside] / 1e9, measure.db20(parameters[name])[inside]


def frequency_axes(axes):
    for axis in axes:
        axis.axvspan(24, 30, color="0.92", zorder=0)
        axis.set_xlabel("frequency, GHz")


def save(figure, legend_axis, path):
    for axis in figure.axes:
        axis.grid(True, alpha=0.3)
    legend_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# --------------------------------------------------------------------------
# Small-signal figures
# --------------------------------------------------------------------------

def s21_modes(run, out):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), sharey=True)
    for axis, (mode, title) in zip(axes, MODES.items()):
        for corner in CORNERS:
            plot_corner(axis, *s_parameter_db(run, corner, mode, "s_2_1"), corner)
        axis.set_title(title)
    frequency_axes(axes)
    axes[0].set_ylabel("S21, dB")
    save(figure, axes[0], out / "s21_modes.png")


def nf_s11(run, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        table = measure.read_table(corner_folder(run, "noise", corner) / "noise.txt",
                                   ["frequency", "inoise_spectrum"])
        plot_corner(left, table["frequency"] / 1e9,
                    measure.added_noise_figure_db(table["inoise_spectrum"], noise_post.SOURCE_RESISTANCE), corner)
        plot_corner(right, *s_parameter_db(run, corner, "wb", "s_1_1"), corner)
    frequency_axes((left, right))
    left.set_ylabel("NF, dB")
    right.set_ylabel("S11, dB")
    save(figure, left, out / "nf_s11.png")


# --------------------------------------------------------------------------
# Wake and detector
# --------------------------------------------------------------------------

def wake_envelope(run, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        folder = corner_folder(run, "wake", corner)
        wake = measure.read_table(folder / "wake.txt", ["time", "rfout"])
        final = measure.read_table(folder / "final.txt", ["time", "v(rfout)"])
        tail = final["time"] >= final["time"][-1] - wake_post.FINAL_SPAN
        _, amplitudes = measure.cycle_amplitude(final["time"][tail], final["v(rfout)"][tail], wake_post.TONE)
        # the tone starts 97 ns after en, so its first half nanosecond is left out
        start = wake["time"] >= wake_post.ENABLE + 97.5e-9
        centres, envelope = measure.cycle_amplitude(wake["time"][start], wake["rfout"][start], wake_post.TONE)
        plot_corner(axis, (centres - wake_post.ENABLE) * 1e9, measure.db20(envelope / np.median(amplitudes)),
                    corner)
    axis.axvline(100, color="0.5", lw=0.8)
    axis.axhspan(-1, 1, color="0.92", zorder=0)
    axis.set_ylim(-2, 2)
    axis.set_xlabel("time after en, ns")
    axis.set_ylabel("output against final, dB")
    save(figure, axis, out / "wake.png")


def detector_error(run, out):
    constants = json.loads(det.LAW_FILE.read_text())["constants"]
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        result = det.analyse(corner_folder(run, "det", corner), constants)
        estimate = det.detector_error.law_dbm(result["readings"], constants)
        plot_corner(axis, result["power"], estimate - result["power"], corner, marker="o")
    axis.axhspan(-2, 2, color="0.92", zorder=0)
    axis.set_xlabel("output power, dBm")
    axis.set_ylabel("reading error, dB")
    save(figure, axis, out / "detector_error.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for draw in (s21_modes, nf_s11, wake_envelope, detector_error):
        draw(arguments.run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
