.subckt mirror_odd_fingers IN OUT S B
XM1 IN IN S B sky130_fd_pr__nfet_01v8_lvt L=1 W=6 nf=3 m=1
XM2 OUT IN S B sky130_fd_pr__nfet_01v8_lvt L=1 W=12 nf=6 m=1
XM3 S S S B sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=2 m=1
.ends
