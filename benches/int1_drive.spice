* First-integrator bench drive
* Bench sources that stand in for the blocks around the first integrator alone: ideal phases at the
* specification's timing, the bias generator's replica built from the kit's devices at the corner's
* trim code plus code_offset, the divider taps through their own resistance, and the second
* integrator's Cs2 and the sum's Cf1 as switched loads on x1p and x1n.
* The including deck sets all_cycles (clock cycles; the phase 2 of the last one holds to the end of
* the run), code_offset (added to the trim code) and chop_run (1 toggles chop in every phase 1, 0
* holds it low), drives selp and seln, and places dsm_int1 on x1p and x1n. The drive gives it
* first_rise, period, high, edge, last_rise, last_fall, end_rise and the phase times below.

* Set the clock
.param period = 195.3125n
.param high = {0.52*period}
.param edge = 0.3n
.param first_rise = 50n
.param last_rise = {first_rise + (all_cycles - 1)*period}
.param last_fall = {last_rise + high}
.param end_rise = {first_rise + all_cycles*period}

* Drive supply, references and reference current
* Name the file without a folder: ngspice finds a nested include beside the file that includes it.
.include pin_drivers.spice

* Time the phases from each clk edge
* phi2 opens 0.3 ns after clk rises, phi2d 1.3 ns after and phi2a 20 ns behind phi2d; each select
* opens 0.3 ns behind phi2a, and phi1 closes 2 ns behind the selects. phi1 opens 0.3 ns after clk
* falls and phi1d 1.3 ns after; phi2 and phi2a close 3.8 ns after clk falls, phi2d 4.8 ns after, and
* each select 0.45 ns behind phi2d. chop toggles 3 ns after phi1 closes.
.param phi2a_delay = 20n
.param phi1_on = {1.3n + phi2a_delay + 0.3n + 2n}
.param phi1_off = {high + 0.3n}
.param phi1d_on = {phi1_on + 1n}
.param phi1d_off = {high + 1.3n}
.param phi2_on = {high + 3.8n}
.param phi2_off = {period + 0.3n}
.param phi2d_on = {high + 4.8n}
.param phi2d_off = {period + 1.3n}
.param select_on = {phi2d_on + 0.45n}
.param phi2a_off = {phi2d_off + phi2a_delay}
.param select_off = {phi2a_off + 0.3n}
.param chop_on = {phi1_on + 3n}

* Make phase 1 in every cycle
vphi1 phi1 0 PULSE(0 {vdd} {first_rise + phi1_on} {edge} {edge} {phi1_off - phi1_on - edge} {period} {all_cycles})
vphi1d phi1d 0 PULSE(0 {vdd} {first_rise + phi1d_on} {edge} {edge} {phi1d_off - phi1d_on - edge} {period} {all_cycles})

* Make phase 2 and hold the last one
* Each regular phase 2 ends at the next clk rise; the last clk rise does not come.
vphi2_train phi2_train 0 PULSE(0 {vdd} {first_rise + phi2_on} {edge} {edge} {phi2_off - phi2_on - edge} {period} {all_cycles - 1})
vphi2_hold phi2 phi2_train PWL(0 0 {last_rise + phi2_on} 0 {last_rise + phi2_on + edge} {vdd})
vphi2d_train phi2d_train 0 PULSE(0 {vdd} {first_rise + phi2d_on} {edge} {edge} {phi2d_off - phi2d_on - edge} {period} {all_cycles - 1})
vphi2d_hold phi2d phi2d_train PWL(0 0 {last_rise + phi2d_on} 0 {last_rise + phi2d_on + edge} {vdd})
vphi2a_train phi2a_train 0 PULSE(0 {vdd} {first_rise + phi2_on} {edge} {edge} {phi2a_off - phi2_on - edge} {period} {all_cycles - 1})
vphi2a_hold phi2a phi2a_train PWL(0 0 {last_rise + phi2_on} 0 {last_rise + phi2_on + edge} {vdd})

* Toggle chop in every phase 1, or hold it low with chop_run = 0
* chop must stop with the clock: a toggle in the held phase 2 swaps the amplifier inputs while the
* amplifiers drive, which moved x1 by 0.3 mV in the first version of this bench. The train toggles
* in every cycle but the last, and the last toggle comes from its own source.
vchop_train chop_train 0 PULSE(0 {chop_run*vdd} {first_rise + chop_on} {edge} {edge} {period - edge} {2*period} {floor(all_cycles/2)})
vchop_last chop chop_train PWL(0 0 {last_rise + chop_on} 0 {last_rise + chop_on + edge} {chop_run*vdd*(all_cycles - 2*floor(all_cycles/2))})

* Complement every phase
bphi1_b phi1_b 0 V = {vdd} - v(phi1)
bphi1d_b phi1d_b 0 V = {vdd} - v(phi1d)
bphi2_b phi2_b 0 V = {vdd} - v(phi2)
bphi2d_b phi2d_b 0 V = {vdd} - v(phi2d)
bphi2a_b phi2a_b 0 V = {vdd} - v(phi2a)
bchop_b chop_b 0 V = {vdd} - v(chop)

* Stand in for the bias replica
* The same devices and resistors as the replica in cells/dsm_bias.spice (keep them equal), fed with
* the replica current iref (8 + trim_code + code_offset)/16, and the same 5.2 pF on vbn and vbp.
ireplica_n vdd vcasn {iref*(8 + trim_code + code_offset)/16}
xrn1 vcasn resistor_n1 0 sky130_fd_pr__res_high_po w=0.35 l=76.1
xrn2 resistor_n1 resistor_n2 0 sky130_fd_pr__res_high_po w=0.35 l=76.1
xrn3 resistor_n2 resistor_n3 0 sky130_fd_pr__res_high_po w=0.35 l=76.1
xrn4 resistor_n3 vbn 0 sky130_fd_pr__res_high_po w=0.35 l=76.1
xmncr vbn vcasn mid_n 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmnr mid_n vbn footer_replica 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmfr footer_replica vdd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmhr header_replica 0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmpr mid_p vbp header_replica vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmpcr vbp vcasp mid_p vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xrp1 vbp resistor_p1 0 sky130_fd_pr__res_high_po w=0.35 l=76.1
xrp2 resistor_p1 resistor_p2 0 sky130_fd_pr__res_high_po w=0.35 l=76.1
xrp3 resistor_p2 vcasp 0 sky130_fd_pr__res_high_po w=0.35 l=76.1
ireplica_p vcasp 0 {iref*(8 + trim_code + code_offset)/16}
cbn vbn 0 5.2p
cbp vbp vdd 5.2p
ccasn vcasn 0 0.242p
ccasp vcasp vdd 0.242p

* Stand in for the divider taps
* Each tap is its Thevenin source: 7.5 kohm at vcm and 2.7 kohm at vx, each with 10.4 pF.
vcm_source vcm_open 0 {(vrefp + vrefn)/2}
rcm vcm_open vcm 7.5k
ccm vcm 0 10.4p
vx_source vx_open 0 {vrefn + (vrefp - vrefn)/10}
rx vx_open vx 2.7k
cx vx 0 10.4p

* Load each output with Cs2 and Cf1
* Both sample x1 in phase 2 and come back at vcm, which is where the joined Cs2 plates and the reset
* Cf1 plates return them.
.model load_switch sw(vt={vdd/2} vh=0.1 ron=200 roff=1e12)
sload_p_sample x1p load_p phi2 0 load_switch
sload_p_reset load_p vcm phi1 0 load_switch
cload_p load_p 0 530f
sload_n_sample x1n load_n phi2 0 load_switch
sload_n_reset load_n vcm phi1 0 load_switch
cload_n load_n 0 530f

* Hold power-down low and the input at vcm through 1 kohm
vpd pd 0 0
vinp_source inp_bench 0 {(vrefp + vrefn)/2}
rinp inp_bench inp 1k
vinn_source inn_bench 0 {(vrefp + vrefn)/2}
rinn inn_bench inn 1k
