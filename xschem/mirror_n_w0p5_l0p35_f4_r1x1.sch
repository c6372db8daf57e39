v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.35
W=2
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
L=0.35
W=2
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3
L=0.35
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4
L=0.35
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=S}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=S}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=B}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=S}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=S}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=S}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=B}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -150 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=S}
C {devices/iopin.sym} -200 -50 0 0 {name=p4 lab=B}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=B}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=S}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=B}
