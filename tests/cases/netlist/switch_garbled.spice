.subckt switch_garbled D S G B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt L=half W=20 nf=8 m=1
.ends
