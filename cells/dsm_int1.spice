* First integrator
.subckt dsm_int1 vdd vss inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b selp selp_b seln seln_b pd outp outn
* Samples inp/inn on Cs1 in phase 1 (bottom plate on phi1d, top plate at vx on phi1) and integrates
* Cs1 (in - ref) into Ci1 in phase 2, so x1 = outp - outn moves by a1 (u - v), a1 = Cs1/Ci1 = 1/4.
* The unit MIM is 7.07 x 7.07 um, about 100 fF: Cs1 = 12 units, Ci1 = 48 units, each common-mode
* capacitor 2 units, so the drawn block is one array of equal units.
* Each amplifier device is 20 fingers of the replica's width in dsm_bias, so a side draws 20 replica
* currents (20 uA at 1 uA). Change the finger count, not the finger width: the kit bins by finger width.
* Ci1 has its bottom plate on the virtual ground: its parasitic costs less there in feedback factor
* than it would cost on the output in load.
* Common-mode feedback: two 200 fF capacitors on each virtual ground, gain 2 Ccm/Ci1 = 1/12 a cycle.
* The feedback leaves the output common mode at the fixed charge per cycle over 2 Ccm, so that charge
* is cancelled where it is made: dummies beside the top-plate and level-shift switches, and
* common-mode switches and supply switches with equal NMOS and PMOS widths, so that their gate
* overlaps cancel. The dummies are as wide as their switches because each switch leaves nearly all of
* its charge on the gate or virtual-ground side: half-size dummies took back only half.

* Invert power-down
XMpdinv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 for power-down leakage
XMpdinv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Sample bottom plate, p side
XMin_p_n bottom_p phi1d inp vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ input at 0.55 to 1.05 V, about 6 ns with Cs1 at ss
XMin_p_p bottom_p phi1d_b inp vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ 2x n width for mobility
* Tie virtual ground to vx, p side
XMtop_p virtual_p phi1 vx vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ about 700 ohm at ss 0 C, settles in phase 1
XMtop_dummy_p virtual_p phi1_b virtual_p vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as wide as XMtop, takes back its charge when phi1 opens; a half-size dummy took back only half
* Connect DAC reference, p side
* Each reference switch is the same transmission gate, so either decision kicks the two bottom plates
* alike and the select edges leave no bit-dependent differential charge.
XMrefp_p_p bottom_p selp_b vrefp vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ 330 ohm as a gate at ss 0 C, R_on x Cs1 about 0.4 ns
XMrefp_p_n bottom_p selp vrefp vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches the vrefn gate, nearly off at 1.3 V
XMrefn_p_n bottom_p seln vrefn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 320 ohm as a gate at ss 0 C, R_on x Cs1 about 0.4 ns
XMrefn_p_p bottom_p seln_b vrefn vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matches the vrefp gate, off at 0.3 V
* Place sampling capacitor, p side
XCs_p_1 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_p_2 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_p_3 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_p_4 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_p_5 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_p_6 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_p_7 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_p_8 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_p_9 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_p_10 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_p_11 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_p_12 virtual_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
* Place integrating capacitor, p side
XCi_p_1 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_2 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_3 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_4 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_5 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_6 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_7 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_8 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_9 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_10 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_11 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_12 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_13 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_14 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_15 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_16 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_17 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_18 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_19 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_20 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_21 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_22 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_23 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_24 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_25 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_26 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_27 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_28 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_29 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_30 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_31 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_32 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_33 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_34 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_35 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_36 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_37 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_38 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_39 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_40 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_41 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_42 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_43 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_44 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_45 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_46 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_47 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_p_48 outp virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
* Place level-shift capacitors, p side
XClsn_p_1 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_p_2 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_p_3 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_p_4 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_p_5 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_p_6 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_p_7 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_p_8 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_p_9 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_p_10 ngate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsp_p_1 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_2 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_3 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_4 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_5 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_6 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_7 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_8 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_9 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_10 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_11 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_12 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_13 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_14 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_15 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_16 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_17 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_18 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_p_19 pgate_p virtual_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
* Charge level shift from bias, p side
XMlsn_p ngate_p phi1 vbn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small, charge injection on the gate
XMlsn_dummy_p ngate_p phi1_b ngate_p vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as wide as XMlsn, takes back its charge
XMlsp_p_n pgate_p phi1 vbp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ charges 1.9 pF near mid-rail in phase 1
XMlsp_p_p pgate_p phi1_b vbp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x n width for mobility
XMlsp_dummy_p_n pgate_p phi1_b pgate_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as XMlsp_p_n, takes back its charge
XMlsp_dummy_p_p pgate_p phi1 pgate_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as wide as XMlsp_p_p, takes back its charge
* Switch amplifier supply, p side
XMhead_p header_p phi2_b vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.25 ad=5.8 as=6.38 pd=45.8 ps=50.38 nf=20 $ 20 replica fingers of 2/0.25, L 0.25 for power-down leakage
XMfoot_p footer_p phi2 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 ad=5.8 as=6.38 pd=45.8 ps=50.38 nf=20 $ 20 replica fingers of 2/0.15, as wide as the header so their gate overlaps cancel
* Amplify, cascoded inverter, p side
XMp_p pcascode_p pgate_p header_p vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 ad=11.6 as=12.76 pd=85.8 ps=94.38 nf=20 $ 20 replica fingers of 4/0.5, weak inversion for gm/Id
XMpc_p outp vcasp pcascode_p vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=5.8 as=6.38 pd=45.8 ps=50.38 nf=20 $ 20 replica fingers of 2/0.5
XMnc_p outp vcasn ncascode_p vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=2.9 as=3.19 pd=25.8 ps=28.38 nf=20 $ 20 replica fingers of 1/0.5
XMn_p ncascode_p ngate_p footer_p vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=5.8 as=6.38 pd=45.8 ps=50.38 nf=20 $ 20 replica fingers of 2/0.5, weak inversion for gm/Id
* Feed back common mode, p side
XCcm_p_own_1 virtual_p common_p_own sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, two give 200 fF of common-mode feedback
XCcm_p_own_2 virtual_p common_p_own sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, two give 200 fF of common-mode feedback
XCcm_p_cross_1 virtual_p common_p_cross sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, two give 200 fF of common-mode feedback
XCcm_p_cross_2 virtual_p common_p_cross sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, two give 200 fF of common-mode feedback
XMcmr_p_own_n common_p_own phi1 vcm vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmr_p_own_p common_p_own phi1_b vcm vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ mid-rail at ss 0 C, an 8 um pair left Ccm lagging into a slow tail
XMcmo_p_own_n common_p_own phi2 outp vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmo_p_own_p common_p_own phi2_b outp vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ mid-rail at ss 0 C, an 8 um pair left Ccm lagging into a slow tail
XMcmr_p_cross_n common_p_cross phi1 vcm vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmr_p_cross_p common_p_cross phi1_b vcm vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ mid-rail at ss 0 C, an 8 um pair left Ccm lagging into a slow tail
XMcmo_p_cross_n common_p_cross phi2 outn vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmo_p_cross_p common_p_cross phi2_b outn vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ mid-rail at ss 0 C, an 8 um pair left Ccm lagging into a slow tail
* Reset in power-down, p side
XMpdg_p virtual_p pd vx vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slow reset is fine
XMpdo_p_n outp pd vcm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slow reset is fine
XMpdo_p_p outp pd_b vcm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x n width for mobility
* Estimate wires and bottom plates, p side
Cwire_virtual_p virtual_p vss 780f $ wire estimate, route plus 480 fF Ci1 and 290 fF level-shift bottom plates
Cwire_bottom_p bottom_p vss 130f $ wire estimate, route plus 120 fF Cs1 bottom plate
Cwire_ngate_p ngate_p vss 5f $ wire estimate
Cwire_pgate_p pgate_p vss 5f $ wire estimate
Cwire_common_p_own common_p_own vss 20f $ wire estimate, Ccm bottom plates
Cwire_common_p_cross common_p_cross vss 20f $ wire estimate, Ccm bottom plates
Cwire_outp outp vss 30f $ wire estimate, route

* Sample bottom plate, n side
XMin_n_n bottom_n phi1d inn vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ input at 0.55 to 1.05 V, about 6 ns with Cs1 at ss
XMin_n_p bottom_n phi1d_b inn vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ 2x n width for mobility
* Tie virtual ground to vx, n side
XMtop_n virtual_n phi1 vx vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ about 700 ohm at ss 0 C, settles in phase 1
XMtop_dummy_n virtual_n phi1_b virtual_n vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as wide as XMtop, takes back its charge when phi1 opens; a half-size dummy took back only half
* Connect DAC reference, n side
XMrefp_n_p bottom_n seln_b vrefp vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ 330 ohm as a gate at ss 0 C, R_on x Cs1 about 0.4 ns
XMrefp_n_n bottom_n seln vrefp vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches the vrefn gate, nearly off at 1.3 V
XMrefn_n_n bottom_n selp vrefn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 320 ohm as a gate at ss 0 C, R_on x Cs1 about 0.4 ns
XMrefn_n_p bottom_n selp_b vrefn vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matches the vrefp gate, off at 0.3 V
* Place sampling capacitor, n side
XCs_n_1 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_n_2 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_n_3 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_n_4 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_n_5 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_n_6 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_n_7 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_n_8 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_n_9 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_n_10 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_n_11 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
XCs_n_12 virtual_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Cs1
* Place integrating capacitor, n side
XCi_n_1 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_2 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_3 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_4 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_5 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_6 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_7 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_8 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_9 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_10 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_11 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_12 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_13 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_14 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_15 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_16 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_17 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_18 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_19 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_20 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_21 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_22 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_23 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_24 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_25 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_26 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_27 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_28 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_29 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_30 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_31 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_32 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_33 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_34 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_35 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_36 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_37 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_38 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_39 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_40 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_41 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_42 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_43 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_44 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_45 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_46 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_47 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
XCi_n_48 outn virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit of Ci1
* Place level-shift capacitors, n side
XClsn_n_1 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_n_2 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_n_3 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_n_4 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_n_5 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_n_6 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_n_7 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_n_8 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_n_9 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsn_n_10 ngate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against at most 0.19 pF of Mn gate
XClsp_n_1 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_2 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_3 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_4 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_5 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_6 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_7 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_8 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_9 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_10 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_11 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_12 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_13 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_14 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_15 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_16 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_17 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_18 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
XClsp_n_19 pgate_n virtual_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against at most 0.38 pF of Mp gate
* Charge level shift from bias, n side
XMlsn_n ngate_n phi1 vbn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small, charge injection on the gate
XMlsn_dummy_n ngate_n phi1_b ngate_n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as wide as XMlsn, takes back its charge
XMlsp_n_n pgate_n phi1 vbp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ charges 1.9 pF near mid-rail in phase 1
XMlsp_n_p pgate_n phi1_b vbp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x n width for mobility
XMlsp_dummy_n_n pgate_n phi1_b pgate_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as XMlsp_n_n, takes back its charge
XMlsp_dummy_n_p pgate_n phi1 pgate_n vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as wide as XMlsp_n_p, takes back its charge
* Switch amplifier supply, n side
XMhead_n header_n phi2_b vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.25 ad=5.8 as=6.38 pd=45.8 ps=50.38 nf=20 $ 20 replica fingers of 2/0.25, L 0.25 for power-down leakage
XMfoot_n footer_n phi2 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 ad=5.8 as=6.38 pd=45.8 ps=50.38 nf=20 $ 20 replica fingers of 2/0.15, as wide as the header so their gate overlaps cancel
* Amplify, cascoded inverter, n side
XMp_n pcascode_n pgate_n header_n vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 ad=11.6 as=12.76 pd=85.8 ps=94.38 nf=20 $ 20 replica fingers of 4/0.5, weak inversion for gm/Id
XMpc_n outn vcasp pcascode_n vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=5.8 as=6.38 pd=45.8 ps=50.38 nf=20 $ 20 replica fingers of 2/0.5
XMnc_n outn vcasn ncascode_n vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=2.9 as=3.19 pd=25.8 ps=28.38 nf=20 $ 20 replica fingers of 1/0.5
XMn_n ncascode_n ngate_n footer_n vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=5.8 as=6.38 pd=45.8 ps=50.38 nf=20 $ 20 replica fingers of 2/0.5, weak inversion for gm/Id
* Feed back common mode, n side
XCcm_n_own_1 virtual_n common_n_own sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, two give 200 fF of common-mode feedback
XCcm_n_own_2 virtual_n common_n_own sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, two give 200 fF of common-mode feedback
XCcm_n_cross_1 virtual_n common_n_cross sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, two give 200 fF of common-mode feedback
XCcm_n_cross_2 virtual_n common_n_cross sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, two give 200 fF of common-mode feedback
XMcmr_n_own_n common_n_own phi1 vcm vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmr_n_own_p common_n_own phi1_b vcm vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ mid-rail at ss 0 C, an 8 um pair left Ccm lagging into a slow tail
XMcmo_n_own_n common_n_own phi2 outn vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmo_n_own_p common_n_own phi2_b outn vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ mid-rail at ss 0 C, an 8 um pair left Ccm lagging into a slow tail
XMcmr_n_cross_n common_n_cross phi1 vcm vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmr_n_cross_p common_n_cross phi1_b vcm vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ mid-rail at ss 0 C, an 8 um pair left Ccm lagging into a slow tail
XMcmo_n_cross_n common_n_cross phi2 outp vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as wide as the PMOS so that the two gate overlaps cancel
XMcmo_n_cross_p common_n_cross phi2_b outp vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ mid-rail at ss 0 C, an 8 um pair left Ccm lagging into a slow tail
* Reset in power-down, n side
XMpdg_n virtual_n pd vx vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slow reset is fine
XMpdo_n_n outn pd vcm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slow reset is fine
XMpdo_n_p outn pd_b vcm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x n width for mobility
* Estimate wires and bottom plates, n side
Cwire_virtual_n virtual_n vss 780f $ wire estimate, route plus 480 fF Ci1 and 290 fF level-shift bottom plates
Cwire_bottom_n bottom_n vss 130f $ wire estimate, route plus 120 fF Cs1 bottom plate
Cwire_ngate_n ngate_n vss 5f $ wire estimate
Cwire_pgate_n pgate_n vss 5f $ wire estimate
Cwire_common_n_own common_n_own vss 20f $ wire estimate, Ccm bottom plates
Cwire_common_n_cross common_n_cross vss 20f $ wire estimate, Ccm bottom plates
Cwire_outn outn vss 30f $ wire estimate, route
.ends dsm_int1
