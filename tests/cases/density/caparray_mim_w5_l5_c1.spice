* one unit, which leaves no row of two
.subckt caparray_mim_w5_l5_c1 T B VSS
XC1 T B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
.ends
