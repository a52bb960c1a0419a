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

The core lna_core is drawn (layout/lna_core.py) and `signoff run signoff/lna_core.toml` ends SIGNOFF PASS: zero DRC errors, LVS matched, its supply current met at the four corners and its planted fault caught. The table below is copied from `spec/table.md` of `signoff run signoff/trilna.toml` at commit 8119664, run by `.ci/run` in a clean clone on this machine, which ended SIGNOFF OPEN (an earlier clean-clone run at 3607a9a, before docs and comments changed, gave the same table). lna_core is simulated from its extracted layout with the lumped coils attached in every row except the detector rows, which signoff marks "met" and which are judged on schematic transistors as the specification asks; the detector, comparator and coils are always schematic, which is why signoff writes "on the schematic" in the Status column. The worst of the four corners (and of the mismatch samples, where a row has them) is given. Rows that are not met, and parts not built yet, stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain into the mixer load, 24 to 30 GHz | at least 10 | 21.165 | dB | slow_hot | 21.165 | 27.02 | met on the schematic |
| Noise figure from .noise, 24 to 30 GHz | at most 5 | 3.6686 | dB | slow_hot | 1.7446 | 3.6686 | met on the schematic |
| S11, 24 to 30 GHz | at most -7 | -10.431 | dB | fast_cold | -11.243 | -10.431 | met on the schematic |
| Gain at 30 GHz, wideband mode less low-band mode | at least 10 | 11.584 | dB | slow_hot | 11.584 | 20.658 | met on the schematic |
| Least mu from 1 to 60 GHz, wideband mode | at least 1 | 1.0079 |  | fast_cold | 1.0079 | 1.014 | met on the schematic |
| Least mu from 1 to 60 GHz, low-band mode | at least 1 | 1.0079 |  | fast_cold | 1.0079 | 1.014 | met on the schematic |
| Least mu from 1 to 60 GHz, high-band mode | at least 1 | 1.0079 |  | fast_cold | 1.0079 | 1.014 | met on the schematic |
| Output amplitude against its final value, from 100 ns after enable | at most 1 | 0.351 | dB | slow_hot | 0.0417 | 0.351 | met on the schematic |
| Largest collector-emitter voltage of any HBT, in power-down, wake and operation | at most 1.6 | 1.4981 | V | slow_cold | 1.3152 | 1.4981 | met on the schematic |
| Supply power in operation | at most 60 | 40.638 | mW | typ | 40.638 | 40.638 | met on the schematic |
| Bias reference current 100 ns after enable from power-down, over its final value | at least 0.9, at most 1.1 | 0.99635 |  | fast_cold | 0.99635 | 1.0013 | met on the schematic |
| Detector reading against output power, -25 to -10 dBm at 28 GHz, one offset taken at 27 C | at most 2 | 0.2629 | dB | slow_cold | 0.0188 | 0.2629 | met |
| Output 1 dB compression point at 28 GHz | at least -5 | -8.6253 | dBm | slow_cold | -8.6253 | -5.4245 | missed on the schematic (stretch) |
| Supply current in power-down at 85 C | at most 10 | 4.4075 | uA | fast_cold temp=85 | 2.3416 | 4.4075 | met on the schematic (stretch) |
| Whole circuit in transient, wideband gain at 28 GHz after wake | at least 10 | 28.766 | dB | typ | 28.766 | 28.766 | met on the schematic |
| Whole circuit in transient, wideband gain at 28 GHz after wake | at least 10 | 23.451 | dB | slow_hot | 23.451 | 32.069 | met on the schematic |
| Pass bits of the self-test at 30 GHz, wideband 1, low-band 0, high-band 1 (code 5) | at least 5, at most 5 | 5 |  | typ | 5 | 5 | met on the schematic |
| Pass bits of the self-test at 30 GHz, wideband 1, low-band 0, high-band 1 (code 5) | at least 5, at most 5 | 5 |  | typ | 5 | 5 | met on the schematic |
| Gain into the mixer load, 24 to 30 GHz, mismatch samples | at least 10 | 23.426 | dB | typ sample 3 | 23.426 | 25.636 | met on the schematic |
| Detector reading error at both ends of temperature after the 27 C offset, mismatch samples | at most 2 | 0.3985 | dB | typ temp=-40 sample 4 | 0.0458 | 0.3985 | met |
| Behavioural model against transistors, gain at 28 GHz, worst of the three modes | at most 1 |  | dB |  |  |  | not measured |
| Errors of the self-checking sequencer bench | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack of the routed sequencer, slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack of the routed sequencer, fast corner | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| Largest collector-emitter voltage of any HBT over the p1db sweep, -48 to -20 dBm available at 28 GHz | at most 1.6 | 2.1081 | V | fast_cold | 1.662 | 2.1081 | missed on the schematic |
| Low-band mode against wideband mode, largest gain difference from 24 to 26 GHz | at most 3 | 18.578 | dB | typ | 17.688 | 18.578 | missed on the schematic |
| Gain at 24 GHz, wideband mode less high-band mode | at least 10 | 4.5094 | dB | slow_hot | 4.5094 | 5.3289 | missed on the schematic |
| Comparator input offset from the detector's source impedance, worst of both search directions | at most 5 | 0.78125 | mV | fast_cold | 0.46875 | 0.78125 | met on the schematic |
| Comparator input offset from the detector's source impedance, mismatch samples | at most 5 | 3.5938 | mV | typ sample 2 | 0.15625 | 3.5938 | met on the schematic |

The last five rows are the project's own: the largest Vce over the p1db sweep, the low-band and high-band modes against the plan's targets, and the comparator's offset from the detector's source impedance. The first three are open in `signoff/pending`, each with its figure and its attempt.

## Commands

`make test` is the test command, and `.ci/run` calls it: it draws lna_core (`make layout`, build/layout/lna_core.gds), builds the sequencer for co-simulation, runs the pytest tests, then `signoff run` on `signoff/lna_core.toml` (DRC, LVS, the drawn core's own row and its planted fault) and on `signoff/trilna.toml` (every row over every corner and mismatch sample on the extracted core, the behavioural model's bench, the sequencer's logic bench and OpenROAD flow, and the planted faults), and prints `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | every bench of trilna.toml once at the typical corner, with each row's verdict |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, timed at the slow and fast corners |
| `make model-records` | the behavioural model's long records (gain and NF from 20 to 35 GHz, detector error from -30 to -5 dBm, self-test margins) into model/records/ |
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
| measurement/ | the measurements that the benches and the model share (mu, noise figure, carrier amplitude, settle error, compression, detector reading and error) |
| rtl/ | the sequencer and its co-simulation build |
| tb/ | the sequencer's self-checking testbench, its reference models and its reset test, in Icarus |
| flow/ | the sequencer's ORFS configuration and the script that routes and times it |
| sizing/ | fT and NFmin of npn13G2 against current density, with its generator |
| model/ | the behavioural model in Python (gain, noise figure, detector and self-test from block simulations of each corner), the detector's reading law, and the model's records in model/records/ with their generator |
| layout/ | the gdstk script that draws lna_core |
| corners/ | the crossed-corner configuration, run outside CI |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurements, model, logic and flow readers, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet with its plots and their generators, design review, verification notes and design failures |
