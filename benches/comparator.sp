* ==========================================================================
* comparator.sp  comparator input offset with a copy of det_int's source
* ==========================================================================

* the level shifter is drawn inside lna_core, so its schematic stands in here
.include circuits/level_shifter.sp

* det_int sits about 0.5 V below vdd in operation
.param vcm       = {vdd - 0.5}
.param dprior    = 0
.param dtrial    = 0

* supplies
vdd      vdd      0  {vdd}
vddd     vddd     0  {vddd}

* --------------------------------------------------------------------------
* Inputs
* --------------------------------------------------------------------------

* copy of det_int's network: the detector's load, filter capacitor, wire
* and pin, without the detector's cascodes
vinp     inp_dc   0  {vcm}
xrload   inp_dc   inp      0      rsil       w=0.5u  l=240u
xcfilter inp      vdd             cap_cmim   w=20u   l=20u
xwire    inp      0               cparasitic c=10f
xrpin    inp      pin      0      rhigh      w=0.5u  l=68u
cpin     pin      0  100p

* The tester's threshold is stiff. It sits at the prior level for the
* first strobe and steps to the trial level as that strobe ends, so inp and
* its pin capacitor stay at their operating point through the whole search.
vstep    step     0  pwl(0 0  14n 0  14.1n 1)
bthr     thr      0  v = {vcm} - {dprior} - ({dtrial} - {dprior}) * v(step)

* --------------------------------------------------------------------------
* Strobe
* --------------------------------------------------------------------------

* cmp_clk on vddd through the chip's own level shifter, as in trilna
vclk     clk      0  pulse(0 {vddd} 4n 50p 50p 9.5n 40n)
xls      0 0 0 clk  en_h enb_h m1_h m1b_h m0_h m0b_h clk_h  vdd vddd 0  level_shifter
xwclock  clk_h    0               cparasitic c=10f

xdut     inp thr clk_h cmp vdd vddd 0 comparator

.control
set num_threads=1
save cmp

* Each trial is one run of two strobes, the first at the prior level and the
* second, 40 ns later, at the trial level. The prior level is 40 mV off,
* of the order that det_int moves between two strobes of the self-test. The search
* brackets the flip between -10 and +10 mV, twice the offset limit, then
* halves the bracket six times, to 0.3 mV.
let vddd_level = @vddd[dc]
let half = vddd_level / 2
let prior_offset = 40m
let range = 10m
let halvings = 6

* from below, then from above
foreach prior_sign -1 1
  let prior = $prior_sign * prior_offset
  set prior_level = "$&prior"
  alterparam dprior = $prior_level

  set below = "-$&range"
  set above = "$&range"
  set bracketed = 1
  let trial_count = 0
  while trial_count lt halvings + 2
    if trial_count eq 0
      set trial = $below
    else
      if trial_count eq 1
        set trial = $above
      else
        let middle = ($below + $above) / 2
        set trial = "$&middle"
      end
    end
    alterparam dtrial = $trial
    reset
    tran 20p 54n 0 20p
    meas tran decision find v(cmp) at=53n

    * cmp is high when inp is below thr
    let reads_below = decision gt half
    if trial_count eq 0
      if reads_below eq 0
        set bracketed = 0
      end
    end
    if trial_count eq 1
      if reads_below eq 1
        set bracketed = 0
      end
    end
    if trial_count gt 1
      if reads_below eq 1
        set below = $trial
      else
        set above = $trial
      end
    end
    destroy all
    let trial_count = trial_count + 1
  end

  * A flip outside the bracket is given as the bracket's edge, so it fails.
  if $bracketed eq 1
    let flip_mv = ($below + $above) / 2 * 1e3
  else
    let flip_mv = range * 1e3
  end
  if $prior_sign lt 0
    let offset_up_mv = flip_mv
  else
    let offset_down_mv = flip_mv
  end
end

let offset_mv = (offset_up_mv + offset_down_mv) / 2
let offset_abs_mv = abs(offset_up_mv)
if abs(offset_down_mv) gt offset_abs_mv
  let offset_abs_mv = abs(offset_down_mv)
end
let hysteresis_mv = offset_up_mv - offset_down_mv
echo "offset_up_mv = $&offset_up_mv"
echo "offset_down_mv = $&offset_down_mv"
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
