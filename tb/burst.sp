navbuf burst of enable cycles

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* en on for 1 us from 300 ns, then off for 10 ns, 20 ns, 100 ns and 1 us
* between further 1 us on periods; the inverter input is high while en is low
vstep step 0 pwl(0 {vdd} 300n {vdd} 300.2n 0
+ 1300n 0 1300.2n {vdd} 1310n {vdd} 1310.2n 0
+ 2310n 0 2310.2n {vdd} 2330n {vdd} 2330.2n 0
+ 3330n 0 3330.2n {vdd} 3430n {vdd} 3430.2n 0
+ 4430n 0 4430.2n {vdd} 5430n {vdd} 5430.2n 0)

* unity gain at the load
vsense vfb vout 0

.control
set num_threads=1
tran 0.2n 6.43u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata burst.dat v(en) v(vout) v(vdd)
.endc
.end
