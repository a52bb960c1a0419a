* ==========================================================================
* zdrive.sp  driving-point impedance at internal RF nodes, 1 to 60 GHz
* ==========================================================================

.include circuits/trilna.sp
.include benches/mixer_load.sp
.save v(xdut.p1) v(xdut.xcore.xin_q1c) v(xdut.xcore.xgm_cc) v(xdut.xcore.outc)
+ v(xdut.xcore.xbuf_efb) i(vdd)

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

* ports, as in operation
rsrc   rfin   0  50
xload  rfout  0  mixer_load

* tester pins
ctdo   det_out 0 100p
ctdr   det_ref 0 100p

xdut   rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd 0 trilna

* injections, all off until the sweep turns one on
* A top-level element on a dotted name joins that net inside the instance,
* because ngspice names expanded nets by their instance path. The extracted
* core is flat, so a block's net is xcore.xin_q1c and not xcore.xin.q1c.
izp1   0  xdut.p1               dc 0 ac 0
izq1c  0  xdut.xcore.xin_q1c    dc 0 ac 0
izcc   0  xdut.xcore.xgm_cc     dc 0 ac 0
izoutc 0  xdut.xcore.outc       dc 0 ac 0
izefb  0  xdut.xcore.xbuf_efb   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* One AC run for each node with only its own 1 A injection on, so the
* node's voltage is its impedance in ohm. keepopinfo keeps each run's
* operating point, whose supply current shows that the bias started.
* noopiter goes straight to gmin stepping: the direct Newton attempt failed
* on this circuit at typ, and skipping it saved a quarter of the CPU time
* with the same impedances to seven digits. reset drops both options, so
* each mode sets them again.

* wideband
option keepopinfo noopiter
foreach node p1 q1c cc outc efb
  alter iz$node acmag = 1
  ac lin 119 1e9 60e9
  wrdata zdrive_wb_{$node}.txt v(xdut.p1) v(xdut.xcore.xin_q1c) v(xdut.xcore.xgm_cc)
+ v(xdut.xcore.outc) v(xdut.xcore.xbuf_efb)
  setplot previous
  wrdata zdrive_wb_op_{$node}.txt i(vdd)
  alter iz$node acmag = 0
end

* low band
alterparam m1=0
alterparam m0=1
reset
option keepopinfo noopiter
foreach node p1 q1c cc outc efb
  alter iz$node acmag = 1
  ac lin 119 1e9 60e9
  wrdata zdrive_lb_{$node}.txt v(xdut.p1) v(xdut.xcore.xin_q1c) v(xdut.xcore.xgm_cc)
+ v(xdut.xcore.outc) v(xdut.xcore.xbuf_efb)
  setplot previous
  wrdata zdrive_lb_op_{$node}.txt i(vdd)
  alter iz$node acmag = 0
end

* high band
alterparam m1=1
alterparam m0=0
reset
option keepopinfo noopiter
foreach node p1 q1c cc outc efb
  alter iz$node acmag = 1
  ac lin 119 1e9 60e9
  wrdata zdrive_hb_{$node}.txt v(xdut.p1) v(xdut.xcore.xin_q1c) v(xdut.xcore.xgm_cc)
+ v(xdut.xcore.outc) v(xdut.xcore.xbuf_efb)
  setplot previous
  wrdata zdrive_hb_op_{$node}.txt i(vdd)
  alter iz$node acmag = 0
end
.endc

.end
