* the listed output switch, as xschem netlists it
.subckt switch_plvt_w2p5_l0p5_f8_i1000 D S G B
*.PININFO D:B S:B G:B B:B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=8 m=1
.ends
