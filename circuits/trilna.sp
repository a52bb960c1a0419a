* ==========================================================================
* trilna.sp  top level, core with coils, detector and comparator
* ==========================================================================

.subckt trilna rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref
+ vdd vddd vss

xcore  rfin_core  rfout_core  gin  gbase  emit  p1  p1c  p2  p2c  p3  p3c
+      en  mode1  mode0  cmp_clk  clk_h  ib_det  vdd  vddd  vss  lna_core

* drawn leads from the core's pins to the pad, the mixer and the coils
xport  rfin_core  rfout_core  rfin  rfout  core_ports
xlead  gin  gbase  emit  p1  p1c  p2  p2c  p3  p3c
+      lgin  lgbase  lemit  lp1  lp1c  lp2  lp2c  lp3  lp3c  core_leads
xcoil  lgin  lgbase  lemit  lp1  lp1c  lp2  lp2c  lp3  lp3c  vss  coils

* self-test
xdet   rfout  det_out  det_ref  det_int  ib_det  vdd  vss  detector
xcmp   det_int  vthr  clk_h  cmp  vdd  vddd  vss  comparator

* estimated wire loads
xwdi   det_int  vss  cparasitic  c=10f
xwck   clk_h    vss  cparasitic  c=10f

.ends trilna
