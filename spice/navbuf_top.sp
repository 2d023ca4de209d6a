* navbuf_top: the drawn buffer with its programmable level

.subckt navbuf_top vdd vss en lvl0 lvl1 lvl2 vin vfb vout ibias
xcore vdd vss en vin fb vout ibias navbuf
* tap 0 is closed exactly while the foot is open, so the foot drives its gate
xlvl vdd vss vfb fb park foot sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 foot navbuf_lvl
xdec vdd vss en lvl0 lvl1 lvl2 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 foot park navbuf_lvl_dec
.ends navbuf_top
