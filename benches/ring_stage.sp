One ring stage between two others, each driving a design-point rectifier cell
* pickup/sizing/stage.py fills in the fields and runs it; the measured stage is X2.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @section
.temp @temperature
.option method=gear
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

* the first stage's inputs are ideal boosted phases; the stages and the cells have supplies of their own
Vring vin 0 pwl(0 0 @ramp @vin)
Vstage vin_stage 0 pwl(0 0 @ramp @vin)
Vrectifier vin_cells 0 pwl(0 0 @ramp @vin)
Vdl vdl 0 dc 0
Vin_p in_p 0 pulse(@low @high @delay @edge @edge @width @period)
Vin_n in_n 0 pulse(@high @low @delay @edge @edge @width @period)
* every stage runs as after the start path's release: p-well and START at VSS, DET and RUN at VIN
X1 in_p in_n p1 n1 vin vdl 0 0 vin 0 vin ring_stage
X2 p1 n1 p2 n2 vin_stage vdl 0 0 vin_stage 0 vin_stage ring_stage
X3 p2 n2 p3 n3 vin vdl 0 0 vin 0 vin ring_stage
Xcell1 p1 n1 vin_cells vout cell
Xcell2 p2 n2 vin_cells vout_measured cell
Xcell3 p3 n3 vin_cells vout cell
* the measured stage's cell delivers into a source of its own
Vout vout 0 dc @vout
Vmeasured vout_measured 0 dc @vout

.control
tran @step @stop 0 @step
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stage.data v(p1) v(n1) v(p2) v(n2) v(x2.ap) v(x2.an) v(x2.hp) v(x2.hn) v(x2.lp) v(x2.ln) v(xcell2.x1) v(xcell2.x2) i(vstage) i(vrectifier) i(vmeasured)
quit
.endc
.end
