* Bias generator
.subckt dsm_bias vdd vss iref trim3 trim2 trim1 trim0 pd vrefp vrefn vbn vbp vcasn vcasp vcm vx
* Replica devices are one tenth of the int1 amplifier: Mn 20/0.5, Mnc 10/0.5, Mp 40/0.5, Mpc 20/0.5.

* Invert power-down
XMpdbp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 for pd leakage
XMpdbn pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Take bench current into diode
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ 16 units of 1/2, long for matching
* Gate mirrors off in power-down
XMgate iref pd_b mirror_gate vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ pass at about 0.6 V
XMgoff mirror_gate pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pull-down

* Mirror base, 8 of 16 units
XMbase base_d mirror_gate vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 8 units
XSbase vbp pd_b base_d vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches trim switch drop
* Mirror trim bits, binary weighted
XMt3 t3_d mirror_gate vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 8 units, MSB
XSt3 vbp trim3 t3_d vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low drop switch
XMt2 t2_d mirror_gate vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 units
XSt2 vbp trim2 t2_d vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low drop switch
XMt1 t1_d mirror_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2 units
XSt1 vbp trim1 t1_d vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low drop switch
XMt0 t0_d mirror_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 1 unit, LSB
XSt0 vbp trim0 t0_d vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low drop switch

* Boost mirror after wake-up
XMboost boost_d mirror_gate vss vss sky130_fd_pr__nfet_01v8 W=56 L=2 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1 $ 56 units, about 4.5x replica current
XSboost vbp boost boost_d vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low drop switch
* Delay release through RC, about 2 us
XRdelay pd_b delay_a vss sky130_fd_pr__res_high_po w=0.35 l=200 $ long poly for about 2 us with 5 pF
XRdelay2 delay_a delay vss sky130_fd_pr__res_high_po w=0.35 l=200 $ second segment
XCdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF delay capacitor
* Invert delay into boost; long devices limit crossover current on the slow edge.
XMbstp boost delay vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long for low crossover current
XMbstn boost delay vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long for low crossover current

* Replicate Mp and Mpc, PMOS diode gives vbp
XMpr pr_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ Mp / 10
XMpcr vbp vcasp pr_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ Mpc / 10
* Copy PMOS current into NMOS replica
XMpc1 pc1_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ copy of Mp replica
XMpcc1 vbn vcasp pc1_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copy of Mpc replica
* Replicate Mnc and Mn, NMOS diode gives vbn
XMncr vbn vcasn nr_mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ Mnc / 10
XMnr nr_mid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ Mn / 10

* Bias vcasn with long NMOS diode
XMpc2 pc2_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ copy of Mp replica
XMpcc2 vcasn vcasp pc2_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copy of Mpc replica
XMcasn vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak diode for about 0.9 V
* Bias vcasp with long PMOS diode
XMcasp vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak diode for about 0.9 V
XMcaspn vcasp mirror_gate vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ fixed 1 uA copy of iref

* Force bias rails in power-down
XMoffbn vbn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pull-down
XMoffcn vcasn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pull-down
XMoffbp vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 limits leakage
XMoffcp vcasp pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 limits leakage

* Decouple vbn and vbp
XCbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF against 2 pF charge sharing
XCbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF against 2 pF charge sharing

* Divide references for vcm and vx
XRd1 vrefp div_a vss sky130_fd_pr__res_high_po w=0.35 l=55 $ about 50 kohm unit, 200 kohm total
XRd2 div_a vcm vss sky130_fd_pr__res_high_po w=0.35 l=55 $ unit segment
XRd3 vcm vx vss sky130_fd_pr__res_high_po w=0.35 l=55 $ unit segment
XRd4 vx vrefn vss sky130_fd_pr__res_high_po w=0.35 l=55 $ unit segment
* Decouple taps, 10 pF each
XCcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
XCcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
XCx1 vx vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
XCx2 vx vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF

* Wire estimates; decoupling MIMs have their bottom plate on vss, so no extra parasitic.
Cwire_vbn vbn vss 50f $ wire estimate, route to both integrators
Cwire_vbp vbp vss 50f $ wire estimate, route to both integrators
Cwire_vcasn vcasn vss 50f $ wire estimate, route to both integrators
Cwire_vcasp vcasp vss 50f $ wire estimate, route to both integrators
Cwire_vcm vcm vss 100f $ wire estimate, route to every block
Cwire_vx vx vss 100f $ wire estimate, route to both integrators
.ends dsm_bias
