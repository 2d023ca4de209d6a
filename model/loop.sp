navbuf loop gain and settled error for the model

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable held high
vstep step 0 0

* loop broken between vout and vfb, which drives gates only
vprobe vfb vout dc 0 ac 1
.nodeset v(vout)={vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled vout against vin, 50 mV either side of the reference
op
let low = v(ref) - 0.05
let high = v(ref) + 0.05
dc vref $&low $&high 0.05
wrdata settled.dat v(vin) v(vout)

* bias line against the bias current, 10% either side
dc iref 9u 11u 1u
wrdata bias.dat v(xdut.vbn)

* nd against the gate of m1, for the mirror's pole
ac dec 50 10 10g
let loop = -v(vout)/v(vfb)
let mirror = v(xdut.nd)/v(vfb)
wrdata loop10.dat loop mirror

alter cl 5p
ac dec 50 10 10g
let loop = -v(vout)/v(vfb)
let mirror = v(xdut.nd)/v(vfb)
wrdata loop5.dat loop mirror
.endc
.end
