.. ==========================================================================
.. verification.rst  benches, their cost and what they leave out
.. ==========================================================================

=======================
trilna verification
=======================

1. Benches
==========

Every locked row is judged by ``signoff run signoff/trilna.toml`` over the four corners of the locked limits: typ (tt, 2.0 V, 27 C), slow_hot (ss, 1.9 V, 85 C), slow_cold (ss, 1.9 V, -40 C) and fast_cold (ff, 2.1 V, -40 C), with resistors, capacitors and HBTs at wcs or bcs. Leaf blocks are the configuration's cells; lna_core and trilna are included by the decks. Table 1 lists the benches and the CPU time of one run at typ, measured with ``signoff sim`` on this machine while other simulations shared it.

.. list-table:: Table 1. Benches
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
     - CPU per run
   * - sp
     - .sp 1 to 60 GHz in the three modes, mixer's 40 fF beside port 2
     - gain_min_db, s11_max_db, lb_rejection_db, mu_min_wb, mu_min_lb, mu_min_hb
     - 9 s
   * - noise
     - .noise 24 to 30 GHz, 50 ohm source at 290 K, noiseless mixer load
     - nf_max_db
     - 5 s
   * - wake
     - tran from the power-down operating point, en at 5 ns, tone from 97 ns; a second tran from the awake operating point gives the final amplitude
     - settle_error_db, vce_max_v
     - 3.8 min
   * - startup
     - bias cell alone from power-down reached in transient
     - ref_ratio
     - 9 s
   * - power
     - supply power from a transient, awake
     - power_mw
     - 36 s
   * - pd
     - supply current from a transient, power-down, at 85 C
     - current_ua
     - 42 s
   * - p1db
     - 28 GHz tone stepped from -34 to -10 dBm in 1 ns steps
     - op1db_dbm
     - 2.9 min
   * - det
     - command: 27 C ratio offset with the tone off, then the small-signal gain, then five 15 ns steps of a 28 GHz tone aimed at -24.6 to -10.3 dBm output
     - error_max_db
     - 5.2 min
   * - top
     - whole circuit with the sequencer in d_cosim: wake, 28 GHz gain, tester's threshold, self-test at 30 GHz
     - gain_db, selftest_code
     - 24 min

The locked mismatch rows add 10 runs of sp (gain_mismatch) and 16 runs of det (detector_mismatch, 8 samples at -40 C and at 85 C).

2. Measurements
===============

The figures that the project computes itself are product code with pytest tests (``make pytest``). Table 2 lists them.

.. list-table:: Table 2. Measurements and their tests
   :header-rows: 1

   * - Measurement
     - Code
     - Known answers
   * - mu
     - benches/measure.py
     - a hand-worked two-port, input side against output side, both orders of the worst point
   * - noise figure
     - benches/measure.py
     - source alone is 0 dB, twice the noise power is 3.01 dB, a factor of 2 in density is 6.02 dB
   * - settle error
     - benches/measure.py
     - a 6.02 dB step, a late droop and an overshoot after the check time
   * - compression point
     - benches/measure.py
     - a gain that falls 0.5 dB per dB from a known knee
   * - detector error
     - benches/detector_error.py
     - ratio offset, reading, reading law and worst error, swapped pins and signs

Every measurement raises on missing, empty, non-finite, garbled or mismatched input. An amplitude read from fewer than 10 points a carrier cycle also raises.

3. Simulation settings and their limits
=======================================

The transient benches use trapezoidal integration at reltol 1e-3 with trtol 1 (top: trtol 3), and keep the tone on only where a figure is measured. A 2 ns comparison at typ put the 28 GHz fundamental within 0.4 dB of a run with a fixed 1 ps step and gear integration at reltol 1e-4. The awake run of the wake bench and the stepped run of the det bench set a maximum step of 1.5 ps and 2.5 ps. The wake run itself and the top bench rely on truncation-error control, which gave 16 points a cycle in the wake run at typ; the top bench's gain reads its peak-to-peak swing without that check.

The top bench is the longest single run. Its first form, with the tone on for 250 ns, had not finished after 40 minutes of CPU at typ; the present form took 24 minutes at typ. XSPICE sets trtol back to 1 in a run with digital devices. The spec check of ``.ci/run`` at commit 5106396 took 1654 s on the 8 cores of this machine. Its CPU time, about 250 minutes, is well over the 150 CPU-minute aim of the plan, so on a machine with 2 cores the run would pass the 120-minute limit of CI. That is open.

The wake bench starts from the power-down operating point, the state after a sleep of any length, so the cascode bases begin at their keep-alive level (1.345 V at typ) and the drivers slew the whole step. Noise is from .noise only; the devices are silent in transient. The det bench leaves the tester's 100 pF off the pins, which changes only their settling. The tester's readings in the top bench are taken behind the 200 kohm pin resistors, where the pins settle to at DC.
