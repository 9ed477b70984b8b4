* Feedforward sum
.subckt dsm_ffsum vdd vss inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b yp yn
* Unit MIM 5 x 5 um is about 50 fF: Cu = 1 unit, Cf1 = 4 units, Cf2 = 8 units.
* Switches are minimum transmission gates because their charge injection is noise-shaped.

* Sum capacitors, p side
XCup yp bottom_u_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 $ Cu 50 fF, input weight 1/8
XCf1p yp bottom_f1_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 $ Cf1 200 fF, x1 weight 1/2
XCf2p yp bottom_f2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=8 $ Cf2 400 fF, x2 weight 1

* Sum capacitors, n side
XCun yn bottom_u_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 $ Cu 50 fF, input weight 1/8
XCf1n yn bottom_f1_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 $ Cf1 200 fF, x1 weight 1/2
XCf2n yn bottom_f2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=8 $ Cf2 400 fF, x2 weight 1

* Reset sum nodes on phi2d
XMrpn yp phi2d vcm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, sum node near vcm
XMrpp yp phi2d_b vcm vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x n width for mobility
XMrnn yn phi2d vcm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, sum node near vcm
XMrnp yn phi2d_b vcm vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x n width for mobility

* Reset Cu bottom plates on phi2d
XMu2pn bottom_u_p phi2d vcm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 50 fF load
XMu2pp bottom_u_p phi2d_b vcm vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x n width
XMu2nn bottom_u_n phi2d vcm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 50 fF load
XMu2np bottom_u_n phi2d_b vcm vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x n width

* Sample input on phi1d
XMu1pn bottom_u_p phi1d inp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 50 fF load
XMu1pp bottom_u_p phi1d_b inp vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x n width
XMu1nn bottom_u_n phi1d inn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 50 fF load
XMu1np bottom_u_n phi1d_b inn vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x n width

* Sample x1 crossed on phi2d
XMf12pn bottom_f1_p phi2d x1n vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x minimum, 200 fF load
XMf12pp bottom_f1_p phi2d_b x1n vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x n width
XMf12nn bottom_f1_n phi2d x1p vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x minimum, 200 fF load
XMf12np bottom_f1_n phi2d_b x1p vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x n width

* Return Cf1 to vcm on phi1d
XMf11pn bottom_f1_p phi1d vcm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x minimum, 200 fF load
XMf11pp bottom_f1_p phi1d_b vcm vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x n width
XMf11nn bottom_f1_n phi1d vcm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x minimum, 200 fF load
XMf11np bottom_f1_n phi1d_b vcm vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x n width

* Reset Cf2 to vcm on phi2d
XMf22pn bottom_f2_p phi2d vcm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x minimum, 400 fF load
XMf22pp bottom_f2_p phi2d_b vcm vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x n width
XMf22nn bottom_f2_n phi2d vcm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x minimum, 400 fF load
XMf22np bottom_f2_n phi2d_b vcm vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x n width

* Sum x2 on phi1d
XMf21pn bottom_f2_p phi1d x2p vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x minimum, 400 fF load
XMf21pp bottom_f2_p phi1d_b x2p vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x n width
XMf21nn bottom_f2_n phi1d x2n vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x minimum, 400 fF load
XMf21np bottom_f2_n phi1d_b x2n vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x n width

* Wire estimates, sum nodes to the comparator
Cwire_yp yp vss 5f $ wire estimate
Cwire_yn yn vss 5f $ wire estimate
* Wire estimates, MIM bottom-plate parasitic (10% of each MIM)
Cwire_bup bottom_u_p vss 5f $ wire estimate, bottom plate of Cu
Cwire_bun bottom_u_n vss 5f $ wire estimate, bottom plate of Cu
Cwire_bf1p bottom_f1_p vss 20f $ wire estimate, bottom plate of Cf1
Cwire_bf1n bottom_f1_n vss 20f $ wire estimate, bottom plate of Cf1
Cwire_bf2p bottom_f2_p vss 40f $ wire estimate, bottom plate of Cf2
Cwire_bf2n bottom_f2_n vss 40f $ wire estimate, bottom plate of Cf2
.ends dsm_ffsum
