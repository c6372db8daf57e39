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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 0 0 0 {name=M1
L=10.55
W=499.31
nf=49
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 130 0 0 0 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 170 30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 170 0 0 0 {name=l6 lab=VSS}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=VSS}
