navbuf model wake-up from the parked state

.param vref=0.9 cload=10p
.param tau_bias=2n tau_recharge=30n land=1 tau_fill=30n kick=0 kick_swing=0.1 vbn=0.4 bias_slope=10
.param t_n1=20n t_mirror=10n bleed=0 tau_mirror=2n slew_rate=70e6 ugb=40e6 fp2=70e6 offset=0 gain_error=0 tau_out=50n
.param park_bias=5n park_nd=10n park_n1=30n
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/string.sp

vdd vdd 0 {vdd}
vss vss 0 0

* reference through a 1 kohm source resistance
vref ref 0 {vref}
rsrc ref vin 1k

* enable through a kit inverter, rising at 20 ns as in the transistors' run
vstep step 0 pulse({vdd} 0 20n 0.2n 0.2n 10u 20u)
xinv en step vdd vss sg13g2_inv_1

nbuf vdd vss en vin vout navbuf_model
.model navbuf_model navbuf_model tau_bias={tau_bias} tau_recharge={tau_recharge} land={land}
+ tau_fill={tau_fill} kick={kick} kick_swing={kick_swing} vbn={vbn} bias_slope={bias_slope}
+ t_n1={t_n1} t_mirror={t_mirror} bleed={bleed} tau_mirror={tau_mirror} slew_rate={slew_rate} ugb={ugb} fp2={fp2}
+ offset={offset} gain_error={gain_error} tau_out={tau_out}
+ park_bias={park_bias} park_nd={park_nd} park_n1={park_n1}
xload vout vss navbuf_string
cl vout vss {cload}

.control
pre_osdi navbuf.osdi
* the 1 mV band is about 0.1% of vout, finer than the default reltol
option reltol=1e-5
set num_threads=1
tran 0.1n 1.25u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata model.dat v(en) v(vout) v(vdd)
.endc
.end
