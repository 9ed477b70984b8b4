* Quantizer offset and hysteresis bench
.include cells/dsm_quant.spice
.option num_threads=1 method=gear reltol=1e-4

* Ramp the difference up and down by 1 mV a cycle
.param clk_period = 195.3125n
.param vcm = 0.8
.param ramp_span = 40m
.param ramp_time = {80*clk_period}

* Supply
vsupply vdd 0 {vdd}

* Comparator clock, high for 48% of the period as in phase 2
vlatch_source latch_bench 0 PULSE(0 {vdd} {clk_period/2} 0.5n 0.5n {0.48*clk_period - 0.5n} {clk_period})
rlatch latch_bench latch 50

* Power-down held low
vpd pd 0 0

* Sum nodes through 1 kohm and 0.7 pF
vyp_source yp_bench 0 PWL(0 {vcm - ramp_span/2} {ramp_time} {vcm + ramp_span/2} {2*ramp_time} {vcm - ramp_span/2})
ryp yp_bench yp 1k
cyp yp 0 0.7p
vyn_source yn_bench 0 PWL(0 {vcm + ramp_span/2} {ramp_time} {vcm - ramp_span/2} {2*ramp_time} {vcm + ramp_span/2})
ryn yn_bench yn 1k
cyn yn 0 0.7p

* Quantizer with its loads
xquant vdd 0 yp yn latch pd decp decn bs dsm_quant
cbs bs 0 50f
cdecp decp 0 5f
cdecn decn 0 5f

.save v(vdd) v(bs) v(yp_bench) v(yn_bench)
.tran 1n 31.25u 0 0.5n

.control
run
echo "progress: transient done, measuring"
let half = v(vdd)[0]/2
let difference = v(yp_bench) - v(yn_bench)

* Find the trip points on the rising and falling ramps
meas tran t_up when v(bs)=$&half rise=1
meas tran t_down when v(bs)=$&half fall=1 td=15.625u
meas tran trip_up find difference at=t_up
meas tran trip_down find difference at=t_down

* Report offset and hysteresis
let offset_mv = (trip_up + trip_down)/2*1e3
let hysteresis_mv = (trip_up - trip_down)*1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
