* Clock phase generator
.subckt dsm_clkgen vdd vss clk pd decp decn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch selp selp_b seln seln_b
* Every PMOS has L >= 0.25 um, so an off PMOS leaks about 3 pA/um in power-down at ff.
* Driver sizes (n/p width) sit on the lines marked 'load'; scale both to change a load.

* Invert power-down
XMpd_invp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, long PMOS for leakage
XMpd_invn pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, long PMOS for leakage

* Buffer clock input
* Keep these stages small: they toggle in power-down and set its clock current.
XMclk_in1p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small load on the 50 ohm clock line
XMclk_in1n clk_n clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small load on the 50 ohm clock line
XMclk_in2p clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives the arming flop and clock gate
XMclk_in2n clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ drives the arming flop and clock gate

* Arm on falling clock edge
* The first flop takes pd_b on the falling edge, which gives the second flop half a period to settle.
XMarm_tg_inn pd_b clk_p arm_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMarm_tg_inp pd_b clk_n arm_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMarm_master_norn1 arm_master_q arm_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, forced low by pd
XMarm_master_norn2 arm_master_q pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, forced low by pd
XMarm_master_norp1 arm_master_nor_stack1 arm_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, forced low by pd
XMarm_master_norp2 arm_master_q pd arm_master_nor_stack1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, forced low by pd
XMarm_master_fbp arm_master_hold arm_master_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
XMarm_master_fbn arm_master_hold arm_master_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
XMarm_tg_master_holdn arm_master_hold clk_n arm_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMarm_tg_master_holdp arm_master_hold clk_p arm_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMarm_tg_slaven arm_master_q clk_n arm_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMarm_tg_slavep arm_master_q clk_p arm_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMarm_slave_norn1 armed arm_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, forced low by pd
XMarm_slave_norn2 armed pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, forced low by pd
XMarm_slave_norp1 arm_slave_nor_stack1 arm_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, forced low by pd
XMarm_slave_norp2 armed pd arm_slave_nor_stack1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, forced low by pd
XMarm_slave_fbp arm_slave_hold armed vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
XMarm_slave_fbn arm_slave_hold armed vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
XMarm_tg_slave_holdn arm_slave_hold clk_p arm_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMarm_tg_slave_holdp arm_slave_hold clk_n arm_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Gate clock by armed
* armed rises while clk is low, so the gated clock starts with a whole high pulse.
XMclk_gatep1 gated_clk_n clk_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives run flop and phase 2 gate
XMclk_gatep2 gated_clk_n armed vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives run flop and phase 2 gate
XMclk_gaten1 gated_clk_n clk_p clk_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives run flop and phase 2 gate
XMclk_gaten2 clk_gate_stack1 armed vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives run flop and phase 2 gate
XMclk_gate_invp gated_clk_p gated_clk_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives run flop and phase 1 gate
XMclk_gate_invn gated_clk_p gated_clk_n vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ drives run flop and phase 1 gate

* Start run on rising clock edge
* run rises just after clk rises, so the first phase after release is a whole phase 1.
XMrun_tg_inn armed gated_clk_n run_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMrun_tg_inp armed gated_clk_p run_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMrun_master_norn1 run_master_q run_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, forced low by pd
XMrun_master_norn2 run_master_q pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, forced low by pd
XMrun_master_norp1 run_master_nor_stack1 run_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, forced low by pd
XMrun_master_norp2 run_master_q pd run_master_nor_stack1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, forced low by pd
XMrun_master_fbp run_master_hold run_master_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
XMrun_master_fbn run_master_hold run_master_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
XMrun_tg_master_holdn run_master_hold gated_clk_p run_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMrun_tg_master_holdp run_master_hold gated_clk_n run_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMrun_tg_slaven run_master_q gated_clk_p run_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMrun_tg_slavep run_master_q gated_clk_n run_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMrun_slave_norn1 run run_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, forced low by pd
XMrun_slave_norn2 run pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, forced low by pd
XMrun_slave_norp1 run_slave_nor_stack1 run_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, forced low by pd
XMrun_slave_norp2 run pd run_slave_nor_stack1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, forced low by pd
XMrun_slave_fbp run_slave_hold run vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
XMrun_slave_fbn run_slave_hold run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak keeper
XMrun_tg_slave_holdn run_slave_hold gated_clk_n run_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMrun_tg_slave_holdp run_slave_hold gated_clk_p run_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Delay run for latch enable
* Hold latch low until phase 1 has started after release; pd clears the enable at once.
XMrun_delay1p run_delay_1 run vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow delay stage
XMrun_delay1n run_delay_1 run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow delay stage
XMrun_delay2p run_delay_2 run_delay_1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow delay stage
XMrun_delay2n run_delay_2 run_delay_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow delay stage
XMrun_delay3p run_delay_3 run_delay_2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow delay stage
XMrun_delay3n run_delay_3 run_delay_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slow delay stage
XMrun_late_norn1 run_late run_delay_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, forced low by pd
XMrun_late_norn2 run_late pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, forced low by pd
XMrun_late_norp1 run_late_nor_stack1 run_delay_3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, forced low by pd
XMrun_late_norp2 run_late pd run_late_nor_stack1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, forced low by pd

* Gate clock by run
XMphase1_gatep1 phase1_request_b gated_clk_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast edge into phase 1 NOR
XMphase1_gatep2 phase1_request_b run vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast edge into phase 1 NOR
XMphase1_gaten1 phase1_request_b gated_clk_p phase1_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast edge into phase 1 NOR
XMphase1_gaten2 phase1_gate_stack1 run vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast edge into phase 1 NOR
XMphase2_gatep1 phase2_request_b gated_clk_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast edge into phase 2 NOR
XMphase2_gatep2 phase2_request_b run vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast edge into phase 2 NOR
XMphase2_gaten1 phase2_request_b gated_clk_n phase2_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast edge into phase 2 NOR
XMphase2_gaten2 phase2_gate_stack1 run vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast edge into phase 2 NOR

* Delay phase 2 end for gap
* Size these stages for a gap of 1.5 ns or more at ff; each ns they add comes off the ss integrating window.
XMgap2_inv1p gap2_1 phi2d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ sets the non-overlap gap
XMgap2_inv1n gap2_1 phi2d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ sets the non-overlap gap
XMgap2_inv2p phase2_busy gap2_1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ sets the non-overlap gap
XMgap2_inv2n phase2_busy gap2_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ sets the non-overlap gap

* Start phase 1 after phase 2
XMphase1_norn1 phase1_start phase1_request_b vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ drives the phase predriver
XMphase1_norn2 phase1_start phase2_busy vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ drives the phase predriver
XMphase1_norp1 phase1_nor_stack1 phase1_request_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the phase predriver
XMphase1_norp2 phase1_start phase2_busy phase1_nor_stack1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the phase predriver

* Predrive phase 1
XMphase1_prep phase1_start_b phase1_start vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ drives two drivers and delay
XMphase1_pren phase1_start_b phase1_start vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives two drivers and delay

* Drive phi1
XMphi1_drivep phi1 phase1_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ load 150 fF
XMphi1_driven phi1 phase1_start_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 150 fF

* Drive phi1_b
XMphi1_b_prep phase1_start_c phase1_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ predriver
XMphi1_b_pren phase1_start_c phase1_start_b vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ predriver
XMphi1_b_drivep phi1_b phase1_start_c vdd vdd sky130_fd_pr__pfet_01v8 W=3.5 L=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 $ load 100 fF
XMphi1_b_driven phi1_b phase1_start_c vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 100 fF

* Delay phase 1 for phi1d
XMphase1_delay1p phase1_delay_1 phase1_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ delay stage
XMphase1_delay1n phase1_delay_1 phase1_start_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ delay stage
XMphase1_delay2p phase1_delay_2 phase1_delay_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ delay stage, drives predrivers
XMphase1_delay2n phase1_delay_2 phase1_delay_1 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.7 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ delay stage, drives predrivers

* Drive phi1d
XMphi1d_drivep phi1d phase1_delay_2 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ load 150 fF
XMphi1d_driven phi1d phase1_delay_2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 150 fF

* Drive phi1d_b
XMphi1d_b_prep phase1_delay_3 phase1_delay_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ predriver
XMphi1d_b_pren phase1_delay_3 phase1_delay_2 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ predriver
XMphi1d_b_drivep phi1d_b phase1_delay_3 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ load 150 fF
XMphi1d_b_driven phi1d_b phase1_delay_3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 150 fF

* Delay phase 1 end for gap
XMgap1_inv1p gap1_1 phi1d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ sets the non-overlap gap
XMgap1_inv1n gap1_1 phi1d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ sets the non-overlap gap
XMgap1_inv2p phase1_busy gap1_1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ sets the non-overlap gap
XMgap1_inv2n phase1_busy gap1_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ sets the non-overlap gap

* Start phase 2 after phase 1
XMphase2_norn1 phase2_start phase2_request_b vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ drives the phase predriver
XMphase2_norn2 phase2_start phase1_busy vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ drives the phase predriver
XMphase2_norp1 phase2_nor_stack1 phase2_request_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the phase predriver
XMphase2_norp2 phase2_start phase1_busy phase2_nor_stack1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the phase predriver

* Predrive phase 2
XMphase2_prep phase2_start_b phase2_start vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ drives two drivers and delay
XMphase2_pren phase2_start_b phase2_start vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives two drivers and delay

* Drive phi2
XMphi2_drivep phi2 phase2_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=6.5 L=0.25 ad=1.885 as=1.885 pd=13.58 ps=13.58 nf=1 $ load 200 fF
XMphi2_driven phi2 phase2_start_b vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ load 200 fF

* Drive phi2_b
XMphi2_b_prep phase2_start_c phase2_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ predriver
XMphi2_b_pren phase2_start_c phase2_start_b vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ predriver
XMphi2_b_drivep phi2_b phase2_start_c vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ load 150 fF
XMphi2_b_driven phi2_b phase2_start_c vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 150 fF

* Delay phase 2 for phi2d
XMphase2_delay1p phase2_delay_1 phase2_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ delay stage
XMphase2_delay1n phase2_delay_1 phase2_start_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ delay stage
XMphase2_delay2p phase2_delay_2 phase2_delay_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ delay stage, drives predrivers
XMphase2_delay2n phase2_delay_2 phase2_delay_1 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.7 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ delay stage, drives predrivers

* Drive phi2d
XMphi2d_drivep phi2d phase2_delay_2 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ load 150 fF
XMphi2d_driven phi2d phase2_delay_2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 150 fF

* Drive phi2d_b
XMphi2d_b_prep phase2_delay_3 phase2_delay_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ predriver
XMphi2d_b_pren phase2_delay_3 phase2_delay_2 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ predriver
XMphi2d_b_drivep phi2d_b phase2_delay_3 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ load 150 fF
XMphi2d_b_driven phi2d_b phase2_delay_3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 150 fF

* Open latch after phi1 falls
* latch rises when phi1_b rises and falls when phase 1 starts again, after phi2d has fallen.
XMlatch_gatep1 latch_b phase1_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast rise of latch
XMlatch_gatep2 latch_b phi1_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast rise of latch
XMlatch_gatep3 latch_b run_late vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast rise of latch
XMlatch_gaten1 latch_b phase1_start_b latch_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast rise of latch
XMlatch_gaten2 latch_gate_stack1 phi1_b latch_gate_stack2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast rise of latch
XMlatch_gaten3 latch_gate_stack2 run_late vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fast rise of latch
XMlatch_drivep latch latch_b vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ load 30 fF
XMlatch_driven latch latch_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ load 30 fF

* Gate selp by phi2d
XMselp_gatep1 selp_request_b phi2d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives two predrivers
XMselp_gatep2 selp_request_b decp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives two predrivers
XMselp_gaten1 selp_request_b phi2d selp_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives two predrivers
XMselp_gaten2 selp_gate_stack1 decp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives two predrivers
XMselp_drivep selp selp_request_b vdd vdd sky130_fd_pr__pfet_01v8 W=3.5 L=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 $ load 100 fF
XMselp_driven selp selp_request_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 100 fF

* Drive selp_b
XMselp_b_prep selp_request selp_request_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ predriver
XMselp_b_pren selp_request selp_request_b vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ predriver
XMselp_b_drivep selp_b selp_request vdd vdd sky130_fd_pr__pfet_01v8 W=3.5 L=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 $ load 100 fF
XMselp_b_driven selp_b selp_request vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 100 fF

* Gate seln by phi2d
XMseln_gatep1 seln_request_b phi2d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives two predrivers
XMseln_gatep2 seln_request_b decn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives two predrivers
XMseln_gaten1 seln_request_b phi2d seln_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives two predrivers
XMseln_gaten2 seln_gate_stack1 decn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives two predrivers
XMseln_drivep seln seln_request_b vdd vdd sky130_fd_pr__pfet_01v8 W=3.5 L=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 $ load 100 fF
XMseln_driven seln seln_request_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 100 fF

* Drive seln_b
XMseln_b_prep seln_request seln_request_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ predriver
XMseln_b_pren seln_request seln_request_b vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ predriver
XMseln_b_drivep seln_b seln_request vdd vdd sky130_fd_pr__pfet_01v8 W=3.5 L=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 $ load 100 fF
XMseln_b_driven seln_b seln_request vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 100 fF

.ends dsm_clkgen
