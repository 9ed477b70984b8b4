* Latched comparator quantizer
.subckt dsm_quant vdd vss yp yn latch pd decp decn bs
* out_a falls when yp > yn, so decp = not out_a and bs = 1.
* Every PMOS that is off with the full supply across it in power-down has L >= 0.25 um.

* Invert power-down
XMpd_invp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, long PMOS for leakage
XMpd_invn pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, long PMOS for leakage

* Switch tail on latch
XMtail tail latch vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ sets evaluation current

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

* Precharge while latch low
XMpre_out_a out_a latch vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ reset within the gap
XMpre_out_b out_b latch vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ reset within the gap
XMpre_mid_a mid_a latch vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ clears the previous decision
XMpre_mid_b mid_b latch vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ clears the previous decision

* Invert decisions for selects
XMdecp_invp decp out_a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small load on out_a; drives select gates and latch
XMdecp_invn decp out_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small load on out_a; drives select gates and latch
XMdecn_invp decn out_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small load on out_b; drives select gates and latch
XMdecn_invn decn out_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small load on out_b; drives select gates and latch

* Buffer internal outputs for latch
* Feed the NAND latch from buffers so that out_a and out_b carry equal loads in every state;
* direct NAND inputs load them by the held bit and give a few mV of hysteresis.
XMset_bufp set_b decp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum
XMset_bufn set_b decp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMreset_bufp reset_b decn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum
XMreset_bufn reset_b decn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Hold bit in NAND latch
* pd_b forces hold_b high, so bit and bs are 0 in power-down.
XMset_nandp1 bit set_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum
XMset_nandp2 bit hold_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum
XMset_nandn1 bit set_b set_nand_stack1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMset_nandn2 set_nand_stack1 hold_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMreset_nandp1 hold_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum
XMreset_nandp2 hold_b bit vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum
XMreset_nandp3 hold_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum
XMreset_nandn1 hold_b reset_b reset_nand_stack1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMreset_nandn2 reset_nand_stack1 bit reset_nand_stack2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMreset_nandn3 reset_nand_stack2 pd_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Buffer bit to bs
XMbs_prep bit_b bit vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small
XMbs_pren bit_b bit vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small
XMbs_drivep bs bit_b vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ load 50 fF
XMbs_driven bs bit_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ load 50 fF

.ends dsm_quant
