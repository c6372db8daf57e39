* Attempt 21, tried and recorded in doc/ring.md; the bench includes it with --netlist
* attempt 19 with the boost hold: regular-threshold start devices, 1 um long high-rail precharges and each output's high side behind a device gated by the twin's phase
.subckt ring_stage INP INN OUTP OUTN VIN VDL VSS PW DET START RUN
XM_header_p SP DP VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1
XM_header_start_p SP RUN VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1
XM_core_up_p AP INP SP VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1
XM_latch_up_p AP AN SP VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1
XM_latch_keep_p AP AN VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XM_core_down_p AP INP MP PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_footer_p MP EN VSS PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_footer_start_p MP START VSS PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_regen_p MP OUTN VSS PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_latch_down_p AP AN VSS PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=1
XM_delay_p YP VDL HN HN sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1
XM_delay_gate_p EP INP YP HN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XM_delay_reset_p EP INP VSS PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM_block_p DP INN VIN VIN sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1
XM_permit_p DP EP LN LN sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1
C_bootstrap_high_p HP AP 'cbootstrap'
C_bootstrap_low_p AP LP 'cbootstrap'
XM_precharge_high_p HP INN VIN HP sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1
XM_start_high_p HP HP VIN HP sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XM_precharge_low_p LP INN VSS LP sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_start_low_p VSS VSS LP VIN sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XM_out_high_p QP AN HP HP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=1
XM_out_high_cut_p OUTP OUTN QP HP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=1
XM_out_low_p OUTP AN LP LP sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_detect_p DET LN HP HP sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
XM_header_n SN DN VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1
XM_header_start_n SN RUN VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1
XM_core_up_n AN INN SN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1
XM_latch_up_n AN AP SN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1
XM_latch_keep_n AN AP VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XM_core_down_n AN INN MN PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_footer_n MN EP VSS PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_footer_start_n MN START VSS PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_regen_n MN OUTP VSS PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_latch_down_n AN AP VSS PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=1
XM_delay_n YN VDL HP HP sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1
XM_delay_gate_n EN INN YN HP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XM_delay_reset_n EN INN VSS PW sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM_block_n DN INP VIN VIN sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1
XM_permit_n DN EN LP LP sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1
C_bootstrap_high_n HN AN 'cbootstrap'
C_bootstrap_low_n AN LN 'cbootstrap'
XM_precharge_high_n HN INP VIN HN sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1
XM_start_high_n HN HN VIN HN sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XM_precharge_low_n LN INP VSS LN sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_start_low_n VSS VSS LN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XM_out_high_n QN AP HN HN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=1
XM_out_high_cut_n OUTN OUTP QN HN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=1
XM_out_low_n OUTN AP LN LN sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1
XM_detect_n DET LP HN HN sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
.ends
.subckt ring P1 N1 P2 N2 VIN VDL VSS
X_stage1 N2 P2 P1 N1 VIN VDL VSS PW DET START RUN ring_stage
X_stage2 P1 N1 P2 N2 VIN VDL VSS PW DET START RUN ring_stage
XM_bias_switch PWT DET VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XM_bias_upper PW PW PWT PWT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1
XM_bias_lower PWM PWM PW PW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1
XM_bias_lowest VSS VSS PWM PWM sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1
XM_release PW DET VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
XM_start_up START DET VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XM_start_down START DET VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM_run_up RUN START VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
XM_run_down RUN START VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
XM_detect_hold DET START VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1
XM_detect_cap VSS DET VSS VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=5 nf=1
XM_vdl_pull_down_1 VDL VIN VDL_1 VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1
XM_vdl_pull_down_2 VDL_1 VIN VDL_2 VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1
XM_vdl_pull_down_3 VDL_2 VIN VDL_3 VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1
XM_vdl_pull_down_4 VDL_3 VIN VDL_4 VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1
XM_vdl_pull_down_5 VDL_4 VIN VSS VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1
.ends
