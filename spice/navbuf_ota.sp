* navbuf_ota: two-stage miller ota core, nmos input

.subckt navbuf_ota vdd vss vin vfb vout vbn en_b en_d nd n1

* input pair
* four instances a side for the common-centroid layout, 62 um2 a side
* l=1.3u for output resistance, since m2's gds sets the first-stage gain
xm1a nd vfb tail vss sg13_lv_nmos w=12u l=1.3u ng=2
xm1b nd vfb tail vss sg13_lv_nmos w=12u l=1.3u ng=2
xm1c nd vfb tail vss sg13_lv_nmos w=12u l=1.3u ng=2
xm1d nd vfb tail vss sg13_lv_nmos w=12u l=1.3u ng=2
xm2a n1 vin tail vss sg13_lv_nmos w=12u l=1.3u ng=2
xm2b n1 vin tail vss sg13_lv_nmos w=12u l=1.3u ng=2
xm2c n1 vin tail vss sg13_lv_nmos w=12u l=1.3u ng=2
xm2d n1 vin tail vss sg13_lv_nmos w=12u l=1.3u ng=2

* mirror load
* w/l 1200 keeps 90 ua in weak inversion, so vsg3 stays low and nd high for m1
xm3 nd nd vdd vdd sg13_lv_pmos w=600u l=0.5u ng=120
xm4 n1 nd vdd vdd sg13_lv_pmos w=600u l=0.5u ng=120

* tail
* 20 bias units for 200 ua, which gm1 needs for 30 MHz at slow_hot against cc
xm5 tail vbn foot vss sg13_lv_nmos w=40u l=1u ng=20
* short foot switch, under 10 mV at 200 ua
xsf foot en_d vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* second stage
* long and wide header, 6 to 8 mV drop, leaks about 0.28 ua at fast_hot
xmh hdr en_b vdd vdd sg13_lv_pmos w=600u l=0.5u ng=120
* weak inversion at l=0.3u, so vsg6 plus the header drop matches vsg3 (n1 = nd)
* and vdsat6 fits in the 180 mV left above vout at 1.08 V
xm6 vout n1 hdr vdd sg13_lv_pmos w=2800u l=0.3u ng=560
* 33 bias units, about 390 ua, sets gm6 for the second pole at 10 pF
xm7 vout vbn vss vss sg13_lv_nmos w=66u l=1u ng=33

* compensation
* rz is about 0.8 kohm, well above 1/gm6, so its left-half-plane zero sits near
* the output pole at 10 pF. a larger rz brings its pole with c1 (2.5 to 2.9 pF of
* m6) down onto the crossover at ff and -40 C, and a smaller one costs ugb at slow_hot
xrz n1 nz vss rppd w=4u l=12u b=0
* 3.6 pF, set with gm1 for 30 MHz at slow_hot and 55 deg at ff, -40 C, cap bcs
xcc nz vout cap_cmim w=49u l=49u

* estimated wire load
xcwn1 n1 vss cparasitic c=20f
xcwnd nd vss cparasitic c=10f
xcwt tail vss cparasitic c=10f
xcwo vout vss cparasitic c=50f
.ends navbuf_ota
