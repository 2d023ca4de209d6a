navbuf_lvl tap ratios v(fb)/v(vfb) at every code

* one copy of the cell for each code k, vfb driven through 100 ohm from 0.9 V and fb
* loaded by 300 fF. tap k's select is low, every other select high, and the foot with
* tap 0's gate is high at codes 1 to 7, as the decoder drives them
.param vtop=0.9 rsrc=100 cfb=300f

vdd vdd 0 {vdd}
vss vss 0 0
vtop top 0 {vtop}

r0 top vfb0 {rsrc}
c0 fb0 0 {cfb}
x0 vdd vss vfb0 fb0 vss vss vdd vdd vdd vdd vdd vdd vdd vss navbuf_lvl

r1 top vfb1 {rsrc}
c1 fb1 0 {cfb}
x1 vdd vss vfb1 fb1 vss vdd vss vdd vdd vdd vdd vdd vdd vdd navbuf_lvl

r2 top vfb2 {rsrc}
c2 fb2 0 {cfb}
x2 vdd vss vfb2 fb2 vss vdd vdd vss vdd vdd vdd vdd vdd vdd navbuf_lvl

r3 top vfb3 {rsrc}
c3 fb3 0 {cfb}
x3 vdd vss vfb3 fb3 vss vdd vdd vdd vss vdd vdd vdd vdd vdd navbuf_lvl

r4 top vfb4 {rsrc}
c4 fb4 0 {cfb}
x4 vdd vss vfb4 fb4 vss vdd vdd vdd vdd vss vdd vdd vdd vdd navbuf_lvl

r5 top vfb5 {rsrc}
c5 fb5 0 {cfb}
x5 vdd vss vfb5 fb5 vss vdd vdd vdd vdd vdd vss vdd vdd vdd navbuf_lvl

r6 top vfb6 {rsrc}
c6 fb6 0 {cfb}
x6 vdd vss vfb6 fb6 vss vdd vdd vdd vdd vdd vdd vss vdd vdd navbuf_lvl

r7 top vfb7 {rsrc}
c7 fb7 0 {cfb}
x7 vdd vss vfb7 fb7 vss vdd vdd vdd vdd vdd vdd vdd vss vdd navbuf_lvl

.control
set num_threads=1
op

* error of each ratio against 56/(56 + k), in ppm
let e0 = 1e6*(v(fb0)/v(vfb0) - 1)
let e1 = 1e6*(v(fb1)/v(vfb1)*57/56 - 1)
let e2 = 1e6*(v(fb2)/v(vfb2)*58/56 - 1)
let e3 = 1e6*(v(fb3)/v(vfb3)*59/56 - 1)
let e4 = 1e6*(v(fb4)/v(vfb4)*60/56 - 1)
let e5 = 1e6*(v(fb5)/v(vfb5)*61/56 - 1)
let e6 = 1e6*(v(fb6)/v(vfb6)*62/56 - 1)
let e7 = 1e6*(v(fb7)/v(vfb7)*63/56 - 1)
echo "code errors in ppm, 0 to 7: $&e0 $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7"
compose errors values e0 e1 e2 e3 e4 e5 e6 e7
let ratio_err_ppm = vecmax(abs(errors))
print ratio_err_ppm
.endc
.end
