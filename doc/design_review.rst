.. ==========================================================================
.. design_review.rst  findings of the plan review and their cover
.. ==========================================================================

=====================================
trilna design review
=====================================

1. Findings
===========

Before design work the plan was checked against the specification by reading alone, with no simulation. Table 1 lists each finding with its failing case, its severity, the fix that the design carries and the test or run that covers it. Findings R1 to R11 come from the first review, and C1 to C3 from a second reading of the plan.

.. list-table:: Table 1. Review findings
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The detector current rises with power, so det_out falls. A comparator that is 1 for det_out above vthr reads code 2 for a good part at 30 GHz.
     - serious
     - cmp is 1 when det_out is below vthr. The comparator senses det_int, which follows det_out at DC.
     - top bench, selftest_typ and selftest_all rows
   * - R2
     - RL of 150 ohm at 4 mA leaves Qcas 0.36 V at slow_hot and puts the follower at 1.62 V at slow_cold.
     - serious
     - RL is 90 ohm of rppd, so I·RL is 0.36 V at 27 C.
     - wake bench, vce_max row at every corner
   * - R3
     - With 10 % area mismatch per instance, a detector pair's offset changes with temperature and swamps the -25 dBm reading.
     - serious
     - The tester's offset is the ratio k = (det_ref - det_out)/(vdd - det_ref). Each branch is at least 16 separate instances under a cascode.
     - det bench, detector and detector_mismatch rows
   * - R4
     - A cascode base held at 1.75 V in power-down puts about 1.7 V across Q1 at slow_hot.
     - serious
     - The keep-alive divider holds both cascode bases at 1.35 V in power-down, and the drivers slew them at wake.
     - wake bench from the power-down operating point, vce_max row
   * - R5
     - The follower's emitter floats toward vdd in power-down, and an 8 mA sink needs about 125 ns per pF to pull Cout back.
     - serious
     - The sink is an sg13_hv NMOS. Cout is 0.25 pF, so the 8 mA sink moves its charge in about 25 ns, which replaces the 15 ns hold or kick of the plan.
     - wake bench, wake and vce_max rows
   * - R6
     - gm_main drawn DC-coupled to port 1 forward-biases its base-collector junction.
     - minor
     - gm_main is fed through Cc with its own base feed. The secondaries feed gm_low and gm_high through their windings.
     - sp bench
   * - R7
     - Nothing bounded high-band gain at 30 GHz, so the self-test margin could shrink to the detector error.
     - minor
     - Design target of high-band gain at 30 GHz within 1 dB of wideband.
     - sp bench, hb_offset_30_db figure
   * - R8
     - A start within 30 ns of en strobed the comparator before the output settled.
     - minor
     - The sequencer holds en during the test and waits WAKE cycles.
     - top bench
   * - R9
     - A switched-off load leaves a collector floating, and leakage pulls it to vdd.
     - minor
     - No HBT collector floats behind a switched-off load. Off gm cells have their bases held instead.
     - wake bench, vce_max row
   * - R10
     - npn13G2 emitters are fixed, so emitter length is no sizing knob.
     - minor
     - Devices are sized by Nx and the number of instances.
     - none needed
   * - R11
     - Self-heating settles to 1 % in about 25 ns, not 5 ns.
     - minor
     - The wake budget keeps 20 ns in reserve.
     - wake bench
   * - C1
     - A wake bench that sleeps for under 10 ns starts with the cascode bases still at their operating level, so it never slews them.
     - serious
     - The wake bench starts from the power-down operating point, which is the state after a sleep of any length, and prints the cascode base voltage at the enable edge.
     - wake bench, vcas1_at_enable_v figure
   * - C2
     - A tester's 100 pF on det_out gives 200 ns of settling, and the low-band strobe latches the previous mode's level.
     - serious
     - The comparator senses the internal node det_int. The pins det_out and det_ref are reached through series resistors of tens of kohm.
     - top bench, with 100 pF on both pins
   * - C3
     - A start together with en_in skips the wake wait, so pass[0] can latch before the amplifier settles.
     - serious
     - The sequencer always waits WAKE cycles after start, whatever en_in is.
     - top bench, where en_in rises 160 ns before start; logic bench, case of start and en_in rising together

2. Findings on the first whole circuit
======================================

The first whole circuit on transistors was checked against the specification by simulation at the four locked corners. Table 2 lists each finding with the run that showed it, the fix in the design and the run that covers it. D1 to D9 were found on the schematic, before the core was drawn.

.. list-table:: Table 2. Findings on the first whole circuit
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The wideband response was centred below the band: 22.2 dB at 20 GHz and 13.3 dB at 30 GHz at slow_hot, NF 4.15 dB at 30 GHz (sp and noise benches, schematic).
     - serious
     - Stage currents raised (Q1 7.2 mA, gm cells 4.8 mA with RL 75 ohm) and Cout 0.5 pF. The coils were searched again at all four corners on the extracted core; the primary is now tuned by 100 pH with port 1's own capacitance, and the high secondary near 30 GHz (design failure 12). The low-band mode stays weak below 26 GHz and the high band too strong at 24 GHz, after three recorded attempts on a linear-network model of the extracted core with the ports' admittances from ngspice: (1) the highest least gain with low band within 6 dB left low band 5.9 to 9.0 dB under wideband with 10.5 dB of least gain at slow_hot; (2) every mode target as a bound, coils 60 to 1500 pH and k 0.15 to 0.7, left low band 4.1 dB under, high band 9.2 dB under at 24 GHz and low-band rejection 8.6 dB at fast_cold; (3) coils 40 to 2500 pH and k 0.1 to 0.85 left low band 4.7 dB under, high band 9.7 dB under, low-band rejection 8.1 dB and 5.1 dB of least gain. A secondary read by an HBT gm cell is loaded to a Q of about 4 at most, while the targets need 7 to 10.
     - sp and noise benches at every corner, extracted core; lb_mode and hb_mode rows of the project's own, out of reach
   * - D2
     - The detector's xqsense and xqbias reached 1.70 V at fast_cold at wake (wake bench, schematic).
     - serious
     - The NMOS cascodes above them are gated from a 0.8 vdd divider (design failure 9).
     - wake bench, vce_max row at every corner
   * - D3
     - Comparator kickback: with inp fed from det_int's 3.3 kohm and 1 pF and thr stiff, the latch read below for inp up to 20 mV above thr, so the low-band bit passed at the slow corners (code 7).
     - serious
     - The threshold input carries the same RC as det_int inside the comparator, and the input pair, tail and latch are resized for offset.
     - cmp bench at every corner and over 8 mismatch samples (cmp_offset rows of the project's own); top bench, selftest_all row
   * - D4
     - Low-band rejection 9.62 dB at fast_cold.
     - serious
     - Covered by the load of D1.
     - sp bench, lb_rejection row at every corner
   * - D5
     - The locked corners do not cross process, supply, temperature and passives.
     - minor
     - Each block's shortest bench, the p1db bench among them, was run at six crossed corners outside CI on the final core (corners/crossed.toml, ``make crossed``); the verification notes give the table. The start-up bench stopped on a numerical step failure at ss with bcs passives and now runs at a 0.25 ns limit; every other row held.
     - make crossed
   * - D6
     - A follower's Vce follows its output, and a gm cell biased from a stiff base rectifies under a strong tone, so outc falls.
     - serious
     - The follower's collector is fed through a bypassed 55 ohm rppd, so its Vce is no longer the whole of vdd less its emitter, and an Nx 4 HBT diode from vdd to outc holds vdd - outc to about one Vbe when the gm cells rectify; the follower's sink is 10 % larger. The first attempt (10 kohm base feeds) did not lower it, because Cc and the secondaries' decoupling hold the bases over the 1 ns steps.
     - p1db bench, p1db_vce row of the project's own at every corner
   * - D7
     - A transient amplitude moved from 74.4 to 87.9 mV with the step cap, and the wake bench read its two runs at different caps.
     - serious
     - Both wake runs, the p1db sweep and the top bench's gain window hold their step with a sine on an isolated capacitor, which the truncation-error control follows without breakpoints, and the wake bench sets its options again after reset. Every figure of a row moved by less than 0.1 dB when its limit was halved, in one run at one corner each (verification notes, section 3). The top bench's 30 GHz readings, which are diagnostics, are not converged: they rose by 0.5 to 1.1 dB with a limit in every window, which would triple the bench, and the code stayed 5.
     - wake, p1db, det and top benches
   * - D8
     - CI took about 250 CPU-minutes, which would pass the 120-minute limit on a 2-core machine.
     - serious
     - The det bench drives the detector from the gm stage and output buffer alone, and the detector's filter is 0.6 pF, so the top bench keeps its tone on for 9 ns before each strobe and the det bench's steps are 4.5 ns. The top bench's gain window is limited by a sine instead of breakpoints, and the power-down run takes 2 ns steps. The clean-clone run of ``.ci/run`` at cc4369c took 101.5 CPU-minutes and 953 s on 8 cores.
     - CPU times in the verification notes
   * - D9
     - ``make sim`` stopped at the first missed row and hid the verdicts; a stray configuration pointed outside the project.
     - minor
     - ``make sim`` runs every bench, prints every verdict and fails at the end; the stray configuration is removed.
     - make sim

3. Findings on the landed design and on the plan's later sections
=================================================================

The landed design, whose core was then drawn through a channel router, was read as a design review reads it, with the port admittances of the extracted core solved with the coils as a linear network. The plan's sections on the RF floorplan, the band modes and the drawn passives were then reviewed by reading alone. E6 to E8 were found later, by simulation of the landed design. Table 3 lists each finding with its severity, its fix and the run that covers it, or the work still to do where it is open.

.. list-table:: Table 3. Findings on the landed design and on the plan's later sections
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The band modes select no band. Low-band mode peaks near 10 GHz and high band is only 4 to 7 dB under wideband at 24 GHz, so the locked low-band rejection is met only because low band is weak everywhere.
     - serious
     - Open. The auxiliary paths get a band-pass stage each, which is the next piece of work.
     - lb_mode and hb_mode rows, in signoff/pending with their figures
   * - E2
     - The core's RF leads were as long as the coils (150 um on p1 against a 100 pH primary) and were not simulated.
     - serious
     - The core is drawn with every RF device at its pin, each lead at most 25 um on the top metals, and the leads' series R-L in every configuration between the core and the coils (design failure 28). The script stops on a longer or thinner lead.
     - make layout; every amplifier bench of trilna.toml with core_leads and core_ports
   * - E3
     - AC grounds were far from their devices (vcas1's decoupler 380 um of thin wire from Q2's base), with no substrate ties on the RF rows.
     - serious
     - vcas1 and vcas2 are decoupled within 20 um of their cascodes, and p1c, p2c and p3c under their pins. The input stack and the gm cells have a ring of ptap ties and vss bars over their columns, the clamp and follower a row of ties under them, all joined through the decouplers' bottom plates. The Nx 1 references sit under the decouplers next to their stages.
     - layout/rf.py; sp, noise and zdrive benches on the extracted core
   * - E4
     - The least mu is 1/abs(S22) at 1 GHz and cannot see loops inside the amplifier.
     - serious
     - A driving-point impedance bench injects current at p1, q1c, the gm cells' collector, outc and the follower's base in every mode, with the leads counted. The datasheet states what mu's least value is.
     - zdrive bench, zdrive row of the project's own at every corner
   * - E5
     - The 30 GHz self-test expects low band 0, so a dead gm_low passes.
     - serious
     - Open. A second sequence at 25 GHz expecting code 3 comes with the band modes.
     - open, with the band-mode work
   * - E6
     - No bench took en low. At 2.1 V and -40 C the detector's cascodes reached 1.70 V after power-down and at the next wake.
     - minor
     - Faster hold to 0.75 vdd, 62 k headroom (design failure 31).
     - wake bench, vce_max row
   * - E7
     - vdd up without vddd half-sets the level shifters, so Qcas holds 2.09 V. The cmp rows leave out the detector's cascodes on det_int.
     - minor
     - Datasheet section 2 gives the power-up order; the cmp rows say what they measure.
     - powerup bench, in the stated order only
   * - E8
     - With vdd ramped over 1 us, Qcas reached 2.09 V with en low at fast_cold (a copy of the powerup bench's run, extracted core).
     - serious
     - Datasheet section 2 asks for 20 us ramps.
     - powerup bench, powerup_vce row
   * - P1
     - Two high-Q secondaries tuned in band shape wideband mode with a zero of Z11 near 25 to 27 GHz.
     - serious
     - Open. Wideband mode gets its own secondary state with the band-mode work.
     - open, with the band-mode work
   * - P2
     - A notch of Q = 12 windings is narrower than the capacitor corners' spread.
     - serious
     - Open. The rejection comes from a band-pass stage in each auxiliary path, evaluated at capacitors x0.9 and x1.1.
     - open, with the band-mode work
   * - P3
     - A follower between a secondary and its cell cannot be biased or switched like a gm cell.
     - serious
     - Open. It applies once followers are added; AC coupling, a base stopper, switching by the sink and a place in the stress and driving-point benches are planned.
     - open, with the band-mode work
   * - P4
     - Leads counted only in the lumped coils are lost when drawn passives replace them, and the cold ends p2c and p3c were neither bounded nor counted.
     - serious
     - The leads are written by the layout script and instantiated apart from the coils, so the core pin is the reference plane of any coil model. p2c and p3c are decoupled under their pins and their leads are counted. Port 3's budget is closed with the drawn passives.
     - core_leads in every configuration; drawn_transformer in signoff/pending
   * - P5
     - A self-test fault on the top bench would rerun its longest bench at every corner and overrun CI.
     - serious
     - No top-bench fault is planted. The gm_low fault comes with the band modes and is aimed at an sp row.
     - CPU times in the verification notes

Lesser findings of the same review: S22 is about -3 dB at 28 GHz, the comparator's offset rests on 8 mismatch samples, and the detector's reference cascode limits the compression point (design failure 27). The core is 222 by 273 um against the planned 250 by 200.
