* ==========================================================================
* p1db.sp  output 1 dB compression at 28 GHz, stepped input power
* ==========================================================================

.include circuits/lna_core.sp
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

* stepped tone, -40 to -10 dBm available in 2 dB steps of 1.5 ns
* open-circuit amplitude 2 sqrt(2 R P)
vamp   amp    0  pwl(0 0.00632
+ 1.5n 0.00632 1.51n 0.00796  3.0n 0.00796 3.01n 0.01002  4.5n 0.01002 4.51n 0.01262
+ 6.0n 0.01262 6.01n 0.01589  7.5n 0.01589 7.51n 0.02000  9.0n 0.02000 9.01n 0.02518
+ 10.5n 0.02518 10.51n 0.03170 12.0n 0.03170 12.01n 0.03991 13.5n 0.03991 13.51n 0.05024
+ 15.0n 0.05024 15.01n 0.06325 16.5n 0.06325 16.51n 0.07962 18.0n 0.07962 18.01n 0.10024
+ 19.5n 0.10024 19.51n 0.12619 21.0n 0.12619 21.01n 0.15887 22.5n 0.15887 22.51n 0.20000)
bsrc   src    0  v = v(amp) * sin(6.283185307e0 * 28e9 * time)
rsrc   src    rfin  50

xload  rfout  0  mixer_load
ctdo   det_out 0 100p
ctdr   det_ref 0 100p

xdut   rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd 0 trilna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(rfout) v(amp)
tran 0.5p 24n 0 1p
wrdata p1db.txt v(rfout) v(amp)
.endc

.end
