Candidate start devices for the ring stage at ss_cold, VIN 0.45 V
* ngspice -b benches/start_devices_ss_cold.sp; the figures are quoted in doc/ring.md
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -20
.option wnflag=1

* core pull-down as drawn, body on VSS, and in its own p-well with the body forward-biased to VIN
vin vin 0 0.45
vzero zero 0 0
vbody body 0 0.45
vdrain_plain drain_plain 0 0.45
vdrain_forward drain_forward 0 0.45
Xplain drain_plain vin 0 zero sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=11.6 ps=23.2
Xforward drain_forward vin 0 body sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=11.6 ps=23.2

* native 3.3 V nfet, W 1 um at its least L, with VIN and with 0 V on its gate
vdrain_native drain_native 0 0.45
vdrain_native_off drain_native_off 0 0.45
Xnative drain_native vin 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
Xnative_off drain_native_off zero 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5

.control
op
echo figure plain_on $&@m.xplain.msky130_fd_pr__nfet_01v8_lvt[id]
echo figure forward_on $&@m.xforward.msky130_fd_pr__nfet_01v8_lvt[id]
let body_current = -i(vbody)
echo figure forward_body_current $&body_current
echo figure native_on $&@m.xnative.msky130_fd_pr__nfet_03v3_nvt[id]
echo figure native_at_zero $&@m.xnative_off.msky130_fd_pr__nfet_03v3_nvt[id]
.endc
.end
