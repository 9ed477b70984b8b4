* Power-down supply current with clk running
.include cells/dsm_top.spice
.include benches/macro_pins.spice

* Hold pd high for the whole run
.param vin = 0.5
.param vin_cm = {(vrefp + vrefn)/2}
.param clk_period = 195.3125n
.param clk_low = {clk_period/2}
.param clk_delay = {clk_period/2}
.param clk_cycles = 1000000
.param pd_release = 1

.save v(vdd) i(vsupply)
.tran 10n 8u

.control
run

* Average over 6 us after the start-up transient
meas tran supply_current avg i(vsupply) from=2u to=8u
let idd = -supply_current*1e6
echo "idd_ua = $&idd"
.endc
.end
