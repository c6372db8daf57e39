Ring of two differential bootstrapped stages slowed through VDL, with the rectifier's input switches on a VIN source of their own
* pickup/ring/currents.py fills in the fields and runs it; capacitors are ideal until the tiles exist.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @section
.temp @temperature
.option method=gear wnflag=1
.param cbootstrap=@bootstrap
.include @netlist

* one flying node with its input switch, output switch and well selector
.subckt side phase node input_gate output_gate well vin vout
C_flying phase node @flying
C_node node 0 @node
Xinput vin input_gate node 0 sky130_fd_pr__@input_device @input_geometry l=@length
Xoutput node output_gate vout well sky130_fd_pr__@output_device @output_geometry l=@length
Xwell_node node vout well well sky130_fd_pr__@output_device @single_geometry l=@length
Xwell_output vout node well well sky130_fd_pr__@output_device @single_geometry l=@length
.ends

* a rectifier cell, both switches' gates coupled from the opposite phase and clamped
.subckt cell phase phase_bar vin vout
Xside1 phase x1 gi1 go1 w1 vin vout side
Xside2 phase_bar x2 gi2 go2 w2 vin vout side
C_phase1 phase 0 @phase
C_phase2 phase_bar 0 @phase
C_output_coupling1 phase_bar go1 @output_coupling
C_output_coupling2 phase go2 @output_coupling
Xoutput_clamp1 vout go2 go1 vout sky130_fd_pr__pfet_01v8_lvt @single_geometry l=@length
Xoutput_clamp2 vout go1 go2 vout sky130_fd_pr__pfet_01v8_lvt @single_geometry l=@length
C_input_coupling1 phase_bar gi1 @input_coupling
C_input_coupling2 phase gi2 @input_coupling
Xinput_clamp1 vin gi2 gi1 0 sky130_fd_pr__nfet_01v8_lvt @single_geometry l=@length
Xinput_clamp2 vin gi1 gi2 0 sky130_fd_pr__nfet_01v8_lvt @single_geometry l=@length
.ends

* the ring and the cells' input switches on two sources of one voltage
Vin vin 0 pwl(0 0 @ramp @vin)
Vin_switches vin_switches 0 pwl(0 0 @ramp @vin)
* VDL holds 0 V while the ring starts, then moves to the run's value
Vdl vdl 0 pwl(0 0 @hold 0 @moved @vdl)
Xring p1 n1 p2 n2 vin vdl 0 ring
Xcell1 p1 n1 vin_switches vout cell
Xcell2 p2 n2 vin_switches vout cell
* VOUT held at 1.0 V, taking whatever the cells deliver
Vout vout 0 dc 1.0

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
tran @step @stop 0 @step
* ngspice's own means over the same span as the file, against which the tool checks its reading
meas tran ring_mean avg i(vin) from=@moved to=@stop
echo figure ring_mean $&ring_mean
meas tran switches_mean avg i(vin_switches) from=@moved to=@stop
echo figure switches_mean $&switches_mean
meas tran delivered_mean avg i(vout) from=@moved to=@stop
echo figure delivered_mean $&delivered_mean
wrdata currents.txt v(p1) v(n1) v(p2) v(n2) i(vin) i(vin_switches) i(vout) i(vdl)
quit
.endc
.end
