* First-integrator steps for the model fit
* The first integrator takes a run of DAC steps at a DC input u among the macro's blocks, each from its
* instance line in cells/dsm_top.spice: the second integrator (reset by int1_reset), the sum and the
* quantizer, which loads the sum and kicks back into it while its own decisions stay on its own nets.
* The selects come through the real clock generator from a fixed-seed pseudo-random decision in every
* cycle, which model/fit.py writes in place of the DECISIONS line below and chooses so that x1 stays
* within about +-0.5 V. clk is high for half the period and x1 is read 0.2 ns before each clk rise, as
* in the chop-states bench. The fit takes each step's gain, leak, offset, decision memory and bend in
* both chop states from the steps, and the settling error of the last step against the amplifier's own
* final value, as the settle bench does.
* Keep u away from 0: there every step is 0.25 FS, x1 takes one set of levels at even readings and
* another at odd ones, in step with chop, and the cube of x1 cannot be told from chop x x1.
* Run the counted cycles at reltol 1e-4, as the chop-states bench: at tt the step terms read the same at
* 1e-5 to within a quarter of their standard errors, in twice the time. The bias wake-up before them
* runs at the configuration's 1e-3 (see the control block).
* Integrate by the trapezoid rule, as the chop-states bench does
* At tt the 150-step run took 38 CPU-minutes with gear and a 1 ns step limit, and more than 30 with gear
* alone.
.option num_threads=1 method=trap reltol=1e-3 trtol=7
* Solve with KLU, which takes about three quarters of the default sparse solver's time on these blocks
.option klu

* Set the run
.param period = 195.3125n
.param high = {0.5*period}
.param warm_cycles = 24
.param cycles = 150
.param hold = 2
.param u = 0.01
.param quiet_cycles = 24
.param select_every = 0
.include benches/integrator_drive.spice

* Drive the decisions through 50 ohm
* model/fit.py replaces the DECISIONS line with vdecp_pattern and vdecn_pattern, PWL sources that are low
* until decision_start and from there hold decp at the decision and decn at its complement, each
* changing 1 ns after the clk fall, where the quantizer changes them, and holding the last one. Without
* them decp and decn stay low, and the fit refuses the decisions it reads.
* DECISIONS
rdecp_pattern decp_pattern decp 50
rdecn_pattern decn_pattern decn 50

* First integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b int1_reset x1p x1n dsm_int1
* Load with the second integrator, the sum and the quantizer
* Cut the quantizer's decp and decn to its own nets: it still loads the sum and kicks back into it.
xint2 vdd 0 x1p x1n vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b int1_reset x2p x2n dsm_int2
xffsum vdd 0 inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ yp yn dsm_ffsum
xquant vdd 0 yp yn latch pd quant_decp quant_decn bs dsm_quant
cbs bs 0 50f

* Mark the times of the counted cycles
vmark_start mark_start 0 {start}
vmark_step mark_step 0 {last_fall}
vmark_end mark_end 0 {end_rise}
vmark_final mark_final 0 {end_rise + 1.5u}
vmark_input mark_input 0 {u}
vmark_cycles mark_cycles 0 {cycles}
vmark_high mark_high 0 {high}
* Mark the end of the bias wake-up, six cycles before the counted ones
* At tt vcm settles within 1 mV twelve cycles after the release, and the change to reltol 1e-4 moves
* it by about 1 mV, which settles within four cycles; six leave a margin for ss.
.param tighten_at = {start - 6*period}
vmark_tighten mark_tighten 0 PWL(0 0 {tighten_at} 0 {tighten_at + 1n} 1)

.save v(vdd) v(x1p) v(x1n) v(chop) v(decp) v(decn) v(inp) v(inn) v(vrefp) v(vrefn) v(mark_start) v(mark_step) v(mark_end) v(mark_final) v(mark_input) v(mark_cycles) v(mark_high) v(mark_tighten)
* Hold the time step to 1 ns
* With the step free, chop missed a change at 1 of 60 readings at tt and 3 at ss (extracted, trap),
* as in the chop-states bench, and the fit refused the run.
.tran {period/8} {end_rise + 1.5u + 10n} 0 1n

.control
echo "model_int1: running the transient"

* Wake the bias at reltol 1e-3, then run the counted cycles at 1e-4
* The wake-up only has to bring the bias to its level. The six cycles at the tighter tolerance before
* the first counted level let the bias settle to it.
stop when v(mark_tighten) > 0.5
run
delete all
option reltol=1e-4
echo "model_int1: reltol 1e-4 from the tightening mark"
resume
let x1 = v(x1p) - v(x1n)
let period = 195.3125e-9
let start_time = v(mark_start)[0]
let cycles = v(mark_cycles)[0]
let high = v(mark_high)[0]
let half = v(vdd)[0]/2

* Read x1 and chop at the end of each phase 2, 0.2 ns before the clk rise
* Count chop's changes too, so that the fit knows whether the chopper runs.
let cycle = 0
let chop_toggles = 0
let chop_before = 0
while cycle le cycles
  let read_time = start_time + cycle*period - 0.2e-9
  meas tran level find x1 at=$&read_time
  meas tran chop_level find v(chop) at=$&read_time
  echo "level_$&cycle = $&level"
  let chop_now = 0
  if chop_level > half
    let chop_now = 1
  end
  echo "chop_$&cycle = $&chop_now"
  if cycle > 0
    if chop_now <> chop_before
      let chop_toggles = chop_toggles + 1
    end
  end
  let chop_before = chop_now
  let cycle = cycle + 1
end
echo "chop_toggles = $&chop_toggles"

* Read each step's decision in the middle of its phase 2
* A cycle with both decisions or neither reads 0, which the fit refuses.
let cycle = 0
while cycle < cycles
  let read_time = start_time + cycle*period + high + (period - high)/2
  meas tran decp_level find v(decp) at=$&read_time
  meas tran decn_level find v(decn) at=$&read_time
  let decision = 0
  if decp_level > half
    let decision = decision + 1
  end
  if decn_level > half
    let decision = decision - 1
  end
  echo "decision_$&cycle = $&decision"
  let cycle = cycle + 1
end

* Read the held step as the settle bench does
let step_time = v(mark_step)[0]
let end_time = v(mark_end)[0]
let final_time = v(mark_final)[0]
meas tran x1_begin find x1 at=$&step_time
meas tran x1_end find x1 at=$&end_time
meas tran x1_final find x1 at=$&final_time
let input_difference = v(inp) - v(inn)
let reference_difference = v(vrefp) - v(vrefn)
meas tran input_v find input_difference at=$&end_time
meas tran reference_v find reference_difference at=$&end_time
echo "x1_begin = $&x1_begin"
echo "x1_end = $&x1_end"
echo "x1_final = $&x1_final"
echo "input_v = $&input_v"
echo "reference_v = $&reference_v"
echo "steps = $&cycles"
.endc
.end
