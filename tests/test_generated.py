# ==========================================================================
# test_generated.py  committed generated files against their generators
# ==========================================================================

from pathlib import Path

import hbt_nets

ROOT = Path(__file__).resolve().parent.parent


def test_vce_save_is_current():
    assert (ROOT / "benches" / "vce_save.inc").read_text() == hbt_nets.save_text(hbt_nets.pairs())


def test_hbt_pairs_known_answer(tmp_path):
    (tmp_path / "leaf.sp").write_text(
        ".subckt leaf a b vss\n"
        "xq1 a b vss vss npn13G2 Nx=2\n"
        "xq2 vdd_local a b vss npn13G2 Nx=1\n"
        ".ends leaf\n")
    (tmp_path / "top.sp").write_text(
        ".subckt trilna in out vss\n"
        "xl in out vss leaf\n"
        ".ends trilna\n")
    pairs = hbt_nets.pairs(folder=tmp_path)
    # collector first, emitter second; ground stays vss
    assert pairs == [("in", "vss"), ("xdut.xl.vdd_local", "out")]


def test_hbt_pairs_reject_port_count(tmp_path):
    (tmp_path / "top.sp").write_text(
        ".subckt leaf a b\n.ends leaf\n"
        ".subckt trilna in vss\nxl in leaf\n.ends trilna\n")
    try:
        hbt_nets.pairs(folder=tmp_path)
    except ValueError:
        return
    raise AssertionError("a wrong port count must fail")


# --------------------------------------------------------------------------
# Largest Vce
# --------------------------------------------------------------------------

def vce_table():
    return {"time": [0.0, 1.0, 2.0],
            "c1": [1.2, 1.55, 1.3], "e1": [0.0, 0.1, 0.0],
            "c2": [1.0, 1.1, 1.62], "e2": [0.1, 0.1, 0.1]}


def test_largest_vce_known_answer():
    value, pair = hbt_nets.largest_vce(vce_table(), [("c1", "e1"), ("c2", "e2")])
    assert abs(value - 1.52) < 1e-12 and pair == ("c2", "e2")


def test_largest_vce_whichever_order():
    forward = hbt_nets.largest_vce(vce_table(), [("c1", "e1"), ("c2", "e2")])
    backward = hbt_nets.largest_vce(vce_table(), [("c2", "e2"), ("c1", "e1")])
    assert forward == backward


def test_largest_vce_sign_and_ground():
    table = vce_table()
    # emitter at ground reads the collector alone; a swapped pair reads negative
    assert hbt_nets.largest_vce(table, [("c1", "vss")])[0] == 1.55
    assert hbt_nets.largest_vce(table, [("e1", "c1")])[0] < 0


def test_largest_vce_rejects_bad_input():
    table = vce_table()
    for found, bad in (([], table),
                       ([("c3", "e1")], table),
                       ([("c1", "e1")], dict(table, c1=[1.0, 1.0])),
                       ([("c1", "e1")], dict(table, c1=[1.0, float("nan"), 1.0]))):
        try:
            hbt_nets.largest_vce(bad, found)
        except (ValueError, KeyError):
            continue
        raise AssertionError(f"{found} must fail")


def test_hbt_pairs_inside_drawn_block(tmp_path):
    # below a drawn block the extracted netlist is flat: x1/n is x1_n
    (tmp_path / "leaf.sp").write_text(
        ".subckt leaf a vss\n"
        "xq1 inner a vss vss npn13G2 Nx=1\n"
        ".ends leaf\n")
    (tmp_path / "core.sp").write_text(
        ".subckt lna_core in vss\n"
        "xl in vss leaf\n"
        ".ends lna_core\n")
    (tmp_path / "top.sp").write_text(
        ".subckt trilna in vss\n"
        "xc in vss lna_core\n"
        ".ends trilna\n")
    assert hbt_nets.pairs(folder=tmp_path) == [("xdut.xc.xl_inner", "vss")]


def test_largest_vce_over_runs_whichever_order():
    quiet = {"time": [0.0, 1.0], "c1": [1.2, 1.3], "e1": [0.0, 0.0], "c2": [1.0, 1.0], "e2": [0.0, 0.0]}
    found = [("c1", "e1"), ("c2", "e2")]
    # the worst of the two runs is the second table's c2, 1.52 V
    for tables in ([quiet, vce_table()], [vce_table(), quiet]):
        value, pair = hbt_nets.largest_vce_over(tables, found)
        assert abs(value - 1.52) < 1e-12 and pair == ("c2", "e2")


def test_largest_vce_over_no_run_fails():
    try:
        hbt_nets.largest_vce_over([], [("c1", "e1")])
    except ValueError:
        return
    raise AssertionError("no run must fail")


# --------------------------------------------------------------------------
# Power-up bench
# --------------------------------------------------------------------------

def write_powerup_run(path, peak_pair, peak):
    """An en_low or en_high file in wrdata's layout: vdd at 1.0 V and every
    other net at 0 V, but at 1 us peak_pair's collector reaches peak over its
    emitter at 0.1 V (over ground where the emitter is grounded)."""
    found = hbt_nets.pairs()
    nets = sorted({hbt_nets.column(net) for pair in found for net in pair if net not in hbt_nets.GROUNDS})
    rows = []
    for time in (0.0, 1e-6, 2e-6):
        values = {net: (1.0 if net == "vdd" else 0.0) for net in nets}
        if time == 1e-6:
            values[peak_pair[0]] = peak
            if peak_pair[1] not in hbt_nets.GROUNDS:
                values[peak_pair[1]] = 0.1
        rows.append(" ".join(f"{value:.6e}" for value in [time] + [values[net] for net in nets]))
    path.write_text(" ".join(["time"] + nets) + "\n" + "\n".join(rows) + "\n")


def test_powerup_post_worst_run_whichever_order(tmp_path):
    import powerup_post
    # two HBTs whose collector is not vdd and whose emitter is not ground
    inner = [pair for pair in hbt_nets.pairs() if pair[0] != "vdd" and pair[1] not in hbt_nets.GROUNDS]
    first, second = inner[0], inner[-1]
    assert first != second
    for low, high, worst in (((first, 1.75), (second, 1.65), first),
                             ((first, 1.65), (second, 1.75), second)):
        write_powerup_run(tmp_path / "en_low.txt", *low)
        write_powerup_run(tmp_path / "en_high.txt", *high)
        result, pair = powerup_post.figures(tmp_path)
        assert abs(result["vce_max_v"] - 1.65) < 1e-9 and pair == worst
        assert abs(result["vce_en_low_v"] - (low[1] - 0.1)) < 1e-9
        assert abs(result["vce_en_high_v"] - (high[1] - 0.1)) < 1e-9


def test_powerup_post_missing_run_fails(tmp_path):
    import powerup_post
    write_powerup_run(tmp_path / "en_low.txt", hbt_nets.pairs()[0], 1.5)
    try:
        powerup_post.figures(tmp_path)
    except ValueError:
        return
    raise AssertionError("a missing en_high.txt must fail")


def test_powerup_post_garbled_run_fails(tmp_path):
    import powerup_post
    write_powerup_run(tmp_path / "en_low.txt", hbt_nets.pairs()[0], 1.5)
    write_powerup_run(tmp_path / "en_high.txt", hbt_nets.pairs()[0], 1.5)
    good = (tmp_path / "en_high.txt").read_text().splitlines()
    for garbled in (good[:2] + [good[2].replace(good[2].split()[1], "1.0e+0x", 1)] + good[3:],
                    good[:2] + [" ".join(good[2].split()[:-1])] + good[3:]):
        (tmp_path / "en_high.txt").write_text("\n".join(garbled) + "\n")
        try:
            powerup_post.figures(tmp_path)
        except ValueError:
            continue
        raise AssertionError("a garbled en_high.txt must fail")
