# navbuf

navbuf is a power-gated unity-gain reference buffer on IHP SG13G2 for the burst-mode receiver of an optical link. It copies a 0.80 to 0.90 V reference onto a 10 kOhm rppd resistor-string DAC loaded with 2 to 10 pF, and wakes from enable to within 1 mV well inside 1 us. It runs from 1.08 to 1.32 V over -40 to 105 C on sg13_lv devices only, and takes a 10 uA bias current from outside. The amplifier is a two-stage Miller OTA with an NMOS input pair, a PMOS common-source second stage under a power-gating header, a cap_cmim compensation capacitor and an rppd nulling resistor. A bias and power-down network parks every internal node while disabled and presets the bias line by charge sharing at wake-up.

```
            ibias (10 uA in)        en
                 |                   |
         +-------v--------+   +------v-------------------+
         |  navbuf_bias   |   |        navbuf_pd         |
         | MB, source     |   | enable inverters, park   |
         | switch, preset |   | switches, vout clamp     |
         +-------+--------+   +---+---------+--------+---+
                 | vbn            | en_b    | en_d   | parks
   vin --+  +----v----------------v---------v--------v----+
         +->| inp   navbuf_ota: pair M1/M2, mirror M3/M4,  |
   vfb ---->| inn   tail M5, header MH, M6, sink M7,       |---+--> vout
            |       Cc (cap_cmim) with Rz (rppd)           |   |
            +----------------------------------------------+   |
   vfb is tied to vout at the load <---------------------------+
```

## Results

The figures below come from `make check` (`signoff run signoff/navbuf.toml`) on a clean clone of commit 5442754, which ended SIGNOFF OPEN with only model_agreement open. Every figure is from the transistor-level schematic with estimated wire loads, since the layout is not drawn yet. Each row was held at vref 0.8 and 0.9 V at 12 corners: tt, slow_cold, slow_hot and fast_hot of the specification, and slow_cold_bcs, fast_cold, fast_cold_wcs, fast_cold_rw_cb, slow_hot_rb_cw, typical_low_hot, fs_low_hot and ff_low_hot, which the crossings showed to be the worst for the loop (doc/crossings.rst). Power and function_tt are held at tt only, and the offset at tt with 30 fixed-seed mismatch samples.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt, settled error at tt | at most 5 mV | 0.063 mV | tt, vref 0.9 | met |
| function, settled error | at most 5 mV | 0.61 mV | slow_cold_bcs, vref 0.9 | met |
| wake, 10 pF | at most 1000 ns | 69.5 ns | fast_hot, vref 0.8 | met |
| wake_stretch, 10 pF | at most 250 ns | 69.5 ns | fast_hot, vref 0.8 | met (stretch) |
| phase_margin, 2 to 10 pF | at least 55 deg | 55.9 deg | fast_cold_rw_cb, 10 pF, vref 0.9 | met |
| ugb, 5 pF | at least 30 MHz | 30.5 MHz | slow_hot_rb_cw, vref 0.9 | met |
| loop_gain, 10 pF | at least 50 dB | 50.03 dB | fs_low_hot, vref 0.9 | met |
| offset_sigma | at most 3 mV | 1.34 mV | tt, vref 0.9 | met |
| disabled_current | at most 1 uA | 0.76 uA | fast_hot, vref 0.9 | met |
| power | at most 1.1 mW | 0.98 mW | tt, vref 0.9 | met |
| model_agreement | at most 15 % | not measured | | pending, the model is not built |
| pair_saturation (own row) | at least 0 mV | 65 mV | fs_low_hot, vref 0.9 | met |
| phase_margin_cold (own row) | at least 55 deg | 55.9 deg | fast_cold_rw_cb, 10 pF, vref 0.9 | met |

At tt the phase margin at 10 pF is 64.0 degrees and the bandwidth at 5 pF 46.6 MHz (vref 0.8), and with vref 0.9 the loop gain is 56.7 dB and the least pair margin 222 mV. The planted fault (Miller capacitor returned to vss) fails phase_margin as it must. Outside CI, the loop gain at fs, 1.08 V, 105 C with res and cap at bcs is 49.79 dB, and it stands in `signoff/pending` with the other open items: the Verilog-A model, the layout and its configuration, the own rule script, two of the three planted faults, the datasheet, and the nulling resistor, which sits at 7 to 9 times 1/gm6 rather than near it.

## Circuit

Each block is a hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device. The operating currents below are from the loop bench at tt, 1.2 V, vref 0.9 V.

| device | size | role |
|---|---|---|
| M1, M2 | 4 x 6/1.1 um a side, sg13_lv_nmos | input pair in weak inversion, 150 uA a side, gm1 1.3 mS |
| M3, M4 | 800/0.45 um, sg13_lv_pmos | mirror load in weak inversion, so that nd stays high enough for M1 |
| M5 | 32 units of 2/1 um over a 20/0.13 um foot switch | tail, 300 uA |
| MH | 1200/0.5 um | header of the second stage, 3 to 4 mV drop, off when disabled |
| M6 | 2680/0.33 um | second stage in weak inversion, 510 uA, gm6 12.5 mS |
| M7 | two stacked sets of 76 units of 2/1 um | sink, 420 uA |
| Cc | cap_cmim 49 x 49 um, 3.6 pF | Miller capacitor |
| Rz | rppd 4 x 10.5 um, about 0.7 kOhm | nulling resistor |
| MB | 2/1 um over a 2/0.13 um source switch | bias diode, one mirror unit |
| preset | cap_cmim 30 x 30 um on the bias pin | charge shared with vbn at wake-up |

Rz lies well above 1/gm6, so its zero moves into the left half-plane and sits near the output pole at 10 pF (the nulling resistor is treated in section 4.3 of "Single-ended two-stage op-amp design (5T-OTA plus common-source stage)"). Its value balances the bandwidth at slow_hot with rppd at bcs against the phase margin at ff and -40 C with cap_cmim at bcs, where the pole of Rz with the 2.5 to 2.9 pF on n1 approaches the crossover.

When en is low, nd and n1 are pulled to vdd, vbn and vout to vss, the header and MB's source switch are open, and the bench's bias source parks the bias pin and the preset at vdd. At the rising edge the preset's charge lands vbn near its working level within a few nanoseconds, M2 pulls n1 down until M6 turns on, and vout slews and settles.

navbuf contains no synthesised logic. Its enable path is two transistor-level inverters simulated with the rest, so there is no logic bench, reset test or digital flow to run.

## Running

The project needs the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, ngspice 45, Python 3 with numpy and pytest (`pip install -r requirements.txt`), and `signoff`, the sign-off command of this machine, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make wake     # the main job: wake-up from enable at the typical corner
make check    # the measurement tests, then signoff run signoff/navbuf.toml, then the pending list
```

`make loop`, `make offset`, `make off` and `make supply` run the other benches at one corner (`CORNER=slow_cold`, for example). `make crossings` runs the loop, wake and off benches once at the crossings that CI does not hold (fs at 1.08 V and -40 C, ff at 1.32 V and 105 C with res and cap at wcs, and fs at 1.08 V and 105 C with res and cap at bcs). Its log is written to `build/crossings.log`.

CI (`.ci/run`) installs the packages, checks that ngspice, signoff and the kit are present, and runs `make check`.

## Files

| folder | contents |
|---|---|
| spice | navbuf.sp (top cell) and one hand-written file per block |
| tb | the bench decks and the rppd string load |
| meas | Python measurement scripts run after the wake and loop benches |
| signoff | the locked limits, navbuf.toml and the pending list |
| sweeps | the crossings configuration |
| tests | pytest tests of the measurement scripts, their cases and the planted faults |
| doc | design review table and design failures |

## Ports

| port | direction | level |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | 0 V, substrate |
| en | input | CMOS, high enables |
| vin | input | 0.80 to 0.90 V, gates only |
| vfb | input | inverting input, tied to vout at the load |
| vout | output | follows vin into 10 kOhm and 2 to 10 pF |
| ibias | input | 10 uA sunk from a source on vdd, about 0.45 V; no current when disabled |

The bias pin carries the wake-up preset capacitor, so the outside source must park it at vdd while en is low. Capacitance added on that pin outside the cell slows the settling of the bias line at the fast corners (0.5 pF lengthens the wake-up at fast_hot from 62 to 72 ns), so it should stay below 0.2 pF.
