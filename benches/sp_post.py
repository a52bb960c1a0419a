# ==========================================================================
# sp_post.py  figures of the S-parameter bench
# ==========================================================================
"""Reads sp_wb.txt, sp_lb.txt and sp_hb.txt from $SIGNOFF_DIR."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measurement import measure  # noqa: E402

BAND_LOW   = 24e9
BAND_HIGH  = 30e9
MU_LOW     = 1e9
MU_HIGH    = 60e9
COLUMNS    = ["frequency"] + [f"{name}{suffix}" for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
                              for suffix in ("", "_imag")]


def load(path):
    table = measure.read_table(path, COLUMNS)
    parameters = {name: measure.complex_column(table, name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")}
    return table["frequency"], parameters


def figures(folder):
    result = {}
    modes = {}
    for mode in ("wb", "lb", "hb"):
        frequency, parameters = load(Path(folder) / f"sp_{mode}.txt")
        gain = measure.db20(parameters["s_2_1"])
        stability = measure.mu(parameters["s_1_1"], parameters["s_1_2"],
                               parameters["s_2_1"], parameters["s_2_2"])
        modes[mode] = (frequency, gain)
        result[f"mu_min_{mode}"] = float(np.min(measure.band(frequency, stability, MU_LOW, MU_HIGH)))
        result[f"s11_max_{mode}_db"] = float(np.max(measure.band(frequency, measure.db20(parameters["s_1_1"]),
                                                                 BAND_LOW, BAND_HIGH)))
        if mode == "wb":
            result["gain_min_db"] = float(np.min(measure.band(frequency, gain, BAND_LOW, BAND_HIGH)))
            result["gain_max_db"] = float(np.max(measure.band(frequency, gain, BAND_LOW, BAND_HIGH)))
            result["s11_max_db"] = result["s11_max_wb_db"]
            result["gain_28_db"] = float(measure.at(frequency, gain, 28e9))

    wb_frequency, wb_gain = modes["wb"]
    lb_frequency, lb_gain = modes["lb"]
    hb_frequency, hb_gain = modes["hb"]
    result["lb_rejection_db"] = float(measure.at(wb_frequency, wb_gain, 30e9) - measure.at(lb_frequency, lb_gain, 30e9))
    result["lb_gain_28_db"] = float(measure.at(lb_frequency, lb_gain, 28e9))
    result["hb_gain_28_db"] = float(measure.at(hb_frequency, hb_gain, 28e9))
    result["hb_rejection_24_db"] = float(measure.at(wb_frequency, wb_gain, 24e9) - measure.at(hb_frequency, hb_gain, 24e9))
    result["hb_offset_30_db"] = float(measure.at(hb_frequency, hb_gain, 30e9) - measure.at(wb_frequency, wb_gain, 30e9))
    low = (wb_frequency >= BAND_LOW) & (wb_frequency <= 26e9)
    result["lb_offset_24_26_db"] = float(np.max(np.abs(lb_gain[low] - wb_gain[low])))
    return result


if __name__ == "__main__":
    sys.exit(measure.report(figures))
