.. ==========================================================================
.. verification.rst  benches, their cost and what they leave out
.. ==========================================================================

=======================
trilna verification
=======================

1. Benches
==========

Every locked row is judged by ``signoff run signoff/trilna.toml`` over the four corners of the locked limits: typ (tt, 2.0 V, 27 C), slow_hot (ss, 1.9 V, 85 C), slow_cold (ss, 1.9 V, -40 C) and fast_cold (ff, 2.1 V, -40 C), with resistors, capacitors and HBTs at wcs or bcs. lna_core is listed with its layout, so every bench that instantiates it simulates the netlist that signoff extracts from build/layout/lna_core.gds, with the lumped coils of circuits/coils.sp attached at the core's labelled ports. The detector, comparator and coils stay schematic. ``signoff run signoff/lna_core.toml`` signs off the drawn core alone: DRC, LVS, its planted fault and its supply current at the four corners.

Table 1 lists the benches, with the run time of one run in the clean-clone run of section 5, which includes waiting for a shared core.

.. list-table:: Table 1. Benches
   :header-rows: 1
   :widths: 10 50 25 15

   * - Bench
     - What it runs
     - Figures
     - Time per run
   * - sp
     - .sp 1 to 60 GHz in the three modes, mixer's 40 fF beside port 2
     - gain_min_db, s11_max_db, lb_rejection_db, mu_min_wb, mu_min_lb, mu_min_hb, lb_offset_24_26_db, hb_rejection_24_db
     - 12 to 19 s
   * - noise
     - .noise 24 to 30 GHz, 50 ohm source at 290 K, noiseless mixer load
     - nf_max_db
     - 4 to 7 s
   * - wake
     - tran from the power-down operating point, en at 5 ns, -40 dBm tone from 97 ns with the step limited to 1.25 ps from there on; a second tran from the awake operating point, capped at 1.25 ps, gives the final amplitude
     - settle_error_db, vce_max_v
     - 5.2 to 7.4 min
   * - startup
     - the drawn core, coils and detector from the power-down operating point, en at 5 ns; ib_det is metered into the detector's mirror
     - ref_ratio
     - 20 to 25 s
   * - power
     - supply power from a transient, awake
     - power_mw
     - 57 s
   * - pd
     - supply current from a transient, power-down, at 85 C
     - current_ua
     - 66 to 73 s
   * - p1db
     - 28 GHz tone stepped from -48 to -20 dBm available in 1 ns steps; Vce of every HBT over the sweep
     - op1db_dbm, vce_max_v
     - 4.1 to 6.8 min
   * - det
     - command: schematic bias cell, gm stage, output buffer and detector driven at port 1 from 40 ohm; 27 C ratio offset with the tone off, then five 7 ns steps of a 28 GHz tone aimed at -24.6 to -10.3 dBm output, each read by extrapolating three 2 ns windows
     - error_max_db
     - 54 to 82 s
   * - cmp
     - comparator alone, inp through det_int's own network, thr stiff, strobe through the schematic level shifter; the flip is searched from below and from above by halving a 80 mV bracket eight times
     - offset_abs_mv
     - 78 to 91 s
   * - top
     - whole circuit with the sequencer in d_cosim: wake, 28 GHz gain, the tester's threshold, self-test at 30 GHz, -42 dBm tone only where a figure is read
     - gain_db, selftest_code, readings at the strobes
     - 26 to 31 min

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
     - source alone is 0 dB, twice the noise power is 3.01 dB, a factor of 2 in density is 6.02 dB
   * - carrier amplitude and settle error
     - measurement/measure.py
     - a least-squares fit of each cycle read at 14 points a cycle off the peaks, a 6.02 dB step, a late droop and an overshoot after the check time
   * - compression point
     - measurement/measure.py
     - a gain that falls 0.5 dB per dB from a known knee
   * - largest Vce
     - benches/hbt_nets.py
     - two devices in both orders, a grounded emitter, a swapped pair that reads negative, and names below the drawn core
   * - detector error
     - measurement/detector_error.py
     - ratio offset, reading, reading law and worst error, swapped pins and signs, the settled value of three windows

Every measurement raises on missing, empty, non-finite, garbled or mismatched input. An amplitude read from fewer than 10 points a carrier cycle also raises.

3. Step dependence of the transient figures
===========================================

Each transient figure was read twice, the second time with the step limit halved. Table 3 gives how far it moved. The wake and final runs of the wake bench take the same limit, because the amplitude that a run reads depends on its step.

.. list-table:: Table 3. Move of each transient figure when the step limit is halved
   :header-rows: 1

   * - Figure
     - Run
     - Limits
     - Move
   * - wake.settle_error_db
     - slow_cold, extracted core
     - 1.25 ps and 0.625 ps in the RF window and the awake run
     - 0.053 dB (0.201 to 0.253 dB)
   * - wake.final_amplitude_mv
     - slow_cold, extracted core
     - as above
     - 0.05 dB
   * - wake.vce_max_v
     - slow_cold, extracted core
     - as above
     - under 1 mV
   * - p1db.op1db_dbm
     - slow_cold, schematic core
     - 10 ps, 5 ps and 2.5 ps cap
     - 0.015 dB
   * - det.error_max_db
     - slow_hot, schematic blocks
     - 3.2 ps and 1.6 ps cap
     - 0.022 dB
   * - top.gain_db and the readings
     - typ, schematic core
     - 200 ps and 100 ps cap between the tone windows
     - 0.003 dB (gain), 0.001 to 0.01 dB (readings)

Inside its tone windows the top bench's step is set by truncation-error control, which XSPICE holds at trtol 1; loosening it (xtrtol 2) moved the gain by 0.54 dB at slow_hot, so the top figures are not shown to converge within 0.1 dB inside the windows. The self-test code does not depend on that, because each reading is two to three times its threshold or under a third of it.

The first wake bench took a 10 ps cap in its wake run and 1.5 ps in its awake run, and its settle error read 0.30 dB at slow_cold against 0.035 dB with both at 2.5 ps (design failure 13).

4. Crossed corners
==================

Each block's shortest bench was run once, outside CI, at six corners that cross the locked ones, with ``make crossed`` on corners/crossed.toml. Table 4 gives the figures, from the extracted core with the detector, comparator and coils on their schematics.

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
     - Vce max, V
   * - ss, 1.9 V, -40 C, typical passives
     - 24.87
     - -10.98
     - 17.26
     - 2.07
     - 1.002
     - 0.21
     - 0.47
     - 0.12
     - 1.45
   * - ff, 1.9 V, 85 C, typical passives
     - 24.51
     - -11.30
     - 16.04
     - 3.02
     - 0.999
     - 0.14
     - 0.47
     - 0.04
     - 1.35
   * - tt, 2.0 V, 27 C, wcs passives and HBT
     - 22.76
     - -10.90
     - 12.56
     - 3.08
     - 1.000
     - 0.03
     - 0.47
     - 0.30
     - 1.34
   * - tt, 2.0 V, 27 C, bcs passives and HBT
     - 26.43
     - -10.79
     - 20.25
     - 2.16
     - 1.000
     - 0.12
     - 0.47
     - 0.32
     - 1.38
   * - ss, 1.9 V, 85 C, bcs passives and HBT
     - 25.70
     - -11.01
     - 22.77
     - 2.56
     - 1.000
     - 0.26
     - 0.47
     - 0.31
     - 1.41
   * - ff, 2.1 V, -40 C, wcs passives and HBT
     - 24.16
     - -10.89
     - 13.33
     - 2.46
     - 0.995
     - 0.35
     - 0.47
     - 0.22
     - 1.54

Every row held at every crossed corner, so no crossed corner is added to the project's configuration. The largest Vce, 1.54 V at ff with wcs passives, is on xqmult of the bias cell's vcas2 reference (collector stack2) at wake; it is under the specification's 1.6 V but above the 1.5 V design target. The same device reaches 1.498 V at the locked slow_cold corner. The low-band rejection is least with wcs passives at typical devices (12.6 dB).

5. CPU time
===========

The clean-clone run of ``.ci/run`` at commit 3607a9a took 1966 s on the 8 cores of this machine and 186 CPU-minutes (11145 s user, 58 s system, from ``/usr/bin/time`` around the whole script); a second one at 8119664 took 2047 s and 195 CPU-minutes. Table 5 gives each bench's share in the first, as the time between the first and last file of each run folder, which includes waiting for a shared core; its sum, 214 minutes, is therefore above the CPU time.

.. list-table:: Table 5. Run time of each bench in the clean-clone run
   :header-rows: 1

   * - Bench
     - Runs
     - Each, s
     - Total, min
   * - top
     - 4
     - 1543 to 1838
     - 115.7
   * - wake
     - 4
     - 312 to 444
     - 26.7
   * - det
     - 20
     - 54 to 82
     - 22.0
   * - p1db
     - 4
     - 247 to 408
     - 21.4
   * - cmp
     - 12
     - 78 to 91
     - 16.6
   * - pd
     - 4
     - 66 to 73
     - 4.7
   * - sp
     - 14
     - 12 to 19
     - 3.7
   * - startup
     - 4
     - 20 to 25
     - 1.5
   * - power
     - 1
     - 57
     - 0.9
   * - noise
     - 4
     - 4 to 7
     - 0.3

The 186 CPU-minutes are over the aim of 150, and on a machine with 2 cores the run would take about 95 minutes of simulation alone, close to CI's limit of 120 minutes. The top bench is more than half of it: on the extracted core one run costs 18 to 24 CPU-minutes against 7 to 10 on the schematic core, because every time point in its 84 ns of tone solves the core's 1,500 wiring capacitors. Shorter tone windows (three filter time constants instead of four) and a coarser tone step outside the strobes' last nanoseconds are the next steps; this is open.

6. Simulation settings and their limits
=======================================

The transient benches use trapezoidal integration at reltol 1e-3 with trtol 1, and keep the tone on only where a figure is measured. XSPICE sets trtol back to 1 in a run with digital devices. The wake run takes large steps until its tone starts and is held to one step per 1.25 ps from there on by the breakpoints of a pulse source, so the bias wake is read with truncation-error control alone.

The wake and startup benches start from the power-down operating point, the state after a sleep of any length, so the cascode bases begin at their keep-alive level (1.345 V at typ) and the drivers slew the whole step. Noise is from .noise only; the devices are silent in transient. The tester's readings in the top bench are taken behind the 200 kohm pin resistors, where the pins settle to at DC. Under a planted layout fault only nets labelled in lna_core's top cell can be probed, so the startup bench reads only the core's ports.
