* the listed transmission gate, as xschem netlists it
.subckt switch_tg_n_p_w1_l0p35_f2_i100 A B GN GP BN BP
*.PININFO A:B B:B GN:B GP:B BN:B BP:B
XM1 A GN B BN sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=2 m=1
XM2 B GP A BP sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=2 m=1
.ends
