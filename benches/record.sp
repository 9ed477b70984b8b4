* Whole-modulator tone record
* The whole transistor-level modulator at a -6 dBFS tone of 3750 Hz, bin 3 of 4096 cycles at
* 5.12 MHz, after 300 settling cycles. The deck writes bs and x1 on a grid of an eighth of the
* period; benches/record_post.py turns them into a record file and prints its figures.
.include cells/dsm_top.spice

* Tighten the tolerance to the record's own
* Run at reltol 1e-4, not the configuration's 1e-3: at 1e-3 the simulator adds a third harmonic near
* -71 dBFS and a noise floor that the circuit does not have.
.option num_threads=1 method=trap reltol=1e-4 trtol=7

* Record length and tone
.param settle_cycles = 300
.param record_cycles = 4096
.param tone_hz = 3750
.param amplitude_fs = 0.501187
.param clk_period = 195.3125n
.param clk_low = {clk_period/2}
.param clk_delay = {clk_period/2}
.param pd_release = 1u
.param vin_cm = {(vrefp + vrefn)/2}

* Drive the supply, references, reference current and trim pins as every bench does
.include benches/pin_drivers.spice
.include benches/trim_pins.spice

* Clock through 50 ohm with 0.5 ns edges
vclk_source clk_bench 0 PULSE(0 {vdd} {clk_delay} 0.5n 0.5n {clk_period - clk_low - 0.5n} {clk_period})
rclk clk_bench clk 50

* Power-down released at pd_release
vpd_source pd_bench 0 PWL(0 {vdd} {pd_release} {vdd} {pd_release + 0.5n} 0)
rpd pd_bench pd 50

* Differential tone through 1 kohm, u = amplitude_fs sin(2 pi tone_hz t)
vinp_source inp_bench 0 SIN({vin_cm} {amplitude_fs*(vrefp - vrefn)/2} {tone_hz} 0 0 0)
rinp inp_bench inp 1k
vinn_source inn_bench 0 SIN({vin_cm} {amplitude_fs*(vrefp - vrefn)/2} {tone_hz} 0 0 180)
rinn inn_bench inn 1k

* Macro with its bitstream load
xdut vdd 0 clk pd inp inn vrefp vrefn iref trim3 trim2 trim1 trim0 bs dsm_top
cbs bs 0 50f

* Bring the record setup into the control section
.csparam record_settle_cycles = {settle_cycles}
.csparam record_total_cycles = {record_cycles}
.csparam record_tone_hz = {tone_hz}
.csparam record_amplitude_fs = {amplitude_fs}
.csparam record_clock_hz = {1/clk_period}

* Save only what the record needs: bs for the spectrum, x1 for the phases without a transfer
.save v(bs) v(vdd) v(xdut.x1p) v(xdut.x1n)
.tran {clk_period/8} {(settle_cycles + record_cycles + 2)*clk_period}

.control
run
echo "progress: transient done, writing the record samples"

* Report the setup for the post script
let record_supply_v = v(vdd)[0]
echo "record_supply_v = $&record_supply_v"
echo "record_settle_cycles = $&record_settle_cycles"
echo "record_total_cycles = $&record_total_cycles"
echo "record_tone_hz = $&record_tone_hz"
echo "record_amplitude_fs = $&record_amplitude_fs"
echo "record_clock_hz = $&record_clock_hz"

* Write bs and x1 on the grid of an eighth of the period
* clk rises at grid points 4 + 8k and falls at 8k + 8.
linearize v(bs) v(xdut.x1p) v(xdut.x1n)
wrdata record_samples.txt v(bs) v(xdut.x1p) v(xdut.x1n)
echo "progress: record samples written"
.endc
.end
