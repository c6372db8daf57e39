.subckt caparray_stack_w5_l5_c16 T B VSS
*.PININFO T:B B:B VSS:B
XC1 T B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=16
XC2 B T sky130_fd_pr__cap_mim_m3_2 W=4.72 L=4.42 m=16
.ends
