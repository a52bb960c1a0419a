* ==========================================================================
* top.sp  whole circuit with the sequencer: wake, gain, self-test
* ==========================================================================

.include circuits/trilna.sp
.include benches/mixer_load.sp

* --------------------------------------------------------------------------
* Supplies and chip-side stimuli
* --------------------------------------------------------------------------

vdd       vdd        0  {vdd}
vddd      vddd       0  {vddd}

* 100 MHz clock, rising edges at 5 ns + k * 10 ns
vclk      clk_drive  0  pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk      clk_drive  clk  100

* reset release, then the chip wakes the amplifier in normal operation
vrst      rst_drive  0  pwl(0 0  7n 0  7.05n {vddd})
rrst      rst_drive  rst_n  100
ven       en_drive   0  pwl(0 0  12n 0  12.05n {vddd})
ren       en_drive   en_in  100
vmode1    mode_in1   0  0
vmode0    mode_in0   0  0

* self-test start, after the tester has set its threshold
vstart    start_drive  0  pwl(0 0  172n 0  172.05n {vddd}  182n {vddd}  182.05n 0)
rstart    start_drive  start  100

* --------------------------------------------------------------------------
* Tester
* --------------------------------------------------------------------------

* -30 dBm available: 28 GHz from 115 to 135 ns for the gain, and 30 GHz
* from 320 ns, 35 ns before the first strobe, to the end. The tone is off
* where nothing is measured, because the run is charged by the RF time
* step; the detector follows the tone with a 3.4 ns time constant.
vgate28   gate28  0  pwl(0 0  115n 0  115.05n 1  135n 1  135.05n 0)
vgate30   gate30  0  pwl(0 0  320n 0  320.05n 1)
bsrc      src     0  v = 20m * (v(gate28) * sin(6.283185307 * 28e9 * time)
+                             + v(gate30) * sin(6.283185307 * 30e9 * time))
rsrc      src     rfin  50

* threshold, set at 350 ns from the tester's own wideband reading, taken
* in wideband mode with the tone settled, 5 ns before the first strobe
* The tester's DC readings are taken behind the pin resistors, where the
* pins settle to at DC; through 100 pF the pins themselves take
* microseconds.
vthr      vthr    0  1.0
ctdo      det_out 0  100p
ctdr      det_ref 0  100p

xload     rfout   0  mixer_load

* --------------------------------------------------------------------------
* Sequencer
* --------------------------------------------------------------------------

.model adc_vddd  adc_bridge  in_low = {vddd/2}  in_high = {vddd/2}
+                            rise_delay = 10p  fall_delay = 10p
.model dac_vddd  dac_bridge  out_low = 0  out_high = {vddd}  out_undef = {vddd/2}
+                            t_rise = 50p  t_fall = 50p
.model sequencer_cosim  d_cosim  simulation = "ivlng"  delay = 10p
+                                sim_args = ["$ROOT/build/rtl/sequencer.vvp"]

aseq_in   [clk rst_n start en_in mode_in1 mode_in0 cmp]
+         [d_clk d_rst_n d_start d_en_in d_mode_in1 d_mode_in0 d_cmp]  adc_vddd
aseq      [d_clk d_rst_n d_start d_en_in d_mode_in1 d_mode_in0 d_cmp]
+         [d_en d_mode1 d_mode0 d_cmp_clk d_pass2 d_pass1 d_pass0 d_done d_busy]
+         sequencer_cosim
aseq_out  [d_en d_mode1 d_mode0 d_cmp_clk d_pass2 d_pass1 d_pass0 d_done d_busy]
+         [en mode1 mode0 cmp_clk pass2 pass1 pass0 done busy]  dac_vddd

* --------------------------------------------------------------------------
* Amplifier
* --------------------------------------------------------------------------

xdut   rfin rfout en mode1 mode0 cmp_clk cmp vthr det_out det_ref vdd vddd 0 trilna

.control
set num_threads=1
option reltol=1e-3 trtol=3
save rfout vdd vddd en mode1 mode0 cmp pass2 pass1 pass0 done xdut.det_int xdut.xdet.reference_out
stop when time = 350n
tran 10p 515n

* tester calibration: ratio offset with the tone off, wideband reading at 30 GHz
meas tran ref_off avg v(xdut.xdet.reference_out) from=100n to=110n
meas tran out_off avg v(xdut.det_int)            from=100n to=110n
meas tran vdd_off avg v(vdd)                     from=100n to=110n
let k = (ref_off - out_off) / (vdd_off - ref_off)
meas tran ref_wb  avg v(xdut.xdet.reference_out) from=343n to=350n
meas tran out_wb  avg v(xdut.det_int)            from=343n to=350n
let v_wb = (ref_wb - out_wb) - k * (vdd_off - ref_wb)

* threshold 5 dB below the wideband reading, square-law reading
let v_thr = v_wb * 0.316228
let vthr_level = ref_wb - k * (vdd_off - ref_wb) - v_thr
alter vthr dc = $&vthr_level
resume

* gain at 28 GHz, about 100 ns after en
meas tran out_pp pp v(rfout) from=125n to=135n
let gain_db = 20 * log10(out_pp / 2 / 10m)

* pass bits, read 5 ns after done rises
meas tran vddd_level find v(vddd) at=1n
let half = vddd_level / 2
meas tran done_at when v(done)=$&half rise=1
let read_at = done_at + 5e-9
meas tran pass0_level find v(pass0) at=$&read_at
meas tran pass1_level find v(pass1) at=$&read_at
meas tran pass2_level find v(pass2) at=$&read_at
let selftest_code = (pass0_level gt half) + 2 * (pass1_level gt half) + 4 * (pass2_level gt half)

echo "gain_db = $&gain_db"
echo "selftest_code = $&selftest_code"
let v_wb_mv = v_wb * 1e3
let v_thr_mv = v_thr * 1e3
echo "v_wb_mv = $&v_wb_mv"
echo "v_thr_mv = $&v_thr_mv"
echo "k_ratio = $&k"
.endc

.end
