* ==========================================================================
* powerup.sp  supply ramps from zero, and Vce of every HBT
* ==========================================================================

.include circuits/trilna.sp
.include benches/mixer_load.sp
.include benches/vce_save.inc

* The run starts with every node at zero (uic). vddd ramps over tramp, and
* vdd ramps over the next tramp, the order and ramp of datasheet section 2.
* en_high = 0: en is low through the ramps and rises twake after vdd is up.
* en_high = 1: en follows vddd, as from a buffer whose input is held high.
.param tramp = 20u
.param twake = 0.5u
.param tafter = 1u
* the runs stop at 2 tramp + twake + tafter, 41.5 us, written in .control
.param en_high = 0

* supplies
vdd    vdd    0  pwl(0 0 {tramp} 0 {2*tramp} {vdd})
vddd   vddd   0  pwl(0 0 {tramp} {vddd})

* enable through a driver's output resistance; the driver sits on vddd
vwake  wake   0  pwl(0 0 {2*tramp+twake} 0 {2*tramp+twake+0.2n} 1)
ben    enx    0  v = v(vddd) * max({en_high}, v(wake))
ren    enx    en  100
vmd1   mode1  0  0
vmd0   mode0  0  0
vclk   cmp_clk 0 0
vthr   vthr   0  1.5

* no tone: rfin sees the source's 50 ohm alone
rsrc   rfin   0  50
xload  rfout  0  mixer_load
ctdo   det_out 0 100p
ctdr   det_ref 0 100p

xdut   rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd 0 trilna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3

* en low through the ramps, raised after vdd is up
tran 10n 41.5u 0 10n uic
wrdata en_low.txt all

* en high through the ramps
* reset drops the options set above, so they are set again.
alterparam en_high=1
reset
option reltol=1e-3
tran 10n 41.5u 0 10n uic
wrdata en_high.txt all
.endc

.end
