.subckt guardring_ntap_w2p5_h1 WELL
.ends
