v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M_header_p
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=SP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=DP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M_header_start_p
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=SP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=RUN}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M_core_up_p
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=AP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=SP}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M_latch_up_p
L=0.35
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=AP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=AN}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=SP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M_latch_keep_p
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=AP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=AN}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=VIN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M_core_down_p
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=AP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=INP}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=MP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=PW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M_footer_p
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=MP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=PW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M_footer_start_p
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=MP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=START}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=PW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M_regen_p
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=MP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=OUTN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=PW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M_latch_down_p
L=0.35
W=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=AP}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=AN}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=PW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M_delay_p
L=1
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l41 lab=YP}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 lab=VDL}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l43 lab=HN}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=HN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M_delay_gate_p
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l45 lab=EP}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 lab=INP}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l47 lab=YP}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 lab=HN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M_delay_reset_p
L=0.35
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l49 lab=EP}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l50 lab=INP}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 lab=PW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=M_block_p
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l53 lab=DP}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l54 lab=INN}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l55 lab=VIN}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l56 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=M_permit_p
L=0.35
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l57 lab=DP}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l58 lab=EP}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l59 lab=LN}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l60 lab=LN}
C {devices/capa.sym} 3000 0 0 0 {name=C_bootstrap_high_p
m=1
value='cbootstrap'
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l61 lab=HP}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l62 lab=AP}
C {devices/capa.sym} 3100 0 0 0 {name=C_bootstrap_low_p
m=1
value='cbootstrap'
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3100 -30 0 0 {name=l63 lab=AP}
C {devices/lab_pin.sym} 3100 30 0 0 {name=l64 lab=LP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M_precharge_high_p
L=1
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 330 0 0 {name=l65 lab=HP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l66 lab=INN}
C {devices/lab_pin.sym} 20 270 0 0 {name=l67 lab=VIN}
C {devices/lab_pin.sym} 20 300 0 0 {name=l68 lab=HP}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M_start_high_p
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 330 0 0 {name=l69 lab=HP}
C {devices/lab_pin.sym} 180 300 0 0 {name=l70 lab=HP}
C {devices/lab_pin.sym} 220 270 0 0 {name=l71 lab=VIN}
C {devices/lab_pin.sym} 220 300 0 0 {name=l72 lab=HP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M_precharge_low_p
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 0 {name=l73 lab=LP}
C {devices/lab_pin.sym} 380 300 0 0 {name=l74 lab=INN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l76 lab=LP}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M_start_low_p
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 330 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 620 270 0 0 {name=l79 lab=LP}
C {devices/lab_pin.sym} 620 300 0 0 {name=l80 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M_out_high_p
L=0.35
W=30
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 330 0 0 {name=l81 lab=QP}
C {devices/lab_pin.sym} 780 300 0 0 {name=l82 lab=AN}
C {devices/lab_pin.sym} 820 270 0 0 {name=l83 lab=HP}
C {devices/lab_pin.sym} 820 300 0 0 {name=l84 lab=HP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=M_out_high_cut_p
L=0.35
W=30
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l85 lab=OUTP}
C {devices/lab_pin.sym} 980 300 0 0 {name=l86 lab=OUTN}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l87 lab=QP}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l88 lab=HP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M_out_low_p
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l89 lab=OUTP}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l90 lab=AN}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l91 lab=LP}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l92 lab=LP}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M_detect_p
L=0.5
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l93 lab=DET}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l94 lab=LN}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l95 lab=HP}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l96 lab=HP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 0 0 0 {name=M_header_n
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l97 lab=SN}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l98 lab=DN}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l99 lab=VIN}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l100 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=M_header_start_n
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l101 lab=SN}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l102 lab=RUN}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l103 lab=VIN}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l104 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 0 0 0 {name=M_core_up_n
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l105 lab=AN}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l106 lab=INN}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l107 lab=SN}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l108 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=M_latch_up_n
L=0.35
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l109 lab=AN}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l110 lab=AP}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l111 lab=SN}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l112 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 0 0 0 {name=M_latch_keep_n
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l113 lab=AN}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l114 lab=AP}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l115 lab=VIN}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l116 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 0 0 0 {name=M_core_down_n
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l117 lab=AN}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l118 lab=INN}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l119 lab=MN}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l120 lab=PW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 0 0 0 {name=M_footer_n
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 -30 0 0 {name=l121 lab=MN}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l122 lab=EP}
C {devices/lab_pin.sym} 4620 30 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l124 lab=PW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 0 0 0 {name=M_footer_start_n
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l125 lab=MN}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l126 lab=START}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l128 lab=PW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 0 0 0 {name=M_regen_n
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 -30 0 0 {name=l129 lab=MN}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l130 lab=OUTP}
C {devices/lab_pin.sym} 5020 30 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 5020 0 0 0 {name=l132 lab=PW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 0 0 0 {name=M_latch_down_n
L=0.35
W=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5220 -30 0 0 {name=l133 lab=AN}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l134 lab=AP}
C {devices/lab_pin.sym} 5220 30 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 5220 0 0 0 {name=l136 lab=PW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 0 0 0 {name=M_delay_n
L=1
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 30 0 0 {name=l137 lab=YN}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l138 lab=VDL}
C {devices/lab_pin.sym} 5420 -30 0 0 {name=l139 lab=HP}
C {devices/lab_pin.sym} 5420 0 0 0 {name=l140 lab=HP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 0 0 0 {name=M_delay_gate_n
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5620 30 0 0 {name=l141 lab=EN}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l142 lab=INN}
C {devices/lab_pin.sym} 5620 -30 0 0 {name=l143 lab=YN}
C {devices/lab_pin.sym} 5620 0 0 0 {name=l144 lab=HP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 0 0 0 {name=M_delay_reset_n
L=0.35
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5820 -30 0 0 {name=l145 lab=EN}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l146 lab=INN}
C {devices/lab_pin.sym} 5820 30 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 5820 0 0 0 {name=l148 lab=PW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 0 0 0 {name=M_block_n
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 30 0 0 {name=l149 lab=DN}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l150 lab=INP}
C {devices/lab_pin.sym} 6020 -30 0 0 {name=l151 lab=VIN}
C {devices/lab_pin.sym} 6020 0 0 0 {name=l152 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6200 0 0 0 {name=M_permit_n
L=0.35
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6220 -30 0 0 {name=l153 lab=DN}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l154 lab=EN}
C {devices/lab_pin.sym} 6220 30 0 0 {name=l155 lab=LP}
C {devices/lab_pin.sym} 6220 0 0 0 {name=l156 lab=LP}
C {devices/capa.sym} 6400 0 0 0 {name=C_bootstrap_high_n
m=1
value='cbootstrap'
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 6400 -30 0 0 {name=l157 lab=HN}
C {devices/lab_pin.sym} 6400 30 0 0 {name=l158 lab=AN}
C {devices/capa.sym} 6500 0 0 0 {name=C_bootstrap_low_n
m=1
value='cbootstrap'
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 6500 -30 0 0 {name=l159 lab=AN}
C {devices/lab_pin.sym} 6500 30 0 0 {name=l160 lab=LN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 300 0 0 {name=M_precharge_high_n
L=1
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 330 0 0 {name=l161 lab=HN}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l162 lab=INP}
C {devices/lab_pin.sym} 3420 270 0 0 {name=l163 lab=VIN}
C {devices/lab_pin.sym} 3420 300 0 0 {name=l164 lab=HN}
C {sky130_fd_pr/pfet_01v8.sym} 3600 300 0 0 {name=M_start_high_n
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l165 lab=HN}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l166 lab=HN}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l167 lab=VIN}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l168 lab=HN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 300 0 0 {name=M_precharge_low_n
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 270 0 0 {name=l169 lab=LN}
C {devices/lab_pin.sym} 3780 300 0 0 {name=l170 lab=INP}
C {devices/lab_pin.sym} 3820 330 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 3820 300 0 0 {name=l172 lab=LN}
C {sky130_fd_pr/pfet_01v8.sym} 4000 300 0 0 {name=M_start_low_n
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 330 0 0 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 4020 270 0 0 {name=l175 lab=LN}
C {devices/lab_pin.sym} 4020 300 0 0 {name=l176 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 300 0 0 {name=M_out_high_n
L=0.35
W=30
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 330 0 0 {name=l177 lab=QN}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l178 lab=AP}
C {devices/lab_pin.sym} 4220 270 0 0 {name=l179 lab=HN}
C {devices/lab_pin.sym} 4220 300 0 0 {name=l180 lab=HN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 300 0 0 {name=M_out_high_cut_n
L=0.35
W=30
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 330 0 0 {name=l181 lab=OUTN}
C {devices/lab_pin.sym} 4380 300 0 0 {name=l182 lab=OUTP}
C {devices/lab_pin.sym} 4420 270 0 0 {name=l183 lab=QN}
C {devices/lab_pin.sym} 4420 300 0 0 {name=l184 lab=HN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 300 0 0 {name=M_out_low_n
L=0.35
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 270 0 0 {name=l185 lab=OUTN}
C {devices/lab_pin.sym} 4580 300 0 0 {name=l186 lab=AP}
C {devices/lab_pin.sym} 4620 330 0 0 {name=l187 lab=LN}
C {devices/lab_pin.sym} 4620 300 0 0 {name=l188 lab=LN}
C {sky130_fd_pr/pfet_01v8.sym} 4800 300 0 0 {name=M_detect_n
L=0.5
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 330 0 0 {name=l189 lab=DET}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l190 lab=LP}
C {devices/lab_pin.sym} 4820 270 0 0 {name=l191 lab=HN}
C {devices/lab_pin.sym} 4820 300 0 0 {name=l192 lab=HN}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=VIN}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VDL}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=VSS}
C {devices/iopin.sym} -400 -50 0 0 {name=p8 lab=PW}
C {devices/iopin.sym} -400 0 0 0 {name=p9 lab=DET}
C {devices/iopin.sym} -400 50 0 0 {name=p10 lab=START}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=RUN}
C {devices/code.sym} 6600 -400 0 0 {name=marks only_toplevel=false value="* below_ground OUTP OUTN LP LN DP DN"}
