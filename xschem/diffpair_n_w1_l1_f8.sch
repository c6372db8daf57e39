v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=1
W=8
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
L=1
W=8
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3
L=1
W=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4
L=1
W=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=DA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INA}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=B}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=DB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=INB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=B}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=B}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=TAIL}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=B}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=INA}
C {devices/iopin.sym} -200 -250 0 0 {name=p2 lab=INB}
C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=DA}
C {devices/iopin.sym} -200 -150 0 0 {name=p4 lab=DB}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=TAIL}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=B}
