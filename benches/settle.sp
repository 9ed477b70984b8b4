* First-integrator settling error
* The first integrator integrates a full DAC step (u = 0, selp after seln) with its real loads: the second
* integrator's Cs2 and the feedforward sum's Cf1 path. clk is low for 48% of the period. The drive holds the
* last phase 2, so the amplifier's own final value is read 1.5 us later in the same run.
.option num_threads=1 method=gear reltol=1e-4

* Set the run
.param period = 195.3125n
.param high = {0.52*period}
.param cycles = 7
.param hold = 2
.param start = 0.3u
.param u = 0
.param select_every = 2
.param ibias = 1u
* ibias stands in for the replica current of dsm_bias (iref (8 + code)/16).
.include benches/integrator_drive.spice

* Supply
vsupply vdd 0 {vdd}

* First integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b selp selp_b seln seln_b pd x1p x1n dsm_int1
* Load with the second integrator and the sum
xint2 vdd 0 x1p x1n vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b pd x2p x2n dsm_int2
xffsum vdd 0 inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ yp yn dsm_ffsum

* Mark the times of the last cycle
.param step_at = {hold2_at}
.param end_at = {start + cycles*period - delay}
.param final_at = {end_at + 1.5u}
vmark_step mark_step 0 {step_at}
vmark_end mark_end 0 {end_at}
vmark_final mark_final 0 {final_at}

.save v(x1p) v(x1n) v(xint1.virtual_p) v(xint1.virtual_n) i(vsupply) v(mark_step) v(mark_end) v(mark_final)
.tran 0.1n {final_at + 10n}

.control
echo "settle: running the transient"
run
let step_time = v(mark_step)[0]
let end_time = v(mark_end)[0]
let final_time = v(mark_final)[0]
let x1 = v(x1p) - v(x1n)
let residual = v(xint1.virtual_p) - v(xint1.virtual_n)

* Read x1 before the step, at the normal end and at the held end
meas tran x1_begin find x1 at=$&step_time
meas tran x1_end find x1 at=$&end_time
meas tran x1_final find x1 at=$&final_time
meas tran residual_final find residual at=$&final_time

* Report the settling error in % of the step
let step_v = x1_final - x1_begin
let error_pct = 100*abs(x1_end - x1_final)/abs(step_v)
echo "step_v = $&step_v"
echo "error_pct = $&error_pct"

* Estimate the gain from the residual at g
* The circuit is symmetric, so the differential residual at g is x1 over the amplifier gain.
* beta = Ci1/(Ci1 + Cs1 + Ccm + level shift + parasitics) is about 5.0/6.9 pF.
let amp_gain_db = 20*log10(abs(x1_final/residual_final))
let loop_gain_db = amp_gain_db + 20*log10(5.0/6.9)
echo "amp_gain_db = $&amp_gain_db"
echo "loop_gain_db = $&loop_gain_db"

* Report the quiescent current of one amplifier side
* int2 is off in phase 2; the replica draws 2 ibias.
let quiet_from = final_time - 200e-9
meas tran supply_current avg i(vsupply) from=$&quiet_from to=$&final_time
let iq_side_ua = (-supply_current - 2e-6)/2*1e6
echo "iq_side_ua = $&iq_side_ua"
.endc
.end
