* Trim pin drivers
* Drive trim3 to trim0 through 1 kohm from the bits of trim_code, which trim/codes.spice sets for the
* process corner.

* Trim pins from trim_code
vtrim3 trim3_bench 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
rtrim3 trim3_bench trim3 1k
vtrim2 trim2_bench 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
rtrim2 trim2_bench trim2 1k
vtrim1 trim1_bench 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
rtrim1 trim1_bench trim1 1k
vtrim0 trim0_bench 0 {vdd*(trim_code - 2*floor(trim_code/2))}
rtrim0 trim0_bench trim0 1k
