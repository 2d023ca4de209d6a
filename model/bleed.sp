navbuf start-up with the pair off

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable rises at 20 ns
vstep step 0 pulse({vdd} 0 20n 0.2n 0.2n 10u 20u)

* both gates of the pair at vss, so that only the bleeders discharge nd and n1
* and nd settles where m3 carries the bleeder's current. vin is shorted to
* vss at the end of the reference's 1 kohm
vzero vin 0 0
vsense vfb vout 0
vhold vout 0 0

.control
set num_threads=1
tran 0.1n 300n 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata bleed.dat v(en) v(vdd) v(xdut.xcore.vbn) v(xdut.xcore.nd) v(xdut.xcore.n1)
.endc
.end
