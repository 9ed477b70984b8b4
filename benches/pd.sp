* Power-down current of every pin with clk running
.include cells/dsm_top.spice
.include benches/macro_pins.spice

* Hold pd high for the whole run
.param vin = 0.5
.param pd_release = 1

.save v(vdd) i(vsupply) i(vrefp_source) i(vrefn_source) i(vbench)
.tran 10n 8u

.control
run

* Average each pin's current over 6 us after the start-up transient
* A source that delivers current reads negative, so each inflow into the macro is the negated reading.
meas tran supply_current avg i(vsupply) from=2u to=8u
meas tran refp_current avg i(vrefp_source) from=2u to=8u
meas tran refn_current avg i(vrefn_source) from=2u to=8u
meas tran iref_current avg i(vbench) from=2u to=8u
let vdd_ua = -supply_current*1e6
let vrefp_ua = -refp_current*1e6
let vrefn_ua = -refn_current*1e6
let iref_ua = -iref_current*1e6

* Sum what flows in at every pin
* What flows in leaves at vss or at a pin that sinks, so the inflows add up to the whole current.
let idd = 0
if vdd_ua gt 0
  let idd = idd + vdd_ua
end
if vrefp_ua gt 0
  let idd = idd + vrefp_ua
end
if vrefn_ua gt 0
  let idd = idd + vrefn_ua
end
if iref_ua gt 0
  let idd = idd + iref_ua
end
echo "vdd_ua = $&vdd_ua"
echo "vrefp_ua = $&vrefp_ua"
echo "vrefn_ua = $&vrefn_ua"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd"
.endc
.end
