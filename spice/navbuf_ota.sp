* navbuf_ota: two-stage miller ota core, nmos input

.subckt navbuf_ota vdd vss vin vfb vout vbn en_b en_d nd n1

* input pair, vfb side on the diode
xm1a nd vfb tail vss sg13_lv_nmos w=13.5u l=0.3u ng=3
xm1b nd vfb tail vss sg13_lv_nmos w=13.5u l=0.3u ng=3
xm1c nd vfb tail vss sg13_lv_nmos w=13.5u l=0.3u ng=3
xm1d nd vfb tail vss sg13_lv_nmos w=13.5u l=0.3u ng=3
xm2a n1 vin tail vss sg13_lv_nmos w=13.5u l=0.3u ng=3
xm2b n1 vin tail vss sg13_lv_nmos w=13.5u l=0.3u ng=3
xm2c n1 vin tail vss sg13_lv_nmos w=13.5u l=0.3u ng=3
xm2d n1 vin tail vss sg13_lv_nmos w=13.5u l=0.3u ng=3

* mirror load
xm3 nd nd vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10
xm4 n1 nd vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10

* tail, with a foot switch
xm5 tail vbn foot vss sg13_lv_nmos w=12u l=1u ng=6
xsf foot en_d vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* second stage under the header
xmh hdr en_b vdd vdd sg13_lv_pmos w=150u l=0.5u ng=30
xm6 vout n1 hdr vdd sg13_lv_pmos w=288u l=0.15u ng=48
xm7 vout vbn vss vss sg13_lv_nmos w=92u l=1u ng=46

* compensation
xrz n1 nz vss rppd w=4u l=2u b=0
xcc nz vout cap_cmim w=40u l=40u

* estimated wire load
xcwn1 n1 vss cparasitic c=20f
xcwnd nd vss cparasitic c=10f
xcwt tail vss cparasitic c=10f
xcwo vout vss cparasitic c=50f
.ends navbuf_ota
