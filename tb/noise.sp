navbuf output noise in unity gain

.param vref=0.9 cload=10p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/fixture.sp
.include tb/code.sp

* enable held high
vstep step 0 0

* unity gain at the load
vsense vfb vout 0

* start the operating point at the reference, since the extracted netlist can
* otherwise spend many minutes in gmin stepping
.nodeset v(vout)={vref} v(xdut.fb)={vref}

* lone rppd segment of the string with one end on a source, whose open end
* shows the resistor's own thermal noise
vrcheck rlow 0 0
xrcheck rlow rhigh 0 rppd w=2u l=4.565u b=0
* the same segment with 1 mV across it gives its resistance
vrsense rsense 0 1m
xrsense rsense 0 0 rppd w=2u l=4.565u b=0
* temperature in kelvin
btemp kelvin 0 v=temper+273.15

.control
set num_threads=1

* noise runs on the default sparse solver. klu gives wrong noise, and
* meas/noise.py fails a run whose log shows it
op
let r_segment = -1m/i(vrsense)
let kelvin = v(kelvin)

alter @vref[acmag] = 1
noise v(vout) vref dec 50 1k 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum

* the open end of the segment shows 4kTR
alter @vrcheck[acmag] = 1
noise v(rhigh) vrcheck dec 10 1k 1meg
setplot noise3
let rppd_noise_ratio = onoise_spectrum[10]^2/(4*1.380649e-23*op1.kelvin*op1.r_segment)
print rppd_noise_ratio
.endc
.end
