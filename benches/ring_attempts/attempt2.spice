* Attempt 2, tried and recorded in doc/ring.md; the bench includes it with --netlist
.subckt half in out a twin_a h twin_h l twin_l vin vdl
xmpd s1 vdl vin vin sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35
xmp1 a in s1 vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
xmn1 a in 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
cbh a h 'cbootstrap'
cbl a l 'cbootstrap'
xmhx vin twin_h h 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
xmhd h h vin h sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xmlx l twin_l 0 vin sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xmld 0 0 l vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xmp2 out twin_a h h sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
xmn2 out twin_a l l sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
xlp a twin_a vin vin sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xln a twin_a 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends
.subckt stage in_p in_n out_p out_n vin vdl
xp in_p out_p ap an hp hn lp ln vin vdl half
xn in_n out_n an ap hn hp ln lp vin vdl half
.ends

.subckt ring P1 N1 P2 N2 VIN VDL VSS
Xstage1 N2 P2 P1 N1 VIN VDL stage
Xstage2 P1 N1 P2 N2 VIN VDL stage
.ends
