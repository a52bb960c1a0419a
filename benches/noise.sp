* ==========================================================================
* noise.sp  noise figure, wideband mode, 24 to 30 GHz
* ==========================================================================

.include circuits/trilna.sp

* supplies
vdd    vdd    0  {vdd}
vddd   vddd   0  {vddd}

* control, awake, wideband
ven    en     0  {vddd}
vmd1   mode1  0  0
vmd0   mode0  0  0
vclk   cmp_clk 0 0
vthr   vthr   0  1.4

* Noiseless source. Its own 4kTR at 290 K is added in noise_post.py,
* because temp=16.85 on the resistor set it to 317 K in ngspice 45
* whatever the circuit's temperature.
vsrc   src    0  dc 0 ac 1
rsrc   src    rfin  50  noisy=0

* mixer load
* noiseless, because its noise belongs to the mixer and not to the LNA
rmix   rfout  0  50  noisy=0
cmix   rfout  0  40f

* tester pins
ctdo   det_out 0 100p
ctdr   det_ref 0 100p

xdut   rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd 0 trilna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rfout) vsrc lin 25 24e9 30e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc

.end
