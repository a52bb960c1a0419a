# ==========================================================================
# wake_post.py  settle error and largest Vce of the wake bench
# ==========================================================================
"""Reads wake.txt, final.txt and cycle.txt from $SIGNOFF_DIR."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import hbt_nets                  # noqa: E402
from measurement import measure  # noqa: E402

TONE       = 28e9
ENABLE     = 5e-9
CHECK      = 100e-9
FINAL_SPAN = 2e-9


def figures(folder):
    folder = Path(folder)
    found = hbt_nets.pairs()
    nets = sorted({hbt_nets.column(net) for pair in found for net in pair if net not in hbt_nets.GROUNDS})
    wake = measure.read_table(folder / "wake.txt", ["time", "rfout", "xdut.xcore.vcas1"] + nets)
    final = measure.read_table(folder / "final.txt", ["time", "v(rfout)"])
    cycle = measure.read_table(folder / "cycle.txt", ["time"] + nets)

    # final amplitude over the last 2 ns of the awake run
    tail = final["time"] >= final["time"][-1] - FINAL_SPAN
    _, amplitudes = measure.cycle_amplitude(final["time"][tail], final["v(rfout)"][tail], TONE)
    final_amplitude = float(np.median(amplitudes))

    error = measure.settle_error_db(wake["time"], wake["rfout"], TONE, ENABLE + CHECK, final_amplitude)

    # largest collector-emitter voltage, over the wake and the cycle
    worst, worst_pair = hbt_nets.largest_vce_over([wake, cycle], found)

    before = wake["time"] <= ENABLE
    return {
        "settle_error_db": error,
        "final_amplitude_mv": final_amplitude * 1e3,
        "vce_max_v": worst,
        "vce_wake_v": hbt_nets.largest_vce(wake, found)[0],
        "vce_cycle_v": hbt_nets.largest_vce(cycle, found)[0],
        "vcas1_at_enable_v": float(wake["xdut.xcore.vcas1"][before][-1]),
    }, worst_pair


if __name__ == "__main__":
    sys.exit(hbt_nets.print_figures(figures))
