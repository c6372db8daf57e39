v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ring_stage.sym} 0 0 0 0 {name=X_stage1}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=N2}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 lab=P2}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 lab=P1}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 lab=N1}
C {devices/lab_pin.sym} 100 0 0 0 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 100 20 0 0 {name=l6 lab=VDL}
C {devices/lab_pin.sym} 100 40 0 0 {name=l7 lab=VSS}
C {ring_stage.sym} 400 0 0 0 {name=X_stage2}
C {devices/lab_pin.sym} 300 0 0 0 {name=l8 lab=P1}
C {devices/lab_pin.sym} 300 20 0 0 {name=l9 lab=N1}
C {devices/lab_pin.sym} 300 40 0 0 {name=l10 lab=P2}
C {devices/lab_pin.sym} 300 60 0 0 {name=l11 lab=N2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VIN}
C {devices/lab_pin.sym} 500 20 0 0 {name=l13 lab=VDL}
C {devices/lab_pin.sym} 500 40 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M_vdl_pull_down_1
L=15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l15 lab=VDL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l16 lab=VIN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=VDL_1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M_vdl_pull_down_2
L=15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 lab=VDL_1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=VIN}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=VDL_2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M_vdl_pull_down_3
L=15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 lab=VDL_2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l24 lab=VIN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=VDL_3}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M_vdl_pull_down_4
L=15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l27 lab=VDL_3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l28 lab=VIN}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 lab=VDL_4}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M_vdl_pull_down_5
L=15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l31 lab=VDL_4}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l32 lab=VIN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l34 lab=VSS}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=P1}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=N1}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=P2}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=N2}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=VIN}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VDL}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=VSS}
C {devices/code.sym} 1800 -400 0 0 {name=marks only_toplevel=false value="* below_ground P1 N1 P2 N2"}
