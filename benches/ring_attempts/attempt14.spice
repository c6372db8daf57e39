* Attempt 14, tried and recorded in doc/ring.md; the bench includes it with --netlist
* the first stage, unchanged
.subckt ring P1 N1 P2 N2 VIN VDL VSS
X_stage1 N2 P2 P1 N1 VIN VDL VSS ring_stage
X_stage2 P1 N1 P2 N2 VIN VDL VSS ring_stage
XM_vdl_pull_down_1 VDL VIN VDL_1 VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 m=1
XM_vdl_pull_down_2 VDL_1 VIN VDL_2 VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 m=1
XM_vdl_pull_down_3 VDL_2 VIN VDL_3 VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 m=1
XM_vdl_pull_down_4 VDL_3 VIN VDL_4 VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 m=1
XM_vdl_pull_down_5 VDL_4 VIN VSS VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 m=1

* below_ground P1 N1 P2 N2

.ends

* expanding   symbol:  ring_stage.sym # of pins=7
.subckt ring_stage INP INN OUTP OUTN VIN VDL VSS
XM_delay_p SP VDL VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=200 nf=20 m=1
XM_core_up_p AP INP SP VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 m=1
XM_core_down_p AP INP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2 m=1
XM_latch_up_p AP AN SP VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=1 m=1
XM_latch_down_p AP AN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=60 nf=1 m=1
C_bootstrap_high_p HP AP 'cbootstrap' m=1
C_bootstrap_low_p AP LP 'cbootstrap' m=1
XM_precharge_high_p HP INN VIN HP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 m=1
XM_start_high_p HP HP VIN HP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XM_precharge_low_p LP INN VSS LP sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 m=1
XM_start_low_p VSS VSS LP VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XM_out_high_p OUTP AN HP HP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 m=1
XM_out_low_p OUTP AN LP LP sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2 m=1
XM_delay_n SN VDL VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=200 nf=20 m=1
XM_core_up_n AN INN SN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 m=1
XM_core_down_n AN INN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2 m=1
XM_latch_up_n AN AP SN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=1 m=1
XM_latch_down_n AN AP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=60 nf=1 m=1
C_bootstrap_high_n HN AN 'cbootstrap' m=1
C_bootstrap_low_n AN LN 'cbootstrap' m=1
XM_precharge_high_n HN INP VIN HN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 m=1
XM_start_high_n HN HN VIN HN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XM_precharge_low_n LN INP VSS LN sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 m=1
XM_start_low_n VSS VSS LN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
XM_out_high_n OUTN AP HN HN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 m=1
XM_out_low_n OUTN AP LN LN sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2 m=1

* below_ground OUTP OUTN LP LN

.ends

