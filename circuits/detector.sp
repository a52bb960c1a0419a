* ==========================================================================
* detector.sp  square-law RF power detector with matched reference
* ==========================================================================

.subckt detector rf det_out det_ref det_int ib vdd vss

* --------------------------------------------------------------------------
* Mirror reference
* --------------------------------------------------------------------------

* 11 units at 9.1 uA each, so every 16-unit branch carries 145 uA
xqmirror1             ib                  ib                  vss                 vss                 npn13G2       Nx=1
xqmirror2             ib                  ib                  vss                 vss                 npn13G2       Nx=1
xqmirror3             ib                  ib                  vss                 vss                 npn13G2       Nx=1
xqmirror4             ib                  ib                  vss                 vss                 npn13G2       Nx=1
xqmirror5             ib                  ib                  vss                 vss                 npn13G2       Nx=1
xqmirror6             ib                  ib                  vss                 vss                 npn13G2       Nx=1
xqmirror7             ib                  ib                  vss                 vss                 npn13G2       Nx=1
xqmirror8             ib                  ib                  vss                 vss                 npn13G2       Nx=1
xqmirror9             ib                  ib                  vss                 vss                 npn13G2       Nx=1
xqmirror10            ib                  ib                  vss                 vss                 npn13G2       Nx=1
xqmirror11            ib                  ib                  vss                 vss                 npn13G2       Nx=1
* 0.6 pF, RF ground for the base rail
xcmirror              ib                  vss                 cap_cmim      w=20u  l=20u

* --------------------------------------------------------------------------
* Cascode bias
* --------------------------------------------------------------------------

* The diode runs at the cascodes' current density, so the PTAT drop across
* xrheadroom (62 k, 0.55 V at 27 C, 0.44 V at fast_cold) reappears as the
* collector-emitter voltage of the square-law units. The cascodes' emitters
* float at about this level when ib stops, so it sets the cascodes' VCE
* until the power-down hold acts.
* xmbias_cascode holds xqbias a threshold below cascode_gate, because
* mirror_gate rises to vdd in power-down.
xqbias                bias_collector      ib                  vss                 vss                 npn13G2       Nx=1
xmbias_cascode        mirror_gate         cascode_gate        bias_collector      vss                 sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* long PMOS for matching, mismatch here only moves the headroom
xmpdiode              mirror_gate         mirror_gate         vdd                 vdd                 sg13_hv_pmos  w=4u  l=2u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmpsource             cascode_bias        mirror_gate         vdd                 vdd                 sg13_hv_pmos  w=4u  l=2u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xrheadroom            cascode_bias        cascode_diode       vss                 rppd          w=0.5u  l=120u
xqcasdiode            cascode_diode       cascode_diode       diode_foot          vss                 npn13G2       Nx=1
xmdiode_switch        diode_foot          awake               vss                 vss                 sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 0.6 pF, because 150 fF let the cascode VCE overshoot to 1.65 V at wake
xccascode             cascode_bias        vss                 cap_cmim      w=20u  l=20u

* reference cascode's own bias, a copy of the signal cascode's
* Under a strong tone the signal cascode draws base current from
* cascode_bias and pulls it down. Shared, that lifted the reference
* cascode's VCE to 1.65 V at fast_cold over the p1db sweep.
xmpsource_reference   cascode_reference   mirror_gate         vdd                 vdd                 sg13_hv_pmos  w=4u  l=2u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xrheadroom_reference  cascode_reference   diode_reference     vss                 rppd          w=0.5u  l=120u
xqcasdiode_reference  diode_reference     diode_reference     diode_foot          vss                 npn13G2       Nx=1
xccascode_reference   cascode_reference   vss                 cap_cmim      w=20u  l=20u

* --------------------------------------------------------------------------
* Gate of the NMOS cascodes
* --------------------------------------------------------------------------

* 0.75 vdd from a divider, so xqsense and xqbias sit at 0.9 to 1.2 V in
* power-down and their collectors stay below 1.4 V while ib_det rises at wake
* and lifts them through Cbc. The gate must not come from cascode_bias, which
* is low until the branch runs and would lock the detector asleep at 85 C.
* The divider draws 0.7 to 1 uA in either state. It is also the level that
* the power-down hold puts on the cascode bases: high enough that the
* cascodes' emitters rise above vdd - 1.6 V at -40 C, low enough that the
* square-law units stay near 1.4 V at 85 C, where leakage alone holds them
* under the bases.
xrgate_top            vdd                 cascode_gate        vss                 rhigh         w=0.5u  l=187.5u
xrgate_bottom         cascode_gate        vss                 vss                 rhigh         w=0.5u  l=562.5u
* 0.6 pF, so sharing with both cascode bases at the hold lifts them at once
xcgate                cascode_gate        vss                 cap_cmim      w=20u  l=20u

* --------------------------------------------------------------------------
* Power-down hold
* --------------------------------------------------------------------------

* With ib at zero each load pulls its collector node to vdd within about
* 4 ns, and the hold acts about as soon: xmhold ties the cascode bases to
* cascode_gate while xmdiode_switch opens the diode path and xmmirror_off
* shuts the PMOS mirror, so the supply splits between each cascode and its
* square-law units. Nothing here draws current in either state.
* xmsense_cascode keeps the sense device's collector a threshold below
* cascode_gate, so it does not carry the full supply while asleep sits at vdd
xqsense1              sense_collector     ib                  vss                 vss                 npn13G2       Nx=1
xqsense2              sense_collector     ib                  vss                 vss                 npn13G2       Nx=1
xmsense_cascode       asleep              cascode_gate        sense_collector     vss                 sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 3u long: 4.6 uA at typ and 7.1 uA at fast_cold lift asleep within about
* 3 ns of ib stopping, and the two sense units, 14 uA at slow_cold and more
* elsewhere, still pull it low whenever ib runs
xmsense_load          asleep              vss                 vdd                 vdd                 sg13_hv_pmos  w=0.5u  l=3u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* weak PMOS, so awake falls while asleep is still low
xmawake_p             awake               asleep              vdd                 vdd                 sg13_hv_pmos  w=0.5u  l=1u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmawake_n             awake               asleep              vss                 vss                 sg13_hv_nmos  w=0.5u  l=0.45u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmmirror_off          mirror_gate         awake               vdd                 vdd                 sg13_hv_pmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmhold                cascode_bias        awake               cascode_gate        vdd                 sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmhold_reference      cascode_reference   awake               cascode_gate        vdd                 sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* estimated wire loads of the hold's control nodes
xwasleep              asleep              vss                 cparasitic    c=5f
xwawake               awake               vss                 cparasitic    c=5f

* --------------------------------------------------------------------------
* Signal branch
* --------------------------------------------------------------------------

* 40 fF against the 78 fF of the bases puts 0.36 of rf on them (x = 1.8 at
* -10 dBm and -40 C) and loads rf with 26 fF
xctap                 rf                  base_signal         cap_cmim      w=5.1u  l=5.1u
* 1.7 k keeps the base rail's decoupling off the tap
xrbase_signal         ib                  base_signal         vss                 rppd          w=0.5u  l=3u
* 16 separate units, because the kit draws area mismatch per instance
xqsignal1             collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal2             collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal3             collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal4             collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal5             collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal6             collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal7             collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal8             collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal9             collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal10            collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal11            collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal12            collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal13            collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal14            collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal15            collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
xqsignal16            collector_signal    base_signal         vss                 vss                 npn13G2       Nx=1
* two Nx=8 cascodes match the density of xqcasdiode
xqcascode_signal1     det_int             cascode_bias        collector_signal    vss                 npn13G2       Nx=8
xqcascode_signal2     det_int             cascode_bias        collector_signal    vss                 npn13G2       Nx=8
* 3.3 k of rsil gives Ic*RL = 0.46 V at 27 C, and its tempco keeps
* Ic*RL/VT^2 flat with the PTAT current
xrload_signal         vdd                 det_int             vss                 rsil          w=0.5u  l=240u
* 0.6 pF, 2 ns with RL at 27 C, which leaves well under 1 % of ripple at
* twice the tone and keeps the self-test's reading windows short
xcfilter_signal       det_int             vdd                 cap_cmim      w=20u  l=20u
* 200 k keeps the tester's 100 pF to a drag of under 2 % on det_int at 40 ns
xrpin_signal          det_int             det_out             vss                 rhigh         w=0.5u  l=68u

* --------------------------------------------------------------------------
* Reference branch
* --------------------------------------------------------------------------

* the same network as the signal branch, without the tap
xrbase_reference      ib                  base_reference      vss                 rppd          w=0.5u  l=3u
* 16 separate units, because the kit draws area mismatch per instance
xqreference1          collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference2          collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference3          collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference4          collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference5          collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference6          collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference7          collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference8          collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference9          collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference10         collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference11         collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference12         collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference13         collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference14         collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference15         collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
xqreference16         collector_reference base_reference      vss                 vss                 npn13G2       Nx=1
* two Nx=8 cascodes match the density of xqcasdiode
xqcascode_reference1  reference_out       cascode_reference   collector_reference vss                 npn13G2       Nx=8
xqcascode_reference2  reference_out       cascode_reference   collector_reference vss                 npn13G2       Nx=8
xrload_reference      vdd                 reference_out       vss                 rsil          w=0.5u  l=240u
xcfilter_reference    reference_out       vdd                 cap_cmim      w=20u  l=20u
xrpin_reference       reference_out       det_ref             vss                 rhigh         w=0.5u  l=68u

.ends detector
