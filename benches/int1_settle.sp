* First-integrator settling, the block alone
* The first integrator alone, as drawn and extracted, integrates a full DAC step (u = 0, selp after
* seln) against its own final value. Bench sources stand in for the blocks around it
* (benches/int1_drive.spice): ideal phases at the specification's timing, the bias generator's
* replica built from the kit's devices at the corner's trim code, the divider taps through their own
* resistance, and the second integrator's Cs2 and the sum's Cf1 as switched loads. The
* whole-modulator settle bench (benches/settle.sp) keeps the real blocks around it.
* The integrating window, from a select closing to phi2 opening, is 88.8 ns, what dsm_clkgen gives at
* ss at 0 C and at 70 C (clkq bench), 2.8 ns above the specification's 86 ns floor. With an 86.6 ns
* window the drawn block read 0.0194% at 0 C and 0.0512% at 70 C.
* The amplifier's supply phase phi2a rises with phi2 and falls 20 ns after phi2d, what dsm_clkgen is
* to give at ss; the selects open after phi2a and phase 1 begins after them, and chop toggles 3 ns
* into each phase 1, so the chopper's switches are in the path in every cycle.
* code_offset is added to the corner's trim code, so that a row can hold the settling at the code
* below the picked one, which production trim can land on.
* The bench also prints each amplifier's quiescent current at the held end, the smallest drain-source
* margin (Vds - Vdsat) of the amplifying devices (Mp, Mpc, Mnc and Mn) over the output swing at
* -2 dBFS, and beside it the drop across the supply switches, which are in triode by design. These
* read copies of the amplifier's devices driven from the block's own nets (benches/int1_sense.spice),
* which work on the extracted layout too.
* Run at reltol 1e-5 and trtol 7, as the settle bench is: the figure resolves 0.05% of a 0.25 V step.
.option num_threads=1 method=gear reltol=1e-5 trtol=7

* Set the run
.param all_cycles = 31
.param quiet_cycles = 16
.param final_at = {end_rise + 1.5u}
.param decisions = {(all_cycles - 1 - quiet_cycles)/2}
.param code_offset = 0
.param chop_run = 1

* Drive phases, bias, taps, loads and input
.include benches/int1_drive.spice

* Select the references after the quiet cycles
* selp in every other cycle from the first decision, seln in the cycles between, and the last selp
* holds, so x1 alternates between -0.25 V and 0 and the held step ends at -0.25 V.
.param decision_start = {first_rise + quiet_cycles*period}
vselp_train selp_train 0 PULSE(0 {vdd} {decision_start + select_on} {edge} {edge} {select_off - select_on - edge} {2*period} {decisions})
vselp_hold selp selp_train PWL(0 0 {last_rise + select_on} 0 {last_rise + select_on + edge} {vdd})
vseln seln 0 PULSE(0 {vdd} {decision_start + period + select_on} {edge} {edge} {select_off - select_on - edge} {2*period} {decisions})
bselp_b selp_b 0 V = {vdd} - v(selp)
bseln_b seln_b 0 V = {vdd} - v(seln)

* First integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b pd x1p x1n dsm_int1

* Copy each amplifier's devices to read their margins
* The extracted first integrator renumbers its devices, so the reads go to copies driven from each
* amplifier's own nets.
.include benches/int1_sense.spice
xsense_p vdd 0 xint1.amp_out_p xint1.pgate_p xint1.pcascode_p xint1.header_p xint1.ncascode_p
+ xint1.ngate_p xint1.footer_p vcasp vcasn phi2a phi2a_b int1_sense
xsense_n vdd 0 xint1.amp_out_n xint1.pgate_n xint1.pcascode_n xint1.header_n xint1.ncascode_n
+ xint1.ngate_n xint1.footer_n vcasp vcasn phi2a phi2a_b int1_sense

* Set the output swing for the stack margin
* loop/coefficients.py prints |x1| <= 0.456 FS differential at -2 dBFS, so each side swings 0.114 V
* about vcm with FS = 1 V.
.param swing = {0.456*(vrefp - vrefn)/4}
vmark_top mark_top 0 {(vrefp + vrefn)/2 + swing}
vmark_bottom mark_bottom 0 {(vrefp + vrefn)/2 - swing}

* Mark the times of the last cycle
vmark_step mark_step 0 {last_fall}
vmark_end mark_end 0 {end_rise}
vmark_final mark_final 0 {final_at}

.save v(x1p) v(x1n) v(mark_step) v(mark_end) v(mark_final) v(vbn) v(vbp) v(mark_top) v(mark_bottom)
+ v(xint1.amp_out_p) v(xint1.amp_out_n)
+ @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[id] @m.xsense_n.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xsense_p.xmhead.msky130_fd_pr__pfet_01v8[vds] @m.xsense_p.xmhead.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense_p.xmp.msky130_fd_pr__pfet_01v8[vds] @m.xsense_p.xmp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense_p.xmpc.msky130_fd_pr__pfet_01v8[vds] @m.xsense_p.xmpc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense_p.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.xsense_p.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense_p.xmfoot.msky130_fd_pr__nfet_01v8[vds] @m.xsense_p.xmfoot.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense_n.xmhead.msky130_fd_pr__pfet_01v8[vds] @m.xsense_n.xmhead.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense_n.xmp.msky130_fd_pr__pfet_01v8[vds] @m.xsense_n.xmp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense_n.xmpc.msky130_fd_pr__pfet_01v8[vds] @m.xsense_n.xmpc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense_n.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.xsense_n.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense_n.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xsense_n.xmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense_n.xmfoot.msky130_fd_pr__nfet_01v8[vds] @m.xsense_n.xmfoot.msky130_fd_pr__nfet_01v8[vdsat]
.tran 1n {final_at + 10n}

.control
echo "int1_settle: running the transient"
run
let step_time = v(mark_step)[0]
let end_time = v(mark_end)[0]
let final_time = v(mark_final)[0]
let x1 = v(x1p) - v(x1n)

* Read x1 before the step, at the normal end and at the held end
meas tran x1_begin find x1 at=$&step_time
meas tran x1_end find x1 at=$&end_time
meas tran x1_final find x1 at=$&final_time
meas tran vbn_level find v(vbn) at=$&end_time
meas tran vbp_level find v(vbp) at=$&end_time

* Report the settling error in % of the step
let step_v = x1_final - x1_begin
let error_pct = 100*abs(x1_end - x1_final)/abs(step_v)
echo "step_v = $&step_v"
echo "error_pct = $&error_pct"

* Report the quiescent current of each amplifier at the held end
let quiet_from = final_time - 200e-9
meas tran current_p avg @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[id] from=$&quiet_from to=$&final_time
meas tran current_n avg @m.xsense_n.xmn.msky130_fd_pr__nfet_01v8[id] from=$&quiet_from to=$&final_time
let iq_p_ua = current_p*1e6
let iq_n_ua = current_n*1e6
echo "iq_p_ua = $&iq_p_ua"
echo "iq_n_ua = $&iq_n_ua"

* Read the stack margins at the held end
* Each margin is |Vds| - |Vdsat| from the device's own model, in mV. Only the cascodes' drains follow
* the output, so Mpc is read at the top of the swing and Mnc at the bottom, each shifted from its
* amplifier's held output. The header and footer are switches, in triode by design: their drop is
* printed as its own figure and not counted in the margin.
let top = v(mark_top)[0]
let bottom = v(mark_bottom)[0]
let stack_margin_mv = 1e6
let supply_drop_mv = 0
foreach side p n
  meas tran out_held find v(xint1.amp_out_{$side}) at=$&final_time
  foreach device head p pc nc n foot
    set type = nfet
    strcmp match $device head
    if $match = 0
      set type = pfet
    end
    strcmp match $device p
    if $match = 0
      set type = pfet
    end
    strcmp match $device pc
    if $match = 0
      set type = pfet
    end
    meas tran vds_held find @m.xsense_{$side}.xm{$device}.msky130_fd_pr__{$type}_01v8[vds] at=$&final_time
    meas tran vdsat_held find @m.xsense_{$side}.xm{$device}.msky130_fd_pr__{$type}_01v8[vdsat] at=$&final_time
    let is_switch = 0
    strcmp match $device head
    if $match = 0
      let is_switch = 1
    end
    strcmp match $device foot
    if $match = 0
      let is_switch = 1
    end
    if is_switch = 1
      let drop_mv = 1000*abs(vds_held)
      echo "drop_m{$device}_{$side}_mv = $&drop_mv"
      if drop_mv > supply_drop_mv
        let supply_drop_mv = drop_mv
      end
    else
      let vds_swing = abs(vds_held)
      strcmp match $device pc
      if $match = 0
        let vds_swing = abs(vds_held) - (top - out_held)
      end
      strcmp match $device nc
      if $match = 0
        let vds_swing = abs(vds_held) - (out_held - bottom)
      end
      let margin_mv = 1000*(vds_swing - abs(vdsat_held))
      echo "margin_m{$device}_{$side}_mv = $&margin_mv"
      if margin_mv < stack_margin_mv
        let stack_margin_mv = margin_mv
      end
    end
  end
end
echo "stack_margin_mv = $&stack_margin_mv"
echo "supply_drop_mv = $&supply_drop_mv"
.endc
.end
