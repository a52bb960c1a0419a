* ==========================================================================
* lna_core.sp  drawn core of trilna, amplifier and bias
* ==========================================================================

.subckt lna_core rfin rfout gin gbase emit p1 p1c p2 p2c p3 p3c
+ en mode1 mode0 cmp_clk clk_h ib_det vdd vddd vss

* amplifier
xin    rfin  gin  gbase  emit  p1  vcas1  ib_in  vdd  vss  input_stage
xgm    p1  p2  p2c  p3  p3c  vcas2  ib_main  ib_low  ib_high
+      m1_h  m1b_h  m0_h  m0b_h  outc  vdd  vss  gm_stage
xbuf   outc  rfout  ib_buf  vdd  vss  output_buffer

* bias and control
xbias  en_h  enb_h  vcas1  vcas2  ib_in  ib_main  ib_low  ib_high  ib_buf  ib_det
+      vdd  vss  bias
xls    en  mode1  mode0  cmp_clk  en_h  enb_h  m1_h  m1b_h  m0_h  m0b_h  clk_h
+      vdd  vddd  vss  level_shifter

* primary's cold end
* its own decoupler at the pin is the AC ground of the first stage's tank;
* rsil ties it to vdd, about 1 ohm by the kit's sheet and contact values
xrp1c  vdd   p1c  vss  rsil  w=10u  l=0.5u
xcp1c  p1c   vss  cap_cmim  w=36.5u  l=36.5u

* supply decoupling
xcd1   vdd   vss  cap_cmim  w=40.8u  l=40.8u
xcd2   vdd   vss  cap_cmim  w=40.8u  l=40.8u
xcd3   vdd   vss  cap_cmim  w=40.8u  l=40.8u
xcd4   vdd   vss  cap_cmim  w=40.8u  l=40.8u

.ends lna_core
