# ==========================================================================
# powerup_post.py  largest Vce of the power-up bench
# ==========================================================================
"""Reads en_low.txt and en_high.txt from $SIGNOFF_DIR."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import hbt_nets                  # noqa: E402
from measurement import measure  # noqa: E402

RUNS = ("en_low", "en_high")


def figures(folder):
    folder = Path(folder)
    found = hbt_nets.pairs()
    nets = sorted({hbt_nets.column(net) for pair in found for net in pair if net not in hbt_nets.GROUNDS})
    tables = [measure.read_table(folder / f"{run}.txt", ["time"] + nets) for run in RUNS]
    worst, worst_pair = hbt_nets.largest_vce_over(tables, found)
    result = {"vce_max_v": worst}
    for run, table in zip(RUNS, tables):
        result[f"vce_{run}_v"] = hbt_nets.largest_vce(table, found)[0]
    return result, worst_pair


if __name__ == "__main__":
    sys.exit(hbt_nets.print_figures(figures))
