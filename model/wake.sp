navbuf model wake-up from the parked state

.param vref=0.9 cload=10p
.param tau_bias=2n preset=0 kick=0 tau_kick=30n bias_slope=0 bias_gain=0
.param t_n1=20n t_mirror=10n slew_rate=70e6 ugb=40e6 fp2=70e6 offset=0 gain_error=0 tau_out=50n
.param tau_fill=100n tau_recharge=50n
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/string.sp

vdd vdd 0 {vdd}
vss vss 0 0

* reference through a 1 kohm source resistance
vref ref 0 {vref}
rsrc ref vin 1k

* enable through a kit inverter, rising at 300 ns
vstep step 0 pulse({vdd} 0 300n 0.2n 0.2n 10u 20u)
xinv en step vdd vss sg13g2_inv_1

nbuf vdd vss en vin vout navbuf_model
.model navbuf_model navbuf_model tau_bias={tau_bias} preset={preset} kick={kick} tau_kick={tau_kick}
+ bias_slope={bias_slope} bias_gain={bias_gain}
+ t_n1={t_n1} t_mirror={t_mirror} slew_rate={slew_rate} ugb={ugb} fp2={fp2}
+ offset={offset} gain_error={gain_error} tau_out={tau_out} tau_fill={tau_fill}
+ tau_recharge={tau_recharge}
xload vout vss navbuf_string
cl vout vss {cload}

.control
pre_osdi navbuf.osdi
* the 1 mV band is about 0.1% of vout, finer than the default reltol
option reltol=1e-5
set num_threads=1
tran 0.2n 3.3u 0 1n

set wr_singlescale
set wr_vecnames
wrdata model.dat v(en) v(vout) v(vdd)
.endc
.end
