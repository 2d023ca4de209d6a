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
* the parked currents are flat after a few hundred ns: their averages over 0.3 to
* 0.5 us and over 1.5 to 2 us agreed to five digits at fast_hot, tt, slow_cold_bcs
* and fs_low_hot, so the last half of 1 us is taken
tran 2n 1u

* vdd pin and ibias pin
let idd = 1e6*(-i(vdd) + i(vib))
meas tran idd_ua avg idd from=0.5u to=1u
.endc
.end
