* the listed PMOS input pair, as xschem netlists it
.subckt diffpair_plvt_w2_l2_f4 INA INB DA DB TAIL B
*.PININFO INA:B INB:B DA:B DB:B TAIL:B B:B
XM1 DA INA TAIL B sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=4 m=1
XM2 DB INB TAIL B sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=4 m=1
XM3 TAIL TAIL TAIL B sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=2 m=1
XM4 TAIL TAIL TAIL B sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=2 m=1
.ends
