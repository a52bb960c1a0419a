* ==========================================================================
* bias.sp  PTAT bias, cascode base drivers and power-down
* ==========================================================================

.subckt bias en_h enb_h vcas1 vcas2 ib_in ib_main ib_low ib_high ib_buf ib_det vdd vss

* Parallel units of one size and one connection are a single instance with
* m here, which keeps the transient benches fast. They are drawn as
* separate units, and LVS merges them back. The PTAT core mirror keeps its
* units apart because its matching sets the reference.

* --------------------------------------------------------------------------
* PTAT core
* --------------------------------------------------------------------------

* delta-Vbe pair, area ratio 8
* Single instances average the kit's per-instance area mismatch. xqa1-4 sit
* in the centre of a 6 x 6 common-centroid array with xqb1-32.
xqa1           core_base       core_base       vss             vss             npn13G2       Nx=1
xqa2           core_base       core_base       vss             vss             npn13G2       Nx=1
xqa3           core_base       core_base       vss             vss             npn13G2       Nx=1
xqa4           core_base       core_base       vss             vss             npn13G2       Nx=1
xqb1           core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb2           core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb3           core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb4           core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb5           core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb6           core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb7           core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb8           core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb9           core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb10          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb11          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb12          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb13          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb14          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb15          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb16          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb17          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb18          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb19          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb20          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb21          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb22          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb23          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb24          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb25          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb26          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb27          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb28          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb29          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb30          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb31          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1
xqb32          core_collector  core_base       core_emitter    vss             npn13G2       Nx=1

* Vt ln(8) over 1.41 kohm, 40 uA per branch at 27 C
xrcore         core_emitter    vss             vss                             rppd          w=2u l=10.63u

* core mirror, two units each side
xma1           mirror_gate     mirror_gate     vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
xma2           mirror_gate     mirror_gate     vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
xmb1           core_base       mirror_gate     vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
xmb2           core_base       mirror_gate     vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u

* Opens the pair's collector in power-down, so no HBT sees the supply.
* Wide to keep its drop small with the source near 0.9 V.
xmisolate      mirror_gate     en_h            core_collector  vss             sg13_hv_nmos  w=20u l=0.5u as=6p ad=6p ps=40.6u pd=40.6u

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------

* sense and release
* xmsense holds start_gate low once core_base reaches Vbe, which leaves
* only the 2 uA of xrstart flowing in operation.
xrstart        vdd             start_gate      vss                             rhigh         w=0.5u l=300u
* wide to sink xrstart's current at the lowest Vbe
xmsense        start_gate      core_base       vss             vss             sg13_hv_nmos  w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u

* pull-down on the gate line
* 1u by 1u limits the pull-down to 80 to 140 uA, enough to drain mirror_gate
* within a few ns at every corner without a deep undershoot.
xmstart        mirror_gate     start_gate      start_source    vss             sg13_hv_nmos  w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmstartenable  start_source    en_h            vss             vss             sg13_hv_nmos  w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------

* gate lines to their rails
xmoffmirror    mirror_gate     en_h            vdd             vdd             sg13_hv_pmos  w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmoffpull      pull_gate       en_h            vdd             vdd             sg13_hv_pmos  w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmoffsink      sink_gate       enb_h           vss             vss             sg13_hv_nmos  w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PTAT pair off
xmoffbase      core_base       enb_h           vss             vss             sg13_hv_nmos  w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmoffcollector core_collector  enb_h           vss             vss             sg13_hv_nmos  w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* follower gates
* Each gate is tied to its own output rather than to a rail. The followers
* are then off, the keep-alive dividers alone hold vcas1 and vcas2, and the
* gates only fall a few hundred mV at wake.
xmclamp1       gate1           en_h            vcas1           vcas1           sg13_hv_pmos  w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmclamp2       gate2           en_h            vcas2           vcas2           sg13_hv_pmos  w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* --------------------------------------------------------------------------
* Sink line, 10 uA per unit
* --------------------------------------------------------------------------

* two feed units halve the line's rise time at wake
xmfeed1        sink_gate       mirror_gate     vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u m=2
xmsink1        sink_gate       sink_gate       vss             vss             sg13_hv_nmos  w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u m=4

* --------------------------------------------------------------------------
* vcas1 reference and driver
* --------------------------------------------------------------------------

* level1
* level1 sits 0.22 V below vdd at every corner. The drop is the share of
* Vbe(xqlevel) across xrtop1 plus the replica current in xrtop1 || xrbot1,
* weighted so the two temperature coefficients cancel.
xqlevel        vdd             vdd             diode1          vss             npn13G2       Nx=1
xrtop1         vdd             level1          vss                             rppd          w=0.5u l=15.6u
xrbot1         level1          diode1          vss                             rppd          w=0.5u l=67u
xmdiode1       diode1          sink_gate       vss             vss             sg13_hv_nmos  w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u m=3

* replica of one follower unit
* xmenable1 is wide so its drop stays below 5 mV.
xmenable1      replica1        enb_h           level1          vdd             sg13_hv_pmos  w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u
xmreplica1     gate1           gate1           replica1        replica1        sg13_hv_pmos  w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmgatesink1    gate1           sink_gate       vss             vss             sg13_hv_nmos  w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* driver
* xrpull1 sources about 140 uA from the fixed drop, so the followers keep
* conducting with a 60 uA base load and the output rises without a slew
* limit at wake.
xmpull1        pull1           enb_h           vdd             vdd             sg13_hv_pmos  w=80u l=0.5u as=24p ad=24p ps=160.6u pd=160.6u
xrpull1        pull1           vcas1           vss                             rppd          w=4u l=21.2u
* 13 units match the replica's density at the 20 uA nominal load. Narrow
* 6u units keep gate1 light, so it follows the replica quickly at wake.
xmfollow1a     vss             gate1           vcas1           vcas1           sg13_hv_pmos  w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u m=13

* --------------------------------------------------------------------------
* vcas2 reference and driver
* --------------------------------------------------------------------------

* level2
* level2 is 1.53 Vbe(xqmult) plus the PTAT drop across xrptat2, flat over
* temperature and referred to vss. The multiplier's resistors are short, so
* base2 follows stack2 with an RC of about 0.3 ns at wake: with 13 fF of wiring on
* base2 and 77 kohm above it, stack2 overshot to 1.61 V at slow_cold before
* xqmult turned on.
xmlevel1       level2          mirror_gate     vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u m=2
xrptat2        level2          stack2          vss                             rppd          w=0.5u l=30.3u
xrmult2        stack2          base2           vss                             rhigh         w=0.5u l=5.7u
xrmult1        base2           vss             vss                             rhigh         w=0.5u l=10.8u
xqmult         stack2          base2           vss             vss             npn13G2       Nx=1

* replica of one follower unit
xmenable2      replica2        enb_h           level2          vdd             sg13_hv_pmos  w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u
xmreplica2     gate2           gate2           replica2        replica2        sg13_hv_pmos  w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmgatesink2    gate2           sink_gate       vss             vss             sg13_hv_nmos  w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* pull-up line, 20 uA per unit
* Kept off mirror_gate, so swings on vcas2 at wake do not couple into the
* output currents.
xmpullsink1    pull_gate       sink_gate       vss             vss             sg13_hv_nmos  w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u m=2
xmpulldiode    pull_gate       pull_gate       vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u

* driver, 140 uA pull-up and 12 follower units
xmpull2a       vcas2           pull_gate       vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u m=7
xmfollow2a     vss             gate2           vcas2           vcas2           sg13_hv_pmos  w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u m=12

* --------------------------------------------------------------------------
* Keep-alive dividers
* --------------------------------------------------------------------------

* 0.673 vdd at 0.93 uA each
xrkeep1t       vdd             vcas1           vss                             rhigh         w=0.5u l=218u
xrkeep1b       vcas1           vss             vss                             rhigh         w=0.5u l=448u
xrkeep2t       vdd             vcas2           vss                             rhigh         w=0.5u l=218u
xrkeep2b       vcas2           vss             vss                             rhigh         w=0.5u l=448u

* --------------------------------------------------------------------------
* Outputs, 20 uA per unit
* --------------------------------------------------------------------------

* ib_in, 240 uA for 7.2 mA in Q1
xmin1          ib_in           mirror_gate     vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u m=12

* ib_buf
xmbuf1         ib_buf          mirror_gate     vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u m=10

* ib_det
xmdet1         ib_det          mirror_gate     vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u m=5

* switched outputs
* ib_main, ib_low and ib_high, 240 uA each, have a gate line of their own, fed from
* the sink line. A short on one output then moves only its own line. Each
* diode is 4 % wider than a unit to cancel the channel-length modulation of
* the two extra mirror stages.

* ib_main
xmmainsink1    main_gate       sink_gate       vss             vss             sg13_hv_nmos  w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u m=2
xmmaindiode    main_gate       main_gate       vdd             vdd             sg13_hv_pmos  w=12.5u l=0.5u as=3.75p ad=3.75p ps=25.6u pd=25.6u
xmmainoff      main_gate       en_h            vdd             vdd             sg13_hv_pmos  w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmmain1        ib_main         main_gate       vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u m=12

* ib_low
xmlowsink1     low_gate        sink_gate       vss             vss             sg13_hv_nmos  w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u m=2
xmlowdiode     low_gate        low_gate        vdd             vdd             sg13_hv_pmos  w=12.5u l=0.5u as=3.75p ad=3.75p ps=25.6u pd=25.6u
xmlowoff       low_gate        en_h            vdd             vdd             sg13_hv_pmos  w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmlow1         ib_low          low_gate        vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u m=12

* ib_high
xmhighsink1    high_gate       sink_gate       vss             vss             sg13_hv_nmos  w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u m=2
xmhighdiode    high_gate       high_gate       vdd             vdd             sg13_hv_pmos  w=12.5u l=0.5u as=3.75p ad=3.75p ps=25.6u pd=25.6u
xmhighoff      high_gate       en_h            vdd             vdd             sg13_hv_pmos  w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmhigh1        ib_high         high_gate       vdd             vdd             sg13_hv_pmos  w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u m=12

.ends bias
