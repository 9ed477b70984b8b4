* First-integrator output swap
* The first integrator alone (benches/int1_drive.spice) takes one DAC step after the quiet cycles,
* so x1 sits at -0.25 V, and then no select closes: Cs1's bottom plate floats in every later phase 2
* and nothing should move x1. chop toggles in every phase 1, so each amplifier and its output node
* change sides in every cycle, and an output exchange that reached Ci1 would shrink x1 by about
* 2 C_o/Ci1 a cycle (design review R37). The bench reads x1 at the end of each amplifier phase,
* 0.5 ns before phi2a opens, while the amplifiers still drive, and prints the largest change from
* one cycle to the next over the held cycles, once with chop toggling (swap_step_mv) and once with it
* held low (held_step_mv), and the largest difference between the two runs' changes
* (swap_excess_mv), the swap's own part. Run it at ff, where the output switches are fastest and an
* overlap would cost most (R38). The error scales with x1.
* Run at reltol 1e-5 and trtol 7, as the settle bench is: the figure resolves 10 uV of x1.
.option num_threads=1 method=gear reltol=1e-5 trtol=7

* Set the run
.param all_cycles = 20
.param step_cycle = 4
.param first_read = 8
.param code_offset = 0
.param chop_run = 1

* Drive phases, bias, taps, loads and input
.include benches/int1_drive.spice

* Select vrefp once, then neither reference
vselp selp 0 PULSE(0 {vdd} {first_rise + step_cycle*period + select_on} {edge} {edge} {select_off - select_on - edge} {period} 1)
vseln seln 0 0
bselp_b selp_b 0 V = {vdd} - v(selp)
bseln_b seln_b 0 V = {vdd} - v(seln)

* First integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b pd x1p x1n dsm_int1

* Mark the reading times
* x1 is read 0.5 ns before phi2a opens in cycle k, at the end of the amplifier phase of cycle k - 1.
* Once phi2a has opened, the virtual grounds float and carry the selects' charge, so outp - outn no
* longer reads the state.
vmark_read mark_read 0 {first_rise + phi2a_off - period - 0.5n}
vmark_period mark_period 0 {period}
vmark_first mark_first 0 {first_read}
vmark_last mark_last 0 {all_cycles - 1}

.save v(x1p) v(x1n) v(mark_read) v(mark_period) v(mark_first) v(mark_last)
.tran 1n {end_rise}

.control
foreach run toggling held
  strcmp match $run held
  if $match = 0
    alterparam chop_run = 0
    reset
  end
  echo "int1_swap: running the transient with chop $run"
  run
  let read_time = v(mark_read)[0]
  let period_time = v(mark_period)[0]
  let first = v(mark_first)[0]
  let last = v(mark_last)[0]
  let x1 = v(x1p) - v(x1n)

  * Read x1 at the end of each amplifier phase
  let steps = vector(last - first)
  let k = first
  meas tran x1_before find x1 at=$&read_time
  let previous = 0
  while k <= last
    let at_time = read_time + k*period_time
    meas tran x1_read find x1 at=$&at_time
    if k > first
      let steps[k - first - 1] = x1_read - previous
    end
    let previous = x1_read
    let k = k + 1
  end
  let largest_mv = 1000*vecmax(abs(steps))
  echo "x1_level_{$run}_mv = $&previous"
  echo "step_{$run}_mv = $&largest_mv"
end

* Report the swap's own part of each cycle's change
let excess = tran1.steps - tran2.steps
let swap_step_mv = 1000*vecmax(abs(tran1.steps))
let held_step_mv = 1000*vecmax(abs(tran2.steps))
let swap_excess_mv = 1000*vecmax(abs(excess))
echo "swap_step_mv = $&swap_step_mv"
echo "held_step_mv = $&held_step_mv"
echo "swap_excess_mv = $&swap_excess_mv"
.endc
.end
