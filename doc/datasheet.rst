.. ==========================================================================
.. datasheet.rst  trilna 24 to 30 GHz reconfigurable LNA
.. ==========================================================================

==============================================
trilna, 24 to 30 GHz LNA with three-winding load
==============================================

1. Description
==============

trilna is the receive LNA of one element of a 5G millimetre-wave phased-array chip on IHP SG13G2. It amplifies 24 to 30 GHz from a 50 ohm feed into the channel's mixer, whose input is modelled as 50 ohm in parallel with 40 fF. The first stage is an npn13G2 cascode with inductive degeneration. Its load is a three-winding transformer: the primary (port 1) couples with k12 = 0.25 and k13 = 0.29 to two secondaries that are not coupled to each other, port 2 tuned low and port 3 tuned high, which places three poles and two zeros in Z11 (the three-winding transformer paper, Section II, equations (3) and (4)). Three switched gm cells read port 1 through a coupling capacitor, or port 2 or port 3 through their windings, into a shared cascode, a 75 ohm load and an emitter follower. The mode therefore changes without touching the input match, as in the reconfigurable LNA of the same paper, Section III-B.

A PTAT bias cell with start-up feeds every block through mirrors and holds the cascode bases with followers. In power-down a keep-alive divider holds both cascode bases at 1.35 V. A square-law detector and a matched reference branch tap the output, and a StrongARM comparator compares the detector against a threshold that the tester sets. A SystemVerilog sequencer steps the three modes, strobes the comparator and reports three pass bits.

The transformer, Lg and Le are one lumped coupled-inductor model with Q = 12 at 28 GHz, outside the drawn core. Everything else is kit transistors, resistors and capacitors.

2. Ports
========

The top subcircuit is ``trilna rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd vss``. Table 1 lists its ports.

.. list-table:: Table 1. Ports
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - rfin
     - in
     - RF, 50 ohm
     - input, AC coupled inside
   * - rfout
     - out
     - RF
     - to the mixer input, AC coupled inside
   * - vdd
     - supply
     - 1.9 to 2.1 V
     - amplifier, bias, detector, comparator
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - low side of the level shifters and the comparator's output stage
   * - vss
     - ground
     - 0 V
     - one ground
   * - en
     - in
     - vddd CMOS
     - 1 wakes, 0 powers down
   * - mode1, mode0
     - in
     - vddd CMOS
     - band mode, Table 2
   * - cmp_clk
     - in
     - vddd CMOS
     - comparator strobe, rising edge latches
   * - cmp
     - out
     - vddd CMOS
     - 1 when det_out is below vthr, that is, when the output power is above the threshold
   * - vthr
     - in
     - DC, 0.5 to 1.9 V
     - comparator threshold
   * - det_out, det_ref
     - out
     - DC
     - detector and reference branch through 200 kohm each; det_out falls as output power rises

At power-up, vddd must be up before vdd starts to rise, and vdd must ramp over 20 us or more, whether en is low or high. With vdd up while vddd is absent, or with a faster vdd ramp, Qcas or the detector's cascodes hold more than 1.6 V. The powerup bench ramps the supplies in that order over 20 us each, once with en low and once with en high, and its largest Vce of any HBT is 1.4638 V, on Qcas at fast_cold with en low (row powerup_vce, Table 4, extracted core).

3. Modes
========

Table 2 gives the band modes. An off gm cell has its mirror reference shorted by an sg13_hv NMOS switch.

.. list-table:: Table 2. Band modes
   :header-rows: 1

   * - mode[1:0]
     - Mode
     - Cell on
   * - 00
     - wideband
     - gm_main, port 1
   * - 01
     - low band
     - gm_low, port 2
   * - 10
     - high band
     - gm_high, port 3
   * - 11
     - wideband (reserved code)
     - gm_main, port 1

4. Self-test
============

The tester takes one offset at 27 C with the RF off, the ratio k = (det_ref - det_out)/(vdd - det_ref). A reading is v = (det_ref - det_out) - k (vdd - det_ref), and the reading law p = a + b L + c L^2 with L = log10(v / 1 V) maps it to dBm. The constants a, b and c in ``model/detector_law.json`` were set once from the typical schematic by ``make detector-law``. The pins settle through 200 kohm into the tester's capacitance (20 us into 100 pF), so the tester reads them after about 100 us.

The cmp rows are measured with a copy of det_int's load and filter as the source. The detector's own cascodes on det_int, which that copy leaves out, make the offset larger.

For the self-test the tester applies a 30 GHz tone and sets vthr = det_ref - k (vdd - det_ref) - v_thr, with v_thr 5 dB below the wideband reading. The sequencer then waits 12 cycles of its 100 MHz clock after start, whatever en_in is, and for each of wideband, low band and high band waits 6 cycles, strobes the comparator and stores cmp. A good part returns code 5 (wideband 1, low band 0, high band 1).

5. Sizing
=========

Devices are sized from the fT and NFmin table of one npn13G2 against collector current density in ``sizing/`` (``make sizing``, typical model, Vce 1.0 V, 27 C). NFmin at 28 GHz is lowest, about 1.2 dB, near 3 to 4 mA/um2, where fT is about 170 GHz. Q1 is three Nx 10 devices at 7.2 mA (3.8 mA/um2), whose noise resistance of about 8 ohm makes the 50 ohm source cost under 0.1 dB against NFmin. Each gm cell is two Nx 10 devices at 4.8 mA into 75 ohm, and Qcas and the follower are one Nx 10 device each, at 4.8 mA and 8.8 mA. The follower's sink is an sg13_hv NMOS mirror at 8.8 mA, and Cout is 0.5 pF.

Under a strong input the gm cells rectify, their mean current rises far above 4.8 mA and outc falls, and the follower's emitter follows it down. Two parts keep every HBT under 1.6 V over the whole p1db sweep. An Nx 4 HBT diode from vdd to outc holds vdd - outc to about one Vbe, and the follower's collector is fed through a 55 ohm rppd bypassed by a 2 pF MIM capacitor, so its collector sits 0.3 to 0.5 V below vdd at any drive, because the sink fixes its mean current.

.. figure:: ../sizing/npn13g2_ft_nfmin.png

   Figure 1. fT and NFmin at 28 GHz of npn13G2 (Nx 1) against current density, from ``sizing/ft_nfmin.py``.

L1, L2, L3, k12 and k13 were set by a search at all four corners on the extracted channel-routed core, in which the ports' admittances were taken from the transistor circuit and the coupled coils were solved as a linear network. On the drawn RF core with its leads counted (section 10) they were kept, and Lg and Le were set again for noise figure and S11 at slow_hot: three pairs were run on the extracted core with the noise and sp benches (Lg 242, 250 and 255 pH with Le 26, 30 and 35 pH), which gave 3.88, 3.94 and 3.98 dB of worst noise figure with S11 at -9.1, -9.4 and -9.9 dB, and the middle pair was kept. ``make coil-search`` then searched Lg, Le, the windings, the couplings and an added tank capacitance on the model of the four corners' block records of the drawn core, with every load capacitance also at x0.9 and x1.1 (build/coil_search.csv, run at commit b787e59, model). For these coils it gives the worst corner as 20.4 dB of least gain, 3.82 dB of noise figure, -9.40 dB of S11 and 13.6 dB of low-band rejection, which meets every aim of gain, noise figure, S11 and rejection at every corner and capacitance scale. Its best candidates gain 2.6 dB and 0.4 dB of noise figure, but take S11 to -9.0 dB and both secondaries to about 600 pH, whose tuning the band-mode work sets, so the coils were kept. Table 3 lists the result.

.. list-table:: Table 3. Lumped coils, Q = 12 at 28 GHz
   :header-rows: 1

   * - Coil
     - Value
   * - Lg, Le
     - 250 pH, 30 pH
   * - L1, L2, L3
     - 100 pH, 1200 pH, 129 pH
   * - k12, k13, k23
     - 0.25, 0.29, 0

Port 1 carries its devices' capacitance, Q2's collectors and Cc with gm_main's input, and with its 18 pH lead 100 pH tunes the primary into the band. The high secondary resonates near 29 GHz. The low secondary sits far below the band, so the low-band mode peaks at 11 GHz and is weak from 24 to 26 GHz (section 11).

.. figure:: lna_core_layout.png

   Figure 2. The drawn core lna_core, from ``make layout-png``. The RF devices stand along the coil edge at the top, the bias block with the supply decouplers over it sits below, and a channel of bias lines runs between them (section 10).

6. Electrical characteristics
=============================

Table 4 gives the figures of ``signoff run signoff/trilna.toml`` at commit 4aaf087, run by ``.ci/run`` in a clean clone, over the four corners of the locked limits. lna_core is simulated from its extracted layout with its drawn leads and the lumped coils attached; the detector rows are judged on schematic blocks, and the detector, comparator, leads and coils are schematic in every row. The worst corner is named under Where.

.. list-table:: Table 4. Electrical characteristics, extracted core
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Gain into the mixer load, 24 to 30 GHz
     - at least 10
     - 20.399
     - dB
     - slow_hot
     - 20.399
     - 27.911
     - met on the schematic
   * - Noise figure from .noise, 24 to 30 GHz
     - at most 5
     - 3.9398
     - dB
     - slow_hot
     - 1.6174
     - 3.9398
     - met on the schematic
   * - S11, 24 to 30 GHz
     - at most -7
     - -9.4016
     - dB
     - slow_hot
     - -13.112
     - -9.4016
     - met on the schematic
   * - Gain at 30 GHz, wideband mode less low-band mode
     - at least 10
     - 13.511
     - dB
     - slow_hot
     - 13.511
     - 20.032
     - met on the schematic
   * - Least mu from 1 to 60 GHz, wideband mode
     - at least 1
     - 1.0088
     - 
     - fast_cold
     - 1.0088
     - 1.0155
     - met on the schematic
   * - Least mu from 1 to 60 GHz, low-band mode
     - at least 1
     - 1.0088
     - 
     - fast_cold
     - 1.0088
     - 1.0155
     - met on the schematic
   * - Least mu from 1 to 60 GHz, high-band mode
     - at least 1
     - 1.0085
     - 
     - fast_cold
     - 1.0085
     - 1.0155
     - met on the schematic
   * - Output amplitude against its final value, from 100 ns after enable
     - at most 1
     - 0.045
     - dB
     - slow_cold
     - 0.0159
     - 0.045
     - met on the schematic
   * - Largest collector-emitter voltage of any HBT, in power-down, wake and operation
     - at most 1.6
     - 1.5745
     - V
     - fast_cold
     - 1.2873
     - 1.5745
     - met on the schematic
   * - Supply power in operation
     - at most 60
     - 41.845
     - mW
     - typ
     - 41.845
     - 41.845
     - met on the schematic
   * - Bias reference current 100 ns after enable from power-down, over its final value
     - at least 0.9, at most 1.1
     - 0.99238
     - 
     - fast_cold
     - 0.99238
     - 1.0014
     - met on the schematic
   * - Detector reading against output power, -25 to -10 dBm at 28 GHz, one offset taken at 27 C
     - at most 2
     - 0.2493
     - dB
     - slow_hot
     - 0.0022
     - 0.2493
     - met
   * - Output 1 dB compression point at 28 GHz
     - at least -5
     - -8.1205
     - dBm
     - slow_cold
     - -8.1205
     - -4.8582
     - missed on the schematic (stretch)
   * - Supply current in power-down at 85 C
     - at most 10
     - 4.4134
     - uA
     - fast_cold temp=85
     - 2.3423
     - 4.4134
     - met on the schematic (stretch)
   * - Whole circuit in transient, wideband gain at 28 GHz after wake
     - at least 10
     - 27.836
     - dB
     - typ
     - 27.836
     - 27.836
     - met on the schematic
   * - Whole circuit in transient, wideband gain at 28 GHz after wake
     - at least 10
     - 22.438
     - dB
     - slow_hot
     - 22.438
     - 31.498
     - met on the schematic
   * - Pass bits of the self-test at 30 GHz, wideband 1, low-band 0, high-band 1 (code 5)
     - at least 5, at most 5
     - 5
     - 
     - typ
     - 5
     - 5
     - met on the schematic
   * - Pass bits of the self-test at 30 GHz, wideband 1, low-band 0, high-band 1 (code 5)
     - at least 5, at most 5
     - 5
     - 
     - typ
     - 5
     - 5
     - met on the schematic
   * - Gain into the mixer load, 24 to 30 GHz, mismatch samples
     - at least 10
     - 24.725
     - dB
     - typ sample 7
     - 24.725
     - 27.587
     - met on the schematic
   * - Detector reading error at both ends of temperature after the 27 C offset, mismatch samples
     - at most 2
     - 0.4103
     - dB
     - typ temp=85 sample 1
     - 0.0765
     - 0.4103
     - met
   * - Behavioural model against transistors, gain at 28 GHz, worst of the three modes
     - at most 1
     - 0.0005
     - dB
     - fast_cold
     - 0.0003
     - 0.0005
     - met on the schematic
   * - Errors of the self-checking sequencer bench
     - at most 0
     - 0
     - 
     - typ
     - 0
     - 0
     - met
   * - Sequencer outputs unknown after reset, in Icarus
     - at most 0
     - 0
     - 
     - typ
     - 0
     - 0
     - met
   * - Worst setup or hold slack of the routed sequencer, slow corner
     - at least 0
     - 0.2933
     - ns
     - typ
     - 0.2933
     - 0.2933
     - met
   * - Worst setup or hold slack of the routed sequencer, fast corner
     - at least 0
     - 0.1239
     - ns
     - typ
     - 0.1239
     - 0.1239
     - met
   * - Routing and antenna violations of the routed sequencer
     - at most 0
     - 0
     - 
     - typ
     - 0
     - 0
     - met
   * - Largest collector-emitter voltage of any HBT over the p1db sweep, -48 to -20 dBm available at 28 GHz
     - at most 1.6
     - 1.4104
     - V
     - fast_cold
     - 1.1341
     - 1.4104
     - met on the schematic
   * - Largest collector-emitter voltage of any HBT while vddd and then vdd ramp from zero over 20 us each, en low and en high
     - at most 1.6
     - 1.4638
     - V
     - fast_cold
     - 1.2445
     - 1.4638
     - met on the schematic
   * - Low-band mode against wideband mode, largest gain difference from 24 to 26 GHz
     - at most 3
     - 17.967
     - dB
     - typ
     - 17.267
     - 17.967
     - missed on the schematic
   * - Gain at 24 GHz, wideband mode less high-band mode
     - at least 10
     - 5.5788
     - dB
     - slow_hot
     - 5.5788
     - 6.8904
     - missed on the schematic
   * - Gain at 30 GHz, wideband mode less low-band mode, behavioural model
     - at least 10
     - 13.511
     - dB
     - slow_hot
     - 13.511
     - 20.032
     - met on the schematic
   * - Least real part of the driving-point impedance at p1, q1c, the gm cells' collector, outc and the follower's base, 1 to 60 GHz, every mode
     - at least 0
     - 1.2763
     - ohm
     - fast_cold
     - 1.2763
     - 3.1532
     - met on the schematic
   * - Comparator input offset, with a copy of det_int's load and filter as its source, worst of both search directions
     - at most 5
     - 1.4062
     - mV
     - fast_cold
     - 0.78125
     - 1.4062
     - met on the schematic
   * - Comparator input offset, with a copy of det_int's load and filter as its source, mismatch samples
     - at most 5
     - 4.2188
     - mV
     - typ sample 2
     - 0.15625
     - 4.2188
     - met on the schematic

Table 5 gives every row at every corner from the same run, with the source of each figure. Extracted core means lna_core from its extracted layout with its leads, the coils, detector and comparator on their schematics. The worst sample is given where a row has mismatch samples.

.. include:: corner_table.rst

The crossed corners of the verification notes, section 4, met every row that they run on the earlier channel-routed core, once the start-up bench's step limit was halved after a numerical failure at one of them. They have not been run on the drawn RF core.

7. Behavioural model
====================

The model in ``model/`` is a cascade of block networks on numpy and scikit-rf, with its parameters taken from block simulations at each corner by the model bench. The input stage is a Norton source with its input match, read from the extracted core as a multi-port S-parameter run in each mode with the windings removed and the drawn leads in place. The model takes the leads off again, from their values in the simulated lead netlist, to know the core at its pins, because the input stage's current through the primary's lead would otherwise reach gm_main past the load. The load is the three-winding transformer of ``circuits/coils.sp`` with the leads in series, wired as the top level instantiates it, with p1c as a load node, and loaded by the ports' admittances. Its Z11 in closed form has three poles and two zeros (the three-winding transformer paper, Section II). The gm paths, the shared cascode, RL and the follower into the mixer load follow, and the noise figure comes from the input stage's noise parameters and the following stages by Friis. The detector is the fixed reading law with the tester's ratio offset, with its tap and compression set from the detector schematic at two tone levels.

The model bench also simulates the whole amplifier at 28 GHz in the three modes and prints the worst gain difference (row model_gain, Table 5). The records that are too long for CI are made by ``make model-records`` from the same block simulations and are committed in ``model/records/``: gain and noise figure from 20 to 35 GHz in the three modes at every corner, the poles and zeros of Z11, the detector error from -30 to -5 dBm, and the self-test margin of each pass bit. Figure 3 shows the first two.

.. figure:: ../model/records/gain_nf.png

   Figure 3. Gain and noise figure of the behavioural model, 20 to 35 GHz, from the model bench's record runs at commit e4f9d73 (model, from block simulations of the extracted drawn core with its leads).

8. Sequencer
============

The sequencer (``rtl/sequencer.sv``) runs on the 100 MHz vddd clock. Table 6 lists its ports.

.. list-table:: Table 6. Sequencer ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 100 MHz clock
   * - rst_n
     - in
     - reset, asserted asynchronously and released through a two-stage synchroniser
   * - start
     - in
     - a rising edge starts a self-test; an edge while busy is ignored
   * - en_in, mode_in[1:0]
     - in
     - enable and band mode of normal operation, passed through when idle
   * - cmp
     - in
     - comparator output
   * - en, mode[1:0]
     - out
     - enable and band mode to the amplifier
   * - cmp_clk
     - out
     - comparator strobe, one cycle high
   * - pass[2:0]
     - out
     - wideband, low-band and high-band pass bits, held until the next start or reset
   * - done, busy
     - out
     - test finished, test running

Its self-checking testbench runs eleven cases around an independent reference model and a behavioural comparator in Icarus, and its reset test drives every input unknown and then 200 random states; both make the logic bench (rows logic_bench and logic_reset). The flow bench takes the sequencer through the kit's stock OpenROAD flow for ihp-sg13g2 with one script (``flow/sequencer_flow.py``) and times the routed design at the slow and fast Liberty corners with a 5 % derate, with 2 ns input and output delays, a sg13g2_buf_1 driver and a 10 fF load on every port (rows flow_slack_slow, flow_slack_fast and flow_violations).

9. Figures
==========

Figures 4 to 7 are drawn by ``make figures`` from the run folders of the run of section 6.

.. figure:: s21_modes.png

   Figure 4. S21 into the mixer load in the three modes at the four corners, extracted core (sp bench).

.. figure:: nf_s11.png

   Figure 5. Noise figure and S11 in wideband mode at the four corners, extracted core (noise and sp benches).

.. figure:: wake.png

   Figure 6. Output amplitude against its final value after enable, -40 dBm at 28 GHz, extracted core (wake bench).

.. figure:: detector_error.png

   Figure 7. Detector reading error against output power at 28 GHz, schematic blocks (det bench).

10. Layout
==========

lna_core is drawn by ``layout/lna_core.py`` with the RF part in ``layout/rf.py`` and the bias block in ``layout/bias_block.py``, each device placed by coordinates and each net's path written out. Every coil pin sits on the top edge over its devices, rfin on the left edge at Cin and rfout on the right edge at Cout. The npn13G2 devices of the input stage, the gm cells and Qcas stand as columns whose strips rise straight into TopMetal1 and TopMetal2 bars under their pins, and the cold ends p1c, p2c and p3c are decoupled by MIM capacitors directly under their pins. vcas1 and vcas2 are decoupled within 20 um of their cascodes. The input stack and the gm cells each have a ring of substrate ties with vss bars over their columns, and the clamp and the follower a row of ties under them, where their wiring leaves no room for a whole ring. The Nx 1 references sit under the cascode decouplers beside their stages. The PTAT array and the bias mirrors stay in common centroid with dummies inside the bias block, and the supply decouplers xcd1 to xcd4 lie over it.

Each RF pin's lead is measured from its farthest device to the pin along the drawn path, via stacks counted by their height, and the script stops if a lead is longer than 25 um or runs more than 3 um on anything but TopMetal1 or TopMetal2 at least 3 um wide. The script writes every lead as a series R-L into ``build/layout/lna_core_leads.sp`` (1 pH per um, typical sheet and via resistance at DC), and every configuration places it between the core and the coils, the pad and the mixer, so the core pin is the reference plane of the coil model. Table 7 lists the leads of this layout.

.. list-table:: Table 7. Drawn leads of lna_core, from ``make layout``
   :header-rows: 1

   * - Pin
     - Length, um
     - L, pH
     - R, ohm
   * - gin
     - 10.6
     - 10.6
     - 0.27
   * - gbase
     - 17.3
     - 17.3
     - 0.81
   * - emit
     - 24.3
     - 24.3
     - 0.45
   * - p1
     - 18.2
     - 18.2
     - 0.70
   * - p1c
     - 11.3
     - 11.3
     - 0.15
   * - p2
     - 20.4
     - 20.4
     - 0.58
   * - p2c
     - 9.3
     - 9.3
     - 0.28
   * - p3
     - 16.7
     - 16.7
     - 0.60
   * - p3c
     - 9.3
     - 9.3
     - 0.28
   * - rfin
     - 11.8
     - 11.8
     - 0.29
   * - rfout
     - 9.9
     - 9.9
     - 1.15

The R of a pin fed by several devices is that of its via stacks in parallel and its wire to the farthest device. The RF nets inside the core, q1c (31 um on Metal3 and Metal4 from Q1a to Q2b), the gm cells' shared collector (23 um from the outer cells to Qcas), gmb, outc (about 40 um on Metal4 to the stopper) and efe, are extracted for their capacitance only, so their inductance is not in the simulation.

Stability is shown two ways. mu (rows mu_wb, mu_lb and mu_hb) has its least value at 1 GHz, where it is 1/abs(S22) because Cout is in series with the output, and it cannot see loops inside the amplifier. The zdrive bench therefore injects current at p1, q1c, the gm cells' collector, outc and the follower's base in each mode with the leads counted, and its row (zdrive, project's own) holds the least real part of those driving-point impedances from 1 to 60 GHz at every corner above 0.

11. Open items
==============

The low-band mode peaks at 11 GHz and is about 18 dB under wideband from 24 to 26 GHz, and the high-band mode is only 6 to 7 dB under wideband at 24 GHz, against the plan's targets of 3 dB and 10 dB (rows lb_mode and hb_mode of the project's own). The low secondary is tuned out of the band and the high one is a single broad resonance, so the auxiliary paths are to be redesigned with a band-pass stage each (design review, E1 and P1 to P3). The self-test does not depend on either, because it reads at 30 GHz, and so it does not yet test the low-band path (E5). Both rows stand in ``signoff/pending`` with their best figures. The drawn transformer and its field-solved model are not built; they stand in ``signoff/pending`` as drawn_transformer.

The stretch compression point is -4.86 dBm at typ and -8.12 dBm at slow_cold against -5 dBm (p1db bench, extracted core, Table 5). The follower's sink runs out of current on the output's down-swing, most at slow_cold, where the PTAT bias and the wcs resistors give it about 0.6 of its typical current. Three recorded attempts on the sink (design failures, 27) met it at some corners only: more quiescent current breaks the core current row at slow_hot, and a sink boosted by the rectified output lifted fast_cold's output far enough that the detector's reference cascode passed 1.6 V. That cascode has since got a bias of its own (design failure 30), which removes that limit, but the attempts were not repeated. The row gates nothing, so trilna.toml holds it as a goal, which stands in ``signoff/pending`` as out of reach with its best figures.

Every figure of a row moved by less than 0.1 dB when its time step was halved, in one check at one corner for each figure (verification notes, section 3); the other corners were not checked. The top bench's 30 GHz detector readings, which are printed as diagnostics, are not: a limit that holds them would triple the bench, and with one the code stayed 5.
