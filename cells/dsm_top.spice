* Modulator macro top level
.subckt dsm_top vdd vss clk pd inp inn vrefp vrefn iref trim3 trim2 trim1 trim0 bs

* Bias and references
xbias vdd vss iref trim3 trim2 trim1 trim0 pd vrefp vrefn vbn vbp vcasn vcasp vcm vx bias_ready dsm_bias

* Clock phases
xclkgen vdd vss clk pd bias_ready decp decn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ phi2a phi2a_b chop chop_b latch selp selp_b seln seln_b int1_reset dsm_clkgen

* First integrator
* Its reset is int1_reset, which holds it until the bias is ready.
xint1 vdd vss inp inn vrefp vrefn vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b phi2a phi2a_b chop chop_b selp selp_b seln seln_b int1_reset x1p x1n dsm_int1

* Second integrator
* It takes int1_reset as its reset too, so both integrators start at the same release.
xint2 vdd vss x1p x1n vcm vx vbn vbp vcasn vcasp phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b int1_reset x2p x2n dsm_int2

* Feedforward sum
xffsum vdd vss inp inn x1p x1n x2p x2n vcm phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ yp yn dsm_ffsum

* Quantizer
xquant vdd vss yp yn latch pd decp decn bs dsm_quant
.ends dsm_top
