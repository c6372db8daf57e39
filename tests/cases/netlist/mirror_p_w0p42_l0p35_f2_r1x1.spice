* regular-threshold PMOS mirror at the shortest L and narrowest finger
.subckt mirror_p_w0p42_l0p35_f2_r1x1 VIN VOUT VDD VNW
XIN VIN VIN VDD VNW sky130_fd_pr__pfet_01v8 L=0.35 W=0.84
+ nf=2 m=1
XOUT VOUT VIN VDD VNW sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=2 m=1
XDUMMY VDD VDD VDD VNW sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=2 m=1
.ends
