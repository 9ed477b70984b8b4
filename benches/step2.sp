* Second-integrator small-step overshoot
* The second integrator samples a 10 mV differential x1 from a bench source and integrates it in phase 1, so
* x2 moves by a2 u = 5 mV a cycle. It is loaded by the feedforward sum. The drive holds the phase 1 of the last
* cycle; the overshoot is the largest excursion past the held final value, in % of that step.
.option num_threads=1 method=gear reltol=1e-4

* Set the run
.param period = 195.3125n
.param high = {period/2}
.param warm_cycles = 24
.param cycles = 5
.param hold = 1
.param u = 10m
.param select_every = 2
.include benches/integrator_drive.spice

* Second integrator fed by a bench x1 through 50 ohm
vx1p_source x1p_bench 0 {(vrefp + vrefn)/2 + u/2}
rx1p x1p_bench x1p 50
vx1n_source x1n_bench 0 {(vrefp + vrefn)/2 - u/2}
rx1n x1n_bench x1n 50
xint2 vdd 0 x1p x1n vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b pd x2p x2n dsm_int2
* Load with the sum
xffsum vdd 0 inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ yp yn dsm_ffsum

* Mark the times of the held phase
* x2 is read at the last clk rise, before phase 1 starts. The window opens 2 ns after phi1d rises, so the
* clock feedthrough before the step reaches the bottom plates is not counted as overshoot.
.param begin_at = {last_rise}
.param window_end = {last_rise + 300n}
.param final_at = {last_rise + 1.5u}
vmark_begin mark_begin 0 {begin_at}
vmark_window mark_window 0 {window_end}
vmark_final mark_final 0 {final_at}

.save v(x2p) v(x2n) v(phi1d) v(xint2.virtual_p) v(xint2.virtual_n) v(mark_begin) v(mark_window) v(mark_final)
.tran 1n {final_at + 10n}

.control
echo "step2: running the transient"
run
let begin_time = v(mark_begin)[0]
meas tran phi1d_rise when v(phi1d)=0.8 rise=1 td=$&begin_time
let step_time = phi1d_rise + 2e-9
let window_time = v(mark_window)[0]
let final_time = v(mark_final)[0]
let x2 = v(x2p) - v(x2n)

* Read x2 before the step and at the held end
meas tran x2_begin find x2 at=$&begin_time
meas tran x2_final find x2 at=$&final_time
meas tran x2_high max x2 from=$&step_time to=$&window_time
meas tran x2_low min x2 from=$&step_time to=$&window_time

* Report the excursion past the final value in % of the step
let step_v = x2_final - x2_begin
let past = x2_high - x2_final
if step_v < 0
  let past = x2_final - x2_low
end
let overshoot_pct = 100*past/abs(step_v)
if overshoot_pct < 0
  let overshoot_pct = 0
end
let step_mv = 1000*step_v
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"

* Estimate the loop gain from the residual at the virtual ground
* beta = Ci2/(Ci2 + Cs2 + 2 Ccm + level shift and parasitics) is about 0.6/1.05 pF.
let residual = v(xint2.virtual_p) - v(xint2.virtual_n)
meas tran residual_final find residual at=$&final_time
let loop_gain_db = 20*log10(abs(x2_final/residual_final)) + 20*log10(0.6/1.05)
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
