* First-integrator settling error
* The first integrator integrates a full DAC step (u = 0, selp after seln) with its real loads: the second
* integrator's Cs2 and the feedforward sum's Cf1 path. Phases come from dsm_clkgen with clk low for 48% of
* the period, and the biases from dsm_bias at the corner's trim code. The clock stops low in the last
* phase 2, so the amplifier's own final value is read 1.5 us later in the same run.
* No decision comes in the first 16 cycles, while the bias wakes, so x1 starts at 0 and then alternates
* between -0.25 V and 0: the held step ends at -0.25 V, about the edge of the swing at -2 dBFS.
* The bench also prints the smallest drain-source margin (Vds - Vdsat) of the amplifier stack over the
* first integrator's output swing at -2 dBFS, and the amplifier's DC gain from its devices. These
* read copies of the amplifier devices driven from the drawn block's nets, which work on the
* extracted layout too.
* Run at reltol 1e-5 and trtol 7 in place of the configuration's 1e-3 and 20: the figure resolves 0.05%
* of a 0.25 V step, 125 uV. The design notes compare it at reltol 1e-4 and 1e-6.
.option num_threads=1 method=gear reltol=1e-5 trtol=7
* Solve with KLU, as the model's step decks do
.option klu

* Set the run
.param period = 195.3125n
.param high = {0.52*period}
.param warm_cycles = 24
.param cycles = 7
.param hold = 2
.param u = 0
.param quiet_cycles = 16
.param select_every = 2
.include benches/integrator_drive.spice

* Set the output swing for the stack margin
* loop/coefficients.py prints |x1| <= 0.456 FS differential at -2 dBFS, so each side swings 0.114 V
* about vcm with FS = 1 V.
.param swing = {0.456*(vrefp - vrefn)/4}
vmark_top mark_top 0 {(vrefp + vrefn)/2 + swing}
vmark_bottom mark_bottom 0 {(vrefp + vrefn)/2 - swing}

* First integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b int1_reset x1p x1n dsm_int1
* Copy each side's amplifier devices to read their currents and margins
* The extracted first integrator renumbers its devices, so the reads below go to copies driven
* from each side's own nets (benches/int1_sense.spice); they read the same currents and margins.
.include benches/int1_sense.spice
xsense_p vdd 0 xint1.amp_out_p xint1.pgate_p xint1.pcascode_p xint1.header_p xint1.ncascode_p
+ xint1.ngate_p xint1.footer_p vcasp vcasn phi2a phi2a_b int1_sense
xsense_n vdd 0 xint1.amp_out_n xint1.pgate_n xint1.pcascode_n xint1.header_n xint1.ncascode_n
+ xint1.ngate_n xint1.footer_n vcasp vcasn phi2a phi2a_b int1_sense
* Load with the second integrator and the sum
xint2 vdd 0 x1p x1n vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b pd x2p x2n dsm_int2
xffsum vdd 0 inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ yp yn dsm_ffsum

* Mark the times of the last cycle
* x1 is read before the step at the last clk fall, at the end of a normal phase 2 (the clk rise that
* does not come) and 1.5 us later.
.param final_at = {end_rise + 1.5u}
vmark_step mark_step 0 {last_fall}
vmark_end mark_end 0 {end_rise}
vmark_final mark_final 0 {final_at}
vmark_warm mark_warm 0 {start - 1n}

.save v(x1p) v(x1n) v(xint1.amp_out_p) v(xint1.amp_out_n) v(mark_step) v(mark_end) v(mark_final) v(mark_warm) v(mark_top) v(mark_bottom)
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
+ @m.xsense_p.xmp.msky130_fd_pr__pfet_01v8[gm] @m.xsense_p.xmp.msky130_fd_pr__pfet_01v8[gds]
+ @m.xsense_p.xmpc.msky130_fd_pr__pfet_01v8[gm] @m.xsense_p.xmpc.msky130_fd_pr__pfet_01v8[gds]
+ @m.xsense_p.xmnc.msky130_fd_pr__nfet_01v8[gm] @m.xsense_p.xmnc.msky130_fd_pr__nfet_01v8[gds]
+ @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[gm] @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[gds]
.tran 1n {final_at + 10n}

.control
echo "settle: running the transient"
run
let step_time = v(mark_step)[0]
let end_time = v(mark_end)[0]
let final_time = v(mark_final)[0]
let x1 = v(x1p) - v(x1n)

* Read x1 before the step, at the normal end and at the held end
meas tran x1_begin find x1 at=$&step_time
meas tran x1_end find x1 at=$&end_time
meas tran x1_final find x1 at=$&final_time

* Report the settling error in % of the step
let step_v = x1_final - x1_begin
let error_pct = 100*abs(x1_end - x1_final)/abs(step_v)
echo "step_v = $&step_v"
echo "error_pct = $&error_pct"

* Estimate the amplifier gain from its devices at the held end
* The residual at the virtual grounds carries the offset that the level-shift capacitors store, so the
* gain comes from the p side's own gm and gds: the input devices' gm over the cascoded output
* conductance. beta = Ci1/(Ci1 + Cs1 + 2 Ccm + level shift and parasitics) is about 4.8/7.4 pF.
foreach device p pc nc n
  set type = nfet
  strcmp match $device p
  if $match = 0
    set type = pfet
  end
  strcmp match $device pc
  if $match = 0
    set type = pfet
  end
  meas tran gm_m{$device} find @m.xsense_p.xm{$device}.msky130_fd_pr__{$type}_01v8[gm] at=$&final_time
  meas tran gds_m{$device} find @m.xsense_p.xm{$device}.msky130_fd_pr__{$type}_01v8[gds] at=$&final_time
end
let output_conductance = gds_mpc*gds_mp/gm_mpc + gds_mnc*gds_mn/gm_mnc
let amp_gain_db = 20*log10((gm_mp + gm_mn)/output_conductance)
let loop_gain_db = amp_gain_db + 20*log10(4.8/7.4)
echo "amp_gain_db = $&amp_gain_db"
echo "loop_gain_db = $&loop_gain_db"

* Report the quiescent current of each amplifier side
let quiet_from = final_time - 200e-9
meas tran current_p avg @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[id] from=$&quiet_from to=$&final_time
meas tran current_n avg @m.xsense_n.xmn.msky130_fd_pr__nfet_01v8[id] from=$&quiet_from to=$&final_time
let iq_p_ua = current_p*1e6
let iq_n_ua = current_n*1e6
* Check that the bias has woken by the end of the phase 2 before the counted cycles
let warm_time = v(mark_warm)[0]
meas tran current_warm find @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[id] at=$&warm_time
meas tran current_last find @m.xsense_p.xmn.msky130_fd_pr__nfet_01v8[id] at=$&end_time
let warm_ratio = current_warm/current_last
echo "warm_ratio = $&warm_ratio"
echo "iq_p_ua = $&iq_p_ua"
echo "iq_n_ua = $&iq_n_ua"

* Read the stack margins at the held end
* Each margin is |Vds| - |Vdsat| from the device's own model, in mV. The sources of the cascodes carry
* the same current at every output level, so only the cascodes' drain voltages follow the output:
* Mpc is read at the top of the swing and Mnc at the bottom.
let top = v(mark_top)[0]
let bottom = v(mark_bottom)[0]
meas tran outp_held find v(xint1.amp_out_p) at=$&final_time
meas tran outn_held find v(xint1.amp_out_n) at=$&final_time
let stack_margin_mv = 1e6
let header_drop_mv = 0
let footer_drop_mv = 0
foreach side p n
  strcmp match $side p
  if $match = 0
    let out_held = outp_held
  else
    let out_held = outn_held
  end

  * Read the supply switches' drop
  * The header and footer are switches in triode by design, so their drop counts in the headroom
  * and not in the margin.
  meas tran header_vds find @m.xsense_{$side}.xmhead.msky130_fd_pr__pfet_01v8[vds] at=$&final_time
  meas tran footer_vds find @m.xsense_{$side}.xmfoot.msky130_fd_pr__nfet_01v8[vds] at=$&final_time
  let header_mv = 1000*abs(header_vds)
  let footer_mv = 1000*abs(footer_vds)
  echo "header_drop_{$side}_mv = $&header_mv"
  echo "footer_drop_{$side}_mv = $&footer_mv"
  if header_mv > header_drop_mv
    let header_drop_mv = header_mv
  end
  if footer_mv > footer_drop_mv
    let footer_drop_mv = footer_mv
  end

  * Read the amplifying devices' margins
  foreach device p pc nc n
    set type = nfet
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
echo "header_drop_mv = $&header_drop_mv"
echo "footer_drop_mv = $&footer_drop_mv"
echo "stack_margin_mv = $&stack_margin_mv"
.endc
.end
