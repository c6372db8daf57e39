.subckt diffpair_too_many_fingers INA INB DA DB TAIL B
XM1 DA INA TAIL B sky130_fd_pr__nfet_01v8 L=1 W=36 nf=36 m=1
XM2 DB INB TAIL B sky130_fd_pr__nfet_01v8 L=1 W=36 nf=36 m=1
XM3 TAIL TAIL TAIL B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1
XM4 TAIL TAIL TAIL B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1
.ends
