* two drain-sharing pairs a side cannot split evenly over two rows
.subckt diffpair_six_fingers INA INB DA DB TAIL B
XM1 DA INA TAIL B sky130_fd_pr__nfet_01v8 L=1 W=6 nf=6 m=1
XM2 DB INB TAIL B sky130_fd_pr__nfet_01v8 L=1 W=6 nf=6 m=1
XM3 TAIL TAIL TAIL B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1
XM4 TAIL TAIL TAIL B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1
.ends
