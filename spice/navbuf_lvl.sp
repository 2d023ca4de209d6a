* navbuf_lvl: feedback string, tap switches and park of the programmable level

.subckt navbuf_lvl vdd vss vfb fb park sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 foot

* string
* 63 units of 474 ohm, about 30 kohm, so that code 7 draws 30 ua at 0.9 V within the
* power row. tap k sits at 56/(56+k) of the string from its foot. the bottom is 56
* equal units and each upper segment is one bar cut to its share, 0.90 to 1.11 units,
* its length (r - 35 ohm of heads) / 129.2 ohm per um at w = 2 um
xs1 vfb tap1 vss rppd w=2u l=3.785u b=0
xs2 tap1 tap2 vss rppd w=2u l=3.645u b=0
xs3 tap2 tap3 vss rppd w=2u l=3.515u b=0
xs4 tap3 tap4 vss rppd w=2u l=3.39u b=0
xs5 tap4 tap5 vss rppd w=2u l=3.27u b=0
xs6 tap5 tap6 vss rppd w=2u l=3.155u b=0
xs7 tap6 tap7 vss rppd w=2u l=3.045u b=0
xu1 tap7 u1 vss rppd w=2u l=3.4u b=0
xu2 u1 u2 vss rppd w=2u l=3.4u b=0
xu3 u2 u3 vss rppd w=2u l=3.4u b=0
xu4 u3 u4 vss rppd w=2u l=3.4u b=0
xu5 u4 u5 vss rppd w=2u l=3.4u b=0
xu6 u5 u6 vss rppd w=2u l=3.4u b=0
xu7 u6 u7 vss rppd w=2u l=3.4u b=0
xu8 u7 u8 vss rppd w=2u l=3.4u b=0
xu9 u8 u9 vss rppd w=2u l=3.4u b=0
xu10 u9 u10 vss rppd w=2u l=3.4u b=0
xu11 u10 u11 vss rppd w=2u l=3.4u b=0
xu12 u11 u12 vss rppd w=2u l=3.4u b=0
xu13 u12 u13 vss rppd w=2u l=3.4u b=0
xu14 u13 u14 vss rppd w=2u l=3.4u b=0
xu15 u14 u15 vss rppd w=2u l=3.4u b=0
xu16 u15 u16 vss rppd w=2u l=3.4u b=0
xu17 u16 u17 vss rppd w=2u l=3.4u b=0
xu18 u17 u18 vss rppd w=2u l=3.4u b=0
xu19 u18 u19 vss rppd w=2u l=3.4u b=0
xu20 u19 u20 vss rppd w=2u l=3.4u b=0
xu21 u20 u21 vss rppd w=2u l=3.4u b=0
xu22 u21 u22 vss rppd w=2u l=3.4u b=0
xu23 u22 u23 vss rppd w=2u l=3.4u b=0
xu24 u23 u24 vss rppd w=2u l=3.4u b=0
xu25 u24 u25 vss rppd w=2u l=3.4u b=0
xu26 u25 u26 vss rppd w=2u l=3.4u b=0
xu27 u26 u27 vss rppd w=2u l=3.4u b=0
xu28 u27 u28 vss rppd w=2u l=3.4u b=0
xu29 u28 u29 vss rppd w=2u l=3.4u b=0
xu30 u29 u30 vss rppd w=2u l=3.4u b=0
xu31 u30 u31 vss rppd w=2u l=3.4u b=0
xu32 u31 u32 vss rppd w=2u l=3.4u b=0
xu33 u32 u33 vss rppd w=2u l=3.4u b=0
xu34 u33 u34 vss rppd w=2u l=3.4u b=0
xu35 u34 u35 vss rppd w=2u l=3.4u b=0
xu36 u35 u36 vss rppd w=2u l=3.4u b=0
xu37 u36 u37 vss rppd w=2u l=3.4u b=0
xu38 u37 u38 vss rppd w=2u l=3.4u b=0
xu39 u38 u39 vss rppd w=2u l=3.4u b=0
xu40 u39 u40 vss rppd w=2u l=3.4u b=0
xu41 u40 u41 vss rppd w=2u l=3.4u b=0
xu42 u41 u42 vss rppd w=2u l=3.4u b=0
xu43 u42 u43 vss rppd w=2u l=3.4u b=0
xu44 u43 u44 vss rppd w=2u l=3.4u b=0
xu45 u44 u45 vss rppd w=2u l=3.4u b=0
xu46 u45 u46 vss rppd w=2u l=3.4u b=0
xu47 u46 u47 vss rppd w=2u l=3.4u b=0
xu48 u47 u48 vss rppd w=2u l=3.4u b=0
xu49 u48 u49 vss rppd w=2u l=3.4u b=0
xu50 u49 u50 vss rppd w=2u l=3.4u b=0
xu51 u50 u51 vss rppd w=2u l=3.4u b=0
xu52 u51 u52 vss rppd w=2u l=3.4u b=0
xu53 u52 u53 vss rppd w=2u l=3.4u b=0
xu54 u53 u54 vss rppd w=2u l=3.4u b=0
xu55 u54 u55 vss rppd w=2u l=3.4u b=0
xu56 u55 bottom vss rppd w=2u l=3.4u b=0

* foot switch
* closed at codes 1 to 7. about 15 ohm, which moves tap k's ratio by k/56 of its
* 0.05 % share of the string, 60 ppm at code 7
xfoot bottom foot vss vss sg13_lv_nmos w=40u l=0.13u ng=4

* tap switches
* tap 0 sits inside the loop of every code-0 row. its gate is fed through 10 kohm,
* so that above a few mhz the gate follows vfb and the channel's capacitance stops
* loading vout. that recovers 0.2 deg of the 0.41 deg that the cell cost at code 0
* and delays the switch by about 1 ns. 30 kohm gave 0.05 deg more, but delayed it
* by 3 ns. sel_n0 is joined to foot in navbuf_top, so tap 0 is closed at code 0 and
* while parked. fb is on the inner diffusions of every tap
xrg0 sel_n0 gate0 vss rppd w=0.5u l=19.5u b=0
xt0 fb gate0 vfb vdd sg13_lv_pmos w=80u l=0.13u ng=12
* taps 1 to 7 carry no dc current. cf charges through the tap's thevenin resistance
* and its switch after a code step, so the switches are graded to keep that time
* constant near 14 ns at slow_hot at every code. tap 1 stays narrow, so that its
* pole-zero pair sits well below the crossover
xt1 fb sel_n1 tap1 vdd sg13_lv_pmos w=2u l=0.13u
xt2 fb sel_n2 tap2 vdd sg13_lv_pmos w=4u l=0.13u
xt3 fb sel_n3 tap3 vdd sg13_lv_pmos w=6u l=0.13u
xt4 fb sel_n4 tap4 vdd sg13_lv_pmos w=8u l=0.13u
xt5 fb sel_n5 tap5 vdd sg13_lv_pmos w=10u l=0.13u ng=2
xt6 fb sel_n6 tap6 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xt7 fb sel_n7 tap7 vdd sg13_lv_pmos w=14u l=0.13u ng=2

* feed-forward capacitor
* about 3.0 pf, 10 times fb's own. larger settles the code steps slower, smaller
* lowers the crossover at codes 1 to 7 (28 against 31 mhz at code 7, slow_hot_rb_cw).
* bottom plate on vfb, where its parasitic adds to the 10 pf load instead of fb
xcf fb vfb cap_cmim w=45u l=45u

* fb park
* tap 0 is closed while parked and follows vfb down to about |vtp|. this nmos on the
* parked enable passes the rest, so fb stays on vfb at any off time and never pulls
* away from vout. 1 um keeps its junction on fb small against tap 0's 80 um
xpark fb park vfb vss sg13_lv_nmos w=1u l=0.13u
.ends navbuf_lvl
