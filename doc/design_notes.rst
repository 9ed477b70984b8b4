Design notes
============

Each design failure met while the modulator was built, with its cause and its fix. The newest is
last. A figure here names the run that showed it; "scratch" means a copy of a bench that was not
committed.

Bias divider at the wrong tap
-----------------------------

The first bias generator divided vrefp - vrefn in four equal res_high_po segments, so vx came out at
0.55 V and the switches of the virtual grounds lacked gate drive at 1.62 V. The divider now has
segments of 5 : 4 : 1 from vrefp to vrefn, for vcm = 0.8 V and vx = 0.4 V.

Start-up boost on a fixed delay
-------------------------------

The first start-up boost ended on an RC delay of about 1 µs; at tt and ss vbp was still 0.35 V off
when it ended, and vbn settled about 8 µs after release (bias generator alone). The boost now feeds
both nodes and is ended by detectors that compare each node with a copy of its own target.

Comparator memory of the last bit
---------------------------------

The first quantizer decided +1 mV the wrong way (``clkq`` at tt): the SR latch loaded the
comparator's outputs with a gate load that depended on the bit it held. The latch is now fed through
inverters from decp and decn, so both outputs see equal loads.

Clock generator clocked in power-down
-------------------------------------

The first clock generator drew 0.30 µA at tt in power-down with clk running, because its
synchronizer and phase gates kept toggling. The clock is now gated after the first synchronizer stage.

Non-overlap gap against the integrating window
----------------------------------------------

The first clock generator had a 1.1 ns gap at ff; longer delay inverters mended it but cut the window
at ss to 86.76 ns. The delay now sits in the gap feedback (two L = 1 µm inverters taken from the
delayed phases), which gives 1.87 ns at ff and 87.96 ns at ss (``clkq``).

Clock generator too slow to simulate
------------------------------------

The first clock generator had 150 transistors and every edge cost transient time. It now has 66 (two
synchronizer stages and a run node instead of two flip-flops, phase gates taking clk directly), and
the quantizer went from 35 to 27.

Symmetric delay inverters set one gap only
------------------------------------------

Equal-length delay inverters delayed one phase's rising edge and the other's falling edge, so the gap
after phase 1 came from the fast NMOS, 1.16 ns at ff (``clkq``). Each delay inverter now has one long
device, on the edge that ends its phase: 1.69 ns at ff, 89.2 ns window at ss.

First integrator too slow at 10 µA a side
-----------------------------------------

The first cut ran 10 µA a side and settled with a 15.7 ns time constant, 1.4% to 1.6% at ss against
0.05% (``settle`` with ideal phases), because the plan's 0.7 pF load left out Ci1's bottom plate and
the feedback capacitors. The amplifier became 20 fingers of the replica (about 18 µA a side) and the
trim target moved from 24 µA to 42 µA.

Wide amplifier fingers against the replica
------------------------------------------

Single 20 µm fingers carried 26% more (NMOS) and 23% less (PMOS) current per µm than the replica's
2 µm and 4 µm devices, because the kit bins its models by finger width. Every amplifier device is now
built from fingers of the replica's width; copies agree within 0.1%.

Transmission gates near mid-rail at ss and 0 C
----------------------------------------------

At ss, 1.62 V and 0 C both devices of a transmission gate near 0.8 V sit near threshold, so the second
integrator's input switch and the common-mode switches lagged the first integrator's output by 1.6 mV
to 5 mV. Four times wider switches took settling at ss and 0 C from 0.5% to 0.21%; the feedforward
sum's switch was the rest (below).

Overshoot window over the DAC switching kick
--------------------------------------------

The first step bench read 96% overshoot at tt on a 2.5 mV step, because the unequal DAC switches
kicked the outputs by 2.5 mV to 4 mV. The switches were balanced and the benches now read two
integrators' difference (below).

Simulation time of the whole modulator
--------------------------------------

The first whole-modulator dc run took 12 minutes at gear and reltol 1e-4, nearly all in BSIM4
evaluation. The smaller clock generator and quantizer and trapezoidal integration at reltol 1e-3
bring it to about 3 minutes; 121, 120 and 120 ones of 160 at +0.5 FS and tt under the three settings.
The integrator benches keep gear and a tighter reltol because they resolve 0.05% of a step.

Trim reading taken as an ngspice error
--------------------------------------

The trim search stopped at its first code, because it took every line starting with "error" as an
ngspice error, and the reading deck prints ``error_pct``. It now matches only ``Error:`` lines.

First-integrator common mode above vcm
--------------------------------------

The first integrator's output common mode settled at 1.0 V to 1.14 V (``wake`` at all corners): each
cycle its switches leave common-mode charge that the feedback removes only by 2 Ccm/Ci1 = 1/16 a
cycle. 600 fF feedback capacitors brought it to 0.90 V but broke settling (1.0% at ss 0 C) and were
not kept; the charge itself was cancelled later (below).

Integrating phases with no reference and select glitches
--------------------------------------------------------

A tone record at tt found three phases of 2060 with no reference, because an undecided comparator
left both selects open, and 42 phases ending in a 1 ns to 2 ns select pulse after the clk rise, from
the comparator's reset. The decision is now frozen: ``latch`` rises after phi1 falls and falls when
phase 2 starts; while it is high, two gated stacks let the comparator set or clear a held bit, which
keeps its value if the comparator does not decide. decp, decn and bs are that bit, so the selects
cannot change inside the window. The ``decide`` bench (sums of ±100 mV, 0 V and ±1 µV at each clk
rise) and ``clkq`` pass at every corner; on the old cells ``decide`` read select_ok = 0 at tt.

Freeze on phi1d falls before the comparator at ss
-------------------------------------------------

A freeze on phi1d's fall came 0.03 ns before a 1 mV decision at ss (``clkq``). The freeze is phase
2's start instead, 1.4 ns later at ss, and latch is held between its drives by a keeper.

Slow latch rise through three series PMOS
-----------------------------------------

Three 2 µm series PMOS left a 0.21 ns decision margin at ss (``clkq``); at 4 µm each it is 1.13 ns.

Bit latch kicked at start-up
----------------------------

The ``quant_offset`` bench starts with pd low, and the balanced bit latch tipped on the first latch
edge, which the bench read as a trip point (-19.5 mV offset at tt, 3 sigma -28.6 mV over 8 samples).
The latch devices now sit next to vss, and the hold pair leans to bit = 0 so that the operating point
is not balanced: 3 sigma 17.2 mV.

Second integrator charged with the first one's common mode
----------------------------------------------------------

In the whole modulator at tt vcm climbed from 0.80 V to 1.00 V and the second integrator's common mode
sat 0.5 V to 0.7 V high (scratch ``dc``), because it returned each Cs2 bottom plate to vcm and so took
the first integrator's common-mode error as charge. One switch between the two bottom plates on phi1d
now moves only the differential charge: -33 mV to -44 mV.

First integrator's fixed common-mode charge
-------------------------------------------

The first integrator's output common mode sat +114 mV from vcm, about 34 fC a cycle (scratch runs with
ideal taps, tt). Making one group of devices ideal at a time gave the shares:

================================================  ==========  =========
Devices made ideal                                Change      Charge
================================================  ==========  =========
Top-plate switches (phi1)                         -21 mV      6.3 fC
Level-shift charging switches                     -19 mV      5.7 fC
Common-mode feedback switches                     -13 mV      3.9 fC
Supply switches (header and footer)               -39 mV      11.8 fC
Second integrator's input switches on x1          +15 mV      -4.6 fC
================================================  ==========  =========

The fix: each footer is as wide as its header, so their overlaps cancel; full-size dummies on the
top-plate and level-shift switches; common-mode switches with NMOS as wide as PMOS. The common mode
came to +19 mV to +22 mV at tt, and settling at ss and 0 C fell from 0.238% to 0.140%. A 60 µm
footer tuned to cancel the rest moved the second integrator to +101 mV and was not kept.

Second integrator's own common-mode charge
------------------------------------------

Against 2 Ccm2 = 40 fF each femtocoulomb a cycle moves the second integrator's common mode by 25 mV;
it read +72 mV at ss. Footers as wide as headers, dummies, balanced switches and Ccm2 of 40 fF took it
to +15 mV.

Divider taps against the residual charge
----------------------------------------

A 200 kΩ divider let vcm sit 11 mV high at tt. A 40 kΩ divider held vcm within 3 mV and vx within
2 mV at the phase ends (tt, +0.5 FS); it was later cut to 30 kΩ for the wake-up (below).

DAC reference switches of unequal charge
----------------------------------------

vrefp went through a 24 µm PMOS and vrefn through a 4 µm NMOS, so the two decisions kicked the
bottom plates differently. Each reference switch is now the same transmission gate (24 µm PMOS,
4 µm NMOS): 330 Ω and 319 Ω at ss, R_on Cs1 about 0.4 ns.

Common mode too slow to wake
----------------------------

With the charge cancelled, ``wake`` read 22.5 µs at tt: the common mode falls about 0.1 V while the
level-shift capacitors recharge through the virtual grounds, and the feedback removes 1/16 of it a
cycle. 300 fF feedback capacitors gave 8.7 µs at tt but 19.6 µs at ff and 0.097% settling at ss and
70 C; 225 fF gave 9.4 µs at tt and 0.051%. The feedback stayed at 150 fF. The doubled feedback pulled
vcm 9.3 mV low, so the divider went to 30 kΩ (33 µA).

Rail margin and the select glitch
---------------------------------

The continuous rail margin fell to 0.238 V 2 ns after a clk rise (``dc`` at tt, scratch copy saving the
selects): selp fell and seln rose for about 2.5 ns while phi2 fell, and the opposite reference kicked
x1 by 0.42 V. The frozen decision path removed the glitch.

Wake-up after the repair
------------------------

A scratch ``wake`` at tt showed the amplifier nearly off for the first two phases after release, so
the common mode dropped 248 mV and took 73 cycles to return at 1/16 a cycle; the amplifier current then
alternated by about 5% with the bit pattern. Holding the first integrator in reset until the bias is
ready was the fix, built later with ``bias_ready`` (below).

Slow settling tail from the feedforward sum
-------------------------------------------

At ss and 0 C the first integrator settled with a 35 ns tail that carried 2% to 3% of the step
(0.238%). A scratch ``settle`` that saves x1's loads found it in the feedforward sum: its 1.5/3 µm x1
switch near 0.8 V lagged by 13 mV at the end of the phase, and its 3 µm reset switch carried x1's
coupled charge off the sum node. Scratch runs at ss and 0 C:

========================================================  ================
Feedforward sum                                           Settling error
========================================================  ================
As drawn                                                  0.238%
Removed from the load (a measurement only)                0.0068%
x1 switch 16 times wider                                  0.074%
Low-threshold x1 switch and four times wider reset        0.0185%
========================================================  ================

The sum kept wider reset switches; the low-threshold devices were later replaced (below). The new
switches added about 17 fF a phase and raised the power at tt from 67 µW to 69 µW.

Headroom of the first-integrator amplifier stack
------------------------------------------------

The ``stack_margin`` row first read -590 mV at ss and 0 C, because it counted the header and footer,
which are switches in deep triode. The amplifying devices keep at least 128 mV (Mp, ``settle`` at ss):
the row now covers Mp, Mpc, Mnc and Mn and prints the switches' drop beside it. The 51 dB gain that
the review read was x1 over the residual at one state, which takes the 0.355 mV offset for gain error;
two states give 76.4 dB.

Settling figure against the simulator tolerance
-----------------------------------------------

The settle figure moved from 0.0187% at reltol 1e-5 to 0.0087% at 1e-6 (ss, 0 C), because decisions
began while the bias was waking, and the integrator kept whatever those first steps left. The drive
now gives no decision for the first 16 cycles, and the figure moves by under 0.001% from reltol 1e-4
to 1e-6. The deck runs at reltol 1e-5.

Overshoot read on two integrators
---------------------------------

The ``step1`` and ``step2`` benches run two identical integrators from one clock generator and read
the overshoot on their difference, so the DAC kick cancels. Both rows read 0% at every corner.

Low-threshold switches in the feedforward sum
---------------------------------------------

The settling repair first used nfet_01v8_lvt and pfet_01v8_lvt, outside the specification's device
list. They became 12/24 µm standard transmission gates: 0.0150% at ss and 0 C against 0.0120%.

Phase loads of the clock generator bench
----------------------------------------

The grown switches added gate load to the phases; the ``clkq`` and ``decide`` benches now load each
phase with its gate area at about 10 fF/µm² plus 10 fF of wire, and the select drivers doubled.

Wake-up after the common-mode and decision-path repairs
-------------------------------------------------------

``wake`` read 12.96 µs at tt, 16.3 µs at ss and 24.9 µs at ff (schematic, f7e1f7b): the common mode
falls about 0.25 V after release and the feedback removes 1/16 a cycle. Two stronger feedbacks
(scratch, schematic):

========================  ==========================  ========================
Ccm1 and its switches     Settling, ss 0 C / 70 C     Wake-up, tt / ss / ff
========================  ==========================  ========================
150 fF, 16 µm (kept)      0.015% / 0.016%             12.96 µs at tt
225 fF, 24 µm             0.030% / 0.038%             9.8 / 12.6 / 6.7 µs
300 fF, 32 µm             0.059% / 0.080%             8.5 / 8.5 / 23.1 µs
========================  ==========================  ========================

With the 600 fF attempt these were three recorded attempts; the row stayed open until the reset hold.

Decision at the freeze with the grown phase loads
-------------------------------------------------

With the grown phase loads a ±1 µV sum resolved at the freeze at ss, after phi2d had opened a select,
so one window saw both selects (``decide``). phi2d's start NMOS became 0.5 µm long, later 1 µm, and
the bit latch's hold pair twice as wide: ``decide`` and ``clkq`` pass at every corner, also at trtol 7.

Bit latch flipped by a loose truncation tolerance
-------------------------------------------------

A tone record at trtol 20 read 50.3 dB against 101.9 dB for the ideal loop with a white floor. A
scratch ``dc`` at ss found 9 of 158 bits that flipped back within 0.6 ns after latch fell, with no
device driving them, where the simulator took 0.6 ns steps. The modulator benches run at trtol 7.
A 300 plus 512-cycle record at tt gave x1 step residuals of 1.12 mV rms (trtol 20), 0.137 mV
(reltol 1e-3, trtol 7) and 0.016 mV (reltol 1e-4), so at reltol 1e-3 the simulator sets a record's
floor near 80 dB; the record runs at reltol 1e-4.

Common-mode capacitors as array units
-------------------------------------

The 150 fF common-mode capacitors were not array units; each is now two 7.07 µm units, 200 fF.
Settling at ss became 0.0286% (0 C) and 0.0300% (70 C), schematic.

Stack margin: current cut at the cascode gates
----------------------------------------------

Four attempts cut the current at the cascode gates instead of with a header and footer (scratch
``settle`` and ``dc``, schematic):

======================================================  ==================  ===========================================
Attempt                                                 Stack margin        What failed
======================================================  ==================  ===========================================
Cascode gates from the replica's vcasn and vcasp        99 / 108 / 98 mV    Gate charge through the replica's drops:
                                                                            settling 0.58% at ss
Cascode gates from fixed divider taps                   -142 mV at ss       Mp out of saturation at ss 0 C
vcasn from a 1.0 V tap, vcasp from vrefn                118 / 195 / 216 mV  Common mode 41 mV to 101 mV low, current
                                                                            +28% to +46%
Cascode nodes joined outside phase 2                    127 / 204 / 227 mV  Common mode 68 mV low; 118 µW
======================================================  ==================  ===========================================

The cascode gates' swing couples charge into the virtual ground while the amplifier still drives.
The header and footer stay, and the row covers the amplifying devices (above).

First-integrator pole above 1
-----------------------------

The model fit read a first-integrator pole of 1.012 at tt: about 1% of x1 reached Ci1 again each
cycle, all of it in phase 1, while the outputs float. Scratch ``dc`` runs that regress Ci1's stored
charge on x1 put +0.41% in the 9 ns after the integrating phase (the second integrator's and the sum's
switches on x1 opening on phi2d after the amplifier stopped) and the rest in phase 1 (Mpc and the
common-mode switches). The fix: the amplifier's supply opens on phi2a, after phi2d, and the selects
after phi2a. The model fits 0.99803 to 0.99881 with it (``.ci/run`` on a clean clone of 5d97b79).

Run time with the drawn first integrator
----------------------------------------

With Magic's netlist (366 transistors against 70) ``.ci/run`` took 44.5 minutes and 274 CPU-minutes.
``layout/merge_fingers.py`` merges each device's fingers back; a ``dc`` run takes 2.0 minutes
instead of 3.6 and reads the same figures. The whole-modulator configuration uses it.

CI past two hours on two cores
------------------------------

The clean-clone ``.ci/run`` of commit 5ed4e8b ran past the CI machine's 7200 s: the spec check of
``signoff/dsm.toml`` alone took 6951 s, and the ``model`` and ``agree`` benches reached their 20 and
40 minute limits at every corner. An instrumented run of the same commit on this machine (8 cores
shared with two other jobs, each ngspice run's user time) read 12.0 to 15.4 CPU-minutes for each of
the 17 whole-modulator ``dc`` runs, 5.0 to 6.7 for each trim reading (four or five a search, eleven
searches), 12 for each ``wake`` run, 10 to 11.5 for ``step1`` and ``settle`` and 5 to 6 for
``step2``; one fit of the old step deck (gear, reltol 1e-5 over the counted steps) took 25 minutes,
and the model and agree benches fitted six times. The ``agree`` bench also ran the six ``dc`` runs at
±0.5 FS a second time. The fix: the ``dc`` deck writes the agree samples and the ``agree`` bench
reads a finished ``dc`` run of the same netlist and header; the ``model`` and ``agree`` benches of a
corner share one fit; the trim search walks from code 8 and reads three codes at tt instead of four,
where the plan of the architecture names a bisection; the step deck among the macro's blocks (trap,
reltol 1e-4, 48 steps, about 14 CPU-minutes) replaces the stand-alone one; and the two benches
allow 90 minutes.

A ``.ci/run`` of commit 640f0ee held to two cores of this machine (``taskset``) was stopped after
70 minutes, with the ``dc``, ``settle``, ``step1``, ``step2``, ``wake`` and ``pd`` benches done in
about 100 CPU-minutes: 3.3 to 4.3 CPU-minutes for each ``dc`` run while two ran on two cores, but
5.4 to 5.8 while the two configurations ran side by side, four simulations on two cores. On commit
b0c6619 an extracted ``settle`` run took 6.3 CPU-minutes side by side and 3.0 alone on the same deck,
so CI now runs the configurations one after another. The drawn repair of the first integrator
(commit 71544ac with XMin at 12/24 µm) makes a ``dc`` run about 1.2 times slower: 5.9 and 6.1
CPU-minutes at ss against 4.4 and 5.7 for commit 640f0ee, four runs alone on four cores. On that
branch the quiescent-current deck solves with KLU, 7.3 CPU-minutes for the four drift runs at tt
against 11.5 with the default solver, and the trim table was written again with it; this commit
keeps the default solver and its trim table. The clean-clone ``.ci/run`` of commit 6a08ba8 on
8 cores took 85 minutes and 428 CPU-minutes (``time``, user), its first 20 minutes beside a stopped
run's last simulations: each ``dc`` run 6.1 to 8.3 CPU-minutes with eight at a time, each trim
reading 1.5 to 2.5 (37 readings), each drift run 1.7 to 2.8 (twelve), each trim history run 9 to
11 (three), each step deck of the model 7.6 to 8.5 (three, and three more for the planted chopper
fault), ``step1`` and ``wake`` about 7.5 each and the extracted settling runs 5.7 to 7.0. This
commit was not run whole.

Model
=====

Failures met while the real-number model and its fitting decks were built.

Floating nodes in the noise deck
--------------------------------

The noise deck held its DC levels through 1 TΩ resistors, which the off switches out-leak, so the
operating point railed the output. Noiseless 10 GH inductors to the taps' levels now set them; they
open above 1 Hz.

Pole fit from one run
---------------------

A fit from one run with x1 climbing read the pole as 1.0123 at tt but 1.0015 at ss, where the bias
still wakes in the counted cycles and a drift looks like a level dependence. The fit takes a climbing
and a falling run with a shared drift term.

Third-order distortion of the record
------------------------------------

A record at reltol 1e-3 read 64.6 dB, mostly a third harmonic at -71.0 dBFS that the first integrator's
error also holds. It is the simulator's: at reltol 1e-4 the same cells read -97.3 dBFS and 91.0 dB
(4096-cycle records, tt, schematic, e19b65e), while the pole above 1 read the same at both tolerances.

Flicker noise of the first amplifier
------------------------------------

The noise deck estimated 27.6 µV in band at tt (30.5 µV at ff) against 6.6 µV of flicker in the
budget: each Mn gave 65 nV/√Hz at 1 kHz. The model read 86.7 dB to 88.8 dB of dynamic range. The
first amplifier is now chopped (below).

Agreement at the limit from reset
---------------------------------

The agree bench read 0.025 FS at tt, at the limit: the model started from reset while the
transistors' bias and common mode still settled before the window, so the two entered it in different
phases of the bit pattern.

Comparator fault outside the ramp
---------------------------------

The planted comparator fault at half width gave more than 20 mV offset, outside the bench's ramp, so
the run was void. At 3.6 µm against 4 µm the row reads -22.6 mV (3 sigma) and the model's
comparator_offset_mv -7.

First-integrator layout
=======================

Failures met while ``layout/dsm_int1.tcl`` was drawn and signed off extracted:

- DRC capm.2b and capm.11: top-plate pads too near bottom plates, units 1.17 µm apart. Pads keep
  1.2 µm from other bottom plates; units stand 10.2 µm apart.
- DRC metal1 and metal2: every via missed its stripe, because Magic's bounding box leaves out the
  implants. Each device is made once in a scratch cell and placed by its bounding box.
- DRC metal1 spacing and area: single-finger pads 0.12 µm apart, gate pads under minimum area. Pads
  are as narrow as the rules allow; gate pads grow to 0.093 µm².
- DRC metal3 and a short: the two rows' stubs met in one bus. Each row has its own bus.
- LVS: the schematic's wire estimates can't be drawn; they are gone, and the extraction gives the loads.
- LVS: half of the header's fingers floated, because the generator contacts short gates alternately.
- Settling: the first clean layout settled to 0.478% at ss 0 C against 0.0084% on the schematic.
  Tracks 0.3 µm apart across the array coupled the sides and the outputs to the bottom plates.
  Mirrored halves, short tracks, capacitors beside their transistors, the bus under the array and
  paired rows brought it to 0.041%; interdigitated twins to 0.0378% (0 C) and 0.0433% (70 C).
- Device reads: the benches read devices by name, which extraction renumbers; they now read copies
  of the amplifier devices on the drawn side's nets (``benches/int1_sense.spice``).

Chopped first amplifier
-----------------------

Runs of ``int1_settle``, ``int1_swap`` and ``int1_offset``, schematic unless a line says extracted:

- Settling at ss and 70 C read 0.059%: the bench's chop toggled after its clock stopped, so the
  inputs swapped while the amplifiers drove. chop moves only a few ns into phase 1.
- Output switches gated by phi1_b alone closed while the top-plate switches conducted: x1 lost 2 mV a
  cycle at ff. A three-input NAND (phi1_b, phi1d_b, chop) gates them: 0.024 mV.
- Gate-to-virtual-ground wire estimates (57 fF, 117 fF) fed the wrong side while chop was high:
  0.133%. Each amplifier's gates now couple only to its own nodes.
- 20 fingers a device left about 0.055% one code below the picked one; 24 fingers (trim target 47 µA).
- The offset bench read x1 after phi2a fell, when the floating virtual grounds carry the last select's
  charge (±19 mV); it reads 0.5 ns before.
- The offset falls 9.4-fold in sigma over four seeds (1.20 mV held, 0.127 mV chopped, tt), not
  tenfold: about 0.15 mV stays in every seed.

Chopped first integrator drawn
------------------------------

- The first drawing coupled the amplifiers' inputs 64 fF to the sides' nets; settling at ss 0 C read
  0.0216%. Reordered tracks gave 0.0033%.
- The gain then differed by 6% between chop states, from 3.4 fF to 22 fF of gate coupling to the
  bottom plates and amp_out: a charge on a gate net reaches the integrator multiplied by about 4 to 9
  and lands on the other side while chop is high. Under 1 fF the gains differ by 0.25%.

Wake-up and power-down with the reset hold
------------------------------------------

- Divider switches of 200 Ω and 102 Ω moved vx by 2.2 mV; at 100 µm and 24 µm they are 80 Ω and 51 Ω.
- phi2a fell 11.8 ns after phi2d at ff with 0.24 pF; 0.26 pF gives 12.8 ns at ff, 22.9 ns at ss.
- The clock-stop bench lost its time resolution near 1 ms; it now finds edges by trig and targ
  differences, and breakpoints hold the step while clk runs.
- Wake-up read 3.0 µs at tt and 6.7 µs at ss but 19.8 µs at ff (schematic): the chopped integrator's
  common mode moves by up to 7 mV with x1 and chop. With the three feedback attempts above this is the
  fourth recorded attempt at the row.

Reference power and the second integrator after the reset hold
--------------------------------------------------------------

Runs of ``dc`` and ``wake`` on the merged extraction of the drawn first integrator, other blocks
schematic:

- With every pin counted, power read 150.1 µW to 152.9 µW at tt: the 30 kΩ divider drew 33 µA from
  the references. It is now ten 9 kΩ units (11 µA) with 20.8 pF on each tap, and a 15 kΩ start-up
  divider recharges the taps after the release until bias_ready and a 2 µs timer have both ended.
  Its vcm end has no switch, because a mid-rail gate barely conducts at ss and 0 C. Power reads
  139.8 µW to 140.0 µW at tt (merged main, ``dc`` at ±0.5 FS).
- The second integrator's reset ended with pd, so its virtual grounds floated at 0.69 V through the
  hold and x2 fell 0.3 V at the first phase 2 (rail margin 0.161 V, ``dc`` at tt). It now takes
  int1_reset, its level-shift capacitors sit on vbn and vbp while it holds, and its supply follows
  NAND(phi1, pd_b), since its amplifiers on during the hold pulled 4.6 µA from vcm (taps 12.5 mV).
- The 90 kΩ divider with a 30 kΩ start-up divider ending at bias_ready left vcm 8.6 mV low at cycle 10
  (``dc`` at tt); the feedforward sum now joins its Cf1 and Cf2 plates instead of returning each to
  vcm, which removes about 90 nA from the vcm tap.
- The start-up divider's two ends opened nanoseconds apart when start_b came from a minimum inverter,
  and vcm rose 7 mV to 14 mV at ss; sized drivers open both within one stage (1.5 mV). Half-size
  dummies made it worse (9.4 mV) and were removed.
- At ff the simulator flipped the release latch's armed, seen and run nodes together in one long
  time step with every input steady, twice in one ``dc`` run, and each pulse reset both integrators
  (taps 12.4 mV). The same pulse appears on the old bias cell. 5 fF wire estimates on those nodes
  removed it from that run; a maximum time step in the benches would be the surer cure and is not
  built.

Chopped first integrator redrawn as mirror images
-------------------------------------------------

``int1_swap`` at ff and ``int1_offset`` at tt on the merged extraction, unless a line says otherwise:

- Clock edges reached the two amplifiers' gates unequally (phi2a to pgate_p 0.24 fF, to pgate_n under
  0.05 fF): 1.42 mV with x1 at 0. The amplifiers and their wiring are now mirror images about the
  array's axis, with a p net and its n twin in one channel.
- inn ran beside phi1 (21.9 fF), so x1 drifted 2 mV a cycle. Inputs and bottom plates keep away from
  clocks.
- Common-mode units beside the level-shift units coupled 2.9 fF and 3.9 fF to amp_in_p: 0.41 mV to
  0.54 mV. They now sit among the Ci1 units.
- Gate stubs crossing the amp_out tracks (0.84 fF an amplifier) leaked only while chop toggled:
  0.21 mV. amp_out jumps at the middle of the NMOS row: 0.056 mV. That drawing ran outn beside vbp
  (30 fF) and settled to 0.0505% one code below at ss and 70 C (``signoff/dsm_int1.toml``); outn
  moved between the references and vcm gives 0.0450% and 0.114 mV. output_swap stays open at
  0.114 mV, the third recorded attempt (1.68 mV, 0.056 mV with settling lost, 0.114 mV).
- chopper_offset reads 0.74, 7.3, 17.4 and 7.5 (1.07, 23.0, 10.0 and 19.1 on the schematic). Shifting
  one device's gate at a time on the schematic puts about 23 µV (1 sigma) on each NMOS output-swap
  switch, 8 µV on the common-mode output switches and 6 µV on the PMOS swap switches: charge onto a
  floating output of one side, which the chopper does not move. Seed 1 holds only 0.15 mV without
  chopping, so it would need under 15 µV chopped. With the output-switch widths of 1 µm and 4 µm
  tried before and the two drawings above, the row stays open.
- With the mirror-image block and the new bias, the first integrator's output common mode reads
  50.5 mV to 53.3 mV at ff (``dc`` at ±0.5 FS, merged main), against 44.8 mV to 46.1 mV with the new
  bias on the old drawing and 46.6 mV to 49.8 mV with the mirror drawing on the old bias. At vin = 0 it
  sits 56 mV to 66 mV above vcm at ss and ff (``wake``), and it moves 6 mV to 9 mV with the bit
  pattern, so wake-up, which waits for it to stay within 5 mV of its final value, reads 2.8 µs at tt
  but 10.6 µs at ss and 11.2 µs at ff. Both rows stay open.

Run time of the benches
-----------------------

Runs of single benches at one corner, merged extraction, while the KLU solver and a looser wake-up
tolerance went into the benches:

- Every measure of the model's step deck failed after the tolerance change, because ``stop when``
  stays true after ``resume``; the deck deletes the stop before it resumes.
- Tightening the step decks to reltol 1e-5 only four cycles before the counted ones moved the fitted
  leak at ss by 7% (1189 to 1106 ppm), because the bias still drifts 0.5 mV a cycle there; twelve
  cycles keep it at 1171 ppm.
- The same loose wake-up in ``step1`` moved its overshoot by 7% (0.4709% to 0.4372%); ``step1`` keeps
  its tolerance and takes KLU alone.
- KLU moved the ``wake`` figure at tt from 10.42 µs to 24.09 µs and stopped the trim history deck
  with "Timestep too small" at the release, so ``wake``, ``iq`` and ``iq_history`` keep the default
  solver.

Pole fit at ss on the present circuits
--------------------------------------

The model fits the first integrator's pole at 1.0038 at ss (1.0000 at tt, 1.0006 at ff; clean-clone
``.ci/run`` of af755e5), with an input offset of +8.9 mV and a drift of -613 µV a cycle. With 48
warm-up cycles instead of 24 (``signoff sim`` of ``model`` at ss, not kept) the same fit reads 0.99694
with -7.1 mV and -95 µV a cycle, so at ss the leak, offset and drift terms trade against each other
while the chopped first integrator's common mode still wakes. The row stays open until the step
decks' drift term follows that common mode.

Chop terms hidden by alternating decisions
------------------------------------------

The step decks alternated decp and decn every cycle, so chop times the decision was a constant that
the fit took as offset, and the model had one gain for both chop states. One run of 48 seeded
pseudo-random decisions reads the drawn first integrator's gain 0.294% ± 0.006% apart between the
chop states at tt and 0.333% ± 0.009% at ff. With them and the chopped memory of the previous
decision, the model bench reads ``dr_db`` 65.8 dB at tt and 66.6 dB at ff (runs of the model bench
on commit b74a449); the tt model without its chop terms or noise reads 104.0 dB. A fit without the
two earlier decisions' terms left 96 µV of residual a step at tt and 19 µV of standard error on chop
times the decision; with them, 36 µV and 7.5 µV.

The agree deck's chop, read at the end of each phase 2 of its window (tt, the configuration's reltol
1e-3), changed at 98 of the 159 cycle boundaries at -0.5 FS and at 92 at +0.5 FS, while the step deck's
clock generator, in the first-integrator drive at reltol 1e-5, changed it in every counted cycle at
tt, ss and ff. Whether the whole modulator's divide-by-two misses cycles or the simulator's
tolerance does is not yet known; the model alternates chop in every cycle.

Tone record of the chopped first integrator
-------------------------------------------

``make record`` (300 plus 4096 cycles, bin 3, reltol 1e-4, tt) on commit 5b3a648, the old drawing of
the chopped first integrator, read 70.6 dB against 97.5 dB for the ideal loop, with a floor of
-82.6 dBFS a bin and no phase without a transfer; the unchopped schematic had read 91.0 dB on the same
settings. That drawing's output swap moved x1 by 1.68 mV at ff, first taken for the source of the
floor; the chop-state fit below shows that the gains of the two chop states differing is.
The record was not repeated on the mirror-image drawing.

First integrator in each chop state in the whole macro
------------------------------------------------------

``make chop-states`` (``benches/chop_states.sp``) runs every block of the macro with the quantizer's
decision replaced by 150 seeded decisions forced on decp and decn from 67 cycles after the release,
at reltol 1e-4, and fits each x1 step on the design review's eight terms. Gains are per FS of the
measured full scale (0.9989 V at tt), so the review's gains in V/V read about 0.1% lower. The
redrawn block ran on commit 94925a4, the first redrawing (Ci1 units out of the level-shift rows,
before the pgate trunks moved), the old drawing with the layout of 3e79aa2 in a scratch copy of
the same bench.

=====================  ==================  ==================  ==================  ==================
Figure                 Old drawing tt      Redrawn tt          Redrawn ss          Redrawn ff
=====================  ==================  ==================  ==================  ==================
Gain, chop high        0.24967             0.25051             0.25051             0.25052
Gain, chop low         0.24897             0.25061             0.25061             0.25066
Difference             0.282% ± 0.009      −0.039% ± 0.008     −0.038% ± 0.096     −0.056% ± 0.049
Chop × decision        −351 ± 12 µV        +49 ± 10 µV         +47 ± 120 µV        +70 ± 61 µV
Chop × x1              +320 ± 39 µV/V      −207 ± 33 µV/V      −1928 ± 419 µV/V    −490 ± 195 µV/V
Chop alone             +9 ± 10 µV          −35 ± 9 µV          −94 ± 100 µV        +21 ± 53 µV
Previous decision      −59 ± 11 µV         −13 ± 10 µV         +8996 ± 116 µV      −111 ± 60 µV
RMS residual           113 µV              106 µV              1172 µV             623 µV
Cycles with chop held  0                   1                   1                   10
=====================  ==================  ==================  ==================  ==================

- The old drawing agrees with the review (−354 ± 13 µV, +398 µV/V, −3 µV) within two standard errors.
- The redrawn block turns the gain difference over to −0.039%, about five standard errors from zero,
  and raises both gains by about 0.35%.
- In every run of the redrawn block chop toggled twice in some phase 1: once 10 ns to 22 ns after the
  clk rise, while chop_clock is still low, and again on the chop_clock rise. The fit takes the state
  read at each step's end. The old drawing's run showed none. The cause is not yet found.
- At ss the residual of 1.2 mV a step and the previous decision's 9 mV say the eight terms do not
  describe the steps there; those figures are not a measurement of the chop states.
- On the second redrawing (pgate trunks through the row gap, commit 544f72c, tt) the gains read
  0.25180 and 0.25180, a difference of -0.0012% ± 0.0065%, with chop × decision +1.5 ± 8.2 µV, chop
  alone +5.5 ± 6.7 µV, no cycle with chop held and a residual of 79 µV. chop × x1 stays at
  +199 ± 27 µV/V (+147 µV/V on the model's ten terms), leaks of 436 and 834 ppm in the two states,
  where the model's step deck, with the first integrator's own loads and no quantizer, reads
  +3 ± 33 µV/V; the model does not carry this part yet.

Chop-state gains of the drawn first integrator
----------------------------------------------

The drawn first integrator's gains differed by 0.294% between the chop states at tt (model bench,
old drawing), which the alternating step decks had hidden (see above). Runs of the model bench at
each corner on the merged extraction, one per drawing:

- Cause: a coupling from an amplifier's gate nets to its own side's output or bottom plate is a
  Miller capacitance while that amplifier serves its own side and a cross capacitance while it
  serves the other, so it changes the gain of one chop state only. A scratch tally of the extracted
  netlist, each amplifier net's coupling to its own side's nets less its coupling to the other
  side's, gave pgate 3.4 fF, ngate 1.7 fF and amp_in 5.7 fF to the outputs, from the four Ci1 units
  that stood among the level-shift units. Balancing each pair with ideal capacitors in a scratch
  copy of the netlist (first integrator alone, ideal phases) took the difference from 0.29% to 0.01%.
- First attempt: every Ci1 unit moved out of the level-shift rows into two new array rows, with a
  row of dummies between (16 x 7 half-array). The difference read -0.036% at tt, -0.045% at ff and
  -0.054% at ss (commit 3239067 merged with the model, ``dr_db`` 87.4, 84.6 and 96.8 dB).
- What was left came from wiring: the pgate jumper beyond the rows drew both buses' pgate tracks out
  past the same side's other trunks, and the bottom-plate trunk's landing coupled 0.16 fF a side to
  pgate alone. Each 0.1 fF of gate-to-bottom-plate coupling moves the difference by about 0.02%,
  eight times as much as the same coupling to the output, since the bottom plate steps four times as
  far as x1.
- Second attempt: the pgate trunks run on down through the NMOS row's gap under the trunks to the
  lower bus, and the bottom-plate trunks stand beyond the common-mode trunks. The difference reads
  0.005% ± 0.006% at tt, 0.002% ± 0.009% at ff and -0.020% ± 0.019% at ss, and ``dr_db`` 87.9, 91.3
  and 97.4 dB (commit 35bfbd3). The settling rows hold (0.0184% and 0.0378% one code below at ss and
  70 C on the first attempt).
- The tt miss is not fit noise: 96 steps instead of 48 read the chopped previous-decision term at
  +9.2 ± 4.6 µV a step and the gain difference at 0.0057% ± 0.0037%, and ``dr_db`` 86.4 dB; reltol
  1e-6 instead of 1e-5 on the 48 steps changed no term by more than 0.5 µV (scratch runs, not kept).
  The tt model with its chopped previous-decision term set to zero reads 95.7 dB, with its gain
  difference set to zero 93.1 dB, and with every chop term zero 103.8 dB (scratch model runs on the
  tt fit).
- Tried and taken out: two empty tracks on each side of the output-swap gates' bus tracks halved
  their 17 fF to 55 fF couplings to chop_b, cross and selp_b. The only bench that read a change was
  the first integrator alone on ideal phases, whose chop-times-x1 term disagrees with the model's
  step deck even on the schematic, so the tracks were not kept.

Leak that bends with x1, and decision memory at ss
--------------------------------------------------

After the chop-state gains agreed, the whole macro still read a chop-times-x1 term and, at ss, a large
memory of the previous decision. Their causes, and the attempts so far:

- The chop-times-x1 term of a u = 0 run is not a chop-state difference. At u = 0 every step is
  0.25 FS, so x1 sits on 0 or ±0.5 FS at one parity of the cycle count and on ±0.25 FS at the other,
  and chop alternates with the same parity. A leak that changes with |x1| then reads as chop × x1,
  with a sign set by which parity chop high falls on. At tt on the merged extraction the chop-states
  bench read +147 µV/V (commit 14053a5), and the model's step deck, moved into the macro's blocks at
  u = 0, read -239 ± 15 µV/V (commit 6472ecc); which parity chop high fell on in each run was
  not read. The first integrator's schematic maps onto itself when the two amplifiers are swapped
  together with chop and chop_b and with straight and cross, but for the drain and source order of
  the output-swap switches, which the device model treats alike (a scratch check of the netlist), so
  on the schematic the two chop states cannot differ.
- The model's step deck now runs among the macro's blocks (the quantizer as a load with its
  decisions cut, clk at half duty, x1 read 0.2 ns before each clk rise) with x1 squared and x1 cubed
  fitted beside the ten linear terms. At u = 0.1 (commit 8acd63a) the open-loop pattern let x1 drift
  by 0.0028 FS a step at ss, to 0.9 FS, and the fit refused the run; at u = 0.01 x1 stays within
  0.47 FS at every corner. With the time step free, chop missed a change at 1 of 60 readings at tt and
  3 at ss, so the deck holds it to 1 ns. On 48 steps, trap at reltol 1e-4 (commit 9441406, about
  14 CPU-minutes a corner), the model read ``dr_db`` 78.7 dB at tt, 86.1 dB at ss and 86.1 dB at ff.
  The terms move with the number of steps fitted: on 150-step runs of commit 22f13d4, chop × previous
  decision read +31.6 µV at tt on the first 48 steps and +5.7 µV on all 150, ``dr_db`` read 88.9 dB at
  tt and 72.2 dB at ss, and the residual grew with the window (12 to 25 µV at tt, 77 to 175 µV at
  ss). The step law misses something that builds up over the run; in a diagnostic run at tt x1's
  common mode drifted about 0.3 mV a cycle once the decisions started.
- The chop-states bench now holds its time step to 1 ns: without it, ngspice took 2 ns to 3.5 ns
  steps early in phase 1 at ss and chop toggled twice there in some cycles.
- Cause of the bend: at ss on the schematic (scratch copies of the chop-states run with a 1 ns
  step, commit 14053a5), Ci1's charge changes 27.7 ns to 31 ns after the clk rise, at the start of
  phase 1, while the outputs should float. phi2a turns the amplifier's supply off while the output
  switches stay closed until phi1 rises (29.3 ns), so the unpowered amplifier's inner nodes share
  charge with the output (amp_out moves by up to 110 mV), and the output switches open at the phi1d
  kick on the bottom plates; about 270 µV times the sign of x1 is lost there, which points at the
  transmission gates' dead zone near mid-rail. At u = 0.1 with the bend fitted, that run reads chop ×
  x1 +55 ± 79 µV/V, chop × previous decision -0.8 ± 14 µV and x1 cubed +11677 ± 931 µV/V³; a
  scratch ideal loop without kT/C noise reads 84.4 dB with these terms and 103.7 dB without the cube.
- Cause of the memory at ss: with the input at 0.8 V the bottom-plate input switch XMin sits near
  threshold at ss, 0 C and 1.62 V, and phase 1 lasts about 70 ns, since phi1 rises 29 ns after the clk
  rise. When phi1d opens the two bottom plates still differ by 8.8 mV times the previous decision,
  and a quarter of that, 2.2 mV, is the +2.37 mV previous-decision term; the current still flowing
  leaves about 1 mV in the level shift, the term of the decision before.
- Attempts on the schematic at ss (scratch, 40 steps; leak at |x1| of 0.25 and 0.5 FS, 2760 and
  700 ppm before): gating the output swap with phi2a instead of phi1_b read 2840 and 1335 ppm, since
  the switch still opened 0.3 ns to 0.7 ns after the footer turned off; driving the header from the
  exact complement of phi2a read 2513 and 919 ppm. Widening XMin fourfold to 24/48 µm (150 steps)
  took the previous decision from +2367 µV to -49 µV and the decision before from +1016 µV to
  +58 µV, but raised the bend a little (3020 and 850 ppm); it is not kept, since the bend limits the
  dynamic range and the wider switch loads phi1d by 36 µm of gate and phi1d_b by 72 µm, which no row
  was run on.
- On the drawing at tt (scratch copies of the chop-states run on the merged extraction of commit
  14053a5, fitted on the ten linear terms at u = 0, where chop × x1 holds the bend as well) no
  unbalanced coupling makes the extra term: chop × x1
  reads +147 ± 15 µV/V as drawn, +128 ± 6 µV/V with each coupling averaged with its p-n mirror,
  +193 ± 15 µV/V with every coupling equal in the two chop states, and -45 ± 50 µV/V with all wiring
  capacitance removed. A fit of each step split in time puts +146 µV/V between the end of phase 2 and
  60 ns after the clk rise, and Ci1's charge moves 22 ns to 25 ns after it. There the drawing starts
  phase 1 out of order: phi1d rises at 21.99 ns, phi1 0.36 ns later, and the output-swap NMOS opens
  only at 23.02 ns, while the virtual grounds are still displaced by the bottom-plate step. The wiring
  adds 190 fF to phi1 against 57 fF to phi1d and 144 fF to 167 fF to each output-swap gate line,
  which inverters sized for about 20 fF drive; tracks beside their own complement give the most.
  The previous-decision term follows that opening time (-171 µV as drawn, -819 µV with five track
  adjacencies removed, -47 µV with the tracks reordered); the link is measured in time, not proven.
- Attempt on the drawing: the control tracks reordered so that fewer lie beside their complement
  (DRC and LVS clean) read chop × x1 +214 ± 17 µV/V at tt, worse, and were taken out.
- Attempt on the schematic (branch switch-timing, commit b28052f, not merged): the output switches
  open on phi2a through a chop-and-phi2a gate while the amplifier still has its supply, the supply
  switches follow phi2a or either select, so the supply goes off after the last select, and
  amp_out_p and amp_out_n are joined in phase 1. The chop-states bench on the schematic (150 steps,
  ten linear terms) read chop × x1 +73 ± 19 µV/V and a leak of -51 µV/V at ss (-947 and -1649
  before) and -12.5 ± 1.6 and -34 µV/V at tt (-40 and -1021 before). Without the joined outputs the
  ss leak was still -712 µV/V.
- That change drawn (commit 71544ac, DRC and LVS clean, 292 devices) and XMin widened to 12/24 µm
  (commit c67053a, branch st-merge, not merged): the model bench on the merged extraction read
  ``dr_db`` 96.8 dB at tt, 96.2 dB at ff and 80.3 dB at ss, and ``int1_pole`` 0.99952, 0.99987 and
  0.99874; the clean-clone ``.ci/run`` of commit 6a08ba8, where tt picks trim code 8, read 96.6 dB
  and 0.99951 at tt and the same at ss and ff. With XMin at 6/12 µm the drawing read 96.6, 95.5 and
  79.1 dB; at ss its previous-decision term was +37.1 mV and its chop-state gains differed by
  0.026%. On the schematic at ss the model read 87.5 dB with XMin at 6/12 µm, 92.2 dB at 12/24, 93.6
  dB at 18/36 and 93.3 dB at 24/48, so the narrow switch made most of the schematic's loss; 18/36 µm
  is not drawn, since the script's finger split stops on it.
- What still costs the drawing at ss: in a scratch ideal loop fed with the ss fit, setting the chop ×
  previous decision term (+99.6 µV) to zero reads 88.9 dB, the chop-state leak difference (+104 ppm)
  81.9 dB and the chop-state gain difference (0.004%) 81.7 dB, against 80.4 dB with all three; the
  schematic reads +12 µV, -113 ppm and 0.007%. Scratch copies of the merged extraction at ss, each
  refitted: moving to ground the largest couplings that have no p-n mirror (cross_b to selp and
  selp_b, 52 fF, with seln to selp_b, 17 fF; pd to seln_b, 22 fF; chop to supply_b, 54 fF; cross to
  straight_b and straight to chop_b, 55 fF and 54 fF)
  read chop × previous decision +93 µV to +109 µV and 80.1 dB to 81.2 dB; removing every coupling of
  the selects, of the references or of the chop lines read +71 µV, +75 µV and +31 µV, the last with a
  chop-state leak difference of +1435 ppm and 71.6 dB; moving every coupling to ground read +325 µV.
  No single coupling makes the term, and the wiring's load to ground takes part in it.
- Why it is not merged: the clean-clone ``.ci/run`` of commit 6a08ba8 (branch st-merge, 8 cores)
  missed five rows that hold on this commit: wakeup 14.9 µs at ff against 10 µs, power 158.3 µW at
  tt against 150 µW (tt picks trim code 8 there, and the supply stays on until the last select),
  single_select and bitstream_frozen at tt and one other corner (the clock generator's new
  select_enable), and chopper_offset 2.88 at tt in mismatch sample 2 against 10. None of them had
  been run on the branch before.
- That branch was lost before those rows were mended; the next section builds the repair again.

Phase-1 repair drawn again
--------------------------

The branch that held the drawn phase-1 repair was lost, so the repair was built again from its
description above, on a branch that is not merged. Its schematic: the output switches close with
phi2a and open as it falls, each gate line driven in one stage (a NAND of phi2a and the chop state
for the PMOS gate, a NOR of phi2a_b and the other chop state for the NMOS gate); the supply switches
follow phi2a or phi2a delayed through two slow inverters, so the supply stays on about 1.5 ns (3 ns
as drawn) after the output switches open; a transmission gate joins amp_out_p and amp_out_n while
phi1 is high; XMin is 12/24 µm. The clock generator is unchanged. Runs of single benches at one
corner (``signoff sim``, not a clean-clone run):

- Schematic: the model reads ``dr_db`` 96.1 dB at tt, 94.3 dB at ss and 95.6 dB at ff, and
  ``int1_pole`` 1.0000, 0.99966 and 1.0006; wakeup 5.9 µs at ff; power 102 µW to 105 µW at tt;
  chopper_offset 1.38, 57.2, 17.8 and 70.4 (the present schematic reads 1.07 in sample 1 too);
  output_swap 0.0003 mV at ff, which ``signoff`` reports as not measured, since it takes so small a
  figure for a unit error.
- Second drawing (DRC and LVS clean, 294 devices; settling 0.0053% and 0.0151% at ss, 0.0129% and 0.0311% one
  code below): the model reads 71.5 dB at tt, 89.2 dB at ss and 70.0 dB at ff, with the previous
  decision at -11.8 mV a step at tt and the chop-state gains 0.17% apart; wakeup 20.8 µs at ff;
  chopper_offset 7.69 in sample 1. With the output-swap gates sized for their 160 fF of drawn
  line: 70.9, 82.7 and 72.2 dB, wakeup 2.6 µs at ff, chopper_offset 3.87 in sample 1.
- Cause of the previous-decision term: each bottom plate couples 13.4 fF (13.8 fF on the n side)
  to its own side's output as drawn, about 0.35 fF wherever a Cs1 unit stands beside a Ci1 unit in
  the array (38 such sides a half). The schematic with those two capacitors added reads -10.6 mV
  (-0.36 mV without), and with equal capacitors added from each bottom plate to the other side's
  output +0.01 mV; the drawn netlist with every bottom-plate coupling moved to ground reads
  -0.02 mV, and with every output coupling moved to ground -0.04 mV. The schematic with the two
  capacitors still reads -9.3 mV to -10.6 mV without the join switch, with the supply on phi2a
  alone, or with XMin at 6/12 µm, so the output switches' new timing is what lets the coupling
  act. In a whole-modulator run at tt, x1 steps by about 10 mV with the sign of the decision as
  phi2a falls and steps back in phase 1; about 2 mV of it stays on the new drawing, and
  about 0.7 mV on the present one.
- Cause of the chop-state gain difference (-0.13% to -0.19% drawn, 0.0003% on the schematic): the
  drawn netlist with the couplings of the amplifiers' inner nets (gates, amp_in, header, footer,
  cascode nodes) moved to ground reads -0.0003%, and its chopped previous-decision term falls from
  +263 µV to +8 µV; moving the couplings of the clocks, the selects, the supply logic, amp_out or
  the biases to ground changed neither.
- Tried on the drawing: the twelve Cs1 units of each half gathered into one block at the half's
  centre, point-symmetric as before, cut the bottom-plate coupling to 5.9 fF and 6.3 fF (DRC and
  LVS clean); the model at tt then reads the previous decision at -4.2 mV and 73.7 dB, since the
  chop-state gains still differ by 0.13%.
- Cause of the gain difference, found by printing each device's place: the wider middle pushed the
  twins 11.2 µm outwards, so the keep-out zone under the array trunks now fell between XMlsp and
  XMlsn instead of beyond XMswap_in, and the level-shift and input-swap switches moved beyond it,
  beside the bottom-plate, common-mode and output-dummy switches: ngate_p coupled 0.23 fF to
  bottom_p, 0.19 fF to each common-mode net and 0.27 fF more to outp, and amp_in_p 0.18 fF to each.
  A third drawing (scratch copy, DRC and LVS clean) puts the supply logic as three pairs at the row
  ends (the two delay inverters, the two NAND halves, the supply inverter with the power-down
  inverter), leaves only the join switch, at 0.42 µm, in the middle, and narrows the middle gap
  from 3.0 µm to 2.9 µm, so that every twin stands where the present drawing has it; the gate nets'
  couplings then match the present drawing's within 0.1 fF. Its model reads ``dr_db`` 93.9 dB at
  tt and 93.9 dB at ff, but 64.9 dB at ss, with the chop-state gains 0.012% apart and the chopped
  previous-decision term +219 µV at ss; ``int1_pole`` reads 0.99805 at tt and 0.99776 at ff. The
  unchopped previous-decision term (-8 mV to -11 mV) stays; on its own it costs little, since the
  drawn netlist at tt with only the gate couplings moved to ground read 95.1 dB with it.
- In that drawing the supply delay's nets run the width of both rows (125 fF each), and the minimum
  delay inverters held the supply on 21 ns after phi2a at ss, past chop's edge at 9 ns. With the
  delay inverters at 2/0.15 µm and 4/0.25 µm (4/0.15 µm for the second PMOS) the supply turns off
  1.3 ns after phi2a at ss, 0.65 ns after the PMOS output switch opens. The model then reads
  95.3 dB at tt, 93.5 dB at ff and 67.6 dB at ss, and ``int1_pole`` 0.99790 at tt, 0.99944 at ss
  and 0.99749 at ff. At ss the two chop states leak 1420 ppm and -289 ppm, the chop-dependent
  offset is -1.1 mV and x1 squared reads 2397 ppm/FS; the schematic leaks -118 ppm apart there.
  Moving the couplings between the output-swap gate lines and the selects to ground, or every
  coupling of the output-swap gate lines, changed the ss figures little (67.7 dB and 68.9 dB).
  Moving every coupling of the amplifiers' inner nets and amp_out to ground halved the leak
  difference (809 ppm, offset -155 µV, 73.3 dB), and moving those of the outputs, virtual grounds,
  bottom plates, common-mode nets and inputs raised it (2866 ppm, 64.9 dB), so the ss cause is still
  open. Longer supply delays help a little at ss (delay inverters of 1/0.15 µm: 68.3 dB; of
  0.6/0.15 µm: 72.8 dB, 1118 ppm), and the same schematic reads 92.3 dB at ss, -121 ppm apart.
- The repair is not merged: its second drawing reads below the present macro at every corner, and
  its third misses dynamic_range at ss and int1_pole at tt and ff; none of its other rows were run.
- Sizes of the third drawing's schematic, to rebuild it: output-swap NAND with NMOS 4/0.15 in series
  and PMOS 16/0.25 (phi2a) and 8/0.25 (chop); NOR with NMOS 8/0.15 (phi2a_b) and 4/0.15 (chop) and
  PMOS 8/0.25 in series; supply delay of two inverters, NMOS 2/0.15 and PMOS 4/0.25 then NMOS
  2/0.15 and PMOS 4/0.15; supply NAND with NMOS 4/0.15 and PMOS 4/0.25, and an inverter of 2/0.15
  and 4/0.15 for the headers; join switch 0.42/0.15 NMOS and PMOS. Its drawing pairs the supply
  logic at the row ends, leaves the join switch alone in the middle, drawn on the centre line
  between the two halves of the amp_out track, and narrows the middle gap to 2.9 µm.

Output-swap lines in step, wider output switches, and the power of the repair
-----------------------------------------------------------------------------

The third drawing leaked 2098 ppm of x1 a cycle at tt and 2509 ppm at ff (``int1_pole`` 0.99790 and
0.99749), and at ss its two chop states leaked 1709 ppm apart, with a chop offset of -1.1 mV. These
figures, and the scratch ones below, come from the model bench's step deck (``model_int1``) run
alone in ngspice on copies of the third drawing's merged extraction among the macro's schematic
blocks, fitted with ``model/fit.py``; the scratch copies had wiring capacitors removed, or device
gates and sizes edited, in the netlist only.

- Cause at tt and ff: the NOR that drives each NMOS output-swap line took phi2a_b, which leads phi2a
  by 0.34 ns, so the NMOS line fell 0.6 ns (tt) to 0.8 ns (ss) before the NAND's PMOS line rose.
  Each line couples about 4.2 fF to the outputs as drawn, and the two kicks cancel only when they
  come together: the amplifier took back the first while the PMOS switch still conducted, and the
  rest of the second, which depends on the output's voltage, stayed. Removing the couplings of the
  outputs, of the four gate lines, or of amp_out each took the tt leak down to 1313 ppm, 1362 ppm
  and 1565 ppm; all three together to 336 ppm. Changing the supply timing (delay inverters 0.3
  times as wide, or the amplifier powered in phase 1 as well) left it at 2043 ppm and 2127 ppm.
- Fix tried: the NOR took the PMOS line (straight_b, cross_b) in place of phi2a_b, so that the NMOS
  line fell just after the PMOS line rose, one gate later (0.24 ns at ss). The leak fell to 1183 ppm
  at tt and 656 ppm at ff. Taking the NOR from the delayed phi2a_b (supply_delay_b) read 961 ppm and
  1067 ppm; turning it round, the NAND from the NMOS line, left the ss figures as before.
- Cause at ss: with the lines in step the chop states still leaked 1063 ppm apart at ss. Removing
  every wiring capacitor of amp_out took it to -179 ppm, and keeping the amplifier powered in phase
  1 to 332 ppm (that would cost about 35 µW, from the phase-2 current), but neither the join
  switch's drift (amp_out floats up to 1.22 V in phase 1; a reset to vcm changed nothing), nor the
  supply held until phi1 (953 ppm), nor the supply held until after the join (1201 ppm), nor moving
  amp_out's couplings to the outputs, the gate lines, phi1 or the cascode biases to ground. At ss, 0
  °C and 1.62 V each 2 µm output switch is 38 kΩ at 0.8 V and 120 kΩ at 0.9 V, and the difference
  depends on it: 3 µm switches read 1024 ppm, 4 µm 211 ppm, 6 µm -233 ppm and 8 µm -16 ppm, but the
  mean leak at ss rises with the width (1464 ppm at 4 µm, 2047 ppm at 6 µm, ``int1_pole`` 0.99795,
  which misses). The mechanism is not found.
- Fix tried: the output switches and their dummies drawn at 4/0.15 µm. The layout script splits
  wider single fingers, and 5 µm and 6 µm did not draw (LVS read 4 µm fingers at 5 µm; the script
  stopped at 6 µm).
- Fourth drawing, the third with both fixes (DRC and LVS clean, area 112 220 µm², branch not
  merged): the step fit reads a leak of 1264 ppm at tt, 1223 ppm at ss and 578 ppm at ff, and the ss
  chop states 439 ppm apart with a chop offset of -5 µV. The model (``signoff sim signoff/dsm.toml
  model --samples 0`` on its commit b4614ab, one corner each) reads ``dr_db`` 96.5 dB at tt, 78.1 dB
  at ss and 94.7 dB at ff, sndr_peak 91.4, 86.5 and 89.9 dB, and ``int1_pole`` 0.99874, 0.99878 and
  0.99942, so int1_pole is met at every corner and dynamic_range at tt and ff.
- Its whole sign-off (``.ci/run`` on a clean clone of its merge commit 337dcfe, stopped during the
  faults: two of three were caught, the held chopper divider's run was cut off, and the first
  integrator's own sign-off did not run): 30 of 34 spec items passed. Besides dynamic_range at ss
  it misses two rows that the macro meets: power, 163.9 µW to 167.3 µW against 150 µW at tt, and
  chopper_offset, 0.67 and one more of the four mismatch samples below 10 (up to 14.9). It is not
  merged.
- Cause of the power: an ngspice run of the dc deck at tt with the first integrator on its own
  supply source reads 29.4 µA for the macro's block, 39.9 µA for the third drawing and 41.0 µA for
  the fourth (65.8 µA and 79.5 µA for the whole macro). The extra charge, about 2.7 pC a cycle, is
  drawn in the first 2 ns of phase 2 and the first 2 ns after phi2a falls, when the block's own
  logic switches its nets: supply (178 fF of wire), supply_b (166 fF), supply_delay_a (125 fF) and
  supply_delay_b (131 fF) run the width of both buses, since each twin pair puts one half of the
  logic at each row end, and phi2a now runs the width too (140 fF, against 31 fF). The macro's block
  drove its supply switches from phi2a and phi2a_b directly. The same run with the wiring
  capacitors of those four nets and supply_stack removed reads 33.2 µA for the block and 70.3 µA
  for the whole macro, so short supply-logic nets would recover about 9 µA of the 13.7 µA.
- Next: keep the supply logic's nets short (each half of the block its own supply logic beside its
  amplifier, or the supply held by a phase that the clock generator already runs the width, such as
  phi1), find why chopper_offset falls at two samples, and find the ss chop-state leak.
