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
C {devices/lab_pin.sym} 100 60 0 0 {name=l8 lab=PW}
C {devices/lab_pin.sym} 100 80 0 0 {name=l9 lab=DET}
C {devices/lab_pin.sym} 100 100 0 0 {name=l10 lab=START}
C {devices/lab_pin.sym} 100 120 0 0 {name=l11 lab=RUN}
C {ring_stage.sym} 400 0 0 0 {name=X_stage2}
C {devices/lab_pin.sym} 300 0 0 0 {name=l12 lab=P1}
C {devices/lab_pin.sym} 300 20 0 0 {name=l13 lab=N1}
C {devices/lab_pin.sym} 300 40 0 0 {name=l14 lab=P2}
C {devices/lab_pin.sym} 300 60 0 0 {name=l15 lab=N2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 lab=VIN}
C {devices/lab_pin.sym} 500 20 0 0 {name=l17 lab=VDL}
C {devices/lab_pin.sym} 500 40 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 500 60 0 0 {name=l19 lab=PW}
C {devices/lab_pin.sym} 500 80 0 0 {name=l20 lab=DET}
C {devices/lab_pin.sym} 500 100 0 0 {name=l21 lab=START}
C {devices/lab_pin.sym} 500 120 0 0 {name=l22 lab=RUN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M_bias_switch
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 lab=PWT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l24 lab=DET}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=VIN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l26 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M_bias_upper
L=0.35
W=5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l27 lab=PW}
C {devices/lab_pin.sym} 980 0 0 0 {name=l28 lab=PW}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l29 lab=PWT}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l30 lab=PWT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M_bias_lower
L=0.35
W=5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 lab=PWM}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l32 lab=PWM}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l33 lab=PW}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l34 lab=PW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M_bias_lowest
L=0.35
W=5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l37 lab=PWM}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l38 lab=PWM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M_release
L=0.35
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l39 lab=PW}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l40 lab=DET}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M_start_up
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l43 lab=START}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l44 lab=DET}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l46 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M_start_down
L=0.35
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l47 lab=START}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l48 lab=DET}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M_run_up
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l51 lab=RUN}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l52 lab=START}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l53 lab=VIN}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l54 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M_run_down
L=0.35
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l55 lab=RUN}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l56 lab=START}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=M_detect_hold
L=4
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l59 lab=DET}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l60 lab=START}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=M_detect_cap
L=5
W=5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l64 lab=DET}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M_vdl_pull_down_1
L=15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l67 lab=VDL}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l68 lab=VIN}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l69 lab=VDL_1}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M_vdl_pull_down_2
L=15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l71 lab=VDL_1}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l72 lab=VIN}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l73 lab=VDL_2}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=M_vdl_pull_down_3
L=15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l75 lab=VDL_2}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l76 lab=VIN}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l77 lab=VDL_3}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M_vdl_pull_down_4
L=15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l79 lab=VDL_3}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l80 lab=VIN}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l81 lab=VDL_4}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=M_vdl_pull_down_5
L=15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l83 lab=VDL_4}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l84 lab=VIN}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l86 lab=VSS}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=P1}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=N1}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=P2}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=N2}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=VIN}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VDL}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=VSS}
C {devices/code.sym} 4000 -400 0 0 {name=marks only_toplevel=false value="* below_ground P1 N1 P2 N2"}
