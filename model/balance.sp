navbuf start-up with the pair balanced and vout held

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable rises at 20 ns, falls at 430 ns and rises again at 452 ns, so that
* the bias line also lands from a partly recharged pin
vstep step 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 430n 0 430.2n {vdd} 452n {vdd} 452.2n 0)

* feedback input on vin, so that m1 takes half the tail and discharges nd
vfeed vfb vin 0

* vout held at vss, where it stands while the bias line lands at a wake-up,
* then ramped to vin and back at about the slew rate of a wake-up. the
* sink's drain follows vout and its gates couple the ramp onto the bias line.
* the line recovers from the ramp down for 95 ns before en falls. with the
* second landing straight after the first, tau_bias at fast_cold_wcs came out
* at 0.52 in place of 0.57 ns and the model woke 1 ns earlier
vhold vout 0 pwl(0 0 180n 0 195n {vref} 320n {vref} 335n 0)
.save v(en) v(vdd) v(xdut.xcore.vbn) v(ibias) v(xdut.xcore.nd) v(xdut.xcore.n1) v(vout)

.control
set num_threads=1
tran 0.1n 605n 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata balance.dat v(en) v(vdd) v(xdut.xcore.vbn) v(ibias) v(xdut.xcore.nd) v(xdut.xcore.n1) v(vout)
.endc
.end
