* First-integrator amplifier devices found by their nets, one side split into two fingers
.subckt dsm_int1 vdd vss outp outn vcasp vcasn phi2a phi2a_b
x0 header_p phi2a_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
x1 pcascode_p pgate_p header_p vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5
x2 amp_out_p vcasp pcascode_p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5
x3 amp_out_p vcasn ncascode_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
x4 ncascode_p ngate_p footer_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
x5 footer_p ngate_p ncascode_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
x6 footer_p phi2a vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15
x7 header_n phi2a_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25
x8 pcascode_n pgate_n header_n vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5
x9 amp_out_n vcasp pcascode_n vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5
x10 amp_out_n vcasn ncascode_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
x11 ncascode_n ngate_n footer_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.5
x12 footer_n phi2a vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15
x13 outp phi1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends dsm_int1
