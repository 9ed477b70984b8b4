* Wake-up from a long power-down
.include cells/dsm_top.spice
.include benches/macro_pins.spice

* The pin drivers' defaults release pd at 1 us with clk running and a zero input.

* Start the amplifier gates at their leaked levels
* After a long power-down the floating level-shift capacitors have leaked to vss on the NMOS side
* and to vdd on the PMOS side; a short power-down in the bench would leave them charged.
.ic v(xdut.xint1.ngate_p)=0 v(xdut.xint1.ngate_n)=0 v(xdut.xint1.pgate_p)={vdd} v(xdut.xint1.pgate_n)={vdd}
+ v(xdut.xint2.ngate_p)=0 v(xdut.xint2.ngate_n)=0 v(xdut.xint2.pgate_p)={vdd} v(xdut.xint2.pgate_n)={vdd}

* Copy the first integrator's amplifier devices to read their currents
* The extracted first integrator renumbers its devices, so the amplifier current comes from copies
* driven from each side's own nets (benches/int1_sense.spice); they carry the same current.
.include benches/int1_sense.spice
xsense_p vdd 0 xdut.xint1.amp_out_p xdut.xint1.pgate_p xdut.xint1.pcascode_p xdut.xint1.header_p
+ xdut.xint1.ncascode_p xdut.xint1.ngate_p xdut.xint1.footer_p xdut.vcasp xdut.vcasn xdut.phi2a
+ xdut.phi2a_b int1_sense
xsense_n vdd 0 xdut.xint1.amp_out_n xdut.xint1.pgate_n xdut.xint1.pcascode_n xdut.xint1.header_n
+ xdut.xint1.ncascode_n xdut.xint1.ngate_n xdut.xint1.footer_n xdut.vcasp xdut.vcasn xdut.phi2a
+ xdut.phi2a_b int1_sense

.save v(xdut.x1p) v(xdut.x1n) v(vdd) @m.xdut.xbias.xmnr.msky130_fd_pr__nfet_01v8[id]
+ @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[id] @m.xsense_n.xmn.msky130_fd_pr__nfet_01v8[id]
.tran 3.0517578125n 26.1u

.control
run

* Sample the end of each phase 2, one grid step before the clk rise
* The grid is a 64th of the clock period, so the clk rises at index 32 + 64 k.
linearize v(xdut.x1p) v(xdut.x1n) @m.xdut.xbias.xmnr.msky130_fd_pr__nfet_01v8[id] @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[id] @m.xsense_n.xmn.msky130_fd_pr__nfet_01v8[id]
let common = (v(xdut.x1p) + v(xdut.x1n))/2
let replica = @m.xdut.xbias.xmnr.msky130_fd_pr__nfet_01v8[id]
let amplifier = @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[id] + @m.xsense_n.xmn.msky130_fd_pr__nfet_01v8[id]
let last = 32 + 64*132 - 1
let final_common = common[last]
let final_replica = replica[last]
let final_amplifier = amplifier[last]

* Find the last phase 2 end that is out of its window
let release_cycle = 5
let common_cycle = release_cycle
let replica_cycle = release_cycle
let amplifier_cycle = release_cycle
let cycle = release_cycle
while cycle le 132
  let index = 32 + 64*cycle - 1
  let common_error = abs(common[index] - final_common)
  let replica_error = abs(replica[index]/final_replica - 1)
  let amplifier_error = abs(amplifier[index]/final_amplifier - 1)
  if common_error gt 5m
    let common_cycle = cycle + 1
  end
  if replica_error gt 0.05
    let replica_cycle = cycle + 1
  end
  if amplifier_error gt 0.05
    let amplifier_cycle = cycle + 1
  end
  let cycle = cycle + 1
end

* Report the time from pd falling, for each criterion and for all
let step_us = 64*3.0517578125e-3
let offset_us = 31*3.0517578125e-3 - 1
let common_us = common_cycle*step_us + offset_us
let replica_us = replica_cycle*step_us + offset_us
let amplifier_us = amplifier_cycle*step_us + offset_us
let time_us = common_us
if replica_us gt time_us
  let time_us = replica_us
end
if amplifier_us gt time_us
  let time_us = amplifier_us
end
echo "common_us = $&common_us"
echo "replica_us = $&replica_us"
echo "amplifier_us = $&amplifier_us"
echo "final_common_v = $&final_common"
let final_replica_ua = final_replica*1e6
echo "final_replica_ua = $&final_replica_ua"
echo "time_us = $&time_us"
.endc
.end
