navbuf level code above the output range

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable rises at 100 ns with code 0
vstep step 0 pulse({vdd} 0 100n 0.2n 0.2n 10u 20u)

* unity gain at the load
vsense vfb vout 0

* code 0 to 7 at 500 ns, back to 0 at 1.1 us and to 7 again at 1.7 us, all bits together
.param t07=500n t70=1.1u t07b=1.7u edge=50p
vlvl0 lvl0 0 pwl(0 0 {t07} 0 {t07+edge} {vdd} {t70} {vdd} {t70+edge} 0 {t07b} 0 {t07b+edge} {vdd})
vlvl1 lvl1 0 pwl(0 0 {t07} 0 {t07+edge} {vdd} {t70} {vdd} {t70+edge} 0 {t07b} 0 {t07b+edge} {vdd})
vlvl2 lvl2 0 pwl(0 0 {t07} 0 {t07+edge} {vdd} {t70} {vdd} {t70+edge} 0 {t07b} 0 {t07b+edge} {vdd})

.control
set num_threads=1
* vin at 0.90 V, which code 7 asks to be 1.0125 V, then back to 0.80 V at 2.3 us.
* the reference is fixed here, whatever vref the run is given
alter @vref[pwl] = [ 0 0.9 2.3u 0.9 2.301u 0.8 ]
tran 0.1n 2.9u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata clip.dat v(lvl0) v(lvl1) v(lvl2) v(vin) v(vout) v(vdd)
.endc
.end
