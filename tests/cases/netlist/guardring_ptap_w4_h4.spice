.subckt guardring_ptap_w4_h4 B
.ends
