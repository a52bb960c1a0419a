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

RESULTS_TABLE

## Commands

`make test` is the test command: it builds the sequencer for co-simulation, runs the pytest tests of the measurements, then `signoff run signoff/trilna.toml` over every corner and mismatch sample, and prints `signoff/pending`. `make sim` runs every bench once at the typical corner. `make sizing` renews the fT and NFmin table of npn13G2 in `sizing/`, and `make detector-law` renews the detector's reading law in `model/detector_law.json` from the typical schematic.

The project needs the sign-off command `signoff`, installed on the machine, and ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13 and Python 3.11. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists each row not met and each part not built yet with its reason.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks, their Python post-processing and the measurement code |
| rtl/ | the sequencer and its co-simulation build |
| sizing/ | fT and NFmin of npn13G2 against current density, with its generator |
| model/ | the detector's reading law (the behavioural model is not built yet) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements |
| doc/ | datasheet, design review, verification notes and design failures |
