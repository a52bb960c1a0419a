# ==========================================================================
# top_post.py  28 GHz gain of the top bench
# ==========================================================================
"""Reads gain.txt from $SIGNOFF_DIR."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measurement import measure  # noqa: E402

TONE  = 28e9
START = 133e-9
STOP  = 135e-9

# amplitude at a matched input, half the source's 5.02 mV
INPUT = 2.51e-3


def gain_db(time, voltage):
    """Gain from the carrier amplitude fitted in every whole cycle of the window."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    period = 1 / TONE
    if time.size == 0 or time[0] > START + period or time[-1] < STOP - period:
        raise ValueError(f"the record does not span {START * 1e9:g} to {STOP * 1e9:g} ns")
    inside = (time >= START) & (time <= STOP)
    _, amplitudes = measure.cycle_amplitude(time[inside], voltage[inside], TONE)
    return 20 * math.log10(float(np.mean(amplitudes)) / INPUT)


def figures(folder):
    table = measure.read_table(Path(folder) / "gain.txt", ["gain_time", "gain_rfout"])
    return {"gain_db": gain_db(table["gain_time"], table["gain_rfout"])}


if __name__ == "__main__":
    sys.exit(measure.report(figures))
