* ==========================================================================
* power.sp  supply power in operation, from a transient
* ==========================================================================

.include circuits/trilna.sp
.include benches/mixer_load.sp

* supplies
vdd    vdd    0  {vdd}
vddd   vddd   0  {vddd}

* control, awake, wideband
ven    en     0  {vddd}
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
tran 10p 40n
let pvdd  = -v(vdd) * i(vdd)
let pvddd = -v(vddd) * i(vddd)
meas tran pa avg pvdd  from=20n to=40n
meas tran pd avg pvddd from=20n to=40n
let power_mw = (pa + pd) * 1e3
let idd_ma = -mean(i(vdd)) * 1e3
echo "power_mw = $&power_mw"
echo "idd_ma = $&idd_ma"
.endc

.end
