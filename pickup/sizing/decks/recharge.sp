One recharge half-cycle through an output switch that should be off
* pickup/sizing/spice.py fills in the fields and runs it.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @section
.temp @temperature
@mismatch
* ngspice picks a model bin by the whole W unless wnflag is 1; the kit's bins are fitted to one finger's W
.option method=gear wnflag=1

* the flying node held at VIN while its input switch recharges it
vnode node 0 dc @vin
vgate gate 0 dc @gate
vout vout 0 dc @vout
xswitch node gate vout vout sky130_fd_pr__@device @geometry l=@length

.control
tran @step @duration 0 @step
* current out of VOUT's + node, into the switch and on to the node
let reverse = -i(vout)
meas tran charge integ reverse from=0
echo figure charge $&charge
quit
.endc
.end
