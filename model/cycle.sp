navbuf wake-up from the parked state and three re-wakes

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp
.include model/sequence.sp

* unity gain at the load
vsense vfb vout 0
.save v(en) v(vout) v(vdd)

.control
set num_threads=1
* steps of at most 0.5 ns, as in tb/wake.sp
tran 0.1n 735n 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata cycle.dat v(en) v(vout) v(vdd)
.endc
.end
