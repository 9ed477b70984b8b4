* Feedforward sum
.subckt dsm_ffsum vdd vss inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b yp yn
* y = yp - yn = (Cu u + Cf1 x1 + Cf2 x2)/Ctotal, with Cu : Cf1 : Cf2 = 1 : 4 : 8 in 50 fF units,
* so y = (u/8 + x1/2 + x2) 8/13 less the share of the comparator input and the wiring.
* The sum nodes reset on phi2 and open before the bottom-plate switches (phi2d), so the bottom
* switches inject their charge into the driving nets and not into the sum; the Cf2 join puts equal
* charge on both plates, which reaches the sum as common mode only.
* phi1 and phi1_b are unused: no top-plate switch acts in phase 1.
* Switches are transmission gates; their charge injection is noise-shaped.

* Sum capacitors, p side
XCup yp bottom_u_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cu, one 50 fF unit, input weight 1/8
XCf1p1 yp bottom_f1_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf1, 50 fF unit 1 of 4, x1 weight 1/2
XCf1p2 yp bottom_f1_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf1, 50 fF unit 2 of 4, x1 weight 1/2
XCf1p3 yp bottom_f1_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf1, 50 fF unit 3 of 4, x1 weight 1/2
XCf1p4 yp bottom_f1_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf1, 50 fF unit 4 of 4, x1 weight 1/2
XCf2p1 yp bottom_f2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 1 of 8, x2 weight 1
XCf2p2 yp bottom_f2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 2 of 8, x2 weight 1
XCf2p3 yp bottom_f2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 3 of 8, x2 weight 1
XCf2p4 yp bottom_f2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 4 of 8, x2 weight 1
XCf2p5 yp bottom_f2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 5 of 8, x2 weight 1
XCf2p6 yp bottom_f2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 6 of 8, x2 weight 1
XCf2p7 yp bottom_f2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 7 of 8, x2 weight 1
XCf2p8 yp bottom_f2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 8 of 8, x2 weight 1

* Sum capacitors, n side
XCun yn bottom_u_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cu, one 50 fF unit, input weight 1/8
XCf1n1 yn bottom_f1_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf1, 50 fF unit 1 of 4, x1 weight 1/2
XCf1n2 yn bottom_f1_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf1, 50 fF unit 2 of 4, x1 weight 1/2
XCf1n3 yn bottom_f1_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf1, 50 fF unit 3 of 4, x1 weight 1/2
XCf1n4 yn bottom_f1_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf1, 50 fF unit 4 of 4, x1 weight 1/2
XCf2n1 yn bottom_f2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 1 of 8, x2 weight 1
XCf2n2 yn bottom_f2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 2 of 8, x2 weight 1
XCf2n3 yn bottom_f2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 3 of 8, x2 weight 1
XCf2n4 yn bottom_f2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 4 of 8, x2 weight 1
XCf2n5 yn bottom_f2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 5 of 8, x2 weight 1
XCf2n6 yn bottom_f2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 6 of 8, x2 weight 1
XCf2n7 yn bottom_f2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 7 of 8, x2 weight 1
XCf2n8 yn bottom_f2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cf2, 50 fF unit 8 of 8, x2 weight 1

* Reset sum nodes on phi2
* Keep these wide: x1's step couples through Cf1 onto the sum node, and the reset switch, at vcm where
* both devices are near threshold at ss and 0 C, carries Cf1's charge from x1 until the node is back at
* vcm. At 3 um it left a 38 ns tail of 0.07% on the first integrator's settling.
XMrpn yp phi2 vcm vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ 0.7 pF sum node near vcm, fast against the first integrator's settling
XMrpp yp phi2_b vcm vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ 2x n width for mobility
XMrnn yn phi2 vcm vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ 0.7 pF sum node near vcm, fast against the first integrator's settling
XMrnp yn phi2_b vcm vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ 2x n width for mobility

* Reset Cu bottom plates on phi2d
XMu2pn bottom_u_p phi2d vcm vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 50 fF load
XMu2pp bottom_u_p phi2d_b vcm vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 2x n width for mobility
XMu2nn bottom_u_n phi2d vcm vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 50 fF load
XMu2np bottom_u_n phi2d_b vcm vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 2x n width for mobility
* Sample input on phi1d
XMu1pn bottom_u_p phi1d inp vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 50 fF load
XMu1pp bottom_u_p phi1d_b inp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 2x n width for mobility
XMu1nn bottom_u_n phi1d inn vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 50 fF load
XMu1np bottom_u_n phi1d_b inn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 2x n width for mobility

* Sample x1 crossed on phi2d
* Use low-threshold devices here: x1 sits near 0.8 V, where a standard gate at ss, 1.62 V and 0 C is
* near threshold on both sides. The 1.5 um standard gate charged Cf1 with a 36 ns time constant and
* left a 2% to 3% tail on the first integrator (0.238% settling error); 16 times wider it still loaded
* x1 enough to leave 0.074%.
XMf12pn bottom_f1_p phi2d x1n vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ eight times the first cut: near threshold at mid-rail at ss 0 C, 200 fF load
XMf12pp bottom_f1_p phi2d_b x1n vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ 2x n width for mobility
XMf12nn bottom_f1_n phi2d x1p vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ eight times the first cut: near threshold at mid-rail at ss 0 C, 200 fF load
XMf12np bottom_f1_n phi2d_b x1p vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ 2x n width for mobility
* Join Cf1 bottom plates on phi1d
* Joining the two plates, not returning each to vcm, passes only x1's differential charge to the sum,
* so x1's common-mode error draws no current from the vcm tap (115 nA at ff with the plates on vcm).
XMf1jn bottom_f1_p phi1d bottom_f1_n vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ same as the x1 switch, so Cf1 settles before the latch
XMf1jp bottom_f1_p phi1d_b bottom_f1_n vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ 2x n width for mobility

* Join Cf2 bottom plates on phi2d
* Joined for the same reason as Cf1, so x2's common-mode error stays out of the vcm tap.
XMf2jn bottom_f2_p phi2d bottom_f2_n vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 400 fF load on each plate
XMf2jp bottom_f2_p phi2d_b bottom_f2_n vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 2x n width for mobility
* Sum x2 on phi1d
XMf21pn bottom_f2_p phi1d x2p vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 400 fF load
XMf21pp bottom_f2_p phi1d_b x2p vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 2x n width for mobility
XMf21nn bottom_f2_n phi1d x2n vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 400 fF load
XMf21np bottom_f2_n phi1d_b x2n vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 2x n width for mobility

* Estimate wire loads, sum nodes to the comparator
Cwire_yp yp vss 10f $ wire estimate, 13 capacitor tops and the route to the comparator
Cwire_yn yn vss 10f $ wire estimate, 13 capacitor tops and the route to the comparator
* Estimate MIM bottom-plate parasitic, 10% of each MIM
Cwire_bup bottom_u_p vss 5f $ wire estimate, bottom plate of Cu
Cwire_bf1p bottom_f1_p vss 20f $ wire estimate, bottom plate of Cf1
Cwire_bf2p bottom_f2_p vss 40f $ wire estimate, bottom plate of Cf2
Cwire_bun bottom_u_n vss 5f $ wire estimate, bottom plate of Cu
Cwire_bf1n bottom_f1_n vss 20f $ wire estimate, bottom plate of Cf1
Cwire_bf2n bottom_f2_n vss 40f $ wire estimate, bottom plate of Cf2
.ends dsm_ffsum
