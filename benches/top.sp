* ==========================================================================
* top.sp  whole circuit with the sequencer: wake, gain, self-test
* ==========================================================================

.include circuits/trilna.sp
.include benches/mixer_load.sp

* max_step bounds the step between RF windows only. In the 30 GHz windows
* the truncation-error control takes about 16 points a carrier cycle, with
* trtol at 1 as XSPICE sets it in a run with digital devices. The 28 GHz
* gain window is held near 1 / (16 gain_tone) by the sine on steptone below.
* continuous=1 keeps the 30 GHz tone on from its first window to the end.
.param max_step   = 200p
.param gain_tone  = 120e9
.param continuous = 0
.csparam max_step = {max_step}

* --------------------------------------------------------------------------
* Supplies and chip-side stimuli
* --------------------------------------------------------------------------

vdd       vdd        0  {vdd}
vddd      vddd       0  {vddd}

* 100 MHz clock, rising edges at 5 ns + k * 10 ns
vclk      clk_drive  0  pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk      clk_drive  clk  100

* reset release, then the chip asks for wideband operation
vrst      rst_drive  0  pwl(0 0  7n 0  7.05n {vddd})
rrst      rst_drive  rst_n  100
ven       en_drive   0  pwl(0 0  12n 0  12.05n {vddd})
ren       en_drive   en_in  100
vmode1    mode_in1   0  0
vmode0    mode_in0   0  0

* The self-test starts at the first edge after the reset synchroniser
* releases (35 ns), so the sequencer's own wake raises en. Strobes follow
* at 215, 285 and 355 ns, and done at 365 ns.
vstart    start_drive  0  pwl(0 0  28n 0  28.05n {vddd}  45n {vddd}  45.05n 0)
rstart    start_drive  start  100

* --------------------------------------------------------------------------
* Tester
* --------------------------------------------------------------------------

* -42 dBm available. With the sp bench's gains at 30 GHz the wideband
* output is -21 dBm at slow_hot and -9 dBm at fast_cold, about the
* detector's -25 to -10 dBm range. The run is charged by the RF time
* step, so the tone is on only where a figure is read: 28 GHz for the
* gain from 131 to 135 ns, then 30 GHz for the tester's wideband reading
* up to 144 ns, and 30 GHz again from 9 ns before each strobe to 1 ns
* after it, once the latch has decided. At slow_hot a strobed wideband
* reading then came out 13 % under the tester's reading (8.1 against
* 9.3 mV), 0.6 dB against the threshold's 5 dB. The low-band window is
* 2 ns shorter, because its reading is far below the threshold.
vgate28   gate28  0  pwl(0 0  131n 0  131.05n 1  135n 1  135.05n 0)
vgate30   gate30  0  pwl(0 0  135n 0  135.05n 1  144n 1  144.05n {continuous}
+                        206n {continuous}  206.05n 1  216n 1  216.05n {continuous}
+                        278n {continuous}  278.05n 1  286n 1  286.05n {continuous}
+                        346n {continuous}  346.05n 1  356n 1  356.05n {continuous})
bsrc      src     0  v = 5.02m * (v(gate28) * sin(6.283185307 * 28e9 * time)
+                             + v(gate30) * sin(6.283185307 * 30e9 * time))
rsrc      src     rfin  50

* step limit in the gain window
* The truncation-error control follows this sine on an isolated capacitor,
* so from 132.5 to 135 ns the step stays near 1 / (16 gain_tone) without
* the backward-Euler restarts that breakpoints bring.
vstepgate stepgate 0  pwl(0 0  132.5n 0  132.55n 1  135n 1  135.05n 0)
bstep     steptone 0  v = v(stepgate) * sin(6.283185307 * {gain_tone} * time)
cstep     steptone 0  1p

* The threshold is set at 144 ns from the tester's wideband reading, 71 ns
* ahead of the first strobe, because the comparator filters thr with the
* same RC as det_int.
* The tester's DC readings are taken behind the pin resistors, where the
* pins settle to at DC; through 100 pF the pins themselves take
* microseconds.
vthr      vthr    0  {vdd - 0.5}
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
option reltol=1e-3
save rfout vdd vddd cmp_clk pass2 pass1 pass0 done xdut.det_int xdut.xdet.reference_out
stop when time = 144n
tran 10p 372n 0 $&max_step

* tester's ratio offset with the tone off, then its wideband reading at 30 GHz
meas tran ref_off avg v(xdut.xdet.reference_out) from=100n to=110n
meas tran out_off avg v(xdut.det_int)            from=100n to=110n
meas tran vdd_off avg v(vdd)                     from=100n to=110n
let k = (ref_off - out_off) / (vdd_off - ref_off)
meas tran ref_wb  avg v(xdut.xdet.reference_out) from=143n to=144n
meas tran out_wb  avg v(xdut.det_int)            from=143n to=144n
let v_wb = (ref_wb - out_wb) - k * (vdd_off - ref_wb)

* threshold 5 dB below the wideband reading, square-law reading
let v_thr = v_wb * 0.316228
let vthr_level = ref_wb - k * (vdd_off - ref_wb) - v_thr
alter vthr dc = $&vthr_level
resume

* readings 0.5 ns before each strobe, ahead of the comparator's kick
meas tran vddd_level find v(vddd) at=1n
let half = vddd_level / 2
meas tran strobe_wb when v(cmp_clk)=$&half rise=1
meas tran strobe_lb when v(cmp_clk)=$&half rise=2
meas tran strobe_hb when v(cmp_clk)=$&half rise=3
let read_wb = strobe_wb - 0.5e-9
let read_lb = strobe_lb - 0.5e-9
let read_hb = strobe_hb - 0.5e-9
meas tran ref_at_wb find v(xdut.xdet.reference_out) at=$&read_wb
meas tran out_at_wb find v(xdut.det_int)            at=$&read_wb
meas tran ref_at_lb find v(xdut.xdet.reference_out) at=$&read_lb
meas tran out_at_lb find v(xdut.det_int)            at=$&read_lb
meas tran ref_at_hb find v(xdut.xdet.reference_out) at=$&read_hb
meas tran out_at_hb find v(xdut.det_int)            at=$&read_hb
let reading_wb_mv = ((ref_at_wb - out_at_wb) - k * (vdd_off - ref_at_wb)) * 1e3
let reading_lb_mv = ((ref_at_lb - out_at_lb) - k * (vdd_off - ref_at_lb)) * 1e3
let reading_hb_mv = ((ref_at_hb - out_at_hb) - k * (vdd_off - ref_at_hb)) * 1e3

* pass bits, read 5 ns after done rises
meas tran done_at when v(done)=$&half rise=1
let read_at = done_at + 5e-9
meas tran pass0_level find v(pass0) at=$&read_at
meas tran pass1_level find v(pass1) at=$&read_at
meas tran pass2_level find v(pass2) at=$&read_at
let selftest_code = (pass0_level gt half) + 2 * (pass1_level gt half) + 4 * (pass2_level gt half)

let v_wb_mv = v_wb * 1e3
let threshold_mv = v_thr * 1e3
echo "selftest_code = $&selftest_code"
* The readings are diagnostics. Under truncation-error control at 30 GHz
* they read 0.5 to 1.1 dB low in power at slow_hot (trilna verification,
* section 3); the code did not move.
echo "v_wb_mv = $&v_wb_mv"
echo "threshold_mv = $&threshold_mv"
echo "reading_wb_mv = $&reading_wb_mv"
echo "reading_lb_mv = $&reading_lb_mv"
echo "reading_hb_mv = $&reading_hb_mv"
echo "k_ratio = $&k"
let time_points = length(time)
echo "time_points = $&time_points"

* output over the gain window, 98 to 100 ns after en, for top_post.py
* The window is cut out of the run and given its own scale, because
* wrdata writes the whole run otherwise.
let first = mean(time lt 133n) * length(time)
let last  = mean(time le 135n) * length(time) - 1
let gain_time  = time[first, last]
let gain_rfout = v(rfout)[first, last]
settype time gain_time
setscale gain_time
set wr_singlescale
set wr_vecnames
wrdata gain.txt gain_rfout
.endc

.end
