# ==========================================================================
# noise_post.py  noise figure of the noise bench
# ==========================================================================
"""Reads noise.txt from $SIGNOFF_DIR."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measurement import measure  # noqa: E402

SOURCE_RESISTANCE = 50.0


def figures(folder):
    table = measure.read_table(Path(folder) / "noise.txt", ["frequency", "inoise_spectrum"])
    frequency = table["frequency"]
    noise_figure = measure.added_noise_figure_db(table["inoise_spectrum"], SOURCE_RESISTANCE)
    inside = measure.band(frequency, noise_figure, 24e9, 30e9)
    return {
        "nf_max_db": float(np.max(inside)),
        "nf_min_db": float(np.min(inside)),
        "nf_28_db":  float(measure.at(frequency, noise_figure, 28e9)),
    }


if __name__ == "__main__":
    sys.exit(measure.report(figures))
