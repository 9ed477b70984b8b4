* Macro pin drivers
* The deck that includes this sets clk_period, clk_low, clk_delay, clk_cycles, pd_release, vin and vin_cm.

* Supply
vsupply vdd 0 {vdd}

* References through 50 ohm
vrefp_source vrefp_bench 0 {vrefp}
rrefp vrefp_bench vrefp 50
vrefn_source vrefn_bench 0 {vrefn}
rrefn vrefn_bench vrefn 50

* Reference current with 10 Mohm in parallel
* Feed it from its own bench supply so that it stays out of the vdd reading.
vbench bench 0 {vdd}
iref_source bench iref {iref}
riref bench iref 10meg

* Clock through 50 ohm with 0.5 ns edges
vclk_source clk_bench 0 PULSE(0 {vdd} {clk_delay} 0.5n 0.5n {clk_period - clk_low - 0.5n} {clk_period} {clk_cycles})
rclk clk_bench clk 50

* Power-down released at pd_release
vpd_source pd_bench 0 PWL(0 {vdd} {pd_release} {vdd} {pd_release + 0.5n} 0)
rpd pd_bench pd 50

* Differential input through 1 kohm
vinp_source inp_bench 0 {vin_cm + vin*(vrefp - vrefn)/2}
rinp inp_bench inp 1k
vinn_source inn_bench 0 {vin_cm - vin*(vrefp - vrefn)/2}
rinn inn_bench inn 1k

* Trim pins from trim_code
vtrim3 trim3_bench 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
rtrim3 trim3_bench trim3 1k
vtrim2 trim2_bench 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
rtrim2 trim2_bench trim2 1k
vtrim1 trim1_bench 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
rtrim1 trim1_bench trim1 1k
vtrim0 trim0_bench 0 {vdd*(trim_code - 2*floor(trim_code/2))}
rtrim0 trim0_bench trim0 1k

* Macro with its bitstream load
xdut vdd 0 clk pd inp inn vrefp vrefn iref trim3 trim2 trim1 trim0 bs dsm_top
cbs bs 0 50f
