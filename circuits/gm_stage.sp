* ==========================================================================
* gm_stage.sp  switched gm cells, shared cascode and load
* ==========================================================================

.subckt gm_stage p1 p2 p2c p3 p3c vcas2 ib_main ib_low ib_high
+ m1_h m1b_h m0_h m0b_h outc vdd vss

* ------------------------------------------------------------------------
* gm_main, reads port 1 through Cc
* ------------------------------------------------------------------------

* coupling
* 1 pF against the cell's 100 fF input costs about 1 dB
xcc    p1       gmb      cap_cmim  w=25.8u  l=25.8u

* bias, 20:1 mirror from 240 uA
xqrm   ib_main  refmb    vss    vss  npn13G2  Nx=1
xrcm   ib_main  refmb    vss    rhigh  w=0.5u  l=14.3u
xrfm   ib_main  gmb      vss    rhigh  w=1u    l=1.45u
xqma   cc       gmb      vss    vss  npn13G2  Nx=10
xqmb   cc       gmb      vss    vss  npn13G2  Nx=10

* off in low and high band (mode 01 or 10)
xsm1   ib_main  m1_h     sm1    vss  sg13_hv_nmos  w=4u  l=0.45u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsm2   sm1      m0b_h    vss    vss  sg13_hv_nmos  w=4u  l=0.45u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsm3   ib_main  m1b_h    sm3    vss  sg13_hv_nmos  w=4u  l=0.45u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsm4   sm3      m0_h     vss    vss  sg13_hv_nmos  w=4u  l=0.45u  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------
* gm_low, reads port 2, biased through the winding
* ------------------------------------------------------------------------

xqrl   ib_low   reflb    vss    vss  npn13G2  Nx=1
xrcl   ib_low   reflb    vss    rhigh  w=0.5u  l=14.3u
xrfl   ib_low   p2c      vss    rhigh  w=1u    l=1.45u
xcdl   p2c      vss      cap_cmim  w=25.8u  l=25.8u
xqla   cc       p2       vss    vss  npn13G2  Nx=10
xqlb   cc       p2       vss    vss  npn13G2  Nx=10

* off unless low band (mode 01)
xsl1   ib_low   m1_h     vss    vss  sg13_hv_nmos  w=4u  l=0.45u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsl2   ib_low   m0b_h    vss    vss  sg13_hv_nmos  w=4u  l=0.45u  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------
* gm_high, reads port 3, biased through the winding
* ------------------------------------------------------------------------

xqrh   ib_high  refhb    vss    vss  npn13G2  Nx=1
xrch   ib_high  refhb    vss    rhigh  w=0.5u  l=14.3u
xrfh   ib_high  p3c      vss    rhigh  w=1u    l=1.45u
xcdh   p3c      vss      cap_cmim  w=25.8u  l=25.8u
xqha   cc       p3       vss    vss  npn13G2  Nx=10
xqhb   cc       p3       vss    vss  npn13G2  Nx=10

* off unless high band (mode 10)
xsh1   ib_high  m1b_h    vss    vss  sg13_hv_nmos  w=4u  l=0.45u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsh2   ib_high  m0_h     vss    vss  sg13_hv_nmos  w=4u  l=0.45u  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------
* shared cascode and load
* ------------------------------------------------------------------------

* Qcas at 4.8 mA in one Nx 10 device, 7.6 mA/um2, to halve its collector
* capacitance on the load, whose pole sets the gain at 30 GHz
xqcas  outc     vcas2    cc     vss  npn13G2  Nx=10
xccas  vcas2    vss      cap_cmim  w=36.5u  l=36.5u

* RL about 75 ohm at 4.8 mA keeps I*RL at or below 0.40 V at 27 C, so
* Qcas and the follower keep their headroom at every corner
xrl    vdd      outc     vss    rppd  w=14.4u  l=4u

* clamp
* Holds vdd - outc to about one Vbe when the cells rectify a strong input.
* Their mean current then rises far above 4.8 mA, and without the clamp
* outc collapses to Qcas saturation and cuts off the follower. Nx 4 keeps
* the clamp below 1.2 V at fast_cold while its 0.3 V forward bias costs
* about 0.4 dB of gain at 28 GHz.
xqclamp vdd     vdd      outc   vss  npn13G2  Nx=4

.ends gm_stage
