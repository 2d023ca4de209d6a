* navbuf_ota: two-stage miller ota core, nmos input

.subckt navbuf_ota vdd vss vin vfb vout vbn en_b en_d nd n1

* input pair
* short and narrow for a higher vgs, which buys drain margin at fs and 1.08 V
xm1a nd vfb tail vss sg13_lv_nmos w=6u l=1.1u ng=2
xm1b nd vfb tail vss sg13_lv_nmos w=6u l=1.1u ng=2
xm1c nd vfb tail vss sg13_lv_nmos w=6u l=1.1u ng=2
xm1d nd vfb tail vss sg13_lv_nmos w=6u l=1.1u ng=2
xm2a n1 vin tail vss sg13_lv_nmos w=6u l=1.1u ng=2
xm2b n1 vin tail vss sg13_lv_nmos w=6u l=1.1u ng=2
xm2c n1 vin tail vss sg13_lv_nmos w=6u l=1.1u ng=2
xm2d n1 vin tail vss sg13_lv_nmos w=6u l=1.1u ng=2

* mirror load
* weak inversion, vsg3 matches vsg6 plus the header drop so that nd follows n1
xm3 nd nd vdd vdd sg13_lv_pmos w=800u l=0.45u ng=160
xm4 n1 nd vdd vdd sg13_lv_pmos w=800u l=0.45u ng=160

* tail
* 32 bias units, about 300 ua, for gm1 at slow_hot against cc
xm5 tail vbn foot vss sg13_lv_nmos w=64u l=1u ng=32
* short foot switch, about 10 mV at 300 ua
xsf foot en_d vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* second stage
* the header degenerates m6, so its drop is held to 3 to 4 mV. leaks about 0.6 ua at fast_hot
xmh hdr en_b vdd vdd sg13_lv_pmos w=1200u l=0.5u ng=240
* weak inversion for the 180 mV above vout at 1.08 V, l=0.33u for output resistance
xm6 vout n1 hdr vdd sg13_lv_pmos w=2680u l=0.33u ng=536
* two stacked sets of 76 bias units, about 420 ua, cut the sink's output
* conductance, which with the string limits the second-stage gain
xm7a vout vbn sink vss sg13_lv_nmos w=152u l=1u ng=76
xm7b sink vbn vss vss sg13_lv_nmos w=152u l=1u ng=76

* compensation
* rz is about 0.7 kohm, above 1/gm6, so its left-half-plane zero sits near the
* output pole at 10 pF. longer moves its pole with c1 onto the crossover at ff,
* -40 C and res wcs, shorter costs ugb at slow_hot with res bcs
xrz n1 nz vss rppd w=4u l=10.5u b=0
* 3.6 pF, set with gm1 for 30 MHz at slow_hot and 55 deg at ff, -40 C, cap bcs
xcc nz vout cap_cmim w=49u l=49u

* estimated wire load
xcwn1 n1 vss cparasitic c=20f
xcwnd nd vss cparasitic c=10f
xcwt tail vss cparasitic c=10f
xcwo vout vss cparasitic c=50f
.ends navbuf_ota
