navbuf supply current when disabled

.param vref=0.9 cload=10p
.include tb/string.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, with the mirror and the inverter on vdd_tb so that vdd carries the cell alone
vdd vdd 0 {vdd}
vss vss 0 0
vbench vdd_tb 0 {vdd}

* reference through a 1 kohm source resistance
vref ref 0 {vref}
rsrc ref vin 1k

* enable held low through a kit inverter
vstep step 0 {vdd}
xinv en step vdd_tb vss sg13g2_inv_1

* 10 ua bias mirror, 2 um long for output resistance
iref dref 0 10u
xmref dref dref vdd_tb vdd_tb sg13_lv_pmos w=4u l=2u
xmout nib dref vdd_tb vdd_tb sg13_lv_pmos w=4u l=2u
vib nib ibias 0

* buffer in unity gain, string and load capacitor
xdut vdd vss en vin vfb vout ibias navbuf
vsense vfb vout 0
xload vout vss navbuf_string
cl vout vss {cload}

.control
set num_threads=1
tran 2n 2u

* vdd pin and ibias pin
let idd = 1e6*(-i(vdd) + i(vib))
meas tran idd_ua avg idd from=1.5u to=2u
.endc
.end
