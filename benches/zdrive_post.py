# ==========================================================================
# zdrive_post.py  figures of the driving-point impedance bench
# ==========================================================================
"""Reads zdrive_MODE_NODE.txt and zdrive_MODE_op_NODE.txt from $SIGNOFF_DIR.

re_min_node and re_min_mode number the node and mode of re_min_ohm from 1,
in the order of NODES and MODES.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measurement import measure  # noqa: E402

LOW   = 1e9
HIGH  = 60e9
MODES = ("wb", "lb", "hb")
NODES = {
    "p1":   "xdut.p1",
    "q1c":  "xdut.xcore.xin_q1c",
    "cc":   "xdut.xcore.xgm_cc",
    "outc": "xdut.xcore.outc",
    "efb":  "xdut.xcore.xbuf_efb",
}

# A bias cell left in its zero state draws microamps, and its passive
# impedances would pass the row. The runs at the four corners drew 12 to 20 mA.
SUPPLY_MIN_MA = 5.0


def supply_ma(path):
    table = measure.read_table(path, ["i(vdd)"])
    current = -float(table["i(vdd)"][-1]) * 1e3
    if current < SUPPLY_MIN_MA:
        raise ValueError(f"{path}: supply current {current:.3f} mA, so the bias did not start")
    return current


def impedance(path, net):
    vector = f"v({net})"
    table = measure.read_table(path, ["frequency", vector, vector + "_imag"])
    return table["frequency"], measure.complex_column(table, vector)


def figures(folder):
    folder = Path(folder)
    result = {}
    worst = None
    for mode_number, mode in enumerate(MODES, start=1):
        supply = []
        for node_number, (node, net) in enumerate(NODES.items(), start=1):
            supply.append(supply_ma(folder / f"zdrive_{mode}_op_{node}.txt"))
            frequency, values = impedance(folder / f"zdrive_{mode}_{node}.txt", net)
            least, where = measure.least_real_part(frequency, values, LOW, HIGH)
            result[f"re_min_{mode}_{node}_ohm"] = least
            result[f"re_min_{mode}_{node}_ghz"] = where / 1e9
            if worst is None or least < worst[0]:
                worst = (least, where, node_number, mode_number)
        result[f"idd_{mode}_ma"] = min(supply)

    result["re_min_ohm"] = worst[0]
    result["re_min_ghz"] = worst[1] / 1e9
    result["re_min_node"] = float(worst[2])
    result["re_min_mode"] = float(worst[3])
    return result


if __name__ == "__main__":
    sys.exit(measure.report(figures))
