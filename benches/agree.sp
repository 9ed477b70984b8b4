* Whole-modulator bitstream for the model agreement
* The dc bench's run at one DC input, which writes bs, x1, x2 and chop on the grid of an eighth of
* the period for model/bench.py, with the time of the first decision after release.
.include cells/dsm_top.spice
.include benches/macro_pins.spice

* Solve with KLU, as the dc bench does
.option klu

* Set the input
.param vin = 0.5
vvin_probe vin_probe 0 {vin}

.save v(bs) v(vdd) v(vin_probe) i(vsupply) v(xdut.latch) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.chop)
.tran 24.4140625n 44.85u

.control
echo "agree: running the transistors"
run

* Report supply, input, power and the first decision
meas tran supply_current avg i(vsupply) from=13.57422e-6 to=44.82422e-6
let supply_v = v(vdd)[0]
let vin = v(vin_probe)[0]
let power_uw = -supply_v*supply_current*1e6
let half = supply_v/2
meas tran first_latch_s when v(xdut.latch)=$&half rise=1
echo "supply_v = $&supply_v"
echo "vin_fs = $&vin"
echo "power_uw = $&power_uw"
echo "first_latch_s = $&first_latch_s"

* Write bs, x1, x2 and chop on the grid
* clk rises at grid points 4 + 8k, where the dc bench counts bs.
linearize v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.chop)
wrdata agree_samples.txt v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.chop)
echo "agree: samples written"
.endc
.end
