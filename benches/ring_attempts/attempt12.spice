* Attempt 12, tried and recorded in doc/ring.md; the bench includes it with --netlist
.subckt half in out a twin_a h l twin_in vin vdl
xmpd s vdl vin vin sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20
xmp1 a in s vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4
xmn1 a in 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2
cbh a h 'cbootstrap'
cbl a l 'cbootstrap'
xmhp h twin_in vin h sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xmhd h h vin h sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmlp l twin_in 0 l sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
xmld l 0 0 vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmp2 out twin_a h h sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4
xmn2 out twin_a l l sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2
xlp a twin_a vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
xln a twin_a 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35
.ends
.subckt stage in_p in_n out_p out_n vin vdl
xp in_p out_p ap an hp lp in_n vin vdl half
xn in_n out_n an ap hn ln in_p vin vdl half
.ends

.subckt ring P1 N1 P2 N2 VIN VDL VSS
Xstage1 N2 P2 P1 N1 VIN VDL stage
Xstage2 P1 N1 P2 N2 VIN VDL stage
.ends
