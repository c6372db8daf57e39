.subckt garbled_parameter IN OUT S B
XM1 IN IN S B sky130_fd_pr__nfet_01v8_lvt L=1 W=eight nf=4 m=1
.ends
