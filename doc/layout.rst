First-integrator layout
=======================

The first integrator, ``dsm_int1``, is drawn by one Magic script from the kit's device generators.
Its 186 capacitor units and a ring of dummies form one 16 x 16 array of 7.07 x 7.07 µm MIM units
(about 104 fF each at the nominal corner); the switches, the chopper and the two amplifiers stand
in two rows under it. Only capacitance is extracted.

.. image:: dsm_int1_layout.png
   :width: 60%

Build and check
---------------

You build the layout with ``make layout``, which writes ``build/layout/dsm_int1.gds``, and the
picture above with ``make layout-picture``. GDS and extraction are build outputs and are never
committed. You check the block with ``signoff run signoff/dsm_int1.toml -j 2``: DRC, LVS, the
extraction, the two settling rows at ss, 0 °C and 70 °C (at the picked trim code and one code
below), on the extracted netlist, and the planted layout fault, a missing via that LVS must catch.
It takes about 5 minutes on 2 cores. While you draw, ``signoff run signoff/dsm_int1.toml --only
drc,lvs`` checks the drawing alone in about 20 seconds. ``signoff extract signoff/dsm_int1.toml
dsm_int1`` writes the extracted netlist to ``build/extracted/dsm_int1.spice`` in seconds, and
``python3 layout/ratio.py`` reads the capacitor ratios from it. ``make extracted`` also writes
``build/extracted/dsm_int1_merged.spice``, the same netlist with each device's fingers merged, for
the whole-modulator runs.

The script places every capacitor unit and transistor from its tables (the array's unit map and
each transistor row's order) and reads only the nets and sizes of the transistors from
``cells/dsm_int1.spice``, so a resized transistor is redrawn by ``make layout``. A new, renamed or
removed transistor, or a changed capacitor group, needs its table entry: the script stops with an
error when a table and the schematic disagree.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - Capacitor array, 162 x 197 µm
     - Rows 1 to 11 of each half hold Cs1 (12 units a side), Ci1 (48) and the common-mode
       capacitors (2 each, own and cross), point-symmetric about their centre, with dummies in the
       first and last of them; rows 12 to 16 hold Clsp (19), Clsn (10) and 6 dummies,
       point-symmetric about theirs. No Ci1 unit stands among the level-shift units, and the
       common-mode units stand among Ci1's units. The n half mirrors the p half, units flipped, so
       that each half carries only its own side's nets: virtual_p, bottom_p, outp and the p
       amplifier's amp_in_p, ngate_p and pgate_p on the left. A ring of dummies, tied to vss on
       metal4, surrounds the 18 x 16 array.
   * - Channels
     - Rows face each other in pairs and share one channel of metal2 tracks. A p-side net and its
       n-side twin share one track, the p net in the left half and the n net in the right. Bottom
       plates reach their tracks on metal3, top plates on metal4 and a metal3 pad that keeps 1.2 µm
       from every other bottom plate.
   * - Trunks
     - One metal3 trunk a net at each side of the array, 2.5 µm apart: p-side nets left, n-side
       nets right, nine a side. From the array outwards: the gate nets, amp_in and vss, then the
       common-mode nets, the bottom plate, the virtual ground and the output. The pgate trunks run
       on down through the NMOS row's gap under the trunks to the lower bus.
   * - Upper bus
     - One metal2 track a net under the array, where the trunks end and the NMOS row's stubs
       arrive; a p-side net and its n-side twin share a track. The gate nets run at the top, then
       vss. Every net that spans both halves (outputs, virtual grounds) and amp_out runs between
       static tracks (supplies, references, taps). The ports are labelled here.
   * - NMOS row
     - Every switch and amplifier device is a twin: the p side's on the left and the n side's at
       the mirrored place, wired and flipped as its mirror image. The output-swap gates stand at the
       row ends, the amplifiers next to the middle, and the power-down inverter in the middle. No
       device stands under the trunks.
   * - Lower bus and PMOS row
     - The PMOS row's own bus and devices, in the same order. Metal3 jumpers beyond the rows join
       the two buses: a shared track's p net on the left and its n net on the right, outp on the
       left and outn on the right, every other net on both sides, but pgate, which joins them
       through its trunk. amp_out jumps in the gap beside
       the middle of the NMOS row.

Both amplifiers are exact mirror images of each other, down to every wire, so each clock edge
reaches their gates alike. The amplifier devices are no longer interleaved (the common centroid of
the earlier ABBA blocks), since the chopper removes the offset that a gradient gives, while the
earlier drawing's asymmetric neighbours made an offset that alternated with chop. The straight
output-swap gate stands at the left end of the rows and the cross gate at the right end.

Ports
-----

All 31 ports are labelled on metal2 at the left end of their upper-bus track, in the schematic's
order.

.. list-table::
   :header-rows: 1

   * - Ports
     - Function
   * - vdd, vss
     - Supply and ground; every NMOS guard ring is tied to vss and every PMOS ring to vdd
   * - inp, inn, outp, outn
     - Input and integrator output
   * - vrefp, vrefn, vcm, vx, vbn, vbp, vcasn, vcasp
     - References and biases
   * - phi1, phi1_b, phi1d, phi1d_b, phi2, phi2_b, phi2d, phi2d_b
     - Clock phases (phi2d and phi2d_b reach no device in this block)
   * - phi2a, phi2a_b
     - The amplifiers' supply phase
   * - chop, chop_b
     - The chopper's phase: swaps the amplifiers' inputs, and through the block's own gates with
       phi1_b and phi1d_b, its outputs
   * - selp, selp_b, seln, seln_b, pd
     - DAC selects and power-down

Results
-------

Figures from the extracted layout (Magic, capacitance only) of the committed script, ``signoff run
signoff/dsm_int1.toml -j 2`` (SIGNOFF PASS in a working tree, with the committed trim table) and
``python3 layout/ratio.py`` on its netlist; the settling figures come from the clean-clone
``.ci/run`` of commit 544f72c:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Condition
   * - DRC (KLayout deck and Magic rules)
     - no violation
     -
   * - LVS
     - circuits match uniquely; 31 ports
     -
   * - Area
     - 101 580 µm²
     - bounding box
   * - Wiring capacitance
     - 5 168 fF
     - all nets
   * - a1 = Cs1/Ci1, p side and n side
     - 0.25187 and 0.25189 (+0.75%)
     - nominal MIM, wiring between the same nets included
   * - a1 p side / a1 n side
     - 0.99995
     - nominal MIM and the high capacitance corner
   * - Coupling from each gate net to the common-mode nets and amp_out
     - under 0.3 fF
     - each amplifier, both alike
   * - Coupling from each gate net to its own side's output, bottom plate and input, less that to
       the other side's
     - ngate 0.00 fF, pgate 0.06 fF (output) and 0.00 fF, amp_in 0.00 fF
     - each amplifier, both alike; scratch tally of the merged extraction
   * - Settling error
     - 0.0029% and 0.0189%
     - ss, 1.62 V, 0 °C and 70 °C, at the picked trim code
   * - Settling error one trim code below
     - 0.0060% and 0.0380%
     - ss, 1.62 V, 0 °C and 70 °C

Each capacitor is its MIM units plus the wiring that Magic extracted between its two nets, which is
in parallel with it: 88 fF beside Cs1 and 312 fF beside Ci1 on each side, so a1 lies 0.75% above 1/4
(0.17% below it before the Ci1 units left the level-shift rows). The two sides are mirror images and
differ by 0.005%.

The mirror-image drawing costs settling margin at 70 °C: the earlier drawing settled to 0.0103%
and 0.0240% there (picked code and the code below). Its outputs carry about 40 fF more wiring,
since every net that both halves use runs the whole width of both buses, which is the likeliest
cause; it was not isolated.

Keep the amplifiers alike
-------------------------

While chop is high each amplifier serves the other side. A charge that reaches an amplifier's gate
net or amp_in while its level-shift switch is open becomes that amplifier's offset, and the chopper
turns an offset that differs between the two amplifiers into a step of x1 that alternates from
cycle to cycle. The ``int1_swap`` bench reads each cycle's x1 step in the amplifier phase, so it
sees that alternation as well as the swap itself. Three kinds of coupling matter, and the drawing
keeps each of them small or equal on both amplifiers:

.. list-table::
   :header-rows: 1

   * - Coupling
     - Why it matters
     - How the drawing keeps it away
   * - A clock net to one amplifier's gate more than to the other's
     - Each clock edge in phase 2 leaves a different charge on the two amplifiers' gates: an
       offset difference that alternates with chop
     - Both amplifiers and all their wiring are mirror images; twins share tracks
   * - A gate or amp_in net to the common-mode nets
     - The common-mode nets move from vcm to the outputs in phase 2, by ±x1/2, so the charge
       follows x1
     - The common-mode units stand among Ci1's units, not beside the level-shift units
   * - A gate or amp_in net to its own amp_out
     - amp_out jumps by x1 at every swap, so the amplifier's offset follows x1 in every cycle that
       chop toggles, a leak that only the toggling run has
     - amp_out jumps beside the middle of the NMOS row and its tracks end short of the gate
       devices, so no gate stub crosses them
   * - A gate net to its own side's output or bottom plate
     - It is a Miller capacitance while the amplifier serves its own side and a cross capacitance
       while it serves the other, so the two chop states' gains differ and the quantization noise
       folds into the band: 0.1 fF to the bottom plate costs about 0.02%
     - No Ci1 unit stands among the level-shift units; the pgate tracks end at their trunks, which
       reach the lower bus through the NMOS row's gap, so no same-side trunk crosses them
   * - An input or bottom plate to phi1
     - phi1 opens at the sampling instant, so the input takes an edge just as Cs1 samples it
     - The inputs and bottom plates share pair tracks between static tracks, away from the clocks

Check a change in three steps. First compare the p and n side of every net pair in the extracted
netlist (couplings that differ between ngate_p and ngate_n, or between outp and outn towards a
moving net, are what alternates). Then read the gate nets' couplings to the common-mode nets and to
amp_out. Then run ``int1_swap`` at ff. Scratch copies of that bench with groups of wiring
capacitors removed from the merged netlist, and with x1 held at 0 (no DAC step), separate an
alternating offset (present at x1 = 0) from a swap leak (proportional to x1).

These were the design failures met on the way, each read with ``int1_swap`` at ff on the merged
extraction:

.. list-table::
   :header-rows: 1

   * - Drawing
     - swap_excess_mv
     - Cause
   * - ABBA and interleaved amplifiers, separate tracks for each twin
     - 1.68
     - Mostly clock edges reaching the two amplifiers' gates differently (phi2a to pgate_p 0.24 fF,
       to pgate_n under 0.05 fF): 1.42 mV with x1 at 0
   * - Mirror-image amplifiers, inn beside phi1 on the upper bus
     - 0.47
     - phi1 (21.9 fF to inn) kicked the input as Cs1 sampled it: x1 moved 2 mV a cycle
   * - Inputs away from the clocks
     - 0.41 to 0.54
     - The common-mode units' bottom plates beside the level-shift units (amp_in_p 2.9 and 3.9 fF
       to the two common-mode nets); amp_out_p and outn stubs side by side in the swap switches
   * - Common-mode units among Ci1's units
     - 0.21
     - Gate stubs crossing the amp_out tracks (0.8 fF from each amplifier's gate nets to its
       amp_out)
   * - amp_out jumping beside the middle, output-swap switches next to the cascodes
     - 0.056
     - Met, but outn ran beside vbp on the lower bus (30 fF) and the settling one code below read
       0.0505% at ss and 70 °C
   * - outn beside vcm and the references instead (the committed drawing)
     - 0.114
     - Settling 0.0450%; the swap row misses by 14%. With x1 at 0 the toggling run's steps still
       alternate by ±0.05 mV about a mean 0.04 mV above the held run's, so most of what is left is
       an offset difference between the two amplifiers' sides, not the swap itself

The gate nets still couple 1 to 3 fF to the outputs (pgate_p to outp 2.0 fF), from the four Ci1
units among the level-shift units. The outputs hold still between the gate's refresh and the end
of the amplifier phase in the swap bench, so this coupling changes the gain of each chop state a
little and does not move x1 across a swap.
