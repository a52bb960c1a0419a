#!/usr/bin/env python3
# ==========================================================================
# coil_search.py  coils and tank capacitors searched on the block records
# ==========================================================================
"""Searches lg, le, l1, l2, l3, k12, k13 and a capacitance added to each tank
capacitor (xc1, xc2 and xc3 of circuits/gm_stage.sp at p1, p2 and p3) on the
model's block records of every corner, one CORNER.json a corner as the model
bench writes them with TRILNA_MODEL_RECORDS set.

    coil_search.py FIGURES_FOLDER [--out CSV] [--seeds 0 1 2 3] [--iterations 40] [--population 10]

A candidate is built at each corner and mode from the bare core, which the
records hold without the input coils:

    Y      = Y_aa - Y_ab (Y_bb + Y_in)^-1 Y_ba      lg and le folded in at b = lgin, lgbase, lemit
    Y_kk  += jw (s (C_k + dC_k) - C_k)             tank capacitor k and its addition, all at scale s
    S21, S11                                       the model's cascade with the candidate's windings
    en'    = en + in dZ,    Sv' += 4 k T dR         first stage, dZ = dR + jw dL of lg and le
    in''   = in + jw dC en                          second stage, dC the change at its own pin
    F      = Friis of the two stages, as the model has it

Every winding keeps the Q of circuits/coils.sp at its f0. The records were
simulated with the project's lg and le, so the bare core holds the bias
that their resistance sets, and the first stage's noise parameters hold
their noise. A change of either coil is carried as a series impedance at
the input, which leaves out the capacitance of the emitter and base nodes
behind it. The search's NF for other input coils is therefore an estimate,
and a candidate's NF must be confirmed on transistors. The wideband second
stage's runs held the first stage's own noise, which is taken off with the
record's own coils before the candidate's first stage is added.

The search maximises the least wideband gain from 24 to 30 GHz at the worst
corner, with every shortfall against TARGETS added to the cost. Each
candidate is also evaluated with every capacitance of the load at x0.9 and
x1.1.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution, minimize

# run as a script, the root takes this folder's place, so that model is
# imported as the package
if not __package__:
    sys.path[0] = str(Path(__file__).resolve().parent.parent)

from measurement import measure, spice  # noqa: E402
from measurement.measure import BOLTZMANN  # noqa: E402
from model import amplifier, blocks, coils, corner, load, netlist, noise, records  # noqa: E402

ROOT          = Path(__file__).resolve().parent.parent
GM_STAGE_FILE = ROOT / "circuits" / "gm_stage.sp"
CORE_FILE     = ROOT / "circuits" / "lna_core.sp"
TANKS         = ("xc1", "xc2", "xc3")
TANK_PINS     = ("p1", "p2", "p3")
BAND          = (24e9, 30e9)
REJECTION     = 30e9
SOURCE        = corner.SOURCE_RESISTANCE

# cap_cmim at about 1.5 fF/um2 (F/m2); a tank keeps at least the kit's
# least MIM square (Mim.a, 1.14 um)
CMIM_DENSITY  = 1.5e-3
LEAST_TANK    = CMIM_DENSITY * 1.14e-6 ** 2

# worst-corner targets: least gain, most NF, most S11, least low-band rejection
TARGETS       = {"gain_db": 15.0, "nf_db": 4.0, "s11_db": -9.0, "rejection_db": 12.0}
PENALTY       = 10.0

# search ranges and the parameters' order
WINDINGS      = (60e-12, 600e-12)
INPUT_COILS   = (20e-12, 600e-12)
COUPLINGS     = (0.2, 0.6)
MOST_ADDED    = 200e-15
NAMES         = ("lg", "le", "l1", "l2", "l3", "k12", "k13", "dc1", "dc2", "dc3")

# capacitance scales of every candidate, and the largest difference in dB
# of the folded bare core from the model's own figures at the project's coils
SCALES        = (1.0, 0.9, 1.1)
CHECK_DB      = 0.01


# --------------------------------------------------------------------------
# inputs
# --------------------------------------------------------------------------

def tank_capacitors(path=GM_STAGE_FILE, subckt="gm_stage", core=CORE_FILE, instance="xgm"):
    """Pin and capacitance of each tank capacitor, by the area of its cap_cmim.
    A gm stage with none of them has none drawn, so each of p1, p2 and p3
    starts from zero; one with only some of them is refused."""
    parameters, _ = netlist.read_subckt(path, subckt)
    pins = netlist.subckt_pins(path, subckt)
    nets = dict(zip(pins, netlist.instance_nets(core, instance, subckt)))
    found = {}
    for line in spice.logical_lines(Path(path).read_text()):
        tokens = line.lower().split()
        if tokens[0] not in TANKS:
            continue
        sizes = dict(token.split("=", 1) for token in tokens[4:] if "=" in token)
        if len(tokens) < 6 or tokens[3] != "cap_cmim" or set(sizes) != {"w", "l"} or tokens[2] != "vss":
            raise ValueError(f"{path}: {tokens[0]} is not a cap_cmim from a pin to vss")
        pin = nets.get(tokens[1])
        if pin not in load.LOAD_NODES:
            raise ValueError(f"{path}: {tokens[0]} does not sit on a load pin of the core")
        area = netlist.evaluate(sizes["w"], parameters) * netlist.evaluate(sizes["l"], parameters)
        if not area > 0:
            raise ValueError(f"{path}: {tokens[0]} has no area")
        found[tokens[0]] = (pin, CMIM_DENSITY * area)
    if not found:
        return [(pin, 0.0) for pin in TANK_PINS]
    if set(found) != set(TANKS):
        raise ValueError(f"{path} lacks tank capacitors {sorted(set(TANKS) - set(found))}")
    return [found[name] for name in TANKS]


def in_band(figures):
    """The record from 24 to 30 GHz, where the bare core must hold every
    frequency of the record's own."""
    if not figures.bare_admittance:
        raise ValueError(f"the record of {figures.corner} holds no bare core; make it with TRILNA_MODEL_RECORDS")
    if figures.first_noise is None or not figures.second_noise:
        raise ValueError(f"the record of {figures.corner} holds no noise parameters")

    def within(frequency):
        return (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))

    own, bare = within(figures.frequency), within(figures.bare_frequency)
    if (np.count_nonzero(own) != np.count_nonzero(bare) or np.count_nonzero(own) < 2
            or not np.allclose(figures.frequency[own], figures.bare_frequency[bare], rtol=1e-9, atol=0)
            or not np.any(np.isclose(figures.frequency[own], REJECTION, rtol=1e-9, atol=0))):
        raise ValueError(f"the record of {figures.corner} does not hold the bare core on its frequencies "
                         f"from 24 to 30 GHz")

    def cut(parameters):
        return noise.NoiseParameters(parameters.voltage[own], parameters.current[own], parameters.correlation[own])

    return dataclasses.replace(
        figures, frequency=figures.frequency[own],
        admittance={mode: values[own] for mode, values in figures.admittance.items()},
        detector_admittance=figures.detector_admittance[own], tap_ratio=figures.tap_ratio[own],
        first_noise=cut(figures.first_noise),
        second_noise={mode: cut(values) for mode, values in figures.second_noise.items()},
        bare_frequency=figures.bare_frequency[bare],
        bare_admittance={mode: values[bare] for mode, values in figures.bare_admittance.items()})


# --------------------------------------------------------------------------
# candidate
# --------------------------------------------------------------------------

def candidate_coils(project, values, quality, frequency):
    """The project's coils with the candidate's inductances and couplings,
    each with R = 2 pi f0 L / Q."""
    windings = dict(project.windings)
    for name in ("lg", "le", "l1", "l2", "l3"):
        winding = windings[name]
        windings[name] = coils.Winding(name, winding.hot, winding.cold, values[name],
                                       2 * np.pi * frequency * values[name] / quality)
    couplings = {frozenset(("l1", "l2")): values["k12"], frozenset(("l1", "l3")): values["k13"]}
    return coils.Transformer(windings, couplings)


def fold_input_coils(bare, coil, frequency):
    """The core with lg and le, Y_aa - Y_ab (Y_bb + Y_in)^-1 Y_ba."""
    omega = 2 * np.pi * frequency
    admittance = np.array(bare, dtype=complex)
    for name in ("lg", "le"):
        winding = coil.windings[name]
        branch = 1 / (winding.resistance + 1j * omega * winding.inductance)
        ends = [(blocks.BARE_PORTS.index(net), sign) for net, sign in ((winding.hot, 1), (winding.cold, -1))
                if net not in load.GROUNDS]
        for row, first in ends:
            for column, second in ends:
                admittance[:, row, column] += first * second * branch
    kept = [blocks.BARE_PORTS.index(port) for port in amplifier.PORTS]
    inner = [index for index in range(len(blocks.BARE_PORTS)) if index not in kept]
    fold = admittance[:, kept][:, :, inner] @ np.linalg.inv(admittance[:, inner][:, :, inner])
    return admittance[:, kept][:, :, kept] - fold @ admittance[:, inner][:, :, kept]


def with_tanks(admittance, frequency, tanks, added, scale):
    """Y_kk += jw (s (C_k + dC_k) - C_k) at each tank's pin."""
    admittance = admittance.copy()
    for (pin, capacitance), extra in zip(tanks, added):
        index = amplifier.PORTS.index(pin)
        admittance[:, index, index] += 2j * np.pi * frequency * (scale * (capacitance + extra) - capacitance)
    return admittance


def first_stage(parameters, project, coil, frequency, temperature):
    """en' = en + in dZ, Sv' += 4 k T dR for the change of lg and le."""
    omega = 2 * np.pi * frequency
    change = sum(coil.windings[name].resistance - project.windings[name].resistance
                 + 1j * omega * (coil.windings[name].inductance - project.windings[name].inductance)
                 for name in ("lg", "le"))
    thermal = 4 * BOLTZMANN * (temperature + noise.KELVIN) * change.real
    return noise.NoiseParameters(parameters.equivalent(change) + thermal, parameters.current,
                                 parameters.correlation + np.conj(change) * parameters.current)


def second_stage(parameters, shunt):
    """in'' = in + Y en for a shunt Y added at the stage's input."""
    current = (parameters.current + np.abs(shunt) ** 2 * parameters.voltage
               + 2 * np.real(shunt * np.conj(parameters.correlation)))
    return noise.NoiseParameters(parameters.voltage, current, parameters.correlation + shunt * parameters.voltage)


# --------------------------------------------------------------------------
# figures of one candidate
# --------------------------------------------------------------------------

class Corner:
    """One corner's record in the band, with what every candidate reuses."""

    def __init__(self, figures, project):
        self.figures = in_band(figures)
        self.frequency = self.figures.frequency
        self.output = corner.output_load(self.figures)
        self.rejection = int(np.argmin(np.abs(self.frequency - REJECTION)))

        # the wideband second stage without the record's own first stage
        norton, _ = amplifier.input_stage(self.figures.admittance["wb"], SOURCE)
        source = np.full(len(self.frequency), SOURCE + 0j)
        self.second = self.figures.second_noise["wb"].less_current(
            self.figures.first_noise.equivalent(source) * np.abs(norton[:, 0]) ** 2)
        self.project = project

    def evaluate(self, coil, tanks, added, scale=1.0):
        """Least wideband gain, most NF and S11 in the band, and low-band rejection."""
        load_coils = corner.with_leads(self.figures, coil)
        frequency = self.frequency
        wideband_core = with_tanks(fold_input_coils(self.figures.bare_admittance["wb"], coil, frequency),
                                   frequency, tanks, added, scale)
        chain = amplifier.stages(wideband_core, load_coils, frequency, self.output, SOURCE)
        wideband = amplifier.gain_db(chain["s21"])
        match = measure.db20(amplifier.s11(wideband_core, load_coils, frequency, self.output, SOURCE))

        # low band at 30 GHz alone
        point = [self.rejection]
        low_core = with_tanks(fold_input_coils(self.figures.bare_admittance["lb"][point], coil, frequency[point]),
                              frequency[point], tanks, added, scale)
        low_band = amplifier.gain_db(amplifier.s21(low_core, load_coils, frequency[point], self.output[point],
                                                   SOURCE))[0]

        pin = amplifier.MODE_PORT["wb"]
        change = sum(scale * (capacitance + extra) - capacitance
                     for (tank_pin, capacitance), extra in zip(tanks, added) if tank_pin == pin)
        first = first_stage(self.figures.first_noise, self.project, coil, frequency, self.figures.temperature)
        second = second_stage(self.second, 2j * np.pi * frequency * change)
        ports = chain["port_admittance"]
        port = load.LOAD_NODES.index(pin)
        factor = noise.noise_figure(first, second, chain["norton"],
                                    load.coil_admittance(load_coils, frequency) + ports, port,
                                    ports[:, port, port], load_coils, frequency,
                                    self.figures.temperature, SOURCE)
        return {"gain_db": float(np.min(wideband)),
                "nf_db": float(np.max(noise.factor_db(factor))),
                "s11_db": float(np.max(match)),
                "rejection_db": float(wideband[self.rejection] - low_band)}


def worst(per_corner):
    """The worst of the corners for each figure."""
    return {"gain_db": min(values["gain_db"] for values in per_corner.values()),
            "nf_db": max(values["nf_db"] for values in per_corner.values()),
            "s11_db": max(values["s11_db"] for values in per_corner.values()),
            "rejection_db": min(values["rejection_db"] for values in per_corner.values())}


def shortfall(figures):
    """dB by which the figures miss TARGETS, 0 where they meet them."""
    return (max(0.0, TARGETS["gain_db"] - figures["gain_db"]) + max(0.0, figures["nf_db"] - TARGETS["nf_db"])
            + max(0.0, figures["s11_db"] - TARGETS["s11_db"])
            + max(0.0, TARGETS["rejection_db"] - figures["rejection_db"]))


def cost(figures):
    return -figures["gain_db"] + PENALTY * shortfall(figures)


# --------------------------------------------------------------------------
# search
# --------------------------------------------------------------------------

class Search:
    """The candidates as points u of the unit cube, x = low + u (high - low)."""

    def __init__(self, record_figures, project, tanks):
        self.corners = {name: Corner(figures, project) for name, figures in record_figures.items()}
        self.project = project
        self.tanks = tanks
        parameters, _ = netlist.read_subckt(coils.COILS_FILE, "coils")
        self.quality, self.quality_frequency = parameters["q"], parameters["f0"]
        ranges = ([INPUT_COILS] * 2 + [WINDINGS] * 3 + [COUPLINGS] * 2
                  + [(LEAST_TANK - capacitance, MOST_ADDED) for _, capacitance in tanks])
        self.low, self.high = (np.array(side) for side in zip(*ranges))

    def values(self, point):
        return self.low + np.asarray(point, dtype=float) * (self.high - self.low)

    def figures(self, values, scale=1.0):
        named = dict(zip(NAMES, (float(value) for value in values)))
        coil = candidate_coils(self.project, named, self.quality, self.quality_frequency)
        added = [named["dc1"], named["dc2"], named["dc3"]]
        return {name: place.evaluate(coil, self.tanks, added, scale) for name, place in self.corners.items()}

    def objective(self, point):
        try:
            return cost(worst(self.figures(self.values(point))))
        except (ValueError, np.linalg.LinAlgError):
            # a candidate whose noise or network has no solution is only infeasible
            return 1e3

    def run(self, seed, iterations, population):
        """Differential evolution from a fixed seed, then a bounded simplex,
        each limited by its count of iterations."""
        unit = [(0.0, 1.0)] * len(NAMES)
        found = differential_evolution(self.objective, unit, maxiter=iterations, popsize=population,
                                       rng=seed, polish=False, init="latinhypercube")
        polished = minimize(self.objective, found.x, method="Nelder-Mead", bounds=unit,
                            options={"maxiter": 40 * len(NAMES), "maxfev": 60 * len(NAMES),
                                     "xatol": 1e-4, "fatol": 1e-4})
        return self.values(polished.x if polished.fun <= found.fun else found.x)

    def project_values(self):
        inductance = [self.project.windings[name].inductance for name in ("lg", "le", "l1", "l2", "l3")]
        return np.array(inductance + [self.project.coupling("l1", "l2"), self.project.coupling("l1", "l3"),
                                      0.0, 0.0, 0.0])

    def check(self):
        """The search's model at the project's coils against the model's own
        figures from the block with its input coils."""
        nominal = self.figures(self.project_values())
        for name, place in self.corners.items():
            gains = corner.gains(place.figures, self.project)
            expected = {"gain_db": float(np.min(gains["wb"])),
                        "nf_db": float(np.max(corner.noise_figures(place.figures, self.project)["wb"])),
                        "s11_db": float(np.max(measure.db20(corner.input_match(place.figures, self.project,
                                                                                "wb")))),
                        "rejection_db": float(gains["wb"][place.rejection] - gains["lb"][place.rejection])}
            for figure, value in expected.items():
                if abs(nominal[name][figure] - value) > CHECK_DB:
                    raise ValueError(f"{name}: {figure} of the folded bare core is {nominal[name][figure]:.3f} "
                                     f"dB, against {value:.3f} dB of the model")


# --------------------------------------------------------------------------
# report
# --------------------------------------------------------------------------

FIGURE_COLUMNS = ("gain_db", "nf_db", "s11_db", "rejection_db")


def capacitor_side(capacitance):
    """Side in um of a square cap_cmim of that capacitance."""
    return float(np.sqrt(max(capacitance, 0.0) / CMIM_DENSITY)) * 1e6


def describe(values, tanks):
    values = dict(zip(NAMES, values))
    coils_text = "  ".join(f"{name} {values[name] * 1e12:.0f} pH" for name in ("lg", "le", "l1", "l2", "l3"))
    tanks_text = "  ".join(f"{name} {(capacitance + values[f'dc{index}']) * 1e15:.1f} fF "
                           f"({capacitor_side(capacitance + values[f'dc{index}']):.2f} um)"
                           for index, (name, (_, capacitance)) in enumerate(zip(TANKS, tanks), start=1))
    return f"{coils_text}  k12 {values['k12']:.3f}  k13 {values['k13']:.3f}\n    {tanks_text}"


def report(search, candidates, out):
    rows = []
    print(f"targets at the worst corner: least gain {TARGETS['gain_db']:g} dB, NF {TARGETS['nf_db']:g} dB, "
          f"S11 {TARGETS['s11_db']:g} dB, low-band rejection {TARGETS['rejection_db']:g} dB")
    for label, values in candidates:
        nominal = search.figures(values)
        total = cost(worst(nominal))
        print(f"\n{label}  cost {total:.3f}\n    {describe(values, search.tanks)}")
        print(f"    {'corner':10s} {'caps':>5s} {'gain_db':>8s} {'nf_db':>8s} {'s11_db':>8s} {'rej_db':>8s}  meets")
        for scale in SCALES:
            per_corner = nominal if scale == 1.0 else search.figures(values, scale)
            for name, figures in list(per_corner.items()) + [("worst", worst(per_corner))]:
                meets = int(shortfall(figures) == 0)
                print(f"    {name:10s} x{scale:<4.1f} " + " ".join(f"{figures[column]:8.2f}"
                                                                for column in FIGURE_COLUMNS) + f"  {meets}")
                rows.append([label, f"{total:.4f}"]
                            + [f"{value * 1e12:.1f}" for value in values[:5]]
                            + [f"{value:.4f}" for value in values[5:7]]
                            + [f"{(capacitance + extra) * 1e15:.2f}" for (_, capacitance), extra
                               in zip(search.tanks, values[7:])]
                            + [f"{capacitor_side(capacitance + extra):.2f}" for (_, capacitance), extra
                               in zip(search.tanks, values[7:])]
                            + [f"{scale:.1f}", name] + [f"{figures[column]:.3f}" for column in FIGURE_COLUMNS]
                            + [meets])
    out.parent.mkdir(parents=True, exist_ok=True)
    records.write_csv(out, "# Coil search on the model's block records, the project's coils and the best "
                           "candidates, each at every corner with the load's capacitances at x1.0, x0.9 and x1.1\n",
                      ["candidate", "cost", "lg_ph", "le_ph", "l1_ph", "l2_ph", "l3_ph", "k12", "k13",
                       "c1_ff", "c2_ff", "c3_ff", "xc1_um", "xc2_um", "xc3_um", "capacitance_scale", "corner"]
                      + list(FIGURE_COLUMNS) + ["meets"], rows)
    print(f"\nwritten {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="coil and tank capacitor search on the model's block records")
    parser.add_argument("figures", help="folder of the block records, one CORNER.json a corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "coil_search.csv"))
    parser.add_argument("--seeds", type=int, nargs="+", default=[0, 1, 2, 3])
    parser.add_argument("--iterations", type=int, default=40, help="generations of each search")
    parser.add_argument("--population", type=int, default=10, help="population per parameter")
    args = parser.parse_args(argv)

    search = Search(records.read_corners(args.figures), coils.read(), tank_capacitors())
    search.check()

    found = []
    for seed in args.seeds:
        values = search.run(seed, args.iterations, args.population)
        print(f"seed {seed}: cost {cost(worst(search.figures(values))):.3f}")
        found.append(values)
    found.sort(key=lambda values: cost(worst(search.figures(values))))
    candidates = [("project", search.project_values())]
    candidates += [(f"candidate {rank}", values) for rank, values in enumerate(found, start=1)]
    report(search, candidates, Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
