# trilna

trilna is a 24 to 30 GHz low-noise amplifier for the receive channel of a 5G millimetre-wave phased-array chip on IHP SG13G2. Its load is a three-winding transformer whose primary couples to two uncoupled secondaries, one tuned low and one tuned high. A second stage of three switched gm cells reads the primary (wideband), the low secondary (low band) or the high secondary (high band). The amplifier wakes from power-down between time-division slots, and a square-law detector with a latched comparator gives the production tester a DC-readable self-test, stepped through the three modes by a SystemVerilog sequencer.

```
 rfin ─┤Cin├─ Lg ─ Q1 ─ Q2 ─┬─ port 1 (L1) ─┤Cc├─ gm_main ─┐
                  (Le)      │   k12 ╲  ╱ k13              ├─ Qcas ─ RL ─ EF ─┤Cout├─ rfout ─ mixer
                            │  port 2 (L2, C2) ── gm_low ──┤                └─ detector ─ det_out, det_ref
                            │  port 3 (L3, C3) ── gm_high ─┘                      └─ comparator ─ cmp
        bias cell: PTAT core, start-up, mirrors, cascode-base drivers, keep-alive dividers, power-down
        level shifters: en, mode[1:0], cmp_clk up to vdd
        sequencer (SystemVerilog, co-simulated in ngspice): wake, mode steps, strobes, pass[2:0]
```

## Results

The core lna_core is drawn as an RF layout (layout/lna_core.py, layout/rf.py, layout/bias_block.py): every RF device sits at its coil pin, each pin's lead is at most 25 um on the top metals, and the script writes the leads' series R-L into build/layout/lna_core_leads.sp, which every configuration places between the core and the coils, the pad and the mixer. `signoff run signoff/lna_core.toml` ends SIGNOFF PASS: zero DRC errors, LVS matched, its supply current met at the four corners and its planted fault caught. The table below is copied from `spec/table.md` of `signoff run signoff/trilna.toml` at commit 4aaf087, run by `.ci/run` in a clean clone on this machine, which ended SIGNOFF OPEN, with every row met except the two band-mode rows of the project's own, which stand in `signoff/pending`, the stretch compression point missed (a goal of trilna.toml, out of reach after three recorded attempts), and its four planted faults caught. lna_core is simulated from its extracted layout with its drawn leads and the lumped coils attached in every amplifier row. The detector rows, which signoff marks "met", are judged on schematic transistors as the specification asks, and the detector, comparator, leads and coils are always schematic, which is why signoff writes "on the schematic" in the Status column. The model row compares the behavioural model with the extracted core, and the logic and flow rows judge the sequencer's RTL in Icarus and its routed layout. The worst of the four corners (and of the mismatch samples, where a row has them) is given. The datasheet (Table 5) gives every row at every corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain into the mixer load, 24 to 30 GHz | at least 10 | 20.399 | dB | slow_hot | 20.399 | 27.911 | met on the schematic |
| Noise figure from .noise, 24 to 30 GHz | at most 5 | 3.9398 | dB | slow_hot | 1.6174 | 3.9398 | met on the schematic |
| S11, 24 to 30 GHz | at most -7 | -9.4016 | dB | slow_hot | -13.112 | -9.4016 | met on the schematic |
| Gain at 30 GHz, wideband mode less low-band mode | at least 10 | 13.511 | dB | slow_hot | 13.511 | 20.032 | met on the schematic |
| Least mu from 1 to 60 GHz, wideband mode | at least 1 | 1.0088 |  | fast_cold | 1.0088 | 1.0155 | met on the schematic |
| Least mu from 1 to 60 GHz, low-band mode | at least 1 | 1.0088 |  | fast_cold | 1.0088 | 1.0155 | met on the schematic |
| Least mu from 1 to 60 GHz, high-band mode | at least 1 | 1.0085 |  | fast_cold | 1.0085 | 1.0155 | met on the schematic |
| Output amplitude against its final value, from 100 ns after enable | at most 1 | 0.045 | dB | slow_cold | 0.0159 | 0.045 | met on the schematic |
| Largest collector-emitter voltage of any HBT, in power-down, wake and operation | at most 1.6 | 1.5745 | V | fast_cold | 1.2873 | 1.5745 | met on the schematic |
| Supply power in operation | at most 60 | 41.845 | mW | typ | 41.845 | 41.845 | met on the schematic |
| Bias reference current 100 ns after enable from power-down, over its final value | at least 0.9, at most 1.1 | 0.99238 |  | fast_cold | 0.99238 | 1.0014 | met on the schematic |
| Detector reading against output power, -25 to -10 dBm at 28 GHz, one offset taken at 27 C | at most 2 | 0.2493 | dB | slow_hot | 0.0022 | 0.2493 | met |
| Output 1 dB compression point at 28 GHz | at least -5 | -8.1205 | dBm | slow_cold | -8.1205 | -4.8582 | missed on the schematic (stretch) |
| Supply current in power-down at 85 C | at most 10 | 4.4134 | uA | fast_cold temp=85 | 2.3423 | 4.4134 | met on the schematic (stretch) |
| Whole circuit in transient, wideband gain at 28 GHz after wake | at least 10 | 27.836 | dB | typ | 27.836 | 27.836 | met on the schematic |
| Whole circuit in transient, wideband gain at 28 GHz after wake | at least 10 | 22.438 | dB | slow_hot | 22.438 | 31.498 | met on the schematic |
| Pass bits of the self-test at 30 GHz, wideband 1, low-band 0, high-band 1 (code 5) | at least 5, at most 5 | 5 |  | typ | 5 | 5 | met on the schematic |
| Pass bits of the self-test at 30 GHz, wideband 1, low-band 0, high-band 1 (code 5) | at least 5, at most 5 | 5 |  | typ | 5 | 5 | met on the schematic |
| Gain into the mixer load, 24 to 30 GHz, mismatch samples | at least 10 | 24.725 | dB | typ sample 7 | 24.725 | 27.587 | met on the schematic |
| Detector reading error at both ends of temperature after the 27 C offset, mismatch samples | at most 2 | 0.4103 | dB | typ temp=85 sample 1 | 0.0765 | 0.4103 | met |
| Behavioural model against transistors, gain at 28 GHz, worst of the three modes | at most 1 | 0.0005 | dB | fast_cold | 0.0003 | 0.0005 | met on the schematic |
| Errors of the self-checking sequencer bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Sequencer outputs unknown after reset, in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup or hold slack of the routed sequencer, slow corner | at least 0 | 0.2933 | ns | typ | 0.2933 | 0.2933 | met |
| Worst setup or hold slack of the routed sequencer, fast corner | at least 0 | 0.1239 | ns | typ | 0.1239 | 0.1239 | met |
| Routing and antenna violations of the routed sequencer | at most 0 | 0 |  | typ | 0 | 0 | met |
| Largest collector-emitter voltage of any HBT over the p1db sweep, -48 to -20 dBm available at 28 GHz | at most 1.6 | 1.4104 | V | fast_cold | 1.1341 | 1.4104 | met on the schematic |
| Largest collector-emitter voltage of any HBT while vddd and then vdd ramp from zero over 20 us each, en low and en high | at most 1.6 | 1.4638 | V | fast_cold | 1.2445 | 1.4638 | met on the schematic |
| Low-band mode against wideband mode, largest gain difference from 24 to 26 GHz | at most 3 | 17.967 | dB | typ | 17.267 | 17.967 | missed on the schematic |
| Gain at 24 GHz, wideband mode less high-band mode | at least 10 | 5.5788 | dB | slow_hot | 5.5788 | 6.8904 | missed on the schematic |
| Gain at 30 GHz, wideband mode less low-band mode, behavioural model | at least 10 | 13.511 | dB | slow_hot | 13.511 | 20.032 | met on the schematic |
| Least real part of the driving-point impedance at p1, q1c, the gm cells' collector, outc and the follower's base, 1 to 60 GHz, every mode | at least 0 | 1.2763 | ohm | fast_cold | 1.2763 | 3.1532 | met on the schematic |
| Comparator input offset, with a copy of det_int's load and filter as its source, worst of both search directions | at most 5 | 1.4062 | mV | fast_cold | 0.78125 | 1.4062 | met on the schematic |
| Comparator input offset, with a copy of det_int's load and filter as its source, mismatch samples | at most 5 | 4.2188 | mV | typ sample 2 | 0.15625 | 4.2188 | met on the schematic |

The last eight rows are the project's own: the largest Vce over the p1db sweep and while the supplies ramp up in the order of datasheet section 2, the low-band and high-band modes against the plan's targets, the model's own low-band rejection, the least real part of the driving-point impedance inside the amplifier's loops, and the comparator's offset with a copy of det_int's load and filter as its source. The band modes select no band yet, because the low secondary is tuned out of the band and the high one is a single broad resonance; their redesign with a band-pass stage per auxiliary path is the next piece of work, and both rows stand in `signoff/pending` with their figures. The drawn transformer, which the specification names as later work, is not built and stands there too. The clean-clone run at 4aaf087 took 85.3 CPU-minutes, under the 120 aimed at (verification notes, section 6).

## Commands

`make test` is the test command, and `.ci/run` calls it: it draws lna_core (`make layout`, build/layout/lna_core.gds), builds the sequencer for co-simulation, runs the pytest tests, then `signoff run` on `signoff/lna_core.toml` (DRC, LVS, the drawn core's own row and its planted fault) and on `signoff/trilna.toml` (every row over every corner and mismatch sample on the extracted core, the behavioural model's bench, the sequencer's logic bench and OpenROAD flow, and the planted faults), and prints `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | every bench of trilna.toml once at the typical corner, with each row's verdict |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, timed at the slow and fast corners |
| `make model-records` | the behavioural model's long records (gain and NF from 20 to 35 GHz, detector error from -30 to -5 dBm, self-test margins) into model/records/, and the block records of each corner into build/model |
| `make coil-search` | a search of Lg, Le, the windings, couplings and tank capacitance on the model of the four corners' block records in build/model, with every load capacitance also at x0.9 and x1.1, into build/coil_search.csv |
| `make crossed` | each block's shortest bench at six crossed corners, outside CI |
| `make figures`, `make corner-table` | the datasheet's plots and its table of every row at every corner, from the folder of the last whole run (RUN=build/signoff/trilna) |
| `make layout-png` | the picture of the drawn core in doc/ |
| `make sizing`, `make detector-law` | the fT and NFmin table of npn13G2, and the detector's reading law from the typical schematic |

The project needs the sign-off command `signoff`, installed on the machine, and ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module under `$PYTHON_EXE` (for the kit's PCells), Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, and Python 3.11 with numpy, scipy, scikit-rf, matplotlib and gdstk. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists each row not met and each part not built yet with its reason.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks and the command benches, with their Python post-processing |
| measurement/ | the measurements that the benches and the model share (mu, noise figure, carrier amplitude, settle error, compression, window mean, detector reading and error), the SPICE line reader and the batch ngspice run |
| rtl/ | the sequencer and its co-simulation build |
| tb/ | the sequencer's self-checking testbench, its reference models and its reset test, in Icarus |
| flow/ | the sequencer's ORFS configuration and the script that routes and times it |
| sizing/ | fT and NFmin of npn13G2 against current density, with its generator |
| model/ | the behavioural model in Python (gain, noise figure, detector and self-test from block simulations of each corner), the detector's reading law, and the model's records in model/records/ with their generator |
| layout/ | the gdstk scripts that draw lna_core: the floorplan and channel (lna_core.py), the RF part (rf.py), the bias block (bias_block.py), the kit's devices (devices.py) and the leads' R-L (leads.py) |
| corners/ | the crossed-corner configuration, run outside CI |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurements, model, logic and flow readers, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet with its plots and their generators, design review, verification notes and design failures |
