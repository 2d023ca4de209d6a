* navbuf_bias: bias input diode, isolation switch and wake-up preset

.subckt navbuf_bias vdd vss ibias vbn en_b en_d

* input diode and its source switch
xmb ibias ibias sb vss sg13_lv_nmos w=2u l=1u ng=1
xsb sb en_d vss vss sg13_lv_nmos w=2u l=0.13u

* isolation between the diode and the mirror line
xin ibias en_d vbn vss sg13_lv_nmos w=1u l=0.13u
xip ibias en_b vbn vdd sg13_lv_pmos w=1u l=0.13u

* preset, held at vdd while parked and shared with vbn at wake-up
xpp pre en_d vdd vdd sg13_lv_pmos w=1u l=0.13u
xps pre en_b vbn vdd sg13_lv_pmos w=2u l=0.13u
xcp pre vss cap_cmim w=24u l=24u

* estimated wire load
xcwb vbn vss cparasitic c=30f
.ends navbuf_bias
