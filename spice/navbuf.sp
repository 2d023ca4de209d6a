* navbuf: power-gated unity-gain reference buffer

.subckt navbuf vdd vss en vin vfb vout ibias
xpd vdd vss en en_b en_d nd n1 vbn vout navbuf_pd
xbias vdd vss ibias vbn en_b en_d navbuf_bias
xota vdd vss vin vfb vout vbn en_b en_d nd n1 navbuf_ota
.ends navbuf
