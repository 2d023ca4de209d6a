navbuf loop gain in unity gain

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp

* enable held high
vstep step 0 0

* vprobe breaks the loop between vout and vfb. vfb drives gates only, so
* -v(vout)/v(vfb) is the loop gain itself.
vprobe vfb vout dc 0 ac 1

* start the operating point at the reference, since the extracted netlist can
* otherwise spend many minutes in gmin stepping. n1 is set beside vout because
* vout held alone opens the loop while the nodeset is applied, and a mismatch
* sample's offset then drives n1 to a rail, from where some never converge
.nodeset v(vout)={vref} v(xdut.n1)={vdd-0.3}

* replicas of one pair instance on each side, of m6 and of rz, held by
* controlled sources at the voltages of the real devices. extraction renumbers
* the devices of the cell, so their own operating-point values cannot be
* probed there. sizes follow spice/navbuf_ota.sp
xrep1 rd1 rg1 rs 0 sg13_lv_nmos w=7.5u l=0.7u ng=2
xrep2 rd2 rg2 rs 0 sg13_lv_nmos w=7.5u l=0.7u ng=2
xrep6 rd6 rg6 rs6 rb6 sg13_lv_pmos w=4280u l=0.3u ng=400
xrepz rza rzb 0 rppd w=4u l=8u b=0
erd1 rd1 0 xdut.nd 0 1
erg1 rg1 0 vfb 0 1
erd2 rd2 0 xdut.n1 0 1
erg2 rg2 0 vin 0 1
ers rs 0 xdut.xota.tail 0 1
erd6 rd6 0 vout 0 1
erg6 rg6 0 xdut.n1 0 1
ers6 rs6 0 xdut.xota.hdr 0 1
erb6 rb6 0 vdd 0 1
erza rza 0 xdut.n1 0 1
erzb rzc 0 xdut.n1 0 1
* 1 mV across the resistor replica, its current flowing back through vrz
vrz rzc rzb dc 1m

.control
set num_threads=1
op

* least vds - vdss of the input pair
let margin1 = @n.xrep1.nsg13_lv_nmos[vds] - @n.xrep1.nsg13_lv_nmos[vdss]
let margin2 = @n.xrep2.nsg13_lv_nmos[vds] - @n.xrep2.nsg13_lv_nmos[vdss]
let pair_margin_mv = 1000*min(margin1, margin2)
print pair_margin_mv

* nulling resistor against 1/gm6
let rz = -1m/i(vrz)
let rz_gm6 = rz*@n.xrep6.nsg13_lv_pmos[gm]
print rz_gm6

ac dec 50 10 10g
let loop = -v(vout)/v(vfb)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop
.endc
.end
