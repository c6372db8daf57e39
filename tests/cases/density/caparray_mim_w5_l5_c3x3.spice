* two capacitors of three units, which leave two odd rows to share the middle
.subckt caparray_mim_w5_l5_c3x3 T1 B1 T2 B2 VSS
XC1 T1 B1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=3
XC2 T2 B2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=3
.ends
