Sugarloop modulator datasheet
=============================

Sugarloop is a second-order, single-bit, switched-capacitor delta-sigma modulator for a hearing-aid
front end on SKY130, delivered as a hard macro. It samples at 5.12 MHz with an oversampling ratio of
256, so its signal band is 10 kHz, and it is duty-cycled between audio frames through its power-down
pin. Both integrators use a switched-bias class-C inverter amplifier: a cascoded inverter on each
side, whose gates are level-shifted from the virtual ground to the replica's bias by capacitors that
are recharged in every sampling phase, and whose supply is cut while it samples. A passive capacitor
sum forms u/8 + x1/2 + x2 at a dynamic comparator, so the noise transfer function is (1 - z^-1)^2.
The macro is trimmed once in production through four trim pins.

Of the six blocks, the first integrator is drawn in Magic; the other five are schematics with
estimated wire loads and junction areas. Every figure on this page says where it comes from:
transistor-level simulation in ngspice with the kit's models of the whole modulator with the
extracted first integrator ("extracted"), of the schematics alone ("schematic"), or the real-number
model fitted at each corner from block simulations ("model"). You decimate the bitstream yourself;
the macro has no on-chip decimator.

Block diagram
-------------

::

               +---------+        +---------+
   inp, inn -->|  int1   |--x1--->|  int2   |--x2--+
        +----->|  a1=1/4 |   |    |  a2=1/2 |      |
        |      +---------+   |    +---------+      v
        |                    +-----------> ffsum: u/8 + x1/2 + x2 --> quant --> bs
        |  DAC: vrefp or vrefn on Cs1, picked by selp or seln              |
        +-----------------------------------------------------------------+

   clk, pd ---------> clkgen: phi1, phi2, delayed phases, latch, selp, seln
   iref, trim3..0 --> bias: vbn, vbp, vcasn, vcasp; vcm and vx from vrefp and vrefn

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - First integrator
     - Pseudo-differential cascoded class-C inverters with switched bias that swap sides every
       cycle (chopper at fs/2), supply on its own phase phi2a, Cs1 1.2 pF, Ci1 4.8 pF, bottom-plate
       sampling, switched-capacitor common-mode feedback, reset; drawn in Magic and signed off
       extracted
   * - Second integrator
     - The same circuit scaled down, Cs2 0.3 pF, Ci2 0.6 pF
   * - Feedforward sum
     - Passive capacitor network at the comparator input, Cu : Cf1 : Cf2 = 1 : 4 : 8
   * - Quantizer
     - Dynamic latched comparator, a latch that freezes the bit before the DAC selects open, bs buffer
   * - Clock generator
     - Non-overlapping phases with delayed phases, the first amplifier's supply phase phi2a, the
       chopper's divide-by-two, comparator clock, DAC select gating, power-down gating and static
       release logic that holds phase 1 and the first integrator's reset until the bias is ready
   * - Bias generator
     - iref mirror with 4-bit binary trim, replica inverter, cascode biases, vcm and vx divider
       switched off in power-down, start-up boost and its ready signal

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
     - Differential input, full scale ±(vrefp - vrefn), common mode (vrefp + vrefn)/2 ± 25 mV.
       Only the centre of that range is signed off: at ±25 mV the first integrator's output common
       mode moves 128 mV to 135 mV from vcm against the 50 mV row (listed miss
       crossing_input_common_mode, ``make crossings`` at tt before the chopper), because Cs1 carries
       the input's common-mode offset to the virtual grounds every cycle
   * - vrefp, vrefn
     - input
     - DAC reference, 1.3 V and 0.3 V; the internal vcm and vx divider (90 kΩ) draws about 11 µA
       from it and nothing from vdd, a start-up divider draws about 67 µA for about 2 µs after the
       release, and both are switched off in power-down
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
       83.75 ns and 94.75 ns over the duty range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
   * - Supply vdd
     - 1.62 V to 1.98 V
   * - Temperature
     - 0 C to 70 C
   * - Clock
     - 5.12 MHz, duty 48% to 52%; the benches drive it through 50 Ω with 0.5 ns edges
   * - Reference vrefp, vrefn
     - 1.3 V and 0.3 V, each through 50 Ω or less; full scale is vrefp - vrefn, 1.0 V differential
   * - Input
     - Common mode 0.8 V ± 25 mV, each input through 1 kΩ; 0 dBFS is a sine of amplitude 1 FS
   * - Reference current iref
     - 1 µA sunk, from a source of 10 MΩ or more
   * - Signal band
     - 10 kHz at an oversampling ratio of 256
   * - Process corners judged
     - tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 70 C,
       resistors and capacitors low), with each corner's trim code
   * - Trim
     - Once, at 27 C and 1.8 V (see Trim)

Operation
---------

Hold pd high while the supply comes up, then release it while clk runs: the release is synchronized
to clk, so the first phase after release is whole. After release the bias generator boosts vbn and
vbp until its own detectors see them at their levels. Meanwhile the clock generator holds phase 1, so
that the first integrator's level-shift capacitors stay on the bias, and holds the first integrator
in reset; once the bias has held its levels through a whole clk-high period, the first phase 2 starts
on a clk fall and the modulator converts. The release logic is static, so you can stop clk for as
long as you like and resume it on a whole period (clock_stop row, 1 ms at ff). Count the bits at
the clk rise, a 1 as +1 and a 0 as -1: the mean of the bits is the input in FS. The first 64 cycles
after release are not part of any figure on this page, and the wake-up time below says how long the
first integrator's common mode takes to settle.

Electrical characteristics
--------------------------

The tables below are written by ``make tables`` (``doc/electrical.py``) from the sign-off runs of
``.ci/run`` on a clean clone of commit 544f72c, so every figure in them comes from that one run. The
first table is ``signoff run signoff/dsm.toml``: the whole modulator with the drawn first
integrator's merged extraction and the other blocks' schematics ("extracted first integrator"), and
the model fitted on those netlists at each corner ("model"). The second is ``signoff run
signoff/dsm_int1.toml``: the drawn first integrator alone, extracted by Magic. A missed row is on
the pending list (``signoff/pending``) with its reason; the next table gives its cause. In-band noise
is an estimate from ``.noise``: ngspice has no periodic noise analysis, and its devices are silent in
transient and do not remember being switched off. The run printed the stretch rows as notes:
sndr_peak 89.5 dB (ff) to 91.4 dB (model, met), dynamic_range_95 87.9 dB (tt) to 97.4 dB (model,
missed), iq_untrimmed +0.8% to +6.6% and iq_drift -9.4% to +8.7% (extracted first integrator,
reported). The model has changed since that run: its step deck now runs among the macro's blocks and
fits the bend, so its figures under Model below replace the table's model rows.

.. include:: electrical_dsm.rst

.. include:: electrical_dsm_int1.rst

Unmet and pending rows
~~~~~~~~~~~~~~~~~~~~~~

These rows are printed as missed and stand on the pending list, so no release can be cut while they
do. The model figures are from the runs named under Model.

.. list-table::
   :header-rows: 1

   * - Row
     - Cause and next step
   * - dynamic_range
     - The model carries the first integrator's gain, leak, offset and previous-decision term in each
       chop state and its bend over x1, fitted on 48 steps among the macro's blocks. It reads 78.7 dB
       at tt, 86.1 dB at ss and 86.1 dB at ff. The first integrator loses charge that bends with x1
       as phase 1 starts, since its amplifier's supply turns off before the output switches open; its
       chopped previous-decision term folds quantization noise into the band; and at ss its input
       switch leaves part of the previous decision in the next step. The fitted terms still move
       with the number of steps fitted. The row is unmet after the recorded attempts, with 78.7 dB
       at tt its best figure on this macro. The repair, output switches that open on phi2a while
       the supply is still on, reads 94.3 dB to 96.1 dB on its schematic; its latest drawing reads
       96.5 dB at tt and 94.7 dB at ff but 78.1 dB at ss (model fitted on that drawing's
       extraction, ``signoff sim`` at each corner on commit b4614ab of a branch not merged), and
       it draws 163.9 µW to 167.3 µW against the 150 µW power limit (extracted first integrator,
       the clean-clone ``.ci/run`` of that branch's merge commit 337dcfe), so it is not in this
       macro (see the design notes).
   * - int1_pole
     - At ss the step fit reads the charge lost as phase 1 starts as a leak (0.99346). The drawn
       repair's latest drawing meets the row at every corner (0.99874 at tt, 0.99878 at ss, 0.99942
       at ff; model, the same ``signoff sim`` runs) but misses the power limit, so it is not in this
       macro.
   * - output_common_mode at two crossings
     - At an input common mode of 0.775 V and 0.825 V, Cs1 carries the input's common-mode offset to
       the virtual grounds, 30 fC a cycle at ±25 mV (128 mV to 135 mV, before the chopper); at ff,
       1.62 V and 70 C the fixed charge is left partly uncancelled (73 mV). The loop still converts.


Trim
----

Trim the part once in production at 27 C and 1.8 V against a quiescent supply current of 47 µA. Read
each code in this sequence, which every bench and ``trim/pick.py`` follow:

1. Hold pd low with clk running, and set the code.
2. Run clk for 64 cycles, so that the level-shift capacitors take the bias of this code.
3. Stop clk low (phase 2, first integrator integrating).
4. Average the supply current over 1 µs, starting 2 µs after clk stopped.

Do not step the code with clk held low: the level-shift capacitors take new bias only in phase 1, so
the amplifier current would keep the previous code. ``trim/pick.py`` walks one code at a time from code 8
towards the target, reads one code past the two codes that straddle it, and picks the code whose
reading is nearest the target. It stops on a reading that breaks the rising order. A code
read after another code in the same run reads within 0.032% of a fresh reading (trim_history row), so
you can step through the codes in one power-up as long as clk runs between readings.

The target moved twice in design, from 24 µA to 42 µA, when the first-integrator amplifier grew from
10 µA to about 18 µA a side to meet settling, and to 47 µA when its devices grew from 20 to 24 fingers
so that it also settles one code below the picked one (see the design notes). The figure below and
the spread and drift figures that follow were read at the 42 µA target, before that change. It is one constant for every
corner, kept as ``target_ua`` in ``benches/iq.sp``. Each step of the code moves the replica current
by 6.25% of iref, and the supply current by about 2.5 µA, 6% of the target (``make datasheet``, tt).

.. figure:: iq_trim.png

   Quiescent supply current against trim code at tt, ss and ff, clk held low, 27 C and 1.8 V
   (schematic, ``iq`` bench at codes 0, 4, 8, 12 and 15, ``make datasheet`` on the cells of commit
   4d525f4). The band is the target ± 10%, and the crosses are the trimmed readings of the trim bench
   at each corner's code from the values file (for this picture,
   ``signoff sim signoff/dsm.toml trim settle --samples 0`` on the same cells). Code 8 reads
   42.25 µA at tt, 43.43 µA at ss and 41.04 µA at ff.

Untrimmed spread and drift
~~~~~~~~~~~~~~~~~~~~~~~~~~

At code 8 the quiescent current lies within -2.3% to +3.4% of the target at tt, ss and ff (row
iq_untrimmed, schematic), so every corner picks code 8 and the trimmed error equals the untrimmed one.
Over supply and temperature the trimmed current moves by -9.7% to +11.0% from the target (row
iq_drift, tt, ss and ff at 1.62 V and 1.98 V, 0 C and 70 C, schematic). Over the crossings of the
specification's ranges it moved by -6.7% to +9.9%. Both are reported and carry no limit.

Power-down and wake-up
----------------------

With pd high every phase and latch is low, the amplifier supply switches are open, the mirrors are
off, vbn is at vss and vbp at vdd, the virtual grounds are tied to vx and the outputs to vcm, and bs
is 0. Switches open the vcm and vx divider and the start-up divider, so no current flows from vrefp
or vrefn.
The pd_current row counts the current that flows in at every pin, the reference pins and iref
included; at ff, 1.98 V and 70 C the bench's 1 µA iref source and its 10 MΩ make about 1.15 µA of it
and vdd 0.005 µA (``pd`` bench, clean-clone ``.ci/run`` of af755e5, extracted first integrator). The level-shift capacitors float in
power-down and leak towards the rails.

Release pd while clk runs. The bias generator boosts vbn and vbp until both reach their levels and
then hands over to the replica; a 15 kΩ start-up divider recharges vcm and vx for about 2 µs after
the release. Both integrators stay in reset, phase 1 held, until the bias is ready, and then start
on a clk edge. The wake-up row ends when the first integrator's output common mode stays within 5 mV
and the bias currents within 5% of their final values. It reads 2.4 µs at tt, 7.5 µs at ss and 5.5
µs at ff against the specification's 10 µs (clean-clone ``.ci/run`` of 544f72c, extracted first
integrator); the replica was within 5% after 1.4 µs in the run of af755e5, and the first integrator's common mode
sets the rest. Allow 25 µs after release before you count bits for a measurement at the full dynamic
range. The mean error of a DC input over 160 cycles after 64 cycles is already within 0.0125 FS.

Model
-----

``model/dsm_model.sv`` is a real-number model of the loop, fitted at each corner from block
simulations: the first integrator's gain, pole, input offset and previous-decision term in each
chop state and its bend (x1 squared and cubed) from one run of 48 pseudo-random DAC steps among the
macro's blocks, its settling error, the comparator offset from its bench, and the sampled kT/C and
the amplifier's in-band noise from ``.noise`` (an estimate). The second integrator and the sum are
ideal. ``make model CORNER=tt`` fits it and prints its figures.

.. list-table::
   :header-rows: 1

   * - Figure (model fitted on the extracted first integrator)
     - tt
     - ss
     - ff
   * - dr_db, dynamic range
     - 78.7 dB
     - 86.1 dB
     - 86.1 dB
   * - sndr_db, -6 dBFS
     - 86.2 dB
     - 87.9 dB
     - 88.1 dB
   * - noiseless_dr_db (noise off)
     - 78.9 dB
     - 86.3 dB
     - 86.7 dB
   * - int1_chop_gain_difference_pct, gain difference between the chop states
     - 0.007% ± 0.003%
     - 0.040% ± 0.014%
     - -0.005% ± 0.002%
   * - mean_delta, model against transistors
     - 0.0125 FS
     - 0.0125 FS
     - 0 FS
   * - int1_pole
     - 0.99944
     - 0.99346
     - 0.99940
   * - int1_settling_error_pct
     - 0.0012%
     - 0.0011%
     - 0.0004%
   * - Amplifier noise in the band, chopped (unchopped), estimate from ``.noise``
     - 7.9 µV (24.0 µV)
     - 7.2 µV (22.6 µV)
     - 9.1 µV (26.1 µV)
   * - sampled_in_band_uv, kT/C of Cs1 and level shift (estimate from ``.noise``)
     - 6.2 µV
     - 5.4 µV
     - 7.1 µV

The model figures come from ``signoff sim signoff/dsm.toml model`` at each corner on commit 9441406,
whose circuits and model this macro keeps, and ``mean_delta`` from the ``agree`` bench of commit
640f0ee at each corner (``signoff sim``, not a clean-clone run); the noise rows are those of the
clean-clone run of 544f72c, which the ss agree run of 640f0ee repeats (7.2 µV, 22.6 µV and 5.4 µV).
The pictures below are older: they show the model of commit 4d525f4, fitted on the unchopped
schematic, and their figures are those of that model.

.. figure:: model_spectrum.png

   Model spectrum at tt, -6 dBFS at 1015.6 Hz, 2^17 cycles with a Hann window (model fitted on the
   schematic, the model bench's own record, ``make datasheet`` on the cells of commit 4d525f4).
   The in-band SNDR is 81.8 dB and the in-band floor -111.8 dBFS a bin (39 Hz bins); above 10 kHz
   the quantization noise rises at 40 dB a decade.

.. figure:: model_sndr.png

   In-band SNDR against input level, model at tt with its noise on, tone at 1015.6 Hz (``make
   datasheet`` on the cells of commit 4d525f4). The model's parameters are read from the model
   bench's log, which prints four digits, and its rerun at -6 dBFS reads 81.9 dB against the bench's
   81.8 dB. SNDR rises with the level from 8.0 dB at -80 dBFS to a peak of 84.9 dB at -2 dBFS; at
   0 dBFS the loop overloads (-12 dB). The dashed line is the specification's 90 dB dynamic range,
   and the crosses are the values file's dr_db less 60 dB and sndr_db at tt (for this picture,
   ``signoff sim signoff/dsm.toml model --samples 0`` on the same cells). The model is linear; the
   third harmonic of the reltol 1e-3 transistor record comes from the simulator (see Notes).

First-integrator settling
-------------------------

.. figure:: int1_settling.png

   First-integrator error in the held integrating phase at ss, 1.62 V and 0 C: x1 against its own
   final value 1.5 µs later, in percent of a full DAC step (schematic, ``doc/settle_trace.sp``, a copy
   of the ``settle`` bench that writes x1, ``make datasheet`` on the cells of commit 4d525f4). The
   error ends the phase at 0.0285% against the specification's 0.05% (the ``settle`` bench itself
   reads 0.0286%, the cross), and it decays with one time constant of 10.5 ns from 1% to 0.1%, above
   the 7.5 ns that the plan budgeted. The error crosses 0.05% about 6 ns before the phase ends, so a
   shorter clk low time than 48% of the period leaves little margin.

Layout
------

.. figure:: dsm_int1_layout.png

   The first integrator's layout, drawn by ``make layout`` from the kit's device generators, with its
   capacitors in one common-centroid array of unit MIM capacitors and a ring of dummies.

Notes
-----

First-integrator capacitor ratios
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 layout/ratio.py`` read Magic's extraction of the mirror-image drawing (``make extracted`` on
commit af755e5). Each capacitor is its MIM units plus the wiring that Magic extracted between the same
two nets, which is in parallel with it.

.. list-table::
   :header-rows: 1

   * - Ratio (extracted)
     - Nominal MIM
     - High capacitance (ss)
   * - a1 = Cs1/Ci1, p side (12 and 48 units, 78.5 fF and 323 fF of wiring)
     - 0.24957 (-0.17% from 1/4)
     - 0.24962
   * - a1 = Cs1/Ci1, n side
     - 0.24957 (-0.17%)
     - 0.24962
   * - a1 p side over a1 n side
     - 0.99999
     - 1.00000

Crossings
~~~~~~~~~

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

At ss and tt the ``pd`` bench read 1.5 nA to 1.7 nA, which signoff did not judge because a value that
small looked to it like a missing unit prefix; the row's own corner, ff at 1.98 V and 70 C, reads
0.003 µA and is judged. The input common mode charges Cs1 by 30 fC a cycle at ±25 mV, which the
common-mode feedback turns into about 100 mV of output common mode; the loop still converts, but the
row is open, as is the ff low-supply case.

Transistor record
~~~~~~~~~~~~~~~~~

``make record`` runs the whole transistor-level modulator at tt for 300 plus 4096 cycles with a
-6 dBFS tone in bin 3 (3750 Hz) at reltol 1e-4, the record's own tolerance, outside CI. On commit
5b3a648, whose circuits are those before the mirror-image drawing, the new divider and the second
integrator's reset hold (chopped first integrator, old drawing, merged extraction), it took 218
minutes of one core and read an in-band SNDR of 70.6 dB against 97.5 dB for the ideal loop on the
same record, a floor of -82.6 dBFS a bin, and no integrating phase without a transfer (smallest x1
step 123 mV). That misses the target of 6 dB from the ideal loop by 21 dB. The unchopped schematic
read 91.0 dB on the same record settings (commit e19b65e), so the chopped drawn block adds the
floor. Its cause is the drawn block's gain differing between the chop states, which folds the
quantization noise into the band: the model fitted in each chop state on the mirror-image drawing
(0.294% apart at tt, model bench on commit b74a449) reads 73.3 dB peak SNDR at -6 dBFS, near the
record's 70.6 dB. The record was not repeated on the present circuits. ``make spectrum`` on the
circuits of commit af755e5, with the model of one gain for both chop states and its noise off, read
99.8 dB on the record's tone. ngspice's devices are silent in transient, so a
transistor record shows shaping, distortion and switch errors, not noise.

Third-order distortion
~~~~~~~~~~~~~~~~~~~~~~

A transistor record at the configuration's reltol 1e-3 shows a third harmonic near -71 dBFS that the
first integrator's own error also holds. It is the simulator's: the unchopped schematic at reltol
1e-4 put it at -97.3 dBFS (commit e19b65e). The record above therefore runs at reltol 1e-4.

Flicker noise
~~~~~~~~~~~~~

Unchopped, the first amplifier's NMOS input devices give about 65 nV/√Hz each at 1 kHz on the
voltage across Ci1 and set the floor (23.9 µV in the band at tt, estimate from ``.noise``). The
chopper moves the amplifier's noise to fs/2, and the model takes the chopped estimate (7.9 µV at tt),
which shifts the sampled spectrum by half the clock. The estimate gives the switched bias no credit
for flicker noise, because the device models do not remember being switched off.

Curves
------

``make datasheet`` (``doc/plots.py``) draws the four curves above from fresh runs: the model bench at
tt, the ``iq`` bench at trim codes 0, 4, 8, 12 and 15 at tt, ss and ff (27 C, 1.8 V), and the settling
trace deck at ss and 0 C through the scratch configuration ``doc/curves.toml``. It marks the sign-off
figures on them from the sign-off run's ``build/signoff/dsm/spec/values.csv``, and stops with an error
if that file is missing. No whole sign-off run of this tree was at hand for the committed pictures,
so their values files were those of ``signoff sim`` runs of the trim, settle and model benches on
the same cells, named in each caption; rerun ``make datasheet`` after the sign-off run to mark its
figures instead. Name another file, or several separated by commas, with ``VALUES=path``, and
read every code with ``TRIM_CODES=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15``. ``--reuse`` (run
``python3 doc/plots.py --reuse``) redraws from the runs already in ``build/datasheet``. The run that
made the committed pictures took 8.8 minutes and 12.5 CPU-minutes on 2 cores (model bench 3.1
minutes, 15 ``iq`` runs 4.2 minutes, settling trace 1.3 minutes) and was redrawn with ``--reuse`` to
add -2 and -1 dBFS to the level sweep and the time constant to the settling plot. Each picture is
under 50 kB.
The layout picture comes from ``make layout``.
