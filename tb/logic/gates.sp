navbuf_lvl_dec gate netlist stepped through every code

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/navbuf_lvl_dec.sp

.param vdd=1.2 step=20n edge=0.2n

vdd vdd 0 {vdd}
vss vss 0 0

* lvl counts up every step, en rises after the first eight codes
vlvl0 lvl0 0 pulse(0 {vdd} {step} {edge} {edge} {step-edge} {2*step})
vlvl1 lvl1 0 pulse(0 {vdd} {2*step} {edge} {edge} {2*step-edge} {4*step})
vlvl2 lvl2 0 pulse(0 {vdd} {4*step} {edge} {edge} {4*step-edge} {8*step})
ven en 0 pwl(0 0 {8*step} 0 {8*step+edge} {vdd})

xdec vdd vss en lvl0 lvl1 lvl2 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 foot park navbuf_lvl_dec

* about the gate of the widest tap switch on every output, and tap 0 with the
* foot switch on foot
c1 sel_n1 0 150f
c2 sel_n2 0 150f
c3 sel_n3 0 150f
c4 sel_n4 0 150f
c5 sel_n5 0 150f
c6 sel_n6 0 150f
c7 sel_n7 0 150f
cf foot 0 300f
cp park 0 150f

.control
set num_threads=1
tran 0.05n 320n

* every output read 1 ns before the next step, within 50 mV of its rail. the
* waveforms are put on the 50 ps grid so that a sample is an index
linearize
let rail = v(vdd)[0]
let margin = 0.05
let checks = 0
let failures = 0
let step = 0
while step < 16
  let sample = ((step + 1) * 20n - 1n) / 0.05n
  let enabled = step >= 8
  let code = step - 8 * enabled
  let k = 1
  while k < 8
    let level = v(sel_n$&k)[sample]
    let expected = rail * (1 - enabled * (code eq k))
    let checks = checks + 1
    if abs(level - expected) > margin
      let failures = failures + 1
      echo "# step $&step sel_n$&k at $&level V"
    end
    let k = k + 1
  end
  let level = v(foot)[sample]
  let expected = rail * enabled * (code ne 0)
  let checks = checks + 1
  if abs(level - expected) > margin
    let failures = failures + 1
    echo "# step $&step foot at $&level V"
  end
  let level = v(park)[sample]
  let expected = rail * (1 - enabled)
  let checks = checks + 1
  if abs(level - expected) > margin
    let failures = failures + 1
    echo "# step $&step park at $&level V"
  end
  let step = step + 1
end

echo "checks = $&checks"
echo "failures = $&failures"
.endc
.end
