#!/usr/bin/env python3
# ==========================================================================
# model.py  block simulations, behavioural model and transistor check
# ==========================================================================
"""Block simulations of one corner, the model built from them, and the
whole amplifier at 28 and 30 GHz to compare with.

The core block is wired as in circuits/trilna.sp, with the core's leads and
the input coils of circuits/coils.sp but not the windings, which the model
adds. It is a nine-port in each mode (rfin, the coils' ends of the six load
leads, outc and rfout), and the model takes the leads off to know the core
at its pins. With TRILNA_MODEL_RECORDS set to a folder, the run also takes
the noise parameters over 20 to 35 GHz and the bare core without the input
coils over 24 to 30 GHz, and writes the corner's block figures there for
model/records.py and model/coil_search.py.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# The script's own folder is replaced by the root, so that "model" names the
# package and not this file.
sys.path[0] = str(ROOT)

from measurement import detector_error, measure, spice  # noqa: E402
from model import amplifier, blocks, coils, corner, detector, load, netlist, noise  # noqa: E402

TONE            = 28e9
REJECTION       = 30e9
BENCH_SWEEP     = (3, 28e9, 30e9)
RECORD_SWEEP    = (16, 20e9, 35e9)
BARE_SWEEP      = (7, 24e9, 30e9)
SOURCE          = corner.SOURCE_RESISTANCE
MODE_CONTROL    = {"wb": (0, 0), "lb": (0, 1), "hb": (1, 0)}

# detector tone levels, output dBm, each held for one step; the reading is
# extrapolated from three windows at the step's end (detector_error)
DETECTOR_LEVELS = (-30.0, -5.0)
DETECTOR_STEP   = 5.5e-9
DETECTOR_WINDOW = 1.5e-9
MAX_STEP        = 3.2e-12


# --------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------

def control_lines():
    return """* supplies and control, awake
vdd    vdd     0  {vdd}
vddd   vddd    0  {vddd}
ven    en      0  {vddd}
vmd1   mode1   0  {m1*vddd}
vmd0   mode0   0  {m0*vddd}
vclk   cmp_clk 0  0
"""


def core_lines(bias, input_coils=True):
    leads = " ".join(netlist.instance_nets(coils.TOP_FILE, "xlead", "core_leads"))
    ports = netlist.instance_nets(coils.TOP_FILE, "xport", "core_ports")
    lines = f"""xcore  {ports[0]} {ports[1]} gin gbase emit p1 p1c p2 p2c p3 p3c en mode1 mode0 cmp_clk clk_h {bias}
+      vdd vddd 0 lna_core
xport  {" ".join(ports)} core_ports
xlead  {leads} core_leads
"""
    if not input_coils:
        return lines
    return lines + """
* input coils; the windings hang on nodes of their own, and the model
* adds them from circuits/coils.sp
xcoil  lgin lgbase lemit w1 w1c w2 w2c w3 w3c 0 coils
rw1c   w1c  0  1g
rw2c   w2c  0  1g
rw3c   w3c  0  1g
"""


def feed_lines(feeds):
    lines = "".join(f"lfeed{index} {hot:6s} feed{index} {blocks.FEED_INDUCTANCE:g}\n"
                    f"rfeed{index} feed{index} {cold or '0':6s} {resistance:.6e}\n"
                    for index, (hot, cold, resistance) in enumerate(feeds, start=1))
    return "* DC feeds across the coils that are left out, open at RF, with their resistance\n" + lines


def mode_steps(mode):
    first, second = MODE_CONTROL[mode]
    return f"alterparam m1={first}\nalterparam m0={second}\nreset\n"


def control(op_file, runs):
    """Control block of a block deck: the operating point's detector bias
    current into op_file, then the runs."""
    return f""".control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
op
print i(vibdet) > {op_file}
{runs}.endc
.end"""


def core_deck(header, netlist_path, sweep, ports, feeds):
    """The core block at ports (its nets), S in each mode."""
    lines = []
    for number, port in enumerate(ports, start=1):
        node = "xcore.outc" if port == "outc" else port
        if port not in blocks.OPEN_PORTS:
            lines.append(f"cport{number} {node:10s} port{number}  {blocks.FIXTURE_CAPACITANCE:g}")
            node = f"port{number}"
        lines.append(f"vport{number} {node:10s} 0      dc 0 ac 0 portnum {number} z0 50")
    columns = " ".join(blocks.s_columns(len(ports)))
    runs = "".join(f"{mode_steps(mode) if index else ''}sp lin {sweep[0]} {sweep[1]:g} {sweep[2]:g}\n"
                   f"wrdata core_{mode}.txt {columns}\n"
                   for index, mode in enumerate(amplifier.MODES))
    return f"""* trilna model, core blocks
{block_lines(header, netlist_path, True, feeds)}
* ports
{chr(10).join(lines)}

{control("core_op.txt", runs)}
"""


def bare_deck(header, netlist_path, sweep, ports, feeds):
    """The core block without the input coils at ports (its nets), one ac
    run a driven port with every port shorted through its fixture."""
    lines = [f"rload  rfout  0  {blocks.OUTPUT_LOAD:g}"]
    for number, port in enumerate(ports, start=1):
        node = "xcore.outc" if port == "outc" else port
        if port != "rfin":
            lines.append(f"cport{number} {node:10s} port{number}  {blocks.FIXTURE_CAPACITANCE:g}")
            node = f"port{number}"
        lines.append(f"vport{number} {node:10s} 0      dc 0 ac 0")
    currents = " ".join(f"i(vport{number})" for number in range(1, len(ports) + 1))
    runs = []
    for index, mode in enumerate(blocks.BARE_MODES):
        runs.append(mode_steps(mode) if index else "")
        for number in range(1, len(ports) + 1):
            runs.append(f"alter @vport{number}[acmag] = 1\n"
                        f"ac lin {sweep[0]} {sweep[1]:g} {sweep[2]:g}\n"
                        f"wrdata bare_{mode}_{number}.txt {currents}\n"
                        f"alter @vport{number}[acmag] = 0\n")
    return f"""* trilna model, bare core blocks
{block_lines(header, netlist_path, False, feeds)}
* ports, shorted; rfout keeps the 50 ohm DC load that the core block's port gives it
{chr(10).join(lines)}

{control("bare_op.txt", "".join(runs))}
"""


def block_lines(header, netlist_path, input_coils, feeds):
    return f""".include {header}
.include {netlist_path}
.param m1=0 m0=0

{control_lines()}
{core_lines("ib_core", input_coils)}
* detector, for the core's bias current into it; its tap is grounded
vibdet ib_core ib_det dc 0
xdet   0 det_out det_ref det_int ib_det vdd 0 detector

{feed_lines(feeds)}"""


def detector_deck(header, netlist, bias, temperature, sweep):
    points = ["0 0"]
    for index, level in enumerate(DETECTOR_LEVELS):
        value = detector.amplitude(level)
        points += [f"{index * DETECTOR_STEP + 0.05e-9:.5e} {value:.6e}",
                   f"{(index + 1) * DETECTOR_STEP:.5e} {value:.6e}"]
    stop = len(DETECTOR_LEVELS) * DETECTOR_STEP
    return f"""* trilna model, detector block
.include {header}
.include {netlist}

vdd    vdd   0  {{vdd}}

* the core's bias current into the detector at this corner
iib    vdd   ib  {bias:.6e}

* output tone, on top of a unit AC source for the tap and input admittance
vamp   amp   0   pwl({' '.join(points)})
vac    ac    0   dc 0 ac 1
brf    rf    ac  v = v(amp) * sin(6.283185307 * {TONE:g} * time)

* the tester's pins are left open, so det_int and reference_out are the
* levels they settle to
xdet   rf det_out det_ref det_int ib vdd 0 detector

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
option reltol=1e-3

* Every reset reloads the header's .temp, so the temperature is set after it.

* tester's offset, 27 C, tone off; ib stays at the corner's value,
* which the ratio k does not depend on
reset
option temp=27
op
print v(det_int) v(xdet.reference_out) v(vdd) > offset.txt

* tone off, tap and input admittance, then the two levels at the corner
reset
option temp={temperature}
op
print v(det_int) v(xdet.reference_out) v(vdd) > idle.txt
save xdet.base_signal vac#branch det_int xdet.reference_out vdd
ac lin {sweep[0]} {sweep[1]:g} {sweep[2]:g}
wrdata tap.txt v(xdet.base_signal) i(vac)
tran 2p {stop:.4e} 0 {MAX_STEP:g}
wrdata steps.txt v(det_int) v(xdet.reference_out) v(vdd)
.endc
.end
"""


def chain_deck(header, netlist, capacitance):
    runs = "".join(f"{mode_steps(mode) if index else ''}sp lin 3 {TONE:g} {REJECTION:g}\n"
                   f"wrdata chain_{mode}.txt s_1_1 s_2_1\n"
                   for index, mode in enumerate(amplifier.MODES))
    return f"""* trilna model, whole amplifier at 28 and 30 GHz
.include {header}
.include {netlist}
.include {ROOT}/circuits/trilna.sp
.param m1=0 m0=0

{control_lines()}vthr   vthr    0  1.4

* ports, the mixer's capacitance beside port 2's 50 ohm
vin    rfin    0  dc 0 ac 1 portnum 1 z0 50
vout   rfout   0  dc 0 ac 0 portnum 2 z0 50
cmix   rfout   0  {capacitance:g}

* tester pins
ctdo   det_out 0  100p
ctdr   det_ref 0  100p

xdut   rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd 0 trilna

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
{runs}.endc
.end
"""


def noise_core(header, netlist, mixer, mode, feeds):
    """The core as in core_deck, with the detector on rfout, whose noise
    belongs to the amplifier, and the mixer's resistor noiseless, whose
    noise belongs to the mixer.

    The noise runs drive and short the core's own pins, as the model knows
    the core, so the leads hang open at the coils' end and carry no current.
    The model adds their noise with that of the windings."""
    first, second = MODE_CONTROL[mode]
    return f""".include {header}
.include {netlist}
.param m1={first} m0={second}

{control_lines()}
{core_lines("ib_det")}
* detector and mixer on rfout
xdet   rfout det_out det_ref det_int ib_det vdd 0 detector
rmix   rfout 0  {mixer[0]:g}  noisy=0
cmix   rfout 0  {mixer[1]:g}

{feed_lines(feeds)}"""


def noise_runs(source, output, sweep, prefix):
    lines = []
    for index, (resistance, inductance, capacitance) in enumerate(noise.SOURCE_SET):
        lines += [f"alter rns{source} {resistance:g}", f"alter lns{source} {inductance:g}",
                  f"alter cns{source} {capacitance:g}",
                  f"noise {output} vns{source} lin {sweep[0]} {sweep[1]:g} {sweep[2]:g}",
                  "setplot noise1", f"wrdata {prefix}_{index}.txt inoise_spectrum", "destroy all"]
    return "\n".join(lines) + "\n"


def source_network(name, node):
    return (f"vns{name}  ns{name}  0  dc 0 ac 1\n"
            f"rns{name}  ns{name}  na{name}  1m  noisy=0\n"
            f"lns{name}  na{name}  nb{name}  1e-18\n"
            f"cns{name}  nb{name}  {node}  1e-6\n")


def input_noise_deck(header, netlist, mixer, sweep, feeds):
    """Input stage in low-band mode, where gm_main is off, with the load
    pins shorted and the current into p1 read across a noiseless 1 ohm."""
    first = amplifier.MODE_PORT["wb"]
    shorts = "\n".join(f"cshort{node} {node} 0 1e-6" for node in load.LOAD_NODES if node != first)
    return f"""* trilna model, input stage noise
{noise_core(header, netlist, mixer, "lb", feeds)}
{source_network("", "rfin")}
* DC path of rfin behind the source's capacitor
rdc    rfin  0  1g  noisy=0

* current into p1, the other load pins shorted
csense {first}  sense  1e-6
rsense sense 0  1  noisy=0
{shorts}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
{noise_runs("", "v(sense)", sweep, "noise_input")}.endc
.end
"""


def port_noise_deck(header, netlist, mixer, sweep, feeds):
    """Each mode's pin driven through the four sources, the other load
    pins on short networks or shorted, rfin on a noiseless 50 ohm."""
    runs = []
    for mode in amplifier.MODES:
        port = amplifier.MODE_PORT[mode]
        runs.append(mode_steps(mode))
        for other in amplifier.MODE_PORT.values():
            runs.append(f"alter rns{other} 1m\nalter lns{other} 1e-18\nalter cns{other} 1e-6\n")
        runs.append(noise_runs(port, "v(rfout)", sweep, f"noise_{mode}"))
    networks = "".join(source_network(node, node) for node in amplifier.MODE_PORT.values())
    shorts = "".join(f"cshort{node} {node} 0 1e-6\n" for node in load.LOAD_NODES
                     if node not in amplifier.MODE_PORT.values())
    return f"""* trilna model, noise at the ports
{noise_core(header, netlist, mixer, "wb", feeds)}
rin    rfin  0  {SOURCE:g}  noisy=0

* a source network on each mode's pin, a short unless it is driven
{networks}{shorts}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
{"".join(runs)}.endc
.end
"""


# --------------------------------------------------------------------------
# runs
# --------------------------------------------------------------------------

def window_reading(steps, stop, k):
    means = (measure.window_mean(steps, pin, stop, DETECTOR_WINDOW)
             for pin in ("v(xdet.reference_out)", "v(det_int)", "v(vdd)"))
    return detector_error.reading(*means, k)


def detector_block(folder, temperature):
    pins = ["v(det_int)", "v(xdet.reference_out)", "v(vdd)"]
    offset = blocks.read_values(folder / "offset.txt", pins)
    idle = blocks.read_values(folder / "idle.txt", pins)
    k = detector_error.ratio_offset(offset["v(xdet.reference_out)"], offset["v(det_int)"], offset["v(vdd)"])
    steps = measure.read_table(folder / "steps.txt", ["time"] + pins)
    readings = []
    for index in range(len(DETECTOR_LEVELS)):
        end = (index + 1) * DETECTOR_STEP
        means = [window_reading(steps, end - shift * DETECTOR_WINDOW, k) for shift in (2, 1, 0)]
        readings.append(detector_error.settled_reading(means))
    return detector.characterise(DETECTOR_LEVELS, readings, idle["v(vdd)"],
                                 idle["v(vdd)"] - idle["v(det_int)"],
                                 idle["v(vdd)"] - idle["v(xdet.reference_out)"], k, temperature)


def noise_block(folder, frequency, prefix):
    densities = []
    for index in range(len(noise.SOURCE_SET)):
        table = measure.read_table(folder / f"{prefix}_{index}.txt", ["frequency", "inoise_spectrum"])
        if not np.allclose(table["frequency"], frequency, rtol=1e-9):
            raise ValueError(f"{prefix}_{index}.txt is not on the block frequencies")
        densities.append(table["inoise_spectrum"])
    return noise.NoiseParameters.from_runs(noise.source_impedances(frequency), np.array(densities))


def block_admittance(folder, ports, feeds, leads):
    """The core block's Y in each mode at ports, the fixtures and leads taken off."""
    measured = blocks.measured_ports(ports, leads)
    frequency, result = None, {}
    for mode in amplifier.MODES:
        found, scattering = blocks.read_s_matrix(folder / f"core_{mode}.txt", len(ports))
        if frequency is not None and not np.allclose(found, frequency, rtol=1e-9):
            raise ValueError(f"core_{mode}.txt is not on the block frequencies")
        frequency = found
        admittance = blocks.core_admittance(found, scattering, measured, feeds)
        result[mode] = blocks.take_off_leads(found, admittance, measured, leads)
    return frequency, result


def bare_admittance(folder, ports, feeds, leads):
    """The bare core's Y in its modes from their ac runs, the fixtures and leads taken off."""
    measured = blocks.measured_ports(ports, leads)
    names = [f"i(vport{number})" for number in range(1, len(ports) + 1)]
    frequency, result = None, {}
    for mode in blocks.BARE_MODES:
        columns = []
        for number in range(1, len(ports) + 1):
            table = measure.read_table(folder / f"bare_{mode}_{number}.txt",
                                       ["frequency"] + [name + suffix for name in names for suffix in ("", "_imag")])
            if frequency is not None and not np.allclose(table["frequency"], frequency, rtol=1e-9):
                raise ValueError(f"bare_{mode}_{number}.txt is not on the bare core's frequencies")
            frequency = table["frequency"]
            # ngspice's source current flows out of the circuit into the source
            columns.append(np.stack([-measure.complex_column(table, name) for name in names], axis=1))
        admittance = blocks.shorted_admittance(frequency, np.stack(columns, axis=2), measured, feeds)
        result[mode] = blocks.take_off_leads(frequency, admittance, measured, leads)
    return frequency, result


def simulate(folder, records):
    folder = Path(folder)
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    name = os.environ.get("SIGNOFF_CORNER", "")
    sweep = RECORD_SWEEP if records else BENCH_SWEEP

    # the leads as simulated, and the coils that the blocks leave out
    leads = coils.leads(cells)
    leads = {pin: leads[pin] for pin in load.LOAD_NODES}
    transformer = coils.read()
    windings = blocks.feeds(transformer.windings[winding] for winding in load.WINDINGS)
    every_coil = blocks.feeds(transformer.windings.values())

    spice.run_ngspice(folder, "core", core_deck(header, cells, sweep, blocks.measured_ports(amplifier.PORTS, leads),
                                                windings), [temperature] * 4)
    bias = blocks.read_values(folder / "core_op.txt", ["i(vibdet)"])["i(vibdet)"]
    frequency, admittance = block_admittance(folder, amplifier.PORTS, windings, leads)

    spice.run_ngspice(folder, "detector", detector_deck(header, cells, bias, temperature, sweep),
                      [27.0] + [temperature] * 3)
    tap = measure.read_table(folder / "tap.txt", ["frequency", "v(xdet.base_signal)",
                                                  "v(xdet.base_signal)_imag", "i(vac)", "i(vac)_imag"])
    if not np.allclose(tap["frequency"], frequency, rtol=1e-9):
        raise ValueError("the detector's AC run is not on the block frequencies")

    first_noise, second_noise, bare_frequency, bare = None, {}, None, {}
    if records:
        spice.run_ngspice(folder, "bare", bare_deck(header, cells, BARE_SWEEP,
                                                    blocks.measured_ports(blocks.BARE_PORTS, leads), every_coil),
                          [temperature] * (1 + len(blocks.BARE_PORTS) * len(blocks.BARE_MODES)))
        bare_frequency, bare = bare_admittance(folder, blocks.BARE_PORTS, every_coil, leads)
        spice.run_ngspice(folder, "noise_input",
                          input_noise_deck(header, cells, coils.mixer_load(), sweep, windings),
                          [temperature] * len(noise.SOURCE_SET))
        spice.run_ngspice(folder, "noise_ports",
                          port_noise_deck(header, cells, coils.mixer_load(), sweep, windings),
                          [temperature] * len(noise.SOURCE_SET) * len(amplifier.MODES))
        first_noise = noise_block(folder, frequency, "noise_input")
        second_noise = {mode: noise_block(folder, frequency, f"noise_{mode}") for mode in amplifier.MODES}

    return blocks.Blocks(corner=name, temperature=temperature, frequency=frequency,
                         admittance=admittance,
                         detector_admittance=-measure.complex_column(tap, "i(vac)"),
                         tap_ratio=measure.complex_column(tap, "v(xdet.base_signal)"),
                         detector=detector_block(folder, temperature), leads=leads,
                         first_noise=first_noise, second_noise=second_noise,
                         bare_frequency=bare_frequency, bare_admittance=bare)


def transistor_gain(folder):
    """S21 and S11 of the whole amplifier, dB, by mode, at 28 and 30 GHz."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    _, capacitance = coils.mixer_load()
    spice.run_ngspice(folder, "chain", chain_deck(header, netlist, capacitance), [temperature] * 3)
    result = {}
    for mode in amplifier.MODES:
        table = measure.read_table(Path(folder) / f"chain_{mode}.txt",
                                   ["frequency", "s_1_1", "s_1_1_imag", "s_2_1", "s_2_1_imag"])
        result[mode] = (table["frequency"], measure.db20(measure.complex_column(table, "s_2_1")),
                        measure.db20(measure.complex_column(table, "s_1_1")))
    return result


# --------------------------------------------------------------------------
# model figures
# --------------------------------------------------------------------------

def report(figures, transistor):
    transformer = coils.read()
    gains = corner.gains(figures, transformer)
    constants = detector.law_constants()
    result = {}
    chains, models = {}, {}
    for mode in amplifier.MODES:
        frequency, gain, _ = transistor[mode]
        chains[mode] = float(measure.at(frequency, gain, TONE))
        models[mode] = float(measure.at(figures.frequency, gains[mode], TONE))
        result[f"gain_{mode}_db"] = chains[mode]
        result[f"model_gain_{mode}_db"] = models[mode]
    result["gain_error_db"] = measure.largest_difference(models, chains)

    wb_frequency, wb_gain, wb_match = transistor["wb"]
    lb_frequency, lb_gain, _ = transistor["lb"]
    result["lb_rejection_db"] = float(measure.at(wb_frequency, wb_gain, REJECTION)
                                      - measure.at(lb_frequency, lb_gain, REJECTION))
    result["model_lb_rejection_db"] = float(measure.at(figures.frequency, gains["wb"] - gains["lb"], REJECTION))

    match = measure.db20(corner.input_match(figures, transformer, "wb"))
    result["s11_wb_db"] = float(measure.at(wb_frequency, wb_match, TONE))
    result["model_s11_wb_db"] = float(measure.at(figures.frequency, match, TONE))

    _, errors = corner.detector_errors(figures, np.arange(-25.0, -9.9, 1.0), constants)
    result["model_detector_error_db"] = float(np.max(np.abs(errors)))
    for mode, test in corner.selftest(figures, gains, constants).items():
        result[f"model_margin_{mode}_db"] = float(test["margin_db"])
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    records = os.environ.get("TRILNA_MODEL_RECORDS")
    figures = simulate(folder, bool(records))
    transistor = transistor_gain(folder)
    for name, value in report(figures, transistor).items():
        print(f"{name} = {value:.4f}")
    if records:
        target = Path(records)
        target.mkdir(parents=True, exist_ok=True)
        (target / f"{figures.corner}.json").write_text(figures.to_json())
    return 0


if __name__ == "__main__":
    sys.exit(main())
