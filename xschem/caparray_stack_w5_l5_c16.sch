v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
W=5
L=5
MF=16
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=T}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=B}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 0 0 0 {name=C2
W=4.72
L=4.42
MF=16
model=cap_mim_m3_2
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=T}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=T}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=VSS}
