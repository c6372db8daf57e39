* the listed pair cut off after its second device's nets
.subckt diffpair_garbled INA INB DA DB TAIL B
XM1 DA INA TAIL B sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=4 m=1
XM2 DB INB TAIL
