Design review
=============

The plan of navbuf was reviewed before design work against the specification and the locked limits, by hand calculation from the kit's process figures and model cards. A second review of the plan later added three cases (R11 to R13), a review of the built design, which had moved away from the plan, added R14 to R17, a review of commit 4c59c73 before the layout added F1 to F4, a review of commit c37abae added F5 to F9, and a review of commit 43ee969 added F10 and F11. A review of the plan of the programmable output level added L1 to L6. A review of commit d0a62e1 added F13 to F15, and a review of commit a84d2f1 added F16. Each line gives the failing case, its severity, the fix taken into the design and the row or run that covers it. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Phase margin at 10 pF falls to 45 to 51 degrees at tt and slow_cold when p2 is only 1.6 times the crossover and the mirror doublet at nd is left out.
     - serious
     - Budget at slow_cold with the doublet. Cc near 2.4 pF, gm6 of 9 to 11 mS, p2 at least 2.5 times the crossover, mirror in weak inversion so that its pole lies above 200 MHz.
     - phase_margin at every corner and load
   * - R2
     - Pair headroom was budgeted in the strong-inversion form at the wrong corner. At slow_hot, 1.08 V and vin 0.90 V, M1 and M2 drop to about 55 mV of Vds, the loop gain to 35 to 48 dB and the settled error to about 15 mV.
     - serious
     - Headroom written with Vgs and Vdsat for M1, M2, M5 and M6 and held at slow_cold, slow_hot and fs. Mirror in weak inversion, M6 sized so that Vsg6 plus the header drop equals Vsg3.
     - pair_saturation, loop_gain and function at every corner
   * - R3
     - M6 cannot meet leakage, gm6 and C1 at once. At 0.3 um a width that gives the transconductance leaks 0.8 uA at fast_hot.
     - serious
     - Long-channel PMOS header MH in series with M6's source, off when disabled.
     - disabled_current at fast_hot, phase_margin and pair_saturation
   * - R4
     - A series NMOS in the bias input either stays below threshold as a follower or leaks about 0.5 uA at fast_hot.
     - serious
     - The bias path opens at MB's source, and a switch with no DC current isolates MB's gate from vbn.
     - disabled_current at fast_hot, wake at slow_cold
   * - R5
     - The model had no state for the fall of n1 before vout moves, so it ran 13 to 19% ahead of the transistors.
     - serious
     - An n1 state discharged by the tail current, fitted from the open-loop start-up of the extracted cell. The built model also needed states for the bias line's kick and preset, nd and the preset's recharge (doc/failures.rst), and still misses the row by up to 1.7 points at five corners.
     - model_agreement, open in signoff/pending
   * - R6
     - The MIM plate-swap fault named lvs in the models configuration, and no fault moved a figure of the model.
     - minor
     - The layout fault belongs to navbuf_core.toml. The tail_half fault fails the project's row model_ugb, the model's bandwidth at 5 pF against the 30 MHz of ugb, in place of a slew-rate row, whose 18 V/us came from the plan and not from the specification.
     - faults check of both configurations
   * - R7
     - A charge preset sized at tt lands about 10% short at 1.08 V, where the working vbn is highest.
     - minor
     - Preset sized at slow_cold, since MB drains an excess in a few ns.
     - wake at slow_cold
   * - R8
     - Rz cannot stay within 1/gm6 to 1.5/gm6 at every corner, since rppd and gm6 spread independently.
     - minor
     - Rz near 1.2/gm6 at tt, judged at every corner by the phase margin. The built design needs about 0.7 kOhm, 7 to 9 times 1/gm6, because of the n1 capacitance of its weak-inversion M6, and this stays listed as open.
     - phase_margin
   * - R9
     - The offset budget left out the length mismatch of each instance, about 0.4 mV at 0.3 um.
     - minor
     - Pair near 0.3 um, four instances a side.
     - offset_sigma
   * - R10
     - A short wide header takes a third of the output headroom and degenerates gm6 by about 25%.
     - minor
     - Long, wide header dropping at most 15 mV.
     - pair_saturation, phase_margin
   * - R11
     - The crossover is highest at -40 C with cap_cmim at bcs, a combination that no locked corner has. With the header's resistance in gm6 the margin comes to about 53 degrees there.
     - serious
     - Three corners at -40 C were added (ss at 1.08 V with bcs, ff at 1.32 V with bcs and with wcs). The case held at 55.7 degrees with bcs, but ff with wcs showed 53.1 degrees from the pole of Rz with n1, so Rz was shortened and the tail raised.
     - phase_margin_cold, and phase_margin at those corners
   * - R12
     - A signed model error passes a model that wakes too early: 75 ns against 150 ns reads as -50%.
     - serious
     - wake_err_pct is defined as 100 abs(t_model - t_transistor) / t_transistor, and its script is tested with a model that is too fast and one that is too slow, and with a missing time.
     - model_agreement (the model is not built yet)
   * - R13
     - A resistor in the diode connection of M3 cannot raise nd, because M3's gate draws no current.
     - serious
     - The fallback, where needed, is a resistor from nd to M3's gate with a small NMOS sink on vbn, and an equal one at M6's gate. The design keeps the pair saturated without it (a deep weak-inversion mirror and M6), and a trial of the fallback cost 4 to 8 dB of gain.
     - pair_saturation at every corner
   * - R14
     - The preset capacitor sits on MB's gate node, the bias pin, so the outside source must park the pin at vdd and its capacitance enters the preset. With 3 pF added on the pin the wake-up at fast_hot is 125 ns, and with the bias source switched on together with en it is 98 to 123 ns.
     - minor
     - None needed, as both stay well inside 1000 ns and 250 ns. The README gives the pin's conditions.
     - wake at every corner
   * - R15
     - The loop gain misses 50 dB at 1.08 V and 105 C with vref 0.9 outside the locked corners: 49.96 dB at tt, 49.66 dB at ss with rppd at bcs, 48.4 dB at fs and 49.9 dB at ff. M6 sits about 30 mV from the edge of saturation and the pair's output conductance is four times M4's.
     - serious
     - A wider header, a stacked M7 and a narrower pair bring these to 50.03 to 50.7 dB, and the conditions are corners of the CI run. fs with passives at bcs stayed at 49.79 dB after three recorded attempts, until the resize of F1 brought it to 50.12 dB.
     - loop_gain at typical_low_hot, fs_low_hot, ff_low_hot and slow_hot_rb_cw, make crossings
   * - R16
     - rppd and cap_cmim have independent corners. At ff, 1.32 V, -40 C with rppd at wcs and cap_cmim at bcs the phase margin at 10 pF is 52.8 degrees, because the pole of Rz with the n1 capacitance falls near the crossover.
     - serious
     - Rz shortened to 4 x 10.5 um with the tail at 32 units, which gives 55.9 degrees there.
     - phase_margin and phase_margin_cold at fast_cold_rw_cb
   * - R17
     - With rppd at bcs and cap_cmim at wcs at ss, 1.08 V, 105 C, the bandwidth at 5 pF is 29.2 MHz, since a lower Rz removes the zero's lift while a larger Cc lowers the crossover.
     - serious
     - The same change gives 30.5 MHz there. R15 to R17 lie on one trade-off, so their margins are thin.
     - ugb at slow_hot_rb_cw
   * - F1
     - The loop rows stand within 2% of their limits (55.9 degrees, 30.5 MHz, 50.03 dB), and 200 fF more on n1 with 100 fF more on nd takes 0.64 degrees off the phase margin at fast_cold_rw_cb, so the extracted core is unlikely to hold them. Seen in the loop bench at fast_cold_rw_cb with the added capacitors, and in ``.ci/run`` on a clean clone of 4c59c73.
     - serious
     - The OTA was resized (doc/failures.rst, margin for the drawn core): 56.8 degrees, 31.6 MHz and 50.06 dB on the schematic. On the extracted cell, after Cc went to 54.5 um, the rows stand at 56.0 degrees, 30.5 MHz and 50.07 dB (``signoff run signoff/navbuf.toml`` on commit f240864). The 2 degree and 2 MHz target was not reached, and the loop gain cannot gain 2 dB at 1.08 V and 105 C. The README gives the margins.
     - phase_margin, ugb and loop_gain at every corner on the extracted netlist
   * - F2
     - At fs, 1.08 V, 105 C with passives at bcs the first stage gives 12.9 and the second 24.9, and M6 sits at 176 mV against a Vdsat of 141 mV. The pair runs at Vgs - Vth of about 0.25 V (gm/Id near 7), in strong inversion, while the documents called it weak inversion. Seen in the loop bench's operating point at that corner.
     - serious
     - The pair is now 4 x 7.5/0.7 um a side in moderate inversion (Vgs - Vth 0.12 to 0.18 V, gm/Id 9 to 14), and the netlist and README say so. The crossing's loop gain is 50.12 dB.
     - loop_gain, pair_saturation, ``make crossings``
   * - F3
     - Rz stays at 7 to 9 times 1/gm6 because n1 carries 2.5 to 2.9 pF, most of it M6 and M4. Seen in the loop bench's operating point.
     - minor
     - The loop bench prints rz_gm6, 7.5 at tt. Nearer 1/gm6 the phase margin falls (53.8 degrees at rz_gm6 3.8), so the difference stays listed as open in signoff/pending.
     - loop.rz_gm6 in every loop run, signoff/pending
   * - F4
     - Wake-up overshoots by 25 to 95 mV before it settles (0.990 V for a 0.9 V reference at slow_cold_bcs), and the string's taps carry it to the receiver. Seen in the wake waveforms of the review run.
     - minor
     - The wake bench prints overshoot_mv. After the resize the worst is 81.8 mV (wake bench at every corner on the schematic, commit 7842f02) at slow_cold_bcs, vref 0.8, against 95.0 mV before.
     - wake.overshoot_mv at every corner
   * - F5
     - The bias line settles on a slow tail. vbn is 10% high 30 ns after the edge at ff_low_hot and recovers with a time constant of 50 to 60 ns, because one 10 uA diode drives about 390 um2 of gate with the preset, vout kicks vbn through the sink's gates, and the preset lands in proportion to vdd. vout's last exit from 1 mV lies on that tail, so the wake-up moves 3 to 5% with reltol and the model misses its row.
     - serious
     - The sink is 38 units under a cascode gated by en_d, which removes the kick and 60% of the line's gate, and the preset is 16 x 16 um (doc/failures.rst, slow tail of the bias line). The wake bench prints tail_ns, the time from the last exit of the 1 mV band to that of the 0.5 mV band. In ``signoff run signoff/navbuf.toml`` on commit 43be8d8 the tail is at most 10.0 ns at every CI corner (wake_tail, 20 ns), model_agreement is met at every corner (worst 14.4%), and ``make tolerance`` moves the wake-up by at most 0.7% between reltol 1e-4 and 1e-5.
     - wake_tail and model_agreement at every corner, ``make tolerance`` (doc/records.rst)
   * - F6
     - The park levels make the wake-up long and overshooting. n1 falls from vdd for about 20 ns before vout moves, and nd, parked at vdd, holds the mirror off until M1 has discharged it, so vout overshoots by up to 83 mV and settles at 60 to 80 ns.
     - serious
     - A bias unit from nd and one from n1 to the tail's foot keep the mirror at about 10 uA while M1 is off. In the same run the overshoot is 20 to 69 mV and the wake-up 44 to 71 ns, against 83 mV and 79 ns before. The aim of about 20 mV and 40 ns is not reached and stands in signoff/pending.
     - wake.overshoot_mv and wake.t_wake_ns at every corner
   * - F7
     - CI takes 37.8 to 40.1 minutes against the 30-minute aim. The extracted cell holds 1762 MOS, mostly fingers, and the model bench runs eight decks at 24 points, again under the half-tail fault.
     - serious
     - M6, the header and the mirror are drawn with wider fingers (840 devices), the model bench runs three decks, and the half-tail fault fails model_ugb on the short model_loop bench. ``signoff run signoff/navbuf.toml`` took 18.0 minutes on commit 43be8d8, and ``.ci/run`` on a clean clone of commit 8424362 with an empty HOME passed in 14.3 minutes.
     - the clean-clone CI run named in the README
   * - F8
     - The loop rows were never run under mismatch, and the one attempt stalled in the operating point of two samples at ff_low_hot.
     - minor
     - The stall came from the nodeset on vout alone, which opens the loop while it is applied, so a sample's offset drove n1 to a rail. The loop and offset benches now set n1 beside vout. ``make loop-samples`` runs 30 fixed-seed samples at ff_low_hot, fast_cold_rw_cb and slow_hot_rb_cw. Every sample meets its limit: the worst are 50.65 dB, 56.69 degrees and 30.14 MHz (commit b36f31e).
     - ``make loop-samples`` (doc/records.rst)
   * - F9
     - signoff reports navbuf's rows as met "on the schematic", because the benches' enable inverter, a kit cell, runs from its SPICE netlist, while the datasheet says extracted.
     - minor
     - signoff/navbuf.toml lists sg13g2_inv_1 with parasitics "c", so the inverter runs from the kit's layout, extracted, and signoff reports the rows as met on the configured netlists.
     - signoff's source of each row in ``signoff run signoff/navbuf.toml``
   * - F10
     - The model was fitted to the run that it is compared with. The start delay of n1 was iterated until the model's vout started when the transistors' did in the compared wake-up, the bleeder until it overshot as far, and the bias line's landing, fill and kick and the slew rate were read from that same wake-up, so model_agreement judged only the settling after the overshoot. On runs it was not fitted to the model missed, waking in 71.9 ns against 51.6 ns after 20 ns off at slow_cold_bcs (39%).
     - serious
     - Every parameter now comes from block runs of the extracted cell at the corner that are not the compared wake-up (model/loop.sp, open.sp, bleed.sp, balance.sp and step.sp), and the compared run gives only the transistors' wake-up, overshoot and re-wake times. The pin and the bias line, n1, nd and vout park toward their parked levels with the time constants of the park, so that a re-wake starts where the circuit is, and the second pole and slew rate are measured at the bench's load.
     - model_agreement as a prediction, and the project's row model_rewake, in ``signoff run signoff/navbuf.toml``
   * - F11
     - A short off time costs a whole wake-up, which the datasheet did not state. With en low for 10 ns vout falls by 112 to 365 mV (the clamp and the string) and is back within 1 mV 53 to 57 ns after en returns at tt, slow_cold and fast_hot.
     - minor
     - The datasheet gives the dip and the wake-up after 10, 20 and 100 ns and 1 us off at tt, slow_cold_bcs and fast_hot from the transistor burst bench.
     - ``make records`` (burst bench of sweeps/records.toml), and model_rewake
   * - L1
     - The tap pole breaks the phase margin at codes 1 to 7. A 20 kOhm string's tap resistance of 2 kOhm plus the switch, with fb's 0.3 pF, puts a pole near 230 MHz, about 13 degrees at the 60 MHz crossover of fast_cold_rw_cb, against 2.4 to 3.5 degrees given back by the lower feedback factor. The plan's "under 0.5 degrees" for the tap-0 switch also left out the switches' own capacitance.
     - serious
     - A feed-forward cap_cmim of 3.0 pF from vfb to fb, shorted by tap 0 at code 0, with the switches of taps 1 to 7 graded from 2 to 14 um so that code 1's pole-zero pair sits well below the crossover and every code step settles alike. Tap 0 is 80 um with its gate fed through 10 kOhm, sized against fb's whole capacitance and its own on vout (doc/failures.rst). Nothing switches load onto vbn.
     - level_phase_margin at codes 1 to 7 and 2 to 10 pF at the four cold corners, phase_margin and phase_margin_cold at code 0, in ``.ci/run`` on a clean clone of commit 10dc8a2
   * - L2
     - The decoder from the stock flow breaks the disabled current. The flow buffers every port with sg13g2_buf_1 and fills with decap cells, which leak 0.2 uA or more at fast_hot against the 0.12 uA left under 1 uA, and neither the fast Liberty nor the final netlist shows it.
     - serious
     - The flow runs with DONT_BUFFER_PORTS = 1, fill cells without decaps, unit-drive cells only and no timing-driven placement, which had added a buffer on every output. The gate netlist is simulated as transistors in every analog bench.
     - level_disabled_current at every code and disabled_current at code 0, flow_drive and flow_decaps, in ``.ci/run`` on a clean clone of commit 10dc8a2
   * - L3
     - fb had no defined parked level. A PMOS tap with its gate at vss follows vfb down only to about |Vtp| and then floats on leakage, so M1's gate starts each wake-up from a level that depends on the park's length.
     - serious
     - Every tap is deselected while en is low and an NMOS on the decoder's park output clamps fb to vss. The clamp was later replaced by a park on vfb (F13).
     - wake and level_wake at code 7, logic_unknowns, in ``.ci/run`` on a clean clone of commit 10dc8a2
   * - L4
     - A multi-bit code change can decode any code for a few hundred picoseconds, and the tap-0 switch injects 30 to 65 fC into fb.
     - minor
     - The code-step bench steps the code 3 to 4, 4 to 0, 0 to 7 and 7 to 0 with the lvl bits 200 ps apart, so that 3 to 4 passes through code 0.
     - level_settle at five corners, in ``.ci/run`` on a clean clone of commit 10dc8a2
   * - L5
     - The loop gain at codes 1 to 7 is 0.15 to 1.5 dB lower than at code 0.
     - minor
     - The locked rows stay at code 0, the level row holds the accuracy at every code, and the README and the datasheet give the loop gain and bandwidth at each code.
     - level_error at every code and corner in ``.ci/run`` on a clean clone of commit 10dc8a2, and the per-code table of ``make level-codes`` on commit b5e11af
   * - L6
     - The string's current flows in the Kelvin sense line, 1 mV of level error for each 22 Ohm at code 7.
     - minor
     - The level bench has 20 Ohm in the sense line, and the datasheet bounds the sense line to that value (with the 29.9 kOhm string each 33 Ohm adds 1 mV at code 7).
     - level_error, in ``.ci/run`` on a clean clone of commit 10dc8a2
   * - F13
     - The fb clamp breaks the disabling edge and the re-wake. While en was low an NMOS clamped fb, the OTA's inverting input, to vss while the output stage was still on for a few ns, so vout first jumped up by 0 to 81 mV at every disabling edge (the model's cycle deck, 24 runs). At a re-wake fb restarted from vss whatever vout had kept: after 20 ns off at code 7 vout overshot by 138 to 238 mV, at code 0 by 50 to 75 mV, and model_rewake missed (19.4%).
     - serious
     - fb follows vfb while parked. Tap 0 is closed exactly while the foot is open, at code 0 and while en is low, so the decoder's foot output drives its gate, and the park device, a 1 um NMOS on park, joins fb to vfb below tap 0's reach. Nothing pulls fb away from vout at any off time.
     - the project's rows edge_step at every corner and reference (the model bench's compared run), level_edge_step and level_rewake_overshoot at code 7 at the level_wake corners, and model_rewake, in ``signoff run signoff/navbuf.toml`` on commit 389fd6a. edge_step misses by 0.03 mV at the fast cold corners and level_rewake_overshoot at slow_cold_bcs, and both stand in signoff/pending
   * - F14
     - The rows were not held after extraction. navbuf_lvl sits inside the loop of every row but was simulated from its netlist, so signoff labelled every row of navbuf.toml as met on the schematic.
     - serious
     - navbuf_lvl is drawn (layout/navbuf_lvl.tcl), navbuf.toml gives it its layout key, and signoff/navbuf_lvl.toml holds its DRC, LVS and the tap ratios on the extracted cell alone. The wires between the cells are estimated in spice/navbuf_top.sp until a top level is drawn.
     - ``signoff run signoff/navbuf_lvl.toml`` (DRC, LVS and tap_ratio) and every row of navbuf.toml on the extracted level cell, labelled extracted, in ``signoff run signoff/navbuf.toml`` on commit 389fd6a
   * - F15
     - CI took 1905 s on a clean clone against the 30-minute aim: the spec check 1318 s, of which the model bench was 45% of the CPU time, and the faults 492 s, mostly the Miller fault's rerun of 120 loop runs.
     - minor
     - The model bench's compared run is 735 ns in place of 2.39 us and its decks start from operating points stored once at the corner, the wake deck starts 100 ns after the parked operating point with the same 1 us hold, the loop, level and offset benches start from a full nodeset, and the Miller fault is held by phase_margin_cold (40 loop runs in place of 120). No row, corner, sample or limit was dropped.
     - ``.ci/run`` on a clean clone of commit 9ad17ad with an empty HOME: 1441 s, the spec check 1134 s and the faults 178 s
   * - F16
     - Resistance between vout and the load lowers the phase margin, and the documents did not place the load.
     - minor
     - Ports table and operating conditions place the load at the vout pin.
     - phase_margin, load on the pin
