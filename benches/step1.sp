* First-integrator small-step overshoot
* The first integrator takes a 10 mV differential step at its quiescent point: the input sits 10 mV above
* full scale and selp fires in every cycle, so x1 moves by a1 (u - v) = 2.5 mV a cycle while each switch works
* at its real level. The drive holds the last phase 2; the overshoot is the largest excursion past the held
* final value, in % of that step.
.option num_threads=1 method=gear reltol=1e-4

* Set the run
.param period = 195.3125n
.param high = {period/2}
.param warm_cycles = 24
.param cycles = 5
.param hold = 2
.param u = {vrefp - vrefn + 10m}
.param select_every = 1
.include benches/integrator_drive.spice

* First integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b selp selp_b seln seln_b pd x1p x1n dsm_int1
* Load with the second integrator and the sum
xint2 vdd 0 x1p x1n vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b pd x2p x2n dsm_int2
xffsum vdd 0 inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ yp yn dsm_ffsum

* Mark the times of the held phase
* x1 is read at the last clk fall, before phase 2 starts. The window opens 2 ns after selp rises, so the
* clock feedthrough before the step reaches the bottom plates is not counted as overshoot.
.param begin_at = {last_fall}
.param window_end = {last_fall + 300n}
.param final_at = {last_fall + 1.5u}
vmark_begin mark_begin 0 {begin_at}
vmark_window mark_window 0 {window_end}
vmark_final mark_final 0 {final_at}

.save v(x1p) v(x1n) v(selp) v(mark_begin) v(mark_window) v(mark_final)
.tran 1n {final_at + 10n}

.control
echo "step1: running the transient"
run
let begin_time = v(mark_begin)[0]
meas tran selp_rise when v(selp)=0.8 rise=1 td=$&begin_time
let step_time = selp_rise + 2e-9
let window_time = v(mark_window)[0]
let final_time = v(mark_final)[0]
let x1 = v(x1p) - v(x1n)

* Read x1 before the step and at the held end
meas tran x1_begin find x1 at=$&begin_time
meas tran x1_final find x1 at=$&final_time
meas tran x1_high max x1 from=$&step_time to=$&window_time
meas tran x1_low min x1 from=$&step_time to=$&window_time

* Report the excursion past the final value in % of the step
let step_v = x1_final - x1_begin
let past = x1_high - x1_final
if step_v < 0
  let past = x1_final - x1_low
end
let overshoot_pct = 100*past/abs(step_v)
if overshoot_pct < 0
  let overshoot_pct = 0
end
let step_mv = 1000*step_v
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
