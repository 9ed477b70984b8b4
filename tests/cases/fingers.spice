* two-finger interdigitated pair, extracted
.subckt pair a b g vss
X0 a g mid vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.2 ps=1.5 w=2 l=0.15
X1 mid g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.3 ps=2.3 w=2 l=0.15
X2 b g mid vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.2 ps=1.5 w=2 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=7.07 w=7.07
C0 a vss 1.5f
.ends pair
