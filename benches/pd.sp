* ==========================================================================
* pd.sp  supply current in power-down, from a transient
* ==========================================================================

.include circuits/trilna.sp
.include benches/mixer_load.sp

* supplies
vdd    vdd    0  {vdd}
vddd   vddd   0  {vddd}

* control, power-down
ven    en     0  0
vmd1   mode1  0  0
vmd0   mode0  0  0
vclk   cmp_clk 0 0
vthr   vthr   0  1.4

rsrc   rfin   0  50
xload  rfout  0  mixer_load
ctdo   det_out 0 100p
ctdr   det_ref 0 100p

xdut   rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd 0 trilna

.control
set num_threads=1
option reltol=1e-3

* Nothing switches in power-down, so a 2 ns step reads the same current
* as 100 ps did (3.1032 uA at typ and 85 C) in a quarter of the time.
tran 2n 400n
meas tran ia avg i(vdd)  from=200n to=400n
meas tran ib avg i(vddd) from=200n to=400n
let current_ua = -(ia + ib) * 1e6
let vdd_ua = -ia * 1e6
echo "current_ua = $&current_ua"
echo "vdd_ua = $&vdd_ua"
.endc

.end
