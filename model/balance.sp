navbuf start-up with the pair balanced

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable rises at 20 ns
vstep step 0 pulse({vdd} 0 20n 0.2n 0.2n 10u 20u)

* feedback input held at vin, so that m1 takes half the tail current and discharges nd
vfeed vfb vin 0

.control
set num_threads=1
tran 0.1n 120n 0 1n

set wr_singlescale
set wr_vecnames
wrdata balance.dat v(en) v(xdut.nd) v(vdd)
.endc
.end
