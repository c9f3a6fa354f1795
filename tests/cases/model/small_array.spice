* dac_array, extracted by Magic
.subckt dac_array top sub b7 b6 b5 b4 b3 b2 b1 b0 s1 s0 st vss
X0 top b7 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 sub st sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X2 sub top sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 b0 b1 7.45356e-15
Cw1 top untied_substrate 27.1022f
Cw2 untied_substrate vss 4.44737e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends dac_array
