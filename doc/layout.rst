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
   * - Capacitor array, 162 x 200 µm
     - Rows 1 to 9 of each half hold Cs1 (12 units a side) and Ci1 (48), point-symmetric about
       their centre; rows 10 to 14 hold Clsp (19), Clsn (10) and the common-mode capacitors (2 each,
       own and cross), point-symmetric about theirs. The n half mirrors the p half, units flipped,
       so that each half carries only its own side's nets: virtual_p, bottom_p, outp and the p
       amplifier's amp_in_p, ngate_p and pgate_p on the left. A ring of dummies, tied to vss on
       metal4, surrounds the array.
   * - Channels
     - Rows face each other in pairs and share one channel of metal2 tracks. Bottom plates reach
       their tracks on metal3, top plates on metal4 and a metal3 pad that keeps 1.2 µm from every
       other bottom plate.
   * - Trunks
     - One metal3 trunk a net at each side of the array, 2.5 µm apart: p-side nets left, n-side
       nets right, nine a side.
   * - Upper bus
     - One metal2 track a net under the array, where the trunks end and the NMOS row's stubs
       arrive; the ports are labelled here.
   * - NMOS row
     - Switches and amplifier NMOS, mirrored about the array's centre. No device stands under the
       trunks. The chopper's input switches stand next to the level-shift switches; its output
       switches stand on either side of the trunks, and the output-swap gates beyond
       the outer ones' dummies.
   * - Lower bus and PMOS row
     - The PMOS row's own bus and devices, the output-swap gates between the output switches and
       the level-shift switches; metal3 jumpers beyond the rows join the two buses, p-side nets on
       the left.

The amplifier twins that share a source (the supply switches) are one device with drain stripes
A B B A, so both amplifiers have one centroid; the others are four blocks A B B A of ten fingers.
Each twin of the rows is the mirror image of its partner about the array's centre: the p side's
switch on the left, the n side's on the right, and for the output-swap gates, the straight gate on
the left and the cross gate on the right.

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
signoff/dsm_int1.toml`` (SIGNOFF PASS inside ``.ci/run`` on a clean clone of commit 5d97b79, with the
trim table that picks code 7 at ss) and ``python3 layout/ratio.py`` on its netlist:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Condition
   * - DRC (KLayout deck and Magic rules)
     - no violation
     -
   * - LVS
     - circuits match uniquely: 143 devices and 64 nets once netgen has merged parallel units and
       fingers; 31 ports
     -
   * - Area
     - 106 914 µm² (360 x 297 µm)
     - bounding box
   * - Wiring capacitance
     - 4 958 fF
     - all nets
   * - a1 = Cs1/Ci1, p side
     - 0.25107 (+0.43%)
     - nominal MIM, wiring between the same nets included
   * - a1 = Cs1/Ci1, n side
     - 0.25098 (+0.39%)
     - nominal MIM
   * - a1 p side / a1 n side
     - 1.00035
     - nominal MIM; 1.00030 at the high capacitance corner
   * - Coupling from each gate net to the bottom plates, outputs, common-mode nets and amp_out
     - ngate 1.5 to 1.6 fF, pgate 5.1 to 5.4 fF
     - each amplifier
   * - Settling error
     - 0.0123% and 0.0103%
     - ss, 1.62 V, 0 °C and 70 °C, at the picked trim code
   * - Settling error one trim code below
     - 0.0097% and 0.0240%
     - ss, 1.62 V, 0 °C and 70 °C

Each capacitor is its MIM units plus the wiring that Magic extracted between its two nets, which is
in parallel with it: 80 fF beside Cs1 and 297 fF beside Ci1 on each side, so a1 lies 0.4% above
1/4. The two sides differ by 0.035%.

Keep the gates apart
--------------------

While chop is high each amplifier serves the other side. A charge that reaches an amplifier's gate
net while its level-shift switch is open reaches the integrator multiplied by the summing node's
capacitance over the level shift's, 4 to 9 times, and on whichever side the amplifier serves. So a
gate net must not run beside a net that moves with the signal or with the swap: a bottom plate, an
output, a common-mode net, or its own amp_out, which jumps between the outputs at every swap. The
tables therefore put the gate nets under the dummy ring, beside each other, their own amp_in and the
supplies (whose bus tracks run the whole width as shields), place the level-shift switches next to
the amplifiers and away from the bottom-plate switches, and stand the supply switches between the
cascodes and the input devices. amp_in behaves as a virtual ground and meets the sides' nets only
at the virtual ground. Check a change with the coupling of each gate net in the extracted netlist:
the first drawing with the chopper had 3.4 and 11.4 fF from the gates to the bottom plate, and a
later one 22 fF from pgate to amp_out.

Open issue: the extracted block leaks, and a little differently in each chop state. A scratch
copy of the settle bench at ss 0 °C, with chop toggling every cycle and a random select pattern of
64 cycles so that the two are not locked, fitted x1 after each phase 2 as pole times x1 before it
plus gain times the step and an offset, for each chop state. Every row of the table predates the
output swap's gating by phi1d; the fit has not been repeated on the present schematic and layout.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Pole, chop low / high
     - Gain, chop low / high
   * - Schematic
     - 0.9958 / 0.9967
     - 0.24999 / 0.24987
   * - Extracted devices, wiring capacitors removed
     - 0.9983 / 0.9898
     - 0.24994 / 0.24980
   * - Extracted, the layout before the gates were kept apart
     - 0.9767 / 0.9590
     - 0.2565 / 0.2410
   * - Extracted, the layout with two-input output-swap gates
     - 0.9856 / 0.9812
     - 0.25122 / 0.25058

The pole stands 1% to 1.5% further from 1 than the schematic's, against the plan's 0.002, so the
gate nets' remaining 1.6 to 5.5 fF to the outputs and common-mode nets (which the geometry suggests
come mostly from the array, where the common-mode units' bottom-plate strips face the level-shift
units' top plates, and from the trunks and buses) are still too much. The settle bench's figure is
measured against the amplifier's own final value and does not see either effect.
