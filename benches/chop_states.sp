* First integrator in each chop state, whole macro
* The blocks of the macro, each from its instance line in cells/dsm_top.spice, with the quantizer's
* decision replaced by a fixed-seed pseudo-random bit forced on decp and decn, the clock generator's
* decision inputs. benches/chop_states.py writes the bits (benches/chop_states_decisions.spice) so
* that x1 stays within +-0.5 V, and after the run it fits each x1 step on the decision, offset, drift,
* chop, chop x decision, x1, chop x x1 and the previous decision, and prints the gain and leak of each
* chop state. make chop-states runs it; no row reads it.
* Read its chop x x1 with care: at u = 0 every step is 0.25 FS, so x1 sits on one set of levels while
* chop is high and on another while it is low, and a leak that bends with x1 reads as chop x x1.

* Tighten the tolerance
* Run at reltol 1e-4, as the design review did: the chop states differ by a few hundred uV a step.
.option num_threads=1 method=trap reltol=1e-4 trtol=7
* Solve with KLU, as the dc bench does
.option klu

* Set the run
* The first forced decision comes in the phase 2 that starts at the clk fall of cycle first_cycle,
* 67 cycles after the release: the wake-up reads up to 11.2 us at ff.
.param clk_period = 195.3125n
.param clk_low = {clk_period/2}
.param clk_delay = {clk_period/2}
.param pd_release = 1u
.param vin_cm = {(vrefp + vrefn)/2}
.param first_cycle = 72
.param steps = 150
.param edge = 0.5n
.param decision_start = {first_cycle*clk_period + 1n}

* Drive the supply, references, reference current and trim pins as every bench does
.include benches/pin_drivers.spice
.include benches/trim_pins.spice

* Clock through 50 ohm with 0.5 ns edges, rising at (k + 0.5) clk_period
vclk_source clk_bench 0 PULSE(0 {vdd} {clk_delay} 0.5n 0.5n {clk_period - clk_low - 0.5n} {clk_period})
rclk clk_bench clk 50

* Release power-down at pd_release
vpd_source pd_bench 0 PWL(0 {vdd} {pd_release} {vdd} {pd_release + 0.5n} 0)
rpd pd_bench pd 50

* Hold the input at zero through 1 kohm
vinp_source inp_bench 0 {vin_cm}
rinp inp_bench inp 1k
vinn_source inn_bench 0 {vin_cm}
rinn inn_bench inn 1k

* Force the decisions through 50 ohm
* decp and decn are low until decision_start, so no DAC charge reaches the first integrator while it
* wakes; from there decp is the bit and decn its complement, each changing 1 ns after the clk fall, in
* the latch window where the quantizer changes them.
.include benches/chop_states_decisions.spice
rdecp_force decp_force decp 50
rdecn_force decn_force decn 50

* Bias and references
xbias vdd 0 iref trim3 trim2 trim1 trim0 pd vrefp vrefn vbn vbp vcasn vcasp vcm vx bias_ready dsm_bias

* Clock phases
xclkgen vdd 0 clk pd bias_ready decp decn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ phi2a phi2a_b chop chop_b latch selp selp_b seln seln_b int1_reset dsm_clkgen

* First integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b int1_reset x1p x1n dsm_int1

* Second integrator
xint2 vdd 0 x1p x1n vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b int1_reset x2p x2n dsm_int2

* Feedforward sum
xffsum vdd 0 inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ yp yn dsm_ffsum

* Quantizer, its decision left on its own nets
* It still loads the sum and kicks back into it; only its decp and decn are cut from the clock generator.
xquant vdd 0 yp yn latch pd quant_decp quant_decn bs dsm_quant
cbs bs 0 50f

* Bring the run into the control section
.csparam chop_states_period = {clk_period}
.csparam chop_states_first = {first_cycle}
.csparam chop_states_steps = {steps}

.save v(vdd) v(x1p) v(x1n) v(chop) v(decp) v(decn) v(vrefp) v(vrefn) v(inp) v(inn) v(clk) v(phi1) v(phi2)
+ v(int1_reset) v(xclkgen.chop_clock)
* Hold the time step to 1 ns
* Without a maximum step ngspice took 2 ns to 3.5 ns steps early in phase 1 at ss, chop toggled twice
* there in some cycles, and the residual was 280 uV a step against 47 uV with the limit.
.tran {clk_period/8} {(first_cycle + steps + 1)*clk_period} 0 1n

.control
echo "progress: chop_states running the transient"
run
echo "progress: chop_states reading x1, chop and the decisions"

* Keep the clock and chopper waveforms for a look at any cycle the post script refuses
write chop_states.raw v(x1p) v(x1n) v(chop) v(decp) v(decn) v(clk) v(phi1) v(phi2) v(int1_reset) v(xclkgen.chop_clock)
let x1 = v(x1p) - v(x1n)
let period = chop_states_period
let first = chop_states_first
let steps = chop_states_steps

* Read x1 and chop 0.2 ns before each clk rise, and the decision and chop in the middle of phase 2
* Reading k ends the phase 2 before decision k; decisions are read for k < steps only, and chop in
* the middle of the phase 2 that ends at reading k for k > 0.
* Each line is 'reading k x1 chop decp decn chop_middle' and not a figure: the post script checks and
* fits them.
let cycle = 0
while cycle le steps
  let read_time = (first + cycle - 0.5)*period - 0.2e-9
  let decision_time = (first + cycle + 0.25)*period
  meas tran level find x1 at=$&read_time
  meas tran chop_level find v(chop) at=$&read_time
  if cycle > 0
    let middle_time = (first + cycle - 0.75)*period
    meas tran chop_middle find v(chop) at=$&middle_time
  else
    let chop_middle = chop_level
  end
  if cycle < steps
    meas tran decp_level find v(decp) at=$&decision_time
    meas tran decn_level find v(decn) at=$&decision_time
  else
    let decp_level = 0
    let decn_level = 0
  end
  echo "reading $&cycle $&level $&chop_level $&decp_level $&decn_level $&chop_middle"
  let cycle = cycle + 1
end

* Report supply, full scale and input at the last reading
let last_time = (first + steps - 0.5)*period - 0.2e-9
let reference_difference = v(vrefp) - v(vrefn)
let input_difference = v(inp) - v(inn)
meas tran reference_reading find reference_difference at=$&last_time
meas tran input_reading find input_difference at=$&last_time
let supply_v = v(vdd)[0]
echo "supply_v = $&supply_v"
echo "full_scale_v = $&reference_reading"
echo "input_v = $&input_reading"
echo "progress: chop_states readings done"
.endc
.end
