* navbuf_ota: two-stage miller ota core, nmos input

.subckt navbuf_ota vdd vss vin vfb vout vbn en_b en_d nd n1

* input pair
* moderate inversion, vgs - vth 0.12 to 0.18 V and gm/id 9 to 14 across the
* corners. 0.7 um keeps vth at 0.23 to 0.31 V for drain margin at fs and 1.08 V
xm1a nd vfb tail vss sg13_lv_nmos w=7.5u l=0.7u ng=2
xm1b nd vfb tail vss sg13_lv_nmos w=7.5u l=0.7u ng=2
xm1c nd vfb tail vss sg13_lv_nmos w=7.5u l=0.7u ng=2
xm1d nd vfb tail vss sg13_lv_nmos w=7.5u l=0.7u ng=2
xm2a n1 vin tail vss sg13_lv_nmos w=7.5u l=0.7u ng=2
xm2b n1 vin tail vss sg13_lv_nmos w=7.5u l=0.7u ng=2
xm2c n1 vin tail vss sg13_lv_nmos w=7.5u l=0.7u ng=2
xm2d n1 vin tail vss sg13_lv_nmos w=7.5u l=0.7u ng=2

* mirror load
* weak inversion, vsg3 near vsg6 plus the header drop so that nd follows n1
xm3 nd nd vdd vdd sg13_lv_pmos w=1000u l=0.4u ng=100
xm4 n1 nd vdd vdd sg13_lv_pmos w=1000u l=0.4u ng=100

* tail
* 34 bias units, about 320 ua, for gm1 at slow_hot against cc
xm5 tail vbn foot vss sg13_lv_nmos w=68u l=1u ng=34
* short foot switch, about 10 mV at 300 ua
xsf foot en_d vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* mirror bleeders
* one bias unit on nd keeps the mirror at about 10 ua while m1 is off during
* the wake-up slew, so nd waits near its level instead of at vdd and m4
* catches n1 as vout reaches vin. the unit on n1 balances it. both sit on the
* foot switch, since a 1 um nmos with vdd across it leaks 80 nA at fast_hot
xbl1 nd vbn foot vss sg13_lv_nmos w=2u l=1u
xbl2 n1 vbn foot vss sg13_lv_nmos w=2u l=1u

* second stage
* the header degenerates m6, so its drop is held to 3 to 4 mV. leaks about 0.6 ua at fast_hot
xmh hdr en_b vdd vdd sg13_lv_pmos w=1200u l=0.5u ng=96
* weak inversion for the 180 mV above vout at 1.08 V. wide, so that vsg6 leaves
* m2 its drain margin and gm6 pushes the output pole above the crossover
xm6 vout n1 hdr vdd sg13_lv_pmos w=4280u l=0.3u ng=400
* sink, 38 bias units under a cascode, about 435 ua. the cascode keeps vout's
* swing off vbn and puts less gate on the bias line than stacked sets did, and
* its output resistance adds about 0.7 dB of loop gain at 1.08 V and 105 C.
* its gate on en_d turns it off while parked, since with its gate at vdd it
* leaks about 60 nA at fast_hot
xm7a vout en_d sink vss sg13_lv_nmos w=80u l=0.3u ng=8
xm7b sink vbn vss vss sg13_lv_nmos w=76u l=1u ng=38

* compensation
* rz is about 0.5 kohm, 5 to 10 times 1/gm6, so its left-half-plane zero sits
* near the output pole at 10 pF. 8 um gave the most phase margin of 3 to 12 um at
* ff, -40 C and res wcs, where its pole with c1 nears the crossover
xrz n1 nz vss rppd w=4u l=8u b=0
* 4.5 pF, set with gm1 for 30 MHz at slow_hot and 55 deg at ff, -40 C, cap bcs
xcc nz vout cap_cmim w=54.6u l=54.6u

.ends navbuf_ota
