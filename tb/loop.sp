navbuf loop gain in unity gain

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

* enable held high through a kit inverter
vstep step 0 0
xinv en step vdd_tb vss sg13g2_inv_1

* 10 ua bias mirror, 2 um long for output resistance
iref dref 0 10u
xmref dref dref vdd_tb vdd_tb sg13_lv_pmos w=4u l=2u
xmout nib dref vdd_tb vdd_tb sg13_lv_pmos w=4u l=2u
vib nib ibias 0

* buffer, string and load capacitor
xdut vdd vss en vin vfb vout ibias navbuf
xload vout vss navbuf_string
cl vout vss {cload}

* vprobe breaks the loop between vout and vfb. vfb drives gates only, so
* -v(vout)/v(vfb) is the loop gain itself.
vprobe vfb vout dc 0 ac 1

.control
set num_threads=1
op

* least vds - vdss of the input pair
let margin = vector(8)
let margin[0] = @n.xdut.xota.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xota.xm1a.nsg13_lv_nmos[vdss]
let margin[1] = @n.xdut.xota.xm1b.nsg13_lv_nmos[vds] - @n.xdut.xota.xm1b.nsg13_lv_nmos[vdss]
let margin[2] = @n.xdut.xota.xm1c.nsg13_lv_nmos[vds] - @n.xdut.xota.xm1c.nsg13_lv_nmos[vdss]
let margin[3] = @n.xdut.xota.xm1d.nsg13_lv_nmos[vds] - @n.xdut.xota.xm1d.nsg13_lv_nmos[vdss]
let margin[4] = @n.xdut.xota.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xota.xm2a.nsg13_lv_nmos[vdss]
let margin[5] = @n.xdut.xota.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xota.xm2b.nsg13_lv_nmos[vdss]
let margin[6] = @n.xdut.xota.xm2c.nsg13_lv_nmos[vds] - @n.xdut.xota.xm2c.nsg13_lv_nmos[vdss]
let margin[7] = @n.xdut.xota.xm2d.nsg13_lv_nmos[vds] - @n.xdut.xota.xm2d.nsg13_lv_nmos[vdss]
print margin
let pair_margin_mv = 1000*vecmin(margin)
print pair_margin_mv

ac dec 50 10 10g
let loop = -v(vout)/v(vfb)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop
.endc
.end
