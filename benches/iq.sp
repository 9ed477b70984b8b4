* Quiescent supply current with clk held low
.include cells/dsm_top.spice
.include benches/macro_pins.spice

* Run 64 clk cycles after release, then stop clk low
* The reading follows the trim sequence: pd falls while clk runs, 64 cycles load the level-shift
* capacitors with the code's bias, clk stops low, and the current is averaged over 1 us from 2 us later.
.param clk_cycles = 69
.param clk_stop = {clk_delay + clk_cycles*clk_period}
.param read_start = {clk_stop + 2u}
.param read_stop = {read_start + 1u}
.param target_ua = 47

* Bring the window and the target into the control section
vread_start read_start_probe 0 {read_start}
vread_stop read_stop_probe 0 {read_stop}
vtarget target_probe 0 {target_ua}

.save v(vdd) i(vsupply) v(read_start_probe) v(read_stop_probe) v(target_probe)
.tran 10n {read_stop + 10n}

.control
run

* Average the supply current over the reading window
let start = v(read_start_probe)[0]
let stop = v(read_stop_probe)[0]
let target = v(target_probe)[0]
meas tran supply_current avg i(vsupply) from=$&start to=$&stop
let idd = -supply_current*1e6
let error = 100*(idd - target)/target
echo "idd_ua = $&idd"
echo "error_pct = $&error"
.endc
.end
