.subckt garbled_no_ends IN OUT S B
XM1 IN IN S B sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=4 m=1
