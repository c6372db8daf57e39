* a ring cell whose schematic holds a device
.subckt guardring_ptap_w4_h4 B
XM1 B B B B sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=1
.ends
