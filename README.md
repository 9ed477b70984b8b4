# Sugarloop modulator

Sugarloop is a hard macro for a hearing-aid front end on SKY130: a second-order, single-bit,
switched-capacitor delta-sigma modulator that samples at 5.12 MHz with an oversampling ratio of 256,
so its signal band is 10 kHz. Both integrators use the switched-bias class-C inverter amplifier: a
cascoded inverter per side whose gates are moved below threshold by level-shift capacitors charged from
a replica inverter, and whose supply is cut while it samples. The first integrator's two amplifiers
swap sides every cycle (a chopper at fs/2), so their offset and flicker noise leave the band. The loop is a cascade of integrators with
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

Every figure below comes from one run, `signoff run signoff/dsm.toml` inside `.ci/run` on a clean
clone of commit 5d97b79. The first integrator is its drawn layout, extracted by Magic with its
fingers merged back (`make extracted`); the other blocks are transistor-level schematics with wire
estimates; the model rows come from the model fitted at each corner on those netlists. The run ended
SIGNOFF FAIL only because its pending list did not yet match (it held two rows that now pass and
lacked two that now miss); the list in `signoff/pending` is the one that matches these figures.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| dc_typical: bitstream mean error, 5 DC inputs | ≤ 0.03 FS | 0 to 0.0125 FS | tt | met |
| dc_corners: mean error at ±0.5 FS, from power-down | ≤ 0.03 FS | 0 to 0.0125 FS | tt, ss, ff | met |
| dc_mismatch: mean error at ±0.5 FS, 4 seeds | ≤ 0.03 FS | 0 to 0.0125 FS | tt | met |
| settling: first-integrator settling error (whole-modulator bench) | ≤ 0.05% | 0.012% (70 C) | ss, 0 C and 70 C | met |
| stability1, stability2: overshoot | ≤ 10% | 0 to 0.47% | tt, ss, ff | met |
| wakeup: wake-up time | ≤ 10 µs | 5.9 to 10.4 µs (tt) | tt, ss, ff | pending |
| power: every pin, vdd and references | ≤ 150 µW | 150.1 to 152.9 µW (114 µW from vdd) | tt | pending |
| pd_current: every pin in power-down, iref included | ≤ 2 µA | 1.15 µA | ff | met |
| iq_trimmed: quiescent current after trim | ±10% | -1.1% to +1.6% | tt, ss, ff | met |
| iq_trimmed_mismatch: the same, 8 seeds | ±10% | -2.2% to +2.3% | tt | met |
| trim_table: picked code less the table's | 0 LSB | 0 | tt, ss, ff | met |
| dynamic_range (model) | ≥ 90 dB | 95.7 dB (ff) to 97.0 dB | tt, ss, ff | met |
| model_agreement | ≤ 0.025 FS | 0 to 0.0125 FS | tt, ss, ff | met |
| sndr_peak, -6 dBFS (model, stretch) | ≥ 80 dB | 89.3 to 91.7 dB | tt, ss, ff | met |
| dynamic_range_95 (model, stretch) | ≥ 95 dB | 95.7 to 97.0 dB | tt, ss, ff | met |
| iq_untrimmed, iq_drift (reported) | none | +1.6% to +6.3%; -8.0% to +11.1% | tt, ss, ff | reported |

Rows of the project's own configuration, from the same run:

| Row | Limit | Result | Status |
|---|---|---|---|
| output_common_mode | ≤ 50 mV | 8.0 to 60.4 mV (ff) | pending |
| bias_taps | ≤ 10 mV | 4.8 to 9.8 mV | met |
| output_rail_margin | ≥ 0.25 V | 0.18 V (ss) to 0.42 V | pending |
| stack_margin: Mp, Mpc, Mnc, Mn at ss, 0 C and 70 C | ≥ 50 mV | 114 to 119 mV (header and footer drop 2.5 to 2.7 mV) | met |
| int1_pole (model fit) | 1 ± 0.002 | 0.99803 (tt) to 0.99881 | met |
| output_swap: x1 across the chopper's output swap | ≤ 0.1 mV | 1.68 mV at ff | pending |
| chopper_offset: held over chopped offset, 4 seeds | ≥ 10 | 0.16 to 7.4 | pending |
| clock_stop: phases whole after clk held low 1 ms | pass | pass at ff | met |
| trim_history | ≤ 6.25% | 0.46% to 1.56% | met |
| phase_gap, integrating_window, decision_margin | ≥ 1.5 ns, ≥ 86 ns, ≥ 0 ns | 1.76 ns (ff), 88.9 ns (ss), 0.54 ns (ff) | met |
| single_select, bitstream_frozen, bitstream_hold, powerdown_state | pass | pass at tt, ss, ff | met |
| bitstream_setup, bitstream_hold_time | ≥ 83.75 ns, ≥ 102.5 ns | 90.2 ns (ss), 102.9 ns (ff) | met |
| comparator_offset: 3 sigma, 8 seeds | ±20 mV | -14.5 to +16.8 mV | met |

In the same run the model bench read a chopped in-band amplifier noise of 8.1 µV at tt (24.7 µV
unchopped, an estimate from `.noise`), 7.2 µV at ss and 9.3 µV at ff, and a noiseless dynamic range
of 102.0 dB (ss) to 109.6 dB. `signoff run signoff/dsm_int1.toml`, the drawn first integrator alone
(`doc/layout.rst`), ended SIGNOFF PASS in the same `.ci/run`: DRC and LVS clean, the planted missing
via caught, settling 0.0103% to 0.0123% at the picked code and 0.0097% to 0.0240% one code below
(settling_code_below), at ss, 0 C and 70 C on Magic's extraction. The crossing runs (`make crossings`) predate the chopper; two of
their cases are on the pending list.

### Transistor record

The records below predate the chopper and the redrawn first integrator. `make record` on commit e19b65e (tt, schematic, trap at reltol 1e-3 and trtol 7, common-mode
capacitors of 150 fF) took 65.7 minutes of one core and read:

| Figure | Transistors | Ideal loop, same record |
|---|---|---|
| In-band SNDR, -6 dBFS at 1875 Hz, Hann window | 64.6 dB | 101.9 dB |
| In-band noise and distortion | -70.6 dBFS | |
| Third harmonic (bins 8 to 10, 5625 Hz) | -71.0 dBFS | |
| The other nine noise bins | -81.2 dBFS | |
| Integrating phases without a transfer (smallest x1 step) | 0 of 8192 (123 mV) | |

Unlike the earlier record at trtol 20 (50.3 dB on commit 06aafd2, a white floor from bits that the
bit latch lost numerically), this record loses no bit, and its in-band error is mostly the third
harmonic of the tone: without it the record would read 75.2 dB. The simulator's tolerance sets both.
Two shorter records on the same cells, 300 plus 4096 cycles with the tone in bin 3 (3750 Hz, so its
third harmonic falls just above the band), differ only in reltol:

| Record, tt, schematic, commit e19b65e | reltol 1e-3 | reltol 1e-4 |
|---|---|---|
| In-band SNDR (ideal loop on the same record: 97.5 dB) | 73.3 dB | 91.0 dB |
| Third harmonic, 11.25 kHz | -71.1 dBFS | -97.3 dBFS |
| Noise floor in the band | -85.3 dBFS a bin | -103.0 dBFS a bin |
| Time, one core | 41.5 min | 97.3 min |

The first is `signoff sim signoff/dsm.toml record --corner tt --samples 0 --at record_cycles=4096
--at tone_hz=3750`; the second is the same run of a copy of `benches/record.sp` with `.option
num_threads=1 method=trap reltol=1e-4 trtol=7` after its include line. At reltol 1e-4 the transistor
record reads 91.0 dB, above the 80 dB target, so the configuration's reltol 1e-3, which the rows
need for their run time, is what holds the full record at 64.6 dB. The first integrator's pole above
1 (about 1.012, see the datasheet's notes) does not come from the tolerance: a `dc` run at reltol
1e-4 reads it as well. A record with the drawn first integrator was not run in this session: with
Magic's extraction a whole-modulator run took 2.4 times as long as on the schematic, which would
have needed about two and a half hours of one core.

The datasheet (`doc/datasheet.rst`) gives the pins, the operating sequence, the trim procedure and
the crossings. The design review table is `doc/design_review.rst` and the design failures met on the
way are in `doc/design_notes.rst`.

## Blocks

| Cell | Block |
|---|---|
| dsm_int1 | First integrator: pseudo-differential cascoded class-C inverters with switched bias, chopped every cycle, supply on phi2a, Cs1 1.2 pF, Ci1 4.8 pF; drawn in Magic |
| dsm_int2 | Second integrator: the same circuit scaled down, Cs2 0.3 pF, Ci2 0.6 pF |
| dsm_ffsum | Passive feedforward sum at the quantizer input, Cu : Cf1 : Cf2 = 1 : 4 : 8 |
| dsm_quant | Dynamic latched comparator, latch that freezes the bit at the start of phase 2, bs buffer |
| dsm_clkgen | Non-overlapping phases, delayed phases, the first amplifier's supply phase phi2a, the chopper's divide-by-two, comparator clock, DAC select gating, static release logic that holds the first integrator in reset until the bias is ready |
| dsm_bias | Trimmed iref mirror, replica inverter, cascode biases, vcm and vx divider switched off in power-down, start-up boost, bias_ready |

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

You need ngspice 45, Icarus Verilog 13 (`iverilog` and `vvp`), Magic with the kit's sky130A set-up
(`$PDK_ROOT`), Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. `make datasheet` also needs matplotlib (`python3 -m pip install matplotlib`).
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list in `signoff/pending`.

## Use

Run the whole modulator at typical, with a DC input of +0.5 FS, and print its bitstream mean
(`signoff sim` also runs the four mismatch seeds of that input, five runs in parallel). On a fresh
clone with the circuits of commit 5d97b79 it drew and extracted the first integrator first and took 6.5 minutes
and 26 CPU-minutes:

    make main

It prints every row that the dc bench feeds and exits with `signoff sim`'s status, which is 1 while
one of them misses: today the power row at tt (150.7 µW against 150 µW, on the pending list).

Pass the project's own tests:

    make test

One whole-modulator DC run (45 µs of transient, 323 transistors) takes about 2 minutes of ngspice
time at tt with the trapezoidal method at reltol 1e-3 and trtol 7. Do not loosen trtol: at trtol 20 the
simulator stepped 0.6 ns across the quantizer's bit latch and flipped it (see the design notes).
A whole `.ci/run` on a clean clone of commit 5d97b79 took 46.2 minutes on 8 cores and 315
CPU-minutes (`time` around `.ci/run`), above the 30 minutes and 200 CPU-minutes aimed at; on 2 cores
expect about two and a half hours. `signoff run signoff/dsm.toml` took 43 minutes of it, and
`signoff run signoff/dsm_int1.toml` ended SIGNOFF PASS in under 3 minutes. The whole-modulator
configuration already runs on the merged-finger netlist of `make extracted`; the chopped first
integrator, its 24-finger amplifiers and the model's fits on it (about 9.5 minutes a corner for the
`model` bench at tt) are where the time grew.

On a fresh clone `make main` draws and extracts the first integrator before it simulates, since the
configuration reads the drawn block; a test runs `make -n` on each simulating target in a clean tree
and finds the layout step first.

`make layout` draws the first integrator in Magic (`layout/dsm_int1.tcl`) and `make extracted`
also extracts it; `doc/layout.rst` describes the drawn block and its sign-off,
`signoff run signoff/dsm_int1.toml`. `make trim` searches the trim code at each process corner and
rewrites `trim/codes.spice`.
`make record` runs the whole modulator at tt for 300 plus 8192 cycles with a -6 dBFS tone at 1875 Hz
and prints its in-band SNDR, the count of integrating phases without a transfer and the ideal loop's
SNDR on the same record; it runs outside CI. `make crossings` runs each block's shortest bench at the
crossings of the supply, temperature, passive and input common-mode ranges, also outside CI.
`make bench BENCH=settle CORNER=ss` runs one bench at one corner. `make datasheet` draws the
datasheet's curves into `doc/` from fresh runs of the model, the `iq` bench and a settling trace, and
marks the sign-off run's figures on them from `build/signoff/dsm/spec/values.csv`, so run the sign-off
first (or name another values file with `VALUES=path`). `.ci/run` is the CI job: it
installs what it uses, runs `make test`, runs `signoff run` on every configuration in `signoff/`
and prints `signoff/pending`.

## Model

`model/dsm_model.sv` is a real-number SystemVerilog model of the loop's difference equations in the
order of the macro's phases. It adds the first integrator's leak, settling error and input offset,
the comparator offset, and the sampled kT/C and amplifier noise from a seeded generator. The second
integrator and the sum are ideal (`int2_leak` is 0 and is not fitted), and the model is linear.
Icarus runs it, and `model/simulate.py` compiles it with the parameters of one run.

Each model bench fits the parameters at its own corner from short block decks that it simulates
through signoff's header and netlist (`model/fit.py`):

| Deck | Parameters |
|---|---|
| `benches/model_int1.sp`, nine DAC steps of the first integrator in its drive harness, run at +0.15 and -0.05 FS so that x1 climbs in one run and falls in the other | leak, step gain, input offset and a drift in time shared by both runs (least squares over the 18 steps), settling error of the last step against the held final value (the larger of the two) |
| `benches/quant_offset.sp`, the comparator bench as it stands | comparator offset |
| `benches/model_noise.sp`, `.noise` in each phase held by DC phase levels | sampled kT/C of Cs1 and of the level-shift capacitors, and the in-band noise of the amplifier and the phase-2 switches |

The noise is an estimate from `.noise`. ngspice has no periodic noise analysis, and its devices do
not remember being switched off, so the switched bias gets no credit for flicker noise. The noise
deck keeps each device's spectrum, and the fit finds the first integrator's amplifier devices by
their nets. Their share of the noise left on Ci1 is chopped: the chopper shifts the sampled spectrum
by half the clock, so the part in the band leaves it and the part around fs/2 enters it. The fit
prints the in-band noise unchopped and chopped (`unchopped_in_band_uv`, `chopped_in_band_uv`), each
amplifier device's density at 1 kHz on the voltage across Ci1 (`density_1khz_mn_p_nv` and the
others) and the noise gain (Cs1 + Cp)/Cs1, with Cp the common-mode capacitors and the wire estimate
of the virtual ground. The model takes the chopped figure only where the step decks saw chop change
in every counted cycle (`int1_chopping = 1`), and the unchopped one where they saw it held. It
draws the amplifier noise as a white noise a cycle with the same in-band power. The noise deck
also checks that every poly resistor of the bias generator makes noise, and fails if one does not.

Run the model bench at one corner (about 4 minutes of one core):

    make model CORNER=ff

It prints every fitted parameter with its unit in its name (`int1_leak_ppm`, `int1_pole`,
`int1_settling_error_pct`, `int1_offset_mv`, `comparator_offset_mv`, `cs1_pf`, `ktc_noise_uv`,
`amplifier_noise_uv`, `amplifier_in_band_uv` and others), then `dr_db`, full-scale power over the
in-band noise of a -60 dBFS record, and `sndr_db` of a -6 dBFS record. Both records are 2^17 cycles
of a tone in bin 26 (1015.6 Hz, the coherent bin next to 1 kHz), after 1024 settling cycles, with a
Hann window (`loop/spectrum.py`). `noiseless_dr_db` is the same record with the noise sources off.

The `agree` bench fits the model without its noise, runs the whole transistor-level modulator at
-0.5 and +0.5 FS as the `dc` bench does, and starts the model where the transistors start the window:
from their x1 and x2 at the clk rise before the first counted bit, so both enter the window in the
same phase of the bit pattern. The model does not model the wake-up. The bench prints the counts of
ones, `mean_delta` for each input and the larger of the two as `mean_delta`, and beside them a model
run from reset as a diagnostic (`ones_model_from_reset_*`, `mean_delta_from_reset_*`). One corner
takes about 9 minutes of one core.

The model's figures at each corner are in the Results table above. The first integrator's pole,
which the chopper's supply phase phi2a brought from about 1.012 to within 0.002 of 1, is described in
the design notes, and so is the third harmonic of a record at the configuration's reltol 1e-3,
which is the simulator's.

`make spectrum` fits the model at tt, runs it with its noise off on the record of `make record`
(300 plus 8192 cycles, -6 dBFS at 1875 Hz), and prints its in-band SNDR and noise floor beside the
transistor record's, which it reads from `build/signoff/dsm.sim.record/spec/record/tt/record.txt`
(or from `RECORD=path`). Without a record it says so and prints the model's figures alone.

`make spectrum` on commit 7b364ba (schematic, tt) took 3.7 minutes of one core. The model with its
noise off read an in-band SNDR of 94.5 dB and a floor of -111.3 dBFS a bin, against 101.9 dB for the
ideal loop on the same record. No transistor record was in the checkout for that run. The transistor
record of `make record` on commit e19b65e (the same cells, tt, reltol 1e-3 and trtol 7) read 64.6 dB
and -81.4 dBFS a bin in its own output. The 30 dB between the two is the first integrator's third
harmonic (-71.0 dBFS in the record), which the linear model does not have (see the design notes).

