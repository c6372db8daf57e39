v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
W=5
L=5
MF=8
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=X1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=P1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 0 0 0 {name=M1
L=5.55
W=40.8
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 130 0 0 0 {name=l3 lab=P1}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l4 lab=X1}
C {devices/lab_pin.sym} 170 30 0 0 {name=l5 lab=X1}
C {devices/lab_pin.sym} 170 0 0 0 {name=l6 lab=X1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2
W=5
L=5
MF=8
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l10 lab=X2}
C {devices/lab_pin.sym} 400 30 0 0 {name=l11 lab=P2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 0 0 0 {name=M2
L=5.55
W=40.8
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 530 0 0 0 {name=l12 lab=P2}
C {devices/lab_pin.sym} 570 -30 0 0 {name=l13 lab=X2}
C {devices/lab_pin.sym} 570 30 0 0 {name=l14 lab=X2}
C {devices/lab_pin.sym} 570 0 0 0 {name=l15 lab=X2}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=X1}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=P1}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=X2}
C {devices/iopin.sym} -300 -50 0 0 {name=p4 lab=P2}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=VSS}
C {devices/code.sym} 600 -200 0 0 {name=marks only_toplevel=false value="* below_ground P1 P2"}
