* navbuf_top: the drawn buffer with its programmable level

.subckt navbuf_top vdd vss en lvl0 lvl1 lvl2 vin vfb vout ibias
xcore vdd vss en vin fb vout ibias navbuf
* tap 0 is closed exactly while the foot is open, so the foot drives its gate
xlvl vdd vss vfb fb park foot sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 foot navbuf_lvl
xdec vdd vss en lvl0 lvl1 lvl2 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 foot park navbuf_lvl_dec

* wires between the cells
* estimates until a top level is drawn, at 0.1 ff per um of narrow metal2 over the
* substrate: fb 80 um from tap 0 to the core's input pin, beside the core, vfb 100 um
* to the sense pin, and the decoder's outputs 150 um each
cwfb fb vss 8f
cwvfb vfb vss 10f
cwfoot foot vss 15f
cwpark park vss 15f
cwsel1 sel_n1 vss 15f
cwsel2 sel_n2 vss 15f
cwsel3 sel_n3 vss 15f
cwsel4 sel_n4 vss 15f
cwsel5 sel_n5 vss 15f
cwsel6 sel_n6 vss 15f
cwsel7 sel_n7 vss 15f
.ends navbuf_top
