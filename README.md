# Sugarloop modulator

Sugarloop is a hard macro for a hearing-aid front end on SKY130: a second-order, single-bit,
switched-capacitor delta-sigma modulator that samples at 5.12 MHz with an oversampling ratio of 256,
so its signal band is 10 kHz. Both integrators use the switched-bias class-C inverter amplifier: a
cascoded inverter per side whose gates are moved below threshold by level-shift capacitors charged from
a replica inverter, and whose supply is cut while it samples. The loop is a cascade of integrators with
feedforward (CIFF), summed by a passive capacitor network at a dynamic comparator.

```
            +--------+      +--------+
 inp/inn -->| int1   |--x1->| int2   |--x2--+
       +--->| 1/4    |  |   | 1/2    |      |
       |    +--------+  |   +--------+      v
       |                +-------------> ffsum: u/8 + x1/2 + x2 --> quant --> bs
       |  DAC (vrefp/vrefn, selp/seln)          ^                    |
       +----------------------------------------|--------------------+
 clk, pd --> clkgen (phases, latch, selp/seln)  |
 iref, trim3..0 --> bias (vbn, vbp, vcasn, vcasp, vcm, vx)
```

## Results

Every figure below comes from one run, `signoff run signoff/dsm.toml` on commit 6788799, on
transistor-level schematics (no extracted layout, no model yet). That run ended SIGNOFF FAIL only
because the pending list still named rows that it met; the list was then cut to the rows below that
are not met.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| dc_typical: bitstream mean error, 5 DC inputs | ≤ 0.03 FS | 0.0125 FS (one count) at every input | tt | met |
| dc_corners: mean error at ±0.5 FS, from power-down | ≤ 0.03 FS | 0 to 0.0125 FS | tt, ss, ff | met |
| dc_mismatch: mean error at ±0.5 FS, 4 seeds | ≤ 0.03 FS | 0 to 0.025 FS | tt | met |
| power: active power | ≤ 150 µW | 66.6 to 67.4 µW | tt | met |
| pd_current: power-down supply current | ≤ 2 µA | 0.004 µA | ff | met |
| iq_trimmed: quiescent current after trim | ±10% | -0.3% to +3.2% | tt, ss, ff | met |
| iq_trimmed_mismatch: the same, 8 seeds | ±10% | -2.1% to +3.0% | tt | met |
| trim_table: picked code less the table's | 0 LSB | 0 | tt, ss, ff | met |
| stability2: second-integrator overshoot | ≤ 10% | 0% | tt, ss, ff | met |
| settling: first-integrator settling error | ≤ 0.05% | 0.016% (70 C), 0.238% (0 C) | ss | pending |
| stability1: first-integrator overshoot | ≤ 10% | 43% to 80% | tt, ss, ff | pending |
| wakeup: wake-up time | ≤ 10 µs | 23.9 to 24.5 µs | tt, ss, ff | pending |
| iq_untrimmed (reported) | none | -3.4% to +2.6% | tt, ss, ff | reported |
| iq_drift (reported) | none | -7.1% to +11.5% | tt, ss, ff at 1.62/1.98 V, 0/70 C | reported |
| dynamic_range, model_agreement, sndr_peak, dynamic_range_95 | | no model yet | | pending |

Rows of the project's own configuration, from the same run:

| Row | Limit | Result |
|---|---|---|
| phase_gap: non-overlap gap | ≥ 1.5 ns | 1.69 ns at ff, 3.18 ns at ss |
| integrating_window: selp/seln closing to phi2 opening, clk low 48% | ≥ 86 ns | 89.2 ns at ss |
| decision_margin: 1 mV decision before phi2d | ≥ 0 ns | 1.05 ns at ff |
| bitstream_hold, powerdown_state | pass | pass at tt, ss, ff |
| comparator_offset: 3 sigma, 8 seeds | ±20 mV | -15.5 to +18.7 mV |

The datasheet (`doc/datasheet.rst`) gives the pins, the operating sequence and the trim procedure. The
design review table is `doc/design_review.rst` and the design failures met on the way are in
`doc/design_notes.rst`.

## Blocks

| Cell | Block |
|---|---|
| dsm_int1 | First integrator: pseudo-differential cascoded class-C inverters with switched bias, Cs1 1.2 pF, Ci1 4.8 pF |
| dsm_int2 | Second integrator: the same circuit scaled down, Cs2 0.3 pF, Ci2 0.6 pF |
| dsm_ffsum | Passive feedforward sum at the quantizer input, Cu : Cf1 : Cf2 = 1 : 4 : 8 |
| dsm_quant | Dynamic latched comparator, NAND SR latch, bs buffer |
| dsm_clkgen | Non-overlapping phases, delayed phases, comparator clock, DAC select gating, release synchronizer |
| dsm_bias | Trimmed iref mirror, replica inverter, cascode biases, vcm and vx divider, start-up boost |

`cells/dsm_top.spice` wires the six blocks into the macro.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| clk | input | 5.12 MHz, duty 48% to 52%; phase 1 follows clk high |
| pd | input | High is power-down: phases low, bias off, integrators reset, bs = 0 |
| inp, inn | input | Differential input, common mode (vrefp + vrefn)/2 |
| vrefp, vrefn | input | DAC reference, 1.3 V and 0.3 V; full scale is vrefp - vrefn |
| iref | input | 1 µA sunk into the bias generator |
| trim3 to trim0 | input | Trim code, 8 is nominal |
| bs | output | Bitstream, 1 is +FS, valid at the clk rise |

## Tools

You need ngspice 45, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list in `signoff/pending`.

## Use

Run the whole modulator at typical, with a DC input of +0.5 FS, and print its bitstream mean
(`signoff sim` also runs the four mismatch seeds of that input, five runs in parallel, about
3 minutes on 5 cores):

    make main

Pass the project's own tests:

    make test

One whole-modulator DC run (45 µs of transient, 292 transistors) takes about 3 minutes of ngspice
time at tt with the trapezoidal method at reltol 1e-3 and trtol 20 (run above; the first cut took
12 minutes at gear and reltol 1e-4, see the design notes). A whole `.ci/run` on a clean clone took 15.7 and 18.6 minutes on
8 cores and 121 and 143 CPU-minutes in two runs (`time` around `.ci/run`); on 2 cores expect
about 70 minutes.

`make trim` searches the trim code at each process corner and rewrites `trim/codes.spice`.
`make bench BENCH=settle CORNER=ss` runs one bench at one corner. `.ci/run` is the CI job: it
installs what it uses, runs `make test`, runs `signoff run` on every configuration in `signoff/`
and prints `signoff/pending`.
