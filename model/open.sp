navbuf start-up with the loop open at its starting state

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable rises at 20 ns
vstep step 0 pulse({vdd} 0 20n 0.2n 0.2n 10u 20u)

* vout held at vss with vfb on it, as at the edge of a wake-up, so that m2
* takes the whole tail and only the bleeder discharges nd
vsense vfb vout 0
vhold vout 0 0

.control
set num_threads=1
tran 0.1n 200n 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata open.dat v(en) v(vdd) v(xdut.xcore.vbn) v(xdut.xcore.nd) v(xdut.xcore.n1) i(vhold)
.endc
.end
