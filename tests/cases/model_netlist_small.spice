* A small netlist for the fit's capacitor readers
.subckt dsm_int1 a b c
xcs_p_1 a b sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs_p_2 a b sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs_n_1 a c sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xccm_p_own a c sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
cwire_virtual_p a 0 780f
.ends dsm_int1
.subckt dsm_bias a b
xrd1 a m 0 sky130_fd_pr__res_high_po w=0.69 l=5.25
xrd2 m b 0 sky130_fd_pr__res_high_po w=0.69 l=5.25
xrn1 a b 0 sky130_fd_pr__res_high_po w=0.35 l=76.1
xrp1 a b 0 sky130_fd_pr__res_high_po w=0.35 l=76.1
.ends dsm_bias
