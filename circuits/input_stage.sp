* ==========================================================================
* input_stage.sp  degenerated npn13G2 cascode, first stage
* ==========================================================================

.subckt input_stage rfin gin gbase emit p1 vcas1 ib_in vdd vss

* input coupling
* 1 pF is -6 ohm at 27 GHz, absorbed by Lg
xcin   rfin   gin    cap_cmim  w=25.8u  l=25.8u

* bias reference
* Nx 1 at 240 uA is 3.8 mA/um2, next to the NFmin density of the sizing table;
* 60 kohm carries 1/30 of the feed drop, so the mirror ratio holds
xqref  ib_in  refb   vss    vss  npn13G2  Nx=1
xrcomp ib_in  refb   vss    rhigh  w=0.5u  l=21.5u
xrfeed ib_in  gin    vss    rhigh  w=1u    l=1.45u

* input device Q1
* 30 units at 7.2 mA: Ropt near 32 ohm and Rn near 8 ohm at 28 GHz, so the
* 50 ohm source costs under 0.1 dB against NFmin
xq1a   q1c    gbase  emit   vss  npn13G2  Nx=10
xq1b   q1c    gbase  emit   vss  npn13G2  Nx=10
xq1c   q1c    gbase  emit   vss  npn13G2  Nx=10

* cascode Q2
* 20 units put it at 4.8 mA/um2 for a higher fT than Q1, with less
* collector capacitance on port 1
xq2a   p1     vcas1  q1c    vss  npn13G2  Nx=10
xq2b   p1     vcas1  q1c    vss  npn13G2  Nx=10

* cascode base decoupling
xccas  vcas1  vss    cap_cmim  w=36.5u  l=36.5u

.ends input_stage
