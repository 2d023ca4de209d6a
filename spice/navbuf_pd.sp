* navbuf_pd: enable buffer and park switches

.subckt navbuf_pd vdd vss en en_b en_d nd n1 vbn vout

* enable buffer
xi1n en_b en vss vss sg13_lv_nmos w=1u l=0.13u
xi1p en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2n en_d en_b vss vss sg13_lv_nmos w=2u l=0.13u
xi2p en_d en_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* park switches
xpnd nd en_d vdd vdd sg13_lv_pmos w=1u l=0.13u
xpn1 n1 en_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xpbn vbn en_b vss vss sg13_lv_nmos w=1u l=0.13u
xpo vout en_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends navbuf_pd
