* First-integrator noise for the model fit
* The first integrator is held in each phase by DC phase levels and .noise is run there. In phase 2
* the output is the noise left on Ci1, (x1p - virtual_p) - (x1n - virtual_n), which the amplifier and
* the phase-2 switches make. In phase 1 the outputs are the voltages that the sampling and level-shift
* capacitors hold. model/fit.py integrates the spectra; it is an estimate, since ngspice has no periodic
* noise analysis and the devices do not remember being switched off.
* KLU breaks .noise, so the deck uses the sparse solver.
.option num_threads=1 sparse
.include benches/pin_drivers.spice
.include benches/trim_pins.spice

* Hold the phases of phase 2, selp closed, chop low
.param phase = 2
.param phase2_level = {phase == 2 ? vdd : 0}
.param phase1_level = {phase == 1 ? vdd : 0}
vphi1 phi1 0 {phase1_level}
vphi1_b phi1_b 0 {vdd - phase1_level}
vphi1d phi1d 0 {phase1_level}
vphi1d_b phi1d_b 0 {vdd - phase1_level}
vphi2 phi2 0 {phase2_level}
vphi2_b phi2_b 0 {vdd - phase2_level}
vphi2d phi2d 0 {phase2_level}
vphi2d_b phi2d_b 0 {vdd - phase2_level}
vphi2a phi2a 0 {phase2_level}
vphi2a_b phi2a_b 0 {vdd - phase2_level}
vchop chop 0 0
vchop_b chop_b 0 {vdd}
vselp selp 0 {phase2_level}
vselp_b selp_b 0 {vdd - phase2_level}
vseln seln 0 0
vseln_b seln_b 0 {vdd}
vpd pd 0 0

* Input at the common mode through 1 kohm
vinp_source inp_bench 0 dc {(vrefp + vrefn)/2} ac 1
rinp inp_bench inp 1k
vinn_source inn_bench 0 {(vrefp + vrefn)/2}
rinn inn_bench inn 1k

* Make the biases and references
xbias vdd 0 iref trim3 trim2 trim1 trim0 pd vrefp vrefn vbn vbp vcasn vcasp vcm vx bias_ready dsm_bias

* First integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b pd x1p x1n dsm_int1

* Load x1 with the second integrator's Cs2 and the sum's Cf1, which fit.py sets from the cells
.param load_c = 0.5p
cload_p x1p vcm {load_c}
cload_n x1n vcm {load_c}

* Hold the floating nodes at their DC levels
* The loop has no DC path in phase 2, and neither have the gates behind the level-shift capacitors
* or the outputs in phase 1. Noiseless 10 GH inductors hold the virtual grounds at vx, the outputs
* at vcm and the gates at the class-C bias at DC, and open above 1 Hz. They are fed from ideal
* sources at the taps' design levels, so the amplifier's DC imbalance does not move the taps.
vvirtual_level virtual_level 0 {vrefn + (vrefp - vrefn)/10}
voutput_level output_level 0 {(vrefp + vrefn)/2}
lvirtual_p xint1.virtual_p virtual_level 1e10
lvirtual_n xint1.virtual_n virtual_level 1e10
loutput_p x1p output_level 1e10
loutput_n x1n output_level 1e10
lgate_n_p xint1.ngate_p vbn 1e10
lgate_p_p xint1.pgate_p vbp 1e10
lgate_n_n xint1.ngate_n vbn 1e10
lgate_p_n xint1.pgate_n vbp 1e10

* Form the noise outputs
bstate state 0 v = v(x1p) - v(xint1.virtual_p) - v(x1n) + v(xint1.virtual_n)
bsample sample 0 v = v(xint1.bottom_p) - v(xint1.virtual_p) - v(xint1.bottom_n) + v(xint1.virtual_n)
bshift_n shift_n 0 v = v(xint1.ngate_p) - v(xint1.amp_in_p) - v(xint1.ngate_n) + v(xint1.amp_in_n)
bshift_p shift_p 0 v = v(xint1.pgate_p) - v(xint1.amp_in_p) - v(xint1.pgate_n) + v(xint1.amp_in_n)

* Probe one Cs1 unit of each size, lines that fit.py writes
* PROBES

.control
* Measure the Cs1 units at this corner
ac lin 1 1meg 1meg
let probe_total = 0
* PROBE_SUM
echo "cs1_f = $&probe_total"

* Integrate in phase 2
op
let state_dc = v(state)
let output_dc = v(x1p)
let virtual_dc = v(xint1.virtual_p)
let vx_dc = v(vx)
echo "state_dc_v = $&state_dc"
echo "output_dc_v = $&output_dc"
echo "virtual_dc_v = $&virtual_dc"
echo "vx_dc_v = $&vx_dc"
noise v(state) vinp_source dec 20 1 100g 1
setplot noise1
wrdata noise_state.txt onoise_spectrum

* Keep each device's spectrum, so that fit.py can chop the amplifiers' share
set filetype=ascii
write noise_state.raw

* Sample in phase 1
alterparam phase = 1
reset
op
noise v(sample) vinp_source dec 20 1 100g
setplot noise3
wrdata noise_sample.txt onoise_spectrum
noise v(shift_n) vinp_source dec 20 1 100g
setplot noise5
wrdata noise_shift_n.txt onoise_spectrum
noise v(shift_p) vinp_source dec 20 1 100g
setplot noise7
wrdata noise_shift_p.txt onoise_spectrum

* Check that every poly resistor makes noise
* Every resistor of the bias generator reaches vcasn; fit.py checks each one's thermal part.
noise v(vcasn) vinp_source lin 1 1k 1k 1
setplot noise9
print all
echo "model_noise: done"
.endc
.end
