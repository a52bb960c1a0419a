* ==========================================================================
* comparator.sp  StrongARM comparator with SR latch and vddd output
* ==========================================================================

.subckt comparator inp thr clk_h cmp vdd vddd vss

* --------------------------------------------------------------------------
* StrongARM latch
* --------------------------------------------------------------------------

* NMOS inputs, because inp and thr sit between 1.1 V and vdd. The thr side
* falls first when inp is below thr, which sets the SR latch.

* tail
xmtail                tail                clk_h               vss                 vss                 sg13_hv_nmos  w=8u  l=0.45u  ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
* 24u x 1u, sized for input offset (hv Avt is 7 mV um)
xminp                 stage_inp           inp                 tail                vss                 sg13_hv_nmos  w=24u  l=1u  ng=8  as=5.46p  ad=4.56p  ps=33.6u  pd=27u
xmthr                 stage_thr           thr                 tail                vss                 sg13_hv_nmos  w=24u  l=1u  ng=8  as=5.46p  ad=4.56p  ps=33.6u  pd=27u
* cross-coupled pair
xmlatch_inp           latch_inp           latch_thr           stage_inp           vss                 sg13_hv_nmos  w=8u  l=0.45u  ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xmlatch_thr           latch_thr           latch_inp           stage_thr           vss                 sg13_hv_nmos  w=8u  l=0.45u  ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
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
