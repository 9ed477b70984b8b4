* Macro pin drivers
* A deck that includes this sets only the parameters it changes, after the include: ngspice takes
* the last value given.
* The supply, reference and trim drivers are shared with the integrator benches.
* Name these files without a folder: ngspice finds a nested include beside the file that includes it,
* and the trim search runs its decks from another folder.
.include pin_drivers.spice
.include trim_pins.spice

* Set the default timing and input
.param vin = 0
.param vin_cm = {(vrefp + vrefn)/2}
.param clk_period = 195.3125n
.param clk_low = {clk_period/2}
.param clk_delay = {clk_period/2}
.param clk_cycles = 1000000
.param pd_release = 1u

* Clock through 50 ohm with 0.5 ns edges
vclk_source clk_bench 0 PULSE(0 {vdd} {clk_delay} 0.5n 0.5n {clk_period - clk_low - 0.5n} {clk_period} {clk_cycles})
rclk clk_bench clk 50

* Power-down released at pd_release
vpd_source pd_bench 0 PWL(0 {vdd} {pd_release} {vdd} {pd_release + 0.5n} 0)
rpd pd_bench pd 50

* Differential input through 1 kohm
vinp_source inp_bench 0 {vin_cm + vin*(vrefp - vrefn)/2}
rinp inp_bench inp 1k
vinn_source inn_bench 0 {vin_cm - vin*(vrefp - vrefn)/2}
rinn inn_bench inn 1k

* Macro with its bitstream load
xdut vdd 0 clk pd inp inn vrefp vrefn iref trim3 trim2 trim1 trim0 bs dsm_top
cbs bs 0 50f
