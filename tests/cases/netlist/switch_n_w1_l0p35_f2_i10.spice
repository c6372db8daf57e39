* one switch name, two devices
.subckt switch_n_w1_l0p35_f2_i10 D S G B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=2 m=1
XM2 D G S B sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=2 m=1
.ends
