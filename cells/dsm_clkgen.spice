* Clock phase generator
.subckt dsm_clkgen vdd vss clk pd decp decn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch selp selp_b seln seln_b
* Every PMOS that is off with the full supply across it in power-down has L >= 0.25 um,
* or sits in series with one that does; the others use L = 0.15 um.
* armed_b, ready and run_b are dynamic while clk runs: each is refreshed every period, and
* a clock stopped for a few microseconds (the trim reading) leaks them by well under 10 mV.

* Invert power-down
XMpd_inverter_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; static, so clk draws no supply current in power-down
XMpd_inverter_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; static, so clk draws no supply current in power-down

* Arm while clk high
* pd is asynchronous; armed_b settles during clk high and has half a period before ready samples it.
XMarm_reset armed_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, holds armed_b high in power-down
XMarm_enable armed_b pd_b arm_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; next to the output so clk toggles no supply current
XMarm_clock arm_stack clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum

* Ready while clk low
* ready rises in clk low, so the first phase 1 after release is whole.
XMready_enable ready_stack armed_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ holds the supply off in power-down
XMready_clock ready clk ready_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ in series with the long device
XMready_reset ready armed_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clears ready with armed_b

* Run after first phase 1
* run_b falls during the first phi1, which enables phase 2 and the comparator latch.
XMrun_set run_b phi1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMrun_reset run_b ready vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, holds run_b high in power-down

* Start phase 1 after phi2d_b
* phi2d_b rises last at the end of phase 2, so it sits next to the output;
* its long channel slows only the start of phase 1, and phase 1 still ends on clk at once.
XMphase1_gate_p1 phase1_start_b phi2d_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives phi1 driver, predriver and delay
XMphase1_gate_p2 phase1_start_b ready vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives phi1 driver, predriver and delay
XMphase1_gate_p3 phase1_start_b clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives phi1 driver, predriver and delay
XMphase1_gate_n1 phase1_start_b phi2d_b phase1_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ long channel delays phase 1 after phi2d_b, the gap behind phi2d
XMphase1_gate_n2 phase1_gate_stack1 ready phase1_gate_stack2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives phi1 driver, predriver and delay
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
XMphi2_b_driver_p phi2_b phase2_start vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ load 206 fF plus wire; on in power-down
XMphi2_b_driver_n phi2_b phase2_start vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ load 206 fF plus wire

* Drive phi2
* phi2 follows phi2_b by one small stage, which the NMOS and PMOS switches tolerate.
XMphase2_predriver_p phase2_start_b phase2_start vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives phi2 driver; on in power-down
XMphase2_predriver_n phase2_start_b phase2_start vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ drives phi2 driver
XMphi2_driver_p phi2 phase2_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 219 fF plus wire
XMphi2_driver_n phi2 phase2_start_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 219 fF plus wire

* Delay phase 2 end
* The long PMOS delays only the end of phase 2 and sets most of the gap before phase 1;
* the short NMOS keeps phi2d close behind phi2 at the start.
XMphase2_delay_p phase2_delayed_b phase2_start vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the gap, 1.5 ns or more at ff; on in power-down
XMphase2_delay_n phase2_delayed_b phase2_start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ phi2d about 1 ns after the freeze, so a bit caught at the freeze resolves first

* Drive phi2d
XMphi2d_driver_p phi2d phase2_delayed_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ load 75 fF plus wire and select gates
XMphi2d_driver_n phi2d phase2_delayed_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ load 75 fF plus wire and select gates

* Drive phi2d_b
* phi2d_b rises last at the end of phase 2 and gates phase 1.
XMphase2d_predriver_p phase2_delayed phase2_delayed_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives phi2d_b driver
XMphase2d_predriver_n phase2_delayed phase2_delayed_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ drives phi2d_b driver
XMphi2d_b_driver_p phi2d_b phase2_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 105 fF plus wire; on in power-down
XMphi2d_b_driver_n phi2d_b phase2_delayed vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 105 fF plus wire

* Open latch after phi1 falls, close at phase 2 start
* latch is the comparator clock and the freeze: it rises after phi1 falls while phi1d is still high,
* and falls when phase2_start rises, which is the defined freeze instant before phi2d.
* It stays low through phase 2, the gap after it and phase 1, so the quantizer's bit gate is shut
* while the comparator resets; latch stays low until run_b falls in the first phi1.
XMlatch_pull_p1 latch_gate_stack1 run_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ holds the supply off in power-down
XMlatch_pull_p2 latch_gate_stack2 phi1d_b latch_gate_stack1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ opens only in the gap after phi1
XMlatch_pull_p3 latch phi1 latch_gate_stack2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ phi1 falls last, so it sits next to the output
XMlatch_clear_n1 latch run_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ clears latch in power-down
XMlatch_clear_n2 latch phi1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ clears latch in phase 1
XMlatch_clear_n3 latch phase2_start vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ freeze: clears latch when phase 2 starts

* Keep latch between drives
* latch floats from phi1d falling to phase 2 and from phase 2 to phi1, so a weak keeper holds it.
XMlatch_keep_inverter_p latch_keep_b latch vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum; on in power-down
XMlatch_keep_inverter_n latch_keep_b latch vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMlatch_keep_p latch latch_keep_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak, the drivers overpower it; long enough for power-down
XMlatch_keep_n latch latch_keep_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak, the drivers overpower it

* Gate selp by phi2d
* decp and decn are the quantizer's frozen bit, steady from the freeze to the next freeze,
* so a select can change only with phi2d.
XMselp_gate_p1 selp_b phi2d vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 84 fF plus wire, two 24 um reference gates
XMselp_gate_p2 selp_b decp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 84 fF plus wire, two 24 um reference gates
XMselp_gate_n1 selp_b phi2d selp_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 84 fF plus wire, two 24 um reference gates
XMselp_gate_n2 selp_gate_stack1 decp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 84 fF plus wire, two 24 um reference gates
XMselp_driver_p selp selp_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 14 fF plus wire, two 4 um reference gates
XMselp_driver_n selp selp_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ load 14 fF plus wire, two 4 um reference gates

* Gate seln by phi2d
XMseln_gate_p1 seln_b phi2d vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 84 fF plus wire, two 24 um reference gates
XMseln_gate_p2 seln_b decn vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 84 fF plus wire, two 24 um reference gates
XMseln_gate_n1 seln_b phi2d seln_gate_stack1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 84 fF plus wire, two 24 um reference gates
XMseln_gate_n2 seln_gate_stack1 decn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ load 84 fF plus wire, two 24 um reference gates
XMseln_driver_p seln seln_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load 14 fF plus wire, two 4 um reference gates
XMseln_driver_n seln seln_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ load 14 fF plus wire, two 4 um reference gates

.ends dsm_clkgen
