* Second-integrator small-step overshoot
* Two identical second integrators, each loaded by its own feedforward sum, run from the same clock
* generator and phases. Each samples x1 from its own bench source through 50 ohm at vcm. Before the last
* sampling phase the x1 of one of them steps by 10 mV, so its x2 moves by a2 10 mV = 5 mV in the last
* integrating phase. The overshoot is read on the difference of the two outputs, where every disturbance
* that both see cancels. The drive holds the phase 1 of the last cycle; the overshoot is the largest
* excursion past the held final difference, in % of the step.
.option num_threads=1 method=gear reltol=1e-4

* Set the run
.param period = 195.3125n
.param high = {period/2}
.param warm_cycles = 24
.param cycles = 5
.param hold = 1
.param u = 0
.param quiet_cycles = 0
.param select_every = 2
.param step = 10m
.include benches/integrator_drive.spice

* Feed x1 of both copies from bench sources through 50 ohm
* The step comes in the middle of the phase 1 before the last sampling phase, while Cs2 sits at vcm.
.param step_at = {last_rise - period + high/2}
vx1p_source x1p_bench 0 {(vrefp + vrefn)/2}
rx1p x1p_bench x1p 50
vx1n_source x1n_bench 0 {(vrefp + vrefn)/2}
rx1n x1n_bench x1n 50
vx1p_step x1p_step_bench 0 PWL(0 {(vrefp + vrefn)/2} {step_at} {(vrefp + vrefn)/2}
+ {step_at + edge} {(vrefp + vrefn + step)/2})
rx1p_step x1p_step_bench x1p_step 50
vx1n_step x1n_step_bench 0 PWL(0 {(vrefp + vrefn)/2} {step_at} {(vrefp + vrefn)/2}
+ {step_at + edge} {(vrefp + vrefn - step)/2})
rx1n_step x1n_step_bench x1n_step 50

* Second integrator without the step, loaded by its sum
xint2 vdd 0 x1p x1n vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b pd x2p x2n dsm_int2
xffsum vdd 0 inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ yp yn dsm_ffsum

* Second integrator with the step, loaded by its sum
xint2_step vdd 0 x1p_step x1n_step vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b pd x2p_step x2n_step dsm_int2
xffsum_step vdd 0 inp inn x1p_step x1n_step x2p_step x2n_step vcm phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b yp_step yn_step dsm_ffsum

* Mark the times of the held phase
* The difference is read at the last clk rise, before phase 1 starts, and the window covers the whole
* integrating phase and its hold, since the disturbances that both copies see cancel.
.param begin_at = {last_rise}
.param window_end = {last_rise + 300n}
.param final_at = {last_rise + 1.5u}
vmark_begin mark_begin 0 {begin_at}
vmark_window mark_window 0 {window_end}
vmark_final mark_final 0 {final_at}

.save v(x2p) v(x2n) v(x2p_step) v(x2n_step) v(mark_begin) v(mark_window) v(mark_final)
.tran 1n {final_at + 10n}

.control
echo "step2: running the transient"
run
let begin_time = v(mark_begin)[0]
let window_time = v(mark_window)[0]
let final_time = v(mark_final)[0]
let difference = (v(x2p_step) - v(x2n_step)) - (v(x2p) - v(x2n))

* Read the difference before the step and at the held end
meas tran difference_begin find difference at=$&begin_time
meas tran difference_final find difference at=$&final_time
meas tran difference_high max difference from=$&begin_time to=$&window_time
meas tran difference_low min difference from=$&begin_time to=$&window_time

* Report the excursion past the final value in % of the step
let step_v = difference_final - difference_begin
let past = difference_high - difference_final
if step_v < 0
  let past = difference_final - difference_low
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
