* Decision path bench
* The clock generator and quantizer alone. The sum steps at each clk rise through 0 V, +-1 uV and
* +-100 mV against the previous decision; every integrating phase must connect exactly one
* reference, and bs must hold the frozen bit across the clk rise.
.include cells/dsm_clkgen.spice
.include cells/dsm_quant.spice
* Set vntol far below 1 uV so that the +-1 uV sums are resolved.
.option num_threads=1 method=gear reltol=1e-5 vntol=1e-10 abstol=1e-15

* Clock with clk low for 48% of the period, the integrating window's worst duty
.param clk_period = 195.3125n
.param clk_low = {0.48*clk_period}
.param clk_delay = 10n
.param pd_release = 0.5u
.param vcm = 0.8
.param ready_rise = 0.6u

* Supplies, one per block
vsupply_clk vdd_clk 0 {vdd}
vsupply_quant vdd_quant 0 {vdd}

* Clock through 50 ohm with 0.5 ns edges
vclk_source clk_bench 0 PULSE(0 {vdd} {clk_delay} 0.5n 0.5n {clk_period - clk_low - 0.5n} {clk_period})
rclk clk_bench clk 50

* Power-down through 50 ohm, released while clk runs
vpd_source pd_bench 0 PWL(0 {vdd} {pd_release} {vdd} {pd_release + 0.5n} 0)
rpd pd_bench pd 50

* bias_ready through 1 kohm, so that the hold ends before the first checked cycle
vready_source ready_bench 0 PWL(0 0 {ready_rise} 0 {ready_rise + 0.5n} {vdd})
rready ready_bench bias_ready 1k

* Sum nodes through 1 kohm and 0.7 pF, stepped at each clk rise from cycle 6 on
* Cycles 6 to 25: +100m -100m +100m -100m 0 0 +1u -1u +1u 0 -100m +1u +100m -1u -100m +100m,
* then both sum nodes at 0 V for cycles 22 and 23, where the input pair is off and the comparator
* cannot decide, so the bit of cycle 21 must be held; then -100m and 0.
vyp_source yp_bench 0 PWL(0 {vcm} {clk_delay + 6*clk_period} {vcm + (0)/2} 
+ {clk_delay + 6*clk_period + 0.2n} {vcm + (0.1)/2} {clk_delay + 7*clk_period} {vcm + (0.1)/2} 
+ {clk_delay + 7*clk_period + 0.2n} {vcm + (-0.1)/2} {clk_delay + 8*clk_period} {vcm + (-0.1)/2} 
+ {clk_delay + 8*clk_period + 0.2n} {vcm + (0.1)/2} {clk_delay + 9*clk_period} {vcm + (0.1)/2} 
+ {clk_delay + 9*clk_period + 0.2n} {vcm + (-0.1)/2} {clk_delay + 10*clk_period} {vcm + (-0.1)/2} 
+ {clk_delay + 10*clk_period + 0.2n} {vcm + (0)/2} {clk_delay + 11*clk_period} {vcm + (0)/2} 
+ {clk_delay + 11*clk_period + 0.2n} {vcm + (0)/2} {clk_delay + 12*clk_period} {vcm + (0)/2} 
+ {clk_delay + 12*clk_period + 0.2n} {vcm + (1u)/2} {clk_delay + 13*clk_period} {vcm + (1u)/2} 
+ {clk_delay + 13*clk_period + 0.2n} {vcm + (-1u)/2} {clk_delay + 14*clk_period} {vcm + (-1u)/2} 
+ {clk_delay + 14*clk_period + 0.2n} {vcm + (1u)/2} {clk_delay + 15*clk_period} {vcm + (1u)/2} 
+ {clk_delay + 15*clk_period + 0.2n} {vcm + (0)/2} {clk_delay + 16*clk_period} {vcm + (0)/2} 
+ {clk_delay + 16*clk_period + 0.2n} {vcm + (-0.1)/2} {clk_delay + 17*clk_period} {vcm + (-0.1)/2} 
+ {clk_delay + 17*clk_period + 0.2n} {vcm + (1u)/2} {clk_delay + 18*clk_period} {vcm + (1u)/2} 
+ {clk_delay + 18*clk_period + 0.2n} {vcm + (0.1)/2} {clk_delay + 19*clk_period} {vcm + (0.1)/2} 
+ {clk_delay + 19*clk_period + 0.2n} {vcm + (-1u)/2} {clk_delay + 20*clk_period} {vcm + (-1u)/2} 
+ {clk_delay + 20*clk_period + 0.2n} {vcm + (-0.1)/2} {clk_delay + 21*clk_period} {vcm + (-0.1)/2} 
+ {clk_delay + 21*clk_period + 0.2n} {vcm + (0.1)/2} {clk_delay + 22*clk_period} {vcm + (0.1)/2} 
+ {clk_delay + 22*clk_period + 0.2n} {0 + (0)/2} {clk_delay + 23*clk_period} {0 + (0)/2} 
+ {clk_delay + 23*clk_period + 0.2n} {0 + (0)/2} {clk_delay + 24*clk_period} {0 + (0)/2} 
+ {clk_delay + 24*clk_period + 0.2n} {vcm + (-0.1)/2} {clk_delay + 25*clk_period} {vcm + (-0.1)/2} 
+ {clk_delay + 25*clk_period + 0.2n} {vcm + (0)/2})
ryp yp_bench yp 1k
cyp yp 0 0.7p
vyn_source yn_bench 0 PWL(0 {vcm} {clk_delay + 6*clk_period} {vcm - (0)/2} 
+ {clk_delay + 6*clk_period + 0.2n} {vcm - (0.1)/2} {clk_delay + 7*clk_period} {vcm - (0.1)/2} 
+ {clk_delay + 7*clk_period + 0.2n} {vcm - (-0.1)/2} {clk_delay + 8*clk_period} {vcm - (-0.1)/2} 
+ {clk_delay + 8*clk_period + 0.2n} {vcm - (0.1)/2} {clk_delay + 9*clk_period} {vcm - (0.1)/2} 
+ {clk_delay + 9*clk_period + 0.2n} {vcm - (-0.1)/2} {clk_delay + 10*clk_period} {vcm - (-0.1)/2} 
+ {clk_delay + 10*clk_period + 0.2n} {vcm - (0)/2} {clk_delay + 11*clk_period} {vcm - (0)/2} 
+ {clk_delay + 11*clk_period + 0.2n} {vcm - (0)/2} {clk_delay + 12*clk_period} {vcm - (0)/2} 
+ {clk_delay + 12*clk_period + 0.2n} {vcm - (1u)/2} {clk_delay + 13*clk_period} {vcm - (1u)/2} 
+ {clk_delay + 13*clk_period + 0.2n} {vcm - (-1u)/2} {clk_delay + 14*clk_period} {vcm - (-1u)/2} 
+ {clk_delay + 14*clk_period + 0.2n} {vcm - (1u)/2} {clk_delay + 15*clk_period} {vcm - (1u)/2} 
+ {clk_delay + 15*clk_period + 0.2n} {vcm - (0)/2} {clk_delay + 16*clk_period} {vcm - (0)/2} 
+ {clk_delay + 16*clk_period + 0.2n} {vcm - (-0.1)/2} {clk_delay + 17*clk_period} {vcm - (-0.1)/2} 
+ {clk_delay + 17*clk_period + 0.2n} {vcm - (1u)/2} {clk_delay + 18*clk_period} {vcm - (1u)/2} 
+ {clk_delay + 18*clk_period + 0.2n} {vcm - (0.1)/2} {clk_delay + 19*clk_period} {vcm - (0.1)/2} 
+ {clk_delay + 19*clk_period + 0.2n} {vcm - (-1u)/2} {clk_delay + 20*clk_period} {vcm - (-1u)/2} 
+ {clk_delay + 20*clk_period + 0.2n} {vcm - (-0.1)/2} {clk_delay + 21*clk_period} {vcm - (-0.1)/2} 
+ {clk_delay + 21*clk_period + 0.2n} {vcm - (0.1)/2} {clk_delay + 22*clk_period} {vcm - (0.1)/2} 
+ {clk_delay + 22*clk_period + 0.2n} {0 - (0)/2} {clk_delay + 23*clk_period} {0 - (0)/2} 
+ {clk_delay + 23*clk_period + 0.2n} {0 - (0)/2} {clk_delay + 24*clk_period} {0 - (0)/2} 
+ {clk_delay + 24*clk_period + 0.2n} {vcm - (-0.1)/2} {clk_delay + 25*clk_period} {vcm - (-0.1)/2} 
+ {clk_delay + 25*clk_period + 0.2n} {vcm - (0)/2})
ryn yn_bench yn 1k
cyn yn 0 0.7p

* Blocks under test
xclkgen vdd_clk 0 clk pd bias_ready decp decn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ phi2a phi2a_b chop chop_b latch selp selp_b seln seln_b int1_reset dsm_clkgen
xquant vdd_quant 0 yp yn latch pd decp decn bs dsm_quant

* Load phases with the integrators' and sum's gate loads plus 10 fF of wire
* The first integrator's supply switches are on phi2a and phi2a_b and its swap switches on chop and
* chop_b, as the block plan gives; phi2 and phi2_b keep the rest of their load.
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

.save v(vdd_clk) v(clk) v(phi1) v(phi2) v(phi2d) v(phi2a) v(latch) v(selp) v(seln) v(bs) v(yp) v(yn)
+ v(xquant.decided_p) v(xquant.decided_n)
.tran 0.1n 5.3u 0 0.2n

.control
run
echo "progress: transient done, checking cycles 6 to 25"
let vsupply = v(vdd_clk)[0]
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply
let period = 195.3125e-9
let clk_high = 0.52*period
let clk_delay = 10e-9

* Expected bit of each cycle; 2 marks a cycle that may take either bit (0 V or +-1 uV)
compose expected values 1 0 1 0 2 2 2 2 2 2 0 2 1 2 0 1 1 1 0 2
let first = 6
let last = 25
let select_count = 0
let select_bad = 0
let bs_bad = 0
let bit_bad = 0
let held = 0
let changes = 0
let setup_min = 1
let hold_min = 1
let delay_min = 1
let delay_max = 0
let previous_bit = -1
let k = first
while k le last
  * Time clk edges of cycle k
  let t_rise = clk_delay + 0.25e-9 + k*period
  let t_fall = t_rise + clk_high
  let t_next = t_rise + period
  let t_next_fall = t_fall + period
  meas tran prior_phi2a_fall when v(phi2a)=$&half fall=1 td=$&t_rise
  meas tran freeze when v(latch)=$&half fall=1 td=$&t_fall
  meas tran phi2d_rise when v(phi2d)=$&half rise=1 td=$&t_fall
  meas tran phi2_fall when v(phi2)=$&half fall=1 td=$&t_next
  meas tran phi2a_fall when v(phi2a)=$&half fall=1 td=$&t_next
  meas tran phi1_next when v(phi1)=$&half rise=1 td=$&t_next
  * Check selects before, across and after the window
  * A select opens just after phi2a falls, so the other select must stay low from 2 ns after the
  * previous phi2a falls until 2 ns after this one falls, past the comparator's reset.
  let a_start = prior_phi2a_fall + 2e-9
  let b_start = phi2d_rise + 2e-9
  let c_end = phi2a_fall + 2e-9
  meas tran selp_before max v(selp) from=$&a_start to=$&phi2d_rise
  meas tran seln_before max v(seln) from=$&a_start to=$&phi2d_rise
  meas tran selp_max max v(selp) from=$&a_start to=$&c_end
  meas tran seln_max max v(seln) from=$&a_start to=$&c_end
  meas tran selp_min min v(selp) from=$&b_start to=$&phi2_fall
  meas tran seln_min min v(seln) from=$&b_start to=$&phi2_fall
  let quiet_before = (selp_before lt low)*(seln_before lt low)
  let p_on = quiet_before*(selp_min gt high)*(seln_max lt low)
  let n_on = quiet_before*(seln_min gt high)*(selp_max lt low)
  let one_select = p_on + n_on
  * Check the chosen select stays high until phi2a falls and opens before phase 1
  if p_on
    meas tran chosen_fall when v(selp)=$&half fall=1 td=$&phi2d_rise
  else
    meas tran chosen_fall when v(seln)=$&half fall=1 td=$&phi2d_rise
  end
  if chosen_fall lt phi2a_fall
    let one_select = 0
  end
  if chosen_fall gt phi1_next
    let one_select = 0
  end
  if one_select ne 1
    let select_bad = select_bad + 1
    echo "progress: cycle $&k has no single select across its window"
  end
  let select_count = select_count + one_select
  * Check bit against the sum
  let bit = p_on
  meas tran decided_p_at find v(xquant.decided_p) at=$&freeze
  meas tran decided_n_at find v(xquant.decided_n) at=$&freeze
  let undecided = (decided_p_at lt half)*(decided_n_at lt half)
  echo "progress: cycle $&k bit $&bit undecided at freeze $&undecided"
  let want = expected[k - first]
  if want lt 2
    if bit ne want
      let bit_bad = bit_bad + 1
      echo "progress: cycle $&k took bit $&bit against $&want"
    end
  end
  if undecided
    let held = held + 1
    if bit ne previous_bit
      let bit_bad = bit_bad + 1
      echo "progress: cycle $&k undecided but the bit changed"
    end
  end
  * Check bs holds the frozen bit from 10 ns after clk falls to the next clk fall
  let c_start = t_fall + 10e-9
  meas tran bs_min min v(bs) from=$&c_start to=$&t_next_fall
  meas tran bs_max max v(bs) from=$&c_start to=$&t_next_fall
  let bs_high = bs_min gt high
  let bs_low = bs_max lt low
  if (bs_high*bit + bs_low*(1 - bit)) ne 1
    let bs_bad = bs_bad + 1
    echo "progress: cycle $&k bs does not hold bit $&bit"
  end
  * Time bs changes against the clk edges
  if bit ne previous_bit
    if previous_bit ge 0
      meas tran bs_change when v(bs)=$&half cross=1 td=$&t_fall
      let changes = changes + 1
      let setup = t_next - bs_change
      let hold = bs_change - t_rise
      let delay = bs_change - t_fall
      if setup lt setup_min
        let setup_min = setup
      end
      if hold lt hold_min
        let hold_min = hold
      end
      if delay lt delay_min
        let delay_min = delay
      end
      if delay gt delay_max
        let delay_max = delay
      end
    end
  end
  let previous_bit = bit
  let k = k + 1
end

* Report decision path figures
let cycles = last - first + 1
* The undecidable cycles must occur, or the hold path went untested.
let select_ok = (select_bad eq 0)*(bit_bad eq 0)*(held ge 2)
let bs_ok = (bs_bad eq 0)*(changes gt 5)
let bs_setup_ns = setup_min*1e9
let bs_hold_ns = hold_min*1e9
let bs_delay_min_ns = delay_min*1e9
let bs_delay_max_ns = delay_max*1e9
echo "cycles_checked = $&cycles"
echo "select_cycles = $&select_count"
echo "wrong_bits = $&bit_bad"
echo "undecided_held = $&held"
echo "bs_changes = $&changes"
echo "select_ok = $&select_ok"
echo "bs_ok = $&bs_ok"
echo "bs_setup_ns = $&bs_setup_ns"
echo "bs_hold_ns = $&bs_hold_ns"
echo "bs_delay_min_ns = $&bs_delay_min_ns"
echo "bs_delay_max_ns = $&bs_delay_max_ns"
.endc
.end
