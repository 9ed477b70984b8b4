* Bitstream mean at a DC input
.include cells/dsm_top.spice
.include benches/macro_pins.spice

* Input and clock
.param vin = 0.5
.param vin_cm = {(vrefp + vrefn)/2}
.param clk_period = 195.3125n
.param clk_low = {clk_period/2}
.param clk_delay = {clk_period/2}
.param clk_cycles = 1000000
.param pd_release = 1u

* Bring the input value into the control section
vvin_probe vin_probe 0 {vin}

.save v(bs) v(vdd) v(vin_probe) i(vsupply)
.tran 24.4140625n 44.85u

.control
run

* Average supply power over the counting window
meas tran supply_current avg i(vsupply) from=13.57422e-6 to=44.82422e-6
let supply = v(vdd)[0]
let power = -supply*supply_current*1e6
let vin = v(vin_probe)[0]
set supply_value = "$&supply"
set vin_value = "$&vin"
set power_value = "$&power"

* Sample bs at the clk rises, 64 to 223 cycles after release
* The grid step is an eighth of the clock period, so every clk rise lies on the grid.
linearize v(bs)
let supply = $supply_value
let vin = $vin_value
let cycle = 0
let ones = 0
while cycle < 160
  let index = 44 + 8*(64 + cycle)
  let sample = v(bs)[index]
  if sample > supply/2
    let ones = ones + 1
  end
  let cycle = cycle + 1
end

* Report the mean of the bits as +-1
let mean = (2*ones - 160)/160
let error = abs(mean - vin)
echo "ones = $&ones"
echo "bitstream_mean = $&mean"
echo "mean_error = $&error"
echo "power_uw = $power_value"
.endc
.end
