navbuf enabled with the bias source giving nothing

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable rises at 300 ns
vstep step 0 pulse({vdd} 0 300n 0.2n 0.2n 20u 40u)

* unity gain at the load
vsense vfb vout 0

.control
set num_threads=1

* the mirror stays on the pin, so ibias sees only the leakage of its output device
alter iref dc = 0
tran 2n 10.3u 0 5n

* last microsecond, and the peak of vout after the edge
let vout_trace = 1000*v(vout)
let idd_trace = 1e6*(-i(vdd))
let vbn_trace = 1000*v(xdut.xcore.vbn)
let ibias_trace = 1000*v(ibias)
meas tran vout_mv avg vout_trace from=9.3u to=10.3u
meas tran idd_ua avg idd_trace from=9.3u to=10.3u
meas tran vbn_mv avg vbn_trace from=9.3u to=10.3u
meas tran ibias_mv avg ibias_trace from=9.3u to=10.3u
meas tran vout_peak_mv max vout_trace from=300n to=10.3u
.endc
.end
