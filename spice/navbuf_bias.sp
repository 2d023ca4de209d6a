* navbuf_bias: bias input diode, isolation switch and wake-up preset

.subckt navbuf_bias vdd vss ibias vbn en_b en_d

* input diode and its source switch
* one finger of the m5 and m7 mirrors
xmb ibias ibias sb vss sg13_lv_nmos w=2u l=1u ng=1
* short for low leakage with the pin at vdd, a few mV of drop at 10 ua
xsb sb en_d vss vss sg13_lv_nmos w=2u l=0.13u

* isolation between the diode and the mirror line
* the switch passes 0.4 to 0.6 V, where 0.13 um devices of both types stay
* off at slow_cold, so both halves are longer than minimum for a lower threshold
* 0.2 um nmos passes the low half, under 5 kohm at 0.5 V
xin ibias en_d vbn vss sg13_lv_nmos w=4u l=0.2u
* 0.3 um pmos passes the high half and leaks little
xip ibias en_b vbn vdd sg13_lv_pmos w=8u l=0.3u

* wake-up preset
* the preset hangs on the diode node, which the outside source parks at vdd,
* and is shared with vbn through the isolation switch at the rising edge
* the mirror line carries 75 units of gate, and 16 um lands vbn within 5% of its
* level 30 ns after the edge at every corner (low at 1.08 V, high at 1.32 V).
* 14 um shortens the settling tail at ff, 1.32 V, 105 C with passives at wcs,
* but wakes later at fast_cold_wcs, where the model then misses its 15%
xcp ibias vss cap_cmim w=16u l=16u

.ends navbuf_bias
