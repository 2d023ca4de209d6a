navbuf settled output level at each code

.param vref=0.8 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable held high
vstep step 0 0

* sense line from the load back to vfb
rsense vfb vout 20

* start the operating point at the code's level, since the extracted netlist
* can otherwise spend many minutes in gmin stepping. n1 is set beside vout for
* the reason given in tb/offset.sp
.nodeset v(vout)={vref*(1 + code/56)} v(xdut.fb)={vref} v(xdut.xcore.n1)={vdd-0.4}

.include tb/nodeset.sp

.control
set num_threads=1
op
let level_err_mv = 1000*abs(v(vout) - v(level_gain)*v(vin))
print level_err_mv
.endc
.end
