navbuf supply current when disabled

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable held low
vstep step 0 {vdd}

* unity gain at the load
vsense vfb vout 0

.control
set num_threads=1
tran 2n 2u

* vdd pin and ibias pin
let idd = 1e6*(-i(vdd) + i(vib))
meas tran idd_ua avg idd from=1.5u to=2u
.endc
.end
