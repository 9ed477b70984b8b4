* Integrator bench drive
* Phases, bias and references for the integrator benches (step1, step2, settle) from the real blocks:
* dsm_clkgen makes every phase from clk, and dsm_bias makes vbn, vbp, vcasn, vcasp, vcm and vx.
* The including deck sets: period, high (clk high time), warm_cycles (even: clock cycles from before the
* power-down release to the first counted cycle, for the bias to wake), cycles (odd), hold (1 or 2), u,
* select_every (2: decp in even cycles and decn in odd ones, ending on decp; 1: decp in every cycle; 0: the
* including deck drives decp and decn itself, from the times decision_start and decision_width) and
* quiet_cycles (even: cycles from the start with no decision, so no DAC charge reaches the first integrator
* while its bias wakes).
* After the counted cycles the clock stops: hold = 2 stops it low and keeps the phase 2 of the last
* cycle, hold = 1 stops it high and keeps the phase 1 of the last cycle, so a bench reads the amplifier's
* own final value in the same run.

* Time the run
.param edge = 0.5n
.param first_rise = 50n
.param release = 0.1u
.param start = {first_rise + warm_cycles*period}
.param last_rise = {start + (cycles - 1)*period}
.param last_fall = {last_rise + high}
.param end_rise = {start + cycles*period}
.param clk_count = {warm_cycles + cycles - (hold == 1 ? 1 : 0)}

* Drive supply, references, reference current and trim pins
* Name these files without a folder: ngspice finds a nested include beside the file that includes it,
* and the trim search runs its decks from another folder.
.include pin_drivers.spice
.include trim_pins.spice

* Clock through 50 ohm with 0.5 ns edges
* The train runs from before the release, since the release synchronizer needs a clock edge.
vclk_train clk_mid 0 PULSE(0 {vdd} {first_rise} {edge} {edge} {high - edge} {period} {clk_count})
vclk_hold clk_bench clk_mid PWL(0 0 {last_rise} 0 {last_rise + edge} {hold == 1 ? vdd : 0})
rclk clk_bench clk 50

* Stand in for the comparator decisions
* A decision rises 1 ns after clk falls and falls when clk rises again; the last decp holds.
* Start the decisions after the quiet cycles: a DAC step that the first integrator takes while its
* amplifier is still waking leaves x1 at a level that depends on the simulator's tolerance.
* With select_every 0 the trains' 50 ohm resistors open, so that the including deck's own sources drive
* decp and decn alone; ngspice's .if would leave them out, but it breaks the kit's model parameters.
.param decision_start = {first_rise + quiet_cycles*period + high + 1n}
.param decision_width = {period - high - 1n - edge}
.param decision_count = {(warm_cycles + cycles - 1 - quiet_cycles)/max(select_every, 1)}
.param decn_level = {select_every == 2 ? vdd : 0}
.param train_ohms = {select_every > 0 ? 50 : 1e12}
vdecp_train decp_mid 0 PULSE(0 {vdd} {decision_start} {edge} {edge} {decision_width} {max(select_every, 1)*period} {floor(decision_count)})
vdecp_hold decp_bench decp_mid PWL(0 0 {last_fall + 1n} 0 {last_fall + 1n + edge} {hold == 2 ? vdd : 0})
rdecp decp_bench decp {train_ohms}
vdecn decn_bench 0 PULSE(0 {decn_level} {decision_start + period} {edge} {edge} {decision_width} {2*period} {floor(decision_count)})
rdecn decn_bench decn {train_ohms}

* Release power-down with the clock running
vpd_source pd_bench 0 PWL(0 {vdd} {release} {vdd} {release + edge} 0)
rpd pd_bench pd 50

* Make the phases
* The clock generator holds phase 1 after the release until bias_ready has held through a whole clk
* high period; int1_reset marks the hold, and a first integrator that takes it as its reset is
* released at its end, as in the macro.
xclkgen vdd 0 clk pd bias_ready decp decn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ phi2a phi2a_b chop chop_b latch selp selp_b seln seln_b int1_reset dsm_clkgen

* Make the biases and references
xbias vdd 0 iref trim3 trim2 trim1 trim0 pd vrefp vrefn vbn vbp vcasn vcasp vcm vx bias_ready dsm_bias

* Input through 1 kohm
vinp_source inp_bench 0 {(vrefp + vrefn)/2 + u/2}
rinp inp_bench inp 1k
vinn_source inn_bench 0 {(vrefp + vrefn)/2 - u/2}
rinn inn_bench inn 1k
