* Attempt 11, tried and recorded in doc/ring.md; the bench includes it with --netlist
.subckt half_a in out a h l twin_out vin vdl
xmpd s vdl vin vin sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35
xmp1 a in s vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
xmn1 a in 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
cbh a h 'cbootstrap'
cbl a l 'cbootstrap'
xmhp h out vin h sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xmhd h h vin h sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmlp l twin_out 0 vin sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xmld l 0 0 vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmp2 out twin_out h h sky130_fd_pr__pfet_01v8_lvt w=21.0 l=0.35
xmn2 out twin_out l l sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
.ends

.subckt half_b in out a h l twin_out vin vdl
xmpd s vdl vin vin sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35
xmp1 a in s vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
xmn1 a in 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
cbh a h 'cbootstrap'
cbl a l 'cbootstrap'
xmhp h out vin h sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xmhd h h vin h sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmlp l twin_out 0 vin sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xmld l 0 0 vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmp2 out twin_out h h sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
xmn2 out twin_out l l sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
.ends

.subckt stage in_p in_n out_p out_n vin vdl
xp in_p out_p ap hp lp out_n vin vdl half_a
xn in_n out_n an hn ln out_p vin vdl half_b
.ends

.subckt ring P1 N1 P2 N2 VIN VDL VSS
Xstage1 N2 P2 P1 N1 VIN VDL stage
Xstage2 P1 N1 P2 N2 VIN VDL stage
.ends
