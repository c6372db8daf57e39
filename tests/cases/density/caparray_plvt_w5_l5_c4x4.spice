* a small flying-capacitor pair, as xschem netlists it
.subckt caparray_plvt_w5_l5_c4x4 X1 P1 X2 P2 VSS
*.PININFO X1:B P1:B X2:B P2:B VSS:B
XC1 X1 P1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=4
XM1 X1 P1 X1 X1 sky130_fd_pr__pfet_01v8_lvt L=5.55 W=20.4 nf=4 m=1
XC2 X2 P2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=4
XM2 X2 P2 X2 X2 sky130_fd_pr__pfet_01v8_lvt L=5.55 W=20.4 nf=4 m=1
.ends
