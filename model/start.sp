navbuf start-up with the loop open

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable rises at 300 ns
vstep step 0 pulse({vdd} 0 300n 0.2n 0.2n 10u 20u)

* feedback input held at the parked output, so the tail current goes to n1
vfeed vfb 0 0

.control
set num_threads=1
tran 0.1n 450n 0 1n

set wr_singlescale
set wr_vecnames
wrdata start.dat v(en) v(xdut.vbn) v(vout) v(vdd)
.endc
.end
