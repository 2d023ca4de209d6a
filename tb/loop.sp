navbuf loop gain in unity gain

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable held high
vstep step 0 0

* vprobe breaks the loop between vout and vfb. vfb drives gates only, so
* -v(vout)/v(vfb) is the loop gain itself.
vprobe vfb vout dc 0 ac 1

* replicas of one pair instance on each side, of m6 and of rz, driven to
* the voltages of the real devices after a first operating point. extraction
* renumbers the devices of the cell, so their own operating-point values
* cannot be probed there. sizes follow spice/navbuf_ota.sp
xrep1 rd1 rg1 rs 0 sg13_lv_nmos w=7.5u l=0.7u ng=2
xrep2 rd2 rg2 rs 0 sg13_lv_nmos w=7.5u l=0.7u ng=2
xrep6 rd6 rg6 rs6 rb6 sg13_lv_pmos w=4280u l=0.3u ng=856
xrepz rza rzb 0 rppd w=4u l=8u b=0
vrd1 rd1 0 0
vrg1 rg1 0 0
vrd2 rd2 0 0
vrg2 rg2 0 0
vrs rs 0 0
vrd6 rd6 0 0
vrg6 rg6 0 0
vrs6 rs6 0 0
vrb6 rb6 0 0
vrza rza 0 0
vrzb rzb 0 0

.control
set num_threads=1
op

* replicas at the operating point
alter vrd1 dc = v(xdut.nd)
alter vrg1 dc = v(vfb)
alter vrd2 dc = v(xdut.n1)
alter vrg2 dc = v(vin)
alter vrs dc = v(xdut.xota.tail)
alter vrd6 dc = v(vout)
alter vrg6 dc = v(xdut.n1)
alter vrs6 dc = v(xdut.xota.hdr)
alter vrb6 dc = v(vdd)
alter vrza dc = v(xdut.n1)
alter vrzb dc = v(xdut.n1) - 1m
op

* least vds - vdss of the input pair
let margin1 = @n.xrep1.nsg13_lv_nmos[vds] - @n.xrep1.nsg13_lv_nmos[vdss]
let margin2 = @n.xrep2.nsg13_lv_nmos[vds] - @n.xrep2.nsg13_lv_nmos[vdss]
let pair_margin_mv = 1000*min(margin1, margin2)
print pair_margin_mv

* nulling resistor against 1/gm6
let rz = 1m/i(vrzb)
let rz_gm6 = rz*@n.xrep6.nsg13_lv_pmos[gm]
print rz_gm6

ac dec 50 10 10g
let loop = -v(vout)/v(vfb)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop
.endc
.end
