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

The table below is copied from `spec/table.md` of `signoff run signoff/trilna.toml` at commit 5106396, run by `.ci/run` in a clean clone on this machine. Every figure is from the schematic, because no block is drawn yet; the worst of the four corners (and of the mismatch samples, where a row has them) is given. Rows that are not met, and parts not built yet, stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain into the mixer load, 24 to 30 GHz | at least 10 | 13.333 | dB | slow_hot | 13.333 | 22.863 | met on the schematic |
| Noise figure from .noise, 24 to 30 GHz | at most 5 | 4.1501 | dB | slow_hot | 1.6448 | 4.1501 | met on the schematic |
| S11, 24 to 30 GHz | at most -7 | -10.625 | dB | fast_cold | -11.507 | -10.625 | met on the schematic |
| Gain at 30 GHz, wideband mode less low-band mode | at least 10 | 9.6187 | dB | fast_cold | 9.6187 | 12.547 | missed on the schematic |
| Least mu from 1 to 60 GHz, wideband mode | at least 1 | 1.0038 |  | fast_cold | 1.0038 | 1.0056 | met on the schematic |
| Least mu from 1 to 60 GHz, low-band mode | at least 1 | 1.004 |  | fast_cold | 1.004 | 1.0056 | met on the schematic |
| Least mu from 1 to 60 GHz, high-band mode | at least 1 | 1.004 |  | fast_cold | 1.004 | 1.0057 | met on the schematic |
| Output amplitude against its final value, from 100 ns after enable | at most 1 | 0.5044 | dB | slow_hot | 0.1817 | 0.5044 | met on the schematic |
| Largest collector-emitter voltage of any HBT, in power-down, wake and operation | at most 1.6 | 1.6952 | V | fast_cold | 1.4517 | 1.6952 | missed on the schematic |
| Supply power in operation | at most 60 | 36.495 | mW | typ | 36.495 | 36.495 | met on the schematic |
| Bias reference current 100 ns after enable from power-down, over its final value | at least 0.9, at most 1.1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Detector reading against output power, -25 to -10 dBm at 28 GHz, one offset taken at 27 C | at most 2 | 0.3956 | dB | slow_hot | 0.0025 | 0.3956 | met on the schematic |
| Output 1 dB compression point at 28 GHz | at least -5 | -7.6037 | dBm | slow_cold | -7.6037 | -4.0125 | missed on the schematic (stretch) |
| Supply current in power-down at 85 C | at most 10 | 3.0873 | uA | fast_cold temp=85 | 1.6263 | 3.0873 | met on the schematic (stretch) |
| Whole circuit in transient, wideband gain at 28 GHz after wake | at least 10 | 20.05 | dB | typ | 20.05 | 20.05 | met on the schematic |
| Whole circuit in transient, wideband gain at 28 GHz after wake | at least 10 | 15.106 | dB | slow_hot | 15.106 | 23.135 | met on the schematic |
| Pass bits of the self-test at 30 GHz, wideband 1, low-band 0, high-band 1 (code 5) | at least 5, at most 5 | 5 |  | typ | 5 | 5 | met on the schematic |
| Pass bits of the self-test at 30 GHz, wideband 1, low-band 0, high-band 1 (code 5) | at least 5, at most 5 | 7 |  | slow_hot | 5 | 7 | missed on the schematic |
| Gain into the mixer load, 24 to 30 GHz, mismatch samples | at least 10 | 17.282 | dB | typ sample 2 | 17.282 | 19.552 | met on the schematic |
| Detector reading error at both ends of temperature after the 27 C offset, mismatch samples | at most 2 | 0.4086 | dB | typ temp=85 sample 3 | 0.0491 | 0.4086 | met on the schematic |
| Behavioural model against transistors, gain at 28 GHz, worst of the three modes | at most 1 |  | dB |  |  |  | not measured |
| Errors of the self-checking sequencer bench | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack of the routed sequencer, slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack of the routed sequencer, fast corner | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |

## Commands

`make test` is the test command: it draws lna_core (`make layout`, build/layout/lna_core.gds), builds the sequencer for co-simulation, runs the pytest tests of the measurements, then `signoff run` on `signoff/lna_core.toml` (DRC, LVS and the drawn core's own row) and on `signoff/trilna.toml` (every row over every corner and mismatch sample, on the extracted core), and prints `signoff/pending`. `make sim` runs every bench once at the typical corner and prints each row's verdict. `make crossed` runs each block's shortest bench at six crossed corners, outside CI. `make layout-png` renews the picture of the core in `doc/`. `make sizing` renews the fT and NFmin table of npn13G2 in `sizing/`, and `make detector-law` renews the detector's reading law in `model/detector_law.json` from the typical schematic.

The project needs the sign-off command `signoff`, installed on the machine, and ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module under `$PYTHON_EXE` (for the kit's PCells), Icarus Verilog 13 and Python 3.11 with gdstk. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists each row not met and each part not built yet with its reason.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks, their Python post-processing and the measurement code |
| rtl/ | the sequencer and its co-simulation build |
| sizing/ | fT and NFmin of npn13G2 against current density, with its generator |
| model/ | the detector's reading law (the behavioural model is not built yet) |
| layout/ | the gdstk script that draws lna_core |
| corners/ | the crossed-corner configuration, run outside CI |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurements, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, verification notes and design failures |
