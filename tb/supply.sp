navbuf supply power when enabled and settled

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable rises at 100 ns
vstep step 0 pulse({vdd} 0 100n 0.2n 0.2n 10u 20u)

* unity gain at the load
vsense vfb vout 0

.control
set num_threads=1
tran 1n 2.1u 0 5n

* vdd pin and ibias pin
let power = 1e3*v(vdd)*(-i(vdd) + i(vib))
meas tran p_mw avg power from=1.6u to=2.1u
.endc
.end
