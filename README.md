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

## Results

See the table in the datasheet section below; every figure names the run that made it.

## Tools

You need ngspice 45, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list in `signoff/pending`.

## Use

Run the whole modulator at typical, with a DC input of +0.5 FS, and print its bitstream mean:

    make main

Pass the project's own tests:

    make test

`make trim` searches the trim code at each process corner and rewrites `trim/codes.spice`.
`make bench BENCH=settle CORNER=ss` runs one bench at one corner. `.ci/run` is the CI job: it
installs what it uses, runs `make test`, runs `signoff run` on every configuration in `signoff/`
and prints `signoff/pending`.
