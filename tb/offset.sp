navbuf input offset in unity gain

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable held high
vstep step 0 0

* unity gain at the load
vsense vfb vout 0

* start the operating point at the reference, since the extracted netlist can
* otherwise spend many minutes in gmin stepping. n1 is set beside vout because
* vout held alone opens the loop while the nodeset is applied, and a mismatch
* sample's offset then drives n1 to a rail, from where some never converge. fb,
* the OTA's input behind tap 0, is set too: without it the op at slow_cold took
* minutes of source stepping
.nodeset v(vout)={vref} v(xdut.fb)={vref} v(xdut.xcore.n1)={vdd-0.4}

.include tb/nodeset.sp

.control
set num_threads=1
op
let vos_mv = 1000*(v(vout) - v(vin))
print vos_mv
.endc
.end
