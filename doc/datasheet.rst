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

For the self-test the tester applies a 30 GHz tone and sets vthr = det_ref - k (vdd - det_ref) - v_thr, with v_thr 5 dB below the wideband reading. The sequencer then waits 12 cycles of its 100 MHz clock after start, whatever en_in is, and for each of wideband, low band and high band waits 6 cycles, strobes the comparator and stores cmp. A good part returns code 5 (wideband 1, low band 0, high band 1).

5. Sizing
=========

Devices are sized from the fT and NFmin table of one npn13G2 against collector current density in ``sizing/`` (``make sizing``, typical model, Vce 1.0 V, 27 C). NFmin at 28 GHz is lowest, about 1.2 dB, near 3 to 4 mA/um2, where fT is about 170 GHz. Q1 is three Nx 10 devices at 7.2 mA (3.8 mA/um2), whose noise resistance of about 8 ohm makes the 50 ohm source cost under 0.1 dB against NFmin. Each gm cell is two Nx 10 devices at 4.8 mA into 75 ohm, and Qcas and the follower are one Nx 10 device each, at 4.8 mA and 8 mA. The follower's sink is an sg13_hv NMOS mirror at 8 mA, and Cout is 0.5 pF.

.. figure:: ../sizing/npn13g2_ft_nfmin.png

   Figure 1. fT and NFmin at 28 GHz of npn13G2 (Nx 1) against current density, from ``sizing/ft_nfmin.py``.

The coils were set by a search at all four corners on the extracted core, in which the ports' admittances were taken from the transistor circuit and the coupled coils were solved as a linear network, and Lg and Le were then set for S11 on the extracted core. Table 3 lists the result.

.. list-table:: Table 3. Lumped coils, Q = 12 at 28 GHz
   :header-rows: 1

   * - Coil
     - Value
   * - Lg, Le
     - 270 pH, 50 pH
   * - L1, L2, L3
     - 100 pH, 1200 pH, 129 pH
   * - k12, k13, k23
     - 0.25, 0.29, 0

Port 1 carries about 300 fF of device and wiring capacitance on the drawn core, so 100 pH tunes the primary into the band. The high secondary resonates near 30 GHz. The low secondary sits far below the band, so the low-band mode is weak from 24 to 26 GHz (section 7).

.. figure:: lna_core_layout.png

   Figure 2. The drawn core lna_core, 239 by 338 um, from ``make layout-png``. The PTAT array and the bias mirrors are in common centroid with dummies; the coil ports leave on TopMetal2 at the edges.

6. Electrical characteristics
=============================

Table 4 gives the figures of ``signoff run signoff/trilna.toml`` at commit 8119664, run by ``.ci/run`` in a clean clone, over the four corners of the locked limits. lna_core is simulated from its extracted layout with the lumped coils attached; the detector rows are judged on schematic blocks, and the detector, comparator and coils are schematic in every row. The worst corner is named under Where.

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
     - 21.165
     - dB
     - slow_hot
     - 21.165
     - 27.02
     - met on the schematic
   * - Noise figure from .noise, 24 to 30 GHz
     - at most 5
     - 3.6686
     - dB
     - slow_hot
     - 1.7446
     - 3.6686
     - met on the schematic
   * - S11, 24 to 30 GHz
     - at most -7
     - -10.431
     - dB
     - fast_cold
     - -11.243
     - -10.431
     - met on the schematic
   * - Gain at 30 GHz, wideband mode less low-band mode
     - at least 10
     - 11.584
     - dB
     - slow_hot
     - 11.584
     - 20.658
     - met on the schematic
   * - Least mu from 1 to 60 GHz, wideband mode
     - at least 1
     - 1.0079
     -  
     - fast_cold
     - 1.0079
     - 1.014
     - met on the schematic
   * - Least mu from 1 to 60 GHz, low-band mode
     - at least 1
     - 1.0079
     -  
     - fast_cold
     - 1.0079
     - 1.014
     - met on the schematic
   * - Least mu from 1 to 60 GHz, high-band mode
     - at least 1
     - 1.0079
     -  
     - fast_cold
     - 1.0079
     - 1.014
     - met on the schematic
   * - Output amplitude against its final value, from 100 ns after enable
     - at most 1
     - 0.351
     - dB
     - slow_hot
     - 0.0417
     - 0.351
     - met on the schematic
   * - Largest collector-emitter voltage of any HBT, in power-down, wake and operation
     - at most 1.6
     - 1.4981
     - V
     - slow_cold
     - 1.3152
     - 1.4981
     - met on the schematic
   * - Supply power in operation
     - at most 60
     - 40.638
     - mW
     - typ
     - 40.638
     - 40.638
     - met on the schematic
   * - Bias reference current 100 ns after enable from power-down, over its final value
     - at least 0.9, at most 1.1
     - 0.99635
     -  
     - fast_cold
     - 0.99635
     - 1.0013
     - met on the schematic
   * - Detector reading against output power, -25 to -10 dBm at 28 GHz, one offset taken at 27 C
     - at most 2
     - 0.2629
     - dB
     - slow_cold
     - 0.0188
     - 0.2629
     - met
   * - Output 1 dB compression point at 28 GHz
     - at least -5
     - -8.6253
     - dBm
     - slow_cold
     - -8.6253
     - -5.4245
     - missed on the schematic (stretch)
   * - Supply current in power-down at 85 C
     - at most 10
     - 4.4075
     - uA
     - fast_cold temp=85
     - 2.3416
     - 4.4075
     - met on the schematic (stretch)
   * - Whole circuit in transient, wideband gain at 28 GHz after wake
     - at least 10
     - 28.766
     - dB
     - typ
     - 28.766
     - 28.766
     - met on the schematic
   * - Whole circuit in transient, wideband gain at 28 GHz after wake
     - at least 10
     - 23.451
     - dB
     - slow_hot
     - 23.451
     - 32.069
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
     - 23.426
     - dB
     - typ sample 3
     - 23.426
     - 25.636
     - met on the schematic
   * - Detector reading error at both ends of temperature after the 27 C offset, mismatch samples
     - at most 2
     - 0.3985
     - dB
     - typ temp=-40 sample 4
     - 0.0458
     - 0.3985
     - met
   * - Behavioural model against transistors, gain at 28 GHz, worst of the three modes
     - at most 1
     -  
     - dB
     -  
     -  
     -  
     - not measured
   * - Errors of the self-checking sequencer bench
     - at most 0
     -  
     -  
     -  
     -  
     -  
     - not measured
   * - Sequencer outputs unknown after reset, in Icarus
     - at most 0
     -  
     -  
     -  
     -  
     -  
     - not measured
   * - Worst setup or hold slack of the routed sequencer, slow corner
     - at least 0
     -  
     - ns
     -  
     -  
     -  
     - not measured
   * - Worst setup or hold slack of the routed sequencer, fast corner
     - at least 0
     -  
     - ns
     -  
     -  
     -  
     - not measured
   * - Routing and antenna violations of the routed sequencer
     - at most 0
     -  
     -  
     -  
     -  
     -  
     - not measured
   * - Largest collector-emitter voltage of any HBT over the p1db sweep, -48 to -20 dBm available at 28 GHz
     - at most 1.6
     - 2.1081
     - V
     - fast_cold
     - 1.662
     - 2.1081
     - missed on the schematic
   * - Low-band mode against wideband mode, largest gain difference from 24 to 26 GHz
     - at most 3
     - 18.578
     - dB
     - typ
     - 17.688
     - 18.578
     - missed on the schematic
   * - Gain at 24 GHz, wideband mode less high-band mode
     - at least 10
     - 4.5094
     - dB
     - slow_hot
     - 4.5094
     - 5.3289
     - missed on the schematic
   * - Comparator input offset from the detector's source impedance, worst of both search directions
     - at most 5
     - 0.78125
     - mV
     - fast_cold
     - 0.46875
     - 0.78125
     - met on the schematic
   * - Comparator input offset from the detector's source impedance, mismatch samples
     - at most 5
     - 3.5938
     - mV
     - typ sample 2
     - 0.15625
     - 3.5938
     - met on the schematic

The crossed corners of the verification notes, section 4, meet every row that they run.

7. Open items and parts not yet built
=====================================

The low-band mode is weak from 24 to 26 GHz, about 18 dB under wideband, and the high-band mode is only about 5 dB under wideband at 24 GHz, against the plan's targets of 3 dB and 10 dB (rows lb_mode and hb_mode of the project's own). The low secondary sits far below the band, because the best load that the coil search found with the low band held within 6 dB of wideband kept only 10.9 dB of least wideband gain at slow_hot, against 20.9 dB, in the search's linear-network model of the extracted core. The self-test does not depend on either, because it reads at 30 GHz.

Under a strong tone the gm cells rectify and outc falls, so the emitter follower's collector-emitter voltage reaches 1.66 to 2.11 V over the p1db sweep, above the 1.6 V limit (row p1db_vce of the project's own). The stretch compression point is -5.4 to -8.6 dBm against -5 dBm.

The behavioural model, the sequencer's self-checking bench, reset test and OpenROAD flow, and two of the four planted faults (the low-band cell wired to port 3, the pass bit stored in the wrong place) are not built yet. Each stands in ``signoff/pending``, and every row of the specification that depends on them is open.
