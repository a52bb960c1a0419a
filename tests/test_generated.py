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
