navbuf burst of enable cycles

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* en on for 1 us from 300 ns, then off for 20 ns, 100 ns and 1 us between
* further 1 us on periods; the inverter input is high while en is low
vstep step 0 pwl(0 {vdd} 300n {vdd} 300.2n 0
+ 1300n 0 1300.2n {vdd} 1320n {vdd} 1320.2n 0
+ 2320n 0 2320.2n {vdd} 2420n {vdd} 2420.2n 0
+ 3420n 0 3420.2n {vdd} 4420n {vdd} 4420.2n 0)

* unity gain at the load
vsense vfb vout 0

.control
set num_threads=1
tran 0.2n 5.42u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata burst.dat v(en) v(vout) v(vdd)
.endc
.end
