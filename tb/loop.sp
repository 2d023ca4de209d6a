navbuf loop gain in unity gain

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable held high
vstep step 0 0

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
