* named for 2 um fingers, drawn with 2.5 um
.subckt switch_plvt_w2_l0p5_f8_i1000 D S G B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=8 m=1
.ends
