* a transmission gate drawn with two NMOS
.subckt switch_tg_n_p_w1_l0p35_f2_i50 A B GN GP BN BP
XM1 A GN B BN sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=2 m=1
XM2 B GP A BP sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=2 m=1
.ends
