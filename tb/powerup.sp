navbuf power-up with en held high

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* inverter input held low, so en follows the bench supply
vstep step 0 0

* unity gain at the load
vsense vfb vout 0

.control
set num_threads=1

* the fixture holds both supplies at vdd, so their waveforms are replaced by
* a ramp from 0 over the first microsecond before the run
let supply = @vdd[dc]
alter @vdd[pwl] = [ 0 0 1u $&supply ]
alter @vbench[pwl] = [ 0 0 1u $&supply ]
tran 0.2n 4u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(en) v(vout) v(vdd)
.endc
.end
