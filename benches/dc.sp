* Bitstream mean at a DC input
.include cells/dsm_top.spice
.include benches/macro_pins.spice

* Solve with KLU
* KLU solves the whole modulator's matrix in two thirds of the time of the default sparse solver, at
* the configuration's tolerances.
.option klu

* Set the input
.param vin = 0.5

* Bring the input value into the control section
vvin_probe vin_probe 0 {vin}

.save v(bs) v(vdd) v(vin_probe) i(vsupply) i(vrefp_source) i(vrefn_source) i(vbench) v(vrefp) v(vrefn) v(iref)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm) v(xdut.vx) v(vrefp_bench) v(vrefn_bench)
+ v(xdut.latch) v(xdut.chop)
.tran 24.4140625n 44.85u

.control
run

* Average the power of every pin over the counting window
* A source that delivers current reads negative, so each pin's power is its voltage times the
* negated reading; vrefn takes the divider's current back and counts negative.
let refp_power = -v(vrefp)*i(vrefp_source)
let refn_power = -v(vrefn)*i(vrefn_source)
let iref_power = -v(iref)*i(vbench)
meas tran supply_current avg i(vsupply) from=13.57422e-6 to=44.82422e-6
meas tran refp_average avg refp_power from=13.57422e-6 to=44.82422e-6
meas tran refn_average avg refn_power from=13.57422e-6 to=44.82422e-6
meas tran iref_average avg iref_power from=13.57422e-6 to=44.82422e-6
let supply = v(vdd)[0]
let supply_power = -supply*supply_current*1e6
let reference_power = (refp_average + refn_average + iref_average)*1e6
let power = supply_power + reference_power
echo "supply_power_uw = $&supply_power"
echo "reference_power_uw = $&reference_power"
let vin = v(vin_probe)[0]
set supply_value = "$&supply"
set vin_value = "$&vin"
set power_value = "$&power"

* Sample bs at the clk rises, 64 to 223 cycles after release
* The grid step is an eighth of the clock period, so every clk rise lies on the grid.
linearize v(bs)
let supply = $supply_value
let vin = $vin_value
let cycle = 0
let ones = 0
while cycle < 160
  let index = 44 + 8*(64 + cycle)
  let sample = v(bs)[index]
  if sample > supply/2
    let ones = ones + 1
  end
  let cycle = cycle + 1
end

* Report the mean of the bits as +-1
let mean = (2*ones - 160)/160
let error = abs(mean - vin)
echo "ones = $&ones"
echo "bitstream_mean = $&mean"
echo "mean_error = $&error"
echo "power_uw = $power_value"

* Check common mode and taps at the end of each integrating phase
* The first integrator integrates in phase 2 and the second in phase 1, so each is sampled 1 ns
* before the clk edge that ends its phase: the clk rises at (k + 0.5) T and falls at k T. The taps
* are sampled at the same instants, when the switches that load them open; their switching spikes
* in between sample nothing.
* The taps count from 5 cycles after release (cycle 10). The common mode counts from cycle 31, 5 us
* after release, because the common mode is still waking up before that (the plan gives it 5 us);
* cm_wake_error_mv reports it from cycle 10 as well.
setplot tran1
let period = 195.3125e-9
let reference_p = v(vrefp_bench)[0]
let reference_n = v(vrefn_bench)[0]
let vcm_nominal = (reference_p + reference_n)/2
let vx_nominal = reference_n + (reference_p - reference_n)/10
let first_cycle = 10
let awake_cycle = 31
let last_cycle = 228
echo "checking common mode and taps over cycles $&first_cycle to $&last_cycle"
let cm_error = 0
let cm_first_error = 0
let cm_second_error = 0
let cm_wake_error = 0
let tap_error = 0
let cycle = first_cycle
while cycle le last_cycle
  let time_first = (cycle + 0.5)*period - 1e-9
  let time_second = (cycle + 1)*period - 1e-9
  meas tran first_p find v(xdut.x1p) at=$&time_first
  meas tran first_n find v(xdut.x1n) at=$&time_first
  meas tran first_vcm find v(xdut.vcm) at=$&time_first
  meas tran first_vx find v(xdut.vx) at=$&time_first
  meas tran second_p find v(xdut.x2p) at=$&time_second
  meas tran second_n find v(xdut.x2n) at=$&time_second
  meas tran second_vcm find v(xdut.vcm) at=$&time_second
  meas tran second_vx find v(xdut.vx) at=$&time_second
  let error_first = abs((first_p + first_n)/2 - first_vcm)
  let error_second = abs((second_p + second_n)/2 - second_vcm)
  let error_cm = error_first
  if error_second gt error_cm
    let error_cm = error_second
  end
  if error_cm gt cm_wake_error
    let cm_wake_error = error_cm
  end
  if cycle ge awake_cycle
    if error_cm gt cm_error
      let cm_error = error_cm
    end
    if error_first gt cm_first_error
      let cm_first_error = error_first
    end
    if error_second gt cm_second_error
      let cm_second_error = error_second
    end
  end
  let tap_errors = vector(4)
  let tap_errors[0] = abs(first_vcm - vcm_nominal)
  let tap_errors[1] = abs(second_vcm - vcm_nominal)
  let tap_errors[2] = abs(first_vx - vx_nominal)
  let tap_errors[3] = abs(second_vx - vx_nominal)
  let error_tap = vecmax(tap_errors)
  if error_tap gt tap_error
    let tap_error = error_tap
  end
  let cycle = cycle + 1
end
let check_start = first_cycle*period
let check_stop = (last_cycle + 1)*period

* Find the smallest output distance from either rail
meas tran x1p_high max v(xdut.x1p) from=$&check_start to=$&check_stop
meas tran x1p_low min v(xdut.x1p) from=$&check_start to=$&check_stop
meas tran x1n_high max v(xdut.x1n) from=$&check_start to=$&check_stop
meas tran x1n_low min v(xdut.x1n) from=$&check_start to=$&check_stop
meas tran x2p_high max v(xdut.x2p) from=$&check_start to=$&check_stop
meas tran x2p_low min v(xdut.x2p) from=$&check_start to=$&check_stop
meas tran x2n_high max v(xdut.x2n) from=$&check_start to=$&check_stop
meas tran x2n_low min v(xdut.x2n) from=$&check_start to=$&check_stop
let supply = $supply_value
let rail_margin = supply - x1p_high
if supply - x1n_high lt rail_margin
  let rail_margin = supply - x1n_high
end
if supply - x2p_high lt rail_margin
  let rail_margin = supply - x2p_high
end
if supply - x2n_high lt rail_margin
  let rail_margin = supply - x2n_high
end
if x1p_low lt rail_margin
  let rail_margin = x1p_low
end
if x1n_low lt rail_margin
  let rail_margin = x1n_low
end
if x2p_low lt rail_margin
  let rail_margin = x2p_low
end
if x2n_low lt rail_margin
  let rail_margin = x2n_low
end

* Report common mode, taps and rail margin
* Find the smallest sampled distance from either rail as well
* The continuous figure above also catches glitches at the phase edges.
let sampled_margin = 10
let cycle = first_cycle
while cycle le last_cycle
  let time_first = (cycle + 0.5)*period - 1e-9
  let time_second = (cycle + 1)*period - 1e-9
  meas tran first_p find v(xdut.x1p) at=$&time_first
  meas tran first_n find v(xdut.x1n) at=$&time_first
  meas tran second_p find v(xdut.x2p) at=$&time_second
  meas tran second_n find v(xdut.x2n) at=$&time_second
  let margins = vector(8)
  let margins[0] = first_p
  let margins[1] = first_n
  let margins[2] = second_p
  let margins[3] = second_n
  let margins[4] = supply - first_p
  let margins[5] = supply - first_n
  let margins[6] = supply - second_p
  let margins[7] = supply - second_n
  if vecmin(margins) lt sampled_margin
    let sampled_margin = vecmin(margins)
  end
  let cycle = cycle + 1
end

let cm_error_mv = cm_error*1e3
let cm_first_error_mv = cm_first_error*1e3
let cm_second_error_mv = cm_second_error*1e3
let cm_wake_error_mv = cm_wake_error*1e3
let tap_error_mv = tap_error*1e3
echo "cm_error_mv = $&cm_error_mv"
echo "cm_first_error_mv = $&cm_first_error_mv"
echo "cm_second_error_mv = $&cm_second_error_mv"
echo "cm_wake_error_mv = $&cm_wake_error_mv"
echo "tap_error_mv = $&tap_error_mv"
echo "rail_margin_v = $&rail_margin"
echo "rail_margin_sampled_v = $&sampled_margin"

* Write the samples that the agree bench compares with the model
* clk rises at grid points 4 + 8k, where the bits are counted above. The agree bench reads this
* run's samples where the same run of the same netlist has finished, and runs this deck itself
* otherwise.
setplot tran1
let supply_v = v(vdd)[0]
let vin_fs = v(vin_probe)[0]
let half = supply_v/2
meas tran first_latch_s when v(xdut.latch)=$&half rise=1
echo "supply_v = $&supply_v"
echo "vin_fs = $&vin_fs"
echo "first_latch_s = $&first_latch_s"
linearize v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.chop)
wrdata agree_samples.txt v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.chop)
echo "dc: agree samples written"
.endc
.end
