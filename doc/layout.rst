First-integrator layout
=======================

The first integrator, ``dsm_int1``, is drawn by one Magic script from the kit's device generators.
Its 186 capacitor units and a ring of dummies form one 16 x 16 array of 7.07 x 7.07 µm MIM units
(about 104 fF each at the nominal corner); the switches and amplifier devices stand in two rows
under it. Only capacitance is extracted.

.. image:: dsm_int1_layout.png
   :width: 60%

Build and check
---------------

You build the layout with ``make layout``, which writes ``build/layout/dsm_int1.gds``, and the
picture above with ``make layout-picture``. GDS and extraction are build outputs and are never
committed. You check the block with ``signoff run signoff/dsm_int1.toml -j 2``: DRC, LVS, the
extraction and the settling row at ss, 0 °C and 70 °C, on the extracted netlist, and the planted
layout fault. ``signoff extract signoff/dsm_int1.toml dsm_int1`` writes the extracted netlist to
``build/extracted/dsm_int1.spice`` in seconds, and ``python3 layout/ratio.py`` reads the
capacitor ratios from it.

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
   * - Capacitor array, 162 x 192 µm
     - Rows 1 to 9 of each half hold Cs1 (12 units a side) and Ci1 (48), point-symmetric about
       their centre; rows 10 to 14 hold Clsp (19), Clsn (10) and the common-mode capacitors (2 each,
       own and cross), point-symmetric about theirs. The n half mirrors the p half, units flipped,
       so that each half carries only its own side's nets. A ring of dummies, tied to vss on
       metal4, surrounds the array.
   * - Channels
     - Rows face each other in pairs and share one channel of metal2 tracks. Bottom plates reach
       their tracks on metal3, top plates on metal4 and a metal3 pad that keeps 1.2 µm from every
       other bottom plate.
   * - Trunks
     - One metal3 trunk a net at each side of the array, 2.5 µm apart: p-side nets left, n-side
       nets right.
   * - Upper bus
     - One metal2 track a net under the array, where the trunks end and the NMOS row's stubs
       arrive; the ports are labelled here.
   * - NMOS row
     - Switches and amplifier NMOS, mirrored about the array's centre, clear of the trunks.
   * - Lower bus and PMOS row
     - The PMOS row's own bus and devices; metal3 jumpers beyond the rows join the two buses.

The amplifier twins that share a source (today the supply switches) are one device with drain
stripes A B B A, so both sides have one centroid; the others are four blocks A B B A of ten fingers.

Ports
-----

All 27 ports are labelled on metal2 at the left end of their upper-bus track, in the schematic's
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
   * - selp, selp_b, seln, seln_b, pd
     - DAC selects and power-down

Results
-------

Figures from the extracted layout (Magic, capacitance only), ``signoff run signoff/dsm_int1.toml
-j 2`` and ``python3 layout/ratio.py`` on ``build/extracted/dsm_int1.spice``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Condition
   * - DRC (KLayout deck and Magic rules)
     - no violation
     -
   * - LVS
     - 250 devices and 27 ports match
     -
   * - Area
     - 71 835 µm²
     -
   * - Wiring capacitance
     - 3 708 fF
     - all nets
   * - a1 = Cs1/Ci1, p side
     - 0.25148 (+0.59%)
     - nominal MIM, wiring between the same nets included
   * - a1 = Cs1/Ci1, n side
     - 0.25138 (+0.55%)
     - nominal MIM
   * - a1 p side / a1 n side
     - 1.00038
     - nominal MIM; 1.00034 at the high capacitance corner
   * - Settling error
     - 0.0378% and 0.0433%
     - ss, 1.62 V, 0 °C and 70 °C; the other blocks of the bench schematic

Each capacitor is its MIM units plus the wiring that Magic extracted between its two nets, which is
in parallel with it: 79 fF beside Cs1 and 285 fF beside Ci1 on each side, so a1 lies 0.6% above
1/4. The two sides differ by 0.04%.
