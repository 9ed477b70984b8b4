* Latched comparator quantizer
.subckt dsm_quant vdd vss yp yn latch pd decp decn bs
* out_a falls when yp > yn, which sets the bit: decp = bit, decn = not bit and bs = bit.
* The bit is frozen when latch falls and held until the next latch; decp, decn and bs are the
* frozen bit, so they do not follow the comparator's reset.
* Every PMOS that is off with the full supply across it in power-down has L >= 0.25 um.

* Delay comparator clock
* The comparator resets two stages after latch falls, so the bit gate below is already shut
* when the reset flips the comparator's outputs. Evaluation starts on the fast edges.
XMclock_inverter_p latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow rise delays the reset; on in power-down
XMclock_inverter_n latch_b latch vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast fall starts evaluation
XMclock_driver_p comparator_clock latch_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ fast rise, tail and precharge gates; holds the supply off in power-down
XMclock_driver_n comparator_clock latch_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow fall delays the reset

* Switch tail on comparator clock
XMtail tail comparator_clock vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ sets evaluation current

* Compare sum nodes
* The pair is 1.6 um^2 a side for an offset near 4 mV sigma; a longer pair adds input capacitance.
XMin_p mid_a yp tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ offset against area
XMin_n mid_b yn tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ offset against area

* Regenerate with NMOS pair
XMcross_na out_a out_b mid_a vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ regeneration speed
XMcross_nb out_b out_a mid_b vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ regeneration speed

* Regenerate with PMOS pair
XMcross_pa out_a out_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ regeneration speed; no voltage across it in reset
XMcross_pb out_b out_a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ regeneration speed; no voltage across it in reset

* Precharge while comparator clock low
XMpre_out_a out_a comparator_clock vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ reset early in phase 2, after the freeze
XMpre_out_b out_b comparator_clock vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ reset early in phase 2, after the freeze
XMpre_mid_a mid_a comparator_clock vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ clears the previous decision
XMpre_mid_b mid_b comparator_clock vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ clears the previous decision

* Invert comparator outputs
* decided_p and decided_n are low in reset and one rises on the decision. Their threshold sits
* low, near 0.6 V, so a comparator left balanced at the freeze reads as undecided on both sides.
XMdecided_p_inverter_p decided_p out_a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak pull-up lowers the threshold; off in power-down
XMdecided_p_inverter_n decided_p out_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ strong pull-down lowers the threshold
XMdecided_n_inverter_p decided_n out_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak pull-up lowers the threshold; off in power-down
XMdecided_n_inverter_n decided_n out_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ strong pull-down lowers the threshold

* Take decision while latch high
* Only latch opens the gate, so nothing listens to the comparator after the freeze.
* An undecided comparator leaves both stacks off and the bit keeps its previous value.
* latch sits next to vss, so its edges do not couple into the bit nodes.
XMset_decision bit_b decided_p set_stack vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ overpowers the hold PMOS
XMset_gate set_stack latch vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ overpowers the hold PMOS
XMclear_decision bit decided_n clear_stack vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ overpowers the hold PMOS
XMclear_gate clear_stack latch vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ overpowers the hold PMOS

* Hold bit between freezes
* The pair leans to bit = 0 (weak pull-up on bit, strong pull-down), so the operating point of a
* quantizer started with pd low does not sit balanced and tip to 1 before its first decision.
XMhold_p bit bit_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ leans the pair to 0; twice the first cut so a bit caught at the freeze resolves fast; off in power-down
XMhold_n bit bit_b vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.84 ps=3.84 nf=1 $ strong, leans the pair to 0
XMhold_b_p bit_b bit vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 ad=0.4872 as=0.4872 pd=3.84 ps=3.84 nf=1 $ weaker than a gated stack
XMhold_b_n bit_b bit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ half the pull-up, as in the first cut

* Clear bit in power-down
XMforce_clear bit pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ bs = 0 in power-down

* Drive decp and decn
XMdecp_driver_p decp bit_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ select gates in the clock generator; off in power-down
XMdecp_driver_n decp bit_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ select gates in the clock generator
XMdecn_driver_p decn bit vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ select gates in the clock generator
XMdecn_driver_n decn bit vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ select gates in the clock generator; off in power-down

* Drive bs
XMbs_driver_p bs bit_b vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ load 50 fF; off in power-down
XMbs_driver_n bs bit_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ load 50 fF

.ends dsm_quant
