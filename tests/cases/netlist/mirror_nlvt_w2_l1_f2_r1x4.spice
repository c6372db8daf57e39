* named for 2 input fingers, drawn with 4
.subckt mirror_nlvt_w2_l1_f2_r1x4 IN OUT S B
XM1 IN IN S B sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=4 m=1
XM2 OUT IN S B sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=16 m=1
XM3 S S S B sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=2 m=1
.ends
