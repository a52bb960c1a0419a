* ==========================================================================
* startup.sp  bias start-up of the drawn core from power-down
* ==========================================================================

.include benches/mixer_load.sp

.param ton = 5n

* --------------------------------------------------------------------------
* Supplies and control
* --------------------------------------------------------------------------

* The run starts from the power-down operating point, the state after a
* sleep of any length, with the PTAT core at zero current.
vdd         vdd         0           {vdd}
vddd        vddd        0           {vddd}
ven         en_drive    0           pwl(0 0 {ton} 0 {ton+0.2n} {vddd})
ren         en_drive    en          100
vmd1        mode1       0           0
vmd0        mode0       0           0
vclk        cmp_clk     0           0
vthr        vthr        0           1.4

* --------------------------------------------------------------------------
* Core, coils and the detector as the reference's load
* --------------------------------------------------------------------------

xcore       rfin_core rfout_core gin gbase emit p1 p1c p2 p2c p3 p3c
+           en mode1 mode0 cmp_clk clk_h ib_det vdd vddd 0  lna_core
xport       rfin_core rfout_core rfin rfout  core_ports
xlead       gin gbase emit p1 p1c p2 p2c p3 p3c
+           lgin lgbase lemit lp1 lp1c lp2 lp2c lp3 lp3c  core_leads
xcoil       lgin lgbase lemit lp1 lp1c lp2 lp2c lp3 lp3c 0  coils

* ib_det is the one bias output that leaves the core, so it stands for the
* reference; the meter sits between the core and the detector's mirror
vmeter      ib_det      ib_load     0
xdet        rfout det_out det_ref det_int ib_load vdd 0  detector
xcmp        det_int vthr clk_h cmp vdd vddd 0  comparator

rsrc        rfin        0           50
xload       rfout       0           mixer_load
ctdo        det_out     0           100p
ctdr        det_ref     0           100p

.control
set num_threads=1
option reltol=1e-3
save i(vmeter) i(vdd)

* With a 0.5 ns limit the run stopped on a step too small in the detector's
* mirror 11 ns after enable, at ss, 1.9 V, 85 C with bcs passives.
tran 0.1n 405n 0 0.25n

* power-down state, before the edge
let ref_pd = 1
let ivdd_pd = 1
meas tran ref_pd avg i(vmeter) from=1n to=4n
meas tran ivdd_pd avg i(vdd) from=1n to=4n
let ref_pd_ua = ref_pd * 1e6
let ivdd_pd_ua = -ivdd_pd * 1e6
echo "ref_pd_ua = $&ref_pd_ua"
echo "ivdd_pd_ua = $&ivdd_pd_ua"

* reference 100 ns after the edge over its value 400 ns after
let ref_now = -1
let ref_final = 1
meas tran ref_now find i(vmeter) at=105n
meas tran ref_final avg i(vmeter) from=395n to=405n
let ref_ratio = ref_now / ref_final
let ref_final_ua = ref_final * 1e6
echo "ref_ratio = $&ref_ratio"
echo "ref_final_ua = $&ref_final_ua"

* settling of the reference to 1 %
* A sentinel is set before the measurement because a failed one keeps the
* previous value.
let last_miss = 0
let error = abs(i(vmeter) / ref_final - 1)
meas tran last_miss when error=0.01 cross=last
let settle_ns = (last_miss - 5n) * 1e9
echo "settle_ns = $&settle_ns"
.endc

.end
