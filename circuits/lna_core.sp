* ==========================================================================
* lna_core.sp  drawn core of trilna, amplifier and bias
* ==========================================================================

.subckt lna_core rfin rfout gin gbase emit p1 p2 p2c p3 p3c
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

* supply decoupling
* 10 pF on vdd is the AC ground of the primary's cold end
xcd1   vdd   vss  cap_cmim  w=40.8u  l=40.8u
xcd2   vdd   vss  cap_cmim  w=40.8u  l=40.8u
xcd3   vdd   vss  cap_cmim  w=40.8u  l=40.8u
xcd4   vdd   vss  cap_cmim  w=40.8u  l=40.8u

* estimated wire loads
* until the core is drawn: 5 fF on each coil port, 15 fF on bias lines,
* 10 fF on control lines
xwgin  gin     vss  cparasitic  c=5f
xwgb   gbase   vss  cparasitic  c=5f
xwem   emit    vss  cparasitic  c=5f
xwp1   p1      vss  cparasitic  c=5f
xwp2   p2      vss  cparasitic  c=5f
xwp3   p3      vss  cparasitic  c=5f
xwout  outc    vss  cparasitic  c=5f
xwc1   vcas1   vss  cparasitic  c=15f
xwc2   vcas2   vss  cparasitic  c=15f
xwbi   ib_in   vss  cparasitic  c=15f
xwbm   ib_main vss  cparasitic  c=15f
xwbl   ib_low  vss  cparasitic  c=15f
xwbh   ib_high vss  cparasitic  c=15f
xwbb   ib_buf  vss  cparasitic  c=15f
xwbd   ib_det  vss  cparasitic  c=15f
xwen   en_h    vss  cparasitic  c=10f
xwenb  enb_h   vss  cparasitic  c=10f
xwm1   m1_h    vss  cparasitic  c=10f
xwm1b  m1b_h   vss  cparasitic  c=10f
xwm0   m0_h    vss  cparasitic  c=10f
xwm0b  m0b_h   vss  cparasitic  c=10f
xwclk  clk_h   vss  cparasitic  c=10f

.ends lna_core
