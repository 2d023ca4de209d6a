navbuf wake-up after a short park, with the preset still low

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable low for rewake_off from 20 ns
.param rewake_off=10n
vstep step 0 pulse(0 {vdd} 20n 0.2n 0.2n {rewake_off} 10u)

* unity gain at the load
vsense vfb vout 0
.nodeset v(vout)={vref}

.control
set num_threads=1
tran 0.1n 500n 0 1n

set wr_singlescale
set wr_vecnames
wrdata rewake.dat v(en) v(xdut.vbn) v(vdd)
.endc
.end
