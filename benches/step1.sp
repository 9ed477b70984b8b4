* First-integrator small-step overshoot
* Two identical first integrators, each with its real loads (a second integrator and a feedforward sum)
* and its own bias generator, run from the same clock generator, phases and selects. Both sample an input
* at full scale while selp fires in every cycle, so each switch works at its real level and x1 stays put.
* Before the last sampling phase the input of one of them steps by 10 mV, so its x1 moves by
* a1 10 mV = 2.5 mV in the last integrating phase. The overshoot is read on the difference of the two
* outputs, where every disturbance that both see (the DAC switch kick, clock feedthrough) cancels. The
* drive holds the last phase 2; the overshoot is the largest excursion past the held final difference,
* in % of the step.
.option num_threads=1 method=gear reltol=1e-4
* Solve with KLU, as the model's step decks do
.option klu

* Set the run
.param period = 195.3125n
.param high = {period/2}
.param warm_cycles = 24
.param cycles = 5
.param hold = 2
.param u = {vrefp - vrefn}
.param quiet_cycles = 0
.param select_every = 1
.param step = 10m
.include benches/integrator_drive.spice

* Step the input of the second copy
* The step comes in the middle of the phase 2 before the last sampling phase, while Cs1 sits on the
* reference, so it is settled through the 1 kohm pin resistance when phase 1 samples it.
.param step_at = {last_rise - (period - high)/2}
vinp_step inp_step_bench 0 PWL(0 {(vrefp + vrefn + u)/2} {step_at} {(vrefp + vrefn + u)/2}
+ {step_at + edge} {(vrefp + vrefn + u + step)/2})
rinp_step inp_step_bench inp_step 1k
vinn_step inn_step_bench 0 PWL(0 {(vrefp + vrefn - u)/2} {step_at} {(vrefp + vrefn - u)/2}
+ {step_at + edge} {(vrefp + vrefn - u - step)/2})
rinn_step inn_step_bench inn_step 1k

* First integrator without the step, with its loads
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b int1_reset x1p x1n dsm_int1
xint2 vdd 0 x1p x1n vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b pd x2p x2n dsm_int2
xffsum vdd 0 inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ yp yn dsm_ffsum

* First integrator with the step, with its loads and its own bias generator
* Its own bias keeps the load on each bias generator that of one macro.
xbias_step vdd 0 iref_step trim3 trim2 trim1 trim0 pd vrefp vrefn vbn_step vbp_step vcasn_step vcasp_step
+ vcm_step vx_step bias_ready_step dsm_bias
iref_step_source bench iref_step {iref}
riref_step bench iref_step 10meg
xint1_step vdd 0 inp_step inn_step vrefp vrefn vcm_step vx_step vbn_step vbp_step vcasn_step vcasp_step
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b int1_reset x1p_step x1n_step dsm_int1
xint2_step vdd 0 x1p_step x1n_step vcm_step vx_step vbn_step vbp_step vcasn_step vcasp_step
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b pd x2p_step x2n_step dsm_int2
xffsum_step vdd 0 inp_step inn_step x1p_step x1n_step x2p_step x2n_step vcm_step
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b yp_step yn_step dsm_ffsum

* Mark the times of the held phase
* The difference is read at the last clk fall, before phase 2 starts, and the window covers the whole
* integrating phase and its hold, since the disturbances that both copies see cancel.
.param begin_at = {last_fall}
.param window_end = {last_fall + 300n}
.param final_at = {last_fall + 1.5u}
vmark_begin mark_begin 0 {begin_at}
vmark_window mark_window 0 {window_end}
vmark_final mark_final 0 {final_at}

.save v(x1p) v(x1n) v(x1p_step) v(x1n_step) v(mark_begin) v(mark_window) v(mark_final)
.tran 1n {final_at + 10n}

.control
echo "step1: running the transient"
run
let begin_time = v(mark_begin)[0]
let window_time = v(mark_window)[0]
let final_time = v(mark_final)[0]
let difference = (v(x1p_step) - v(x1n_step)) - (v(x1p) - v(x1n))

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
