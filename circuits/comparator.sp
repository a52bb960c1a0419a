* ==========================================================================
* comparator.sp  StrongARM comparator with SR latch and vddd output
* ==========================================================================

.subckt comparator inp thr clk_h cmp vdd vddd vss

* --------------------------------------------------------------------------
* Threshold filter
* --------------------------------------------------------------------------

* A copy of det_int's load and filter capacitor. When the tail turns on,
* the input pair kicks both gates through Cgs, and det_int is held only by
* 3.3 k and 0.6 pF. With thr stiff, that kick read as 20 mV of offset.
xrthr                 thr                 thr_filtered        vss                 rsil          w=0.5u  l=240u
xcthr                 thr_filtered        vdd                 cap_cmim      w=20u  l=20u

* --------------------------------------------------------------------------
* StrongARM latch
* --------------------------------------------------------------------------

* NMOS inputs, because inp and thr sit between 1.1 V and vdd. The thr side
* falls first when inp is below thr, which sets the SR latch.

* A long tail keeps the input pair near weak inversion, where its
* gain ahead of the latch divides the latch pair's mismatch by about five.
xmtail                tail                clk_h               vss                 vss                 sg13_hv_nmos  w=4u  l=1u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 48u x 2u for input offset (hv Avt is 7 mV um)
xminp                 stage_inp           inp                 tail                vss                 sg13_hv_nmos  w=48u  l=2u  ng=8  as=10.92p  ad=9.12p  ps=63.6u  pd=51u
xmthr                 stage_thr           thr_filtered        tail                vss                 sg13_hv_nmos  w=48u  l=2u  ng=8  as=10.92p  ad=9.12p  ps=63.6u  pd=51u
* cross-coupled pair
xmlatch_inp           latch_inp           latch_thr           stage_inp           vss                 sg13_hv_nmos  w=16u  l=1u  ng=4  as=4.24p  ad=3.04p  ps=26.1u  pd=17.5u
xmlatch_thr           latch_thr           latch_inp           stage_thr           vss                 sg13_hv_nmos  w=16u  l=1u  ng=4  as=4.24p  ad=3.04p  ps=26.1u  pd=17.5u
xmload_inp            latch_inp           latch_thr           vdd                 vdd                 sg13_hv_pmos  w=4u  l=0.45u  ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xmload_thr            latch_thr           latch_inp           vdd                 vdd                 sg13_hv_pmos  w=4u  l=0.45u  ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u

* precharge while clk_h is low
xmreset_inp           latch_inp           clk_h               vdd                 vdd                 sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmreset_thr           latch_thr           clk_h               vdd                 vdd                 sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmreset_sinp          stage_inp           clk_h               vdd                 vdd                 sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmreset_sthr          stage_thr           clk_h               vdd                 vdd                 sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* --------------------------------------------------------------------------
* SR latch
* --------------------------------------------------------------------------

* Equal inverters buffer both latch nodes, because the NOR pair loads its two
* inputs unequally in each state and would add a state-dependent offset.
xmset_inv_p           set                 latch_thr           vdd                 vdd                 sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmset_inv_n           set                 latch_thr           vss                 vss                 sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmclr_inv_p           clear               latch_inp           vdd                 vdd                 sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmclr_inv_n           clear               latch_inp           vss                 vss                 sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* NOR pair, both inputs low during precharge, so the last decision holds
xmheld_pa             held_top            clear               vdd                 vdd                 sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmheld_pb             held                held_n              held_top            vdd                 sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmheld_na             held                clear               vss                 vss                 sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmheld_nb             held                held_n              vss                 vss                 sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmheldn_pa            held_n_top          set                 vdd                 vdd                 sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmheldn_pb            held_n              held                held_n_top          vdd                 sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmheldn_na            held_n              set                 vss                 vss                 sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmheldn_nb            held_n              held                vss                 vss                 sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* --------------------------------------------------------------------------
* Output stage on vddd
* --------------------------------------------------------------------------

* An hv inverter on vddd. A vdd-level gate turns its PMOS fully off, so the
* stage shifts down with no static current.
xmout_p               cmp                 held_n              vddd                vddd                sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmout_n               cmp                 held_n              vss                 vss                 sg13_hv_nmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

.ends comparator
