* ==========================================================================
* cosim_demo.sp  sequencer self-test in d_cosim with Icarus
* ==========================================================================

* default for runs outside signoff
.param vddd = 1.2

* --------------------------------------------------------------------------
* Supply and stimuli
* --------------------------------------------------------------------------

vsupply   vddd       0  {vddd}

* 100 MHz clock, rising edges at 5 ns + k * 10 ns
vclk      clk_drive  0  pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk      clk_drive  clk  100

* reset released between clock edges
vrst      rst_drive  0  pwl(0 0  22n 0  22.05n {vddd})
rrst      rst_drive  rst_n  100

* pass-through window with high band, then a test from sleep
ven       en_drive   0  pwl(0 0  42n 0  42.05n {vddd}  82n {vddd}  82.05n 0)
ren       en_drive   en_in  100
vmode1    mode1_drive  0  pwl(0 0  42n 0  42.05n {vddd}  82n {vddd}  82.05n 0)
rmode1    mode1_drive  mode_in1  100
vmode0    mode0_drive  0  0
rmode0    mode0_drive  mode_in0  100
vstart    start_drive  0  pwl(0 0  102n 0  102.05n {vddd}  122n {vddd}  122.05n 0)
rstart    start_drive  start  100

* --------------------------------------------------------------------------
* Comparator of a good part
* --------------------------------------------------------------------------

* Above threshold whenever the amplifier is on, except in low band (01).
bcmp      cmp_drive  0  v = v(en) * max(v(mode1), {vddd} - v(mode0)) / {vddd}
rcmp      cmp_drive  cmp  100

* --------------------------------------------------------------------------
* Sequencer
* --------------------------------------------------------------------------

* Thresholds sit together at vddd/2 to avoid an unknown band. An X on clk
* is a posedge for Verilog, so an edge through that band clocks it twice.
.model adc_vddd  adc_bridge  in_low = {vddd/2}  in_high = {vddd/2}
+                            rise_delay = 10p  fall_delay = 10p
.model dac_vddd  dac_bridge  out_low = 0  out_high = {vddd}  out_undef = {vddd/2}
+                            t_rise = 50p  t_fall = 50p

* Ports map in declaration order, inputs then outputs, vectors MSB first.
* $ROOT is replaced by signoff, which also links the file into the run
* folder because ngspice lowers the case of sim_args. Build the design with
* make -C rtl cosim first, and run by hand with make -C rtl cosim-demo.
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
* Run
* --------------------------------------------------------------------------

.control
set num_threads = 1
save vddd en mode1 mode0 cmp_clk pass2 pass1 pass0 done busy
tran 50p 460n

* logic threshold
meas tran vddd_level find v(vddd) at=1e-9
let half = vddd_level / 2

* pass bits, read 5 ns after done rises
meas tran done_at when v(done)=$&half rise=1
let read_at = done_at + 5e-9
meas tran pass0_level find v(pass0) at=$&read_at
meas tran pass1_level find v(pass1) at=$&read_at
meas tran pass2_level find v(pass2) at=$&read_at

* gt, because > is an output redirection in the control language
let selftest_code = (pass0_level gt half) + 2 * (pass1_level gt half) + 4 * (pass2_level gt half)
let done_ns = done_at * 1e9
echo "selftest_code = $&selftest_code"
echo "done_ns = $&done_ns"
.endc

.end
