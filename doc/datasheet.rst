Sugarloop modulator datasheet
=============================

Sugarloop is a second-order, single-bit, switched-capacitor delta-sigma modulator for a hearing-aid
front end on SKY130. It samples at 5.12 MHz with an oversampling ratio of 256, so its band is 10 kHz.
Both integrators use a switched-bias class-C inverter amplifier: a cascoded inverter on each side,
whose gates are level-shifted from the virtual ground to the replica's bias by capacitors that are
recharged in every sampling phase, and whose supply is cut while it samples. A passive capacitor sum
forms u/8 + x1/2 + x2 at a dynamic comparator, so the noise transfer function is (1 - z^-1)^2.

Every figure on this page comes from transistor-level schematic simulation in ngspice with the kit's
models, estimated wire loads and junction areas. Nothing on this page comes from an extracted layout
or from the model, which do not exist yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, 0 C to 70 C
   * - clk
     - input
     - 5.12 MHz, duty 48% to 52%; phase 1 (sampling in the first integrator) follows clk high
   * - pd
     - input
     - High is power-down: every phase low, bias off, integrators reset to vx and vcm, bs = 0
   * - inp, inn
     - input
     - Differential input, common mode (vrefp + vrefn)/2 ± 25 mV, full scale ±(vrefp - vrefn)
   * - vrefp, vrefn
     - input
     - DAC reference, 1.3 V and 0.3 V; the internal vcm and vx divider draws about 5 µA from it
   * - iref
     - input
     - 1 µA sunk into the bias generator
   * - trim3 to trim0
     - input
     - Trim code, binary; the replica current is iref (8 + code)/16
   * - bs
     - output
     - Bitstream, 1 is +FS: the bit frozen before each integrating phase, which also picks its DAC
       reference. It changes 1 ns to 10 ns after clk falls (1.37 ns at ff to 3.92 ns at ss in the
       decide bench, schematic) and holds until 1 ns after the next clk fall. Read it at the clk
       rise: setup is the clk low time less 10 ns and hold the clk high time plus 1 ns, at least
       83.75 ns and 94.75 ns at 48% duty

Operation
---------

Hold pd high while the supply comes up, then release it while clk runs: the release is synchronized
to clk, so the first phase after release is whole. After release the bias generator boosts vbn and
vbp until its own detectors see them at their levels, and the modulator converts. Count the bits at
the clk rise. The first 64 cycles after release are not part of any figure on this page.

Trim
----

Trim the part once in production at 27 C and 1.8 V against a quiescent supply current of 42 µA. Read
each code in this sequence, which every bench and ``trim/pick.py`` follow:

1. Hold pd low with clk running, and set the code.
2. Run clk for 64 cycles, so that the level-shift capacitors take the bias of this code.
3. Stop clk low (phase 2, first integrator integrating).
4. Average the supply current over 1 µs, starting 2 µs after clk stopped.

Do not step the code with clk held low: the level-shift capacitors take new bias only in phase 1, so
the amplifier current would keep the previous code. ``trim/pick.py`` bisects from code 8 and picks the
code whose reading is nearest the target; it stops on a reading that breaks the rising order.

The target moved once in design, from 24 µA to 42 µA, when the first-integrator amplifier grew from
10 µA to about 18 µA a side to meet settling (see the design notes). It is one constant for every
corner, kept as ``target_ua`` in ``benches/iq.sp``.

Results
-------

The table lists the figures of the sign-off run ``signoff run signoff/dsm.toml`` inside ``.ci/run``
on a clean clone of commit fff63e7, from schematic simulation. A row that is not met is on the
pending list with its reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Corners
     - Status
   * - dc_typical: bitstream mean error, 5 DC inputs
     - ≤ 0.03 FS
     - 0 to 0.0125 FS
     - tt
     - met
   * - dc_corners: mean error at ±0.5 FS, from power-down
     - ≤ 0.03 FS
     - 0 to 0.0125 FS
     - tt, ss, ff
     - met
   * - dc_mismatch: mean error at ±0.5 FS, 4 seeds
     - ≤ 0.03 FS
     - 0 to 0.0125 FS
     - tt
     - met
   * - settling: first-integrator settling error
     - ≤ 0.05%
     - 0.0165% (0 C), 0.0173% (70 C)
     - ss
     - met on the schematic
   * - stability1: first-integrator overshoot
     - ≤ 10%
     - 0%
     - tt, ss, ff
     - met
   * - stability2: second-integrator overshoot
     - ≤ 10%
     - 0%
     - tt, ss, ff
     - met
   * - power: active power
     - ≤ 150 µW
     - 67.2 to 68.3 µW
     - tt
     - met
   * - pd_current: power-down supply current
     - ≤ 2 µA
     - 0.003 µA
     - ff
     - met
   * - iq_trimmed: quiescent current after trim
     - ±10%
     - -2.3% to +3.4%
     - tt, ss, ff
     - met
   * - iq_trimmed_mismatch: the same, 8 seeds
     - ±10%
     - -2.2% to +3.2%
     - tt
     - met
   * - trim_table: picked code less the table's
     - 0 LSB
     - 0
     - tt, ss, ff
     - met
   * - wakeup: wake-up time
     - ≤ 10 µs
     - 14.9 to 24.9 µs
     - tt, ss, ff
     - pending
   * - iq_untrimmed (reported)
     - none
     - -2.3% to +3.4%
     - tt, ss, ff
     - reported
   * - iq_drift (reported)
     - none
     - -9.7% to +11.0%
     - tt, ss, ff at 1.62/1.98 V, 0/70 C
     - reported
   * - dynamic_range, model_agreement, sndr_peak, dynamic_range_95
     -  
     - no model yet
     -  
     - pending

The integrators' output common mode stays within 4.2 mV to 33.8 mV of vcm, vcm and vx within 4.2 mV
of their nominal values, and every integrator output at least 0.45 V from either rail over the dc
runs at tt, ss and ff. bs is steady for at least 89.7 ns before and 103.1 ns after each clk rise
(clk low 48% and high 52% of the period). Noise and the model rows (dynamic range, peak SNDR, model
agreement) are not yet estimated: the real-number model and the ``.noise`` estimate come next.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges with
``make crossings`` (``crossings/run.py`` on the configuration ``crossings/crossings.toml``, schematic,
trap at reltol 1e-3 and trtol 7, the trim code of each process corner). The decision-path cases were
run again after the last quantizer change (commit fff63e7); the others ran on commit 791b31f plus
the trtol change, whose cells differ from fff63e7 only in the quantizer's hold pair and the phi2d
start device. The table gives every row that the benches judge there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Met
     - Missed
   * - ss, 1.62 V, 0 C
     - settling 0.0156%, dc mean error 0 FS, output common mode 4.0 mV, taps 3.2 mV, rail margin
       0.51 V, window 89.1 ns, single select and frozen bit, stability2 0%
     - stack_margin -590 mV (pending)
   * - ff, 1.62 V, 70 C
     - settling 0.0078%, dc mean error 0.0125 FS, taps 4.7 mV, rail margin 0.46 V, gap 2.76 ns,
       decision margin 1.0 ns, pd 0.003 µA, single select and frozen bit
     - output_common_mode 73 mV against 50 mV (pending); stack_margin -742 mV
   * - tt, res and cap low
     - settling 0.0034%, dc mean error 0.0125 FS, output common mode 40 mV, rail margin 0.48 V,
       gap 2.45 ns, single select and frozen bit
     - stack_margin -792 mV
   * - ss, res and cap low
     - settling 0.0082%, dc mean error 0 FS, output common mode 6.5 mV, window 89.1 ns
     - stack_margin -590 mV
   * - ff, 1.98 V, 70 C, res and cap high
     - settling 0.0038%, dc mean error 0.0125 FS, output common mode 47 mV, taps 8.0 mV, gap
       1.83 ns, decision margin 0.55 ns, pd 0.003 µA
     - stack_margin -1014 mV
   * - tt, input common mode 0.775 V and 0.825 V
     - dc mean error 0 to 0.0125 FS, taps 6.1 mV and 6.5 mV, rail margin 0.40 V and 0.52 V
     - output_common_mode 135 mV and 128 mV against 50 mV (pending)

The quiescent current after trim moved by -6.7% to +9.9% from target over the crossings (reported,
no limit). At ss and tt the ``pd`` bench read 1.5 nA to 1.7 nA, which signoff did not judge because a
value that small looked to it like a missing unit prefix; the row's own corner, ff at 1.98 V and
70 C, reads 0.003 µA and is judged. The input common mode charges Cs1 by 30 fC a cycle at ±25 mV,
which the common-mode feedback turns into about 100 mV of output common mode; the loop still
converts, but the row is open, as is the ff low-supply case.
