v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.5
W=20
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=S}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=D}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=B}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -200 -150 0 0 {name=p2 lab=S}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -200 -50 0 0 {name=p4 lab=B}
