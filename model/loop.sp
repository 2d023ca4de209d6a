navbuf loop gain, levels and settled error for the model

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable held high
vstep step 0 0

* loop broken between vout and vfb, which carries no current at code 0
vprobe vfb vout dc 0 ac 1
.nodeset v(vout)={vref} v(xdut.fb)={vref} v(xdut.xcore.n1)={vdd-0.3}
.save v(vdd) v(ref) v(vin) v(vout) v(vfb) v(xdut.fb) v(xdut.xcore.nd) v(xdut.xcore.n1) v(xdut.xcore.vbn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* working levels of the mirror and the second stage's gate
op
wrdata levels.dat v(vdd) v(xdut.xcore.nd) v(xdut.xcore.n1)

* settled vout against vin, 50 mV either side of the reference
let low = v(ref) - 0.05
let high = v(ref) + 0.05
dc vref $&low $&high 0.05
wrdata settled.dat v(vin) v(vout)

* bias line against the bias current from half to twice its value, as far as
* the preset and the kick take it at a wake-up
dc iref 5u 20u 1u
wrdata bias.dat v(xdut.xcore.vbn)

* nd against the gate of m1, for the mirror's pole, at the load and at 5 pf
ac dec 50 10 10g
let loop = -v(vout)/v(vfb)
let mirror = v(xdut.xcore.nd)/v(xdut.fb)
wrdata loop.dat loop mirror

* the same at 20% less and more bias current, for the pair's gm against its current
alter iref 8u
ac dec 50 10 10g
let loop = -v(vout)/v(vfb)
let mirror = v(xdut.xcore.nd)/v(xdut.fb)
wrdata loop_low.dat loop mirror
alter iref 12u
ac dec 50 10 10g
let loop = -v(vout)/v(vfb)
let mirror = v(xdut.xcore.nd)/v(xdut.fb)
wrdata loop_high.dat loop mirror
alter iref 10u

alter cl 5p
ac dec 50 10 10g
let loop = -v(vout)/v(vfb)
let mirror = v(xdut.xcore.nd)/v(xdut.fb)
wrdata loop5.dat loop mirror
.endc
.end
