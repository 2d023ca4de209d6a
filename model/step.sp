navbuf reference step and park from the settled state

.param vref=0.9 cload=10p start=0.05
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable high from the start, low from 85 ns
vstep step 0 pulse(0 {vdd} 85n 0.2n 0.2n 10u 20u)

* vfb held above vout until 5 ns, so that the loop settles vout at start,
* 50 mV above vss, and then on vout, which is a step of the reference as the loop sees it
* with the pair at its own common mode, over the whole swing of a wake-up
vsense vfb vout pwl(0 {vref-start} 5n {vref-start} 5.2n 0)
* fb settles near vref, on vfb, but the operating point converges faster from
* start (1.4 against 3.0 s at tt)
.nodeset v(vout)={start} v(xdut.fb)={start} v(xdut.xcore.n1)={vdd-0.3}
.save v(en) v(vout) v(vdd) v(xdut.xcore.vbn) v(ibias) v(xdut.xcore.nd) v(xdut.xcore.n1)

.control
set num_threads=1
tran 0.1n 185n 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata step.dat v(en) v(vout) v(vdd) v(xdut.xcore.vbn) v(ibias) v(xdut.xcore.nd) v(xdut.xcore.n1)
.endc
.end
