* named for 8 fingers a side, drawn with 4
.subckt diffpair_plvt_w2_l2_f8 INA INB DA DB TAIL B
XM1 DA INA TAIL B sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=4 m=1
XM2 DB INB TAIL B sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=4 m=1
XM3 TAIL TAIL TAIL B sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=2 m=1
XM4 TAIL TAIL TAIL B sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=2 m=1
.ends
