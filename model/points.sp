navbuf operating points, awake in unity gain and parked, for the nodesets of the other decks

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable high for the first point
vstep step 0 dc 0
vsense vfb vout 0
.nodeset v(vout)={vref} v(xdut.fb)={vref} v(xdut.xcore.n1)={vdd-0.3}

* nothing is known of either point, so Newton from the defaults, which never
* converges here, is skipped for gmin stepping
.option noopiter

.control
set num_threads=1
op
wrnodev awake.ic

* parked: the inverter's input taken to vdd
let supply = v(vdd)
alter vstep dc = $&supply
op
wrnodev parked.ic
.endc
.end
