navbuf with vin driven above 0.90 V

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable held high
vstep step 0 0

* unity gain at the load
vsense vfb vout 0

* start the operating point at the reference, since the extracted netlist can
* otherwise spend many minutes in gmin stepping
.nodeset v(vout)={vref} v(xdut.fb)={vref}

.control
set num_threads=1
let supply = @vdd[dc]

* settled transfer from 0.90 V to the supply
dc vref 0.9 $&supply 2m
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(vin) v(vout)

* steps to 0.95 V, 1.00 V and the supply, 4 us each, then back to 0.90 V
alter @vref[pwl] = [ 0 0.9 2u 0.9 2.01u 0.95 6u 0.95 6.01u 1.0 10u 1.0 10.01u $&supply 14u $&supply 14.01u 0.9 ]
tran 2n 20u 0 5n
wrdata steps.dat v(vin) v(vout) v(vdd)
.endc
.end
