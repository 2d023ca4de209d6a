* navbuf_string: 10 kohm rppd string dac load

.subckt navbuf_string top vss
* 16 segments of 625 ohm, about 2.4 squares plus the heads
xr1 top tap15 vss rppd w=2u l=4.565u b=0
xr2 tap15 tap14 vss rppd w=2u l=4.565u b=0
xr3 tap14 tap13 vss rppd w=2u l=4.565u b=0
xr4 tap13 tap12 vss rppd w=2u l=4.565u b=0
xr5 tap12 tap11 vss rppd w=2u l=4.565u b=0
xr6 tap11 tap10 vss rppd w=2u l=4.565u b=0
xr7 tap10 tap9 vss rppd w=2u l=4.565u b=0
xr8 tap9 tap8 vss rppd w=2u l=4.565u b=0
xr9 tap8 tap7 vss rppd w=2u l=4.565u b=0
xr10 tap7 tap6 vss rppd w=2u l=4.565u b=0
xr11 tap6 tap5 vss rppd w=2u l=4.565u b=0
xr12 tap5 tap4 vss rppd w=2u l=4.565u b=0
xr13 tap4 tap3 vss rppd w=2u l=4.565u b=0
xr14 tap3 tap2 vss rppd w=2u l=4.565u b=0
xr15 tap2 tap1 vss rppd w=2u l=4.565u b=0
xr16 tap1 vss vss rppd w=2u l=4.565u b=0
.ends navbuf_string
