v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M_delay_p
L=0.35
W=200
nf=20
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M_core_up_p
L=0.35
W=20
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M_core_down_p
L=0.35
W=10
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M_latch_up_p
L=0.35
W=30
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M_latch_down_p
L=0.35
W=60
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/capa.sym} 1000 0 0 0 {name=C_bootstrap_high_p
m=1
value='cbootstrap'
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1100 0 0 0 {name=C_bootstrap_low_p
m=1
value='cbootstrap'
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M_precharge_high_p
L=0.35
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M_start_high_p
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M_precharge_low_p
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M_start_low_p
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M_out_high_p
L=0.35
W=20
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=M_out_low_p
L=0.35
W=10
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M_delay_n
L=0.35
W=200
nf=20
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M_core_up_n
L=0.35
W=20
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M_core_down_n
L=0.35
W=10
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M_latch_up_n
L=0.35
W=30
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=M_latch_down_n
L=0.35
W=60
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/capa.sym} 2400 0 0 0 {name=C_bootstrap_high_n
m=1
value='cbootstrap'
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2500 0 0 0 {name=C_bootstrap_low_n
m=1
value='cbootstrap'
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=M_precharge_high_n
L=0.35
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=M_start_high_n
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=M_precharge_low_n
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=M_start_low_n
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 300 0 0 {name=M_out_high_n
L=0.35
W=20
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=M_out_low_n
L=0.35
W=10
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=SP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VDL}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=AP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=SP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VIN}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=AP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=AP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=AN}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=SP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VIN}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=AP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=AN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l21 lab=HP}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l22 lab=AP}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l23 lab=AP}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l24 lab=LP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=HP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=VIN}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=HP}
C {devices/lab_pin.sym} 220 330 0 0 {name=l29 lab=HP}
C {devices/lab_pin.sym} 180 300 0 0 {name=l30 lab=HP}
C {devices/lab_pin.sym} 220 270 0 0 {name=l31 lab=VIN}
C {devices/lab_pin.sym} 220 300 0 0 {name=l32 lab=HP}
C {devices/lab_pin.sym} 420 270 0 0 {name=l33 lab=LP}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 lab=INN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l36 lab=LP}
C {devices/lab_pin.sym} 620 330 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 620 270 0 0 {name=l39 lab=LP}
C {devices/lab_pin.sym} 620 300 0 0 {name=l40 lab=VIN}
C {devices/lab_pin.sym} 820 330 0 0 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=AN}
C {devices/lab_pin.sym} 820 270 0 0 {name=l43 lab=HP}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 lab=HP}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 980 300 0 0 {name=l46 lab=AN}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l47 lab=LP}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l48 lab=LP}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l49 lab=SN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l50 lab=VDL}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l51 lab=VIN}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l52 lab=VIN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l53 lab=AN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l54 lab=INN}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l55 lab=SN}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l56 lab=VIN}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l57 lab=AN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l58 lab=INN}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l61 lab=AN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l62 lab=AP}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l63 lab=SN}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l64 lab=VIN}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l65 lab=AN}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l66 lab=AP}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l69 lab=HN}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l70 lab=AN}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l71 lab=AN}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l72 lab=LN}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l73 lab=HN}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l74 lab=INP}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l75 lab=VIN}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l76 lab=HN}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l77 lab=HN}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l78 lab=HN}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l79 lab=VIN}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l80 lab=HN}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l81 lab=LN}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l82 lab=INP}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l84 lab=LN}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l87 lab=LN}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l88 lab=VIN}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l89 lab=OUTN}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l90 lab=AP}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l91 lab=HN}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l92 lab=HN}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l93 lab=OUTN}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l94 lab=AP}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l95 lab=LN}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l96 lab=LN}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=VIN}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VDL}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=VSS}
C {devices/code.sym} 2400 -400 0 0 {name=marks only_toplevel=false value="* below_ground OUTP OUTN LP LN"}
