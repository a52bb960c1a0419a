.. ==========================================================================
.. design_failures.rst  design failures met during the first cut
.. ==========================================================================

================================
trilna design failures and fixes
================================

Each entry gives what failed, the run that showed it, its cause and its fix.

1. gm cells at half current
===========================

The first chain with the transistor bias cell gave 10.7 dB of minimum wideband gain at typ, 5 dB less than with bench current sources (sp bench, schematic). The gm stage mirrors its cells 20:1 from a 200 uA reference, but the bias cell's switched outputs ib_main, ib_low and ib_high gave 100 uA each, so every gm cell ran at 2 mA. Each switched output now has ten 20 uA units.

2. Load pole at the gm stage output
===================================

With two Nx 10 devices each for Qcas and the emitter follower, the wideband gain fell from 23 dB at 26 GHz to 15 dB at 30 GHz at typ, and the minimum was 9.7 dB at slow_hot (sp bench, schematic, bias cell on transistors and the self-test blocks as stand-ins). The 90 ohm load against about 70 fF of collector and base-collector capacitance puts a pole near 25 GHz. Qcas and the follower are now one Nx 10 device each, which gave 3 dB more at 30 GHz.

3. Detector devices at the full supply in power-down
====================================================

The wake bench at typ reported vce_max_v = 2.02 V, then 2.00 V, against the 1.6 V limit (wake bench, schematic). In power-down the detector's ib is zero, and the collectors of its sense device xqsense and its mirror device xqbias were pulled to vdd by PMOS loads, with the emitters at ground. Each now sits under an sg13_hv NMOS cascode whose gate is the detector's cascode bias, which is held near 1.3 to 1.6 V in power-down. The same run then gave 1.39 V, on the emitter follower.

4. Transient benches too slow for CI
====================================

With every block on transistors, a 2 ns run of the p1db bench took 42 s of CPU against 7 s with bench sources for the bias cell, and the first top bench did not finish in 40 minutes. The bias cell's parallel mirror units were separate PSP instances, and every bench forced a 1 ps step with gear integration at reltol 1e-4. Parallel units of one size are now one instance with m in the schematic. The benches use trapezoidal integration at reltol 1e-3 with a tighter truncation-error tolerance, and the tone is on only where a figure is measured. A 2 ns comparison at typ put the fundamental within 0.4 dB of the 1 ps gear run.

5. Final amplitude read from too few points
===========================================

The first wake run at typ gave a settle error of 1.57 dB (wake bench, schematic). The awake run that sets the final amplitude had taken about 7 time points a carrier cycle under truncation-error control, so it read 83.5 mV against the 100 mV that the wake run, at 16 points a cycle, settled to. The awake run now has a 1.5 ps maximum step, and the cycle measurement refuses fewer than 10 points a cycle, so a coarse run fails instead of reading low. The same run then gave 0.27 dB.

6. Detector locked asleep at 85 C
=================================

After fix 3, the det bench of a clean-clone run read 5.08 dB at slow_hot (schematic), and an operating point at typ and 85 C showed the same state. The first cascodes had their gates on the detector's cascode_bias, which is only 0.64 to 0.67 V at 85 C until the branch runs, so neither the sense device nor the mirror device could conduct and the wake-up latch never released. Both cascode gates are now on vdd. The next run gave 0.40 dB at slow_hot and at most 0.41 dB over the mismatch samples.

7. Detector devices still above 1.6 V at wake
=============================================

With the cascode gates on vdd, xqsense and xqbias sit a threshold below vdd in power-down, 1.48 V at typ and 1.56 V at fast_cold, and rise for about 2 ns at wake to 1.62 V and 1.70 V (wake bench of the same run, schematic). The vce_max row is therefore open at typ and fast_cold. A larger drop between vdd and these collectors in power-down is needed, for example a second device in series or a gate voltage below vdd, without moving the wake-up latch's threshold.

8. Wiring capacitance on the RF nets of the drawn core
======================================================

Simulated from the extracted core with its lumped coils, the amplifier lost about 9 dB of gain at 30 GHz against the schematic and had mu below 0 near 7 GHz. The extraction gave 45 to 80 fF of wiring on most RF nets (emit 84 fF, xgm_cc 80 fF, xin_q1c 70 fF), with couplings up to 16 fF between RF nets and up to 13 fF from RF nets to bias lines. Every Nx 10 device was drawn as ten Nx 1 units at 7.05 um pitch, so each row of strips was 70 um long. All nets shared one channel router, whose Metal4 trunks sat at the median of their pins, so the ib_buf, vcas1 and vcas2 tracks crossed the full width of the RF rows, and the port trunks of gbase and gin were pushed about 95 um sideways by the capacitors.

The RF devices are now one npn13G2 PCell with Nx 10 each, which passes the KLayout DRC deck and LVS. The port trunks of the TopMetal2 ports run on Metal5, a bias trunk rises beside its pins in the RF rows, channel levels that carry an RF net are held 2 um from their neighbours, and the strap pitch of the npn stacks is 2.7 um. The RF nets then carried 11 to 40 fF of wiring, and the largest coupling fell to 8.8 fF (emit to xin_q1c, inside the input stack). p1, xgm_gmb, xbuf_efe, xin_q1c, xgm_cc and outc are still above their wiring budgets, and several couplings inside the stacks and the channels are still above 1 fF. The remaining steps are a dedicated RF floorplan with the gm stack, RL, the follower and Cout joined by short straps, and vss shields between RF straps.

9. Detector devices above 1.6 V at wake, fixed
==============================================

The fix asked for in failure 7 is in place. The gates of both NMOS cascodes above xqsense and xqbias now sit on cascode_gate, held at 0.8 vdd by an rhigh divider with 0.15 pF to vss. At wake the rising ib_det had lifted their collectors by about 0.13 V through the base-collector capacitance, with nothing to pull them back until the HBTs conducted. The wake bench then gave at most 1.29 V on these two devices at typ and 1.35 V at fast_cold (schematic core), and the wake-up latch released at every corner at -40 C and 85 C. The divider draws 0.5 to 1.0 uA, which the pd bench shows (4.4 uA at fast_cold and 85 C, stretch limit 10 uA).

10. Detector offset taken at the run's own temperature
======================================================

The det bench set ``option temp=27`` before ``reset``, and reset reloads the header's temperature, so every ratio offset was taken at the temperature of the run and not at 27 C. Corners without mismatch were not affected, because k is near zero there. The temperature is now set after each reset, and det.py checks in the log that the three analyses ran at 27 C, at the run's temperature and at the run's temperature again.

11. det bench too slow for CI
=============================

One det run took 5.1 CPU-minutes, because it simulated 30,000 time points of the whole amplifier and the MOS models of the level shifter, comparator and bias cell dominated each point. The bench now drives port 1 of the schematic gm stage from a 40 ohm source and keeps the bias cell, gm stage, output buffer, mixer load, detector and the 100 pF pins; the enables are plain levels through 1 kohm and the comparator, whose strobe is low, is left out. Each power step lasts 7 ns, and three adjacent 2 ns windows are extrapolated to the settled value. One run then took 61 to 79 CPU-seconds, and the error moved 0.017 dB against 15 ns steps at slow_hot.

12. Load tuned at two corners, and a choke primary on the drawn core
====================================================================

The first load was searched at typ and slow_hot only. It gave 9.62 dB of low-band rejection at fast_cold, and its wideband response peaked near 20 GHz with 13.3 dB at 30 GHz at slow_hot (sp bench, schematic). A second search over all four corners on the schematic, with the ports' admittances taken from the transistor circuit and the coupled coils solved as a linear network, kept the primary near a 1.4 nH choke and gave 15.3 dB at slow_hot. On the first drawing of the core, before its RF wiring was cut, the same coils gave mu of -0.88 at 7 GHz in wideband mode and 10.9 dB of least gain at typ, because the primary's resonance with about 300 fF of port 1 capacitance fell to 7 GHz, where the gain reached 45 dB and the input turned active. The search was repeated on the extracted core with the gain below the band held under the in-band peak. It tuned the primary with 100 pH and the high secondary near 30 GHz, which gave 21.2 dB of least gain at slow_hot with mu above 1 in every mode (sp bench, extracted core). The low-band mode is then weak below 26 GHz, which stays open.

13. Wake settle error set by unequal step caps
==============================================

The wake run read the tone with a 10 ps step cap and the awake run with 1.5 ps, so the settle error compared two amplitudes read at different steps. With both runs at 2.5 ps the error at slow_cold fell from 0.30 dB to 0.035 dB, and halving both caps moved it by 0.01 dB (schematic core). The per-cycle amplitude was also read from the highest and lowest sample, which depends on where the samples fall; it is now a least-squares fit of the carrier over each cycle. On the extracted core a 2.5 ps cap over the whole 115 ns run took 14 minutes on the shared machine, so the wake run now limits its step only in the RF window, through the breakpoints of a pulse source.

14. Bench tones in compression after the gain rose
==================================================

With 25 to 33 dB of gain on the extracted core, the -30 dBm tone of the wake bench drove the output to 205 mV at typ, at its compression point, and the p1db sweep started 0.8 dB into compression at typ, so the compression point was read against a compressed reference. The wake tone is now -40 dBm, and the p1db sweep runs from -48 to -20 dBm.

15. Comparator kickback and offset
==================================

The top bench read code 7 at slow_hot and slow_cold. Turning on the tail pulled the input pair's common source down and kicked both gates by about 60 mV through Cgs. The soft det_int (3.3 kohm and 1 pF) followed the kick and the stiff vthr did not, which the cmp bench measured as a +20.5 mV offset at typ. thr now passes through a copy of det_int's rsil load and filter capacitor inside the comparator, and the offset fell to -0.16 mV. With the first sizes the mismatch samples reached 7.0 mV at typ, most of it from the latch NMOS, and a 2 um by 2 um tail gave +9.2 mV at slow_cold and 4.7 mV of hysteresis at slow_hot. The input pair is now 48 by 2 um, the latch NMOS 16 by 1 um and the tail 4 by 1 um; the worst of eight samples is 3.59 mV (cmp bench, schematic). Because thr now carries an RC, the tester's threshold is set 60 ns ahead of the first strobe.

16. Layout rules met while drawing lna_core
===========================================

The following were met while drawing the core with the kit's PCells, each found by signoff's DRC or LVS and fixed in layout/lna_core.py. The LV PMOS PCell repeats its Metal1 strips, so source and drain were taken wrongly and the inverter outputs shorted to vddd; duplicate shapes are now removed. The ntap1's own nBuLay notched the nBuLay that the deck grows under wide wells (NBL.a), so it is dropped. A tap in thick oxide needs 0.62 um of NWell around it (NW.e1), and P+ in an NWell must lie within 20 um of a tie (LU.a), which the twelve-unit mirror rows broke until a tie was placed beside each diode. The deck recognises npn13G2 by its layer-63 texts, which are kept. Via cuts are snapped to the 5 nm grid, touching stubs of one net get one row of cuts, gaps between stubs of one net are filled (M2.b), and wide trunks are spaced by their real widths (M4.b). The rfin TopMetal2 strip ran under the gbase pad and shorted the two until the pads were raised by 3 um. LVS refuses ideal elements, so the estimated wire loads left circuits/lna_core.sp once the core was drawn.

17. Self-test charged by the detector's filter
==============================================

The top bench kept its 30 GHz tone on for 84 ns, because each reading waited four time constants of det_int's 3.3 kohm and 1 pF (about 5 ns at slow_hot), and one run cost 26 to 31 minutes on the extracted core. The filter capacitor, and its copy on thr inside the comparator, are now 0.6 pF, and the tone windows open 9 ns before each strobe. A first try at 0.4 pF read a comparator offset pegged at the 40 mV search limit, because the cmp bench models det_int's source with its own copy of the load and filter, which had kept 1 pF; with the bench mended, 0.4 pF gave 5.16 mV on one mismatch sample against the 5 mV limit, and 0.6 pF gives 4.22 mV (cmp bench, schematic, 8 samples at typ). One top run at slow_hot then took 14 CPU-minutes with the same gain and code (23.46 dB, code 5).

18. Noise source at the wrong temperature
=========================================

The noise bench set its 50 ohm source to 290 K with temp=16.85 on the resistor, but in ngspice 45 that put it at 317 K at every circuit temperature (a two-resistor deck at -40, 27 and 85 C), so the noise figure read about 0.2 dB high (2.48 against 2.25 dB at typ and 28 GHz). The source is now noiseless and the post script adds its 4kTR at 290 K, F = 1 + e^2/(4kT0R). The error had been on the safe side.

19. KLU solver and the power-down operating point
=================================================

ngspice's KLU solver took a fifth off the p1db bench on the extracted core with the same figures, but in the top bench at slow_hot it found a singular matrix at the power-down operating point and gave up after gmin and source stepping, where Sparse 1.3 converges. The benches keep Sparse 1.3.

20. Model's operating points
============================

The model's first block runs excited the extracted core once a port, and every operating point of the extracted core needed gmin stepping, about 3 s each, so one mode took 28 s. The core is now one multi-port S-parameter run a mode, with one operating point, and the fixtures of that run are removed from the block figures exactly.

21. Flow of the sequencer
=========================

The platform's routing tracks miss the standard cells' 0.48 by 0.42 um pin grid, so the first flow took 6 CPU-minutes for 114 instances, most of it in routing. Tracks on that grid and a global-routing layer adjustment of 0.3 cut the flow's steps to 128 s. The placer then put the clock pin on Metal3 at the right die edge, 0.4 um from the power ring's via stack, and detailed routing carried one spacing violation for twenty iterations; the pins are now kept off the left and right edges, and routing is clean after four iterations.

22. Follower stress in deep compression
=======================================

Over the p1db sweep the emitter follower's Vce reached 2.11 V at fast_cold on the extracted core. Under hard drive the follower acts as a peak detector: its emitter falls by the whole output swing while its base returns to about vdd. At the top of the sweep the gm cells' rectified current also exceeded what RL can carry, outc fell to about 0.6 V, the follower turned off and the sink pulled its emitter to 0 V. 10 kohm base feeds for the gm cells did not help, because Cc and the secondaries' decoupling hold the bases over 1 ns steps, and a 75 ohm collector feed alone still let the output collapse in a sweep extended to -14 dBm. The follower's collector is now fed through 55 ohm with a 2 pF bypass, an Nx 4 HBT diode from vdd to outc holds vdd - outc to about 1.2 V, and the sink is 10 % larger to hold the compression point at typ. Emitter degeneration of the gm cells held Vce too but cost 3 dB of compression point at fast_cold.

23. Wiring of the new output devices
====================================

The clamp was first drawn as four Nx 1 units after RL and the collector feed between the follower and its sink. That added 24 fF of wiring on outc and 9 fF on efe, and the least gain at slow_hot fell to 18.55 dB on the extracted core. The clamp is now one Nx 4 device between Qcas and RL, the feed sits in the stack row, and the least gain at slow_hot is 19.6 dB.

24. A step limit that set no limit
==================================

The wake bench limited its step in the tone window with a pulse source of zero width, whose corners were meant to be breakpoints every 1.25 ps. ngspice 45 reads a width of zero as the whole run, so the pulse gave one breakpoint, and the wake run read the tone under truncation-error control while the awake run was capped at 1.25 ps. The top bench now limits its gain window with a pulse of equal rise, width and fall. The same form in the wake bench would cost about four times its points, because ngspice restarts every breakpoint with a short backward-Euler step, so the wake bench keeps the two kinds of step and the settle error is given with that caveat in the verification notes.

25. Options dropped by reset
============================

ngspice's reset reads the deck again and drops whatever the option command set in the control block. The wake bench's awake run therefore ran at trtol 7 while its wake run ran at trtol 1, and under the same step limit it took steps twice as long (median 2.2 against 1.1 ps at slow_hot). The comparator bench's gear integration and reltol of 1e-4 never took effect, because every trial starts with reset, and the det bench's trtol line was dead in the same way. The wake bench now sets its options again after reset, and the two dead lines are gone. With gear and reltol 1e-4 set after every reset, the comparator's offset at typ was the same 1.09 mV as without them.

26. Trapezoidal steps at the band edge
======================================

Trapezoidal integration reads a tone of angular frequency w with a step h as if it were higher by (w h)^2 / 12, and at 30 GHz the gain falls steeply with frequency. In a 12 ns run of the awake amplifier in wideband mode at typ, the gain at 30 GHz read 25.28 dB under truncation-error control alone (about 16 points a cycle), 25.87 dB with a 1 ps limit and 25.96 dB with 0.5 ps, and the detector reading 42.4, 47.8 and 50.0 mV. The p1db bench read its compression point 0.19 dB high at typ in the same way. A limit by breakpoints costs about four points an interval, because ngspice restarts each breakpoint with a short backward-Euler step. The wake and p1db benches and the top bench's gain window now hold their step with a sine on an isolated capacitor, which the truncation-error control follows without breakpoints. The top bench's 30 GHz readings are still taken under truncation-error control alone (section 3 of the verification notes).

27. Compression point held by the core current and the detector
===============================================================

The stretch compression point stays at -5.30 dBm at typ, -6.29 at slow_hot, -8.31 at slow_cold and -6.09 at fast_cold (p1db bench, extracted core, unchanged design). At slow_cold the output's negative half clips near -0.12 V while the positive half keeps growing, because the follower's sink carries only 4.8 mA there, against 7.7 mA at typ and 8.1 mA at slow_hot (operating points of the extracted core). An AC probe of the extracted core at typ puts 34.6 mS on the follower's emitter at 28 GHz, of which the sink's own drain is about 11 mS, and the HV sink gives 8 to 14 % less current at 0.4 V than at 0.7 V, which doubling its width improves by only 2 to 5 %.

More quiescent sink current does not fit. The core current is 21.57 mA at slow_hot against its 22 mA limit (core_current bench, extracted core), and every bias current follows the rppd corner, so fast_cold carries 1.3 times the sink current of slow_cold. A static sink 1.17 times larger, with Cout at 0.75 pF, gave -5.68 dBm at slow_hot, and 1.7 times larger gave -4.56 dBm at slow_cold (runs x2_sh and x2_sc, extracted core); no single size holds both corners within the core current. A boost of ib_buf below about 60 C, a Vbe/R current less four PTAT units, gave an estimated 8.1 mA at slow_cold but took the core current to 22.67 mA at fast_cold and 21.95 mA at typ (core_current bench, schematic), so it was not drawn.

Two drawn attempts boosted the sink from the output swing instead, which leaves the quiescent current as it is. An npn13G2 biased at 5 uA behind a 96 fF tap on rfout rectifies the output, and its collector current is mirrored into ib_buf through an NMOS cascode on vcas2. With a gain of 1.5 from the rectified current to ib_buf, Cout at 0.75 pF, the collector feed at 41 ohm and the clamp's base on a 2 kohm resistor, the p1db bench gave -3.28 dBm at typ, -5.56 at slow_hot, -5.12 at slow_cold and -0.21 at fast_cold (runs y1_typ, y1_sh, y1_sc and y1_fc, extracted core), with the core current at 21.89 mA at slow_hot. At fast_cold the detector's reference cascode then reached 1.76 V over the sweep, against the 1.6 V of the p1db_vce row. Its signal branch rectifies the larger output and draws base current from cascode_bias, which pulls the reference cascode's emitter down. This happens whenever the output's fundamental passes about 0.29 V at fast_cold. With a gain of 0.75 and the clamp's base back on vdd, fast_cold gave -3.75 dBm and still 1.74 V, and slow_cold fell to -7.26 dBm (runs y3_fc and y3_sc).

Scaled from the clip levels of the unchanged design, the detector allows about 8 mA of sink current at fast_cold at full drive, which the rppd tracking turns into about 6.2 mA at slow_cold, while -5 dBm there needs about 7 mA. At slow_hot the clamp on outc costs about 1.1 dB of gain (23.2 dB with its emitter taken off outc in run x3_sh, against 22.1 dB with it in runs x1_sh and x2_sh), and the gm cells compress by about 1 dB at the drive where the output reaches its compression point. The row therefore stays open. The detector's reference cascode needs a bias of its own, apart from the signal branch, before the sink can be sized for -5 dBm at every corner, and slow_hot needs room in the core current or a clamp that does not load outc. These runs used the p1db bench before its step limit (design failure 26), which read the compression point about 0.2 dB high at typ; they were not repeated.

28. RF leads as long as the coils
=================================

The first drawn core placed its devices in rows under a channel router, and the RF devices landed 100 to 150 um from their coil pins on 1 um Metal3: about 150 um from Q2's collector to p1, 100 um on emit and gbase, and 380 um of thin wire from Q2's base to its decoupler. Extraction is capacitance only, so none of that inductance was simulated and every row was met on a circuit that was not the one drawn. With those lengths written as series R-L leads (1 pH per um, Metal3 sheet) between the channel-routed core and the coils, the sp bench at typ gave 9.3 dB of least gain against 24.3 dB without them (runs of this session, extracted core).

The core is now drawn as an RF layout (layout/rf.py). Every RF device sits at its pin on the coil edge: the npn13G2 devices stand as columns whose strips rise straight to TopMetal1 and TopMetal2 bars under the pins, the cascode bases and the cold ends are decoupled within 20 um, and the bias lines reach the RF part through a channel of their own. Each coil pin's lead, via stacks included, is at most 25 um long on the top metals, and the layout script writes it into build/layout/lna_core_leads.sp, which every configuration places between the core and the coils. The tank capacitors xc1 to xc3 were dropped, because the ports' own device capacitance tunes the load, and Lg and Le were set again with the leads counted (Table 3 of the datasheet).

29. Vbe multiplier overshoot in the drawn bias block
====================================================

The first clean-clone run with the hand-placed bias block failed the locked vce_max row at slow_cold with 1.614 V (wake bench, extracted core), on xqmult, whose collector is stack2 of the vcas2 reference. At enable stack2 rose to 1.61 V within 8 ns and then settled at 1.26 V. The drawn block puts 12.7 fF of wiring on base2, and with 77 kohm of rhigh above it base2 lagged stack2 by about 1.4 ns, so xqmult stayed off while level2's current charged stack2's 3.6 fF. The same start-up run on the schematic peaked at 1.34 V. Both multiplier resistors are now five times shorter with their ratio kept, so base2 follows within about 0.3 ns. The start-up bench with stack2 probed then peaked at 1.26 V at slow_cold, 1.22 V at fast_cold and 1.06 V at slow_hot (extracted core).

30. Detector reference cascode lifted by the signal branch
==========================================================

The same run failed the p1db_vce row of the project's own at fast_cold with 1.652 V on the detector's reference cascode (p1db bench, extracted core with the schematic detector), which had held before at 1.50 V. The drawn core compresses later at fast_cold (-5.1 against -5.9 dBm), so the output swings further, the signal branch rectifies harder and its cascode draws more base current from the shared cascode_bias, which pulls the reference cascode's emitter down (design failure 27). The reference cascode now has a bias of its own, a copy of the signal cascode's (PMOS source, 110 um rppd headroom resistor, diode at the cascodes' density, 0.6 pF and the power-down clamp), so its VCE stays at its DC value at any drive.

31. Detector cascodes above 1.6 V at the power-down edge
========================================================

The wake bench's runs each started from an operating point, so no bench took en from high to low. With a third run added that wakes at 5 ns, powers down at 155 ns for 100 ns and wakes again, without the tone, the vce_max row failed at fast_cold with 1.6623 V on the detector's reference cascode (``signoff sim`` of the wake bench at fast_cold, extracted core, schematic detector). A scratch copy of that run gave the same figure, above 1.6 V from 5 to 29 ns after en fell. Scratch copies of that run at 2.1 V and -40 C gave 1.695 V at ss, 4.7 ns into the wake that followed, and 1.660 V at tt. At 1.9 V, and at 2.1 V and 85 C, every HBT stayed below 1.6 V.

When ib stops, each branch's load lifts its collector node to vdd within about 4 ns, while the cascodes' emitters float near their operating level, 0.40 V at fast_cold. The hold acted only once asleep, pulled up by 1.5 uA, crossed the awake inverter's threshold about 9 ns after en fell, and its NMOS followers then lifted the cascode bases slowly, at ss and -40 C hardly at all (1.15 to 1.19 V in 100 ns). A wake that followed therefore started with the bases at their operating level, and the square-law units pulled the emitters down to 0.37 V while det_int was still near vdd.

Four changes were tried alone in the scratch copies: headroom resistors of 68 k (1.589 V at fast_cold, but 1.653 V at ss after the wake), 0.3 pF from each collector node to its cascode's emitter (1.653 V at fast_cold), the bases tied to cascode_gate in power-down by PMOS switches (1.646 V, now at the power-down edge), and those switches with a faster asleep (1.591 V). The detector now has all of the last, with 62 k headroom resistors. xmhold and xmhold_reference tie the cascode bases to cascode_gate, now 0.75 vdd with 0.6 pF, whenever awake is low. asleep is pulled up by a 3 um PMOS against two sense units, and the awake inverter's PMOS is weak, so the hold acts about 4 ns after ib stops, 6 ns after en falls. The schematic carries 5 fF of estimated wire on asleep and awake. The wake bench at fast_cold then gave 1.5745 V (the same run), and the scratch copies 1.566 V at ss and 1.569 V at tt at 2.1 V and -40 C, and at most 1.43 V on the square-law units at 2.1 V and 85 C, where leakage alone holds them under the bases. The reading law was set again from the typical schematic, and the det bench then gave at most 0.249 dB at the four corners and 0.410 dB over the mismatch samples.

32. A power-down run held at 1 ps steps
=======================================

The first cycle run of the wake bench did not finish within signoff's 15-minute time-out at fast_cold. Its tone source and step-limit sine were multiplied by zero but left ungated, and scratch copies showed ngspice holding the step near 1 ps wherever their gate was open. The tone gate now stays shut in the cycle run, which then takes about 20 s of the bench's time.
