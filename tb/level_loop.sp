navbuf loop gain at a level code, double injection

.param vref=0.8 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable held high
vstep step 0 0

* the loop is broken in the sense line. at codes 1 to 7 the string draws current
* through vfb, so a voltage run alone reads high, and a current run into vout is
* combined with it (Middlebrook)
vprobe vfb vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0

* start the operating point at the code's level, as in tb/level.sp
.nodeset v(vout)={vref*(1 + code/56)} v(xdut.fb)={vref} v(xdut.xcore.n1)={vdd-0.4}

.include tb/nodeset.sp

.control
set num_threads=1

* voltage run
ac dec 50 10 10g
let tv = -v(vout)/v(vfb)

* current run, its share into vfb through vprobe
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10 10g
let ix = -i(vprobe)
let ti = (1 - ix)/ix

let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop
.endc
.end
