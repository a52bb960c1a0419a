* ==========================================================================
* wake.sp  wake with a 28 GHz tone, and Vce of every HBT
* ==========================================================================

.include circuits/trilna.sp
.include benches/mixer_load.sp
.include benches/vce_save.inc
.save v(rfout) v(xdut.xcore.vcas1) v(xdut.xcore.vcas2)

* The run starts from the power-down operating point, which is the state
* after a sleep of any length: the keep-alive divider holds both cascode
* bases at their power-down level, so the drivers slew the whole step.
.param ton=5n awake=0 cycle=0
.param tone_amp=6.32m

* The cycle run wakes, sleeps for tsleep after a slot of tslot and wakes
* again before the power-down hold has settled, as between two time-division
* slots. Its tone gate stays shut, because the sine sources held the step
* near 1 ps even when multiplied by zero.
.param tslot=150n tsleep=100n

* supplies
vdd    vdd    0  {vdd}
vddd   vddd   0  {vddd}

* enable edge through a driver's output resistance
ven    enx    0  pwl(0 {awake*vddd} {ton} {awake*vddd} {ton+0.2n} {vddd}
+                    {ton+tslot} {vddd} {ton+tslot+0.2n} {(1-cycle)*vddd}
+                    {ton+tslot+tsleep} {(1-cycle)*vddd} {ton+tslot+tsleep+0.2n} {vddd})
ren    enx    en  100
vmd1   mode1  0  0
vmd0   mode0  0  0
vclk   cmp_clk 0 0
vthr   vthr   0  1.4

* 28 GHz tone, -40 dBm available. With the sp bench's gains the output
* is -16 dBm at slow_hot and -8 dBm at fast_cold, 10 and 1.5 dB under the
* p1db bench's compression points.
* It starts 3 ns before the check window, because the run is charged by the
* RF time step; in the awake run the output settled to the tone within
* about 1 ns. The bias wake was not simulated with the tone on throughout.
vgate  gate   0  pwl(0 0 {ton+97n} 0 {ton+97.05n} {(1-awake)*(1-cycle)} {ton+120n} {(1-awake)*(1-cycle)})
bsrc   src    0  v = {tone_amp} * max(v(gate), {awake}) * sin(6.283185307 * 28e9 * time)
rsrc   src    rfin  50

* step limit while the tone is on
* The truncation-error control follows this sine on an isolated capacitor,
* which holds the step near 1 / (16 step_tone) in both runs alike without
* the backward-Euler restarts of breakpoints.
.param step_tone = 60e9
bstep  steptone  0  v = max(v(gate), {awake}) * sin(6.283185307 * {step_tone} * time)
cstep  steptone  0  1p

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
tran 0.2n 112n
wrdata wake.txt all

* final amplitude, from the awake operating point
* reset drops the options set above, so they are set again.
alterparam awake=1
reset
option reltol=1e-3 trtol=1
tran 10p 4n
wrdata final.txt v(rfout)

* slot, power-down and wake again
alterparam awake=0
alterparam cycle=1
reset
option reltol=1e-3 trtol=1
tran 0.2n 305n
wrdata cycle.txt all
.endc

.end
