One packet through an output switch
* pickup/sizing/spice.py fills in the fields and runs it.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @section
.temp @temperature
@mismatch
* ngspice picks a model bin by the whole W unless wnflag is 1; the kit's bins are fitted to one finger's W
.option method=gear wnflag=1

cnode node 0 @capacitance
vgate gate 0 dc @gate
vout vout 0 dc @vout
* the body on the flying node, the higher side while it delivers
xswitch node gate vout node sky130_fd_pr__@device @geometry l=@length

* Without uic the run starts from an operating point with the node held at its start, so the
* switch's own charges begin where they would be; uic adds a displacement spike into VOUT.
.ic v(node)=@start

.control
tran @step @duration 0 @step
* a source's current runs into its + node, so charge into VOUT reads positive
meas tran charge integ i(vout) from=0
* the last time point may fall a hair short of the stop time, so no measure names it
let last = length(time) - 1
let end = v(node)[last]
echo figure charge $&charge
echo figure end $&end
quit
.endc
.end
