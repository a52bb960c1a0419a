# ==========================================================================
# p1db_post.py  output compression point of the p1db bench
# ==========================================================================
"""Reads p1db.txt from $SIGNOFF_DIR."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import hbt_nets                  # noqa: E402
from measurement import measure  # noqa: E402

TONE   = 28e9
STEP   = 1e-9
STEPS  = 15
WINDOW = 0.5e-9


def figures(folder):
    table = measure.read_table(Path(folder) / "p1db.txt", ["time", "v(rfout)", "v(amp)"])
    time = table["time"]
    pin, pout = [], []
    for index in range(STEPS):
        stop = (index + 1) * STEP - 0.02e-9
        start = stop - WINDOW
        source = np.interp(start, time, table["v(amp)"])
        pin.append(measure.dbm(source / 2))
        pout.append(measure.dbm(measure.fundamental_amplitude(time, table["v(rfout)"], TONE, start, stop)))

    # largest collector-emitter voltage over the whole sweep
    found = hbt_nets.pairs()
    nets = sorted({hbt_nets.column(net) for pair in found for net in pair if net not in hbt_nets.GROUNDS})
    stress = measure.read_table(Path(folder) / "vce.txt", ["time"] + nets)
    vce_max, _ = hbt_nets.largest_vce(stress, found)
    return {
        "op1db_dbm": measure.compression_point(pin, pout),
        "gain_small_db": pout[0] - pin[0],
        "vce_max_v": vce_max,
    }


if __name__ == "__main__":
    sys.exit(measure.report(figures))
