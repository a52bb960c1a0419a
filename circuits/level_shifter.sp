* ==========================================================================
* level_shifter.sp  vddd to vdd shifters for enable, mode and strobe
* ==========================================================================

.subckt level_shifter en mode1 mode0 cmp_clk en_h enb_h m1_h m1b_h m0_h m0b_h clk_h vdd vddd vss

* --------------------------------------------------------------------------
* en
* --------------------------------------------------------------------------

* complement on vddd, the only thin-oxide devices
xmen_inv_p            en_n                en                  vddd                vddd                sg13_lv_pmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmen_inv_n            en_n                en                  vss                 vss                 sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* The pull-downs must overpower the pull-ups with only 1.08 V on their
* gates at ss and -40 C, hence 8u against 1.5u.
xmen_pull             en_low              en                  vss                 vss                 sg13_hv_nmos  w=8u  l=0.45u  ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xmen_pull_n           en_high             en_n                vss                 vss                 sg13_hv_nmos  w=8u  l=0.45u  ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xmen_hold             en_low              en_high             vdd                 vdd                 sg13_hv_pmos  w=1.5u  l=0.45u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xmen_hold_n           en_high             en_low              vdd                 vdd                 sg13_hv_pmos  w=1.5u  l=0.45u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

* buffers for 50 fF of gates
xmen_out_p            en_h                en_low              vdd                 vdd                 sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmen_out_n            en_h                en_low              vss                 vss                 sg13_hv_nmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmen_outb_p           enb_h               en_high             vdd                 vdd                 sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmen_outb_n           enb_h               en_high             vss                 vss                 sg13_hv_nmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* --------------------------------------------------------------------------
* mode1
* --------------------------------------------------------------------------

xmm1_inv_p            m1_n                mode1               vddd                vddd                sg13_lv_pmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmm1_inv_n            m1_n                mode1               vss                 vss                 sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

xmm1_pull             m1_low              mode1               vss                 vss                 sg13_hv_nmos  w=8u  l=0.45u  ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xmm1_pull_n           m1_high             m1_n                vss                 vss                 sg13_hv_nmos  w=8u  l=0.45u  ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xmm1_hold             m1_low              m1_high             vdd                 vdd                 sg13_hv_pmos  w=1.5u  l=0.45u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xmm1_hold_n           m1_high             m1_low              vdd                 vdd                 sg13_hv_pmos  w=1.5u  l=0.45u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

xmm1_out_p            m1_h                m1_low              vdd                 vdd                 sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmm1_out_n            m1_h                m1_low              vss                 vss                 sg13_hv_nmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmm1_outb_p           m1b_h               m1_high             vdd                 vdd                 sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmm1_outb_n           m1b_h               m1_high             vss                 vss                 sg13_hv_nmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* --------------------------------------------------------------------------
* mode0
* --------------------------------------------------------------------------

xmm0_inv_p            m0_n                mode0               vddd                vddd                sg13_lv_pmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmm0_inv_n            m0_n                mode0               vss                 vss                 sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

xmm0_pull             m0_low              mode0               vss                 vss                 sg13_hv_nmos  w=8u  l=0.45u  ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xmm0_pull_n           m0_high             m0_n                vss                 vss                 sg13_hv_nmos  w=8u  l=0.45u  ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xmm0_hold             m0_low              m0_high             vdd                 vdd                 sg13_hv_pmos  w=1.5u  l=0.45u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xmm0_hold_n           m0_high             m0_low              vdd                 vdd                 sg13_hv_pmos  w=1.5u  l=0.45u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

xmm0_out_p            m0_h                m0_low              vdd                 vdd                 sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmm0_out_n            m0_h                m0_low              vss                 vss                 sg13_hv_nmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmm0_outb_p           m0b_h               m0_high             vdd                 vdd                 sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmm0_outb_n           m0b_h               m0_high             vss                 vss                 sg13_hv_nmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* --------------------------------------------------------------------------
* cmp_clk
* --------------------------------------------------------------------------

xmclk_inv_p           clk_n               cmp_clk             vddd                vddd                sg13_lv_pmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmclk_inv_n           clk_n               cmp_clk             vss                 vss                 sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

xmclk_pull            clk_low             cmp_clk             vss                 vss                 sg13_hv_nmos  w=8u  l=0.45u  ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xmclk_pull_n          clk_high            clk_n               vss                 vss                 sg13_hv_nmos  w=8u  l=0.45u  ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xmclk_hold            clk_low             clk_high            vdd                 vdd                 sg13_hv_pmos  w=1.5u  l=0.45u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xmclk_hold_n          clk_high            clk_low             vdd                 vdd                 sg13_hv_pmos  w=1.5u  l=0.45u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

xmclk_out_p           clk_h               clk_low             vdd                 vdd                 sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmclk_out_n           clk_h               clk_low             vss                 vss                 sg13_hv_nmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

.ends level_shifter
