* navbuf_pd: enable buffer and park switches

.subckt navbuf_pd vdd vss en en_b en_d nd n1 vbn vout

* enable buffer
* en_b drives the header gate, about 1 ns at slow_cold
xi1n en_b en vss vss sg13_lv_nmos w=4u l=0.13u
* disabling edge into the header gate
xi1p en_b en vdd vdd sg13_lv_pmos w=6u l=0.13u
* en_d carries switch gates and the sink's cascode
xi2n en_d en_b vss vss sg13_lv_nmos w=1u l=0.13u
* small, since it leaks while parked
xi2p en_d en_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* park switches
* mirror diode node, no dc load
xpnd nd en_d vdd vdd sg13_lv_pmos w=1u l=0.13u
* pulls n1 up to turn m6 off
xpn1 n1 en_d vdd vdd sg13_lv_pmos w=2u l=0.13u
* discharges the mirror line, the gates of m5 and m7b
xpbn vbn en_b vss vss sg13_lv_nmos w=1u l=0.13u
* vout clamp, holds the header leakage
xpo vout en_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends navbuf_pd
