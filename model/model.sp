navbuf model wake-up from the parked state and three re-wakes

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/string.sp

vdd vdd 0 {vdd}
vss vss 0 0

* reference through a 1 kohm source resistance
vref ref 0 {vref}
rsrc ref vin 1k

* enable through a kit inverter, in the sequence of the transistors' run
.include model/sequence.sp
xinv en step vdd vss sg13g2_inv_1

* the bench adds the .model card with the parameters from the block runs
nbuf vdd vss en vin vout navbuf_model
xload vout vss navbuf_string
cl vout vss {cload}

.control
pre_osdi navbuf.osdi
* the 1 mV band is about 0.1% of vout, finer than the default reltol
option reltol=1e-5
set num_threads=1
tran 0.1n 735n 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata model.dat v(en) v(vout) v(vdd)
.endc
.end
