Design review
=============

The plan of the modulator was read by reviewers who had no part in it, with only the specification
and the plan in hand. Each finding below is a concrete case that breaks the plan, with its severity,
the fix that the design carries and the test or run that covers it. Findings R1 to R10 come from the
first reading, R11 to R16 from a second reading and from a simulation of the first bias generator,
and R17 to R23 from a reading of the first whole circuit's netlists and waveforms and of a long tone
record. R24 to R30 and R36 come from a reading of the working noise shaper, the drawn first
integrator and the model with three held-out runs, R31 to R35 from a reading of the plan that fixed
them, R37 to R40 from a reading of the chopper and supply phase against the netlists, R41 from a
fit of the drawn block in each chop state, and R42 from a fit of the first integrator among the
macro's blocks. No limit of the specification was eased by any fix.

A row marked pending in the last column is on ``signoff/pending`` with its reason; you can see its
latest figure in the sign-off report.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 6 µA a side the first integrator's gm at ss and 70 C is about 0.19 mS after the level
       shift, so τ is 11 to 13 ns and the settling error is 0.1% to 0.35% against 0.05%.
     - serious
     - About 10 µA a side, sized from gm/Id at ss and 70 C; level-shift capacitors at least five
       times the gate capacitance they drive; trim target 24 µA.
     - ``settling`` row at ss, 0 C and 70 C (``settle`` bench)
   * - R2
     - Transmission gates at 0.8 V reach 46 to 250 kΩ·µm at ss, 1.62 V and 0 C, which adds 3 to
       15 ns to τ in the DAC and top-plate path.
     - serious
     - Virtual ground and top plates at vx = 0.4 V from the reference divider, NMOS switches there,
       R_on Cs1 ≤ 0.5 ns at ss and 0 C.
     - ``settling`` row at 0 C
   * - R3
     - About 100 µm of minimum-length PMOS holding 1.98 V off in the drivers leaks 1.5 to 2.5 µA at
       ff and 70 C against 2 µA.
     - serious
     - Every PMOS that holds the supply off in power-down has L ≥ 0.25 µm or is in series with
       one that does.
     - ``pd_current`` row at ff (``pd`` bench), with the planted fault
       ``boost_enable_polarity``
   * - R4
     - A NAND SR latch fed from decp and decn, both low during phase 1, is forced to Q = Q̄ = 1,
       so bs stops holding after each clk rise.
     - serious
     - The latch takes the comparator's internal outputs, which are high in reset.
     - ``dc`` bench counts bs at the clk rise; the project's ``bitstream_hold`` row (``clkq``
       block bench) checks that bs is right and holds through phase 1
   * - R5
     - In power-down nothing sets the SR latch, so a balanced operating point can leave the NAND
       pair and the bs buffer drawing crowbar current at ff.
     - serious
     - pd_b is a third NAND input, so bs = 0 in power-down; the synchronizer and the comparator
       have one forced state.
     - ``pd_current`` row, whose bench starts in power-down
   * - R6
     - At ff a 1 pF level shift and small input devices bring the in-band noise to about 92 dB of
       dynamic range, so the 95 dB stretch row fails.
     - moderate
     - ff is the noise corner, level-shift capacitors are budgeted at 2 pF, flicker noise is taken
       from ``.noise`` with no credit for switched bias.
     - ``dynamic_range`` and ``dynamic_range_95`` rows (model, pending)
   * - R7
     - The locked rows imply about 58 long runs, 19 to 23 minutes on 8 cores before layout.
     - moderate
     - Trim by a walk from code 8, one model fit a corner shared by ``model`` and ``agree``, and ``agree`` reading the dc runs.
     - CI time in the README
   * - R8
     - Two flipped bits give exactly 0.025 in model agreement, which a float difference of means
       can print as 0.025000000000000022; the first integrator's offset was not fitted.
     - moderate
     - Integer bit counts divided by 160; the model fits the first integrator's offset.
     - ``model_agreement`` row (pending with the model)
   * - R9
     - An input common mode of ±0.1 V carries enough common-mode charge to clip x2 and to move vcm
       by 120 mV through a 100 kΩ divider.
     - moderate
     - Input common mode (vrefp + vrefn)/2 ± 25 mV, divider of 200 kΩ with 10 pF on each tap.
     - DC runs at 0.775 V and 0.825 V input common mode among the crossings (not run yet)
   * - R10
     - With clk low for 45% of the period the integrating window shrinks to about 80 ns and the
       settling error rises to 0.037% even at the planned τ.
     - moderate
     - clk duty 48% to 52%; the window is budgeted at 86 ns with ss delays and 48% duty.
     - ``settle`` bench runs with clk low for 48% of the period
   * - R11
     - The level-shift capacitors take vbn and vbp only in phase 1, so stepping the trim code with
       clk held low moves only the bias current, and a part is trimmed about 40% low. Releasing pd
       with clk already low leaves the synchronizer without an edge.
     - serious
     - One reading sequence for the bench, the script and this datasheet: pd released with clk
       running, 64 cycles at the code, clk stopped low, supply current averaged over 1 µs from
       2 µs later, every code simulated afresh.
     - ``trim`` and ``iq`` benches follow the sequence (``benches/iq.sp``), and each code is a
       fresh simulation; the run that reads codes 0 and 15 after code 8 in one simulation is not
       built yet
   * - R12
     - A 5% window on vbn or vdd - vbp admits 42% of the NMOS current and 28% of the PMOS current
       near threshold, so wake-up can pass while the amplifier lacks gm.
     - serious
     - The bias is judged by current: the replica current and the first-integrator amplifier
       current at the end of each phase 2 within 5% of final.
     - ``wakeup`` row (``wake`` bench)
   * - R13
     - With bits counted as ±1, one differing bit moves the mean by 2/160, but the planned agreement
       figure printed half of that, and a signed figure passed a lone maximum when negative.
     - serious
     - The agreement figure is abs(2 Δones)/160 from integer counts; ``dc.mean_error`` is a
       magnitude too.
     - ``dc`` bench prints a magnitude; ``model_agreement`` row (pending with the model)
   * - R14
     - Power-down switches across the integrating capacitors, together with the ties to vx and vcm,
       join the two divider taps and leave Ci1 at 0 V, so the output common mode needs about 13 µs
       to settle.
     - serious
     - No switch across an integrating capacitor; the ties of each virtual ground to vx and each
       output to vcm reset the differential charge alone.
     - ``wakeup`` row
   * - R15
     - After a long power-down the level-shift capacitors have leaked to vss and vdd, and the 1 µA
       replica needs nearly 8 µs to recharge them in phase 1 only.
     - serious
     - A start-up boost in the bias generator; the wake bench starts with the amplifier gates at
       their leaked levels.
     - ``wakeup`` row, from leaked levels at every corner
   * - R16
     - The first bias generator's boost ended on a fixed RC delay with vbp still 0.35 V high, and
       vbn then slewed its decoupling at the copied current, settling about 8 µs after release.
     - serious
     - The boost feeds vbn and vbp and ends when the bias itself detects that both have reached
       their levels.
     - ``wakeup`` row at ss from leaked levels
   * - R17
     - In the dc run at tt and +0.5 FS, vcm climbs to 1.02 V and vx to 0.44 V, the first
       integrator's output common mode ends 0.12 V above vcm and the second's 0.4 V to 0.65 V above
       it, with x2p 10 mV from the supply.
     - serious
     - The second integrator joins its two Cs2 bottom plates instead of returning them to vcm; the
       first integrator's fixed common-mode charge is cancelled where it is made (switch dummies,
       equal-width switches, footers as wide as headers); the divider is 30 kΩ.
     - Project rows ``output_common_mode``, ``bias_taps`` and ``output_rail_margin`` (``dc``
       bench, ±0.5 FS, tt, ss and ff)
   * - R18
     - At ss and 0 C the held phase of the first integrator has a 30 ns tail of 2% to 3% of the
       step, and Mp keeps only 0.205 V of drain voltage in a six-device stack.
     - serious
     - The tail came from the feedforward sum's x1 and reset switches near mid-rail, which are
       wider now. The header and footer remain in the stack.
     - ``settling`` row at ss, 0 C and 70 C; project row ``stack_margin`` (pending: the header
       and footer are switches in triode)
   * - R19
     - The settle step is 0.25 V, so 0.05% is 125 µV, near the tolerance of a node at reltol 1e-4.
     - moderate
     - The ``settle`` deck runs at reltol 1e-5 and trtol 7; one run each at 1e-4, 1e-5 and 1e-6
       is recorded.
     - Convergence runs in the design notes
   * - R20
     - A 2.5 mV step is smaller than the differential kick of unequal DAC switches, so the
       overshoot row read 43% to 80%.
     - serious
     - Two identical integrators in one deck, the overshoot read on their difference; every DAC
       reference switch of the first integrator is the same transmission gate.
     - ``stability1`` and ``stability2`` rows
   * - R21
     - Comments disagreed with the netlists, and bench blocks were repeated.
     - minor
     - Comments corrected; the pin drivers and default timing are written once in
       ``benches/pin_drivers.spice``, ``benches/trim_pins.spice`` and ``benches/macro_pins.spice``.
     - Reading
   * - R22
     - An undecided comparator left both selects low, so 3 of 2060 integrating phases had no
       reference.
     - serious
     - The quantizer freezes its bit when latch falls, before phi2d, and keeps the previous bit
       when the comparator has not decided; decp, decn and bs carry that bit.
     - Project row ``single_select`` (``decide`` bench, sum at 0 V and ±1 µV); the count of phases
       without a transfer in ``make record``
   * - R23
     - The comparator's reset after the clk rise flipped the selects and bs for 1 ns to 2 ns.
     - serious
     - Nothing listens to the comparator after the freeze; the comparator is reset only after it.
     - Project rows ``bitstream_frozen``, ``bitstream_setup`` and ``bitstream_hold_time``
       (``decide`` bench, ±100 mV steps against the previous bit); ``make record``

   * - R24
     - The first amplifier's Mn flicker noise (65 nV/√Hz at 1 kHz each on Ci1, 30.5 µV in band at
       ff) held the dynamic range at 88.1 to 89.3 dB against 90 dB.
     - serious
     - The two amplifiers swap sides every cycle under ``chop`` (a divide-by-two in the clock
       generator, low in power-down), so their offset and flicker noise reach the input at fs/2;
       Mn keeps its size.
     - ``dynamic_range`` row at every corner; the model bench prints the chopped and unchopped
       in-band noise and each amplifier device's density at 1 kHz
   * - R25
     - The x1 switches outside the first integrator opened on phi2d after its supply had opened on
       phi2, so their charge landed on floating outputs: a pole of about 1.012 at every corner.
     - serious
     - The first amplifier's supply opens on its own phase, ``phi2a``, after phi2d.
     - Project row ``int1_pole`` (``model`` bench) at every corner
   * - R26
     - The first integrator integrated while its level shifts were still charging, so wake-up read
       11.2 µs at ss.
     - serious
     - The clock generator holds phase 1 and the first integrator's reset (``int1_reset``) until the
       bias has held its levels through a whole clk-high period.
     - ``wakeup`` row at every corner
   * - R27
     - The release synchronizer's dynamic nodes drifted while clk was stopped (armed_b 0.41 V in
       100 µs at ff and 70 C).
     - moderate
     - The release logic is static.
     - Project row ``clock_stop`` (``clock_stop`` bench at ff)
   * - R28
     - Settling read 0.041% at code 8 and 0.071% at code 7 at ss and 70 C, and a part can trim to
       either code.
     - serious
     - Each amplifier device has 24 fingers of the replica instead of 20, and the settling bench
       of the drawn block takes a code offset.
     - ``settling`` row and project row ``settling_code_below`` on the drawn block
   * - R29
     - Model agreement sat at its limit at tt, since the model started from reset.
     - serious
     - The agree bench starts the model from the transistors' x1 and x2 at the clk rise before the
       first counted bit; a run from reset is printed beside it.
     - ``model_agreement`` row at every corner
   * - R30
     - The output common mode follows the input's (128 to 135 mV at ±25 mV), and the stack row
       counted the header and footer switches.
     - moderate
     - The stack row holds Mp, Mpc, Mnc and Mn, and the settle bench prints the switches' drop; the
       input common-mode miss stays listed.
     - ``stack_margin`` row at ss, 0 C and 70 C; crossing rows on the pending list
   * - R31
     - A larger Mn would slow settling.
     - serious
     - Mn keeps its width and length; the chopper replaces the area.
     - ``settling`` rows
   * - R32
     - Gate area alone leaves about 90.5 dB at ff.
     - serious
     - Chopping; the model bench prints the noise gain (Cs1 + Cp)/Cs1.
     - ``dynamic_range`` row
   * - R33
     - A larger gate draws more common-mode charge.
     - serious
     - Mn keeps its gate.
     - ``output_common_mode``, ``bias_taps`` and ``wakeup`` rows
   * - R34
     - Supply switches on phi2d left the amplifier on only 0.3 to 0.4 ns after the x1 switches open.
     - serious
     - ``phi2a`` falls well after phi2d, and phase 1 waits for it.
     - Project row ``int1_pole``; ``clkq`` bench prints the phi2a delay
   * - R35
     - Releasing the reset when the boost ends starts the integrator with its gates low.
     - serious
     - The reset holds with the refresh switches closed and the supply open, and releases on a clk
       edge after the bias has held through a whole clk-high period. The second integrator holds
       its reset with the first, with its level shifts on vbn and vbp and its supply open.
     - ``wakeup`` row at every corner; ``output_rail_margin`` row
   * - R36
     - The reference divider drew 33 µA in power-down, and the power figures read vdd only.
     - serious
     - A switch at each end of the divider opens in power-down; the divider is 90 kΩ (11 µA) with
       20.8 pF on each tap, and a 15 kΩ start-up divider recharges the taps for about 2 µs after the
       release. The ``pd`` and ``dc`` benches count every pin's current.
     - ``pd_current`` and ``power`` rows
   * - R37
     - An output swap in phase 1 would shrink x1 by 2 C_o/Ci1 a cycle.
     - serious
     - The inputs swap in phase 1 and the outputs only while both virtual grounds float.
     - Project row ``int1_pole``; the ``int1_swap`` bench at ff
   * - R38
     - chop and chop_b cannot drive the output switches break-before-make.
     - serious
     - The output switches of both states are open through phase 1, and those of the new state
       close after it, so no overlap can occur.
     - The ``int1_swap`` bench at ff
   * - R39
     - phi2a set at ss only is three time constants at ff.
     - serious
     - phi2a falls at least 12 ns after phi2d at ff.
     - Project row ``int1_pole``; ``clkq`` bench
   * - R40
     - DAC select charge reached Ci1 while the amplifier was on.
     - moderate
     - The selects open after phi2a, and phase 1 waits for them.
     - ``dc`` and ``agree`` rows; ``decide`` bench
   * - R41
     - Gate wiring coupled to its own side's output and bottom plate; chop-state gains differed 0.3%.
     - serious
     - Ci1 units leave the level-shift rows; pgate trunks reach the lower bus directly.
     - ``dynamic_range`` row (pending); ``make chop-states``
   * - R42
     - First integrator loses charge bending with x1 as phase 1 starts; at ss it keeps the previous decision.
     - serious
     - None yet; the model carries the bend. The drawn repair misses ss and power (design notes).
     - ``dynamic_range`` row (pending); ``model`` bench
