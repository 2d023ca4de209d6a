navbuf wake-up from the parked state and the park that follows

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable high from 20 ns for 1.25 us, long enough for the 1 us settled
* stretch of the wake-up measure, then low to the end
vstep step 0 pulse({vdd} 0 20n 0.2n 0.2n 1.25u 5u)

* unity gain at the load
vsense vfb vout 0

.control
set num_threads=1
* steps of at most 0.5 ns, as in tb/wake.sp
tran 0.1n 1.45u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata cycle.dat v(en) v(vout) v(vdd) v(xdut.vbn) v(ibias) v(xdut.nd) v(xdut.n1)
.endc
.end
