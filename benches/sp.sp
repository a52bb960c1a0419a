* ==========================================================================
* sp.sp  S-parameters in the three band modes, 1 to 60 GHz
* ==========================================================================

.include circuits/trilna.sp

.param m1=0 m0=0

* supplies
vdd    vdd    0  {vdd}
vddd   vddd   0  {vddd}

* control, awake
ven    en     0  {vddd}
vmd1   mode1  0  {m1*vddd}
vmd0   mode0  0  {m0*vddd}
vclk   cmp_clk 0 0
vthr   vthr   0  1.4

* ports, the mixer's 40 fF beside port 2's 50 ohm
vin    rfin   0  dc 0 ac 1 portnum 1 z0 50
vout   rfout  0  dc 0 ac 0 portnum 2 z0 50
cmix   rfout  0  40f

* tester pins
ctdo   det_out 0 100p
ctdr   det_ref 0 100p

xdut   rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd 0 trilna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* wideband
sp lin 119 1e9 60e9
wrdata sp_wb.txt s_1_1 s_1_2 s_2_1 s_2_2

* low band
alterparam m1=0
alterparam m0=1
reset
sp lin 119 1e9 60e9
wrdata sp_lb.txt s_1_1 s_1_2 s_2_1 s_2_2

* high band
alterparam m1=1
alterparam m0=0
reset
sp lin 119 1e9 60e9
wrdata sp_hb.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc

.end
