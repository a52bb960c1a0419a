# ==========================================================================
# test_leads.py  series R-L of the drawn leads
# ==========================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import leads  # noqa: E402


def test_length_and_resistance_known_answer():
    # 10 um of TopMetal2, 3 um wide, on a Metal5 to TopMetal2 stack with
    # 4 TopVia1 and 2 TopVia2 cuts
    lead = leads.Lead("p1").wire(7, 10.0, 3.0).stack(5, 7, {5: 4, 6: 2})
    assert lead.length() == pytest.approx(10.0 + 12.73 - 5.335)
    assert lead.inductance() == pytest.approx(17.395e-12)
    assert lead.resistance() == pytest.approx(0.011 * 10 / 3 + 2.2 / 4 + 1.1 / 2)


def test_parallel_stacks_divide_the_via_resistance():
    one = leads.Lead("emit").stack(2, 3, 10).resistance()
    three = leads.Lead("emit").stack(2, 3, 10, 3).resistance()
    assert one == pytest.approx(0.9)
    assert three == pytest.approx(0.3)


def test_long_or_thin_leads_are_refused():
    long_lead = leads.Lead("p2").wire(7, 20.0, 3.0).stack(1, 7, 4)
    thin = leads.Lead("p3").wire(4, 5.0, 1.0)
    landing = leads.Lead("gin").wire(5, 2.0, 6.0)
    assert any("over 25" in text for text in long_lead.problems())
    assert any("metal 4" in text for text in thin.problems())
    assert landing.problems() == []


def test_check_names_a_missing_pin():
    drawn = {pin: leads.Lead(pin).wire(7, 5.0, 3.0) for pin in leads.PINS + leads.PORTS if pin != "p3c"}
    with pytest.raises(SystemExit, match="p3c"):
        leads.check(drawn)


def test_netlist_holds_every_pin_in_order(tmp_path):
    drawn = {pin: leads.Lead(pin).wire(7, 5.0 + k, 3.0) for k, pin in enumerate(leads.PINS + leads.PORTS)}
    path = tmp_path / "leads.sp"
    leads.netlist(drawn, str(path))
    text = path.read_text()
    assert ".subckt core_leads " + " ".join(leads.PINS) in text
    assert ".subckt core_ports rfin rfout" in text
    assert "lp3c    p3c    p3c_mid  1.3000e-11" in text
    assert "lrfout  rfout  rfout_mid  1.5000e-11" in text
