MIM capacitance per um2 of footprint, alone and stacked
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* The MIM moves only in the ll and hh sections. ss and ff load the same capacitor parameters as tt.

* m3_1 alone
isource_m3_1 0 plate_m3_1 dc 1u
xcap_m3_1 plate_m3_1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* m3_2 alone
isource_m3_2 0 plate_m3_2 dc 1u
xcap_m3_2 plate_m3_2 0 sky130_fd_pr__cap_mim_m3_2 w=10 l=10

* Stack sharing met4
isource_stack 0 plate_stack dc 1u
xstack_m3_1 plate_stack 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xstack_m3_2 0 plate_stack sky130_fd_pr__cap_mim_m3_2 w=10 l=10

* The plates have no DC path, so the run starts from zero charge instead of an operating point.
.tran 0.1n 600n uic

* Charge time from 0.6 V to 1.1 V
.meas tran time_m3_1 trig v(plate_m3_1) val=0.6 rise=1 targ v(plate_m3_1) val=1.1 rise=1
.meas tran time_m3_2 trig v(plate_m3_2) val=0.6 rise=1 targ v(plate_m3_2) val=1.1 rise=1
.meas tran time_stack trig v(plate_stack) val=0.6 rise=1 targ v(plate_stack) val=1.1 rise=1

* Density in fF/um2 over a 100 um2 footprint
.meas tran density_m3_1 param='1u*time_m3_1/0.5/100*1e15'
.meas tran density_m3_2 param='1u*time_m3_2/0.5/100*1e15'
.meas tran density_stack param='1u*time_stack/0.5/100*1e15'

.end
