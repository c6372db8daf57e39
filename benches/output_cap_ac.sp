Output-capacitor array at its pump bias, small-signal capacitance

Xcout VOUT VSS caparray_nlvt_w10_l10_c49

* VOUT at its regulated 1.0 V, and VSS through a 0 V source whose current we read
vout VOUT 0 dc 1.0 ac 1
vss VSS 0 dc 0

.control
ac lin 1 1meg 1meg
let cout_pf = abs(imag(i(vss))) / (2 * pi * 1e6) * 1e12
print cout_pf
.endc

.end
