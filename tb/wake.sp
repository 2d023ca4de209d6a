navbuf wake-up from the parked state

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable rises at 300 ns
vstep step 0 pulse({vdd} 0 300n 0.2n 0.2n 10u 20u)

* unity gain at the load
vsense vfb vout 0

.control
set num_threads=1
* steps of at most 0.5 ns. with 2 ns the last exit from the 1 mV band moved
* by up to 9 ns at fs_low_hot, and 0.25 ns moves it by under 1 ns
tran 0.1n 1.8u 0 0.5n

let last = length(time) - 1
let err_mv = 1000*abs(v(vout)[last] - v(level_gain)[last]*v(vin)[last])
print err_mv

set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(vout) v(vdd)
.endc
.end
