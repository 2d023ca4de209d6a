navbuf wake-up from the parked state

.param vref=0.9 cload=10p rewake=0
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* re-wakes only where a row sets rewake, so that the wake-up rows run the
* single edge over 1.8 us as before. after the wake-up, en is low for 10, 20
* and 100 ns, each followed by 600 ns high for the 300 ns hold of meas/wake.py
.if (rewake > 0)
vstep step 0 pwl(0 {vdd} 300n {vdd} 300.2n 0 1800n 0 1800.2n {vdd} 1810n {vdd} 1810.2n 0
+ 2410n 0 2410.2n {vdd} 2430n {vdd} 2430.2n 0 3030n 0 3030.2n {vdd} 3130n {vdd} 3130.2n 0)
.else
* enable rises at 300 ns
vstep step 0 pulse({vdd} 0 300n 0.2n 0.2n 10u 20u)
.endif

* unity gain at the load
vsense vfb vout 0

.csparam rewake={rewake}

.control
set num_threads=1
* steps of at most 0.5 ns. with 2 ns the last exit from the 1 mV band moved
* by up to 9 ns at fs_low_hot, and 0.25 ns moves it by under 1 ns
if rewake > 0
  tran 0.1n 3.73u 0 0.5n
else
  tran 0.1n 1.8u 0 0.5n
end

let last = length(time) - 1
let err_mv = 1000*abs(v(vout)[last] - v(level_gain)[last]*v(vin)[last])
print err_mv

set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(vout) v(vdd)
.endc
.end
