* an output-capacitor array of four units, as xschem netlists it
.subckt caparray_nlvt_w10_l10_c4 VOUT VSS
*.PININFO VOUT:B VSS:B
XC1 VSS VOUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=4
XM1 VSS VOUT VSS VSS sky130_fd_pr__nfet_01v8_lvt L=10.55 W=40.4 nf=4 m=1
.ends
