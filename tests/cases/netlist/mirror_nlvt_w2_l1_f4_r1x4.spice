* the listed NMOS mirror, as xschem netlists it
.subckt mirror_nlvt_w2_l1_f4_r1x4 IN OUT S B
*.PININFO IN:B OUT:B S:B B:B
XM1 IN IN S B sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=4 m=1
XM2 OUT IN S B sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=16 m=1
XM3 S S S B sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
XM4 S S S B sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
.ends
