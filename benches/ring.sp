Ring of two differential bootstrapped stages driving the design point's rectifier cells
* pickup/ring/bench.py fills in the fields and runs it; capacitors are ideal until the tiles exist.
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

Vin vin 0 pwl(0 0 @ramp @vin)
Vdl vdl 0 dc @vdl
Xring p1 n1 p2 n2 vin vdl 0 ring
Xcell1 p1 n1 vin vout cell
Xcell2 p2 n2 vin vout cell
* VOUT held at 1.0 V with the full load drawn from it
Vout vout 0 dc 1.0
Bload vout 0 i=5u

.control
set filetype=ascii
tran @step @stop 0 @step
meas tran vdl_current avg i(vdl) from=@settle
echo figure vdl_current $&vdl_current
write ring.raw v(p1) v(n1) v(p2) v(n2) i(vin)@well
quit
.endc
.end
