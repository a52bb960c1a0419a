.. ==========================================================================
.. verification.rst  benches, their cost and what they leave out
.. ==========================================================================

=======================
trilna verification
=======================

1. Benches
==========

Every locked row is judged by ``signoff run signoff/trilna.toml`` over the four corners of the locked limits: typ (tt, 2.0 V, 27 C), slow_hot (ss, 1.9 V, 85 C), slow_cold (ss, 1.9 V, -40 C) and fast_cold (ff, 2.1 V, -40 C), with resistors, capacitors and HBTs at wcs or bcs. lna_core is listed with its layout, so every bench that instantiates it simulates the netlist that signoff extracts from build/layout/lna_core.gds. The core's drawn leads (build/layout/lna_core_leads.sp, written by ``make layout``) sit between its labelled pins and the lumped coils of circuits/coils.sp, the pad and the mixer model, listed as the cells core_leads and core_ports. The detector, comparator and coils stay schematic. ``signoff run signoff/lna_core.toml`` signs off the drawn core alone: DRC, LVS, its planted fault and its supply current at the four corners.

Table 1 lists the benches, with the run time of one run in the clean-clone run of section 6.

.. list-table:: Table 1. Benches
   :header-rows: 1
   :widths: 10 50 25 15

   * - Bench
     - What it runs
     - Figures
     - Time per run
   * - sp
     - .sp 1 to 60 GHz in the three modes
     - gain_min_db, s11_max_db, lb_rejection_db, mu_min_wb, mu_min_lb, mu_min_hb, lb_offset_24_26_db, hb_rejection_24_db
     - 8 to 12 s
   * - noise
     - .noise 24 to 30 GHz with a noiseless 50 ohm source, whose 4kTR at 290 K the post script adds, and a noiseless mixer load
     - nf_max_db
     - 3 to 6 s
   * - wake
     - tran from the power-down operating point, en at 5 ns, -40 dBm tone from 102 ns; a second tran from the awake operating point gives the final amplitude; both hold their step with a 60 GHz sine while the tone is on; a third tran without the tone raises en at 5 ns, lowers it at 155 ns and raises it again at 255 ns, to 305 ns
     - settle_error_db, vce_max_v (the larger of vce_wake_v and vce_cycle_v, from the first and third runs)
     - 162 to 221 s
   * - powerup
     - tran with uic from every node at zero: vddd ramps over 20 us, then vdd over the next 20 us, to 41.5 us, 10 ns step limit, no tone; once with en low and raised 0.5 us after vdd is up, once with en following vddd; en comes from a source that follows vddd, through 100 ohm as in the other benches, and mode1, mode0 and cmp_clk are held at 0 V
     - vce_max_v (the larger of vce_en_low_v and vce_en_high_v)
     - 47 to 53 s
   * - startup
     - the drawn core, coils and detector from the power-down operating point, en at 5 ns; ib_det is metered into the detector's mirror
     - ref_ratio
     - 12 to 17 s
   * - power
     - supply power from a transient, awake
     - power_mw
     - 23 s
   * - pd
     - supply current from a transient, power-down, at 85 C
     - current_ua
     - 4 to 5 s
   * - p1db
     - 28 GHz tone stepped from -48 to -20 dBm available in 1 ns steps, step held by a 60 GHz sine; Vce of every HBT over the sweep
     - op1db_dbm, vce_max_v
     - 207 to 413 s
   * - det
     - command: schematic bias cell, gm stage, output buffer and detector driven at port 1 from 40 ohm; 27 C ratio offset with the tone off, then five 4.5 ns steps of a 28 GHz tone aimed at -24.6 to -10.3 dBm output, each read by extrapolating three 1 ns windows
     - error_max_db
     - 17 to 23 s
   * - cmp
     - comparator alone, inp through a copy of det_int's load, filter, wire and pin, without the detector's cascodes, thr stiff, strobe through the schematic level shifter; after a strobe 40 mV below or above, the flip is searched in a 20 mV bracket halved six times
     - offset_abs_mv
     - 31 to 34 s
   * - top
     - whole circuit with the sequencer in d_cosim: wake, 28 GHz gain read by a carrier fit with the step held by a 120 GHz sine, the tester's threshold, self-test at 30 GHz with the tone on from 9 ns before each strobe
     - gain_db, selftest_code, readings at the strobes
     - 492 to 622 s
   * - zdrive
     - .ac 1 to 60 GHz in the three modes with a unit current into p1, q1c, the gm cells' collector, outc and the follower's base in turn, rfin on 50 ohm and rfout on the mixer model
     - re_min_ohm, and each node's least real part and its frequency
     - 21 to 45 s
   * - model
     - command: the extracted core as a multi-port .sp in each mode with the coils removed, the detector schematic at two tone levels, the behavioural model from those blocks, and the whole amplifier's .sp at 28 and 30 GHz
     - gain_error_db, model_lb_rejection_db, the model's gains and margins
     - 27 to 42 s
   * - logic
     - command: the sequencer's self-checking testbench (eleven cases) and reset test in Icarus; no corners
     - bench_errors, reset_unknown
     - under 1 s
   * - flow
     - command: the sequencer through the stock OpenROAD flow for ihp-sg13g2, then OpenSTA at the slow and fast Liberty corners with a 5 % derate and the routed parasitics; no corners
     - slack_slow_ns, slack_fast_ns, violations
     - 70 s

The locked mismatch rows add 10 runs of sp (gain_mismatch) and 16 runs of det (detector_mismatch, 8 samples at -40 C and at 85 C), and the project's own cmp_offset_mismatch row adds 8 runs of cmp.

2. Measurements
===============

The figures that the project computes itself are product code with pytest tests (``make pytest``). Table 2 lists them.

.. list-table:: Table 2. Measurements and their tests
   :header-rows: 1

   * - Measurement
     - Code
     - Known answers
   * - mu
     - measurement/measure.py
     - a hand-worked two-port, input side against output side, both orders of the worst point
   * - noise figure
     - measurement/measure.py
     - amplifier noise equal to the source's is 3.01 dB, twice that density 6.99 dB, the same density against 100 ohm 1.76 dB
   * - carrier amplitude and settle error
     - measurement/measure.py
     - a least-squares fit of each cycle read at 14 points a cycle off the peaks, a 6.02 dB step, a late droop and an overshoot after the check time
   * - window mean
     - measurement/measure.py
     - a ramp's mean over 1 and 2 ns windows equal to its value at their centres, with uneven steps weighted by time
   * - top bench gain
     - benches/top_post.py
     - 20.00 and 26.02 dB from uneven steps with an offset and a harmonic, only the window read
   * - compression point
     - measurement/measure.py
     - a gain that falls 0.5 dB per dB from a known knee
   * - largest Vce
     - benches/hbt_nets.py
     - two devices in both orders, a grounded emitter, a swapped pair that reads negative, names below the drawn core, the worse of two runs in both orders, and a power-up run's file missing or garbled
   * - detector error
     - measurement/detector_error.py
     - ratio offset, reading, reading law and worst error, swapped pins and signs, the settled value of three windows
   * - behavioural model
     - model/
     - a single tank's Z11 at resonance, the poles of two coupled tanks against the closed form, Friis for two stages, the reading law on a known square law, the closed form against the matrix form, the coils following the instance's wiring
   * - least real part of an impedance
     - measurement/measure.py
     - a known negative dip at a known frequency beside a deeper one outside the band, two dips in both orders, an all-zero sweep, which a misspelt node would give
   * - lead R-L
     - layout/leads.py
     - a TopMetal2 wire on a Metal5 to TopMetal2 stack, parallel stacks, a lead too long or too thin, a missing pin, the netlist's order
   * - logic bench figures
     - benches/logic.py
     - known counts, a missing count or end line, garbled and repeated lines, no checks
   * - flow figures
     - flow/sequencer_flow.py
     - setup and hold unequal in both orders, infinite or missing slack, empty, two-entry and garbled DRC reports, antenna counts

Every measurement raises on missing, empty, non-finite, garbled or mismatched input. An amplitude read from fewer than 10 points a carrier cycle also raises.

3. Step dependence of the transient figures
===========================================

Each transient figure was read again with its step limit halved, at one corner, with the benches of commit b1200f1 on the earlier channel-routed core; the check was not repeated on the drawn RF core (the start-up bench with its 0.25 ns limit of commit 8ce96fd). The power-up bench was checked later, on the drawn core with its leads, on the commit that added it, by copies of its run folders: at fast_cold with both tran limits at 5 ns (Table 3), and at typ with 20, 5 and 2 ns, which gave the typ figures again, 1.3479 V with en low and 1.1138 V with en high. With 40 ns the en-high figure at typ fell to 0.7116 V, because the steps passed over its short peak, so the bench keeps 10 ns. Table 3 gives how far it moved. The wake and p1db benches and the top bench's gain window hold their step with a sine of step_tone or gain_tone on an isolated capacitor, which the truncation-error control follows at about 16 points a cycle of that sine, so halving the limit means doubling that frequency. The other benches use the maximum step of their tran line.

.. list-table:: Table 3. Move of each transient figure when the step limit is halved
   :header-rows: 1

   * - Figure
     - Corner
     - Limits
     - Figures
     - Move
   * - top.gain_db
     - typ
     - gain_tone 120 and 240 GHz
     - 27.211, 27.220 dB
     - 0.009 dB
   * - top.selftest_code
     - slow_hot
     - 30 GHz windows under truncation-error control, then with a 120 GHz sine
     - 5, 5
     - none
   * - wake.settle_error_db
     - slow_hot
     - step_tone 60 and 120 GHz in both runs
     - 0.031, 0.013 dB
     - 0.018 dB
   * - wake.vce_max_v
     - slow_hot
     - as above
     - 1.3151, 1.3151 V
     - none
   * - p1db.op1db_dbm
     - typ
     - step_tone 60 and 120 GHz
     - -5.489, -5.466 dBm
     - 0.023 dB
   * - p1db.vce_max_v
     - typ
     - as above
     - 1.2855, 1.2844 V
     - 1 mV
   * - det.error_max_db
     - slow_hot
     - 3.2 and 1.6 ps
     - 0.2505, 0.268 dB
     - 0.018 dB
   * - startup.ref_ratio
     - typ
     - 0.25 and 0.125 ns
     - 0.9998, 1.0002
     - 0.0004
   * - cmp.offset_abs_mv
     - typ
     - 20 and 10 ps
     - 1.09, 1.09 mV
     - none at the search's 0.3 mV resolution
   * - power.power_mw
     - typ
     - 10 and 5 ps
     - 42.007, 42.006 mW
     - 0.001 mW
   * - pd.current_ua
     - typ, 85 C
     - 100 ps and 2 ns
     - 3.1032, 3.1032 uA
     - none
   * - powerup.vce_max_v
     - fast_cold
     - 10 and 5 ns
     - 1.4638, 1.4638 V
     - none

In these checks every figure of a row moved by less than 0.1 dB, or its equivalent, when its limit was halved. The top bench's 30 GHz readings do not. They are read under truncation-error control alone, about 16 points a cycle, where trapezoidal integration reads the tone as if it were 1 to 2 % higher in frequency (design failure 26). With a 120 GHz sine in every 30 GHz window at slow_hot, the tester's wideband reading rose from 9.30 to 11.02 mV and the strobed readings by 0.55 to 1.07 dB, while the readings against the threshold moved by 0.08 dB (wideband), 0.20 dB (high band) and 0.33 dB (low band) and the code stayed 5. That run took 1275 s against about 430 s, because it holds 72,000 points against 25,500, so the bench keeps its 30 GHz windows under truncation-error control and prints the readings as diagnostics, not as figures of a row. The step checks above were single runs at one corner each; the other corners were not checked.

4. Crossed corners
==================

Each block's shortest bench was run once, outside CI, at six corners that cross the locked ones, on corners/crossed.toml (``make crossed`` runs them one after another; these runs were made seven at a time). Table 4 gives the figures of the benches at commit b438020, from the extracted channel-routed core of that commit with the detector, comparator and coils on their schematics. They have not been run on the drawn RF core with its leads; corners/crossed.toml carries the leads for when they are. The start-up figure at ss with bcs passives is from the rerun with the 0.25 ns limit described below.

.. list-table:: Table 4. Crossed corners
   :header-rows: 1

   * - Corner
     - Gain min, dB
     - S11, dB
     - LB rej., dB
     - NF, dB
     - Start-up ratio
     - Detector, dB
     - Cmp offset, mV
     - Settle, dB
     - Vce wake, V
     - Vce p1db, V
     - OP1dB, dBm
   * - ss, 1.9 V, -40 C, typical passives
     - 23.65
     - -11.06
     - 16.88
     - 1.82
     - 1.000
     - 0.19
     - 1.09
     - 0.05
     - 1.46
     - 1.42
     - -7.75
   * - ff, 1.9 V, 85 C, typical passives
     - 23.11
     - -11.38
     - 15.76
     - 2.82
     - 1.000
     - 0.15
     - 1.09
     - 0.02
     - 1.30
     - 1.19
     - -5.90
   * - tt, 2.0 V, 27 C, wcs passives and HBT
     - 21.22
     - -10.95
     - 12.41
     - 2.89
     - 1.000
     - 0.04
     - 1.09
     - 0.03
     - 1.36
     - 1.25
     - -6.70
   * - tt, 2.0 V, 27 C, bcs passives and HBT
     - 25.34
     - -10.88
     - 19.65
     - 1.91
     - 1.000
     - 0.13
     - 1.09
     - 0.01
     - 1.28
     - 1.34
     - -4.33
   * - ss, 1.9 V, 85 C, bcs passives and HBT
     - 24.53
     - -11.10
     - 22.11
     - 2.33
     - 1.000
     - 0.28
     - 1.09
     - 0.03
     - 1.41
     - 1.24
     - -5.00
   * - ff, 2.1 V, -40 C, wcs passives and HBT
     - 22.64
     - -10.95
     - 13.13
     - 2.23
     - 0.998
     - 0.33
     - 1.41
     - 0.04
     - 1.56
     - 1.46
     - -8.08

The start-up bench stopped at ss, 1.9 V, 85 C with bcs passives: ngspice found its step too small in the detector's current mirror 11 ns after enable, with the 0.5 ns limit of the bench. With gear integration, with reltol 1e-4 or with a 0.25 ns limit the same run went through and read 0.999 to 1.0003, so the failure is numerical. The bench now runs at 0.25 ns at every corner (Table 3), and the case stays a row of corners/crossed.toml. Every other row held at every crossed corner. The largest Vce, 1.56 V at ff with wcs passives at wake, is under the specification's 1.6 V. The low-band rejection is least with wcs passives at typical devices (12.4 dB). The stretch compression point is met only at typical devices with bcs passives, as at the locked corners (design failure 27).

5. Planted faults
=================

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must turn a passing item into a failing one. Table 5 lists them with the item each fails and the result of the clean-clone run of section 6.

.. list-table:: Table 5. Planted faults
   :header-rows: 1

   * - Fault
     - Patch
     - Fails
     - Caught
   * - a unit of a bias mirror left unwired in the layout
     - mirror_unit_unwired.patch
     - lvs of lna_core.toml
     - yes
   * - the start-up device's drain left unwired in the layout
     - startup_disconnected.patch
     - spec:startup
     - yes
   * - the coil file's secondaries listed in the wrong order, so the low-band cell reads port 3
     - lb_port3.patch
     - spec:lb_rejection (entry lb_port3) and spec:model_lb_rejection (entry lb_port3_model)
     - yes, both entries
   * - the low-band pass bit stored into pass[2]
     - pass_bit_swapped.patch
     - spec:logic_bench
     - yes

Under the port fault the model follows the coils as the top level wires them, so its own low-band gain at 28 GHz moved from 9.28 to 26.27 dB and its low-band rejection fell to 1.71 dB at typ, with the transistor circuit's 1.71 dB beside it (model bench in a scratch copy with the patch applied, before the follower's collector feed was added). Under the pass-bit fault the logic bench counted 36 errors, in the good part at 24 GHz, the strong low band and the start while busy.

6. CPU time
===========

The clean-clone run of ``.ci/run`` at commit 4aaf087 took 12 minutes 33 s on the 8 cores of this machine and 85.3 CPU-minutes (5076 s user, 45 s system, from ``/usr/bin/time`` around the whole script, which also installs the Python packages, draws the core and signs off lna_core). Table 6 gives each bench's share of that run, as the time between the first and last file of each run folder, which includes any wait for a core.

.. list-table:: Table 6. Run time of each bench in the clean-clone run at 4aaf087
   :header-rows: 1

   * - Bench
     - Runs
     - Each, s
     - Total, min
   * - top
     - 4
     - 492 to 622
     - 37.2
   * - p1db
     - 4
     - 207 to 413
     - 19.3
   * - wake
     - 4
     - 162 to 221
     - 12.2
   * - det
     - 20
     - 17 to 23
     - 6.8
   * - cmp
     - 12
     - 31 to 34
     - 6.4
   * - powerup
     - 4
     - 47 to 53
     - 3.3
   * - model
     - 4
     - 27 to 42
     - 2.2
   * - sp
     - 14
     - 8 to 12
     - 2.1
   * - fault lb_port3_model
     - 4
     - 26 to 39
     - 2.0
   * - zdrive
     - 4
     - 21 to 45
     - 1.9
   * - flow
     - 1
     - 70
     - 1.2
   * - startup
     - 4
     - 12 to 17
     - 1.0
   * - fault startup_disconnected
     - 4
     - 11 to 15
     - 0.8
   * - fault lb_port3
     - 4
     - 7 to 13
     - 0.6
   * - power
     - 1
     - 23
     - 0.4
   * - pd
     - 4
     - 4 to 5
     - 0.3
   * - noise
     - 4
     - 3 to 6
     - 0.3
   * - fault pass_bit_swapped
     - 1
     - 0
     - 0.0
   * - logic
     - 1
     - 0
     - 0.0

The whole is under the 120 CPU-minutes aimed at; spread evenly over 2 cores it would take about 43 minutes. The powerup bench's four runs account for 3.3 minutes of it. The clean-clone run at e0fc8eb, whose benches and figures were the same, took 24 minutes 21 s and 168.5 CPU-minutes, and its comparator bench, whose deck and circuit have not changed since, took 52 to 73 s a run against 31 to 34 s here, about the factor by which the whole run differs. The difference therefore lies in the machine and not in the design, and its cause was not found.

7. Simulation settings and their limits
=======================================

The transient benches use trapezoidal integration at reltol 1e-3 with trtol 1, and keep the tone on only where a figure is measured. XSPICE sets trtol back to 1 in a run with digital devices. The wake and p1db benches and the top bench's 28 GHz gain window hold their step with a sine on an isolated capacitor (section 3), and the top bench leaves its 30 GHz windows to truncation-error control. ngspice's reset drops what the option command set, so a bench that resets sets its options again (design failure 25). The benches use ngspice's Sparse 1.3 solver, because KLU failed the top bench's power-down operating point at slow_hot (design failure 19).

The power-up bench alone starts from every node at zero (uic) with the supplies at 0 V, and ramps them; it runs no tone, so its step is the 10 ns limit or less. The wake and startup benches start from the power-down operating point, the state after a sleep of any length, so the cascode bases begin at their keep-alive level (1.345 V at typ) and the drivers slew the whole step. Noise is from .noise only; the devices are silent in transient. The tester's readings in the top bench are taken behind the 200 kohm pin resistors, where the pins settle to at DC. Under a planted layout fault only nets labelled in lna_core's top cell can be probed, so the startup bench reads only the core's ports. The p1db, wake and powerup benches name the HBT nets as the extracted netlist does, so their Vce figures need the extracted core; with ``--schematic`` their post scripts stop.
