.subckt caparray_varlvt_w10_l10_c49 VOUT VSS
*.PININFO VOUT:B VSS:B
XC1 VSS VOUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=49
XC2 VOUT VSS VSS sky130_fd_pr__cap_var_lvt W=10.18 L=10.16 m=49
.ends
