* First-integrator offset with and without the chopper
* The first integrator alone (benches/int1_drive.spice), with zero input, integrates a DAC pattern
* whose sum is zero over every four cycles: vrefp, vrefn, vrefn, vrefp, so that x1 steps through
* -0.25 V, 0, +0.25 V and 0 and its mean stays at 0, where the integrator's leak moves it least.
* Whatever x1 gains over whole patterns is the input offset, a1 = 1/4 of it a cycle. x1 is read
* 0.5 ns before phi2a opens, while the amplifiers still drive: once phi2a has opened, the virtual
* grounds float and carry the last select's charge, and outp - outn read 19 mV off the state with
* the sign of the last bit (tt, schematic). The drift is read from the end of the first pattern to
* the end of the last, after 16 quiet cycles, as in the settle bench, so that the output common mode
* has settled. The bench reads
* the drift once with chop held low by the phase drive and once with chop toggling in every phase 1,
* in the same sample (mismatch keeps its draw across the two runs), and prints both input offsets in
* mV and the held one over the chopped one. Run it with mismatch samples: with no mismatch both are
* the small systematic part and their ratio means little.
* Run at reltol 1e-5 and trtol 7, as the settle bench is: the figure resolves 10 uV of x1.
.option num_threads=1 method=gear reltol=1e-5 trtol=7

* Set the run
.param quiet_cycles = 16
.param patterns = 5
.param all_cycles = {quiet_cycles + 4*patterns + 2}
.param code_offset = 0
.param chop_run = 0

* Drive phases, bias, taps, loads and input
.include benches/int1_drive.spice

* Select the references in the zero-sum pattern
* selp closes in the first and fourth cycle of each pattern and seln in the second and third.
.param pattern_start = {first_rise + quiet_cycles*period + select_on}
.param select_width = {select_off - select_on - edge}
vselp_first selp_first 0 PULSE(0 {vdd} {pattern_start} {edge} {edge} {select_width} {4*period} {patterns})
vselp_fourth selp selp_first PULSE(0 {vdd} {pattern_start + 3*period} {edge} {edge} {select_width} {4*period} {patterns})
vseln_second seln_second 0 PULSE(0 {vdd} {pattern_start + period} {edge} {edge} {select_width} {4*period} {patterns})
vseln_third seln seln_second PULSE(0 {vdd} {pattern_start + 2*period} {edge} {edge} {select_width} {4*period} {patterns})
bselp_b selp_b 0 V = {vdd} - v(selp)
bseln_b seln_b 0 V = {vdd} - v(seln)

* First integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b pd x1p x1n dsm_int1

* Mark the reading times
* x1 is read 0.5 ns before phi2a opens, after the first pattern and after the last one.
vmark_start mark_start 0 {first_rise + (quiet_cycles + 4)*period + phi2a_off - period - 0.5n}
vmark_stop mark_stop 0 {first_rise + (quiet_cycles + 4*patterns)*period + phi2a_off - period - 0.5n}
vmark_cycles mark_cycles 0 {4*(patterns - 1)}

.save v(x1p) v(x1n) v(chop) v(mark_start) v(mark_stop) v(mark_cycles)
.tran 1n {end_rise}

.control
foreach run held chopped
  strcmp match $run chopped
  if $match = 0
    alterparam chop_run = 1
    reset
  end
  echo "int1_offset: running the transient with chop $run"
  run
  let start_time = v(mark_start)[0]
  let stop_time = v(mark_stop)[0]
  let cycles = v(mark_cycles)[0]
  let x1 = v(x1p) - v(x1n)

  * Read the drift over whole patterns
  meas tran x1_start find x1 at=$&start_time
  meas tran x1_stop find x1 at=$&stop_time
  meas tran chop_peak max v(chop) from=$&start_time to=$&stop_time
  echo "chop_peak_{$run}_v = $&chop_peak"
  let offset_mv = 1000*(x1_stop - x1_start)/cycles/0.25
  echo "offset_{$run}_mv = $&offset_mv"
end

* Compare the two offsets
let held = tran1.offset_mv
let chopped = tran2.offset_mv
let offset_held_mv = held
let offset_chopped_mv = chopped
let offset_ratio = abs(held)/(abs(chopped) + 1e-6)
echo "offset_held_mv = $&offset_held_mv"
echo "offset_chopped_mv = $&offset_chopped_mv"
echo "offset_ratio = $&offset_ratio"
.endc
.end
