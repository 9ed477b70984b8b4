* Clock stop bench
* The clock generator and quantizer alone. After the release clk runs for 20 cycles, stops low for
* 5120 periods (1 ms), and runs again on the same period grid. The bench prints how far each node of
* the release synchronizer, the comparator clock, the phi2a delay and the chopper moves during the
* stop, and phases_whole: 1 when every phase of the six cycles after the stop is whole and in order.
.include cells/dsm_clkgen.spice
.include cells/dsm_quant.spice
.option num_threads=1 method=gear reltol=1e-4

* Clock with clk low for 48% of the period, the integrating window's worst duty
.param clk_period = 195.3125n
.param clk_low = {0.48*clk_period}
.param clk_high = {clk_period - clk_low}
.param clk_delay = 10n
.param pd_release = 0.5u
.param ready_rise = 0.6u
.param run_cycles = 20
.param stop_cycles = 5120
.param resume = {clk_delay + (run_cycles + stop_cycles)*clk_period}
.param vcm = 0.8
.param vdiff = 10m

* Supplies, one per block
vsupply_clk vdd_clk 0 {vdd}
vsupply_quant vdd_quant 0 {vdd}

* Clock through 50 ohm with 0.5 ns edges, stopped low between two trains
vclk_run clk_mid 0 PULSE(0 {vdd} {clk_delay} 0.5n 0.5n {clk_high - 0.5n} {clk_period} {run_cycles})
vclk_resume clk_bench clk_mid PULSE(0 {vdd} {resume} 0.5n 0.5n {clk_high - 0.5n} {clk_period} 8)
rclk clk_bench clk 50

* Limit the time step to 0.45 ns while clk runs
* The transient allows steps of a clock period so that the stop runs quickly, but steps of 20 to 50 ns
* across the running cycles flipped the quantizer's bit latch at ss. Each pulse of these sources puts
* a breakpoint at least every 0.45 ns through the running cycles, close to the clkq bench's 0.5 ns
* step limit; a pulse with no width sets no breakpoints.
.param run_steps = {ceil((clk_delay + (run_cycles + 1)*clk_period)/1n)}
vstep_run step_run 0 PULSE(0 1 0 0.45n 0.45n 0.1n 1n {run_steps})
rstep_run step_run 0 1meg
vstep_resume step_resume 0 PULSE(0 1 {resume - 10n} 0.45n 0.45n 0.1n 1n {ceil(8*clk_period/1n) + 10})
rstep_resume step_resume 0 1meg

* Power-down through 50 ohm, released while clk runs
vpd_source pd_bench 0 PWL(0 {vdd} {pd_release} {vdd} {pd_release + 0.5n} 0)
rpd pd_bench pd 50

* bias_ready through 1 kohm, soon after the release
vready_source ready_bench 0 PWL(0 0 {ready_rise} 0 {ready_rise + 0.5n} {vdd})
rready ready_bench bias_ready 1k

* Sum nodes through 1 kohm and 0.7 pF at +10 mV
vyp_source yp_bench 0 {vcm + vdiff/2}
ryp yp_bench yp 1k
cyp yp 0 0.7p
vyn_source yn_bench 0 {vcm - vdiff/2}
ryn yn_bench yn 1k
cyn yn 0 0.7p

* Blocks under test
xclkgen vdd_clk 0 clk pd bias_ready decp decn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ phi2a phi2a_b chop chop_b latch selp selp_b seln seln_b int1_reset dsm_clkgen
xquant vdd_quant 0 yp yn latch pd decp decn bs dsm_quant

* Load phases as the clkq bench does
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

.save v(vdd_clk) v(clk) v(phi1) v(phi1d) v(phi2) v(phi2d) v(phi2a) v(selp) v(seln) v(chop) v(latch)
+ v(int1_reset) v(bs)
+ v(xclkgen.armed_b) v(xclkgen.seen_b) v(xclkgen.run_b) v(xclkgen.phase2a_delay)
+ v(xclkgen.chop_master) v(xclkgen.chop_slave) v(xclkgen.latch_keep_b)
.tran 0.1n {resume + 7*clk_period} 0 {clk_period}

.control
run
echo "progress: transient done, measuring the stop"
let vsupply = v(vdd_clk)[0]
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply
let period = 195.3125e-9
let clk_high = 0.52*period
let stop_start = 10e-9 + 19*period + clk_high + 50e-9
let resume = 10e-9 + 5140*period
let stop_end = resume - 400e-9

* Report drift of each held node over the stop, mV
* Each node is compared with its value 50 ns after the last clk fall before the stop; the window
* ends two time steps before the clk resumes, since a measure reads the step after its end.
meas tran armed_start find v(xclkgen.armed_b) at=stop_start
meas tran armed_max max v(xclkgen.armed_b) from=stop_start to=stop_end
meas tran armed_min min v(xclkgen.armed_b) from=stop_start to=stop_end
let drift_armed_b_mv = 1e3*((armed_max - armed_start) + (armed_start - armed_min) + abs((armed_max - armed_start) - (armed_start - armed_min)))/2
meas tran seen_start find v(xclkgen.seen_b) at=stop_start
meas tran seen_max max v(xclkgen.seen_b) from=stop_start to=stop_end
meas tran seen_min min v(xclkgen.seen_b) from=stop_start to=stop_end
let drift_seen_b_mv = 1e3*((seen_max - seen_start) + (seen_start - seen_min) + abs((seen_max - seen_start) - (seen_start - seen_min)))/2
meas tran run_start find v(xclkgen.run_b) at=stop_start
meas tran run_max max v(xclkgen.run_b) from=stop_start to=stop_end
meas tran run_min min v(xclkgen.run_b) from=stop_start to=stop_end
let drift_run_b_mv = 1e3*((run_max - run_start) + (run_start - run_min) + abs((run_max - run_start) - (run_start - run_min)))/2
meas tran latch_start find v(latch) at=stop_start
meas tran latch_max max v(latch) from=stop_start to=stop_end
meas tran latch_min min v(latch) from=stop_start to=stop_end
let drift_latch_mv = 1e3*((latch_max - latch_start) + (latch_start - latch_min) + abs((latch_max - latch_start) - (latch_start - latch_min)))/2
meas tran delay_start find v(xclkgen.phase2a_delay) at=stop_start
meas tran delay_max max v(xclkgen.phase2a_delay) from=stop_start to=stop_end
meas tran delay_min min v(xclkgen.phase2a_delay) from=stop_start to=stop_end
let drift_phase2a_delay_mv = 1e3*((delay_max - delay_start) + (delay_start - delay_min) + abs((delay_max - delay_start) - (delay_start - delay_min)))/2
meas tran master_start find v(xclkgen.chop_master) at=stop_start
meas tran master_max max v(xclkgen.chop_master) from=stop_start to=stop_end
meas tran master_min min v(xclkgen.chop_master) from=stop_start to=stop_end
let drift_chop_master_mv = 1e3*((master_max - master_start) + (master_start - master_min) + abs((master_max - master_start) - (master_start - master_min)))/2
meas tran slave_start find v(xclkgen.chop_slave) at=stop_start
meas tran slave_max max v(xclkgen.chop_slave) from=stop_start to=stop_end
meas tran slave_min min v(xclkgen.chop_slave) from=stop_start to=stop_end
let drift_chop_slave_mv = 1e3*((slave_max - slave_start) + (slave_start - slave_min) + abs((slave_max - slave_start) - (slave_start - slave_min)))/2
echo "drift_armed_b_mv = $&drift_armed_b_mv"
echo "drift_seen_b_mv = $&drift_seen_b_mv"
echo "drift_run_b_mv = $&drift_run_b_mv"
echo "drift_latch_mv = $&drift_latch_mv"
echo "drift_phase2a_delay_mv = $&drift_phase2a_delay_mv"
echo "drift_chop_master_mv = $&drift_chop_master_mv"
echo "drift_chop_slave_mv = $&drift_chop_slave_mv"
let drift_max_mv = drift_armed_b_mv
if drift_seen_b_mv gt drift_max_mv
  let drift_max_mv = drift_seen_b_mv
end
if drift_run_b_mv gt drift_max_mv
  let drift_max_mv = drift_run_b_mv
end
if drift_latch_mv gt drift_max_mv
  let drift_max_mv = drift_latch_mv
end
if drift_phase2a_delay_mv gt drift_max_mv
  let drift_max_mv = drift_phase2a_delay_mv
end
if drift_chop_master_mv gt drift_max_mv
  let drift_max_mv = drift_chop_master_mv
end
if drift_chop_slave_mv gt drift_max_mv
  let drift_max_mv = drift_chop_slave_mv
end
echo "drift_max_mv = $&drift_max_mv"

* Check the held phase 2 through the stop
meas tran stop_phi2_min min v(phi2) from=stop_start to=stop_end
meas tran stop_phi2a_min min v(phi2a) from=stop_start to=stop_end
meas tran stop_selp_min min v(selp) from=stop_start to=stop_end
meas tran stop_phi1_max max v(phi1) from=stop_start to=stop_end
let stop_ok = (stop_phi2_min gt high)*(stop_phi2a_min gt high)*(stop_selp_min gt high)*(stop_phi1_max lt low)
echo "stop_ok = $&stop_ok"

* Check six cycles after the stop, phase by phase
* In each cycle phi2 opens at the clk rise, then phi2d, phi2a, the select, and phase 1 starts;
* phase 1 ends at the clk fall, phi1d after it, then phase 2 starts and runs to the next clk rise.
* chop toggles once inside each phase 1 and int1_reset stays low.
echo "progress: checking six cycles after the stop"
let whole = stop_ok
let chop_previous = -1
let phase1_min = 1
let phase2_min = 1
let phi2a_delay_min = 1
let r = 0
while r lt 6
  * Look for each edge from 2 ns before the clk edge that causes it
  let t_rise = resume + 0.25e-9 + r*period
  let t_fall = t_rise + clk_high
  let t_next = t_rise + period
  let t_look = t_rise - 2e-9
  let t_look_next = t_next - 2e-9
  * Time each step against the one before it with trig and targ: a vector holds about 60 ps near
  * 1 ms, too coarse to order edges that are a fraction of a ns apart.
  meas tran c_clk_to_phi2 trig v(clk) val=$&half rise=1 td=t_look targ v(phi2) val=$&half fall=1 td=t_look
  meas tran c_phi2_to_phi2d trig v(phi2) val=$&half fall=1 td=t_look targ v(phi2d) val=$&half fall=1 td=t_look
  meas tran c_phi2d_to_phi2a trig v(phi2d) val=$&half fall=1 td=t_look targ v(phi2a) val=$&half fall=1 td=t_look
  meas tran c_phi2a_to_selp trig v(phi2a) val=$&half fall=1 td=t_look targ v(selp) val=$&half fall=1 td=t_look
  meas tran c_selp_to_phi1 trig v(selp) val=$&half fall=1 td=t_look targ v(phi1) val=$&half rise=1 td=t_look
  meas tran c_phase1 trig v(phi1) val=$&half rise=1 td=t_look targ v(phi1) val=$&half fall=1 td=t_look
  meas tran c_clk_to_phi1 trig v(clk) val=$&half fall=1 td=t_look targ v(phi1) val=$&half fall=1 td=t_look
  meas tran c_phi1_to_phi1d trig v(phi1) val=$&half fall=1 td=t_look targ v(phi1d) val=$&half fall=1 td=t_look
  meas tran c_phi1d_to_phi2 trig v(phi1d) val=$&half fall=1 td=t_look targ v(phi2) val=$&half rise=1 td=t_look
  meas tran c_phase2 trig v(phi2) val=$&half rise=1 td=t_look targ v(phi2) val=$&half fall=1 td=t_look_next
  let order_ok = (c_clk_to_phi2 gt -1e-9)*(c_clk_to_phi2 lt 3e-9)*(c_phi2_to_phi2d gt 0)*(c_phi2d_to_phi2a gt 0)
  let order_ok = order_ok*(c_phi2a_to_selp gt 0)*(c_selp_to_phi1 gt 0)
  let order_ok = order_ok*(c_clk_to_phi1 gt -1e-9)*(c_clk_to_phi1 lt 3e-9)*(c_phi1_to_phi1d gt 0)*(c_phi1d_to_phi2 gt 0)
  let phase1 = c_phase1
  let phase2 = c_phase2
  if phase1 lt phase1_min
    let phase1_min = phase1
  end
  if phase2 lt phase2_min
    let phase2_min = phase2
  end
  if c_phi2d_to_phi2a lt phi2a_delay_min
    let phi2a_delay_min = c_phi2d_to_phi2a
  end
  let t_chop = t_fall - 5e-9
  meas tran c_chop find v(chop) at=t_chop
  let chop_bit = c_chop gt half
  if (c_chop gt low)*(c_chop lt high)
    let order_ok = 0
  end
  if chop_bit eq chop_previous
    let order_ok = 0
  end
  let chop_previous = chop_bit
  if order_ok ne 1
    echo "progress: cycle $&r after the stop is not whole or in order"
  end
  let whole = whole*order_ok
  let r = r + 1
end
meas tran after_reset_max max v(int1_reset) from=resume to=t_next
let whole = whole*(after_reset_max lt low)
* Require phase 1 of 60 ns and phase 2 of 85 ns; whole phases last 70 ns and 89 ns or more at ss.
let whole = whole*(phase1_min gt 60e-9)*(phase2_min gt 85e-9)
let phase1_min_ns = phase1_min*1e9
let phase2_min_ns = phase2_min*1e9
echo "phase1_min_ns = $&phase1_min_ns"
echo "phase2_min_ns = $&phase2_min_ns"
let phi2a_delay_min_ns = phi2a_delay_min*1e9
echo "phi2a_delay_min_ns = $&phi2a_delay_min_ns"
echo "phases_whole = $&whole"
.endc
.end
