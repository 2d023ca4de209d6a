navbuf wake-up from the parked state

.param vref=0.9 cload=10p rewake=0
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* re-wakes only where a row sets rewake, so that the wake-up rows run a single
* edge. the parked state is the operating point, so en rises after 100 ns, and
* the record runs 1.15 us past it for the 1 us hold of meas/wake.py. with
* rewake, en falls 1.15 us after the edge and is low for 10, 20 and 100 ns,
* each followed by 600 ns high for the 300 ns hold of a re-wake
.if (rewake > 0)
vstep step 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 1250n 0 1250.2n {vdd} 1260n {vdd} 1260.2n 0
+ 1860n 0 1860.2n {vdd} 1880n {vdd} 1880.2n 0 2480n 0 2480.2n {vdd} 2580n {vdd} 2580.2n 0)
.else
vstep step 0 pulse({vdd} 0 100n 0.2n 0.2n 10u 20u)
.endif

* unity gain at the load
vsense vfb vout 0

.csparam rewake={rewake}

.control
set num_threads=1
* steps of at most 0.5 ns. with 2 ns the last exit from the 1 mV band moved
* by up to 9 ns at fs_low_hot, and 0.25 ns moves it by under 1 ns
if rewake > 0
  tran 0.1n 3.18u 0 0.5n
else
  tran 0.1n 1.25u 0 0.5n
end

let last = length(time) - 1
let err_mv = 1000*abs(v(vout)[last] - v(level_gain)[last]*v(vin)[last])
print err_mv

set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(vout) v(vdd)
.endc
.end
