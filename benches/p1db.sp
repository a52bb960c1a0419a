* ==========================================================================
* p1db.sp  output 1 dB compression at 28 GHz, stepped input power
* ==========================================================================

.include circuits/trilna.sp
.include benches/mixer_load.sp
.include benches/vce_save.inc
.save v(rfout) v(amp)

* supplies
vdd    vdd    0  {vdd}
vddd   vddd   0  {vddd}

* control, awake, wideband
ven    en     0  {vddd}
vmd1   mode1  0  0
vmd0   mode0  0  0
vclk   cmp_clk 0 0
vthr   vthr   0  1.4

* stepped tone, -48 to -20 dBm available in 2 dB steps of 1 ns
* open-circuit amplitude 2 sqrt(2 R P)
vamp   amp    0  pwl(0 0.00252 1n 0.00252 1.01n 0.00317 2n 0.00317 
+ 2.01n 0.00399 3n 0.00399 3.01n 0.00502 4n 0.00502 4.01n 0.00632 5n 0.00632 
+ 5.01n 0.00796 6n 0.00796 6.01n 0.01002 7n 0.01002 7.01n 0.01262 8n 0.01262 
+ 8.01n 0.01589 9n 0.01589 9.01n 0.02000 10n 0.02000 10.01n 0.02518 
+ 11n 0.02518 11.01n 0.03170 12n 0.03170 12.01n 0.03991 13n 0.03991 
+ 13.01n 0.05024 14n 0.05024 14.01n 0.06325 15n 0.06325)
bsrc   src    0  v = v(amp) * sin(6.283185307e0 * 28e9 * time)
rsrc   src    rfin  50

xload  rfout  0  mixer_load

* step limit
* The truncation-error control follows this sine on an isolated capacitor,
* which holds the step near 1 / (16 step_tone) through the sweep. Under that
* control alone the compression point read 0.19 dB higher at typ.
.param step_tone = 60e9
bstep  steptone  0  v = sin(6.283185307 * {step_tone} * time)
cstep  steptone  0  1p

ctdo   det_out 0 100p
ctdr   det_ref 0 100p

xdut   rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd 0 trilna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3 trtol=1
tran 10p 15n
wrdata p1db.txt v(rfout) v(amp)
wrdata vce.txt all
.endc

.end
