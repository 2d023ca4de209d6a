# navbuf

navbuf is a power-gated unity-gain reference buffer on IHP SG13G2 for the burst-mode receiver of an optical link. It copies a 0.80 to 0.90 V reference onto a 10 kOhm rppd resistor-string DAC loaded with 2 to 10 pF at its output pin, and wakes from enable to within 1 mV well inside 1 us. It runs from 1.08 to 1.32 V over -40 to 105 C on sg13_lv devices only, and takes a 10 uA bias current from outside. The amplifier is a two-stage Miller OTA with an NMOS input pair, a PMOS common-source second stage under a power-gating header, a cap_cmim compensation capacitor and an rppd nulling resistor. A bias and power-down network parks every internal node while disabled and presets the bias line by charge sharing at wake-up.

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
   vfb ---->| inn   tail M5, bleeders, header MH, M6,      |---+--> vout
            |       sink M7a/M7b, Cc with Rz               |   |
            +----------------------------------------------+   |
   vfb is tied to vout at the load <---------------------------+
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its limit, typical and worst figure, corner, margin and source, the wake-up at each corner beside its settling tail and overshoot, the programmable level with its re-wakes, the power-up and burst behaviour, the supply rejection and noise, and the model. The table below is from the same run, `signoff run signoff/navbuf.toml` on commit 389fd6a, which ended with every locked row met and three rows of the project's own missed, each of which stands in `signoff/pending`: model_rewake, edge_step and level_rewake_overshoot. Every bench runs the top level `spice/navbuf_top.sp` at code 0 unless its row names a code: the drawn core and the drawn level cell as signoff extracts them (capacitance only), the wires between them as estimated in `spice/navbuf_top.sp`, and the decoder's gate netlist with the kit cells, like the testbench's enable inverter, extracted from the kit's own layouts, so no row runs on a schematic. Each row was held at vref 0.8 and 0.9 V at 12 corners: tt, slow_cold, slow_hot and fast_hot of the specification, and slow_cold_bcs, fast_cold, fast_cold_wcs, fast_cold_rw_cb, slow_hot_rb_cw, typical_low_hot, fs_low_hot and ff_low_hot, which the crossings showed to be the worst for the loop (doc/crossings.rst). Power and function_tt are held at tt only, and the offset at tt with 30 fixed-seed mismatch samples. The model rows come from the Verilog-A model, whose parameters are taken at each corner from block runs of the same netlists.

The column "before" gives each row from `.ci/run` on a clean clone of commit 10dc8a2, where the level cell ran from its netlist and clamped fb to vss while parked. The loop, level and offset benches now solve their operating point to a reltol of 1e-5 from a full nodeset, which moved the phase margin by up to 0.07 degrees against the default tolerance.

| row | limit | before | worst | where | margin |
|---|---|---|---|---|---|
| function_tt, settled error at tt | at most 5 mV | 0.70 mV | 0.70 mV | tt, vref 0.9 | 4.30 mV |
| function, settled error | at most 5 mV | 1.46 mV | 1.46 mV | fast_hot, vref 0.8 | 3.54 mV |
| wake, 10 pF | at most 1000 ns | 71.6 ns | 71.6 ns | slow_cold_bcs, vref 0.9 | 928 ns |
| wake_stretch, 10 pF | at most 250 ns | 71.6 ns | 71.6 ns | slow_cold_bcs, vref 0.9 | 178 ns |
| phase_margin, 2 to 10 pF | at least 55 deg | 56.01 deg | 55.96 deg | ff_low_hot, 10 pF, vref 0.8 | 0.96 deg |
| ugb, 5 pF | at least 30 MHz | 30.89 MHz | 30.85 MHz | slow_hot_rb_cw, vref 0.9 | 0.85 MHz |
| loop_gain, 10 pF | at least 50 dB | 50.74 dB | 50.73 dB | ff_low_hot, vref 0.9 | 0.73 dB |
| offset_sigma | at most 3 mV | 0.95 mV | 0.95 mV | tt, vref 0.8 | 2.05 mV |
| disabled_current | at most 1 uA | 0.914 uA | 0.909 uA | fast_hot, vref 0.9 | 0.091 uA |
| power | at most 1.1 mW | 1.045 mW | 1.045 mW | tt, vref 0.9 | 0.055 mW |
| model_agreement | at most 15 % | 12.1 % | 14.4 % | fast_cold_wcs, vref 0.9 | 0.6 % |
| pair_saturation (own row) | at least 0 mV | 61.1 mV | 61.1 mV | fs_low_hot, vref 0.9 | 61.1 mV |
| phase_margin_cold (own row) | at least 55 deg | 56.03 deg | 56.00 deg | fast_cold_rw_cb, 10 pF, vref 0.9 | 1.00 deg |
| wake_tail (own row) | at most 20 ns | 10.1 ns | 10.1 ns | fs_low_hot, vref 0.8 | 9.9 ns |
| model_rewake (own row) | at most 15 % | 19.2 % | 15.1 % | slow_hot, vref 0.8 | -0.1 % (missed, pending) |
| edge_step (own row, new) | at most 5 mV | 81 mV | 5.03 mV | fast_cold_wcs, vref 0.9 | -0.03 mV (missed, pending) |
| model_ugb (own row) | at least 30 MHz | 30.58 MHz | 30.56 MHz | slow_hot_rb_cw, vref 0.9 | 0.56 MHz |

The "before" of edge_step is the largest step at the disabling edge over the 24 runs of the model's cycle deck on commit d0a62e1, where fb was clamped to vss while parked.

`signoff run signoff/navbuf_core.toml` ends SIGNOFF PASS: zero DRC errors, an LVS match, 2.64 pF of extracted wiring capacitance, and a settled error at tt of 0.70 mV on the extracted netlist. The cell is 67.1 x 218 um (14,628 um2). `signoff run signoff/navbuf_lvl.toml` ends SIGNOFF PASS: zero DRC errors, an LVS match, and the tap ratios within 64 ppm of 56/(56 + k) on the extracted level cell (slow_hot, limit 1000 ppm). The cell is 87.8 x 77.5 um (6,804 um2).

The loop rows keep the least margin at their worst corner: the phase margin 0.96 degrees (2%), the bandwidth 0.85 MHz (3%) and the loop gain 0.73 dB. With the core alone and the same double injection, the phase margin at fast_cold_rw_cb with 10 pF and vref 0.9 was 56.30 degrees and the bandwidth at slow_hot_rb_cw with 5 pF 31.03 MHz, against 56.00 degrees and 30.85 MHz with the drawn level cell and the estimated wires (`signoff sim` of a copy of the loop deck with vfb tied to the core's input, and of tb/loop.sp, on commit 389fd6a's circuit). The level cell costs 0.31 degrees and 0.18 MHz of that, from tap 0, the other taps' junctions on fb and the estimated wires, which stands in `signoff/pending`, and the drawing itself costs 0.01 degrees and 0.03 MHz against its netlist. The drawn core adds about 0.8 pF on n1, and Cc and Rz can only trade the first two against each other (doc/failures.rst, compensation after extraction). Under mismatch (`make loop-samples`, 30 fixed-seed samples at each row's worst corner, doc/records.rst, on the drawn cells) the worst samples were 50.63 dB, 55.90 degrees and 30.08 MHz, every sample within its limit, and the bandwidth kept only 0.08 MHz. Its spread comes mostly from the single bias diode MB against the 34 tail units. Power keeps 5% of its limit. The disabled current keeps 9%, because the decoder stays powered while en is low and leaks about 60 nA at fast_hot. model_agreement keeps 0.6 points at fast_cold_wcs, where the model wakes 6.4 ns early.

The wake-up settles on no tail: the last exit from 0.5 mV follows the last exit from 1 mV by at most 10.1 ns at any CI corner (1.4 ns at tt), against up to 39 ns before the bias line was mended, and the wake-up time moved by at most 0.7% between reltol 1e-4 and 1e-5 (`make tolerance`, doc/records.rst, before the level cell). Outside CI, at the crossing ff, 1.32 V, 105 C with passives at wcs, the tail was 19.9 ns, the least margin of that row (doc/crossings.rst). The wake-up is 43.9 ns at its shortest (fast_cold_wcs, vref 0.8) and 71.6 ns at its longest (slow_cold_bcs, vref 0.9), and it overshoots by 22.0 mV (slow_hot, vref 0.9) to 74.3 mV (slow_cold_bcs, vref 0.8). That is short of the aim of about 40 ns and 20 mV, because n1 and nd are parked at vdd, and the aim stands in `signoff/pending`.

While en is low, fb follows vfb through tap 0 and the park device, so nothing pulls the OTA's input away from vout at any off time. At the disabling edge vout still rises by 2.0 to 5.0 mV at code 0 for about 2 ns (the project's row edge_step, 5 mV, missed by 0.03 mV at the three fast cold corners), because en_b's edge couples through the header into M6's source before the vout clamp holds vout, and by 1.3 mV at code 7. After 10, 20 and 100 ns off, vout overshoots at code 0 by as much as the wake-up from a long park (up to 76 mV at slow_cold_bcs after 20 ns off) and is back within 1 mV 43 to 74 ns after en returns. At code 7 the re-wakes overshoot by at most 4.7 mV at slow_cold, slow_hot and slow_hot_rb_cw but by 34.6 mV at slow_cold_bcs after 100 ns off, as its first wake-up does, against the project's row level_rewake_overshoot (20 mV), which stands in `signoff/pending`. Both overshoots come from nd parked at vdd: holding nd at its working level for the first 5 ns removed the one at code 7 (doc/failures.rst, overshoot of a re-wake at code 7).

The model predicts the transistors' wake-up within 14.4% at all 24 runs, so model_agreement is met, and the re-wakes after 20 and 100 ns off within 14.9% at 23 runs, with no parameter taken from the compared run. With fb parked on vfb the re-wake after 20 ns off at slow_hot_rb_cw came from 19.2% to 10.5%, but at slow_hot with vref 0.8 the model still wakes 10 ns early (15.1%), where the transistors wake 5 ns later after 20 ns off than from a long park. The project's row model_rewake stands in `signoff/pending`, with its attempts in doc/failures.rst. After 10 ns off, which no row holds, the model misses by up to 29.6% (slow_cold_bcs, vref 0.9).

At tt with vref 0.9 the loop gain is 58.1 dB, the phase margin at 10 pF 60.9 degrees, the bandwidth at 5 pF 45.2 MHz and the least pair margin 221 mV. rz_gm6, Rz times gm6 at the operating point, is 7.4 at tt and 5.3 to 10.4 over the corners. The planted faults are caught: the Miller capacitor returned to vss, in the netlist and the drawn cell alike, fails phase_margin_cold (19 to 27 degrees left at its four cold corners, 40 loop runs in place of the 120 of phase_margin), the tail drawn with 17 units in place of 34 fails model_ugb, codes 3 and 4 swapped in a copy of the decoder fail logic_failures, and the plates of Cc swapped in the layout fail lvs in navbuf_core.toml. The open items in `signoff/pending` are model_rewake, edge_step and level_rewake_overshoot, the nulling resistor, which sits at 5 to 10 times 1/gm6 rather than near it, the wake-up aims, the code-0 margin that the level cell costs and the model's level.

## Programmable output level

| code k | lvl[2:0] | G(k) = 1 + k/56 | vout at vin 0.80 V (mV) | highest vin for vout 0.90 V (mV) | tap switch |
|---|---|---|---|---|---|
| 0 | 000 | 1.0000 | 800.0 | 900 | tap 0, 80 um, vfb to fb, foot open |
| 1 | 001 | 1.0179 | 814.3 | 884 | 2 um |
| 2 | 010 | 1.0357 | 828.6 | 869 | 4 um |
| 3 | 011 | 1.0536 | 842.9 | 854 | 6 um |
| 4 | 100 | 1.0714 | 857.1 | 840 | 8 um |
| 5 | 101 | 1.0893 | 871.4 | 826 | 10 um |
| 6 | 110 | 1.1071 | 885.7 | 813 | 12 um |
| 7 | 111 | 1.1250 | 900.0 | 800 | 14 um |

The rows of the level are the project's own, each held on the shortest bench that shows it, at the corners that bound it, from the same run as the results above (`signoff run signoff/navbuf.toml` on commit 389fd6a):

| row | limit | worst | where | margin |
|---|---|---|---|---|
| level_error, vin 0.80 V, 10 pF, 20 Ohm sense line, every code and corner | at most 5 mV | 1.84 mV | fast_hot, code 1 | 3.16 mV |
| level_phase_margin, codes 1 to 7, 2 and 10 pF, cold corners | at least 55 deg | 59.2 deg | fast_cold_rw_cb, code 1, 10 pF | 4.2 deg |
| level_disabled_current, every code, fast_hot | at most 1 uA | 0.928 uA | code 7, vref 0.9 | 0.072 uA |
| level_power, code 7, tt | at most 1.1 mW | 1.070 mW | vin 0.80 V | 0.030 mW |
| level_wake, code 7, slow corners | at most 250 ns | 107.5 ns | slow_cold | 142.5 ns |
| level_rewake_overshoot, code 7 after 10, 20 and 100 ns off, slow corners | at most 20 mV | 34.6 mV | slow_cold_bcs, 100 ns off | -14.6 mV (missed, pending) |
| level_edge_step, code 7, the same runs | at most 5 mV | 1.28 mV | slow_hot | 3.72 mV |
| level_settle, code steps 3 to 4, 4 to 0, 0 to 7, 7 to 0, bits 200 ps apart | at most 100 ns | 73.9 ns | slow_hot | 26.1 ns |
| level_clip_recovery, code 7 at vin 0.90 V and 1.08 V | at most 100 ns | 33.8 ns | slow_hot | 66.2 ns |
| level_clip_return, settled error after the recovery | within 5 mV | 1.20 mV | fs_low_hot | 3.80 mV |
| logic_failures and logic_unknowns, Icarus | 0 | 0 of 80 checks | | |
| gate_failures, gate netlist as transistors, every corner | 0 | 0 of 144 checks | | |
| flow_setup_slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.42 ns | slow | 0.42 ns |
| flow_hold_slack, slow and fast Liberty | at least 0 ns | 0.076 ns | fast | 0.076 ns |
| flow_drc, flow_drive, flow_decaps, flow_netlist | 0 | 0 | | |

The level error is held at the corners without mismatch. The offset's sigma of 0.95 mV, times the gain of 1.125 at code 7, takes 3.2 mV at three sigma, so the level row keeps little beyond that at fast_hot. Code 7 with vin at 0.90 V asks 1.0125 V, and at 1.08 V vout still follows to within 0.5 mV instead of clipping, since the output stage reaches about 1.05 V (`make overdrive`). The clip bench holds the recovery from it all the same.

The level is set by ratio. The feedback string of 63 rppd units (29.9 kOhm) runs from the sense pin vfb to the foot switch, and tap k lies at 56/(56 + k) of it from the foot, so vout = G(k) vin with the OTA's inverting input fb on that tap. At code 0 the foot is open, the string draws nothing, and tap 0 joins vfb straight to fb: the cell is the unity-gain buffer of the specification, and every locked row is held there. At codes 1 to 7 the string draws vout / 29.9 kOhm, 30 uA at 0.90 V, through the sense line, so each 33 Ohm of that line adds 1 mV to the level at code 7. The level rows are held with 20 Ohm in the sense line, and the sense line must stay within that.

The loop gain and bandwidth fall with the code, by the feedback factor 56/(56 + k) and by the string's load on vout (`make level-codes`, doc/records.rst, on commit b5e11af, vin 0.80 V):

| code | loop gain at tt (dB) | loop gain at ff_low_hot (dB) | crossover at tt, 5 pF (MHz) | crossover at slow_hot_rb_cw, 5 pF (MHz) | phase margin at tt, 10 pF (deg) |
|---|---|---|---|---|---|
| 0 | 58.79 | 54.35 | 45.21 | 31.14 | 60.94 |
| 1 | 57.76 | 53.11 | 42.58 | 29.47 | 63.26 |
| 3 | 57.58 | 52.44 | 42.11 | 29.06 | 64.10 |
| 5 | 57.22 | 51.37 | 41.64 | 28.52 | 65.18 |
| 7 | 56.72 | 49.74 | 41.37 | 28.01 | 65.98 |

At codes 1 to 7 the crossover at slow_hot_rb_cw lies below the 30 MHz that the specification holds at code 0, and at code 7 the loop gain at ff_low_hot is 49.74 dB against the 50 dB held at code 0. The level row holds the settled accuracy at every code instead, and the code-step and wake-up rows hold the settling.

The decoder (rtl/navbuf_lvl_dec.sv) takes en and lvl and drives the active-low selects of taps 1 to 7, the foot switch and the park of fb. Tap 0 is closed exactly while the foot is open, at code 0 and while parked, so the foot drives tap 0's gate as well. With en low taps 1 to 7 are deselected, the foot is open, tap 0 is closed and a 1 um NMOS on park joins fb to vfb, whatever lvl holds, so fb follows vfb, and vout through the sense line, at any off time. `tb/logic/run.py` runs two Icarus testbenches: one compares the decoder with its code table over every code and enable state, and the reset test holds en low with every mix of 0, 1, x and z on lvl and counts any unknown or wrong output. `flow/run.py` takes the decoder through the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) with DONT_BUFFER_PORTS = 1, fill cells without decaps, unit-drive cells only and no timing-driven placement, which would buffer every output, and times the routed block at the slow and fast Liberty corners with a 5% derate against a 4 ns virtual clock with 1 ns of input and output delay. `flow/gates.py` writes the routed netlist as `spice/navbuf_lvl_dec.sp` over the kit's standard-cell subcircuits, and every analog bench runs it as transistors, with the kit cells extracted from their own layouts. The planted fault `tests/faults/lvl_dec_swap.patch` swaps codes 3 and 4 in a copy of the RTL, and the logic bench must catch it.

At code 0 the level cell sits inside the loop of every locked row. The string hangs from vfb with its foot open, so it draws nothing, the feed-forward capacitor is shorted by tap 0, and tap 0's gate is fed through 10 kOhm so that its channel follows vfb above a few MHz. Against the core alone the drawn cell with its estimated wires costs the phase margin 0.31 degrees and the bandwidth 0.18 MHz (`signoff/pending`), and the disabled current 60 nA to the decoder's leakage, while the loop gain, offset, power and settled error are unchanged. Parking fb on vfb in place of the old clamp to vss cost nothing in the disabled current (0.928 uA at fast_hot and code 7, against 0.931 uA).

## Circuit

Each block is a hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device. The operating currents below are from an operating point of the wake bench's circuit at tt, 1.2 V, vref 0.9 V, on the schematic.

| device | size | role |
|---|---|---|
| M1, M2 | 4 x 7.5/0.7 um a side, sg13_lv_nmos | input pair in moderate inversion (Vgs - Vth 0.14 V, gm/Id 11), 160 uA a side, gm1 1.8 mS |
| M3, M4 | 1000/0.4 um, sg13_lv_pmos | mirror load in weak inversion, so that nd stays high enough for M1 |
| M5 | 34 units of 2/1 um over a 20/0.13 um foot switch | tail, 316 uA |
| bleeders | one unit of 2/1 um from nd and one from n1 to the foot | 10 uA each, keep the mirror conducting while M1 is off at wake-up |
| MH | 1200/0.5 um | header of the second stage, 3 to 4 mV drop, off when disabled |
| M6 | 4280/0.3 um | second stage in weak inversion, 526 uA, gm6 13.9 mS |
| M7a | 80/0.3 um, gate on en_d | cascode of the sink, keeps vout off the bias line, off when disabled |
| M7b | 38 units of 2/1 um | sink, 436 uA |
| Cc | cap_cmim 54.6 x 54.6 um, 4.5 pF | Miller capacitor |
| Rz | rppd 4 x 8 um, about 0.5 kOhm | nulling resistor, 7.5 times 1/gm6 |
| MB | 2/1 um over a 2/0.13 um source switch | bias diode, one mirror unit |
| preset | cap_cmim 16 x 16 um on the bias pin | charge shared with vbn at wake-up |

The level cell navbuf_lvl (`spice/navbuf_lvl.sp`) sits between the sense pin vfb and the OTA's inverting input fb. `spice/navbuf_top.sp` joins it to the drawn core and the decoder, and every bench instantiates that top level.

| device | size | role |
|---|---|---|
| string | 63 rppd units of 2 x 3.4 um (474 Ohm), the seven upper segments cut to 0.90 to 1.11 units | 29.9 kOhm from vfb to the foot, tap k at 56/(56 + k) |
| foot | 40/0.13 um NMOS | closed at codes 1 to 7, about 15 Ohm |
| tap 0 | 80/0.13 um PMOS, its gate on foot through 10 kOhm of rppd | joins vfb to fb at code 0 and while en is low |
| taps 1 to 7 | 2, 4, 6, 8, 10, 12 and 14/0.13 um PMOS | fb onto tap k, graded so that Cf charges alike at every code |
| Cf | cap_cmim 45 x 45 um, 3.0 pF, top plate on fb | feed-forward across the tap at codes 1 to 7, shorted by tap 0 at code 0 |
| park | 1/0.13 um NMOS | joins fb to vfb while en is low, below tap 0's reach of about \|Vtp\| |

Rz lies well above 1/gm6, so its zero moves into the left half-plane and sits near the output pole at 10 pF (the nulling resistor is treated in section 4.3 of "Single-ended two-stage op-amp design (5T-OTA plus common-source stage)"). The loop bench prints rz_gm6, Rz times gm6 at the operating point, which is 7.5 at tt with vref 0.9. Its value balances the bandwidth at slow_hot with rppd at bcs against the phase margin at ff and -40 C, where the pole of Rz with the 3.5 to 4 pF of M6 on n1 approaches the crossover. Nearer 1/gm6 the phase margin falls below the limit (doc/failures.rst), so the difference stays open.

The loop bench reads the pair's drain margin and gm6 from replicas of one pair instance, M6 and Rz, held at the voltages of the real devices, because extraction renumbers the devices of the cell. A test holds the replicas to the netlist's sizes.

The mirror line vbn carries 75 units of gate (the tail, the sink's lower devices, the bleeders and MB). The sink's cascode M7a keeps vout's swing off that line, and its output resistance adds about 0.7 dB of loop gain at 1.08 V and 105 C. Its gate is en_d, which turns it off while the cell is parked, since with its gate at vdd it would leak about 60 nA through its oxide at fast_hot.

When en is low, nd and n1 are pulled to vdd, vbn and vout to vss, the header, the cascode and MB's source switch are open, and the bench's bias source parks the bias pin and the preset at vdd. At the rising edge the preset's charge lands vbn within 5% of its working level by 30 ns at every corner, M2 pulls n1 down until M6 turns on, and vout slews and settles. While M1 is off during the slew, the bleeder on nd keeps about 10 uA in the mirror, so that M4 catches n1 sooner as vout reaches vin.

The enable path inside the core is two transistor-level inverters simulated with the rest. The only synthesised logic is the level decoder, described under the programmable output level below.

## Model

`model/navbuf.va` is a continuous-time Verilog-A model of wake-up and settling, compiled by OpenVAF. It senses en against vdd/2 through a tanh and a lag that gives the enable buffer's delays, and holds eight states: that lag, the bias pin and the bias line's charge (shared through the isolation switch, drained by the bias diode, recharged by the outside source while parked, and kicked as the sink's drain follows vout), the fall of n1, nd before the mirror conducts, M4's current behind the mirror's pole, the first stage on Cc with its slew limit, and the second pole. The pin, the line, n1, nd and vout relax toward their parked levels while en is low, so a re-wake starts where the circuit is.

Every parameter comes from block runs of the extracted cell at the same corner, run by the model bench (`model/bench.py`, bench `model` in `signoff/navbuf.toml`): the loop deck (`model/loop.sp`: levels, settled and bias sweeps, loop gain at the bench's load, at 5 pF and at 8 and 12 uA of bias), start-ups with the loop open and vout held at vss and with the pair off (`model/start.sp`), a start-up with the pair balanced and vout held, with a second landing from a partly recharged pin and a ramp of vout (`model/balance.sp`), and a reference step followed by a park (`model/step.sp`). `model/fit.py` takes the parameters from them, naming the deck of each. Each deck starts its operating point from the awake and parked node voltages that `model/points.sp` solves once at the corner. The bench then runs the transistors and the model on `model/cycle.sp`, a wake-up from the parked operating point followed by re-wakes after 20, 100 and 10 ns off, and prints wake_err_pct for the row model_agreement and rewake_err_pct, the worse of the 20 and 100 ns re-wakes, for the project's row model_rewake. Only the transistors' wake-up times and overshoot, the dip and overshoot of each re-wake and the step of vout at each disabling edge (the project's row edge_step) are read from that run. The model takes the load through the second pole, the unity-gain frequency and the slew rate measured at the bench's load. The short bench `model_loop` runs the loop deck alone and prints the model's bandwidth at 5 pF for the row model_ugb, so that the half-tail fault reruns only that block. The datasheet lists the states, each parameter with its deck, and the agreement at every corner.

## Layout

navbuf is drawn as one cell by `layout/navbuf.tcl`, a Magic script that places the kit's device generators and wires them with straight buses and trunks. `make layout` runs it and writes `build/layout/navbuf.gds`, and `layout/extblock.py` then adds the EXTBlock layer (111/0) over the rppd body, which Magic does not write. The GDS is never committed. The cell is 67.1 x 218 um (14,628 um2).

![navbuf layout](doc/layout.png)

From the bottom, the cell holds the preset capacitor and the enable and park devices, the tail row with the bias diode, the bleeders, the input pair, the mirror, the header, M6 under Cc, and the sink's cascode and lower rows with Rz beside them. Supplies, the stage nodes and the gate lines run as Metal4 trunks, vertical over the arrays, and the ports are labelled on Metal4 at the bottom edge (en on Metal3 at the left edge).

| block | arrangement |
|---|---|
| M1, M2 | common centroid, ABBA over BAAB in two rows, a dummy at each row end on its own diffusion |
| M3, M4 | interdigitated ABBA in rows of 10 um fingers, a one-finger dummy at each row end |
| M5, MB | one row of 2/1 um units with dummies at the ends, MB beside the tail |
| bleeders | one two-finger row above the tail (nd, foot, n1), a dummy on its own diffusion at each end |
| M7a | one row of eight 10 um fingers, its gate line on en_d below the row |
| M7b | one diffusion per row (vss, b, sink, b, vss), so the row ends are vss dummies |
| MH, M6 | multi-finger rows under the N-well (12.5 and 10.7 um fingers), the header over M6 |
| Cc, preset | cap_cmim without a guard ring, Cc over M6 with its bottom plate on vout |
| Rz | one rppd bar with bar 0, in the margin beside the sink |

Substrate ties run across the cell at most every two or three rows, and an N-well tie follows each row of MH and M6. `make rules` runs `layout/rules.py`, the project's own check of two kit rules on the GDS: LU.b (every part of N+ active in the P-well within 20 um of a pSD tie) and the spacing beside wide Metal1 to Metal5 and TopMetal2 lines. It prints each violation with its place and exits non-zero on any. `make layout-png` writes `doc/layout.png` with `layout/picture.py`.

The level cell navbuf_lvl is drawn as its own cell of 87.8 x 77.5 um (6,804 um2) by `layout/navbuf_lvl.tcl`, which `make layout` runs after the core's script and writes to `build/layout/navbuf_lvl.gds`. The top level that joins it to the core and the decoder is not drawn yet, so `spice/navbuf_top.sp` adds an estimate of the wires between the cells.

![navbuf_lvl layout](doc/layout_lvl.png)

| block | arrangement |
|---|---|
| string, foot units | eight rows of seven identical 2 x 3.4 um rppd bars, a dummy bar at each row end with both heads on vss |
| string, cut segments | one row of the seven segments above the foot units, drawn on a 5 nm grid so that each length is exact, with end dummies |
| taps 1 to 7 | one row in an N-well above the string, each switch over its tap's junction, fb on the inner diffusions |
| tap 0, park | at the left end of the tap row, nearest the fb and vfb pins, the park NMOS beside tap 0 |
| tap 0's gate resistor | one rppd bar standing under tap 0, its head on the gate |
| Cf | one 45 x 45 um cap_cmim block at the left, its top plate reaching fb through a short TopMetal1 tab |
| foot switch | at the bottom right, beside the string's foot |
| fb | one 0.4 um Metal3 line from Cf's via stack past the park device, tap 0 and taps 1 to 7 |

The extracted fb node carries about 8 fF to vss, 1.8 fF to vdd and 30 fF to vfb, the last in parallel with Cf. `make rules` checks both cells, and `make layout-png` also writes `doc/layout_lvl.png`. `make lvl` runs `signoff run signoff/navbuf_lvl.toml`, which holds the level cell alone to zero DRC errors, an LVS match and its tap ratios: with vfb at 0.9 V through 100 Ohm, v(fb)/v(vfb) at every code is within 1000 ppm of 56/(56 + k), which is 0.9 mV at the output.

## Running

The project needs the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, ngspice 45, Magic, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, matplotlib, pytest and klayout (`pip install -r requirements.txt`), and `signoff`, the sign-off command of this machine, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make wake     # the main job: wake-up from enable at the typical corner
make check    # the tests, the layouts and their rule check, the three signoff runs, then the pending list
```

`make loop`, `make offset`, `make off`, `make supply`, `make model`, `make level`, `make level_loop`, `make codestep`, `make clip`, `make gates`, `make logic` and `make flow` run the other benches at one corner (`CORNER=slow_cold`, for example). `make decoder` runs the decoder through the stock OpenROAD flow in `build/flow` and writes its gate netlist again as `spice/navbuf_lvl_dec.sp`. `make crossings` runs the loop, wake and off benches once at the crossings that CI does not hold (fs at 1.08 V and -40 C, ff at 1.32 V and 105 C with res and cap at wcs, and fs at 1.08 V and 105 C with res and cap at bcs). Its log is written to `build/crossings.log`.

`make core` runs `signoff run signoff/navbuf_core.toml`, which holds the drawn core alone to zero DRC errors, an LVS match and its settled error at tt on the extracted netlist, and plants the plate-swap fault. `make lvl` runs `signoff run signoff/navbuf_lvl.toml`, which holds the drawn level cell alone to zero DRC errors, an LVS match and its tap ratios. `signoff/navbuf.toml` names the same GDS files, so every row there runs on the netlists that signoff extracts from them.

Three targets make records that CI does not hold, for the datasheet. `make plots` runs the loop, offset and model benches at the corners that bound each curve and draws the PNG plots in `doc/` with `doc/plots.py`. `make burst` runs the model bench at `CORNER` and then the model through 1000 enable cycles with `model/burst.py` (on times of 1 to 10 us and off times of 10 ns to 5 us from a fixed seed), reporting the worst wake-up to 1 mV. `make records` runs the power-up and burst benches of `sweeps/records.toml` on the transistors at tt, slow_cold_bcs and fast_hot, the burst bench with en low for 10 ns, 20 ns, 100 ns and 1 us between 1 us on periods, printing the dip of vout and the wake-up after each. `python3 doc/results.py "RUN"` writes the datasheet's results tables (`doc/results.rst`) from the last `signoff run signoff/navbuf.toml`.

Eight more targets make the records of `doc/records.rst`, each run in its own folder under `build/rec`, six from benches in `sweeps/records.toml` and two from `signoff/navbuf.toml`. After the runs, `doc/records.py` writes the record's results file in `doc/records/`, with the commit and the command of the run, and its plot, and then rewrites the page from every results file. A missing run folder, an unread figure or a failed run fails the target.

- `make psrr` runs `tb/psrr.sp` at every corner with vref 0.8 and 0.9 V and reports the supply rejection at tt and at the corner with the least rejection over 1 Hz to 100 MHz.
- `make noise` runs `tb/noise.sp` at every corner, vref 0.8 and 0.9 V and loads of 2 and 10 pF, and reports the output noise from 1 kHz to 1 GHz and the density at 1 MHz at tt and at the noisiest corner.
- `make loop-samples` runs the loop bench with 30 mismatch samples at the worst corner of each loop row, and reports each row's worst sample and its margin.
- `make tolerance` runs the wake deck with reltol 1e-4 and 1e-5 at `TOLERANCE_CORNERS` (slow_cold_bcs, fast_cold_wcs and fast_hot by default, the longest wake-up, the longest settling tail and the corner where the tail was longest before the bias line was mended) through `meas/tolerance.py`, and reports the move of t_wake_ns between the two.
- `make overdrive` runs `tb/overdrive.sp` at tt and slow_hot with vdd at 1.08 V, and reports where vout stops following vin above 0.90 V, the settled error at 0.95 and 1.00 V and the recovery after vin returns.
- `make model-loads` runs the model bench at tt and slow_cold_bcs with vref 0.9 V at 2 and 10 pF, and reports the model's agreement with the transistors on the wake-up and on the re-wakes after 20 and 100 ns off at each load.
- `make nobias` runs `tb/nobias_open.sp` and `tb/nobias.sp` at tt and fast_hot, and reports vout, the supply current and vbn when en is high and no bias current flows.
- `make level-codes` runs the level's loop deck at every code at tt, slow_hot_rb_cw and ff_low_hot with 5 and 10 pF, and reports the loop gain, crossover and phase margin at each code.

CI (`.ci/run`) installs the packages, checks that ngspice, Magic, OpenVAF, Icarus, Yosys, OpenROAD, signoff, the kit and the stock flow are present, and runs `make check`. On a clean clone of commit 9ad17ad with an empty HOME it passed in 24.0 minutes on the 8 cores of this machine, with 479 tests passed, `signoff run signoff/navbuf_core.toml` and `signoff run signoff/navbuf_lvl.toml` ending SIGNOFF PASS, and `signoff run signoff/navbuf.toml` ending SIGNOFF OPEN with model_rewake, edge_step and level_rewake_overshoot open (in `signoff/pending`), with every figure within 0.07% of the run on commit 389fd6a that the tables quote (the wake and off decks were shortened between them), and its three faults caught. Only SIGNOFF PASS is signed off. `signoff run signoff/navbuf.toml` takes most of that, 18.9 minutes for the rows and 3.0 for the faults: the model bench's four block decks, its operating points and its 735 ns compared run at each of the 24 corner and reference pairs, 28 wake-ups, 144 loop runs, each a voltage and a current run, 96 level runs and 56 loop runs of the level, the disabled current at 40 points, and the decoder's flow, and under the faults the 40 loop runs of phase_margin_cold and the 24 runs of model_loop. A second clean-clone run, of commit 254d9e0, whose changes since 9ad17ad simulate nothing differently, took 30.1 minutes (1808 s, the rows 24.2 minutes) with the same results, and its tests alone took 21% longer, so the machine's speed moves the time by that much. signoff starts the runs in the order of the rows, and that run's last four minutes held only the flow, the clip and code-step benches and the code-7 wake-ups, so the rows with the longest single runs now come first in `signoff/navbuf.toml`. The commit before, d0a62e1, took 1905 s on a clean clone.

## Files

| folder | contents |
|---|---|
| spice | navbuf.sp (the drawn core), navbuf_top.sp (core, level cell and decoder), one hand-written file per block, and the decoder's generated gate netlist |
| rtl | the level decoder in SystemVerilog |
| flow | the script that runs the stock OpenROAD flow on the decoder, its configuration and SDC, and the gate-netlist writer |
| tb | the bench decks, the rppd string load, the level code, and the decoder's Icarus testbenches in tb/logic |
| meas | Python measurement scripts run after the wake, loop and record benches |
| model | the Verilog-A model, its block decks, the model bench and its fit, and the burst record |
| signoff | the locked limits, navbuf.toml, navbuf_core.toml, navbuf_lvl.toml and the pending list |
| sweeps | the crossings and records configurations |
| layout | the Magic scripts of the core and the level cell with their shared drawing steps, the EXTBlock step, the rule check and the picture script |
| tests | pytest tests of the measurement, model, rule, plot and picture scripts, their cases and the planted faults |
| doc | datasheet with its results tables and plots, the records page with its results files and plots, design review table, design failures, crossings |

## Ports

| port | direction | level |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | 0 V, substrate |
| en | input | CMOS, high enables |
| lvl[2:0] | input | CMOS, the level code k, vout = (1 + k/56) vin; static or changed while enabled |
| vin | input | 0.80 to 0.90 V, gates only |
| vfb | input | sense input, tied to vout at the load, at most 20 Ohm of line; carries the level string's current at codes 1 to 7 |
| vout | output | follows vin into 10 kOhm and 2 to 10 pF |
| ibias | input | 10 uA sunk from a source on vdd, about 0.45 V; no current when disabled |

The bias pin carries the wake-up preset capacitor, so the outside source must park it at vdd while en is low. Capacitance added on that pin outside the cell slows the settling of the bias line at the fast corners (0.5 pF lengthens the wake-up at fast_hot from 62 to 72 ns), so it should stay below 0.2 pF.
