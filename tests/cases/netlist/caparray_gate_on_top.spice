.subckt caparray_plvt_w5_l5_c8x8 X1 P1 X2 P2 VSS
*.PININFO X1:B P1:B X2:B P2:B VSS:B
XC1 X1 P1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=8
XM1 P1 X1 P1 P1 sky130_fd_pr__pfet_01v8_lvt L=5.55 W=40.8 nf=8 m=1
XC2 X2 P2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=8
XM2 X2 P2 X2 X2 sky130_fd_pr__pfet_01v8_lvt L=5.55 W=40.8 nf=8 m=1
**** begin user architecture code

* below_ground P1 P2

**** end user architecture code
.ends
