* First-integrator settling trace
* A copy of the settle bench's circuit for make datasheet, not a bench of the sign-off configuration: it
* writes x1 against time so that doc/plots.py can draw the error in the last integrating phase. The
* first integrator integrates a full DAC step (u = 0, selp after seln) with its real loads, the clock
* stops low in the last phase 2, and the amplifier's own final value is read 1.5 us later.
* Run at reltol 1e-5 and trtol 7, as the settle bench runs, because the trace resolves 0.01% of a 0.25 V
* step.
.option num_threads=1 method=gear reltol=1e-5 trtol=7

* Set the run
.param period = 195.3125n
.param high = {0.52*period}
.param warm_cycles = 24
.param cycles = 7
.param hold = 2
.param u = 0
.param quiet_cycles = 16
.param select_every = 2
.include benches/integrator_drive.spice

* First integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b int1_reset x1p x1n dsm_int1
* Load with the second integrator and the sum
xint2 vdd 0 x1p x1n vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b pd x2p x2n dsm_int2
xffsum vdd 0 inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ yp yn dsm_ffsum

* Mark the times of the last cycle
.param final_at = {end_rise + 1.5u}
vmark_step mark_step 0 {last_fall}
vmark_end mark_end 0 {end_rise}
vmark_final mark_final 0 {final_at}

.save v(x1p) v(x1n) v(mark_step) v(mark_end) v(mark_final)
.tran 1n {final_at + 10n}

.control
echo "settle_trace: running the transient"
run
let step_time = v(mark_step)[0]
let end_time = v(mark_end)[0]
let final_time = v(mark_final)[0]
let x1 = v(x1p) - v(x1n)

* Read x1 before the step, at the normal end and at the held end
meas tran x1_begin find x1 at=$&step_time
meas tran x1_end find x1 at=$&end_time
meas tran x1_final find x1 at=$&final_time
let error_pct = 100*abs(x1_end - x1_final)/abs(x1_final - x1_begin)
echo "step_time_s = $&step_time"
echo "end_time_s = $&end_time"
echo "error_pct = $&error_pct"

* Write x1 for the plot
wrdata settle_trace.txt x1
.endc
.end
