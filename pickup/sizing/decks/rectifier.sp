Rectifier cells on ideal phases, sharing VIN and VOUT
* pickup/sizing/spice.py fills in the fields, writes the phase sources and cells, and runs it.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @section
.temp @temperature
@mismatch
* ngspice picks a model bin by the whole W unless wnflag is 1; the kit's bins are fitted to one finger's W
.option method=gear wnflag=1

* The switches have the layout's 2 um fingers; the clamps and well selectors are single 1 um devices.
* Each geometry field holds w, nf and the junctions' areas and perimeters.

* one flying node with its input switch, output switch and well selector
.subckt side phase node input_gate output_gate well vin vout
cflying phase node @cf
cparasitic node 0 @cx
xinput vin input_gate node 0 sky130_fd_pr__@input_device @input_geometry l=@length
xoutput node output_gate vout well sky130_fd_pr__@output_device @output_geometry l=@length
xwell_node node vout well well sky130_fd_pr__@output_device @single_geometry l=@length
xwell_output vout node well well sky130_fd_pr__@output_device @single_geometry l=@length
.ends

* output gates coupled from the opposite phase and clamped at VOUT
.subckt output_gates phase phase_bar gate1 gate2 vout
ccouple1 phase_bar gate1 @cgo
ccouple2 phase gate2 @cgo
xclamp1 vout gate2 gate1 vout sky130_fd_pr__pfet_01v8_lvt @single_geometry l=@length
xclamp2 vout gate1 gate2 vout sky130_fd_pr__pfet_01v8_lvt @single_geometry l=@length
.ends

* input gates coupled from the opposite phase and clamped at VIN
.subckt input_gates phase phase_bar gate1 gate2 vin
ccouple1 phase_bar gate1 @cgi
ccouple2 phase gate2 @cgi
xclamp1 vin gate2 gate1 0 sky130_fd_pr__nfet_01v8_lvt @single_geometry l=@length
xclamp2 vin gate1 gate2 0 sky130_fd_pr__nfet_01v8_lvt @single_geometry l=@length
.ends

* each input switch gated by the other flying node; the input phases are not used
.subckt cell_cross phase phase_bar input_phase input_phase_bar vin vout
xside1 phase x1 x2 go1 w1 vin vout side
xside2 phase_bar x2 x1 go2 w2 vin vout side
xoutput_gates phase phase_bar go1 go2 vout output_gates
.ends

* input switches gated from the input phases, the cell's own or its neighbour's
.subckt cell_coupled phase phase_bar input_phase input_phase_bar vin vout
xside1 phase x1 gi1 go1 w1 vin vout side
xside2 phase_bar x2 gi2 go2 w2 vin vout side
xoutput_gates phase phase_bar go1 go2 vout output_gates
xinput_gates input_phase input_phase_bar gi1 gi2 vin input_gates
.ends

vin vin 0 dc @vin
cout vout 0 @cout
* the load fades out below 0.1 V so that a start from 0 V does not pull VOUT negative
bload vout 0 i = @iload * min(1, max(0, v(vout)) / 0.1)

@cells

@initial

.control
tran @step @stop 0 @step uic
* the last time point may fall a hair short of the stop time, so no measure names it
let last = length(time) - 1
let vout_end = v(vout)[last]
meas tran vout_mean avg v(vout) from=@window
meas tran vout_peak_to_peak pp v(vout) from=@window
echo figure vout_end $&vout_end
echo figure vout_mean $&vout_mean
echo figure vout_peak_to_peak $&vout_peak_to_peak
@figures
quit
.endc
.end
