Design notes
============

Each design failure met while the modulator was built, with its cause and its fix. The newest is
last. A figure here names the run that showed it.

Bias divider at the wrong tap
-----------------------------

The first bias generator divided vrefp - vrefn in four equal res_high_po segments, so vx came out at
0.55 V (``scratch`` run of the bias alone at tt). The plan puts vx at 0.4 V, where the NMOS switches
of the virtual grounds have 1.2 V of gate drive at 1.62 V. The divider now has segments of 5 : 4 : 1
from vrefp to vrefn.

Start-up boost on a fixed delay
-------------------------------

The first bias generator ended its start-up boost on an RC delay of about 1 µs. Simulated alone at tt
and ss from power-down, vbp was still 0.35 V above its level when the boost ended, and vbn, which only
moves once vbp has come down, settled about 8 µs after release. The boost now feeds both nodes and is
ended by detectors that compare each node with a copy of its own target.

Comparator memory of the last bit
---------------------------------

The first quantizer decided +1 mV the wrong way while ±5 mV was right (``clkq`` bench at tt). The
NAND SR latch loaded the comparator's internal outputs directly, and its gate load depended on the
bit it held, so the side of the old bit regenerated more slowly and the comparator favoured repeating
it. The latch is now fed through inverters from decp and decn, so both internal outputs see equal
loads in every state, and the hysteresis of the ``quant_offset`` bench is within its 1 mV step.

Clock generator clocked in power-down
-------------------------------------

The first clock generator drew 0.30 µA at tt in power-down with clk running, because both
synchronizer flip-flops and both phase gates kept toggling. The clock is now gated after the first
synchronizer stage, so only the input buffer and that flip-flop toggle, and the current fell to
0.16 µA at tt and 0.20 µA at ff (``clkq`` bench).

Non-overlap gap against the integrating window
----------------------------------------------

The first clock generator had a 1.52 ns gap at tt, about 1.1 ns at ff, with phi1d only 0.54 ns after
phi1. Longer delay inverters mended the gap but shrank the integrating window at ss to 86.76 ns. The
delay now sits in the gap feedback (two inverters at L = 1.0 µm taken from the delayed phases) and the
delayed-phase chain is shorter, which gives a 1.87 ns gap at ff and an 87.96 ns window at ss
(``clkq`` bench).

Clock generator too slow to simulate
------------------------------------

The clock generator had 150 transistors, the largest block of the modulator, and every edge it made
cost transient time. It now has 66: two dynamic synchronizer stages and a set-on-phi1 run node
replace the two static flip-flops and the run delay, each phase gate takes clk directly, and one
gate output drives both a phase and the predriver of its inversion. The quantizer lost its
power-down inverter and latch buffers (35 to 27 transistors); decp and decn already isolate the
comparator's outputs, and a NOR latch takes them and pd directly.

Symmetric delay inverters set one gap only
------------------------------------------

The first reduced clock generator used one long-channel inverter per delayed phase, with equal
lengths. It delayed the rising edge of one phase and the falling edge of the other, so the gap after
phase 1 came from the fast NMOS and was 1.16 ns at ff (``clkq`` bench, L = 2 µm). Each delay inverter
now has one long device, on the edge that ends its phase, and the gate device that takes the other
phase's delayed signal is long as well. That gives a 1.69 ns gap and a 0.53 ns delayed-phase gap at
ff, and an 89.2 ns window at ss.

First integrator too slow at 10 µA a side
-----------------------------------------

The first cut of the first integrator ran 10 µA a side and settled with a time constant of about
15.7 ns, so its settling error was 0.57% at tt and 1.4% to 1.6% at ss against the specification's
0.05% (``settle`` bench with ideal phases). Its effective gm was 0.27 mS, while the real load is about
3.9 pF for each unit of feedback factor, because the plan's 0.7 pF left out the bottom plate of Ci1
and the feedback capacitors on each output. The amplifier is now 20 fingers of the replica, about
18 µA a side, Ci1's bottom plate sits on the virtual ground, and the trim target moved once, from
24 µA to 42 µA (the quiescent reading of the whole modulator at code 8, tt, 27 C and 1.8 V).

Wide amplifier fingers against the replica
------------------------------------------

Single 20 µm fingers carried 26% more (NMOS) and 23% less (PMOS) current per µm than the 2 µm and
4 µm replica devices, because the kit bins its models by finger width. Every amplifier device is now
built from fingers of exactly the replica's width, and copies agree within 0.1% (bias bench alone).

Transmission gates near mid-rail at ss and 0 C
----------------------------------------------

At ss, 1.62 V and 0 C both devices of a transmission gate near 0.8 V sit close to threshold, so the
second integrator's input switch and the common-mode feedback switches fell 1.6 mV to 5 mV behind
the first integrator's output at the end of phase 2 and left a slow settling tail. Widening them four
times took the settling error at ss and 0 C from 0.5% to 0.21%. The feedforward sum's x1 switch is the
next one on that path: a scratch copy four times wider gave 0.089%, still above 0.05%, so the row
stays pending.

Overshoot window over the DAC switching kick
--------------------------------------------

The first-integrator step bench read 96% overshoot at tt. The step is only 2.5 mV, and the unequal
DAC switches (a 24 µm PMOS on one side, a 4 µm NMOS on the other) kick the outputs differentially by
2.5 mV to 4 mV when selp switches. The window now opens after selp rises, but the kick still lasts past
it with the real clock generator's edges, so the row stays pending until the DAC switch charge is
balanced.

Simulation time of the whole modulator
--------------------------------------

The first whole-modulator DC run took about 12 minutes of ngspice time for 45 µs at gear and
reltol 1e-4, against a budget of 2 to 4 minutes. Each Newton iteration cost about 2 ms, nearly all in
the BSIM4 evaluation of 384 transistors, at about 550 time points a clock cycle. The clock generator
shrank from 150 to 66 transistors and the quantizer from 35 to 27, and the modulator benches run the
trapezoidal method at reltol 1e-3 and trtol 20. The three settings gave 121, 120 and 120 ones out of
160 at +0.5 FS and tt, and a DC run now takes about 3 minutes. The integrator benches keep gear and
reltol 1e-4, because they resolve 0.05% of a step.

Trim reading taken as an ngspice error
--------------------------------------

The trim search stopped at its first code, because it took every output line starting with "error"
as an ngspice error, and the reading deck prints ``error_pct``. It now matches only ``Error:`` lines.

First-integrator common mode above vcm
--------------------------------------

In the whole modulator the first integrator's output common mode settles at 1.0 V to 1.14 V instead
of vcm = 0.8 V (``wake`` bench at tt, ss and ff). Each cycle the virtual grounds end phase 2 a few
millivolts off vx, and when phase 1 ties them back to vx that offset moves common-mode charge, which
the switched-capacitor common-mode feedback corrects only by 2 Ccm/Ci1 = 1/16 a cycle. Four times
larger feedback capacitors (600 fF each) brought the common mode to 0.90 V at tt, but their switches
loaded the output and the settling error at ss rose to 0.41% (70 C) and 1.0% (0 C), so that change was
not kept. A trace of the same run shows the amplifier current at the end of phase 2 at about 37 µA,
dipping by about 6% on some cycles with the bit pattern, which keeps the wake-up row from settling
inside 5%. The wake-up row stays pending.

Integrating phases with no reference and select glitches after the clk rise
---------------------------------------------------------------------------

A whole-modulator tone record at tt found two faults of the decision path. Three integrating phases
of 2060 had no reference at all, because selp and seln were phi2d AND the raw comparator outputs, so
a comparator that had not decided left both DAC switches open. Forty-two phases ended with a 1 ns to
2 ns select pulse after the clk rise, because the comparator's reset flipped its outputs while phi2d
was still high, and bs, taken from a latch that always listened to them, flipped too.

The decision is now frozen at a defined instant. ``latch`` is a pulse: it rises after phi1 falls
while phi1d is still high, and falls when phase 2 starts (phase2_start in the clock generator, which
is 0.21 ns (ff) to 0.52 ns (ss) before phi2d). While latch is high, two gated NMOS stacks in the
quantizer let the comparator set or clear a held bit; when it falls, nothing listens to the
comparator, whose clock follows latch two stages later, so its reset cannot reach the bit. A
comparator that has not decided leaves both stacks off and the bit keeps its previous value. decp,
decn and bs are that bit, so the selects (still phi2d AND decp, phi2d AND decn) cannot change inside
the window, and one of them is always high in it. The comparator's outputs are read by inverters
with a threshold near 0.6 V, so a balanced comparator reads as undecided on both sides.

You can read the results in the tables below (``clkq`` and ``decide`` benches, schematic, clk low
48% of the period). The ``decide`` bench steps the sum at each clk rise through ±100 mV against the
previous bit, 0 V and ±1 µV, and holds both sum nodes at 0 V for two cycles, where the comparator
cannot decide; those two cycles kept the previous bit at every corner. A scratch copy of the bench on
the cells before this change read select_ok = 0 and bs_ok = 0 at tt: those two cycles had no select
and bs fell. Its ±100 mV steps at the clk rise, with or without a return of the sum to 0 V in
phase 2, did not bring out the select pulse after the clk rise on the old cells, so the long record
remains the test of that fault.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - 1 mV decision before the freeze (decision_margin)
     - 0.81 ns
     - 1.01 ns
     - 0.73 ns
   * - freeze before phi2d
     - 0.31 ns
     - 0.52 ns
     - 0.21 ns
   * - integrating window
     - 90.71 ns
     - 89.18 ns
     - 91.42 ns
   * - phase gap
     - 2.22 ns
     - 3.23 ns
     - 1.69 ns
   * - cycles with exactly one select across the window (decide)
     - 20 of 20
     - 20 of 20
     - 20 of 20
   * - bs change after clk falls (decide)
     - 1.84 ns to 2.39 ns
     - 2.71 ns to 3.92 ns
     - 1.37 ns to 1.88 ns
   * - bs setup and hold at the clk rise (decide)
     - 91.36 ns, 103.40 ns
     - 89.83 ns, 104.27 ns
     - 91.87 ns, 102.94 ns
   * - clock generator and quantizer current, active (clkq)
     - 10.34 µA, 0.45 µA
     - 9.18 µA, 0.40 µA
     - 12.15 µA, 0.52 µA

The clock generator grew from 66 to 72 transistors (a three-input latch gate and a weak keeper, since
latch floats between its drives) and the quantizer from 27 to 34. The power-down current of the
whole macro is 0.004 µA at ff, 1.98 V and 70 C (``pd`` bench), and a dc run at tt and +0.5 FS still
reads 0.0125 FS with 66.2 µW.

Freeze on phi1d falls before the comparator at ss
-------------------------------------------------

The first choice of freeze was phi1d falling, which needs no memory: latch AND phi1d is high only in
the gap after phi1. The ``clkq`` bench at ss with the old cells put phi1d's fall 2.41 ns after clk
falls and a 1 mV decision at 2.44 ns (latch 1.32 ns plus 1.12 ns), so that freeze came before the
decision. Moving phi1d later would have cut the delayed-phase gap (0.92 ns at ss). The freeze is now
phase 2's start, 1.4 ns later at ss, and latch is held between its drives by a keeper.

Slow latch rise through three series PMOS
-----------------------------------------

With three 2 µm PMOS in series (run_b, phi1d_b, phi1), latch rose 1.94 ns after clk fell at ss against
1.32 ns before, and the 1 mV decision margin was 0.21 ns (``clkq`` bench at ss). At 4 µm each, latch
rises at 1.34 ns and the margin is 1.13 ns.

Bit latch kicked at start-up
----------------------------

The ``quant_offset`` bench holds pd low from the start, so the operating point left the new bit latch
balanced at 0.79 V, and the first latch edge, coupled through the gate stacks into the bit nodes,
tipped it to 1 just before the first decision cleared it. The bench took that glitch as its upward trip
point and read an offset of -19.5 mV and a hysteresis of -40 mV at tt. The latch devices of the gate
stacks now sit next to vss, so their edges reach only the inner stack nodes; that gave 1.0 mV offset
and 1.01 mV hysteresis at tt without mismatch. With the row's 8 mismatch samples one sample still
tipped to 1 at 44 ns, before any decision, and the row read 3 sigma = -28.6 mV. The hold pair now
leans to bit = 0 (a weak pull-up and a strong pull-down on bit), so the operating point does not sit
balanced: the row reads 3 sigma = 17.2 mV (samples -14.8 mV to 17.2 mV) and the nominal run 0.5 mV
offset and 2.0 mV hysteresis, two steps of the 1 mV ramp.

Record bench and its short check
--------------------------------

``make record`` runs the whole modulator at tt for 300 plus 8192 cycles with a -6 dBFS, 1875 Hz tone
through the 1 kΩ input resistors, writes bs and x1 on a grid of an eighth of the period, and
``benches/record_post.py`` turns them into a record file and prints the in-band SNDR, the number of
integrating phases whose x1 step is below 5 mV, and the ideal loop's SNDR on the same tone. The
bench bears on no row, so a whole sign-off run leaves it out (a run notes "not run, as no row uses
them"). A short check, ``make record RECORD_CYCLES=256``, took 177 s of one core on an earlier cut of
the quantizer; it stops before the spectrum, because 256 cycles hold no whole tone period; with the final cells it took 153 s to 157 s and found no phase
without a transfer in the 546 cycles from cycle 10 on (smallest step 128 mV). The ideal loop on this 8192-cycle tone reads 96.7 dB or 101.9 dB
for amplitudes of 0.50118723 and 0.501187 FS: with 12 noise bins in the band, the figure is a coarse
estimate, so compare the transistor and ideal figures on the same record only.

Second integrator charged with the first one's common mode
----------------------------------------------------------

In the whole modulator at tt and +0.5 FS, vcm climbed from 0.80 V to 1.00 V and vx from 0.40 V to
0.44 V over the 45 µs run, the first integrator's output common mode ended 0.13 V above the moved
vcm, and the second's 0.5 V to 0.7 V above it (scratch copy of the ``dc`` bench that writes the
integrator outputs, virtual grounds and taps, tt, schematic). The second integrator returned each
bottom plate of Cs2 to vcm in its integrating phase, so the first integrator's common-mode error
entered it as charge, Cs2 (x1cm - vcm) a cycle against 2 Ccm2. One switch between the two bottom
plates on phi1d now transfers only the differential charge. In the same run the second
integrator's common mode came to -33 mV to -44 mV, vcm to 0.837 V and vx to 0.408 V; the first
integrator's stayed at +120 mV.

First integrator's fixed common-mode charge
-------------------------------------------

The first integrator's output common mode sits at its fixed common-mode charge per cycle over
2 Ccm1 = 0.3 pF above vcm. With the taps held by ideal sources and the second integrator repaired
(scratch copies, 20 µs, tt, +0.5 FS, schematic, read at cycle 96) it read +114 mV, about 34 fC.
Replacing one group of devices at a time by ideal switches gave each contribution:

================================================  ==========  =========
Devices made ideal                                Change      Charge
================================================  ==========  =========
Top-plate switches XMtop (phi1)                   -21 mV      6.3 fC
Level-shift charging switches XMlsn, XMlsp        -19 mV      5.7 fC
Common-mode feedback switches                     -13 mV      3.9 fC
Supply switches XMhead, XMfoot                    -39 mV      11.8 fC
Second integrator's input switches on x1          +15 mV      -4.6 fC
================================================  ==========  =========

The rest, about 6 fC, matches the virtual grounds ending phase 2 2.1 mV to 2.5 mV above vx, against
the 2.3 pF of Cs1, wire and Ccm1 that phase 1 returns to vx. The supply switches' share is their gate
overlap: the 40 µm header and the 20 µm footer kick header_p up and footer_p down when phase 2 ends,
and the amplifier passes the difference to the output while the virtual ground is held. A 40 µm
footer (20 fingers of 2/0.15, with the replica footer at 2/0.15) cancelled it and more: -49 mV.
Half-size dummies on the top-plate and level-shift switches took -12 mV and -9 mV, half of what the
ideal switches took, and common-mode switches with NMOS as wide as PMOS (16 µm) took -15 mV. All four
together left +37 mV at tt, +19 mV at ss and +37 mV at ff (ideal taps). Full-size dummies then took
the common mode at tt to +19 mV to +22 mV (real taps), and the settling error at ss and 0 C fell
from 0.238% to 0.140% (``settle`` bench, scratch copy), since the wider footer leaves Mn more drain
voltage.

A 60 µm footer, tried to cancel the rest, brought the first integrator to -6 mV at tt but the
second integrator to +101 mV, because the replica footer that grew with it no longer matched the
second integrator's footers. It was not kept: each footer is as wide as its header instead, which
cancels the overlap and not a tuned sum.

Second integrator's own common-mode charge
------------------------------------------

The second integrator has the same switches against a common-mode feedback of only 2 Ccm2 = 40 fF,
so each femtocoulomb a cycle moves its output common mode by 25 mV. With its bottom plates joined it
read +72 mV at ss and rising (ideal taps, 20 µs, +0.5 FS, schematic). Footers as wide as its headers,
half-size dummies and balanced common-mode switches took it to +28 mV, and Ccm2 of 40 fF instead of
20 fF to +15 mV. Its minimum-width level-shift switches doubled to 0.84 µm so that their dummies can
be half their width.

Divider taps against the residual charge
----------------------------------------

With the common-mode charge cancelled, the 200 kΩ divider still let vcm sit 11 mV high at tt
(50 kΩ at vcm). A 40 kΩ divider of ten 4 kΩ res_high_po units (w 0.69 µm, l 7.4 µm, 4.01 kΩ at tt
in a DC run of one unit) holds vcm within 3 mV and vx within 2 mV of their nominal values at the
ends of the integrating phases (tt, +0.5 FS). It draws 25 µA from the references and nothing from
vdd. A 20 kΩ divider was no better at the phase ends. Neither holds the taps through the first
cycles after release, when the level-shift capacitors are recharged through the virtual grounds
(vx 0.372 V and vcm 0.776 V at cycle 8 with 40 kΩ), and the taps spike by 10 mV to 18 mV at the phase
edges in between; the bench samples the taps at the phase ends, where the switches sample them.

DAC reference switches of unequal charge
----------------------------------------

Each side of the first integrator connected vrefp through a 24 µm PMOS and vrefn through a 4 µm
NMOS, so the two decisions kicked the bottom plates differently. Each reference switch is now the
same transmission gate (24 µm PMOS and 4 µm NMOS), so either decision kicks both sides alike. The
added devices are nearly off at their references, so the on-resistance stays 330 Ω at vrefp and
319 Ω at vrefn (DC run of the gates alone at ss, 0 C, 1.62 V), R_on Cs1 about 0.4 ns. The selects
now drive twice their former gate width, 8 µm of NMOS and 48 µm of PMOS each.

Common mode too slow to wake
----------------------------

With the charge cancelled, the ``wake`` bench at tt read 22.5 µs: the first integrator's common mode
took 13.0 µs to come within 5 mV, and the amplifier current at the end of phase 2 was last outside
5% at 22.5 µs (schematic). The common mode falls about 0.1 V below vcm in the first cycles after
release, while the level-shift capacitors are recharged through the virtual grounds, and the
feedback removes 1/16 of it a cycle. Common-mode capacitors of 300 fF (gain 1/8 a cycle) with
switches twice as wide (32 µm NMOS and PMOS) brought the row to 8.7 µs at tt, 9.3 µs at ss and
19.6 µs at ff, where the amplifier current still moved with the bit pattern (common mode 3.8 µs).
The settling error at ss fell to 0.172% at 0 C but rose from 0.023% to 0.097% at 70 C, above its
0.05% limit (``settle`` bench); 225 fF with 24 µm switches gave 9.4 µs at tt and 0.051% at 70 C. The
feedback stays at 150 fF, and the wake-up row stays open.

The doubled feedback pulled vcm 9.3 mV low while the common mode woke (cycle 10, ``dc`` bench, tt,
+0.5 FS, 40 kΩ divider). The divider is now 30 kΩ (ten 3 kΩ units, l 5.25 µm, 33 µA from the
references), which keeps the taps within a few mV from five cycles after release.

Rail margin and the select glitch
---------------------------------

The ``dc`` bench reads the rail margin continuously and at the ends of the phases. At tt and +0.5 FS
the continuous figure fell to 0.238 V once (2 ns after a clk rise at 4.79 µs, schematic) while the sampled
one stayed above 0.5 V. A copy of the bench that saves the selects shows the glitch of the
integrating phase's end: at the clk rise selp falls and seln rises for about 2.5 ns while phi2
falls, the opposite reference kicks x1 by 0.42 V a side, and x1 returns when phi1 rises. Every
continuous minimum below 0.3 V in the corner runs falls 1 ns to 3 ns after a clk rise. The decision
path that holds the selects to the end of the phase removes these glitches; until then the
continuous rail margin reads them.

Common mode after the repair
----------------------------

The ``dc`` bench at each corner and ±0.5 FS (schematic) now reads:

======  =======  ============  ==============  =========  ===============  ==============  =========
Corner  Input    Common mode   Common mode     Taps       Rail margin,     Rail margin,    Power
                 from 5 µs     from cycle 10              continuous       phase ends
======  =======  ============  ==============  =========  ===============  ==============  =========
tt      -0.5 FS  24.2 mV       101.4 mV        4.6 mV     0.275 V          0.551 V         64.4 µW
tt      +0.5 FS  24.3 mV       101.4 mV        4.6 mV     0.204 V          0.551 V         64.3 µW
ss      -0.5 FS  8.7 mV        14.8 mV         2.9 mV     0.453 V          0.572 V         53.3 µW
ss      +0.5 FS  9.8 mV        14.7 mV         2.9 mV     0.466 V          0.574 V         53.2 µW
ff      -0.5 FS  29.2 mV       55.3 mV         2.0 mV     0.154 V          0.547 V         81.4 µW
ff      +0.5 FS  28.3 mV       55.4 mV         1.9 mV     0.364 V          0.500 V         81.6 µW
======  =======  ============  ==============  =========  ===============  ==============  =========

Every continuous rail margin below 0.3 V falls 2 ns after a clk rise, in the select glitch. The
``settle`` bench at ss reads 0.139% at 0 C (0.238% before the repair) and 0.024% at 70 C (0.016%
before). The ``wake`` bench reads 24.5 µs at tt, 23.9 µs at ss and 23.7 µs at ff: the common mode
is within 5 mV after 13.7 µs, 15.7 µs and 17.6 µs, and the amplifier current at the end of phase 2
still moves by more than 5% with the bit pattern. The quiescent current at tt, 27 C and 1.8 V
(``iq`` bench) moved from 41.88 µA to 42.24 µA with the wider footers.

Wake-up after the repair
------------------------

A copy of the ``wake`` bench that prints each phase-2 sample at tt (schematic) shows why the row
still reads 24.5 µs. The amplifier is nearly off for the first two phases after release (5% to 8% of
its final current at cycles 7 and 8), so the virtual grounds are not held and the first
integrator's common mode drops to 248 mV below its final value at cycle 8. The feedback then takes
it back by 1/16 a cycle: -104 mV at cycle 17, -24 mV at cycle 45, within 5 mV from cycle 73
(13.7 µs). The amplifier current is within 10% of its final value from cycle 12, but from then on it
alternates between about 0.99 and 1.05 of the last sample with the bit pattern, so against that one
sample it is never settled within 5%. Holding the first integrator in its power-down reset until
the bias boost has ended would remove the drop; that needs a port from the bias generator to the
integrators.

Slow settling tail from the feedforward sum
-------------------------------------------

At ss, 1.62 V and 0 C the first integrator settled with two time constants: about 10 ns, then a tail of
about 35 ns that carried 2% to 3% of the step (``settle`` bench, 0.238%, schematic). A copy of the
bench that saves the loads of x1 (schematic, ss, 0 C, reltol 1e-4) found the tail in the feedforward
sum. Its x1 switch, a 1.5 µm NMOS and 3 µm PMOS transmission gate at about 0.8 V, has both devices
near threshold there, and Cf1's bottom plates still lagged x1 by 13 mV at the end of the phase and by
2.8 mV 56 ns later. The second integrator's input switches lagged by 0.08 mV and the common-mode
feedback capacitors by less. Each change below was one scratch copy, schematic, ss, 0 C:

.. list-table::
   :header-rows: 1

   * - Feedforward sum
     - Settling error
   * - As drawn (x1 switch 1.5/3 µm, sum reset 3/6 µm)
     - 0.238%
   * - Removed from the load (a measurement only)
     - 0.0068%
   * - x1 switch 16 times wider, standard devices
     - 0.074%
   * - x1 switch of low-threshold devices, 6/12 µm at L = 0.35 µm
     - 0.067%
   * - The same, and the sum reset switches four times wider (12/24 µm)
     - 0.0185%
   * - The same, and Cf1's return switch to vcm of low-threshold devices as well
     - 0.0191%

The wide standard switch removed the lag but loaded x1 with its own capacitance, so the main time
constant grew from 8.7 ns to about 11 ns. With a fast x1 switch a second tail of about 38 ns remained:
x1's step couples through Cf1 onto the sum node, and the 3 µm reset switch, also near vcm, carried
that charge from x1 until the node returned to vcm. The sum now uses low-threshold x1 and return
switches (nfet_01v8_lvt 6 µm, pfet_01v8_lvt 12 µm, L = 0.35 µm) and 12/24 µm reset switches. The
``settle`` bench now reads 0.0225% at ss and 0 C and 0.0156% at ss and 70 C (schematic, reltol 1e-5,
with the step that ends at -0.25 V described under the simulator tolerance below), against 0.05%. The amplifier stack was not the slow element: see the next section.

The new switches cost gate charge on the phases. Read from the devices at 0.8 V (schematic), phi2d and
phi1d each carry about 17 fF more at ff and 13 fF more at ss, phi2d_b and phi1d_b about 18 fF and
14 fF more, phi2 18 fF and 15 fF more and phi2_b 23 fF and 21 fF more. The active power at tt rose
from 66.6 to 67.4 µW to 68.1 to 69.1 µW (``dc`` bench), and the whole sign-off run of this change
read a wake-up time of 24.3 µs to 24.9 µs (``wake`` bench, schematic, tt, ss and ff), against 23.9 µs
to 24.5 µs before. The clock generator's bench loads its phases with fixed capacitors that predate
these switches.

The switches that sum x2 (3/6 µm near mid-rail, 400 fF) are of the same kind as the old x1 switch.
They act on the second integrator, not the first, so the ``settle`` figure does not see them. In a
scratch copy of the bench (ss, 0 C, schematic) Cf2's bottom plates ended phase 2 8.8 mV from vcm after
holding x2 = -0.92 V, about 1% left with a time constant near 20 ns, while Cf1's plates reached vcm
within 0.02 mV by the end of phase 1. That residue is a small change of the x2 weight at the
comparator, which the loop tolerates; the x2 switches stay as they are.

Headroom of the first-integrator amplifier stack
------------------------------------------------

The ``settle`` bench now prints Vds - Vdsat of each device of the first integrator's amplifier
stack, from the device's own vdsat, at the held end of phase 2. The header, Mp, Mn and the footer
carry the same current at every output level, so they are read there; Mpc is read at the top and
Mnc at the bottom of the output swing at -2 dBFS, vcm ± 0.114 V (loop/coefficients.py: ``|x1| <= 0.456``
FS differential). Figures from the ``settle`` bench, schematic, ss, 1.62 V:

.. list-table::
   :header-rows: 1

   * - Device
     - Vds at 0 C
     - Vdsat at 0 C
     - Margin at 0 C
     - Margin at 70 C
   * - Header (supply switch)
     - 2.9 mV
     - 593 mV
     - -590 mV
     - -698 mV
   * - Mp
     - 205 mV
     - 72 mV
     - 131 mV
     - 128 mV
   * - Mpc, output at 0.914 V
     - 497 mV
     - 92 mV
     - 405 mV
     - 381 mV
   * - Mnc, output at 0.686 V
     - 416 mV
     - 70 mV
     - 346 mV
     - 308 mV
   * - Mn
     - 269 mV
     - 55 mV
     - 212 mV
     - 217 mV
   * - Footer (supply switch)
     - 0.7 mV
     - 318 mV
     - -318 mV
     - -385 mV

Both sides agree within 2.1 mV; the table gives the smaller. The held outputs sit about 60 mV above
vcm at 0 C, where the common mode of this bench settles, so the n side's Mpc is read at 0.995 V as
well, where it keeps 325 mV. Every amplifying device keeps at least 128 mV (Mp), so none is near
the edge of saturation, and the gain from the devices' own gm and gds is 77.8 dB at 0 C and 75.6 dB at
70 C. The 51 dB that the review read was x1 over the differential residual at the virtual grounds at
one held state, which takes the residual's offset for gain error. Two held states in scratch copies of
the bench (ss, 0 C, schematic) give x1 = -0.130 V with 0.3745 mV of residual and x1 = -0.262 V with
0.3944 mV: a gain of 76.4 dB and an offset of 0.355 mV, which the level-shift capacitors and the
switches' charge leave. The bench no longer reads the gain from the residual. The header and the footer are switches
in deep triode, so they can never meet a saturation margin: ``stack_margin_mv`` is -590 mV and the
``stack_margin`` row fails until the first integrator cuts its current at the cascode gates instead
of with series header and footer devices, as the architecture suggests. ``amplifier_margin_mv``
prints the margin of the four amplifying devices alone (130.9 mV at 0 C, 128.0 mV at 70 C).

Settling figure against the simulator tolerance
-----------------------------------------------

The settle deck set reltol 1e-4 and gear, but the configuration's trtol 20 reached it as well. With
the new feedforward sum at ss and 0 C (schematic), the figure first read 0.018620% at reltol 1e-4 and
trtol 20, 0.018660% at reltol 1e-4 and trtol 7 and 0.018700% at reltol 1e-5, but 0.0087% at reltol
1e-6. The step was the same; the level was not. The decisions began at the first cycle, while the
bias was still waking, and the first DAC steps met an amplifier that carried 0.4 µA at reltol 1e-5
and 1.8 µA at reltol 1e-6 at the same instant. The integrator, with no loop around it, kept what
those steps left: x1 alternated between +0.118 V and -0.130 V at reltol 1e-5 and between +0.198 V and
-0.050 V at reltol 1e-6. The drive now gives no decision for the first 16 cycles, so x1 starts at 0
once the bias has woken and then alternates between -0.25 V and 0, and the held step ends at -0.25 V,
about the edge of the swing. Figures at ss and 0 C (schematic):

.. list-table::
   :header-rows: 1

   * - Tolerance
     - Settling error
   * - reltol 1e-4, trtol 20
     - 0.022417%
   * - reltol 1e-4, trtol 7
     - 0.022496%
   * - reltol 1e-5, trtol 7 (the deck)
     - 0.022496%
   * - reltol 1e-6, trtol 7
     - 0.023255%

The figure moves by less than 0.0001% between reltol 1e-4 and 1e-5 and by 0.0008% to 1e-6, against
a tenth of the limit, 0.005%. The deck runs at reltol 1e-5 and trtol 7, about 75 s a run. The x1
trajectories at reltol 1e-5 and 1e-6 agree within 0.1 mV. Both show x1 drifting by about -0.9 mV a
cycle: each selp step moves x1 by 249.3 mV and each seln step by 247.7 mV, a bit-dependent charge of
the DAC switches (0.6% of the step) that is the first integrator's to balance.

Overshoot read on two integrators
---------------------------------

The ``step1`` and ``step2`` benches now run two identical integrators from one clock generator, with
the same phases and selects, each with its real loads. The first-integrator pair has a second
integrator, a feedforward sum and a bias generator each; both sample full scale with selp in every
cycle, and one input steps by 10 mV before the last sampling phase. The second-integrator pair has a
sum each and samples x1 at vcm from bench sources, one of which steps by 10 mV. The overshoot is read
on the difference of the two outputs, so the DAC switch kick that swamped the old bench cancels. The
window covers the whole integrating phase. At ss (schematic) the first-integrator difference moves
the wrong way first, as far as -3.9 mV in the first 10 ns after the clk fall (the input step fed
through Cs1 and Ci1 before the amplifier acts), then rises without overshoot: 1.64 mV at 20 ns, 2.40 mV at 40 ns,
2.499 mV at 80 ns and 2.5004 mV at 300 ns.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - ``stability1`` (2.5 mV step)
     - 0%
     - 0%
     - 0%
   * - ``stability2`` (5 mV step)
     - 0%
     - 0%
     - 0%

The steps read 2.499 to 2.500 mV and 4.999 to 5.003 mV (``step1`` and ``step2`` benches, schematic).
The first-integrator row had read 43% to 80% with one integrator.

Trim history run
----------------

The ``iq_history`` command bench reads codes 8, 0 and 15 in one run by the reading sequence (pd
released once with clk running, then for each code 64 cycles, clk stopped low, the current averaged
over 1 µs from 2 µs later; the code changes while clk is stopped), then reads codes 0 and 15 afresh
with ``benches/iq.sp`` and prints the largest difference. Results at 27 C and 1.8 V (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 8
     - Code 0 after 8
     - Code 0 fresh
     - Code 15 after 0
     - Code 15 fresh
     - Largest difference
   * - tt
     - 41.859 µA
     - 22.094 µA
     - 22.010 µA
     - 58.834 µA
     - 58.596 µA
     - 0.41%
   * - ss
     - 43.117 µA
     - 22.680 µA
     - 22.622 µA
     - 59.732 µA
     - 59.685 µA
     - 0.26%
   * - ff
     - 40.614 µA
     - 21.603 µA
     - 21.466 µA
     - 57.426 µA
     - 57.632 µA
     - 0.64%

Every difference is under 0.7%, about a tenth of the 6.25% trim step, so a reading does not depend
on the code read before it. The code-8 readings agree with the trim table within 0.04% (tt) and 0.02% (ss).

Repeated pin drivers and comments against the netlists
------------------------------------------------------

The integrator benches' drive file repeated the supply, reference, reference-current and trim pin
drivers of the macro pin drivers. Both now include ``benches/pin_drivers.spice`` (supply, references,
iref) and ``benches/trim_pins.spice`` (trim pins from trim_code), so each block is written once; the
trim history deck includes only the first and drives its trim pins itself. A nested include names its
file without a folder, because ngspice looks for it beside the file that includes it and the trim
search runs its decks from another folder.

The bias generator's comments call its replica inverter one tenth of a first-integrator side
(``replica: Mp / 10`` and the like), while the first integrator builds each amplifier device from 20
fingers of the replica's width, so the replica is one twentieth of a side. The architecture calls the
second integrator's amplifier about a quarter of the first, while its devices are 2 fingers of the
replica against 20, one tenth. Those comments belong to the bias generator and the architecture and
are left to them.

Low-threshold switches in the feedforward sum
---------------------------------------------

The repair of the settling tail first used low-threshold devices (nfet_01v8_lvt and pfet_01v8_lvt)
for the feedforward sum's x1 and Cf1 return switches. The specification builds the macro from
nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only, so they were replaced by standard
transmission gates eight times the first cut's width (12 µm NMOS and 24 µm PMOS at L = 0.15 µm).
With the repaired common mode, the ``settle`` bench at ss and 0 C read 0.0120% with the
low-threshold gates, 0.0150% with the 12/24 µm standard gates and 0.0163% with 24/48 µm standard
gates, whose own capacitance loads x1 (schematic, one run each on the merged cells).

Phase loads of the clock generator bench
----------------------------------------

The balanced reference switches, the switch dummies, the equal-width common-mode switches and the
wider sum switches added gate load to the phases. The ``clkq`` and ``decide`` benches now load phi1
with 126 fF, phi1_b with 98 fF, phi2 with 229 fF, phi2_b with 216 fF, phi2d with 85 fF, phi2d_b with
115 fF and each select pair with 24 fF and 94 fF (gate area at about 10 fF/µm² plus 10 fF of wire).
The select gates and drivers doubled with their loads. At ss the window reads 89.3 ns and the gap
3.6 ns, and at ff the gap reads 1.78 ns (``clkq`` bench, schematic).

Wake-up after the common-mode and decision-path repairs
-------------------------------------------------------

With the common mode repaired, the frozen decision path and the faster feedforward sum, the ``wake``
bench reads 12.96 µs at tt, 16.3 µs at ss and 24.9 µs at ff (schematic, ``signoff run`` on commit
f7e1f7b). At tt and ss the replica current is within 5% after 1.0 µs to 2.0 µs and the
first-integrator amplifier current after 2.4 µs to 2.6 µs, but the output common mode needs 13 µs to
16 µs to come within 5 mV. At ff the common mode is within 5 mV after 8.5 µs, and the amplifier
current at the end of phase 2 still moves by more than 5% with the bit pattern. It falls about 0.25 V in the
first cycles after release, while the level-shift capacitors are still charging and the amplifier is
weak, and the feedback removes 2 Ccm1/Ci1 = 1/16 of the error a cycle. Two stronger feedbacks were
tried on the repaired circuit (scratch copies, schematic, ``settle`` at ss 0 C and 70 C, ``wake`` at
tt, ss and ff):

.. list-table::
   :header-rows: 1

   * - Ccm1 and its switches
     - Settling, ss 0 C / 70 C
     - Wake-up, tt / ss / ff
   * - 150 fF, 16 µm (kept)
     - 0.015% / 0.016%
     - 12.96 µs at tt
   * - 225 fF, 24 µm
     - 0.030% / 0.038%
     - 9.8 / 12.6 / 6.7 µs
   * - 300 fF, 32 µm
     - 0.059% / 0.080%
     - 8.5 / 8.5 / 23.1 µs

At 300 fF the amplifier current at ff moved with the bit pattern again and settling failed at ss.
With the 600 fF attempt of the first cut these are three recorded attempts, so the wake-up row stays
open with 12.96 µs. After the decision-path changes the clean-clone run on commit fff63e7 read 15.3 µs at tt, 14.9 µs
at ss and 24.9 µs at ff for the row; the amplifier current at the end of phase 2 moved with the bit
pattern at tt and ff again. The drop itself is the better target: holding the first integrator's outputs at
vcm and its virtual grounds at vx until the bias generator's detectors end the boost would remove
it, but it needs a ready signal from dsm_bias to dsm_int1, a port that the block plan does not have.

Decision at the freeze with the grown phase loads
-------------------------------------------------

With the phase loads of the grown integrators, the ``decide`` bench at ss failed single_select and
bitstream_frozen (schematic): phi1 fell later, the comparator started later, and a ±1 µV sum
resolved at the freeze itself. The held bit then settled after phi2d had opened the selects, so one
window saw seln and then selp. The same bench passed with the old phase loads. The short NMOS that
starts phi2d (XMphase2_delay_n) is now 0.5 µm long, which gives a bit caught at the freeze time to
resolve before the selects open. ``decide`` passes at tt, ss and ff, and ``clkq`` reads an 89.08 ns
window at ss and a 1.83 ns gap and a 0.57 ns decision margin at ff.

Bit latch flipped by a loose truncation tolerance
-------------------------------------------------

The first 8192-cycle tone record of the repaired modulator (``make record`` on commit 06aafd2, tt,
schematic, trap, reltol 1e-3, trtol 20) read 50.3 dB in-band SNDR against 101.9 dB for the ideal loop
on the same record, with no integrating phase without a transfer. Its noise floor was flat from
10 kHz to 160 kHz, so the error was not shaped. A least-squares fit of each phase's x1 step to
a1 (u - v) left a white residual of 1.6 mV rms. A scratch copy of the ``dc`` bench at ss and +0.5 FS
that saves the quantizer's nodes found 9 of 158 cycles whose frozen bit differed from the sign of the
sum at the latch, for sums of up to 178 mV: the comparator decided, the bit latch took the decision,
and it flipped back within 0.6 ns after latch fell, with no device driving it. The simulator took
steps of 0.55 ns to 0.65 ns across that edge, because trtol 20 leaves the truncation error almost
unchecked. The same deck at trtol 7 lost no bit, and its integrator outputs stayed 0.51 V from the
rails instead of 0.21 V. The same run at ss had shown the second integrator swinging ±0.55 V, eight
times the ideal loop's swing, which the lost bits explain.

The modulator benches now run at trtol 7. A 300 plus 512-cycle record gave these x1 step residuals
(tt, schematic):

.. list-table::
   :header-rows: 1

   * - Tolerances
     - x1 step residual
     - ngspice time
   * - trap, reltol 1e-3, trtol 20
     - 1.12 mV rms
     - 4.2 min
   * - trap, reltol 1e-3, trtol 7
     - 0.137 mV rms
     - 7.1 min
   * - trap, reltol 1e-4, trtol 7
     - 0.016 mV rms
     - 16.5 min

The residual falls by a factor of 8.5 from reltol 1e-3 to 1e-4, so at reltol 1e-3 the simulator,
not the circuit, sets the noise floor of a transistor record. A residual of 0.137 mV a cycle on x1 is
0.55 mV at the input, white, or about 34 µV in the band against a 0.35 V rms tone, about 80 dB.

Decision at the freeze, at trtol 7
----------------------------------

At trtol 7 the ``decide`` bench at ss failed again for the ±1 µV sums (schematic, crossing run
``make crossings``, ss at 1.62 V and 0 C): the comparator resolved at the freeze, the held bit took
part of the decision, and it resolved after phi2d, so the window saw one select and then the other.
The phi2d start device (XMphase2_delay_n) 1 µm long instead of 0.5 µm, the bit latch's hold pair
twice as wide, or both, each passed ``decide`` and ``clkq`` at tt, ss and ff. Both are kept:
the window at ss reads 88.8 ns, the gap at ff 1.92 ns and the decision margin at ff 0.54 ns, and
``quant_offset`` reads 16.8 mV (3 sigma, 8 samples, tt) and ``pd`` 0.003 µA at ff.

Common-mode capacitors as array units
-------------------------------------

The drawn first integrator puts every capacitor in one array of equal 7.07 µm units, and the
150 fF common-mode capacitors (8.66 µm squares) were not units. Each is now two units, 200 fF, so
the feedback removes 2 Ccm1/Ci1 = 1/12 of a common-mode error a cycle. On the schematic (scratch and
``signoff sim`` runs of this change) the ``settle`` error at ss reads 0.0286% at 0 C and 0.0300% at
70 C, against 0.0165% and 0.0173% with 150 fF, and the ``dc`` bench reads a common-mode error of
4.2 mV to 10.3 mV at ss, 21.9 mV at tt and 21.6 mV to 22.6 mV at ff, with taps within 1.6 mV to
4.5 mV and 0.50 V of rail margin or more.

Stack margin: current cut at the cascode gates
----------------------------------------------

The ``stack_margin`` row fails because the header and footer supply switches are in deep triode
(-590 mV at ss 0 C). Three attempts cut the first integrator's current at the cascode gates instead:
the header and footer go, Mp's source goes to vdd and Mn's to vss, and one net for both sides'
Mnc gates (and one for Mpc) goes to vcasn (vcasp) through a transmission gate in phase 2 and to vss
(vdd) through a pull-down (pull-up) outside it. The replica lost its header and footer copies too.
Each was run in scratch copies of ``settle`` (reltol 1e-4) and ``dc`` at vin = 0.5 (schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stack margin (ss / tt / ff)
     - What failed
   * - 1: cascode gates fed from the replica's vcasn and vcasp, 2.6 pF on each
     - 99 / 108 / 98 mV
     - Settling 0.58% at ss 0 C, 0.29% at tt. The gates take about 0.6 µA (Mnc) and 1.2 µA (Mpc)
       of charge on average, which flows through the replica's 300 kΩ and 225 kΩ drops: the drop
       below vbp fell from 0.225 V to 0.084 V and x1's common mode sat 70 mV to 190 mV low.
   * - 2: cascode gates from fixed divider taps, vcasn 0.9 V and vcasp 0.7 V
     - -142 / -7 / 137 mV
     - vcasp too high for the slow PMOS: at ss 0 C Mp's source-drain voltage went below its
       saturation voltage and the amplifier carried 1.7 µA.
   * - 3: vcasn from a 1.0 V divider tap, vcasp from vrefn through 3 kΩ, 10.4 pF on each, the
       replica's cascodes on the same taps
     - 118 / 195 / 216 mV
     - Settling improved (0.0086% at ss 0 C), but the first integrator's output common mode sat
       41 mV, 68 mV and 101 mV below vcm at ss, tt and ff (limit ±50 mV), vcm moved 4.7 mV, and the
       current at code 8 rose by 28% to 46% (``iq``), because the input devices now sit in triode with
       a full channel in phase 1: their gate charge changes when they enter saturation, which moved
       the level shifts by +7 mV (Mn) and -4.3 mV (Mp). Two trials on attempt 3 did not move the
       common mode toward vcm: 16 µm output dummies clocked by phi2 took it 10 mV lower, and pull-off
       switches four times wider left it where it was. With a header on the PMOS side only it read
       -56 mV.

A fourth attempt traced that common mode. A transmission gate per side joined pcascode and ncascode
outside phase 2, so Mp and Mn stayed in saturation at their own current in both phases. The level
shifts then moved by only ±2.2 mV, the current at code 8 fell back to 22.9 µA a side at tt, the
stack margins read 127 / 204 / 227 mV and the settling 0.0127% at ss 0 C, but the common mode stayed
68 mV low (``dc`` at tt, vin = 0.5). Reading the first integrator's stored charge,
Ci1 (x1 - virtual ground), each cycle showed where it goes: 40 fC (both sides) leave Ci1 within 9 ns of
the end of the integrating phase, against 0.3 fC with the header and footer. The cascode gates' swing
couples through the cascodes' gate-source capacitance into the cascode nodes and through the input
devices' gate-drain capacitance and the level-shift capacitors into the virtual ground while the
amplifier still drives its output. The pull-off levels set it: with both gates pulled to vcm
outside phase 2 (swings of 0.2 V and 0.5 V) the settled common mode read -5 mV, but it started
434 mV low after release because Mnc conducts in phase 1 while the joined node is low; Mpc pulled to
vcm conducted the same way (+84 mV); pull-offs to vss and vrefp read -64 mV. Joining the cascode nodes
also runs the amplifier in both phases, 118 µW at code 8 (tt) against 67 µW. A next try needs
pull-off levels that hold both cascodes off at any level of the joined node, or a turn-off that
ends the amplifier's drive before the cascode gates swing.

First-integrator pole above 1: where the charge comes in
--------------------------------------------------------

The model's fit reads a first-integrator pole of 1.012 at tt (see "First-integrator pole above 1"
under Model). Scratch copies of the ``dc`` bench (tt, vin = 0.5, schematic) read Ci1's stored charge,
C (x1 - virtual ground), at the end of each integrating phase, 9 ns later and at the end of the next
phase 1, and regress its differential change on x1 over cycles 31 to 228:

.. list-table::
   :header-rows: 1

   * - First integrator
     - Change over the hold, per x1
     - Of it, in the 9 ns after the integrating phase
   * - As landed (header and footer on phi2)
     - +1.23%
     - (common mode -0.3 fC, phase-1 drift +17 fC)
   * - Header on phi2d_b and footer on phi2d
     - +0.86%
     - +0.41%
   * - Current cut at the cascode gates, cascode nodes joined (fourth stack-margin attempt)
     - +1.39%
     - +1.39%

The second integrator's Cs2 switches (16/32 µm) and the sum's Cf1 switches (12/24 µm) on x1 open with
phi2d, after the amplifier has stopped at phi2, so their channel charge, which grows with the level
of x1 in both halves of each transmission gate, lands on floating outputs. Keeping the amplifier on
until phi2d falls lets it absorb that charge and takes a third of the pole away. The rest comes in
phase 1, while the outputs float with the cascodes still biased; a current probe on the p side
(same run, from 4 ns after the integrating phase to the end of phase 1) reads +25 fF per volt of
output through Mpc and -26 fF and -27 fF through the two common-mode switches on that output. This
change is not landed: it loads phi2d and phi2d_b with the supply switches' gates, so the clock
generator's drivers and the timing rows have to be redone with it, and the pole alone does not close
the dynamic range, which the first amplifier's flicker noise sets (see "Flicker noise of the first
amplifier" under Model). Nor does it move the third harmonic: two 4096-cycle records at tt with a -6 dBFS tone
at 2500 Hz (``signoff sim signoff/dsm.toml record --at record_cycles=4096 --at tone_hz=2500``, about
36 minutes each, schematic, commit 4d525f4 and the same cells with the supply switches on phi2d) read
the third harmonic at -70.1 dBFS and -69.9 dBFS. The bench's post script refuses a tone in bin 2 of a
4096-cycle record, so both figures were read from the record files with ``loop/spectrum.py``.

Run time with the drawn first integrator
----------------------------------------

With the drawn first integrator in the whole-modulator configuration, ``.ci/run`` on a clean clone
of commit 9ac4d11 took 44.5 minutes and 274 CPU-minutes on 8 cores, against 14.5 minutes and 88
CPU-minutes before: Magic extracts every finger as a device, 366 transistors where the schematic has
70, and a ``dc`` run took 3.6 minutes instead of 1.5 minutes. ``layout/merge_fingers.py`` (``make
extracted``) writes the same netlist with each device's fingers merged back (nets, finger width and
length kept, junctions summed); a ``dc`` run on it took 2.0 minutes and read the same mean error,
78.1 µW against 78.1 µW and a common mode within 1 mV. It is not in the configuration yet: with it,
``make trim`` picked code 7 at ss (40.75 µA, -3.0%, against +4.4% at code 8), and at code 7 the drawn
first integrator settles to 0.071% at ss and 70 C against 0.05%. The ss reading at code 8 sits within
0.3% of the midpoint between two codes, so the two netlists pick different codes there, and the
settling margin at ss and 70 C is smaller than one trim step of current. The configuration keeps
Magic's netlist, on which the search keeps code 8 at ss.

Model
=====

The failures met while the real-number model and its fitting decks were built. Figures are from
``signoff sim -j 2 signoff/dsm.toml model agree --corner tt,ss,ff --samples 0`` on commit 7b364ba
(schematic) unless another run is named.

Floating nodes in the noise deck
--------------------------------

The first noise deck held the first integrator's virtual grounds, gates and outputs at their DC
levels through noiseless 1 TΩ resistors. The off switches on the virtual grounds leak more than
that, so the operating point put the output at the supply (1.8 V at tt) and the virtual ground at
0.28 V against vx at 0.40 V, and the amplifier noise came from a railed stage. Noiseless 10 GH
inductors to ideal sources at the taps' design levels now set those DC levels. They open above
1 Hz, below the first counted bin (78 Hz in a 2^17-cycle record).

First-integrator pole above 1
-----------------------------

The step deck reads steps that grow with x1. At tt the decp step is -0.1992 V from x1 = 0 and
-0.1940 V from +0.40 V, and the decn step +0.2959 V from -0.21 V and +0.2995 V from +0.29 V. The
same deck at -0.2 FS, where x1 falls instead of rising, shows the change with the opposite sign
(scratch run at tt), so the steps follow the level and not the time since release. About 1% of x1
reaches Ci1 again each cycle with its own sign, a pole above 1.

The first fit took one run with x1 climbing, and read a pole of 1.0123 at tt but 1.0015 at ss. At ss
the bias is still waking in the counted cycles, and in a single run a drift in time and a level
dependence look alike, since x1 climbs with time. The fit now takes a climbing and a falling run
with a drift term that both share, and reads 1.0119 at tt, 1.0116 at ss and 1.0177 at ff.

The transistor record of ``make record`` (tt, 300 plus 8192 cycles, reltol 1e-3 and trtol 7, commit
e19b65e, whose cells are those of this work) confirms the pole. Its x1 at the end of each phase 2
follows x1(k+1) = 1.0122 x1(k) + 0.2491 (u - v), and the whole excess appears in phase 1: between
the end of phase 2 and the next clk fall, x1 moves by +1.23% of its level. The x1 steps within
phase 2, which ``loop/spectrum.py`` reads from the record, do not show it. The charge comes with
the end of the integrating phase, when phi2 cuts the amplifier and the outputs float, so the
switches and devices that release charge on the outputs then are the suspects. Cf1's x1 sampling
switches are not the main part: at a tenth of their width they moved the pole only from 1.0123 to
1.0094 (single-run fit, scratch run at tt). The common-mode feedback switches on the outputs
(XMcmo, 16 µm pairs opening with phi2), the second integrator's Cs2 switches and the cascodes are
the next to try, one change a run. The cells are not changed by this work.

In the model at tt a pole of 1.0123 costs 5.6 dB of the noiseless dynamic range (105.5 dB with the
pole at 1, 99.9 dB with it) and 5.7 dB of the noiseless SNDR at -6 dBFS.

Third-order distortion of the first integrator
----------------------------------------------

The same transistor record reads an in-band SNDR of 64.6 dB against 101.9 dB for the ideal loop.
Its third harmonic (bin 9) is at -71.0 dBFS and carries most of the in-band noise and distortion
(-70.6 dBFS). The first integrator's error each cycle, x1's change less 0.2491 (u - v) and the pole,
referred to the input, holds the same harmonic at -71.1 dBFS, so the first integrator makes it. A
fit of the phase-1 move and of the phase-2 step to powers of x1 gives cubic terms of -0.0118 and
+0.0238 per V². The model is linear, so ``make spectrum`` (commit 7b364ba, tt) reads the noiseless model
at 94.5 dB and -111.3 dBFS a bin against the record's 64.6 dB and -81.4 dBFS a bin, and the
difference is this distortion. A cubic term in the model would need a step deck with a wider
and denser spread of levels than its nine steps a run.

The distortion is the simulator's, not the circuit's. Two 4096-cycle records on the same cells (tt,
schematic, commit e19b65e, tone at 3750 Hz in bin 3) read the third harmonic at -71.1 dBFS at the
configuration's reltol 1e-3 and at -97.3 dBFS at reltol 1e-4, and the in-band SNDR at 73.3 dB and
91.0 dB against 97.5 dB for the ideal loop (README, "Transistor record"). The pole above 1 is not:
a scratch copy of the ``dc`` bench at reltol 1e-4 (tt, vin = 0.5, commit e19b65e) reads Ci1's charge
growing by 1.21% of x1 a cycle over the hold, against 1.23% at reltol 1e-3.

Flicker noise of the first amplifier
------------------------------------

The noise deck estimates 27.6 µV in the band at tt from the amplifier and the phase-2 switches,
25.6 µV at ss and 30.5 µV at ff, against 6.6 µV of flicker and 5 µV of thermal noise in the noise
budget. At 1 kHz the Mn devices give 65 nV/√Hz each on the voltage across Ci1 and the Mp devices
13 nV/√Hz, so the NMOS flicker noise sets it. With 7.5 µV (tt) of sampled kT/C, the model reads a
dynamic range of 87.6 dB at tt, 88.8 dB at ss and 86.7 dB at ff, and the dynamic_range row is missed
at every corner. The fix is in the amplifier: Mn (40/0.5 µm a side) needs several times its gate area,
longer rather than wider to keep its gate capacitance on the virtual ground in check, or the flicker
noise must be removed by the circuit (correlated double sampling or chopping).

Agreement at the limit from reset
---------------------------------

The agree bench reads mean_delta of 0.025 FS at tt, exactly the limit: 39 ones on the transistors
and 41 in the model at -0.5 FS. The model starts from the power-down reset with no wake-up, while
the transistors' bias and common mode are still settling in the 64 cycles before the window, so the
two enter the window in different phases of the bit pattern, and each count can be one off the
ideal loop's in its own direction. Run over the window alone from the transistors' x1 and x2 just
before it, the model counts exactly the transistors' ones at every corner and input, although 42 to
68 of the 160 bits still differ one by one. The row is met, with no margin at tt.

Comparator fault outside the ramp
---------------------------------

The planted comparator fault first drew the n-side input device at half width. Its offset was more
than 20 mV, outside the ±20 mV ramp of ``quant_offset``, so the trip-point measures failed and the
run was void, which is no catch. At 3.6 µm against 4 µm the offset is -7 mV at tt, and the
comparator_offset row reads -22.6 mV (3 sigma of 8 samples) against -20 mV (``signoff sim`` of
``quant_offset`` on a patched copy). On the same copy the model bench at tt reads
comparator_offset_mv = -7 against 0.0001 without the fault, and dr_db 87.4 dB against 87.6 dB.

First-integrator layout
-----------------------

The first integrator is drawn by ``layout/dsm_int1.tcl`` (``make layout``) and signed off extracted
by ``signoff/dsm_int1.toml``. Each failure met on the way, with its cause and its fix:

- DRC, capm.2b and capm.11: a top-plate pad sat on the first track of its channel, 0.2 um below the
  bottom plate above, and neighbouring bottom plates stood 1.17 um apart. A net that both a bottom
  and a top plate used took the bottom plate's track. Pads now keep 1.2 um from every other bottom
  plate, a shared net takes one track in the pads' band, and the units stand 10.2 um apart.
- DRC, metal1 and metal2 by the hundred: every via missed its stripe by 0.21 um (NMOS) or 0.265 um
  (PMOS). The generator places a new device by its diffusion, and Magic's own bounding box leaves out
  the implants, so each device is now made once in a scratch cell, placed with getcell by its
  bounding box, and checked against the centre that the wiring assumes.
- DRC, metal1 spacing and area: single-finger devices had their source and drain pads 0.12 um
  apart, and the unused gate pads were below the minimum metal1 area. The via pads are now as
  narrow as the rules allow across the stripe, and every gate pad is grown to 0.093 um2.
- DRC, metal3 spacing, and a short: stubs from the NMOS row coming down and from the PMOS row
  coming up met in the one bus. Each row now has its own bus, and metal3 jumpers beyond the rows
  join the nets of both.
- LVS, ideal elements: the schematic's Cwire estimates can't be drawn. They are gone from
  cells/dsm_int1.spice, and the extraction gives the real loads.
- LVS, half of the header's fingers floating: the generator contacts gates shorter than 0.26 um
  alternately at the top and bottom, and the script took that only below 0.19 um.
- LVS, common-mode capacitors: the schematic's single 8.66 um devices against two units each in
  the array. The schematic on main now has two units each.
- Settling: the first DRC- and LVS-clean layout settled to 0.478% at ss 0 C against 0.05%
  (``signoff sim`` of the settle bench on the extracted netlist). The same extracted netlist with
  every wiring capacitor removed settled to 0.0087%, and the schematic without wire loads to
  0.0084%; removing only the gate nets' wiring gave 0.040%, only the outputs' 0.048%. The wiring
  was the cause: metal2 tracks 0.3 um apart across the whole array and bus coupled the p and n
  sides, the outputs to the bottom plates, and each gate net carried 200 fF to 330 fF beside its
  level-shift capacitor. In steps, each measured at ss 0 C: mirrored halves that keep each side's
  nets on its own half, tracks only as long as their connections and trunks 2.5 um apart (0.071%
  to 0.079%); level-shift and common-mode capacitors in the rows next to the transistors (0.064%);
  the upper bus under the array, so that the trunks stop there (0.044%); rows paired face to face
  so that each pair shares one channel (0.041% at 0 C, 0.045% at 70 C). These steps ran a copy of
  the settle bench without its device reads. With the amplifier twins interdigitated, ``signoff run
  signoff/dsm_int1.toml -j 1`` read 0.0378% at 0 C and 0.0433% at 70 C.
- Settling row open: signoff counts the row as met on the schematic only, since the settle bench
  also holds the clock generator, the bias, the second integrator and the sum, which are not
  drawn. The row is on the pending list with the extracted figures.
- Device reads: the settle and wake benches read the amplifier's current, gm, gds, Vds and Vdsat
  by device name, which the extracted netlist renumbers. They now read copies of the amplifier
  devices (benches/int1_sense.spice) whose terminals follow the drawn side's nets through ideal
  buffers; a test keeps the copies' sizes equal to the schematic's. On the schematic at ss 0 C the
  copies read a stack margin of -590.2 mV, as the device reads did (-590 mV); on the extracted
  layout -590.3 mV, with 18.7 µA a side and 77.4 dB of amplifier gain (``signoff sim
  signoff/dsm_int1.toml settle --corner ss --at temp=0``). The model fit found Cs1 and
  Ccm by instance name and the virtual ground's wire estimate by name; it now finds a drawn cell's
  units by their nets and takes the extracted wiring from the virtual ground to vss.


The extracted capacitor ratios (``python3 layout/ratio.py`` on the netlist that ``signoff extract
signoff/dsm_int1.toml dsm_int1`` wrote from the final layout of this section) are a1 = Cs1/Ci1 =
0.25148 on the p side and 0.25138 on the n side at the nominal MIM corner, 0.6% above 1/4, because
Magic finds 79 fF of wiring beside each Cs1 and 285 fF beside each Ci1; the two sides differ by
0.04% (1.00038, and 1.00034 at the high capacitance corner). Before the halves were mirrored unit
for unit, the sides differed by 0.3%.

Chopped first amplifier
-----------------------

The two first-integrator amplifiers swap sides every cycle under ``chop`` (R24). Each failure met
on the way, with its cause and fix, from runs of ``benches/int1_settle.sp``, ``benches/int1_swap.sp``
and ``benches/int1_offset.sp`` on the schematic unless a line says extracted:

- Settling at ss and 70 C read 0.059% against 0.0029% with chop held, because the bench's chop kept
  toggling after its clock had stopped, so the inputs swapped while the amplifiers drove. chop now
  stops with the clock, and the clock generator moves it only a few ns into phase 1.
- Output switches gated by phi1_b alone closed within 0.1 ns of phi1 opening, while the top-plate
  switches still conducted: x1 lost 2.04 mV a cycle at ff (-0.253 V to -0.222 V). The output swap is
  now gated by phi1_b and phi1d_b as well, a 3-input NAND, and its own part is 0.024 mV.
- The old wire estimates from a gate to a virtual ground (57 fF and 117 fF) gave 0.133% at ss and
  70 C: a chopped amplifier's gate coupled to a fixed side feeds the wrong side back while chop is
  high. Each amplifier's gates now couple only to its own input and output nodes, in the schematic
  and in the layout.
- With 20 fingers a device, the drawn block was estimated at about 0.055% one trim code below the
  picked one at ss and 70 C. Each device now has 24 fingers (13% more current at tt, the trim target
  moved from 42 µA to 47 µA).
- Without dummies beside the output switches, the swap's own step was 0.047 mV; with them 0.024 mV.
- The offset bench read x1 after phi2a had fallen, when the floating virtual grounds carry the last
  select's charge, so it read ±19 mV with the sign of the last bit. It reads 0.5 ns before phi2a falls.
- The offset falls 9.4-fold in sigma over four mismatch seeds (1.20 mV held, 0.127 mV chopped, tt),
  not tenfold, and one seed whose held offset is only 0.14 mV reads a ratio of 1.0. About 0.15 mV of
  mismatch offset that the chopper cannot remove stays in every seed; 1 µm and 4 µm output switches
  left the same residual. The chopper_offset row is on the pending list.

Chopped first integrator drawn
------------------------------

The chopper made the drawn block leak where the schematic did not. A scratch copy of the settle
bench at ss and 0 C with a random select pattern fitted x1 after each phase 2 as a pole and a gain
for each chop state:

- The first drawing of the chopper coupled the amplifiers' input nets 64 fF to the sides' nets
  (pgate_p to outp 16.6 fF, amp_out_p to outp 32.6 fF), and settled to 0.0216% at ss and 0 C.
  Reordering the tracks brought it to 0.0033%.
- The gain then differed by 6% between the chop states (0.2565 and 0.2410), from 3.4 fF (ngate) and
  11.4 fF (pgate) of gate coupling to the bottom plates and 22 fF from pgate to amp_out. A charge on
  a gate net reaches the integrator multiplied by the virtual ground's capacitance over the level
  shift's (about 4 to 9), and lands on the other side while chop is high. With those couplings under
  1 fF, the gains differ by 0.25%.
- Still open: on the layout with two-input swap gates, the scratch fit read the extracted block's
  pole as 0.9856 and 0.9812 in the two chop states, against 0.9958 and 0.9967 on the schematic. It
  was not repeated on the final layout, whose pole the model bench fits at 0.99803 to 0.99881 in the
  whole modulator (``.ci/run`` on a clean clone of 5d97b79), so the scratch fit and the model's fit
  disagree, and the output_swap and chopper_offset rows still miss on the extraction. 1.6 fF to 5.5 fF from each gate net to the outputs and the
  common-mode nets remain, most likely where the common-mode units' bottom-plate strips face the
  level-shift units' top plates, which needs a new unit map. The settling rows, read against the
  amplifier's own final value, do not see a leak; the int1_pole row holds it.

Wake-up and power-down with the reset hold
------------------------------------------

The clock generator now holds phase 1 and the first integrator's reset until bias_ready has held
through a whole clk-high period, and the reference divider has a switch at each end. Each failure,
with its cause and fix (``signoff sim`` of the named bench):

- The first divider switches were 200 Ω and 102 Ω at ss, which moved vx by about 2.2 mV. They are
  now 100 µm and 24 µm wide, 80 Ω and 51 Ω at ss.
- The clkq chop check found nothing, because its sample times ran past the end of the transient.
- phi2a fell 11.8 ns after phi2d at ff with a 0.24 pF delay capacitor; 0.26 pF gives 12.8 ns at ff
  and 22.9 ns at ss.
- The clock-stop bench lost its time resolution near 1 ms, and its bit latch flipped at ss where
  ngspice took 20 ns to 50 ns steps across the running cycles. It finds its edges by trig and targ
  differences, and breakpoint sources hold the step while clk runs.
- With the old first integrator, the longer phi2a moved its final output common mode at ss from
  0.837 V to 0.870 V, and bias_taps (13.3 mV at ss) and output_rail_margin (0.122 V at tt) missed
  while the second integrator ran through the hold. With the chopped first integrator (phi2a supply,
  24 fingers) the dc run at tt reads 13.6 mV, 6.3 mV and 0.389 V (schematic).
- Wake-up with the chopped first integrator reads 3.0 µs at tt and 6.7 µs at ss, but 19.8 µs at ff
  (schematic): bias_ready and the reset release come within 1.3 µs, but at ff the first
  integrator's output common mode settles about 40 mV above vcm and moves by up to 7 mV with the
  state of x1 and of chop, so it leaves the 5 mV window against its final value until late. This is
  the fourth recorded attempt at the row (after common-mode feedback capacitors of 600 fF, 300 fF and
  225 fF); the row stays on the pending list.

Chopped and drawn first integrator in the whole modulator
---------------------------------------------------------

``.ci/run`` on a clean clone of commit 5d97b79 ran every row on the merged extraction of the drawn
chopped first integrator. The chopper did what it was for: the model reads a chopped amplifier noise
of 8.1 µV in the band at tt (24.7 µV unchopped), a fitted pole of 0.99803 to 0.99881 and a dynamic
range of 95.7 dB (ff) to 97.0 dB. Four rows that had been met, and the two chopper rows, miss:

- power reads 150.1 µW to 152.9 µW at tt against 150 µW. The row now counts every pin, and the
  reference divider's 33 µA adds 36 µW; vdd alone gives 114 µW, against 90 µW on the schematic of
  the same cells and 78 µW before the chopper. The 24-finger amplifiers add 13% of current, and the
  drawn block's wiring on the clock, chop and swap nets adds about 24 µW of switching.
- output_common_mode reads 60.4 mV at ff (8 to 25 mV at tt and ss), output_rail_margin 0.18 V at ss,
  both against rows that the unchopped block met; the second integrator swings towards a rail in the
  first cycles after the reset hold, before its level-shift capacitors have been refreshed.
- output_swap reads 1.68 mV at ff on the extraction against 0.024 mV on the schematic, and
  chopper_offset 0.16 to 7.4 over four seeds, since the drawn gate nets still couple 1.6 fF to
  5.5 fF to the outputs and common-mode nets.
- wakeup reads 10.4 µs at tt (6.7 µs at ss, 5.9 µs at ff).

Each is on the pending list with its figure. None has had a repair attempt yet.
