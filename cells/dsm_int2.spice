* Second integrator
.subckt dsm_int2 vdd vss inp inn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b pd outp outn
* Samples inp/inn (x1 at the top level) on Cs2 in phase 2 (bottom plate on phi2d, top plate at vx on phi2)
* and integrates Cs2's differential charge into Ci2 in phase 1 with its two bottom plates joined, so x2
* moves by a2 x1, a2 = Cs2/Ci2 = 1/2.
* The unit MIM is 5 x 5 um, about 50 fF: Cs2 = 6 units, Ci2 = 12 units, level shift 5 units each.
* Each amplifier device is 2 fingers of the replica's width in dsm_bias, so a side draws 2 replica
* currents (2 uA at 1 uA).
* pd is the first integrator's reset at the top level, high in power-down and until the release:
* while it holds, the amplifiers are off, the virtual grounds sit at vx, the outputs at vcm and the
* level-shift capacitors on vbn and vbp, so the first phase 2 after the release starts from the
* operating point. A reset that ended with power-down left the virtual grounds floating at the
* power-down level of vx, and the outputs fell 0.3 V at the first phase 2.
* Common-mode feedback: two 60 fF capacitors on each virtual ground, gain 2 Ccm/Ci2 = 1/5 a cycle.
* The fixed common-mode charge per cycle is cancelled where it is made: half-size dummies beside the
* top-plate and level-shift switches, common-mode switches and supply switches with equal NMOS and
* PMOS widths, so that their gate overlaps cancel.

* Invert power-down
XMpdinv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 for power-down leakage
XMpdinv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Switch amplifier supply on phi1 outside the reset
* supply_b = NAND(phi1, pd_b): the amplifiers stay off while the reset holds phase 1, so they draw
* no current through the output reset switches from vcm. On in the hold, they pulled 4 uA from vcm.
XMsupply_gate_p1 supply_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ load 30 fF, two 4 um header gates
XMsupply_gate_p2 supply_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ on in power-down
XMsupply_gate_n1 supply_b phi1 supply_stack vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two in series, load 30 fF
XMsupply_gate_n2 supply_stack pd_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two in series, load 30 fF
XMsupply_driver_p supply supply_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ load 20 fF, two 4 um footer gates; holds the supply off in power-down
XMsupply_driver_n supply supply_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ load 20 fF, two 4 um footer gates
Cwire_supply_b supply_b vss 5f $ wire estimate, local
Cwire_supply supply vss 5f $ wire estimate, local

* Sample bottom plate, p side
XMin_p_n bottom_p phi2d inp vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ x1 near 0.8 V at ss 0 C, a 4 um gate left Cs2 1.6 mV behind x1
XMin_p_p bottom_p phi2d_b inp vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 $ 2x n width for mobility
* Tie virtual ground to vx, p side
XMtop_p virtual_p phi2 vx vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ R_on x Cs2 under 0.5 ns
XMtop_dummy_p virtual_p phi2_b virtual_p vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half of XMtop, takes back its channel charge when phi2 opens
* Join the two bottom plates
* Joining the plates, not returning each to vcm, transfers only the differential charge of Cs2, so
* x1's common-mode error does not enter this integrator as common-mode charge.
XMjoin_n bottom_p phi1d bottom_n vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ plates near 0.8 V at ss 0 C, as wide as the input switch
XMjoin_p bottom_p phi1d_b bottom_n vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 $ 2x n width for mobility
* Place sampling capacitor, p side
XCs_p_1 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
XCs_p_2 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
XCs_p_3 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
XCs_p_4 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
XCs_p_5 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
XCs_p_6 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
* Place integrating capacitor, p side
XCi_p_1 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_p_2 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_p_3 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_p_4 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_p_5 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_p_6 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_p_7 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_p_8 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_p_9 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_p_10 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_p_11 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_p_12 virtual_p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
* Place level-shift capacitors, p side
XClsn_p_1 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 20 fF of Mn gate
XClsn_p_2 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 20 fF of Mn gate
XClsn_p_3 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 20 fF of Mn gate
XClsn_p_4 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 20 fF of Mn gate
XClsn_p_5 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 20 fF of Mn gate
XClsp_p_1 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 40 fF of Mp gate
XClsp_p_2 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 40 fF of Mp gate
XClsp_p_3 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 40 fF of Mp gate
XClsp_p_4 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 40 fF of Mp gate
XClsp_p_5 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 40 fF of Mp gate
* Charge level shift from bias, p side
XMlsn_p ngate_p phi2 vbn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the minimum, so that its dummy can be half
XMlsn_dummy_p ngate_p phi2_b ngate_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ half of XMlsn, takes back its channel charge
XMlsp_p_n pgate_p phi2 vbp vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the minimum, so that its dummy can be half
XMlsp_p_p pgate_p phi2_b vbp vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.84 ps=3.84 nf=1 $ 2x n width for mobility
XMlsp_dummy_p_n pgate_p phi2_b pgate_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ half of XMlsp_p_n, takes back its channel charge
XMlsp_dummy_p_p pgate_p phi2 pgate_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ half of XMlsp_p_p, takes back its channel charge
* Hold level shift on bias in reset, p side
XMlsn_reset_p ngate_p pd vbn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the reset lasts a microsecond or more
XMlsp_reset_p_n pgate_p pd vbp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the reset lasts a microsecond or more
XMlsp_reset_p_p pgate_p pd_b vbp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, vbp near mid-rail needs both halves
* Switch amplifier supply, p side
XMhead_p header_p supply_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 2 replica fingers of 2/0.25, L 0.25 for power-down leakage
XMfoot_p footer_p supply vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 2 replica fingers of 2/0.15, as wide as the header so their gate overlaps cancel
* Amplify, cascoded inverter, p side
XMp_p pcascode_p pgate_p header_p vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=1.16 as=2.32 pd=8.58 ps=17.16 nf=2 $ 2 replica fingers of 4/0.5
XMpc_p outp vcasp pcascode_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 2 replica fingers of 2/0.5
XMnc_p outp vcasn ncascode_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16 nf=2 $ 2 replica fingers of 1/0.5
XMn_p ncascode_p ngate_p footer_p vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 2 replica fingers of 2/0.5
* Feed back common mode, p side
XCcm_p_own virtual_p common_p_own sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ 60 fF common-mode feedback, 40 fF left -33 mV at ff
XCcm_p_cross virtual_p common_p_cross sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ 60 fF common-mode feedback, 40 fF left -33 mV at ff
XMcmr_p_own_n common_p_own phi2 vcm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmr_p_own_p common_p_own phi2_b vcm vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 60 fF plate
XMcmo_p_own_n common_p_own phi1 outp vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmo_p_own_p common_p_own phi1_b outp vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 60 fF plate
XMcmr_p_cross_n common_p_cross phi2 vcm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmr_p_cross_p common_p_cross phi2_b vcm vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 60 fF plate
XMcmo_p_cross_n common_p_cross phi1 outn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmo_p_cross_p common_p_cross phi1_b outn vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 60 fF plate
* Reset in power-down, p side
XMpdg_p virtual_p pd vx vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slow reset is fine
XMpdo_p_n outp pd vcm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slow reset is fine
XMpdo_p_p outp pd_b vcm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x n width for mobility
* Estimate wires and bottom plates, p side
Cwire_virtual_p virtual_p vss 55f $ wire estimate, route plus 50 fF level-shift bottom plates
Cwire_bottom_p bottom_p vss 35f $ wire estimate, route plus 30 fF Cs2 bottom plate
Cwire_ngate_p ngate_p vss 2f $ wire estimate
Cwire_pgate_p pgate_p vss 2f $ wire estimate
Cwire_common_p_own common_p_own vss 6f $ wire estimate, Ccm bottom plate
Cwire_common_p_cross common_p_cross vss 6f $ wire estimate, Ccm bottom plate
Cwire_outp outp vss 80f $ wire estimate, route plus 60 fF Ci2 bottom plate

* Sample bottom plate, n side
XMin_n_n bottom_n phi2d inn vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ x1 near 0.8 V at ss 0 C, a 4 um gate left Cs2 1.6 mV behind x1
XMin_n_p bottom_n phi2d_b inn vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 $ 2x n width for mobility
* Tie virtual ground to vx, n side
XMtop_n virtual_n phi2 vx vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ R_on x Cs2 under 0.5 ns
XMtop_dummy_n virtual_n phi2_b virtual_n vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half of XMtop, takes back its channel charge when phi2 opens
* Place sampling capacitor, n side
XCs_n_1 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
XCs_n_2 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
XCs_n_3 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
XCs_n_4 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
XCs_n_5 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
XCs_n_6 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Cs2
* Place integrating capacitor, n side
XCi_n_1 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_n_2 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_n_3 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_n_4 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_n_5 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_n_6 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_n_7 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_n_8 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_n_9 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_n_10 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_n_11 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
XCi_n_12 virtual_n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit of Ci2
* Place level-shift capacitors, n side
XClsn_n_1 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 20 fF of Mn gate
XClsn_n_2 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 20 fF of Mn gate
XClsn_n_3 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 20 fF of Mn gate
XClsn_n_4 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 20 fF of Mn gate
XClsn_n_5 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 20 fF of Mn gate
XClsp_n_1 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 40 fF of Mp gate
XClsp_n_2 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 40 fF of Mp gate
XClsp_n_3 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 40 fF of Mp gate
XClsp_n_4 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 40 fF of Mp gate
XClsp_n_5 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, 0.25 pF against at most 40 fF of Mp gate
* Charge level shift from bias, n side
XMlsn_n ngate_n phi2 vbn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the minimum, so that its dummy can be half
XMlsn_dummy_n ngate_n phi2_b ngate_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ half of XMlsn, takes back its channel charge
XMlsp_n_n pgate_n phi2 vbp vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the minimum, so that its dummy can be half
XMlsp_n_p pgate_n phi2_b vbp vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.84 ps=3.84 nf=1 $ 2x n width for mobility
XMlsp_dummy_n_n pgate_n phi2_b pgate_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ half of XMlsp_n_n, takes back its channel charge
XMlsp_dummy_n_p pgate_n phi2 pgate_n vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ half of XMlsp_n_p, takes back its channel charge
* Hold level shift on bias in reset, n side
XMlsn_reset_n ngate_n pd vbn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the reset lasts a microsecond or more
XMlsp_reset_n_n pgate_n pd vbp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the reset lasts a microsecond or more
XMlsp_reset_n_p pgate_n pd_b vbp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, vbp near mid-rail needs both halves
* Switch amplifier supply, n side
XMhead_n header_n supply_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 2 replica fingers of 2/0.25, L 0.25 for power-down leakage
XMfoot_n footer_n supply vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 2 replica fingers of 2/0.15, as wide as the header so their gate overlaps cancel
* Amplify, cascoded inverter, n side
XMp_n pcascode_n pgate_n header_n vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=1.16 as=2.32 pd=8.58 ps=17.16 nf=2 $ 2 replica fingers of 4/0.5
XMpc_n outn vcasp pcascode_n vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 2 replica fingers of 2/0.5
XMnc_n outn vcasn ncascode_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16 nf=2 $ 2 replica fingers of 1/0.5
XMn_n ncascode_n ngate_n footer_n vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 2 replica fingers of 2/0.5
* Feed back common mode, n side
XCcm_n_own virtual_n common_n_own sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ 60 fF common-mode feedback, 40 fF left -33 mV at ff
XCcm_n_cross virtual_n common_n_cross sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ 60 fF common-mode feedback, 40 fF left -33 mV at ff
XMcmr_n_own_n common_n_own phi2 vcm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmr_n_own_p common_n_own phi2_b vcm vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 60 fF plate
XMcmo_n_own_n common_n_own phi1 outn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmo_n_own_p common_n_own phi1_b outn vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 60 fF plate
XMcmr_n_cross_n common_n_cross phi2 vcm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmr_n_cross_p common_n_cross phi2_b vcm vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 60 fF plate
XMcmo_n_cross_n common_n_cross phi1 outp vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmo_n_cross_p common_n_cross phi1_b outp vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 60 fF plate
* Reset in power-down, n side
XMpdg_n virtual_n pd vx vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slow reset is fine
XMpdo_n_n outn pd vcm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slow reset is fine
XMpdo_n_p outn pd_b vcm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x n width for mobility
* Estimate wires and bottom plates, n side
Cwire_virtual_n virtual_n vss 55f $ wire estimate, route plus 50 fF level-shift bottom plates
Cwire_bottom_n bottom_n vss 35f $ wire estimate, route plus 30 fF Cs2 bottom plate
Cwire_ngate_n ngate_n vss 2f $ wire estimate
Cwire_pgate_n pgate_n vss 2f $ wire estimate
Cwire_common_n_own common_n_own vss 6f $ wire estimate, Ccm bottom plate
Cwire_common_n_cross common_n_cross vss 6f $ wire estimate, Ccm bottom plate
Cwire_outn outn vss 80f $ wire estimate, route plus 60 fF Ci2 bottom plate
.ends dsm_int2
