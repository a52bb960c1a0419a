# ==========================================================================
# test_model.py  known answers of the behavioural model
# ==========================================================================

import json
import math

import numpy as np
import pytest

from measurement.measure import BOLTZMANN, T0
from model import amplifier, blocks, coil_search, coils, detector, load, netlist, noise

L_TANK = 100e-12
C_TANK = 300e-15
Q      = 12.0
F_Q    = 28e9


def transformer(l1=L_TANK, l2=1.2e-9, l3=129e-12, k12=0.0, k13=0.0, q=Q, primary_cold="p1c"):
    resistance = lambda inductance: 2 * math.pi * F_Q * inductance / q   # noqa: E731
    windings = {name: coils.Winding(name, hot, cold, value, resistance(value))
                for name, hot, cold, value in (("l1", "p1", primary_cold, l1), ("l2", "p2", "p2c", l2),
                                               ("l3", "p3", "p3c", l3))}
    return coils.Transformer(windings, {frozenset(("l1", "l2")): k12, frozenset(("l1", "l3")): k13})


# leads of 20 pH and 2 ohm from each pin to the coils' end lPIN
LEAD_L = 20e-12
LEAD_R = 2.0


def project_leads(inductance=LEAD_L, resistance=LEAD_R):
    return {pin: coils.Winding(f"lead_{pin}", pin, f"l{pin}", inductance, resistance) for pin in load.LOAD_NODES}


def behind_leads(coil, leads=None):
    """The same windings on the coils' ends of the leads."""
    leads = project_leads() if leads is None else leads
    windings = {name: coils.Winding(name, f"l{winding.hot}", winding.cold if winding.cold in load.GROUNDS
                                    else f"l{winding.cold}", winding.inductance, winding.resistance)
                for name, winding in coil.windings.items()}
    return coils.Transformer(windings, coil.couplings).with_leads(leads.values())


def capacitive_ports(frequency, capacitance):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1j * omega[:, None, None] * np.diag(capacitance)[None]


# port capacitances in LOAD_NODES order, every cold end on 1 F (AC ground)
def tank_ports(frequency, c1=C_TANK, c2=100e-15, c3=100e-15):
    return capacitive_ports(frequency, [c1, 1.0, c2, 1.0, c3, 1.0])


# --------------------------------------------------------------------------
# netlist and coils
# --------------------------------------------------------------------------

def test_spice_numbers():
    assert netlist.number("270p") == pytest.approx(270e-12, rel=1e-12, abs=0)
    assert netlist.number("1.5meg") == pytest.approx(1.5e6, rel=1e-12)
    assert netlist.number("28e9") == pytest.approx(28e9, rel=1e-12)
    assert netlist.evaluate("{6.2831853*f0*l/q}", {"f0": 28e9, "l": 1e-10, "q": 12.0}) == \
        pytest.approx(6.2831853 * 28e9 * 1e-10 / 12, rel=1e-12)


@pytest.mark.parametrize("text", ["", "12x3", "{__import__('os')}", "{f0 +}", "{l9}", "p"])
def test_spice_numbers_reject(text):
    with pytest.raises(ValueError):
        netlist.evaluate(text, {"f0": 28e9})


def test_coils_from_file(tmp_path):
    path = tmp_path / "coils.sp"
    path.write_text(".subckt coils a b vdd\n.param q=10 f0=1e9\n.param la=1n lb=2n ka=0.5\n"
                    "l1 a x {la}\nr1 x vdd {6.2831853*f0*la/q}\nl2 b y {lb}\n"
                    "+\nr2 y vdd 3\nk1 l1 l2 {ka}\n.ends coils\n")
    top = tmp_path / "top.sp"
    top.write_text(".subckt top n1 n2 vdd\nxcoil n1 n2 vdd coils\n.ends top\n")
    found = coils.read(path, top=top)
    assert found.windings["l1"].hot == "n1" and found.windings["l1"].cold == "vdd"
    assert found.windings["l1"].resistance == pytest.approx(6.2831853 * 1e9 * 1e-9 / 10, rel=1e-12)
    assert found.windings["l2"].resistance == 3.0
    mutual = found.inductance_matrix(["l1", "l2"])[0, 1]
    assert mutual == pytest.approx(0.5 * math.sqrt(2) * 1e-9, rel=1e-12, abs=0)


def test_coils_follow_the_instance_wiring(tmp_path):
    # the same windings behind a pin list in the other order reach the other nets
    path = tmp_path / "coils.sp"
    body = "l1 a x 1n\nr1 x vdd 1\nl2 b y 2n\nr2 y vdd 2\n.ends coils\n"
    top = tmp_path / "top.sp"
    top.write_text("xcoil p2 p3 vdd coils\n")
    path.write_text(".subckt coils a b vdd\n" + body)
    assert coils.read(path, top=top).windings["l1"].hot == "p2"
    path.write_text(".subckt coils b a vdd\n" + body)
    assert coils.read(path, top=top).windings["l1"].hot == "p3"
    top.write_text("xcoil p2 vdd coils\n")
    with pytest.raises(ValueError):
        coils.read(path, top=top)


def test_project_coils_follow_their_q():
    parameters, _ = netlist.read_subckt(coils.COILS_FILE, "coils")
    found = coils.read()
    for name in ("l1", "l2", "l3", "lg", "le"):
        winding = found.windings[name]
        assert winding.inductance == parameters[name]
        assert winding.resistance == pytest.approx(2 * math.pi * parameters["f0"] * winding.inductance
                                                   / parameters["q"], rel=1e-6)
    assert found.coupling("l1", "l2") == parameters["k12"]
    assert found.coupling("l2", "l3") == 0.0


def test_project_windings_end_on_the_coils_side_of_the_leads():
    found = coils.read()
    ends = {name: (found.windings[name].hot, found.windings[name].cold) for name in load.WINDINGS}
    assert ends == {"l1": ("lp1", "lp1c"), "l2": ("lp2", "lp2c"), "l3": ("lp3", "lp3c")}
    assert load.end_pins(found.with_leads(project_leads().values()), "l1") == ("p1", "p1c")
    assert (found.windings["lg"].hot, found.windings["lg"].cold) == ("lgin", "lgbase")
    assert (found.windings["le"].hot, found.windings["le"].cold) == ("lemit", "vss")


@pytest.mark.parametrize("text", [
    ".subckt coils a vdd\nl1 a x 1n\n.ends coils\n",
    ".subckt coils a vdd\nl1 a x 1n\nr1 x vdd 1\nk1 l1 l9 0.5\n.ends coils\n",
    ".subckt coils a vdd\nl1 a x 1n\nr1 x vdd 1\nl2 a y 1n\nr2 y vdd 1\nk1 l1 l2 1.2\n.ends coils\n",
    ".subckt other a vdd\nl1 a x 1n\nr1 x vdd 1\n.ends other\n",
    ".subckt coils a vdd\nl1 a x 1n\nr1 x vdd nonsense\n.ends coils\n",
])
def test_coils_reject(tmp_path, text):
    path = tmp_path / "coils.sp"
    path.write_text(text)
    with pytest.raises(ValueError):
        coils.read(path)


LEADS_TEXT = (".subckt core_leads a b a_coil b_coil\n"
              "la a a_mid 2.0e-11\nra a_mid a_coil 1.5\n"
              "lb b b_mid 6.0e-11\nrb b_mid b_coil 5.28\n.ends core_leads\n")


def test_leads_from_file(tmp_path):
    path = tmp_path / "leads.sp"
    path.write_text(LEADS_TEXT)
    top = tmp_path / "top.sp"
    top.write_text("xlead p1 p2 lp1 lp2 core_leads\n")
    found = coils.leads(path, top=top)
    assert found == {"p1": coils.Winding("lead_p1", "p1", "lp1", 20e-12, 1.5),
                     "p2": coils.Winding("lead_p2", "p2", "lp2", 60e-12, 5.28)}
    # the pins in the other order reach the other nets
    top.write_text("xlead p2 p1 lp2 lp1 core_leads\n")
    assert coils.leads(path, top=top)["p2"].inductance == 20e-12


@pytest.mark.parametrize("change", [
    ("ra a_mid a_coil 1.5\n", ""),
    ("ra a_mid a_coil 1.5\n", "ra a_mid a_coil 1.5\nca a_mid 0 1f\n"),
    ("la a a_mid 2.0e-11\nra a_mid a_coil 1.5\n", "la a a_coil 2.0e-11\nra a_mid a_coil 1.5\n"),
    ("rb b_mid b_coil 5.28", "rb b_mid a_coil 5.28"),
    ("lb b b_mid 6.0e-11", "lb b b_mid 0"),
    ("a b a_coil b_coil", "a b a_coil"),
])
def test_leads_reject(tmp_path, change):
    path = tmp_path / "leads.sp"
    path.write_text(LEADS_TEXT.replace(*change))
    top = tmp_path / "top.sp"
    top.write_text("xlead p1 p2 lp1 lp2 core_leads\n")
    with pytest.raises(ValueError):
        coils.leads(path, top=top)


def test_mixer_load_from_file():
    assert coils.mixer_load() == (50.0, pytest.approx(40e-15, rel=1e-12, abs=0))


# --------------------------------------------------------------------------
# three-winding load
# --------------------------------------------------------------------------

def test_single_tank_at_resonance():
    # (R + jX) || 1/(jwC) at w0 = 1/sqrt(LC) is X^2/R - jX
    resonance = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))
    frequency = np.array([resonance])
    z11 = load.load_network(transformer(), tank_ports(frequency), frequency).z[0, 0, 0]
    reactance = 2 * math.pi * resonance * L_TANK
    resistance = 2 * math.pi * F_Q * L_TANK / Q
    assert z11.real == pytest.approx(reactance ** 2 / resistance, rel=1e-9)
    assert z11.imag == pytest.approx(-reactance, rel=1e-9)
    assert z11.real == pytest.approx(227.6, abs=0.5)


@pytest.mark.parametrize("cold_end", [0.3 + 2.0j, 4.0 - 1.5j])
def test_primary_cold_end_is_a_load_node(cold_end):
    # the primary from p1 to p1c, with Zc from p1c to ground, is the
    # winding and Zc in series, parallel to the tank capacitor:
    # Z11 = 1 / (jwC1 + 1 / (R1 + jwL1 + Zc))
    resonance = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))
    frequency = np.array([resonance])
    omega = 2 * math.pi * resonance
    ports = tank_ports(frequency)
    ports[0, 1, 1] = 1 / cold_end
    network = load.load_network(transformer(), ports, frequency).z[0]
    winding = 2 * math.pi * F_Q * L_TANK / Q + 1j * omega * L_TANK
    expected = 1 / (1j * omega * C_TANK + 1 / (winding + cold_end))
    assert network[0, 0] == pytest.approx(expected, rel=1e-9)
    grounded = load.load_network(transformer(primary_cold="vdd"), ports, frequency).z[0, 0, 0]
    assert abs(network[0, 0] - grounded) > 0.2 * abs(grounded)
    # Zc carries the tank's current: V(p1c) / V(p1) = Zc / (winding + Zc)
    assert network[1, 0] / network[0, 0] == pytest.approx(cold_end / (winding + cold_end), rel=1e-9)


def test_leads_are_in_series_with_the_windings():
    # the primary behind a lead at each end: Z11 = 1 / (jwC1 + 1 / (2 Zlead + Zw + Zc))
    resonance = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))
    frequency = np.array([resonance, 1.1 * resonance])
    omega = 2 * np.pi * frequency
    cold_end = 0.5 + 1.0j
    ports = tank_ports(frequency)
    ports[:, 1, 1] = 1 / cold_end
    z11 = load.load_network(behind_leads(transformer()), ports, frequency).z[:, 0, 0]
    winding = 2 * math.pi * F_Q * L_TANK / Q + 1j * omega * L_TANK
    lead = LEAD_R + 1j * omega * LEAD_L
    assert np.allclose(z11, 1 / (1j * omega * C_TANK + 1 / (2 * lead + winding + cold_end)), rtol=1e-9, atol=0)
    without = load.load_network(transformer(), ports, frequency).z[:, 0, 0]
    assert np.all(np.abs(z11 - without) > 0.1 * np.abs(without))


def test_winding_on_an_unknown_net_is_refused():
    # a winding whose cold end reaches no pin, and one on a net no lead joins
    with pytest.raises(ValueError):
        load.incidence(transformer(primary_cold="floating"))
    with pytest.raises(ValueError):
        load.end_pins(behind_leads(transformer(primary_cold="floating")), "l1")


def test_two_coupled_tanks_poles():
    # equation (1) of the three-winding transformer paper: w0 / sqrt(1 +- k)
    k = 0.3
    matrix = L_TANK * np.array([[1, k], [k, 1]])
    f0 = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))
    found = load.natural_frequencies(matrix, [C_TANK, C_TANK])
    assert found == pytest.approx([f0 / math.sqrt(1 + k), f0 / math.sqrt(1 - k)], rel=1e-9)


def test_double_tuned_poles_and_zero_of_z11():
    # l3 uncoupled: its own resonance is both a pole and a zero, the rest is
    # the double-tuned load, poles w0 / sqrt(1 +- k), zero w0 / sqrt(1 - k^2)
    k = 0.3
    c3 = 50e-15
    poles, zeros = load.poles_and_zeros((L_TANK, L_TANK, 129e-12), (k, 0.0), (C_TANK, C_TANK, c3))
    f0 = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))
    f3 = 1 / (2 * math.pi * math.sqrt(129e-12 * c3))
    assert poles == pytest.approx(sorted([f0 / math.sqrt(1 + k), f0 / math.sqrt(1 - k), f3]), rel=1e-9)
    assert zeros == pytest.approx(sorted([f0 / math.sqrt(1 - k * k), f3]), rel=1e-9)


def test_closed_form_equals_matrix_form():
    # lossless windings with capacitors on the hot ends and the cold ends at
    # AC ground: equations (12) to (14) against the nodal solution
    frequency = np.linspace(15e9, 45e9, 31)
    inductance, coupling, capacitance = (300e-12, 250e-12, 200e-12), (0.45, 0.4), (250e-15, 160e-15, 90e-15)
    coil = transformer(*inductance, *coupling, q=1e12)
    ports = tank_ports(frequency, *capacitance)
    matrix = load.load_network(coil, ports, frequency).z[:, 0, 0]
    closed = load.z11_closed_form(frequency, inductance, coupling, capacitance)
    assert np.allclose(matrix, closed, rtol=1e-6, atol=0)
    poles, zeros = load.poles_and_zeros(inductance, coupling, capacitance)
    assert len(poles) == 3 and len(zeros) == 2
    assert poles[0] < zeros[0] < poles[1] < zeros[1] < poles[2]


@pytest.mark.parametrize("args", [
    ((1e-10, 1e-10), (0.3, 0.3), (1e-13, 1e-13, 1e-13)),
    ((1e-10, 1e-10, 1e-10), (0.8, 0.8), (1e-13, 1e-13, 1e-13)),
    ((1e-10, 1e-10, 1e-10), (0.3, -0.3), (1e-13, 1e-13, 1e-13)),
    ((1e-10, 1e-10, 1e-10), (0.3, 0.3), (1e-13, math.nan, 1e-13)),
])
def test_closed_form_rejects(args):
    with pytest.raises(ValueError):
        load.poles_and_zeros(*args)


# --------------------------------------------------------------------------
# cascade
# --------------------------------------------------------------------------

def random_core(frequency, seed=3, size=len(amplifier.PORTS)):
    """A core with no path that bypasses the gm cells and the cascode."""
    generator = np.random.default_rng(seed)
    omega = 2 * np.pi * frequency
    base = (generator.uniform(0.5e-3, 5e-3, (size, size))
            + 1j * generator.uniform(-5e-3, 5e-3, (size, size)))
    admittance = base[None] * (omega / omega[0])[:, None, None] ** 0.5
    for node in range(size):
        admittance[:, node, node] += 0.02 + 1j * omega * 100e-15
    admittance[:, amplifier.LOAD, amplifier.SOURCE] -= 0.04
    admittance[:, amplifier.OUTC, amplifier.LOAD] -= 0.1
    admittance[:, amplifier.OUTPUT, amplifier.OUTC] -= 0.08
    for row, column in ([amplifier.OUTPUT, node] for node in amplifier.LOAD + [amplifier.SOURCE]):
        admittance[:, row, column] = 0
    admittance[:, amplifier.OUTC, amplifier.SOURCE] = 0
    return admittance


def exact_s21(admittance, coil, frequency, output_load, source_resistance):
    """Nodal solution of the core with the coils, source and load attached."""
    terminations = np.zeros_like(admittance)
    terminations[:, amplifier.SOURCE, amplifier.SOURCE] = 1 / source_resistance
    terminations[:, amplifier.LOAD[0]:amplifier.LOAD[-1] + 1, amplifier.LOAD[0]:amplifier.LOAD[-1] + 1] = \
        load.coil_admittance(coil, frequency)
    terminations[:, amplifier.OUTPUT, amplifier.OUTPUT] = output_load
    drive = np.zeros(admittance.shape[:2], dtype=complex)
    drive[:, amplifier.SOURCE] = 1 / source_resistance
    voltage = np.linalg.solve(admittance + terminations, drive[..., None])[..., 0]
    return 2 * voltage[:, amplifier.OUTPUT]


def test_cascade_equals_the_whole_network():
    frequency = np.array([24e9, 28e9, 30e9])
    admittance = random_core(frequency)
    coil = transformer(k12=0.25, k13=0.29)
    output = amplifier.mixer_admittance(frequency, 50.0, 40e-15)
    model = amplifier.s21(admittance, coil, frequency, output, 50.0)
    assert np.allclose(model, exact_s21(admittance, coil, frequency, output, 50.0), rtol=1e-9, atol=0)


def test_cascade_known_answer():
    # unilateral core: gm1 into p1 alone, one gm path, ideal follower of
    # gain 0.5 into a load equal to its output conductance
    frequency = np.array([28e9])
    size = len(amplifier.PORTS)
    admittance = np.zeros((1, size, size), dtype=complex)
    for node in range(size):
        admittance[0, node, node] = 1e-3
    admittance[0, amplifier.SOURCE, amplifier.SOURCE] = 1 / 50
    admittance[0, 1, amplifier.SOURCE] = -0.06
    admittance[0, amplifier.OUTC, 1] = -0.1
    admittance[0, amplifier.OUTC, amplifier.OUTC] = 1 / 75
    admittance[0, amplifier.OUTPUT, amplifier.OUTC] = -0.02
    admittance[0, amplifier.OUTPUT, amplifier.OUTPUT] = 0.02
    coil = transformer()
    output = np.array([0.02 + 0j])
    stages = amplifier.stages(admittance, coil, frequency, output, 50.0)
    assert stages["norton"][0, 0] == pytest.approx(0.06 * 0.5, rel=1e-12)
    assert stages["follower"][0] == pytest.approx(0.5, rel=1e-12)
    z11 = stages["load"].z[0, 0, 0]
    expected = 2 * 0.5 * 0.1 * z11 * 0.03 * 75
    assert stages["s21"][0] == pytest.approx(expected, rel=1e-9)
    assert abs(stages["s21"][0]) > 1


@pytest.mark.parametrize("damage", ["shape", "nan"])
def test_cascade_rejects(damage):
    frequency = np.array([28e9])
    admittance = random_core(frequency)
    admittance = admittance[:, :8, :8] if damage == "shape" else np.where(admittance == 0, np.nan, admittance)
    with pytest.raises(ValueError):
        amplifier.s21(admittance, transformer(), frequency, np.array([0.02]), 50.0)


# --------------------------------------------------------------------------
# noise
# --------------------------------------------------------------------------

def test_friis_two_stages():
    # 3 dB then 10 dB behind 10 dB of gain: F = 2 + (10 - 1) / 10
    assert noise.friis(2.0, 10.0, 10.0) == pytest.approx(2.9, abs=1e-12)
    assert noise.friis(2.0, 10.0, 1.0) == pytest.approx(11.0, abs=1e-12)
    assert noise.factor_db(noise.friis(1.0, 2.0, 1.0)) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("gain", [0.0, math.nan, math.inf])
def test_friis_rejects(gain):
    with pytest.raises(ValueError):
        noise.friis(2.0, 10.0, gain)


def synthetic_runs(parameters, frequency):
    impedances = noise.source_impedances(frequency)
    return impedances, np.sqrt(np.array([parameters.equivalent(impedance) for impedance in impedances]))


def test_noise_parameters_round_trip():
    frequency = np.array([24e9, 28e9])
    truth = noise.NoiseParameters(np.array([4e-19, 3e-19]), np.array([2e-21, 1e-21]),
                                  np.array([3e-21 - 8e-21j, 1e-21 + 2e-21j]))
    found = noise.NoiseParameters.from_runs(*synthetic_runs(truth, frequency))
    assert np.allclose(found.voltage, truth.voltage, rtol=1e-9, atol=0)
    assert np.allclose(found.current, truth.current, rtol=1e-9, atol=0)
    assert np.allclose(found.correlation, truth.correlation, rtol=1e-7, atol=0)


def test_noise_parameters_uncorrelated_known_answer():
    # en and in uncorrelated: Ropt = en / in, Fmin = 1 + en in / (2 k T0)
    voltage, current = 4 * BOLTZMANN * T0 * 10.0, 4 * BOLTZMANN * T0 / 250.0
    parameters = noise.NoiseParameters([voltage], [current], [0j])
    assert parameters.optimum_impedance[0] == pytest.approx(50.0, rel=1e-12)
    assert parameters.noise_resistance[0] == pytest.approx(10.0, rel=1e-12)
    assert parameters.minimum_factor[0] == pytest.approx(1.4, rel=1e-12)
    assert parameters.factor([50.0])[0] == pytest.approx(1.4, rel=1e-12)
    assert parameters.factor([100.0])[0] == pytest.approx(1 + 10 / 100 + 100 / 250, rel=1e-12)


def test_noise_of_a_series_resistor():
    # a 25 ohm series resistor at T0 in front of a 50 ohm source: F = 1.5
    parameters = noise.NoiseParameters([4 * BOLTZMANN * T0 * 25.0], [0.0], [0j])
    assert parameters.factor([50.0])[0] == pytest.approx(1.5, rel=1e-12)


def test_noise_figure_of_a_noiseless_second_stage():
    # first stage alone, 3 dB; a noiseless second stage adds nothing, and
    # with noise it adds (F2 - 1) / G1 as Friis has it
    frequency = np.array([28e9])
    first = noise.NoiseParameters([4 * BOLTZMANN * T0 * 50.0], [0.0], [0j])
    quiet = noise.NoiseParameters([0.0], [0.0], [0j])
    coil = transformer(q=1e12)
    ports = tank_ports(frequency) + 0.01 * np.eye(6)[None]
    network = load.coil_admittance(coil, frequency) + ports
    norton = np.array([[0.03, 0, 0, 0, 0, 0]], dtype=complex)
    arguments = (norton, network, 0, np.array([0.01 + 0j]), coil, frequency, 27.0)
    assert noise.factor_db(noise.noise_figure(first, quiet, *arguments))[0] == pytest.approx(3.0103, abs=1e-4)

    second = noise.NoiseParameters([4 * BOLTZMANN * T0 * 5.0], [0.0], [0j])
    source = np.array(network)
    source[0, 0, 0] -= 0.01
    thevenin = np.linalg.inv(source)[0, 0, 0]
    voltage = thevenin * 0.03
    gain = abs(voltage) ** 2 * 50 / thevenin.real
    expected = 2 + (5.0 / thevenin.real) / gain
    assert noise.noise_figure(first, second, *arguments)[0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("values", [
    (None, [1e-21], [0j]),
    ([1e-19], [math.nan], [0j]),
    ([1e-19, 2e-19], [1e-21], [0j]),
    ([-1e-19], [1e-21], [0j]),
    (["x"], [1e-21], [0j]),
])
def test_noise_parameters_reject(values):
    with pytest.raises(ValueError):
        noise.NoiseParameters(*values)


def test_noise_runs_reject_too_few():
    frequency = np.array([28e9])
    impedances = noise.source_impedances(frequency)[:3]
    with pytest.raises(ValueError):
        noise.NoiseParameters.from_runs(impedances, np.ones((3, 1)) * 1e-9)


# --------------------------------------------------------------------------
# detector
# --------------------------------------------------------------------------

def square_law_detector(tap=0.35, compression=0.0):
    return detector.Detector(vdd=2.0, signal_drop=0.46, reference_drop=0.46, offset=0.0,
                             temperature=27.0, tap=tap, compression=compression)


def square_law(found):
    """Constants (a, 10, 0) of the law that reads found's small-signal square law."""
    scale = (found.tap / detector.thermal_voltage(found.temperature)) ** 2 * 2 * found.resistance * 1e-3 / 4
    return (-10 * math.log10(found.signal_drop * scale), 10.0, 0.0)


def test_reading_law_on_a_known_square_law():
    found = square_law_detector()
    law = square_law(found)
    levels = np.array([-50.0, -45.0, -40.0])
    assert np.allclose(found.reading_dbm(levels, law), levels, atol=2e-3)
    # at -10 dBm, x = 1.3 and I0(x) - 1 is 0.46 dB above x^2 / 4
    x = float(found.x(-10.0))
    assert found.reading_dbm(-10.0, law) + 10 == pytest.approx(10 * math.log10((np.i0(x) - 1) / (x * x / 4)),
                                                                abs=1e-9)


def test_reading_scales_with_tap_and_offset():
    found = square_law_detector()
    law = square_law(found)
    assert square_law_detector(tap=0.7).reading_dbm(-50.0, law) == pytest.approx(-50 + 6.0206, abs=0.01)
    # an offset that the ratio does not cancel reads as a shift in v
    shifted = detector.Detector(2.0, 0.46, 0.45, 0.0, 27.0, 0.35, 0.0)
    assert shifted.reading(-100.0) == pytest.approx(0.01, abs=1e-9)
    assert detector.Detector(2.0, 0.46, 0.45, 0.46 / 0.45 - 1, 27.0, 0.35, 0.0).reading(-100.0) == \
        pytest.approx(0.0, abs=1e-9)


def test_characterise_recovers_tap_and_compression():
    truth = square_law_detector(tap=0.37, compression=0.25)
    levels = (-30.0, -5.0)
    readings = [truth.reading(level) for level in levels]
    found = detector.characterise(levels, readings, 2.0, 0.46, 0.46, 0.0, 27.0)
    assert found.tap == pytest.approx(0.37, rel=1e-6)
    assert found.compression == pytest.approx(0.25, rel=1e-5)
    assert found.reading(-15.0) == pytest.approx(truth.reading(-15.0), rel=1e-6)


@pytest.mark.parametrize("levels, readings", [
    ((-30.0,), (0.002,)),
    ((-5.0, -30.0), (0.6, 0.002)),
    ((-30.0, -5.0), (0.002, math.nan)),
    ((-30.0, -5.0), (0.002, -0.6)),
    ((-30.0, -5.0), (0.002, 50.0)),
])
def test_characterise_rejects(levels, readings):
    with pytest.raises(ValueError):
        detector.characterise(levels, readings, 2.0, 0.46, 0.46, 0.0, 27.0)


@pytest.mark.parametrize("field, value", [("tap", math.nan), ("signal_drop", None), ("vdd", "2.0"),
                                          ("compression", True)])
def test_detector_rejects(field, value):
    values = dict(vdd=2.0, signal_drop=0.46, reference_drop=0.46, offset=0.0, temperature=27.0,
                  tap=0.35, compression=0.2)
    values[field] = value
    with pytest.raises(ValueError):
        detector.Detector(**values)


def test_law_constants_of_the_project():
    constants = detector.law_constants()
    assert len(constants) == 3 and 9 < constants[1] < 11


# --------------------------------------------------------------------------
# block figures
# --------------------------------------------------------------------------

def good_blocks(frequency=np.array([28e9, 30e9])):
    return blocks.Blocks(corner="typ", temperature=27.0, frequency=frequency,
                         admittance={mode: random_core(frequency) for mode in amplifier.MODES},
                         detector_admittance=np.full(len(frequency), 1j * 4.5e-3),
                         tap_ratio=np.linspace(0.36 + 0.06j, 0.35 + 0.07j, len(frequency)),
                         detector=square_law_detector(), leads=project_leads(), bare_frequency=frequency,
                         bare_admittance={mode: random_core(frequency, size=len(blocks.BARE_PORTS))
                                          for mode in blocks.BARE_MODES})


def test_blocks_round_trip():
    figures = good_blocks()
    again = blocks.Blocks.from_json(figures.to_json())
    for mode in amplifier.MODES:
        assert np.array_equal(again.admittance[mode], figures.admittance[mode])
    for mode in blocks.BARE_MODES:
        assert np.array_equal(again.bare_admittance[mode], figures.bare_admittance[mode])
    assert np.array_equal(again.bare_frequency, figures.bare_frequency)
    assert again.detector == figures.detector
    assert again.leads == figures.leads
    assert again.tap_scale(30e9) == pytest.approx(abs(0.35 + 0.07j) / abs(0.36 + 0.06j), rel=1e-12)


@pytest.mark.parametrize("damage", ["mode", "nan", "shape", "detector", "frequency", "json",
                                    "lead", "lead value", "bare", "bare frequency"])
def test_blocks_reject(damage):
    record = json.loads(good_blocks().to_json())
    if damage == "mode":
        del record["admittance"]["lb"]
    elif damage == "nan":
        record["admittance"]["wb"]["real"][0][0][0] = math.nan
    elif damage == "shape":
        record["tap_ratio"]["real"] = [0.36]
    elif damage == "detector":
        del record["detector"]["tap"]
    elif damage == "frequency":
        record["frequency"] = [30e9, 28e9]
    elif damage == "lead":
        del record["leads"]["p1c"]
    elif damage == "lead value":
        record["leads"]["p2"]["inductance"] = "20p"
    elif damage == "bare":
        record["bare_admittance"]["lb"]["real"] = record["bare_admittance"]["lb"]["real"][:1]
    elif damage == "bare frequency":
        del record["bare_frequency"]
    text = "{garbled" if damage == "json" else json.dumps(record)
    with pytest.raises(ValueError):
        blocks.Blocks.from_json(text)


@pytest.mark.parametrize("ports, coil_names", [(amplifier.PORTS, load.WINDINGS),
                                               (blocks.BARE_PORTS, load.WINDINGS + ("lg", "le"))])
def test_fixtures_and_leads_are_taken_off(ports, coil_names):
    # a core of known Y at its pins, behind the leads, the bench's feed
    # inductors and series capacitors, as ngspice sees it, comes back as it was
    frequency = np.array([28e9, 30e9])
    omega = 2 * np.pi * frequency
    truth = random_core(frequency, size=len(ports))
    leads = project_leads()
    coil = behind_leads(transformer())
    windings = [coil.windings[name] for name in load.WINDINGS]
    windings += [coils.Winding("lg", "lgin", "lgbase", 270e-12, 4.0), coils.Winding("le", "lemit", "vss", 50e-12, 0.7)]
    feeds = blocks.feeds(winding for winding in windings if winding.name in coil_names)
    measured = blocks.measured_ports(ports, leads)
    assert measured[-8:] == ("lp1", "lp1c", "lp2", "lp2c", "lp3", "lp3c", "outc", "rfout")

    impedance = np.linalg.inv(truth)
    for pin, lead in leads.items():
        index = ports.index(pin)
        impedance[:, index, index] += lead.resistance + 1j * omega * lead.inductance
    with_feeds = np.linalg.inv(impedance)
    for hot, cold, resistance in feeds:
        feed = 1 / (resistance + 1j * omega * blocks.FEED_INDUCTANCE)
        first = measured.index(hot)
        with_feeds[:, first, first] += feed
        if cold:
            second = measured.index(cold)
            with_feeds[:, second, second] += feed
            with_feeds[:, first, second] -= feed
            with_feeds[:, second, first] -= feed
    impedance = np.linalg.inv(with_feeds)
    for index, port in enumerate(measured):
        if port not in blocks.OPEN_PORTS:
            impedance[:, index, index] += 1 / (1j * omega * blocks.FIXTURE_CAPACITANCE)
    z0 = blocks.PORT_IMPEDANCE
    identity = np.eye(len(ports))[None]
    scattering = (impedance - z0 * identity) @ np.linalg.inv(impedance + z0 * identity)

    found = blocks.core_admittance(frequency, scattering, measured, feeds)
    assert np.allclose(blocks.take_off_leads(frequency, found, measured, leads), truth, rtol=1e-6, atol=1e-12)
    # the leads left on change the core by far more than the tolerance
    assert not np.allclose(found, truth, rtol=1e-2, atol=0)


def test_s_matrix_reader(tmp_path):
    names = blocks.s_columns(2)
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = ["2.8e10 " + " ".join("0.1 -0.2" for _ in names), "3.0e10 " + " ".join("0.3 0.4" for _ in names)]
    path = tmp_path / "core.txt"
    path.write_text("\n".join([header] + rows) + "\n")
    frequency, matrix = blocks.read_s_matrix(path, 2)
    assert list(frequency) == [28e9, 30e9]
    assert matrix[1, 0, 1] == 0.3 + 0.4j
    path.write_text("\n".join([header, rows[0].replace("-0.2", "x", 1)]) + "\n")
    with pytest.raises(ValueError):
        blocks.read_s_matrix(path, 2)
    path.write_text("\n".join([header.replace("s_2_2 s_2_2", "s_9_9 s_9_9"), rows[0]]) + "\n")
    with pytest.raises(ValueError):
        blocks.read_s_matrix(path, 2)


@pytest.mark.parametrize("text", ["i(vibdet) = 1.0e-4\n", "v(det_int) 1.5\n", "v(det_int) = nan\n", ""])
def test_values_reader_rejects(tmp_path, text):
    path = tmp_path / "core_op.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        blocks.read_values(path, ["v(det_int)"])


def test_values_reader(tmp_path):
    path = tmp_path / "idle.txt"
    path.write_text("v(det_int) = 1.535188e+00\nv(vdd) = 2.000000e+00\n")
    assert blocks.read_values(path, ["v(det_int)", "v(vdd)"]) == {"v(det_int)": 1.535188, "v(vdd)": 2.0}


@pytest.mark.parametrize("with_leads", [False, True])
def test_winding_noise_is_thermal_noise_of_z11(with_leads):
    # the windings and leads are the only lossy parts, so Nyquist gives 4 k T Re Z11
    frequency = np.array([22e9, 28e9, 34e9])
    coil = transformer(l1=300e-12, l2=250e-12, l3=200e-12, k12=0.45, k13=0.4)
    coil = behind_leads(coil) if with_leads else coil
    network = load.coil_admittance(coil, frequency) + capacitive_ports(
        frequency, [250e-15, 2e-12, 160e-15, 1e-12, 90e-15, 1e-12])
    impedance = np.linalg.inv(network)
    for port in (0, 2):
        found = noise.winding_noise(coil, frequency, 85.0, impedance, port)
        expected = 4 * BOLTZMANN * (85.0 + 273.15) * impedance[:, port, port].real
        assert np.allclose(found, expected, rtol=1e-9, atol=0)


def test_correlated_noise_optimum():
    # Fmin is reached at Zopt and nowhere else
    parameters = noise.NoiseParameters([3e-19], [1.6e-21], [1.3e-21 + 1.3e-20j])
    optimum = parameters.optimum_impedance
    assert parameters.factor(optimum)[0] == pytest.approx(parameters.minimum_factor[0], rel=1e-12)
    for step in (1 + 0j, -1 + 0j, 1j, -1j):
        assert parameters.factor(optimum + step)[0] > parameters.minimum_factor[0]


def test_compressed_rise_known_answer():
    # 1 + y = A exp(-rho y) has 1 + y = W(rho A e^rho) / rho
    from scipy.special import lambertw
    x, compression = 2.0, 0.5
    scale = float(np.i0(x))
    expected = lambertw(compression * scale * math.exp(compression)).real / compression - 1
    assert detector.rise(x, compression) == pytest.approx(expected, rel=1e-9)
    assert detector.rise(x, 0.0) == pytest.approx(scale - 1, rel=1e-12)


def test_tank_capacitance_of_every_winding():
    # a tank is its hot pin in series with its cold pin, the primary's too,
    # also when the windings reach the pins through leads
    frequency = 28e9
    ports = np.diag(1j * 2 * np.pi * frequency * np.array([300e-15, 2e-12, 100e-15, 1e-12, 60e-15, 0.5e-12]))
    expected = (300e-15 * 2e-12 / 2.3e-12, 100e-15 * 1e-12 / 1.1e-12, 60e-15 * 0.5e-12 / 0.56e-12)
    for coil in (transformer(), behind_leads(transformer())):
        assert load.tank_capacitance(ports, frequency, coil) == pytest.approx(expected, rel=1e-12, abs=0)
    # a primary whose cold end is on vdd sees its hot pin alone
    grounded = load.tank_capacitance(ports, frequency, transformer(primary_cold="vdd"))
    assert grounded[0] == pytest.approx(300e-15, rel=1e-12, abs=0)
    assert load.series_inductance(behind_leads(transformer()), "l1") == pytest.approx(2 * LEAD_L, rel=1e-12)


def test_tank_capacitance_of_an_inductive_cold_end():
    # 2 ohm of reactance at the cold end, inductive, against 19 ohm of the
    # hot port: the tank is C1 / (1 - w C1 X)
    frequency = 28e9
    omega = 2 * np.pi * frequency
    node = 1j * omega * np.array([300e-15, 1.0, 100e-15, 1.0, 60e-15, 1.0])
    node[1] = 1 / 2j
    found = load.tank_capacitance(np.diag(node), frequency, transformer())
    assert found[0] == pytest.approx(300e-15 / (1 - omega * 300e-15 * 2.0), rel=1e-9, abs=0)
    node[1] = 1 / 40j
    with pytest.raises(ValueError):
        load.tank_capacitance(np.diag(node), frequency, transformer())


# --------------------------------------------------------------------------
# coil search
# --------------------------------------------------------------------------

def input_coils(lg=270e-12, le=50e-12, resistance=(4.0, 0.7)):
    return {"lg": coils.Winding("lg", "lgin", "lgbase", lg, resistance[0]),
            "le": coils.Winding("le", "lemit", "vss", le, resistance[1])}


def test_input_coils_fold_into_the_bare_core():
    # rfin -ya- lgin -lg- lgbase -yb- lemit -le- ground: the input admittance
    # is that of the four in series
    frequency = np.array([24e9, 30e9])
    omega = 2 * np.pi * frequency
    size = len(blocks.BARE_PORTS)
    bare = np.zeros((len(frequency), size, size), dtype=complex)
    for index in range(size):
        bare[:, index, index] = 1e-3
    index = {port: blocks.BARE_PORTS.index(port) for port in ("rfin", "lgin", "lgbase", "lemit")}
    for port in index.values():
        bare[:, port, port] = 0
    for (first, second), value in ((("rfin", "lgin"), 1j * omega * 1e-12), (("lgbase", "lemit"), 0.02 + 0j)):
        bare[:, index[first], index[first]] += value
        bare[:, index[second], index[second]] += value
        bare[:, index[first], index[second]] -= value
        bare[:, index[second], index[first]] -= value
    coil = coils.Transformer(input_coils())
    folded = coil_search.fold_input_coils(bare, coil, frequency)
    series = (1 / (1j * omega * 1e-12) + 4.0 + 1j * omega * 270e-12 + 1 / 0.02 + 0.7 + 1j * omega * 50e-12)
    assert folded.shape == (2, len(amplifier.PORTS), len(amplifier.PORTS))
    assert np.allclose(folded[:, 0, 0], 1 / series, rtol=1e-9, atol=0)
    assert np.allclose(folded[:, 1:, 1:], 1e-3 * np.eye(len(amplifier.PORTS) - 1)[None], rtol=1e-12, atol=0)


def test_tank_scale_and_addition():
    frequency = np.array([28e9])
    omega = 2 * np.pi * 28e9
    tanks = [("p1", 40e-15), ("p2", 25e-15), ("p3", 6e-15)]
    core = np.zeros((1, len(amplifier.PORTS), len(amplifier.PORTS)), dtype=complex)
    added = coil_search.with_tanks(core, frequency, tanks, [10e-15, -5e-15, 0.0], 1.0)
    scaled = coil_search.with_tanks(core, frequency, tanks, [10e-15, 0.0, 0.0], 0.9)
    diagonal = [amplifier.PORTS.index(pin) for pin, _ in tanks]
    assert np.allclose(added[0, diagonal, diagonal].imag / omega, [10e-15, -5e-15, 0.0], rtol=1e-12, atol=1e-30)
    assert np.allclose(scaled[0, diagonal, diagonal].imag / omega, [5e-15, -2.5e-15, -0.6e-15], rtol=1e-9,
                       atol=1e-30)


def test_first_stage_with_other_input_coils():
    # a lossless change dZ of the input coils moves the source by dZ, and a
    # resistance added to them adds its own thermal noise
    frequency = np.array([28e9])
    parameters = noise.NoiseParameters([3e-19], [1.6e-21], [1.3e-21 + 1.3e-20j])
    project = coils.Transformer(input_coils())
    for change in (+100e-12, -100e-12):
        coil = coils.Transformer(input_coils(lg=270e-12 + change))
        shifted = coil_search.first_stage(parameters, project, coil, frequency, 27.0)
        reactance = 2j * np.pi * 28e9 * change
        for source in (50.0, 30 - 20j):
            assert shifted.factor([source])[0] == pytest.approx(parameters.factor([source + reactance])[0],
                                                                 rel=1e-9)
    quiet = noise.NoiseParameters([0.0], [0.0], [0j])
    lossier = coils.Transformer(input_coils(resistance=(6.0, 0.7)))
    found = coil_search.first_stage(quiet, project, lossier, frequency, 27.0)
    assert found.voltage[0] == pytest.approx(4 * BOLTZMANN * 300.15 * 2.0, rel=1e-9)
    assert found.factor([50.0])[0] == pytest.approx(1 + 2.0 * 300.15 / (50.0 * T0), rel=1e-9)


def test_second_stage_with_a_shunt_at_its_pin():
    # a lossless shunt Y at the input: F'(Zs) = F(Zs / (1 + Y Zs))
    parameters = noise.NoiseParameters([3e-19], [1.6e-21], [1.3e-21 + 1.3e-20j])
    for shunt in (2j * np.pi * 28e9 * 20e-15, -2j * np.pi * 28e9 * 20e-15):
        found = coil_search.second_stage(parameters, np.array([shunt]))
        for source in (50.0, 30 - 20j):
            assert found.factor([source])[0] == pytest.approx(parameters.factor([source / (1 + shunt * source)])[0],
                                                              rel=1e-9)
    assert coil_search.second_stage(parameters, np.array([0j])).current[0] == parameters.current[0]


def test_worst_corner_in_both_orders():
    first = {"gain_db": 16.0, "nf_db": 3.5, "s11_db": -12.0, "rejection_db": 14.0}
    second = {"gain_db": 15.2, "nf_db": 3.9, "s11_db": -9.5, "rejection_db": 12.5}
    expected = {"gain_db": 15.2, "nf_db": 3.9, "s11_db": -9.5, "rejection_db": 12.5}
    assert coil_search.worst({"a": first, "b": second}) == expected
    assert coil_search.worst({"a": second, "b": first}) == expected
    mixed = {"a": {**first, "nf_db": 4.4}, "b": {**second, "rejection_db": 15.0}}
    assert coil_search.worst(mixed) == {"gain_db": 15.2, "nf_db": 4.4, "s11_db": -9.5, "rejection_db": 14.0}
    assert coil_search.shortfall(expected) == 0.0
    assert coil_search.shortfall({**expected, "gain_db": 14.0, "s11_db": -8.0}) == pytest.approx(2.0, abs=1e-12)


GM_STAGE_TEXT = (".subckt gm_stage p1 p2 p3 vss\n.param c1w=5.2u c3w=2u\n"
                 "xc1 p1 vss cap_cmim w={c1w} l={c1w}\nxc2 p2 vss cap_cmim w=4.1u l=4.1u\n"
                 "xc3 p3 vss cap_cmim w={c3w} l={c3w}\n.ends gm_stage\n")


def test_tank_capacitors_from_file(tmp_path):
    path, core = tmp_path / "gm_stage.sp", tmp_path / "core.sp"
    path.write_text(GM_STAGE_TEXT)
    core.write_text("xgm p1 p2 p3 vss gm_stage\n")
    found = coil_search.tank_capacitors(path, core=core)
    assert [pin for pin, _ in found] == ["p1", "p2", "p3"]
    assert [value for _, value in found] == pytest.approx([40.56e-15, 25.215e-15, 6e-15], rel=1e-9)
    # the gm stage's pins reach the core's nets through its instance
    core.write_text("xgm p2 p1 p3 vss gm_stage\n")
    assert coil_search.tank_capacitors(path, core=core)[0][0] == "p2"


def test_tank_capacitors_none_drawn(tmp_path):
    path, core = tmp_path / "gm_stage.sp", tmp_path / "core.sp"
    path.write_text(".subckt gm_stage p1 p2 p3 vss\n.ends gm_stage\n")
    core.write_text("xgm p1 p2 p3 vss gm_stage\n")
    assert coil_search.tank_capacitors(path, core=core) == [("p1", 0.0), ("p2", 0.0), ("p3", 0.0)]


@pytest.mark.parametrize("change", [("xc2 p2 vss cap_cmim", "xc2 p2 vss rppd"),
                                    ("xc3 p3 vss cap_cmim w={c3w} l={c3w}\n", ""),
                                    ("xc1 p1 vss", "xc1 p1 p2"),
                                    ("w=4.1u l=4.1u", "w=4.1u"),
                                    ("xc3 p3 vss", "xc3 vss vss")])
def test_tank_capacitors_reject(tmp_path, change):
    path, core = tmp_path / "gm_stage.sp", tmp_path / "core.sp"
    path.write_text(GM_STAGE_TEXT.replace(*change))
    core.write_text("xgm p1 p2 p3 vss gm_stage\n")
    with pytest.raises(ValueError):
        coil_search.tank_capacitors(path, core=core)


@pytest.mark.parametrize("damage", ["bare", "noise", "band", "off the record"])
def test_coil_search_refuses_short_records(damage):
    frequency = np.arange(24e9, 30.5e9, 1e9)
    figures = good_blocks(frequency)
    quiet = noise.NoiseParameters(np.full(7, 1e-19), np.full(7, 1e-21), np.zeros(7, dtype=complex))
    figures.first_noise, figures.second_noise = quiet, {mode: quiet for mode in amplifier.MODES}
    assert np.array_equal(coil_search.in_band(figures).frequency, frequency)
    if damage == "bare":
        figures.bare_admittance = {}
    elif damage == "noise":
        figures.first_noise = None
    elif damage == "band":
        figures.bare_frequency = frequency[:-1]
    elif damage == "off the record":
        figures.bare_frequency = frequency + 0.5e9
    with pytest.raises(ValueError):
        coil_search.in_band(figures)


def test_coil_search_cuts_records_to_the_band():
    frequency = np.arange(22e9, 33.5e9, 1e9)
    figures = good_blocks(frequency)
    quiet = noise.NoiseParameters(np.full(12, 1e-19), np.full(12, 1e-21), np.zeros(12, dtype=complex))
    figures.first_noise, figures.second_noise = quiet, {mode: quiet for mode in amplifier.MODES}
    found = coil_search.in_band(figures)
    assert np.array_equal(found.frequency, np.arange(24e9, 30.5e9, 1e9))
    assert np.array_equal(found.bare_frequency, found.frequency)
    assert np.array_equal(found.bare_admittance["lb"], figures.bare_admittance["lb"][2:9])
    assert np.array_equal(found.admittance["hb"], figures.admittance["hb"][2:9])
