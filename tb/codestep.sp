navbuf level code stepped while enabled

.param vref=0.8 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable rises at 100 ns with code 3
vstep step 0 pulse({vdd} 0 100n 0.2n 0.2n 10u 20u)

* unity gain at the load
vsense vfb vout 0

* code steps 3 to 4, 4 to 0, 0 to 7 and 7 to 0, 400 ns apart
.param t34=400n t40=800n t07=1.2u t70=1.6u edge=50p

* bit delays within a step. a positive skew moves bit 0 first and bit 2 last,
* a negative skew the other way round, so 3 to 4 passes through 0 or through 7
.param skew=200p
.param d0={abs(skew) - skew} d1={abs(skew)} d2={abs(skew) + skew}

* level code from the bench supply
vlvl0 lvl0 0 pwl(0 {vdd} {t34+d0} {vdd} {t34+d0+edge} 0 {t07+d0} 0 {t07+d0+edge} {vdd}
+ {t70+d0} {vdd} {t70+d0+edge} 0)
vlvl1 lvl1 0 pwl(0 {vdd} {t34+d1} {vdd} {t34+d1+edge} 0 {t07+d1} 0 {t07+d1+edge} {vdd}
+ {t70+d1} {vdd} {t70+d1+edge} 0)
vlvl2 lvl2 0 pwl(0 0 {t34+d2} 0 {t34+d2+edge} {vdd} {t40} {vdd} {t40+edge} 0
+ {t07+d2} 0 {t07+d2+edge} {vdd} {t70+d2} {vdd} {t70+d2+edge} 0)

.control
set num_threads=1
* steps of at most 0.5 ns, as in the wake deck, for the last exit from 1 mV
tran 0.1n 2u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata codestep.dat v(lvl0) v(lvl1) v(lvl2) v(vin) v(vout) v(vdd)
.endc
.end
