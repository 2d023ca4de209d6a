navbuf parking from the settled state

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable falls at 20 ns
vstep step 0 pulse(0 {vdd} 20n 0.2n 0.2n 10u 20u)

* unity gain at the load
vsense vfb vout 0
.nodeset v(vout)={vref}

.control
set num_threads=1
tran 0.1n 500n 0 1n

set wr_singlescale
set wr_vecnames
wrdata park.dat v(en) v(vout) v(ibias) v(vdd)
.endc
.end
