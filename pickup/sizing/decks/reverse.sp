Current through an output switch at one bias
* pickup/sizing/spice.py fills in the fields and runs it.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @section
.temp @temperature
@mismatch

vnode node 0 dc @node
vgate gate 0 dc @gate
vbody body 0 dc @body
vout vout 0 dc @vout
xswitch node gate vout body sky130_fd_pr__@device @geometry l=@length

.control
op
* current out of VOUT's + node, into the switch and on to the node
let current = -i(vout)
echo figure current $&current
quit
.endc
.end
