* Latched comparator quantizer
.subckt dsm_quant vdd vss yp yn latch pd decp decn bs
* out_a falls when yp > yn, so decp = not out_a and bs = 1.
* Every PMOS that is off with the full supply across it in power-down has L >= 0.25 um.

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
* decp and decn isolate out_a and out_b from the selects and the latch, so both carry equal loads.
XMdecp_inverter_p decp out_a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small load on out_a; drives select gate and latch
XMdecp_inverter_n decp out_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small load on out_a; drives select gate and latch
XMdecn_inverter_p decn out_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small load on out_b; drives select gate and latch
XMdecn_inverter_n decn out_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small load on out_b; drives select gate and latch

* Hold bit in NOR latch
* decp sets and decn clears the bit; both are low in reset, and pd clears the bit.
XMbit_gate_n1 bit pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum drive, three in series
XMbit_gate_n2 bit decn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum drive, three in series
XMbit_gate_n3 bit bit_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum drive, three in series
XMbit_gate_p1 bit_gate_stack1 pd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ minimum drive, three in series
XMbit_gate_p2 bit_gate_stack2 decn bit_gate_stack1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ minimum drive, three in series
XMbit_gate_p3 bit bit_b bit_gate_stack2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ minimum drive, three in series
XMbit_b_gate_n1 bit_b decp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum drive; on in power-down
XMbit_b_gate_n2 bit_b bit vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum drive; on in power-down
XMbit_b_gate_p1 bit_b_gate_stack1 decp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum drive; on in power-down
XMbit_b_gate_p2 bit_b bit bit_b_gate_stack1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum drive; on in power-down

* Drive bs
XMbs_driver_p bs bit_b vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ load 50 fF
XMbs_driver_n bs bit_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ load 50 fF

.ends dsm_quant
