v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.35
W=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2
L=0.35
W=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=BN}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=GP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=BP}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -250 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=GN}
C {devices/iopin.sym} -200 -150 0 0 {name=p4 lab=GP}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=BN}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=BP}
