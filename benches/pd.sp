* Power-down supply current with clk running
.include cells/dsm_top.spice
.include benches/macro_pins.spice

* Hold pd high for the whole run
.param vin = 0.5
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
