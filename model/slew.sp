navbuf step from vss to the reference in unity gain

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable held high
vstep step 0 0

* vout is stepped from vin down to vss at 10 ns and back up at 200 ns. the
* operating point is taken in unity gain, since one far from vin can stall in
* gmin stepping. vfb drives gates only, so the offset source carries no current.
vsense vfb vout pwl(0 0 10n 0 11n {vref} 200n {vref} 201n 0)
.nodeset v(vout)={vref}

.control
set num_threads=1
tran 0.1n 500n 0 1n

set wr_singlescale
set wr_vecnames
wrdata slew.dat v(xdut.vbn) v(vout)
.endc
.end
