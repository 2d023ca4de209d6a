navbuf loop gain in unity gain

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable held high
vstep step 0 0

* the loop is broken in the sense line. vfb carries the string, tap 0 and Cf,
* which a voltage run alone reads about 1 degree high at the crossover, so a
* current run into vout is combined with it (Middlebrook)
vprobe vfb vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0

* start the operating point at the reference, since the extracted netlist can
* otherwise spend many minutes in gmin stepping. n1 is set beside vout because
* vout held alone opens the loop while the nodeset is applied, and a mismatch
* sample's offset then drives n1 to a rail, from where some never converge. fb,
* the OTA's input behind tap 0, is set too: without it the op at slow_cold took
* minutes of source stepping
.nodeset v(vout)={vref} v(xdut.fb)={vref} v(xdut.xcore.n1)={vdd-0.4}

.include tb/nodeset.sp

* replicas of one pair instance on each side, of m6 and of rz, held by
* controlled sources at the voltages of the real devices. extraction renumbers
* the devices of the cell, so their own operating-point values cannot be
* probed there. sizes follow spice/navbuf_ota.sp. the core sits one level down in
* navbuf_top, so its inner nets take their extracted flat names (xota_tail)
xrep1 rd1 rg1 rs 0 sg13_lv_nmos w=7.5u l=0.7u ng=2
xrep2 rd2 rg2 rs 0 sg13_lv_nmos w=7.5u l=0.7u ng=2
xrep6 rd6 rg6 rs6 rb6 sg13_lv_pmos w=4280u l=0.3u ng=400
xrepz rza rzb 0 rppd w=4u l=8u b=0
erd1 rd1 0 xdut.xcore.nd 0 1
erg1 rg1 0 xdut.fb 0 1
erd2 rd2 0 xdut.xcore.n1 0 1
erg2 rg2 0 vin 0 1
ers rs 0 xdut.xcore.xota_tail 0 1
erd6 rd6 0 vout 0 1
erg6 rg6 0 xdut.xcore.n1 0 1
ers6 rs6 0 xdut.xcore.xota_hdr 0 1
erb6 rb6 0 vdd 0 1
erza rza 0 xdut.xcore.n1 0 1
erzb rzc 0 xdut.xcore.n1 0 1
* 1 mV across the resistor replica, dc and ac, its current flowing back through
* vrz. n1 drives both ends of the replica, so only vrz's own ac reaches it
vrz rzc rzb dc 1m ac 1m

.control
set num_threads=1

* voltage run
ac dec 50 10 10g

* operating point of the replicas, which the ac run leaves in the devices
* least vds - vdss of the input pair
let margin1 = @n.xrep1.nsg13_lv_nmos[vds] - @n.xrep1.nsg13_lv_nmos[vdss]
let margin2 = @n.xrep2.nsg13_lv_nmos[vds] - @n.xrep2.nsg13_lv_nmos[vdss]
let pair_margin_mv = 1000*min(margin1, margin2)
print pair_margin_mv

* nulling resistor against 1/gm6, from vrz's ac current at 10 hz
let rz = 1m/abs(i(vrz)[0])
let rz_gm6 = rz*@n.xrep6.nsg13_lv_pmos[gm]
print rz_gm6

let tv = -v(vout)/v(vfb)

* current run, its share into vfb through vprobe
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10 10g
let ix = -i(vprobe)
let ti = (1 - ix)/ix

let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop
.endc
.end
