* ==========================================================================
* startup.sp  bias cell wake from power-down
* ==========================================================================

.param twake = 3.6u
.param tedge = 0.2n

* --------------------------------------------------------------------------
* Supply and enables
* --------------------------------------------------------------------------

* Operation from t = 0, power-down from 100 ns, wake at twake. The 3.5 us in
* power-down lets the keep-alive dividers bring both cascode bases down from
* their operating level. The measurement times in .control assume twake.
vsupply     vdd         0           {vdd}
venable     en_drive    0           pwl(0 {vdd} 100n {vdd} {100n+tedge} 0 {twake} 0 {twake+tedge} {vdd})
venableb    enb_drive   0           pwl(0 0 100n 0 {100n+tedge} {vdd} {twake} {vdd} {twake+tedge} 0)
renable     en_drive    en_h        100
renableb    enb_drive   enb_h       100

xbias       en_h enb_h vcas1 vcas2 in_meter main_meter low_meter high_meter buf_meter det_meter vdd 0 bias

* --------------------------------------------------------------------------
* Reference loads
* --------------------------------------------------------------------------

vin         in_meter    in_load     0
xqin        in_load     in_load     0           0           npn13G2  Nx=1
vmain       main_meter  main_load   0
xqmain      main_load   main_load   0           0           npn13G2  Nx=1
vlow        low_meter   low_load    0
xqlow       low_load    low_load    0           0           npn13G2  Nx=1
vhigh       high_meter  high_load   0
xqhigh      high_load   high_load   0           0           npn13G2  Nx=1
vbuf        buf_meter   buf_load    0
xmbuf       buf_load    buf_load    0           0           sg13_hv_nmos  w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
vdet        det_meter   det_load    0
xqdet       det_load    det_load    0           0           npn13G2  Nx=1

* --------------------------------------------------------------------------
* Cascode base loads
* --------------------------------------------------------------------------

* 2 pF decoupling each
xcvcas1     vcas1       0           cap_cmim    w=36.5u l=36.5u
xcvcas2     vcas2       0           cap_cmim    w=36.5u l=36.5u

* base currents
* 20 uA in operation. They scale with ib_in, as the cascode transistors'
* collector currents do, so they vanish in power-down.
bbase1      vcas1       0           i = 20u * max(i(vin), 0) / 200u
bbase2      vcas2       0           i = 20u * max(i(vin), 0) / 200u

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vin) i(vmain) i(vlow) i(vhigh) i(vbuf) i(vdet) i(vsupply) v(vcas1) v(vcas2)
tran 0.1n 4.1u 0 2n

* ------------------------------------------------------------------------
* Operating start
* ------------------------------------------------------------------------

* confirms that the operating point left the zero state
let ref_start = -1
meas tran ref_start avg i(vin) from=40n to=90n
let ref_start_ua = ref_start * 1e6
echo "ref_start_ua = $&ref_start_ua"

* ------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------

let vcas1_pd = -1
let vcas2_pd = -1
let ivdd_pd = 1
meas tran vcas1_pd find v(vcas1) at=3.599u
meas tran vcas2_pd find v(vcas2) at=3.599u
meas tran ivdd_pd avg i(vsupply) from=3.5u to=3.599u
let ivdd_pd_ua = -ivdd_pd * 1e6
echo "vcas1_pd = $&vcas1_pd"
echo "vcas2_pd = $&vcas2_pd"
echo "ivdd_pd_ua = $&ivdd_pd_ua"

* ------------------------------------------------------------------------
* Wake
* ------------------------------------------------------------------------

* reference ratio, 100 ns after the edge over the value at 400 ns
let ref_now = -1
let ref_final = 1
meas tran ref_now find i(vin) at=3.7u
meas tran ref_final find i(vin) at=4.0u
let ref_ratio = ref_now / ref_final
echo "ref_ratio = $&ref_ratio"

* final values, last 50 ns
let vcas1_on = -1
let vcas2_on = -1
let ivdd_on = 1
meas tran vcas1_on avg v(vcas1) from=4.05u to=4.1u
meas tran vcas2_on avg v(vcas2) from=4.05u to=4.1u
meas tran ivdd_on avg i(vsupply) from=4.05u to=4.1u
let ivdd_on_ma = -ivdd_on * 1e3
echo "vcas1_on = $&vcas1_on"
echo "vcas2_on = $&vcas2_on"
echo "ivdd_on_ma = $&ivdd_on_ma"

* settling of each current to 1 %, worst one as settle_ns
* A sentinel is set before every measurement because a failed one keeps
* the previous value.
let wake = 3.6u
let settle_ns = 0
foreach output in main low high buf det
  let final = 0
  let last_miss = 0
  meas tran final avg i(v{$output}) from=4.05u to=4.1u
  let error = abs(i(v{$output}) / final - 1)
  meas tran last_miss when error=0.01 cross=last
  let settle = (last_miss - wake) * 1e9
  echo "settle_{$output}_ns = $&settle"
  if settle > settle_ns
    let settle_ns = settle
  end
end
echo "settle_ns = $&settle_ns"

* settling of each cascode base to 10 mV
foreach node vcas1 vcas2
  let final = 0
  let last_miss = 0
  meas tran final avg v($node) from=4.05u to=4.1u
  let error = abs(v($node) - final)
  meas tran last_miss when error=0.01 cross=last
  let settle = (last_miss - wake) * 1e9
  echo "settle_{$node}_ns = $&settle"
end
.endc

.end
