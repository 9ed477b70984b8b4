* First-integrator settling error
* The first integrator integrates a full DAC step (u = 0, selp after seln) with its real loads: the second
* integrator's Cs2 and the feedforward sum's Cf1 path. Phases come from dsm_clkgen with clk low for 48% of
* the period, and the biases from dsm_bias at the corner's trim code. The clock stops low in the last
* phase 2, so the amplifier's own final value is read 1.5 us later in the same run.
.option num_threads=1 method=gear reltol=1e-4

* Set the run
.param period = 195.3125n
.param high = {0.52*period}
.param warm_cycles = 24
.param cycles = 7
.param hold = 2
.param u = 0
.param select_every = 2
.include benches/integrator_drive.spice

* First integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b selp selp_b seln seln_b pd x1p x1n dsm_int1
* Load with the second integrator and the sum
xint2 vdd 0 x1p x1n vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b pd x2p x2n dsm_int2
xffsum vdd 0 inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ yp yn dsm_ffsum

* Mark the times of the last cycle
* x1 is read before the step at the last clk fall, at the end of a normal phase 2 (the clk rise that
* does not come) and 1.5 us later.
.param final_at = {end_rise + 1.5u}
vmark_step mark_step 0 {last_fall}
vmark_end mark_end 0 {end_rise}
vmark_final mark_final 0 {final_at}
vmark_warm mark_warm 0 {start - 1n}

.save v(x1p) v(x1n) v(xint1.virtual_p) v(xint1.virtual_n) v(mark_step) v(mark_end) v(mark_final) v(mark_warm)
+ v(xint1.footer_p) v(xint1.ncascode_p) v(xint1.pcascode_p) v(xint1.header_p) v(vdd)
+ @m.xint1.xmn_p.msky130_fd_pr__nfet_01v8[id] @m.xint1.xmn_n.msky130_fd_pr__nfet_01v8[id]
.tran 1n {final_at + 10n}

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

* Estimate the loop gain from the residual at the virtual ground
* The circuit is symmetric, so the differential residual is x1 over the amplifier gain.
* beta = Ci1/(Ci1 + Cs1 + 2 Ccm + level shift and parasitics) is about 4.8/7.3 pF.
let amp_gain_db = 20*log10(abs(x1_final/residual_final))
let loop_gain_db = amp_gain_db + 20*log10(4.8/7.3)
echo "amp_gain_db = $&amp_gain_db"
echo "loop_gain_db = $&loop_gain_db"

* Report the quiescent current of each amplifier side
let quiet_from = final_time - 200e-9
meas tran current_p avg @m.xint1.xmn_p.msky130_fd_pr__nfet_01v8[id] from=$&quiet_from to=$&final_time
meas tran current_n avg @m.xint1.xmn_n.msky130_fd_pr__nfet_01v8[id] from=$&quiet_from to=$&final_time
let iq_p_ua = current_p*1e6
let iq_n_ua = current_n*1e6
* Check that the bias has woken by the end of the phase 2 before the counted cycles
let warm_time = v(mark_warm)[0]
meas tran current_warm find @m.xint1.xmn_p.msky130_fd_pr__nfet_01v8[id] at=$&warm_time
meas tran current_last find @m.xint1.xmn_p.msky130_fd_pr__nfet_01v8[id] at=$&end_time
let warm_ratio = current_warm/current_last
echo "warm_ratio = $&warm_ratio"
echo "iq_p_ua = $&iq_p_ua"
echo "iq_n_ua = $&iq_n_ua"

* Report the drain margins of the p side at the held end
let mn_vds = v(xint1.ncascode_p) - v(xint1.footer_p)
let mnc_vds = v(x1p) - v(xint1.ncascode_p)
let mpc_vsd = v(xint1.pcascode_p) - v(x1p)
let mp_vsd = v(xint1.header_p) - v(xint1.pcascode_p)
meas tran mn_vds_final find mn_vds at=$&final_time
meas tran mnc_vds_final find mnc_vds at=$&final_time
meas tran mpc_vsd_final find mpc_vsd at=$&final_time
meas tran mp_vsd_final find mp_vsd at=$&final_time
.endc
.end
