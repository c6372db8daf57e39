cap_mim_m3_2 stacked over cap_mim_m3_1, small-signal capacitance and parasitics to VSS

Xstack T B VSS caparray_stack_w5_l5_c16

vt T 0 dc 0.5 ac 1
vb B 0 dc 0 ac 0
vss VSS 0 dc 0

.control
let omega = 2 * pi * 1e6
ac lin 1 1meg 1meg
let stack_c_pf = abs(imag(i(vb))) / omega * 1e12
let stack_top_vss_ff = abs(imag(i(vss))) / omega * 1e15
print stack_c_pf stack_top_vss_ff

alter @vt[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 1meg 1meg
let stack_bottom_vss_ff = abs(imag(i(vss))) / omega * 1e15
print stack_bottom_vss_ff
.endc

.end
