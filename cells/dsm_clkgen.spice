* Clock phase generator
.subckt dsm_clkgen vdd vss clk pd bias_ready decp decn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ phi2a phi2a_b chop chop_b latch selp selp_b seln seln_b int1_reset
* Every PMOS that is off with the full supply across it in power-down has L >= 0.25 um,
* or sits in series with one that does; the others use L = 0.15 um.
* Every node is driven by static logic, so a stopped clock leaves no node to drift.
* clk reaches only gates whose outputs and stack nodes stay put in power-down, so a running clk
* draws no supply current there.

* Invert power-down
XMpd_inverter_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; static, so clk draws no supply current in power-down
XMpd_inverter_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; static, so clk draws no supply current in power-down

* Gate clk for the release synchronizer
* pd_b sits next to the output, so clk moves no stack node in power-down.
XMclk_gate_p1 clk_gated_b clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMclk_gate_p2 clk_gated_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; on in power-down
XMclk_gate_n1 clk_gated_b pd_b clk_gate_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMclk_gate_n2 clk_gate_stack clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMclk_gated_p clk_gated clk_gated_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; holds the supply off in power-down
XMclk_gated_n clk_gated clk_gated_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Arm while clk low and the bias is ready
* armed = bias_ready and (clk low or armed): set in clk low, cleared whenever bias_ready falls.
XMarm_n1 armed_b bias_ready arm_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMarm_n2 arm_stack clk_gated_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMarm_n3 arm_stack armed vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, keeps armed
XMarm_p1 armed_b bias_ready vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; on in power-down
XMarm_p2 arm_p_stack clk_gated_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMarm_p3 armed_b armed arm_p_stack vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, keeps armed
XMarmed_p armed armed_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; holds the supply off in power-down
XMarmed_n armed armed_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* See bias_ready through a whole clk high
* seen = armed and (clk high or seen): set at the clk rise, cleared with armed.
XMseen_n1 seen_b armed seen_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMseen_n2 seen_stack clk_gated vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMseen_n3 seen_stack seen vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, keeps seen
XMseen_p1 seen_b armed vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; on in power-down
XMseen_p2 seen_p_stack clk_gated vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMseen_p3 seen_b seen seen_p_stack vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, keeps seen
XMseen_inverter_p seen seen_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; holds the supply off in power-down
XMseen_inverter_n seen seen_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Run from the next clk fall
* run = pd_b and (clk low and seen, or run): set once, cleared only by power-down.
XMrun_n1 run_b pd_b run_stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum, sets run quickly at the clk fall
XMrun_n2 run_stack clk_gated_b run_set_stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum
XMrun_n3 run_set_stack seen vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice minimum
XMrun_n4 run_stack run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, keeps run
XMrun_p1 run_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; on in power-down
XMrun_p2 run_p_stack clk_gated_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMrun_p3 run_p_stack seen vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMrun_p4 run_b run run_p_stack vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, keeps run
XMrun_inverter_p run run_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives hold, reset driver and keeper; holds the supply off in power-down
XMrun_inverter_n run run_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Hold phase 1 until run
* hold = not pd and not run: phi1 and phi1d stay high, so the first integrator's level-shift
* capacitors stay on vbn and vbp while the bias detectors judge them.
XMhold_p1 hold_stack pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ holds the supply off in power-down
XMhold_p2 hold run hold_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ in series with the long device
XMhold_n1 hold pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMhold_n2 hold run vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ ends the hold quickly at the release

* Drive int1_reset
* int1_reset = not run: high in power-down and until the release at a clk fall.
XMint1_reset_p int1_reset run vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ load 20 fF, first-integrator reset gates; on in power-down
XMint1_reset_n int1_reset run vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ load 20 fF, first-integrator reset gates

* Sense the end of phase 2
* done is high once phi2a has fallen and both selects have opened.
XMdone_p1 done_stack1 phi2a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ three in series, drives the phase 1 gate
XMdone_p2 done_stack2 selp done_stack1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ three in series, drives the phase 1 gate
XMdone_p3 done seln done_stack2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ three in series, drives the phase 1 gate
XMdone_n1 done phi2a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMdone_n2 done selp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMdone_n3 done seln vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Start phase 1 after phase 2 is done, or hold it
* phase1_start_b = not (hold or clk and run and done); phase 1 still ends on clk at once.
* hold's PMOS sits next to vdd, so clk moves no stack node in power-down.
XMphase1_gate_p0 phase1_gate_p_stack hold vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ in series with each pull-up below, drives phi1 driver, predriver and delay
XMphase1_gate_p1 phase1_start_b done phase1_gate_p_stack vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives phi1 driver, predriver and delay
XMphase1_gate_p2 phase1_start_b run phase1_gate_p_stack vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives phi1 driver, predriver and delay
XMphase1_gate_p3 phase1_start_b clk phase1_gate_p_stack vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ ends phase 1 on the clk fall
XMphase1_gate_n0 phase1_start_b hold vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ holds phase 1
XMphase1_gate_n1 phase1_start_b done phase1_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives phi1 driver, predriver and delay
XMphase1_gate_n2 phase1_gate_stack1 run phase1_gate_stack2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives phi1 driver, predriver and delay
XMphase1_gate_n3 phase1_gate_stack2 clk vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives phi1 driver, predriver and delay

* Drive phi1
XMphi1_driver_p phi1 phase1_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ load 116 fF plus wire
XMphi1_driver_n phi1 phase1_start_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 116 fF plus wire

* Drive phi1_b
* phi1_b follows phi1 by one small stage; phi1 opens first.
XMphase1_predriver_p phase1_start phase1_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives phi1_b driver
XMphase1_predriver_n phase1_start phase1_start_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ drives phi1_b driver
XMphi1_b_driver_p phi1_b phase1_start vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ load 88 fF plus wire; on in power-down
XMphi1_b_driver_n phi1_b phase1_start vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 88 fF plus wire

* Delay phase 1 end
* The long NMOS delays only the end of phase 1 and sets most of the gap before phase 2;
* the short PMOS keeps phi1d close behind phi1 at the start.
XMphase1_delay_p phase1_delayed phase1_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ fast start of phi1d
XMphase1_delay_n phase1_delayed phase1_start_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the gap, 1.5 ns or more at ff

* Drive phi1d_b
XMphi1d_b_driver_p phi1d_b phase1_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 130 fF plus wire; on in power-down
XMphi1d_b_driver_n phi1d_b phase1_delayed vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 130 fF plus wire

* Drive phi1d
* phi1d falls last at the end of phase 1 and gates phase 2.
XMphase1d_predriver_p phase1_delayed_b phase1_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives phi1d driver; on in power-down
XMphase1d_predriver_n phase1_delayed_b phase1_delayed vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ drives phi1d driver
XMphi1d_driver_p phi1d phase1_delayed_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ load 79 fF plus wire
XMphi1d_driver_n phi1d phase1_delayed_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 79 fF plus wire

* Start phase 2 after phi1d
* phi1d falls last at the end of phase 1, so it sits next to the output; run_b next to vdd.
* Its long channel slows only the start of phase 2, and phase 2 still ends on clk at once.
XMphase2_gate_n1 phase2_start run_b vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ drives phi2_b driver, predriver and delay
XMphase2_gate_n2 phase2_start clk vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ drives phi2_b driver, predriver and delay
XMphase2_gate_n3 phase2_start phi1d vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ drives phi2_b driver, predriver and delay
XMphase2_gate_p1 phase2_gate_stack1 run_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives phi2_b driver, predriver and delay; holds the supply off in power-down
XMphase2_gate_p2 phase2_gate_stack2 clk phase2_gate_stack1 vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives phi2_b driver, predriver and delay
XMphase2_gate_p3 phase2_start phi1d phase2_gate_stack2 vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ long channel delays phase 2 after phi1d, the gap behind phi1d

* Drive phi2_b
XMphi2_b_driver_p phi2_b phase2_start vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ load 206 fF plus wire until the supply switches move to phi2a_b; on in power-down
XMphi2_b_driver_n phi2_b phase2_start vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ load 206 fF plus wire until the supply switches move to phi2a_b

* Drive phi2
* phi2 follows phi2_b by one small stage, which the NMOS and PMOS switches tolerate.
XMphase2_predriver_p phase2_start_b phase2_start vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives phi2 driver; on in power-down
XMphase2_predriver_n phase2_start_b phase2_start vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ drives phi2 driver
XMphi2_driver_p phi2 phase2_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 219 fF plus wire until the supply switches move to phi2a
XMphi2_driver_n phi2 phase2_start_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 219 fF plus wire until the supply switches move to phi2a

* Delay phase 2 end
* The long PMOS delays only the end of phase 2 and sets the gap before phi2a starts its delay;
* the short NMOS keeps phi2d close behind phi2 at the start.
XMphase2_delay_p phase2_delayed_b phase2_start vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the gap, 1.5 ns or more at ff; on in power-down
XMphase2_delay_n phase2_delayed_b phase2_start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ phi2d about 1 ns after the freeze, so a bit caught at the freeze resolves first

* Drive phi2d
XMphi2d_driver_p phi2d phase2_delayed_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ load 75 fF plus wire and select gates
XMphi2d_driver_n phi2d phase2_delayed_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 75 fF plus wire and select gates

* Drive phi2d_b
XMphase2d_predriver_p phase2_delayed phase2_delayed_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives phi2d_b driver
XMphase2d_predriver_n phase2_delayed phase2_delayed_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ drives phi2d_b driver
XMphi2d_b_driver_p phi2d_b phase2_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 105 fF plus wire; on in power-down
XMphi2d_b_driver_n phi2d_b phase2_delayed vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 105 fF plus wire

* Delay phi2a end behind phi2d
* phase2a_delay rises at once with phi2d and falls through a poly resistor into a MIM capacitor
* when phi2d falls. An RC delay holds its value across the corners better than a gate delay: the
* first amplifier's current is trimmed, so its time constant barely moves with the corner, and the
* resistor and capacitor corners both shorten the delay at ff, where its minimum is set.
XMphase2a_set_p phase2a_delay phase2_delayed_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ charges the delay capacitor in a few ns; holds the supply off in power-down
XMphase2a_release_n phase2a_release phase2_delayed_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ far below the resistor
XRphase2a_delay phase2a_delay phase2a_release vss sky130_fd_pr__res_high_po w=0.35 l=76.1 $ 75 kohm unit
XCphase2a_delay phase2a_delay vss sky130_fd_pr__cap_mim_m3_1 w=12 l=11 $ 0.26 pF; with the resistor, 13 ns from phi2d to phi2a at ff and 23 ns at ss

* Gate phi2a, high from phase 2 start until the delay ends
* phase2a_end = not (phase2_start or phase2a_delay); the slow delay input sits next to vdd.
XMphase2a_gate_p1 phase2a_gate_stack phase2a_delay vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives phi2a driver and predriver
XMphase2a_gate_p2 phase2a_end phase2_start phase2a_gate_stack vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives phi2a driver and predriver
XMphase2a_gate_n1 phase2a_end phase2a_delay vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMphase2a_gate_n2 phase2a_end phase2_start vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ phi2a rises with phi2

* Drive phi2a
XMphi2a_driver_p phi2a phase2a_end vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ load 115 fF plus wire, first-integrator footer gates; holds the supply off in power-down
XMphi2a_driver_n phi2a phase2a_end vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 115 fF plus wire, first-integrator footer gates

* Drive phi2a_b
* phi2a_b follows phi2a by one small stage, as phi2_b and phi2 do.
XMphase2a_predriver_p phase2a_start phase2a_end vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives phi2a_b driver; holds the supply off in power-down
XMphase2a_predriver_n phase2a_start phase2a_end vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ drives phi2a_b driver
XMphi2a_b_driver_p phi2a_b phase2a_start vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 120 fF plus wire, first-integrator header gates; on in power-down
XMphi2a_b_driver_n phi2a_b phase2a_start vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 120 fF plus wire, first-integrator header gates

* Open latch after phi1 falls, close at phase 2 start
* latch is the comparator clock and the freeze: it rises after phi1 falls while phi1d is still high,
* and falls when phase2_start rises, which is the defined freeze instant before phi2d.
* It stays low through phase 2, the gap after it and phase 1, so the quantizer's bit gate is shut
* while the comparator resets; latch stays low until run rises at the release.
XMlatch_pull_p1 latch_gate_stack1 run_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ holds the supply off in power-down
XMlatch_pull_p2 latch_gate_stack2 phi1d_b latch_gate_stack1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ opens only in the gap after phi1
XMlatch_pull_p3 latch phi1 latch_gate_stack2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ phi1 falls last, so it sits next to the output
XMlatch_clear_n1 latch run_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ clears latch in power-down and in the hold
XMlatch_clear_n2 latch phi1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ clears latch in phase 1
XMlatch_clear_n3 latch phase2_start vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ freeze: clears latch when phase 2 starts

* Keep latch between drives
* latch floats from phi1d falling to phase 2 and from phase 2 to phi1, so a weak keeper holds it.
XMlatch_keep_inverter_p latch_keep_b latch vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; on in power-down
XMlatch_keep_inverter_n latch_keep_b latch vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMlatch_keep_p latch latch_keep_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak, the drivers overpower it; long enough for power-down
XMlatch_keep_n latch latch_keep_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak, the drivers overpower it

* Gate selp from phi2d to phi2a
* selp_b = not (decp and phi2a and (phi2d or selp)): selp closes on phi2d and holds itself until
* phi2a falls, one gate delay before it opens. decp and decn are the quantizer's frozen bit, steady
* from the freeze to the next freeze, so a select can change only with phi2d and phi2a.
XMselp_gate_n1 selp_b phi2a selp_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ three in series, load 84 fF plus wire, two 24 um reference gates
XMselp_gate_n2 selp_gate_stack1 phi2d selp_gate_stack2 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ three in series, load 84 fF plus wire, two 24 um reference gates
XMselp_gate_n3 selp_gate_stack1 selp selp_gate_stack2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeps selp after phi2d falls
XMselp_gate_n4 selp_gate_stack2 decp vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ three in series, load 84 fF plus wire, two 24 um reference gates
XMselp_gate_p1 selp_b decp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ static, the bit changes before phi2a rises
XMselp_gate_p2 selp_b phi2a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ opens selp one gate delay after phi2a falls; on in power-down
XMselp_gate_p3 selp_gate_p_stack phi2d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ completes the static gate
XMselp_gate_p4 selp_b selp selp_gate_p_stack vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ completes the static gate
XMselp_driver_p selp selp_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 14 fF plus wire, two 4 um reference gates
XMselp_driver_n selp selp_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ load 14 fF plus wire, two 4 um reference gates

* Gate seln from phi2d to phi2a
XMseln_gate_n1 seln_b phi2a seln_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ three in series, load 84 fF plus wire, two 24 um reference gates
XMseln_gate_n2 seln_gate_stack1 phi2d seln_gate_stack2 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ three in series, load 84 fF plus wire, two 24 um reference gates
XMseln_gate_n3 seln_gate_stack1 seln seln_gate_stack2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeps seln after phi2d falls
XMseln_gate_n4 seln_gate_stack2 decn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ three in series, load 84 fF plus wire, two 24 um reference gates
XMseln_gate_p1 seln_b decn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ static, the bit changes before phi2a rises
XMseln_gate_p2 seln_b phi2a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ opens seln one gate delay after phi2a falls; on in power-down
XMseln_gate_p3 seln_gate_p_stack phi2d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ completes the static gate
XMseln_gate_p4 seln_b seln seln_gate_p_stack vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ completes the static gate
XMseln_driver_p seln seln_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 14 fF plus wire, two 4 um reference gates
XMseln_driver_n seln seln_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ load 14 fF plus wire, two 4 um reference gates

* Delay the chopper clock behind phi1
* The long NMOS delays the rise of chop_clock by a few ns, so chop toggles after the first
* integrator's virtual grounds are tied to vx.
XMchop_delay_p chop_clock_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; on in power-down
XMchop_delay_n chop_clock_b phi1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the delay after phi1
XMchop_clock_p chop_clock chop_clock_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; holds the supply off in power-down
XMchop_clock_n chop_clock chop_clock_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Divide by two, master stage
* A static master-slave flip-flop that toggles on the chop_clock rise; int1_reset clears it, so chop
* is low in power-down and through the hold.
XMchop_master_in_p1 chop_master_in_stack chop_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, takes chop_b while chop_clock is low
XMchop_master_in_p2 chop_master chop_clock chop_master_in_stack vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMchop_master_in_n2 chop_master chop_clock_b chop_master_in_nstack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMchop_master_in_n1 chop_master_in_nstack chop_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMchop_master_nor_p1 chop_master_nor_stack int1_reset vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ holds the supply off in power-down
XMchop_master_nor_p2 chop_master_b chop_master chop_master_nor_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ in series with the long device
XMchop_master_nor_n1 chop_master_b chop_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMchop_master_nor_n2 chop_master_b int1_reset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clears the master
XMchop_master_keep_p1 chop_master_keep_stack chop_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, keeps the master while chop_clock is high
XMchop_master_keep_p2 chop_master chop_clock_b chop_master_keep_stack vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; holds the supply off in power-down
XMchop_master_keep_n2 chop_master chop_clock chop_master_keep_nstack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMchop_master_keep_n1 chop_master_keep_nstack chop_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Divide by two, slave stage
XMchop_slave_in_p1 chop_slave_in_stack chop_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, takes the master while chop_clock is high
XMchop_slave_in_p2 chop_slave chop_clock_b chop_slave_in_stack vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMchop_slave_in_n2 chop_slave chop_clock chop_slave_in_nstack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMchop_slave_in_n1 chop_slave_in_nstack chop_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMchop_slave_nor_p1 chop_slave_nor_stack int1_reset vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ holds the supply off in power-down
XMchop_slave_nor_p2 chop_state chop_slave chop_slave_nor_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ in series with the long device
XMchop_slave_nor_n1 chop_state chop_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMchop_slave_nor_n2 chop_state int1_reset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clears chop
XMchop_slave_keep_p1 chop_slave_keep_stack chop_state vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, keeps the slave while chop_clock is low
XMchop_slave_keep_p2 chop_slave chop_clock chop_slave_keep_stack vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMchop_slave_keep_n2 chop_slave chop_clock_b chop_slave_keep_nstack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMchop_slave_keep_n1 chop_slave_keep_nstack chop_state vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Drive chop
* chop_state and chop_slave are complements, so each output has a predriver and a driver.
XMchop_predriver_p chop_pre chop_state vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives chop driver; on in power-down
XMchop_predriver_n chop_pre chop_state vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ drives chop driver
XMchop_driver_p chop chop_pre vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ load 100 fF plus wire, first-integrator swap gates; holds the supply off in power-down
XMchop_driver_n chop chop_pre vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 100 fF plus wire, first-integrator swap gates

* Drive chop_b
XMchop_b_predriver_p chop_b_pre chop_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives chop_b driver; holds the supply off in power-down
XMchop_b_predriver_n chop_b_pre chop_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ drives chop_b driver
XMchop_b_driver_p chop_b chop_b_pre vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ load 100 fF plus wire, first-integrator swap gates; on in power-down
XMchop_b_driver_n chop_b chop_b_pre vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 100 fF plus wire, first-integrator swap gates

* Estimate wire loads, release latches
* Give these static latch nodes their wire load: without it the simulator flipped armed, seen and run
* together in one long time step at ff, with every input steady, and released a reset pulse.
Cwire_armed armed vss 5f $ wire estimate, local
Cwire_armed_b armed_b vss 5f $ wire estimate, local
Cwire_seen seen vss 5f $ wire estimate, local
Cwire_seen_b seen_b vss 5f $ wire estimate, local
Cwire_run run vss 5f $ wire estimate, local
Cwire_run_b run_b vss 5f $ wire estimate, local

.ends dsm_clkgen
