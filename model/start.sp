navbuf start-ups from the park with vout held at vss, the loop open and then the pair off

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable rises at 5 ns
vstep step 0 pulse({vdd} 0 5n 0.2n 0.2n 10u 20u)

* vout held at vss with vfb on it, as at the edge of a wake-up
vsense vfb vout 0
vhold vout 0 0
.save v(en) v(vdd) v(xdut.xcore.vbn) v(xdut.xcore.nd) v(xdut.xcore.n1) i(vhold)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* loop open: m2 takes the whole tail and only the bleeder discharges nd
tran 0.1n 75n 0 0.5n
wrdata open.dat v(en) v(vdd) v(xdut.xcore.vbn) v(xdut.xcore.nd) v(xdut.xcore.n1) i(vhold)

* pair off: the reference at vss puts both gates there, so only the bleeders
* discharge nd and n1, and nd settles where m3 carries the bleeder's current
alter vref dc = 0
tran 0.1n 185n 0 0.5n
wrdata bleed.dat v(en) v(vdd) v(xdut.xcore.vbn) v(xdut.xcore.nd) v(xdut.xcore.n1)
.endc
.end
