v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
W=10
L=10
MF=49
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VOUT}
C {sky130_fd_pr/cap_var_lvt.sym} 200 0 0 0 {name=C2
W=10.18
L=10.16
VM=49
model=cap_var_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 160 20 0 0 {name=l5 lab=VSS}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=VSS}
