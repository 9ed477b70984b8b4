* First integrator
.subckt dsm_int1 vdd vss inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b pd outp outn
* Samples inp/inn on Cs1 in phase 1 (bottom plate on phi1d, top plate at vx on phi1) and integrates
* Cs1 (in - ref) into Ci1 in phase 2, so x1 = outp - outn moves by a1 (u - v), a1 = Cs1/Ci1 = 1/4.
* The unit MIM is 7.07 x 7.07 um, about 100 fF: Cs1 = 12 units, Ci1 = 48 units, each common-mode
* capacitor 2 units, so the drawn block is one array of equal units.
* Each amplifier device is 24 fingers of the replica's width in dsm_bias, so a side draws 24 replica
* currents (24 uA at 1 uA). Change the finger count, not the finger width: the kit bins by finger width.
* With the old drawn block's wire loads added, this schematic settled to 0.038% at ss 70 C one trim
* code below the picked one with 20 fingers and to 0.011% with 24, and the old drawn block had read
* 1.5 times its own schematic with those loads.
* Chopper: the two amplifiers swap sides every cycle under chop, so each one's offset and flicker noise
* reach the input with alternating sign, at fs/2. Amplifier p serves the p side while chop is low.
* Its input (amp_in_p, the lower plate of its level-shift capacitors) joins a virtual ground through
* an NMOS pair that chop switches in phase 1, while both virtual grounds are tied to vx. Its output
* (amp_out_p) joins an integrator output through a transmission gate that is open for the whole of
* phase 1 and closes for the new state only after phi1 opens, while both virtual grounds float: an
* output exchange in phase 1 would change Ci1's charge, and an overlap would join outp to outn.
* Draw each amplifier's gates with their coupling to its own amp_in only, and the two amplifiers as
* mirror images: a capacitance from ngate_p or pgate_p to virtual_p feeds the wrong side back while
* chop is high (the old drawn block's 57 fF and 117 fF took the settling from 0.021% to 0.133%), one
* from a gate to its own amp_out, which jumps by x1 at every swap, shrinks x1 in every chopped
* cycle, and a clock edge that reaches one amplifier's gates more than the other's makes an offset
* that alternates with chop.
* The supply switches follow phi2a, which stays high until the x1 switches outside have opened and
* the amplifier has removed their charge; the selects open after it.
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
XClsn_p_1 ngate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_p_2 ngate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_p_3 ngate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_p_4 ngate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_p_5 ngate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_p_6 ngate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_p_7 ngate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_p_8 ngate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_p_9 ngate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_p_10 ngate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsp_p_1 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_2 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_3 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_4 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_5 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_6 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_7 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_8 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_9 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_10 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_11 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_12 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_13 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_14 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_15 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_16 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_17 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_18 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_p_19 pgate_p amp_in_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
* Charge level shift from bias, p side
XMlsn_p ngate_p phi1 vbn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small, charge injection on the gate
XMlsn_dummy_p ngate_p phi1_b ngate_p vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as wide as XMlsn, takes back its charge
XMlsp_p_n pgate_p phi1 vbp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ charges 1.9 pF near mid-rail in phase 1
XMlsp_p_p pgate_p phi1_b vbp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x n width for mobility
XMlsp_dummy_p_n pgate_p phi1_b pgate_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as XMlsp_p_n, takes back its charge
XMlsp_dummy_p_p pgate_p phi1 pgate_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as wide as XMlsp_p_p, takes back its charge
* Switch amplifier supply, p side
XMhead_p header_p phi2a_b vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.25 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24 $ 24 replica fingers of 2/0.25, L 0.25 for power-down leakage
XMfoot_p footer_p phi2a vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24 $ 24 replica fingers of 2/0.15, as wide as the header so their gate overlaps cancel
* Amplify, cascoded inverter, p side
XMp_p pcascode_p pgate_p header_p vdd sky130_fd_pr__pfet_01v8 W=96 L=0.5 ad=13.92 as=15.08 pd=102.96 ps=111.54 nf=24 $ 24 replica fingers of 4/0.5, weak inversion for gm/Id
XMpc_p amp_out_p vcasp pcascode_p vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24 $ 24 replica fingers of 2/0.5
XMnc_p amp_out_p vcasn ncascode_p vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 ad=3.48 as=3.77 pd=30.96 ps=33.54 nf=24 $ 24 replica fingers of 1/0.5
XMn_p ncascode_p ngate_p footer_p vss sky130_fd_pr__nfet_01v8 W=48 L=0.5 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24 $ 24 replica fingers of 2/0.5, weak inversion for gm/Id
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
XClsn_n_1 ngate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_n_2 ngate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_n_3 ngate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_n_4 ngate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_n_5 ngate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_n_6 ngate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_n_7 ngate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_n_8 ngate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_n_9 ngate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsn_n_10 ngate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.0 pF against 0.23 pF of Mn gate at full Cox WL, about half that near threshold
XClsp_n_1 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_2 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_3 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_4 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_5 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_6 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_7 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_8 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_9 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_10 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_11 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_12 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_13 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_14 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_15 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_16 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_17 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_18 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
XClsp_n_19 pgate_n amp_in_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit, 1.9 pF against 0.46 pF of Mp gate at full Cox WL, about half that near threshold
* Charge level shift from bias, n side
XMlsn_n ngate_n phi1 vbn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small, charge injection on the gate
XMlsn_dummy_n ngate_n phi1_b ngate_n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as wide as XMlsn, takes back its charge
XMlsp_n_n pgate_n phi1 vbp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ charges 1.9 pF near mid-rail in phase 1
XMlsp_n_p pgate_n phi1_b vbp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x n width for mobility
XMlsp_dummy_n_n pgate_n phi1_b pgate_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as XMlsp_n_n, takes back its charge
XMlsp_dummy_n_p pgate_n phi1 pgate_n vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as wide as XMlsp_n_p, takes back its charge
* Switch amplifier supply, n side
XMhead_n header_n phi2a_b vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.25 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24 $ 24 replica fingers of 2/0.25, L 0.25 for power-down leakage
XMfoot_n footer_n phi2a vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24 $ 24 replica fingers of 2/0.15, as wide as the header so their gate overlaps cancel
* Amplify, cascoded inverter, n side
XMp_n pcascode_n pgate_n header_n vdd sky130_fd_pr__pfet_01v8 W=96 L=0.5 ad=13.92 as=15.08 pd=102.96 ps=111.54 nf=24 $ 24 replica fingers of 4/0.5, weak inversion for gm/Id
XMpc_n amp_out_n vcasp pcascode_n vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24 $ 24 replica fingers of 2/0.5
XMnc_n amp_out_n vcasn ncascode_n vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 ad=3.48 as=3.77 pd=30.96 ps=33.54 nf=24 $ 24 replica fingers of 1/0.5
XMn_n ncascode_n ngate_n footer_n vss sky130_fd_pr__nfet_01v8 W=48 L=0.5 ad=6.96 as=7.54 pd=54.96 ps=59.54 nf=24 $ 24 replica fingers of 2/0.5, weak inversion for gm/Id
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
* Chopper: gate the output swap with phase 1
* straight closes amp_out_p to outp and amp_out_n to outn, cross closes them crossed. Each is chop's
* state ANDed with phi1_b and phi1d_b, so every output switch opens when phi1 closes, and only the
* switches of the present state close, when phi1d opens. phi1d opens 1 ns after phi1, so the
* virtual grounds already float when the outputs exchange: gated by phi1_b alone, the switches
* closed within 0.1 ns of phi1 opening, while the top-plate switches still conducted, and x1 lost
* 0.85% a cycle at ff. chop moves only while phi1 is high, so the two states never overlap.
* The PMOS are L 0.25 because each holds the full supply off in one state.
XMstraight_nand_a straight_b phi1_b straight_upper vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ three in series, three times the inverter's NMOS
XMstraight_nand_b straight_upper phi1d_b straight_lower vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ three in series, three times the inverter's NMOS
XMstraight_nand_c straight_lower chop_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ three in series, three times the inverter's NMOS
XMstraight_nand_d straight_b phi1_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ L 0.25 for power-down leakage
XMstraight_nand_e straight_b phi1d_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ L 0.25 for power-down leakage
XMstraight_nand_f straight_b chop_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ L 0.25 for power-down leakage
XMstraight_inv_n straight straight_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives about 20 fF of switch gates in 0.1 ns
XMstraight_inv_p straight straight_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ L 0.25 for power-down leakage
XMcross_nand_a cross_b phi1_b cross_upper vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ three in series, three times the inverter's NMOS
XMcross_nand_b cross_upper phi1d_b cross_lower vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ three in series, three times the inverter's NMOS
XMcross_nand_c cross_lower chop vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ three in series, three times the inverter's NMOS
XMcross_nand_d cross_b phi1_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ L 0.25 for power-down leakage
XMcross_nand_e cross_b phi1d_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ L 0.25 for power-down leakage
XMcross_nand_f cross_b chop vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ L 0.25 for power-down leakage
XMcross_inv_n cross cross_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives about 20 fF of switch gates in 0.1 ns
XMcross_inv_p cross cross_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ L 0.25 for power-down leakage

* Chopper: swap the amplifier inputs
* The nodes sit near vx, 0.4 V, so NMOS alone pass them with 1.2 V of gate drive at 1.62 V. Each
* switch is in series with the level-shift capacitors and the gates behind them, about 0.5 pF: 700 ohm
* at ss 0 C makes a pole near 0.35 ns, against a settling loop near 10 ns.
XMswap_in_p_straight amp_in_p chop_b virtual_p vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 700 ohm at ss 0 C, a 0.35 ns pole with the gate side
XMswap_in_p_cross amp_in_p chop virtual_n vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 700 ohm at ss 0 C, a 0.35 ns pole with the gate side
XMswap_in_n_straight amp_in_n chop_b virtual_n vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 700 ohm at ss 0 C, a 0.35 ns pole with the gate side
XMswap_in_n_cross amp_in_n chop virtual_p vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 700 ohm at ss 0 C, a 0.35 ns pole with the gate side

* Chopper: swap the amplifier outputs
* The cascoded amplifier is a current source and the switch passes only its net output current, not
* the quiescent current, so the switch's resistance moves amp_out and leaves outp's settling nearly
* untouched. At ss, 0 C and 1.62 V a 2 um gate is 2 kohm at 0.6 V but 38 kohm at 0.8 V and 120 kohm
* at 0.9 V, since both devices sit near threshold at mid-rail; it conducts more as the step current
* drops a voltage across it. 4 um gates settled worse (0.0137% against 0.0111% at ss 70 C one code
* below the picked one, with the old drawn block's wire loads), since their junctions load the output.
* The NMOS and PMOS are equally wide so that their channel charges cancel at mid-rail. The cross
* switches name the output first, so that in the drawing each amplifier's two switches stand with
* their amp_out terminals side by side: amp_out_p beside outn's stub moved x1 at every swap.
XMswap_out_p_straight_n amp_out_p straight outp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ passes the net output current only; wider settled worse
XMswap_out_p_straight_p amp_out_p straight_b outp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the NMOS so that their channel charges cancel
XMswap_out_p_cross_n outn cross amp_out_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ passes the net output current only; wider settled worse
XMswap_out_p_cross_p outn cross_b amp_out_p vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the NMOS so that their channel charges cancel
XMswap_out_n_straight_n amp_out_n straight outn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ passes the net output current only; wider settled worse
XMswap_out_n_straight_p amp_out_n straight_b outn vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the NMOS so that their channel charges cancel
XMswap_out_n_cross_n outp cross amp_out_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ passes the net output current only; wider settled worse
XMswap_out_n_cross_p outp cross_b amp_out_n vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the NMOS so that their channel charges cancel
* Take back the output switches' charge
* An output switch opens at the start of phase 1, while the virtual grounds are tied and the output
* floats on Ci1, so the charge that it leaves on the output stays in x1. Nearly all of it goes to the
* output's 4.8 pF rather than to amp_out's 50 fF, so each dummy on the output side is as wide as its
* switch and turns on as the switch turns off.
XMswap_dummy_p_straight_n outp straight_b outp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the switch, takes back its charge
XMswap_dummy_p_straight_p outp straight outp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the switch, takes back its charge
XMswap_dummy_p_cross_n outp cross_b outp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the switch, takes back its charge
XMswap_dummy_p_cross_p outp cross outp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the switch, takes back its charge
XMswap_dummy_n_straight_n outn straight_b outn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the switch, takes back its charge
XMswap_dummy_n_straight_p outn straight outn vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the switch, takes back its charge
XMswap_dummy_n_cross_n outn cross_b outn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the switch, takes back its charge
XMswap_dummy_n_cross_p outn cross outn vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as wide as the switch, takes back its charge
.ends dsm_int1
