Input pairs' source voltage at the lowest VOUT

Xpair INA INB DA DB TAIL B diffpair_plvt_w3_l2_f8
Xsmall INA INB SDA SDB STAIL B diffpair_plvt_w2_l2_f4

* Inputs at VREF
vina INA 0 0.5
vinb INB 0 0.5

* Wells and tails at the lowest VOUT, with the amplifier's least bias all in the tail
* An ideal tail source keeps its current above 0.92 V too, so a figure over 0.92 V means a real tail would starve.
vbody B 0 0.92
vsupply supply 0 0.92
itail supply TAIL dc 10n
ismall supply STAIL dc 10n

* Mirror load stand-in
vda DA 0 0.2
vdb DB 0 0.2
vsda SDA 0 0.2
vsdb SDB 0 0.2

.control
op
let tail_v = v(TAIL)
let small_tail_v = v(STAIL)
print tail_v
print small_tail_v
.endc

.end
