* First-integrator amplifier copies
* The extracted first integrator has no device names, since signoff renumbers its devices, so the
* benches read the amplifier's currents and margins from copies of one side's devices. Each copy
* has the schematic's model and size (keep them equal to cells/dsm_int1.spice), and ideal buffers
* drive its terminals from the drawn side's own nets, which keep their names in the extracted
* netlist. A copy draws nothing from the circuit and carries the drawn device's current, gm, gds,
* Vds and Vdsat, up to its own mismatch. Read a copy as @m.XSENSE.xmDEVICE.msky130_fd_pr__TYPE_01v8.
* Drive out from the amplifier's own output (amp_out_p or amp_out_n, the cascodes' drains), which the
* chopper's output switches join to outp or outn, and the supply switches from phi2a and phi2a_b.
.subckt int1_sense vdd vss out pgate pcascode header ncascode ngate footer vcasp vcasn phi2a phi2a_b
* Buffer the drawn side's nets
esense_vdd s_vdd 0 vdd 0 1
esense_vss s_vss 0 vss 0 1
esense_out s_out 0 out 0 1
esense_pgate s_pgate 0 pgate 0 1
esense_pcascode s_pcascode 0 pcascode 0 1
esense_header s_header 0 header 0 1
esense_ncascode s_ncascode 0 ncascode 0 1
esense_ngate s_ngate 0 ngate 0 1
esense_footer s_footer 0 footer 0 1
esense_vcasp s_vcasp 0 vcasp 0 1
esense_vcasn s_vcasn 0 vcasn 0 1
esense_phi2a s_phi2a 0 phi2a 0 1
esense_phi2a_b s_phi2a_b 0 phi2a_b 0 1
* Copy the supply switches and the cascoded inverter
xmhead s_header s_phi2a_b s_vdd s_vdd sky130_fd_pr__pfet_01v8 W=48 L=0.25 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24
xmp s_pcascode s_pgate s_header s_vdd sky130_fd_pr__pfet_01v8 W=96 L=0.5 ad=13.92 as=15.08 pd=102.96 ps=111.54 nf=24
xmpc s_out s_vcasp s_pcascode s_vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24
xmnc s_out s_vcasn s_ncascode s_vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 ad=3.48 as=3.77 pd=30.96 ps=33.54 nf=24
xmn s_ncascode s_ngate s_footer s_vss sky130_fd_pr__nfet_01v8 W=48 L=0.5 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24
xmfoot s_footer s_phi2a s_vss s_vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24
.ends int1_sense
