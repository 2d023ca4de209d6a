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

RESULTS

## Running

The project needs the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, ngspice 45, Python 3 with numpy and pytest (`pip install -r requirements.txt`), and `signoff`, the sign-off command of this machine, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make wake     # the main job: wake-up from enable at the typical corner
make check    # the measurement tests, then signoff run signoff/navbuf.toml, then the pending list
```

`make loop`, `make offset`, `make off` and `make supply` run the other benches at one corner (`CORNER=slow_cold`, for example). `make crossings` runs the loop, wake and off benches once at the crossings of the specified ranges (fs at 1.08 V at -40 and 105 C, ff at 1.08 V and 105 C, ff at 1.32 V with res and cap at wcs), which CI does not run. Its log is written to `build/crossings.log`.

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
