* Shared pin drivers
* Supply, references and reference current, as every bench drives them. benches/trim_pins.spice
* drives the trim pins from trim_code; a bench that changes the code during its run drives them itself.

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
