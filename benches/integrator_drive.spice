* Integrator bench drive
* Phase and bias drive of the integrator benches (step1, step2, settle), kept in this one file.
* The including deck sets: period, high (clk high time), cycles (odd), hold (1 or 2), start, u, ibias and
* select_every (2: selp in odd cycles and seln in even ones, 1: selp in every cycle).
* After cycles clock periods the drive holds one phase: hold = 2 keeps the phase 2 of the last cycle,
* hold = 1 stops before it and keeps the phase 1 of the last cycle, so a bench reads the amplifier's own
* final value in the same run.
*
* ==== Phase and bias drive: bench sources (switch to the real blocks here) ====
* To use the real blocks, replace this section down to its end marker with:
*   vclk_train clk_mid 0 PULSE(0 {vdd} {start} {edge} {edge} {high - edge} {period} {cycles - (hold == 1 ? 1 : 0)})
*   vclk_hold clk_bench clk_mid PWL(0 0 {hold1_at} 0 {hold1_at + edge} {hold == 1 ? vdd : 0})
*   rclk clk_bench clk 50
*   vdecp decp_bench 0 PULSE(0 {vdd} {start + high + 1n} {edge} {edge} {period - high - 1n} {2*period})
*   vdecn decn_bench 0 PULSE(0 {vdd} {start + period + high + 1n} {edge} {edge} {period - high - 1n} {2*period})
*   (decp and decn through 50 ohm), and
*   xclkgen vdd 0 clk pd decp decn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch
*   + selp selp_b seln seln_b dsm_clkgen
*   xbias vdd 0 iref trim3 trim2 trim1 trim0 pd vrefp vrefn vbn vbp vcasn vcasp vcm vx dsm_bias
*   with iref, trim and reference pins as in benches/macro_pins.spice.

* Time the phases
.param edge = 0.5n
.param gap = 2n
.param delay = 2n
.param p1_on = {start + gap}
.param p1_width = {high - gap - edge}
.param p2_on = {start + high + delay + gap}
.param p2_width = {period - high - 2*delay - gap - edge}
.param hold1_at = {start + (cycles - 1)*period + gap}
.param hold2_at = {start + (cycles - 1)*period + high + delay + gap}
.param hold1_level = {hold == 1 ? vdd : 0}
.param hold2_level = {hold == 2 ? vdd : 0}
.param p1_count = {hold == 1 ? cycles - 1 : cycles}
.param p2_count = {cycles - 1}
.param select_count = {(cycles - 1)/select_every}
.param seln_level = {select_every == 2 ? vdd : 0}

* Drive phase 1 and its delayed copy
vphi1_train phi1_mid 0 PULSE(0 {vdd} {p1_on} {edge} {edge} {p1_width} {period} {p1_count})
vphi1_hold phi1_bench phi1_mid PWL(0 0 {hold1_at} 0 {hold1_at + edge} {hold1_level})
vphi1b_train phi1_b_mid 0 PULSE({vdd} 0 {p1_on} {edge} {edge} {p1_width} {period} {p1_count})
vphi1b_hold phi1_b_bench phi1_b_mid PWL(0 0 {hold1_at} 0 {hold1_at + edge} {-hold1_level})
vphi1d_train phi1d_mid 0 PULSE(0 {vdd} {p1_on + delay} {edge} {edge} {p1_width} {period} {p1_count})
vphi1d_hold phi1d_bench phi1d_mid PWL(0 0 {hold1_at + delay} 0 {hold1_at + delay + edge} {hold1_level})
vphi1db_train phi1d_b_mid 0 PULSE({vdd} 0 {p1_on + delay} {edge} {edge} {p1_width} {period} {p1_count})
vphi1db_hold phi1d_b_bench phi1d_b_mid PWL(0 0 {hold1_at + delay} 0 {hold1_at + delay + edge} {-hold1_level})

* Drive phase 2 and its delayed copy
vphi2_train phi2_mid 0 PULSE(0 {vdd} {p2_on} {edge} {edge} {p2_width} {period} {p2_count})
vphi2_hold phi2_bench phi2_mid PWL(0 0 {hold2_at} 0 {hold2_at + edge} {hold2_level})
vphi2b_train phi2_b_mid 0 PULSE({vdd} 0 {p2_on} {edge} {edge} {p2_width} {period} {p2_count})
vphi2b_hold phi2_b_bench phi2_b_mid PWL(0 0 {hold2_at} 0 {hold2_at + edge} {-hold2_level})
vphi2d_train phi2d_mid 0 PULSE(0 {vdd} {p2_on + delay} {edge} {edge} {p2_width} {period} {p2_count})
vphi2d_hold phi2d_bench phi2d_mid PWL(0 0 {hold2_at + delay} 0 {hold2_at + delay + edge} {hold2_level})
vphi2db_train phi2d_b_mid 0 PULSE({vdd} 0 {p2_on + delay} {edge} {edge} {p2_width} {period} {p2_count})
vphi2db_hold phi2d_b_bench phi2d_b_mid PWL(0 0 {hold2_at + delay} 0 {hold2_at + delay + edge} {-hold2_level})

* Select the DAC
vselp_train selp_mid 0 PULSE(0 {vdd} {p2_on + delay} {edge} {edge} {p2_width} {select_every*period} {select_count})
vselp_hold selp_bench selp_mid PWL(0 0 {hold2_at + delay} 0 {hold2_at + delay + edge} {hold2_level})
vselpb_train selp_b_mid 0 PULSE({vdd} 0 {p2_on + delay} {edge} {edge} {p2_width} {select_every*period} {select_count})
vselpb_hold selp_b_bench selp_b_mid PWL(0 0 {hold2_at + delay} 0 {hold2_at + delay + edge} {-hold2_level})
vseln seln_bench 0 PULSE(0 {seln_level} {p2_on + delay + period} {edge} {edge} {p2_width} {2*period} {select_count})
vselnb seln_b_bench 0 PULSE({vdd} {vdd - seln_level} {p2_on + delay + period} {edge} {edge} {p2_width} {2*period} {select_count})

* Feed each phase through 50 ohm
rphi1 phi1_bench phi1 50
rphi1b phi1_b_bench phi1_b 50
rphi1d phi1d_bench phi1d 50
rphi1db phi1d_b_bench phi1d_b 50
rphi2 phi2_bench phi2 50
rphi2b phi2_b_bench phi2_b 50
rphi2d phi2d_bench phi2d 50
rphi2db phi2d_b_bench phi2d_b 50
rselp selp_bench selp 50
rselpb selp_b_bench selp_b 50
rseln seln_bench seln 50
rselnb seln_b_bench seln_b 50

* Release power-down before the first clock
vpd pd_bench 0 PWL(0 {vdd} {start - 50n} {vdd} {start - 49.5n} 0)
rpd pd_bench pd 50

* Make vbn and vbp from a replica at ibias
* The replica is one tenth of one first-integrator side, with an always-on header and footer.
iben vdd vbn_replica {ibias}
XMrnc vbn_replica vcasn rn_mid 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMrn rn_mid vbn_replica rn_foot 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMrf rn_foot vdd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
ibep vbp_replica 0 {ibias}
XMrh rp_head 0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMrp rp_mid vbp_replica rp_head vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMrpc vbp_replica vcasp rp_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* Buffer the replica so that the benches start at the quiescent point.
* The bench buffer hides the slow recharge of the level-shift capacitors, which the wake-up bench covers.
ebn vbn_buffer 0 vbn_replica 0 1
rbn vbn_buffer vbn 1k
cbn vbn 0 5p
ebp vbp_buffer 0 vbp_replica 0 1
rbp vbp_buffer vbp 1k
cbp vbp 0 5p

* Set cascode gates 0.3 V inside vbn and vbp
* The cascodes then leave about 0.3 V across Mn and Mp at every corner; a fixed vcasn of 0.85 V left
* 0.15 V across Mn at ss 0 C and cost 25 dB of gain.
ecasn vcasn_copy 0 vbn_replica 0 1
vcasn_shift vcasn vcasn_copy 0.3
ecasp vcasp_copy 0 vbp_replica 0 1
vcasp_shift vcasp_copy vcasp 0.3
vcm_source vcm 0 {(vrefp + vrefn)/2}
vx_source vx 0 {vrefn + (vrefp - vrefn)/4}
vrefp_source vrefp_bench 0 {vrefp}
rrefp vrefp_bench vrefp 50
vrefn_source vrefn_bench 0 {vrefn}
rrefn vrefn_bench vrefn 50
* ==== End of phase and bias drive ====

* Input through 1 kohm
vinp_source inp_bench 0 {(vrefp + vrefn)/2 + u/2}
rinp inp_bench inp 1k
vinn_source inn_bench 0 {(vrefp + vrefn)/2 - u/2}
rinn inn_bench inn 1k
