navbuf supply rejection in unity gain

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

* ripple on the cell's supply alone. the bias mirror and the enable inverter
* sit on vdd_tb, so ibias and en hold still
alter @vdd[acmag] = 1
ac dec 20 1 100meg

let gain = v(vout)/v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat gain
.endc
.end
