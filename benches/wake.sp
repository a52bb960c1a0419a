* ==========================================================================
* wake.sp  wake from power-down with a 28 GHz tone, and Vce of every HBT
* ==========================================================================

.include circuits/trilna.sp
.include benches/mixer_load.sp
.include benches/vce_save.inc
.save v(rfout) v(xdut.xcore.vcas1) v(xdut.xcore.vcas2)

* The run starts from the power-down operating point, which is the state
* after a sleep of any length: the keep-alive divider holds both cascode
* bases at their power-down level, so the drivers slew the whole step.
.param ton=5n awake=0
.param tone_amp=6.32m

* supplies
vdd    vdd    0  {vdd}
vddd   vddd   0  {vddd}

* enable edge through a driver's output resistance
ven    enx    0  pwl(0 {awake*vddd} {ton} {awake*vddd} {ton+0.2n} {vddd})
ren    enx    en  100
vmd1   mode1  0  0
vmd0   mode0  0  0
vclk   cmp_clk 0 0
vthr   vthr   0  1.4

* 28 GHz tone, -40 dBm available. With the sp bench's gains the output
* is -16 dBm at slow_hot and -8 dBm at fast_cold, 10 and 1.5 dB under the
* p1db bench's compression points.
* It starts 8 ns before the check window, because the run is charged by the
* RF time step; in the awake run the output settled to the tone within
* about 1 ns. The bias wake was not simulated with the tone on throughout.
vgate  gate   0  pwl(0 0 {ton+92n} 0 {ton+92.05n} {1-awake} {ton+120n} {1-awake}) 
bsrc   src    0  v = {tone_amp} * max(v(gate), {awake}) * sin(6.283185307 * 28e9 * time)
rsrc   src    rfin  50

xload  rfout  0  mixer_load
ctdo   det_out 0 100p
ctdr   det_ref 0 100p

xdut   rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd 0 trilna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3 trtol=1

* wake from power-down
* The wake run reads the tone under truncation-error control alone, about
* 16 points a cycle. The awake run starts with the tone on and would take
* only 7 points a cycle that way, so it is capped at 1.25 ps. The two are
* not stepped alike, and the settle error moved from 0.38 to 0.60 dB at
* slow_hot when the awake cap was 3.5 ps (one run each); a cap on the wake run's tone
* window costs about four times its points, because ngspice restarts every
* breakpoint with a short backward-Euler step.
tran 0.2n 112n
wrdata wake.txt all

* final amplitude, from the awake operating point
alterparam awake=1
reset
tran 10p 4n 0 1.25p
wrdata final.txt v(rfout)
.endc

.end
