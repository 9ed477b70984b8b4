* Clock generator and quantizer block bench
.include cells/dsm_clkgen.spice
.include cells/dsm_quant.spice
.option num_threads=1 method=gear reltol=1e-4

* Clock with clk low for 48% of the period, the integrating window's worst duty
.param clk_period = 195.3125n
.param clk_low = {0.48*clk_period}
.param clk_delay = 10n
.param pd_release = 2.1u
.param vcm = 0.8
.param vdiff = 1m
.param sign_flip = 3.5u
.param ready_rise = 2.6u

* Supplies, one per block
vsupply_clk vdd_clk 0 {vdd}
vsupply_quant vdd_quant 0 {vdd}

* Clock through 50 ohm with 0.5 ns edges
vclk_source clk_bench 0 PULSE(0 {vdd} {clk_delay} 0.5n 0.5n {clk_period - clk_low - 0.5n} {clk_period})
rclk clk_bench clk 50

* Power-down through 50 ohm, released while clk runs
vpd_source pd_bench 0 PWL(0 {vdd} {pd_release} {vdd} {pd_release + 0.5n} 0)
rpd pd_bench pd 50

* bias_ready through 1 kohm, rising inside a clk high period after the release
* The hold then sees bias_ready through the next whole clk high and releases at the clk fall after it.
vready_source ready_bench 0 PWL(0 0 {ready_rise} 0 {ready_rise + 0.5n} {vdd})
rready ready_bench bias_ready 1k

* Sum nodes through 1 kohm and 0.7 pF, +1 mV then -1 mV
vyp_source yp_bench 0 PWL(0 {vcm + vdiff/2} {sign_flip} {vcm + vdiff/2} {sign_flip + 1n} {vcm - vdiff/2})
ryp yp_bench yp 1k
cyp yp 0 0.7p
vyn_source yn_bench 0 PWL(0 {vcm - vdiff/2} {sign_flip} {vcm - vdiff/2} {sign_flip + 1n} {vcm + vdiff/2})
ryn yn_bench yn 1k
cyn yn 0 0.7p

* Blocks under test
xclkgen vdd_clk 0 clk pd bias_ready decp decn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ phi2a phi2a_b chop chop_b latch selp selp_b seln seln_b int1_reset dsm_clkgen
xquant vdd_quant 0 yp yn latch pd decp decn bs dsm_quant

* Load phases with the integrators' and sum's gate loads plus 10 fF of wire
* The quantizer in this bench loads latch, so latch carries wire only. The first integrator's supply
* switches are on phi2a and phi2a_b and its swap switches on chop and chop_b, as the block plan gives;
* phi2 and phi2_b keep the rest of their load. The lighter phi2 load shortens the gap and the window.
cphi1 phi1 0 126f
cphi1_b phi1_b 0 98f
cphi1d phi1d 0 89f
cphi1d_b phi1d_b 0 140f
cphi2 phi2 0 126f
cphi2_b phi2_b 0 110f
cphi2a phi2a 0 115f
cphi2a_b phi2a_b 0 120f
cchop chop 0 110f
cchop_b chop_b 0 110f
cint1_reset int1_reset 0 20f
cphi2d phi2d 0 85f
cphi2d_b phi2d_b 0 115f
cselp selp 0 24f
cselp_b selp_b 0 94f
cseln seln 0 24f
cseln_b seln_b 0 94f
clatch latch 0 10f
cbs bs 0 50f
cdecp decp 0 5f
cdecn decn 0 5f

.save v(vdd_clk) v(clk) v(pd) v(phi1) v(phi1_b) v(phi1d) v(phi1d_b) v(phi2) v(phi2_b) v(phi2d) v(phi2d_b)
+ v(phi2a) v(phi2a_b) v(chop) v(chop_b) v(int1_reset) v(bias_ready) v(yp) v(yn) v(latch) v(decp) v(decn) v(selp) v(seln) v(bs) i(vsupply_clk) i(vsupply_quant)
+ v(xquant.decided_p) v(xquant.decided_n)
.tran 0.1n 4u 0 0.5n

.control
run
echo "progress: transient done, measuring"
let half = v(vdd_clk)[0]/2
let period = 195.3125e-9
let clk_high = 0.52*period

* Average power-down current over eight cycles with clk running
meas tran pd_clk_avg avg i(vsupply_clk) from=390.625n to=1953.125n
meas tran pd_quant_avg avg i(vsupply_quant) from=390.625n to=1953.125n
let pd_clkgen_ua = -pd_clk_avg*1e6
let pd_quant_ua = -pd_quant_avg*1e6
let pd_current_ua = pd_clkgen_ua + pd_quant_ua
echo "pd_clkgen_ua = $&pd_clkgen_ua"
echo "pd_quant_ua = $&pd_quant_ua"
echo "pd_current_ua = $&pd_current_ua"

* Check outputs in power-down
meas tran pd_phi1 find v(phi1) at=1.9u
meas tran pd_phi2 find v(phi2) at=1.9u
meas tran pd_phi1d find v(phi1d) at=1.9u
meas tran pd_phi2d find v(phi2d) at=1.9u
meas tran pd_latch find v(latch) at=1.9u
meas tran pd_selp find v(selp) at=1.9u
meas tran pd_seln find v(seln) at=1.9u
meas tran pd_phi1_b find v(phi1_b) at=1.9u
meas tran pd_phi2_b find v(phi2_b) at=1.9u
meas tran pd_phi1d_b find v(phi1d_b) at=1.9u
meas tran pd_phi2d_b find v(phi2d_b) at=1.9u
meas tran pd_bs find v(bs) at=1.9u
meas tran pd_phi2a find v(phi2a) at=1.9u
meas tran pd_phi2a_b find v(phi2a_b) at=1.9u
meas tran pd_chop find v(chop) at=1.9u
meas tran pd_chop_b find v(chop_b) at=1.9u
meas tran pd_int1_reset find v(int1_reset) at=1.9u
let low = 0.1
let high = 2*half - 0.1
let pd_low_ok = (pd_phi1 lt low)*(pd_phi2 lt low)*(pd_phi1d lt low)*(pd_phi2d lt low)*(pd_latch lt low)*(pd_selp lt low)*(pd_seln lt low)*(pd_bs lt low)*(pd_phi2a lt low)*(pd_chop lt low)
let pd_high_ok = (pd_phi1_b gt high)*(pd_phi2_b gt high)*(pd_phi1d_b gt high)*(pd_phi2d_b gt high)*(pd_phi2a_b gt high)*(pd_chop_b gt high)*(pd_int1_reset gt high)
let pd_state_ok = pd_low_ok*pd_high_ok
echo "pd_state_ok = $&pd_state_ok"

* Check the hold after release
* From the release to bias_ready, and through the next whole clk high, phi1 and phi1d stay high and
* phase 2, phi2a, the selects, latch and chop stay low; int1_reset then falls at the clk fall.
let ready_time = 2.6e-6
let hold_start = 2.1e-6 + 10e-9
meas tran ready_clk_fall when v(clk)=$&half fall=1 td=$&ready_time
meas tran release_clk_fall when v(clk)=$&half fall=1 td=ready_clk_fall
meas tran int1_reset_fall when v(int1_reset)=$&half fall=1 td=2.1u
let hold_end = release_clk_fall - 1e-9
meas tran hold_phi1_min min v(phi1) from=$&hold_start to=$&hold_end
meas tran hold_phi1d_min min v(phi1d) from=$&hold_start to=$&hold_end
meas tran hold_phi2_max max v(phi2) from=$&hold_start to=$&hold_end
meas tran hold_phi2a_max max v(phi2a) from=$&hold_start to=$&hold_end
meas tran hold_selp_max max v(selp) from=$&hold_start to=$&hold_end
meas tran hold_seln_max max v(seln) from=$&hold_start to=$&hold_end
meas tran hold_latch_max max v(latch) from=$&hold_start to=$&hold_end
meas tran hold_chop_max max v(chop) from=$&hold_start to=$&hold_end
meas tran hold_reset_min min v(int1_reset) from=$&hold_start to=$&hold_end
let hold_high_ok = (hold_phi1_min gt high)*(hold_phi1d_min gt high)*(hold_reset_min gt high)
let hold_low_ok = (hold_phi2_max lt low)*(hold_phi2a_max lt low)*(hold_selp_max lt low)*(hold_seln_max lt low)*(hold_latch_max lt low)*(hold_chop_max lt low)
let release_ns = (int1_reset_fall - release_clk_fall)*1e9
let hold_ok = hold_high_ok*hold_low_ok*(release_ns gt 0)*(release_ns lt 5)
echo "release_after_clk_fall_ns = $&release_ns"
echo "hold_ok = $&hold_ok"

* Measure the first phase 2 after the release
meas tran first_phi2_rise when v(phi2)=$&half rise=1 td=release_clk_fall
meas tran first_phi2_fall when v(phi2)=$&half fall=1 td=first_phi2_rise
meas tran first_phi1_rise when v(phi1)=$&half rise=1 td=first_phi2_fall
let first_phi2_ns = (first_phi2_fall - first_phi2_rise)*1e9
let first_phi2_start_ns = (first_phi2_rise - release_clk_fall)*1e9
echo "first_phi2_ns = $&first_phi2_ns"
echo "first_phi2_start_ns = $&first_phi2_start_ns"

* Time cycle 16 at +1 mV
let t_start = 10e-9 + 16*period - 2e-9
meas tran clk_rise when v(clk)=$&half rise=1 td=$&t_start
meas tran clk_fall when v(clk)=$&half fall=1 td=$&t_start
meas tran phi1_rise when v(phi1)=$&half rise=1 td=$&t_start
meas tran phi1_fall when v(phi1)=$&half fall=1 td=$&t_start
meas tran phi1_b_fall when v(phi1_b)=$&half fall=1 td=$&t_start
meas tran phi1_b_rise when v(phi1_b)=$&half rise=1 td=$&t_start
meas tran phi1d_rise when v(phi1d)=$&half rise=1 td=$&t_start
meas tran phi1d_fall when v(phi1d)=$&half fall=1 td=$&t_start
meas tran phi1d_b_fall when v(phi1d_b)=$&half fall=1 td=$&t_start
meas tran phi1d_b_rise when v(phi1d_b)=$&half rise=1 td=$&t_start
meas tran latch_rise when v(latch)=$&half rise=1 td=clk_fall
meas tran decided_p_rise when v(xquant.decided_p)=$&half rise=1 td=clk_fall
meas tran phi2_rise when v(phi2)=$&half rise=1 td=clk_fall
meas tran phi2_b_fall when v(phi2_b)=$&half fall=1 td=clk_fall
meas tran phi2d_rise when v(phi2d)=$&half rise=1 td=clk_fall
meas tran phi2d_b_fall when v(phi2d_b)=$&half fall=1 td=clk_fall
meas tran selp_rise when v(selp)=$&half rise=1 td=clk_fall
meas tran phi2_fall when v(phi2)=$&half fall=1 td=clk_fall
meas tran phi2_b_rise when v(phi2_b)=$&half rise=1 td=clk_fall
meas tran phi2d_fall when v(phi2d)=$&half fall=1 td=clk_fall
meas tran phi2d_b_rise when v(phi2d_b)=$&half rise=1 td=clk_fall
meas tran selp_fall when v(selp)=$&half fall=1 td=clk_fall
meas tran latch_fall when v(latch)=$&half fall=1 td=latch_rise
meas tran phi1_next when v(phi1)=$&half rise=1 td=clk_fall
meas tran phi2a_rise when v(phi2a)=$&half rise=1 td=clk_fall
meas tran phi2a_b_fall when v(phi2a_b)=$&half fall=1 td=clk_fall
meas tran phi2a_fall when v(phi2a)=$&half fall=1 td=phi2d_fall
meas tran phi2a_b_rise when v(phi2a_b)=$&half rise=1 td=phi2d_fall
meas tran chop_toggle when v(chop)=$&half cross=1 td=phi1_next
meas tran phi1_next_fall when v(phi1)=$&half fall=1 td=phi1_next
let clk_next = clk_rise + period

* Report phase edges against clk
let phi1_rise_ns = (phi1_rise - clk_rise)*1e9
let phi1_fall_ns = (phi1_fall - clk_fall)*1e9
let phi1d_rise_ns = (phi1d_rise - clk_rise)*1e9
let phi1d_fall_ns = (phi1d_fall - clk_fall)*1e9
let phi2_rise_ns = (phi2_rise - clk_fall)*1e9
let phi2_fall_ns = (phi2_fall - clk_next)*1e9
let phi2d_rise_ns = (phi2d_rise - clk_fall)*1e9
let phi2d_fall_ns = (phi2d_fall - clk_next)*1e9
let latch_rise_ns = (latch_rise - clk_fall)*1e9
let latch_fall_ns = (latch_fall - clk_fall)*1e9
let selp_rise_ns = (selp_rise - clk_fall)*1e9
let selp_fall_ns = (selp_fall - clk_next)*1e9
echo "phi1_rise_ns = $&phi1_rise_ns"
echo "phi1_fall_ns = $&phi1_fall_ns"
echo "phi1d_rise_ns = $&phi1d_rise_ns"
echo "phi1d_fall_ns = $&phi1d_fall_ns"
echo "phi2_rise_ns = $&phi2_rise_ns"
echo "phi2_fall_ns = $&phi2_fall_ns"
echo "phi2d_rise_ns = $&phi2d_rise_ns"
echo "phi2d_fall_ns = $&phi2d_fall_ns"
echo "latch_rise_ns = $&latch_rise_ns"
echo "latch_fall_ns = $&latch_fall_ns"
echo "selp_rise_ns = $&selp_rise_ns"
echo "selp_fall_ns = $&selp_fall_ns"

* Report skew of each inverted phase
let skew_phi1_b_ns = (phi1_b_rise - phi1_fall)*1e9
let skew_phi1d_b_ns = (phi1d_b_rise - phi1d_fall)*1e9
let skew_phi2_b_ns = (phi2_b_fall - phi2_rise)*1e9
let skew_phi2d_b_ns = (phi2d_b_fall - phi2d_rise)*1e9
echo "skew_phi1_b_ns = $&skew_phi1_b_ns"
echo "skew_phi1d_b_ns = $&skew_phi1d_b_ns"
echo "skew_phi2_b_ns = $&skew_phi2_b_ns"
echo "skew_phi2d_b_ns = $&skew_phi2d_b_ns"

* Report non-overlap gaps
let gap12 = (phi2_rise - phi1_fall)*1e9
let gap21 = (phi1_next - phi2_fall)*1e9
let gap_ns = (gap12 + gap21 - abs(gap12 - gap21))/2
let phi1d_off = (phi1d_fall + phi1d_b_rise + abs(phi1d_fall - phi1d_b_rise))/2
let gapd12 = (phi2_rise - phi1d_off)*1e9
let phi2d_off = (phi2d_fall + phi2d_b_rise + abs(phi2d_fall - phi2d_b_rise))/2
let gapd21 = (phi1_next - phi2d_off)*1e9
let delayed_gap_ns = (gapd12 + gapd21 - abs(gapd12 - gapd21))/2
echo "gap_ns = $&gap_ns"
echo "delayed_gap_ns = $&delayed_gap_ns"

* Report the first amplifier's supply phase and the selects' opening against it
* phi2a rises with phi2 and no later than phi2d; it falls well after phi2d, and the selects
* open after it, before phase 1 starts.
let phi2a_rise_ns = (phi2a_rise - phi2_rise)*1e9
let phi2a_lead_ns = (phi2d_rise - phi2a_rise)*1e9
let phi2a_delay_ns = (phi2a_fall - phi2d_fall)*1e9
let phi2a_b_delay_ns = (phi2a_b_rise - phi2d_fall)*1e9
let select_open_ns = (selp_fall - phi2a_fall)*1e9
let phi1_after_phi2a_ns = (phi1_next - phi2a_fall)*1e9
let phi1_after_select_ns = (phi1_next - selp_fall)*1e9
let phase1_ns = (phi1_next_fall - phi1_next)*1e9
echo "phi2a_rise_ns = $&phi2a_rise_ns"
echo "phi2a_lead_ns = $&phi2a_lead_ns"
echo "phi2a_delay_ns = $&phi2a_delay_ns"
echo "phi2a_b_delay_ns = $&phi2a_b_delay_ns"
echo "select_open_ns = $&select_open_ns"
echo "phi1_after_phi2a_ns = $&phi1_after_phi2a_ns"
echo "phi1_after_select_ns = $&phi1_after_select_ns"
echo "phase1_ns = $&phase1_ns"

* Report the chopper's toggle inside phase 1
let chop_delay_ns = (chop_toggle - phi1_next)*1e9
let chop_before_fall_ns = (phi1_next_fall - chop_toggle)*1e9
echo "chop_delay_ns = $&chop_delay_ns"
echo "chop_before_fall_ns = $&chop_before_fall_ns"

* Check chop alternates once a cycle, sampled in each phase 2 of cycles 15 to 19
let chop_ok = 1
let k = 15
let previous_chop = -1
while k le 19
  let t_sample = 10e-9 + k*period + clk_high + 40e-9
  meas tran chop_sample find v(chop) at=$&t_sample
  let chop_bit = chop_sample gt half
  if (chop_sample gt low)*(chop_sample lt high)
    let chop_ok = 0
  end
  if chop_bit eq previous_chop
    let chop_ok = 0
  end
  let previous_chop = chop_bit
  let k = k + 1
end
echo "chop_ok = $&chop_ok"

* Report integrating window, select to phi2 opening
let window_ns = (phi2_fall - selp_rise)*1e9
echo "window_ns = $&window_ns"

* Report comparator decision at +1 mV against the freeze
* The freeze is latch falling; the bit stays 1 here, so the comparator's own output is timed.
let decide_p_ns = (decided_p_rise - latch_rise)*1e9
let margin_p_ns = (latch_fall - decided_p_rise)*1e9
let freeze_to_phi2d_ns = (phi2d_rise - latch_fall)*1e9
echo "freeze_to_phi2d_ns = $&freeze_to_phi2d_ns"

* Time cycle 18, the first decision at -1 mV
let t_start = 10e-9 + 18*period - 2e-9
meas tran clk_fall_n when v(clk)=$&half fall=1 td=$&t_start
meas tran latch_rise_n when v(latch)=$&half rise=1 td=clk_fall_n
meas tran decided_n_rise when v(xquant.decided_n)=$&half rise=1 td=clk_fall_n
meas tran decn_rise when v(decn)=$&half rise=1 td=clk_fall_n
meas tran latch_fall_n when v(latch)=$&half fall=1 td=latch_rise_n
meas tran bs_fall when v(bs)=$&half fall=1 td=clk_fall_n
* The bit flips from 1 to 0 here, so the frozen decn is timed against the freeze.
let decide_n_ns = (decided_n_rise - latch_rise_n)*1e9
let margin_n_ns = (latch_fall_n - decn_rise)*1e9
let decide_ns = (decide_p_ns + decide_n_ns + abs(decide_p_ns - decide_n_ns))/2
let decision_margin_ns = (margin_p_ns + margin_n_ns - abs(margin_p_ns - margin_n_ns))/2
let bs_delay_ns = (bs_fall - clk_fall_n)*1e9
echo "decide_ns = $&decide_ns"
echo "decision_margin_ns = $&decision_margin_ns"
echo "bs_delay_ns = $&bs_delay_ns"

* Sample bs at the start and end of phase 1
let t_a = 10e-9 + 17*period + 1e-9
let t_b = 10e-9 + 17*period + clk_high - 1e-9
let t_c = 10e-9 + 19*period + 1e-9
let t_d = 10e-9 + 19*period + clk_high - 1e-9
meas tran bs_a find v(bs) at=$&t_a
meas tran bs_b find v(bs) at=$&t_b
meas tran bs_c find v(bs) at=$&t_c
meas tran bs_d find v(bs) at=$&t_d
meas tran bs_max_c max v(bs) from=$&t_c to=$&t_d
meas tran bs_min_a min v(bs) from=$&t_a to=$&t_b
let bs_ok = (bs_min_a gt 1.5*half) * (bs_max_c lt 0.5*half)
echo "bs_ok = $&bs_ok"

* Report kickback on the sum nodes
let sum_difference = v(yp) - v(yn)
let t_a = 10e-9 + 16*period
let t_b = 10e-9 + 17*period
meas tran sum_max max sum_difference from=$&t_a to=$&t_b
meas tran sum_min min sum_difference from=$&t_a to=$&t_b
let kickback_mv = (sum_max - sum_min)*1e3
echo "kickback_mv = $&kickback_mv"

* Average active current over four cycles
let t_a = 10e-9 + 13*period
let t_b = 10e-9 + 17*period
meas tran act_clk_avg avg i(vsupply_clk) from=$&t_a to=$&t_b
meas tran act_quant_avg avg i(vsupply_quant) from=$&t_a to=$&t_b
let active_clkgen_ua = -act_clk_avg*1e6
let active_quant_ua = -act_quant_avg*1e6
echo "active_clkgen_ua = $&active_clkgen_ua"
echo "active_quant_ua = $&active_quant_ua"
.endc
.end
