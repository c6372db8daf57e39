Flying-capacitor pair at its pump bias, small-signal capacitance and parasitics to VSS

Xpair X1 P1 X2 P2 VSS caparray_plvt_w5_l5_c8x8

* Flying nodes at VIN and phases at -VIN, the recharge half of the cycle, VIN 0.5 V.
* Only the source under test carries an AC signal; each other source reads a current.
vx1 X1 0 dc 0.5 ac 0
vp1 P1 0 dc -0.5 ac 0
vx2 X2 0 dc 0.5 ac 0
vp2 P2 0 dc -0.5 ac 0
vss VSS 0 dc 0

.control
let omega = 2 * pi * 1e6

alter @vx1[acmag] = 1
ac lin 1 1meg 1meg
let fly_c1_pf = abs(imag(i(vp1))) / omega * 1e12
let fly_x1_vss_ff = abs(imag(i(vss))) / omega * 1e15
print fly_c1_pf fly_x1_vss_ff
* each ac run opens a new plot, so the first capacitor is kept in a variable
set first = $&fly_c1_pf

alter @vx1[acmag] = 0
alter @vx2[acmag] = 1
ac lin 1 1meg 1meg
let fly_c2_pf = abs(imag(i(vp2))) / omega * 1e12
let fly_x2_vss_ff = abs(imag(i(vss))) / omega * 1e15
print fly_c2_pf fly_x2_vss_ff
let fly_mismatch_pct = 200 * abs(fly_c2_pf - $first) / (fly_c2_pf + $first)
print fly_mismatch_pct

alter @vx2[acmag] = 0
alter @vp1[acmag] = 1
ac lin 1 1meg 1meg
let fly_p1_vss_ff = abs(imag(i(vss))) / omega * 1e15
print fly_p1_vss_ff

alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac lin 1 1meg 1meg
let fly_p2_vss_ff = abs(imag(i(vss))) / omega * 1e15
print fly_p2_vss_ff

* The delivering half: both plates near VOUT, the pfet depleted
alter @vp2[acmag] = 0
alter @vx1[acmag] = 1
alter vx1 dc = 1.0
alter vp1 dc = 1.0
ac lin 1 1meg 1meg
let fly_c1_deliver_pf = abs(imag(i(vp1))) / omega * 1e12
print fly_c1_deliver_pf
.endc

.end
