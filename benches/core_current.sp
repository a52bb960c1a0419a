* ==========================================================================
* core_current.sp  supply current of the awake core alone
* ==========================================================================

* supplies
vdd    vdd    0  {vdd}
vddd   vddd   0  {vddd}

* control, awake, wideband
ven    en     0  {vddd}
vmd1   mode1  0  0
vmd0   mode0  0  0
vclk   cmp_clk 0 0

* coil paths at DC
* 1 ohm in place of each winding keeps the bias paths of the coils
rlg    gin    gbase  1
rle    emit   0      1
rl1    p1     p1c    1
rl2    p2     p2c    1
rl3    p3     p3c    1

* RF ports and the detector's bias line
rsrc   rfin   0      50
rload  rfout  0      50
vdet   ib_det 0      1.0
cclk   clk_h  0      10f

xdut   rfin rfout gin gbase emit p1 p1c p2 p2c p3 p3c en mode1 mode0 cmp_clk clk_h ib_det
+      vdd vddd 0 lna_core

.control
set num_threads=1
option reltol=1e-3
save i(vdd)
tran 20p 40n
meas tran idd avg i(vdd) from=20n to=40n
let core_current_ma = -idd * 1e3
echo "core_current_ma = $&core_current_ma"
.endc

.end
