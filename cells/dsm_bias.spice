* Bias generator
.subckt dsm_bias vdd vss iref trim3 trim2 trim1 trim0 pd vrefp vrefn vbn vbp vcasn vcasp vcm vx bias_ready
* Replica sizes are one finger of each first-integrator amplifier device, which has 20, so the
* replica is a twentieth of a side, with the same L:
* Mp 4/0.5, Mpc 2/0.5, Mnc 1/0.5, Mn 2/0.5, header 2/0.25, footer 2/0.15.
* Change them together with the amplifier, in the replica group below and in the two detectors.
* Build the amplifier devices from fingers of these widths: the kit bins by finger width, and a single
* 20 um finger differs from a 2 um one by about 25% in current per um.

* Invert power-down
XMpdbp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ L 0.5 for power-down leakage
XMpdbn pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Take bench current into diode
* The diode stays on in power-down, fed by the bench and not by vdd, so that the mirror gate
* needs no recharge on release; the output switches turn the mirrors off.
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=41.28 ps=41.28 nf=16 $ 16 fingers of W 1, long for matching

* Mirror replica current, (8 + code)/16 of iref
XMreplica_base replica_sum iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=20.64 ps=20.64 nf=8 $ 8 units, base current 8/16
XMreplica_bit3 replica_bit3 iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=20.64 ps=20.64 nf=8 $ 8 units, trim bit 3
XSreplica_bit3 replica_sum trim3 replica_bit3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XMreplica_bit2 replica_bit2 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=10.32 ps=10.32 nf=4 $ 4 units, trim bit 2
XSreplica_bit2 replica_sum trim2 replica_bit2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XMreplica_bit1 replica_bit1 iref vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 nf=2 $ 2 units, trim bit 1
XSreplica_bit1 replica_sum trim1 replica_bit1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XMreplica_bit0 replica_bit0 iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 1 unit, trim bit 0
XSreplica_bit0 replica_sum trim0 replica_bit0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XSreplica_pd vcasp pd_b replica_sum vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ opens the mirror in power-down

* Mirror three quarters of the current for vbp detector
XMdetect_base detect_sum iref vss vss sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=15.48 ps=15.48 nf=6 $ 6 units, base current 8/16
XMdetect_bit3 detect_bit3 iref vss vss sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=15.48 ps=15.48 nf=6 $ 6 units, trim bit 3
XSdetect_bit3 detect_sum trim3 detect_bit3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XMdetect_bit2 detect_bit2 iref vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=7.74 ps=7.74 nf=3 $ 3 units, trim bit 2
XSdetect_bit2 detect_sum trim2 detect_bit2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XMdetect_bit1 detect_bit1 iref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=4.16 ps=4.16 nf=2 $ 1.5 units, trim bit 1
XSdetect_bit1 detect_sum trim1 detect_bit1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XMdetect_bit0 detect_bit0 iref vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ 0.75 unit, trim bit 0
XSdetect_bit0 detect_sum trim0 detect_bit0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XSdetect_pd detect_p pd_b detect_sum vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ opens the mirror in power-down

* Mirror half current for vbn detector reference
XMreference_base reference_sum iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=10.32 ps=10.32 nf=4 $ 4 units, base current 8/16
XMreference_bit3 reference_bit3 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=10.32 ps=10.32 nf=4 $ 4 units, trim bit 3
XSreference_bit3 reference_sum trim3 reference_bit3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XMreference_bit2 reference_bit2 iref vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 nf=2 $ 2 units, trim bit 2
XSreference_bit2 reference_sum trim2 reference_bit2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XMreference_bit1 reference_bit1 iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 1 unit, trim bit 1
XSreference_bit1 reference_sum trim1 reference_bit1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XMreference_bit0 reference_bit0 iref vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 0.5 unit, trim bit 0
XSreference_bit0 reference_sum trim0 reference_bit0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ trim switch, drop under 1 mV
XSreference_pd reference pd_b reference_sum vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ opens the mirror in power-down

* Source replica current into NMOS side
* The current comes from the detector reference diode, not from vbp, so vbn wakes without waiting for vbp.
XMsn1 vcasn reference vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ unit of the reference diode, four give the replica current
XMsn2 vcasn reference vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ unit of the reference diode, four give the replica current
XMsn3 vcasn reference vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ unit of the reference diode, four give the replica current
XMsn4 vcasn reference vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ unit of the reference diode, four give the replica current

* ---- Replica inverter: every size here is one finger of a first-integrator device, a twentieth of a side ----
* Replicate PMOS side, diode gives vbp
* Current flows down through the stack and the resistor, so vcasp sits one resistor drop below vbp.
XMhr header_replica vss vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ replica: amplifier header / 20, always on
XMpr mid_p vbp header_replica vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ replica: Mp / 20
XMpcr vbp vcasp mid_p vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ replica: Mpc / 20
* Drop cascode bias below vbp
XRp1 vbp resistor_p1 vss sky130_fd_pr__res_high_po w=0.35 l=76.1 $ 75 kohm unit, 225 kohm sets Mp drain margin
XRp2 resistor_p1 resistor_p2 vss sky130_fd_pr__res_high_po w=0.35 l=76.1 $ 75 kohm unit, 225 kohm sets Mp drain margin
XRp3 resistor_p2 vcasp vss sky130_fd_pr__res_high_po w=0.35 l=76.1 $ 75 kohm unit, 225 kohm sets Mp drain margin

* Drop vbn one resistor below vcasn
XRn1 vcasn resistor_n1 vss sky130_fd_pr__res_high_po w=0.35 l=76.1 $ 75 kohm unit, 300 kohm sets Mn drain margin
XRn2 resistor_n1 resistor_n2 vss sky130_fd_pr__res_high_po w=0.35 l=76.1 $ 75 kohm unit, 300 kohm sets Mn drain margin
XRn3 resistor_n2 resistor_n3 vss sky130_fd_pr__res_high_po w=0.35 l=76.1 $ 75 kohm unit, 300 kohm sets Mn drain margin
XRn4 resistor_n3 vbn vss sky130_fd_pr__res_high_po w=0.35 l=76.1 $ 75 kohm unit, 300 kohm sets Mn drain margin
* Replicate NMOS side, diode gives vbn
XMncr vbn vcasn mid_n vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ replica: Mnc / 20
XMnr mid_n vbn footer_replica vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ replica: Mn / 20
XMfr footer_replica vdd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ replica: amplifier footer / 20, always on
* ---- End of replica inverter; the detectors below copy Mp and Mn ----

* Detect vbp at its level
XMdp detect_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ copy of Mp against 3/4 of the replica current, ends the boost below the final current
XMdpoff detect_p pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds boost request in power-down
* Gate vbp boost, boost_p = NOR(detect_p, pd)
XMnp1 nor_series pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ L 0.5 for power-down leakage
XMnp2 boost_p detect_p nor_series vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pull-up
XMnn1 boost_p detect_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMnn2 boost_p pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
* Sink boost current from vbp
* The boost runs from release until the detector sees vbp at its level, so it lasts as long as the
* charge on vbp, its decoupling and the level-shift capacitors needs, not for a fixed time.
XMbp vbp boost_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets 7 to 16 uA, moves the 9 pC on vbp in 1.3 us at ss

* Mirror detector reference for vbn
XMdr1 reference reference vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ unit diode, two carry half the replica current
XMdr2 reference reference vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ unit diode, two carry half the replica current
XMdroff reference pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ turns the diode off in power-down
* Detect vbn at its level
XMds1 detect_n reference vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ unit of the reference diode, three give 3/4 of the replica current
XMds2 detect_n reference vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ unit of the reference diode, three give 3/4 of the replica current
XMds3 detect_n reference vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ unit of the reference diode, three give 3/4 of the replica current
XMdn detect_n vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copy of Mn against 3/4 of the replica current, ends the boost below the final current
XMdnon detect_n pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds boost request in power-down
* Gate vbn boost, boost_n_b = NAND(detect_n, pd_b)
XMna1 boost_n_b detect_n nand_series vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ series pull-down
XMna2 nand_series pd_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ series pull-down
XMnap1 boost_n_b detect_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 for leakage
XMnap2 boost_n_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 for leakage
* Source boost current into vbn
XMbn vbn boost_n_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ long channel sets 6 to 19 uA, moves the 6 pC on vbn in 1 us at ss

* Signal bias ready, bias_ready = NOR(pd, boost_p, boost_n)
* bias_ready is high while both boosts have ended, so both detectors see vbn and vbp at their levels.
XMready_inverter_p boost_n boost_n_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 for power-down leakage
XMready_inverter_n boost_n boost_n_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMready_p1 ready_stack1 pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ L 0.5 for power-down leakage
XMready_p2 ready_stack2 boost_p ready_stack1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pull-up
XMready_p3 bias_ready boost_n ready_stack2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ series pull-up
XMready_n1 bias_ready pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMready_n2 bias_ready boost_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMready_n3 bias_ready boost_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Force bias rails in power-down
XMoffbn vbn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pull-down
XMoffcn vcasn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pull-down
XMoffbp vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 limits leakage
XMoffcp vcasp pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 limits leakage

* Decouple vbn and vbp, 5.2 pF each
* 5 pF holds the kick of the 3.8 pF of level-shift capacitors that join each node every phase 1.
XCbn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCbn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCbp1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit, to vdd like the PMOS source
XCbp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit, to vdd like the PMOS source
* Decouple cascode biases, 0.242 pF each
XCcn vcasn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.242 pF against cascode source kicks, small for wake-up
XCcp vcasp vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.242 pF against cascode source kicks, small for wake-up

* Divide references for vcm and vx
* Ten 9 kohm units, 5 : 4 : 1 from vrefp to vrefn, so vcm = 0.8 V and vx = 0.4 V; the divider draws
* 11 uA from the references, not from vdd. The taps are 22.5 kohm (vcm) and 8.1 kohm (vx): the
* integrators draw at most 0.3 uA of common-mode current from vcm (ff), and the 20.8 pF on each tap
* holds the charge of each phase to a few mV. A 30 kohm divider held the taps as well but drew 33 uA.
* A switch at each end opens it in power-down, so no current flows from vrefp or vrefn there.
XSdivider_top div_0 pd vrefp vdd sky130_fd_pr__pfet_01v8 W=34 L=0.15 ad=9.86 as=9.86 pd=68.58 ps=68.58 nf=1 $ 240 ohm at ss, a third of the 30 kohm divider's switch for the same error; its gate is 0.3 V or more above vrefp in power-down
XRd1 div_0 div_1 vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kohm unit
XRd2 div_1 div_2 vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kohm unit
XRd3 div_2 div_3 vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kohm unit
XRd4 div_3 div_4 vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kohm unit
XRd5 div_4 vcm vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kohm unit
XRd6 vcm div_6 vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kohm unit
XRd7 div_6 div_7 vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kohm unit
XRd8 div_7 div_8 vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kohm unit
XRd9 div_8 vx vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kohm unit
XRd10 vx div_10 vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kohm unit
XSdivider_bottom div_10 pd_b vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 150 ohm at ss, a third of the 30 kohm divider's switch

* Time the start-up divider from the release
* An eighth of iref discharges 0.24 pF from vdd, so start_timer crosses mid-rail about 2 us after the
* release; the switch opens the mirror in power-down, where the PMOS holds the node at vdd.
XMstart_precharge start_timer pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 for power-down leakage
XSstart_timer start_timer pd_b start_sink vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ opens the mirror in power-down
XMstart_sink start_sink iref vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 nf=2 $ 2 units of the iref diode, 125 nA
XCstart_timer start_timer vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.242 pF, about 2 us to mid-rail
XMstart_done_p start_done start_timer vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L 0.5 for power-down leakage
XMstart_done_n start_done start_timer vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Enable start-up divider until the bias is ready and the timer has run
* start_request = NOR(pd, bias_ready AND start_done). The first integrator's reset holds its
* outputs at vcm and its virtual grounds at vx after the bias is ready, and at ss its outputs still
* draw charge from vcm there; the timer keeps the taps stiff until that charge has moved.
XMstart_p1 start_series pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ L 0.5 for power-down leakage
XMstart_p2 start_request bias_ready start_series vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ pull-up while the bias is not ready
XMstart_p3 start_request start_done start_series vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ pull-up while the timer runs
XMstart_n1 start_request pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMstart_n2 start_request bias_ready start_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, two in series
XMstart_n3 start_stack start_done vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, two in series

* Drive the start-up divider's switches together
* start_b opens the vrefp end one fast stage before start opens the vrefn end and vx. With one end
* open and the other closed, vcm runs towards that end's reference through 7.5 kohm; start_b from a
* slow inverter of start left the vrefp end closed for nanoseconds after the vrefn end had opened,
* and vcm rose 7 to 14 mV at ss when the divider opened.
XMstart_sharpen1_p start_request_b start_request vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two small stages sharpen the timer's slow edge
XMstart_sharpen1_n start_request_b start_request vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMstart_sharpen2_p start_sharp start_request_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 ad=0.4872 as=0.4872 pd=3.84 ps=3.84 nf=1 $ drives the start_b driver; holds the supply off in power-down
XMstart_sharpen2_n start_sharp start_request_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives the start_b driver
XMstart_b_driver_p start_b start_sharp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ load 300 fF, the 150 um switch gate; on in power-down
XMstart_b_driver_n start_b start_sharp vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ load 300 fF, the 150 um switch gate
XMstart_driver_p start start_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 100 fF, the 48 um and 4 um switch gates; holds the supply off in power-down
XMstart_driver_n start start_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 100 fF, the 48 um and 4 um switch gates

* Recharge taps through start-up divider
* Ten 1.5 kohm units in the same ratio, switched at both ends and at vx, so that the taps and
* the first integrator's capacitors held between them by its reset recharge from their power-down
* levels; the 90 kohm divider alone would take about 2 us, and a 30 kohm one that ended with the
* boost left vcm 9 mV low at the release. It draws 67 uA from the references only in the first
* microseconds after the release; open, it draws nothing and leaves the taps alone. It joins vcm
* without a switch, since a gate at mid-rail barely conducts at ss and 0 C: open at both ends and at
* vx, its units hang from vcm and carry no current.
XSstart_top start_0 start_b vrefp vdd sky130_fd_pr__pfet_01v8 W=150 L=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58 nf=1 $ 53 ohm at ss; its gate is 0.3 V or more above vrefp when open
XRs1 start_0 start_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 1.5 kohm unit
XRs2 start_1 start_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 1.5 kohm unit
XRs3 start_2 start_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 1.5 kohm unit
XRs4 start_3 start_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 1.5 kohm unit
XRs5 start_4 vcm vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 1.5 kohm unit
XRs6 vcm start_6 vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 1.5 kohm unit
XRs7 start_6 start_7 vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 1.5 kohm unit
XRs8 start_7 start_8 vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 1.5 kohm unit
XRs9 start_8 start_vx vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 1.5 kohm unit
XRs10 start_vx start_10 vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 1.5 kohm unit
XSstart_bottom start_10 start vrefn vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 $ 25 ohm at ss, so vx starts within about 1 mV
XSstart_vx vx start start_vx vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ about 250 ohm beside the 1.35 kohm tap

* Decouple taps, 20.8 pF each
XCvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvcm5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvcm6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvcm7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvcm8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvx1 vx vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvx2 vx vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvx3 vx vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvx4 vx vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvx5 vx vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvx6 vx vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvx7 vx vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit
XCvx8 vx vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF unit

* Estimate wire loads
* Decoupling capacitors with their bottom plate on a supply add no bottom-plate load to the node.
Cwire_vbn vbn vss 50f $ wire estimate, route to both integrators
Cwire_vbp vbp vss 50f $ wire estimate, route to both integrators
Cwire_vcasn vcasn vss 50f $ wire estimate, route to both integrators
Cwire_vcasp vcasp vss 50f $ wire estimate, route to both integrators
Cwire_vcm vcm vss 100f $ wire estimate, route to every block
Cwire_vx vx vss 100f $ wire estimate, route to both integrators
Cwire_iref iref vss 20f $ wire estimate, mirror gate across the trim arrays
Cwire_detect_p detect_p vss 2f $ wire estimate, local
Cwire_detect_n detect_n vss 2f $ wire estimate, local
Cwire_bias_ready bias_ready vss 20f $ wire estimate, route to the clock generator
Cwire_start_b start_b vss 5f $ wire estimate, local
Cwire_start start vss 5f $ wire estimate, local
Cwire_start_timer start_timer vss 2f $ wire estimate, local
Cwire_start_vx start_vx vss 5f $ wire estimate, local
.ends dsm_bias
