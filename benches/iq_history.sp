* Quiescent current after a trim history
* One run reads the supply current at code 8, then at code 0, then at code 15, each by the trim reading
* sequence: with the code set, clk runs 64 cycles, stops low, and the current is averaged over 1 us from
* 2 us later. pd is released once, with clk running, before the first code; the codes after it follow
* without a power-down, so the level-shift capacitors and the bias decoupling keep what the code before
* left. benches/iq_history.py compares the later readings with fresh runs of benches/iq.sp.
.include cells/dsm_top.spice
.include benches/pin_drivers.spice

* Set the codes and the clock
.param first_code = 8
.param second_code = 0
.param third_code = 15
.param vin_cm = {(vrefp + vrefn)/2}
.param clk_period = 195.3125n
.param clk_low = {clk_period/2}
.param edge = 0.5n
.param pd_release = 1u

* Time the three readings
* The first burst is the one of benches/iq.sp: 69 cycles from half a period, 64 of them after the
* release. Each later code is set 0.25 us after the reading before it ends, with clk stopped low, and
* its burst of 64 cycles starts 0.5 us after the change.
.param first_start = {clk_period/2}
.param first_cycles = 69
.param cycles = 64
.param first_stop = {first_start + first_cycles*clk_period}
.param first_read = {first_stop + 2u}
.param second_change = {first_read + 1u + 0.25u}
.param second_start = {second_change + 0.5u}
.param second_stop = {second_start + cycles*clk_period}
.param second_read = {second_stop + 2u}
.param third_change = {second_read + 1u + 0.25u}
.param third_start = {third_change + 0.5u}
.param third_stop = {third_start + cycles*clk_period}
.param third_read = {third_stop + 2u}
.param run_end = {third_read + 1u}

* Clock through 50 ohm with 0.5 ns edges, three bursts in series
.param clk_high = {clk_period - clk_low - edge}
vclk_first clk_first 0 PULSE(0 {vdd} {first_start} {edge} {edge} {clk_high} {clk_period} {first_cycles})
vclk_second clk_second clk_first PULSE(0 {vdd} {second_start} {edge} {edge} {clk_high} {clk_period} {cycles})
vclk_third clk_bench clk_second PULSE(0 {vdd} {third_start} {edge} {edge} {clk_high} {clk_period} {cycles})
rclk clk_bench clk 50

* Release power-down once, with the clock running
vpd_source pd_bench 0 PWL(0 {vdd} {pd_release} {vdd} {pd_release + edge} 0)
rpd pd_bench pd 50

* Hold the input at its common mode through 1 kohm
vinp_source inp_bench 0 {vin_cm}
rinp inp_bench inp 1k
vinn_source inn_bench 0 {vin_cm}
rinn inn_bench inn 1k

* Drive the trim pins through 1 kohm, changing the code while clk is stopped
.param first3 = {floor(first_code/8) - 2*floor(first_code/16)}
.param first2 = {floor(first_code/4) - 2*floor(first_code/8)}
.param first1 = {floor(first_code/2) - 2*floor(first_code/4)}
.param first0 = {first_code - 2*floor(first_code/2)}
.param second3 = {floor(second_code/8) - 2*floor(second_code/16)}
.param second2 = {floor(second_code/4) - 2*floor(second_code/8)}
.param second1 = {floor(second_code/2) - 2*floor(second_code/4)}
.param second0 = {second_code - 2*floor(second_code/2)}
.param third3 = {floor(third_code/8) - 2*floor(third_code/16)}
.param third2 = {floor(third_code/4) - 2*floor(third_code/8)}
.param third1 = {floor(third_code/2) - 2*floor(third_code/4)}
.param third0 = {third_code - 2*floor(third_code/2)}
vtrim3 trim3_bench 0 PWL(0 {vdd*first3} {second_change} {vdd*first3} {second_change + edge} {vdd*second3}
+ {third_change} {vdd*second3} {third_change + edge} {vdd*third3})
rtrim3 trim3_bench trim3 1k
vtrim2 trim2_bench 0 PWL(0 {vdd*first2} {second_change} {vdd*first2} {second_change + edge} {vdd*second2}
+ {third_change} {vdd*second2} {third_change + edge} {vdd*third2})
rtrim2 trim2_bench trim2 1k
vtrim1 trim1_bench 0 PWL(0 {vdd*first1} {second_change} {vdd*first1} {second_change + edge} {vdd*second1}
+ {third_change} {vdd*second1} {third_change + edge} {vdd*third1})
rtrim1 trim1_bench trim1 1k
vtrim0 trim0_bench 0 PWL(0 {vdd*first0} {second_change} {vdd*first0} {second_change + edge} {vdd*second0}
+ {third_change} {vdd*second0} {third_change + edge} {vdd*third0})
rtrim0 trim0_bench trim0 1k

* Macro with its bitstream load
xdut vdd 0 clk pd inp inn vrefp vrefn iref trim3 trim2 trim1 trim0 bs dsm_top
cbs bs 0 50f

* Bring the reading windows into the control section
vfirst_read first_probe 0 {first_read}
vsecond_read second_probe 0 {second_read}
vthird_read third_probe 0 {third_read}
vcodes codes_probe 0 {first_code*256 + second_code*16 + third_code}

.save v(vdd) i(vsupply) v(first_probe) v(second_probe) v(third_probe) v(codes_probe)
.tran 10n {run_end + 10n}

.control
echo "iq_history: running the three readings in one transient"
run

* Average the supply current over each reading window
let codes = v(codes_probe)[0]
let first_from = v(first_probe)[0]
let first_to = first_from + 1e-6
let second_from = v(second_probe)[0]
let second_to = second_from + 1e-6
let third_from = v(third_probe)[0]
let third_to = third_from + 1e-6
meas tran first_current avg i(vsupply) from=$&first_from to=$&first_to
meas tran second_current avg i(vsupply) from=$&second_from to=$&second_to
meas tran third_current avg i(vsupply) from=$&third_from to=$&third_to
let first_ua = -first_current*1e6
let second_ua = -second_current*1e6
let third_ua = -third_current*1e6
echo "history_codes = $&codes"
echo "history_first_ua = $&first_ua"
echo "history_second_ua = $&second_ua"
echo "history_third_ua = $&third_ua"
.endc
.end
