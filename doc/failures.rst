Design failures
===============

Each entry is a failure seen in simulation while the circuit was built, with its cause and the fix now in the netlist.

Wake-up stalled at the slow corners
-----------------------------------

The first cut woke in 613 ns at slow_cold and 274 ns at slow_hot with 10 pF, and vbn took 251 ns to settle at slow_cold. The preset capacitor sat on its own node behind a 0.13 um PMOS switch, and the isolation switch was 0.13 um too. Both had to pass 0.45 to 0.65 V at 1.08 V and -40 C, where a 0.13 um NMOS has an on-resistance of 3.5 MOhm um at 0.6 V and a 0.13 um PMOS 2 MOhm um at 0.5 V. The preset node stalled near 0.64 V and bled its charge into vbn for hundreds of nanoseconds. A transmission gate of a 0.13 um NMOS and a 0.5 um PMOS still gave 259 ns.

The preset capacitor now hangs on MB's gate node, which the outside source parks at vdd, so no switch lies between the stored charge and the mirror line but the isolation switch. That switch is an NMOS at 0.2 um and a PMOS at 0.3 um, whose lower thresholds pass the whole 0.4 to 0.6 V range at slow_cold. Wake-up at slow_cold came down to 75 to 79 ns.

Slow enable edge into the header
--------------------------------

en_b fell in 2.3 to 3.6 ns into the gate of the header MH, about 150 um of 0.5 um PMOS, because the first inverter's NMOS was 1 um wide. It is now 4 um, and en_b falls in 0.54 to 0.83 ns.

Preset size
-----------

A 24 x 24 um preset landed vbn 13% high at slow_cold, and a 16 x 16 um one landed it low, which raised the wake-up at slow_cold to 80 ns. An 18 x 18 um preset landed vbn 1.4% above its working level 5 ns after the edge at slow_cold. It became 30 x 30 um when the mirror line grew (see below). At 1.32 V it lands about 25% high, and MB drains the excess with a time constant of about 16 ns.

Input pair in triode at the slow corners
----------------------------------------

In the first cut M2 had -69 mV of drain margin at slow_cold and -120 mV at slow_hot with vref 0.9, and vout settled 8 to 43 mV low. M6 (288/0.15 um) needed a source-gate voltage of 0.48 to 0.50 V and the header dropped another 32 to 43 mV, well above M3's 0.42 V, so n1 sat 90 to 120 mV below nd. M6 now runs in weak inversion at 0.3 um (2800 um wide), the header is 600 um at 0.5 um and drops 6 to 8 mV, and the mirror W/L is 1200. n1 lies within 3 to 15 mV of nd, and the least pair margin is 45 to 50 mV at the slow corners.

Low loop gain
-------------

The loop gain was 20 to 47 dB. At 0.3 um the NMOS pair has an intrinsic gain near 13, and M6 at 0.15 um had a high output conductance. The pair now runs at 1.3 um and M6 at 0.3 um. The loop gain at 10 pF is 50.1 dB at slow_hot and 56 dB at tt.

Bandwidth and phase margin lost to the large M6
-----------------------------------------------

The weak-inversion M6 adds about 1 pF of gate-drain overlap beside Cc and 2.5 to 2.9 pF on n1. The unity-gain bandwidth at 5 pF fell to 18 to 25 MHz and the phase margin at 10 pF to 42 to 52 degrees. The tail was raised to 200 uA, Cc to 3.6 pF, and Rz well above 1/gm6 so that its left-half-plane zero sits near the output pole at 10 pF.

Pole of Rz with the n1 capacitance at ff and -40 C
--------------------------------------------------

With Rz at about 1 kOhm (4 x 15 um) the phase margin at 10 pF was 53.1 degrees at ff, 1.32 V, -40 C with passives at wcs, and 55.7 at the same corner with passives at bcs. Rz with C1 in series with Cc forms a pole near 100 MHz, which the larger Rz and Cc of wcs pull onto the crossover. A shorter Rz moved that pole up but also took the zero's lift away from the crossover, and the bandwidth at slow_hot fell below 30 MHz (28.8 MHz at 4 x 12 um). The tail went to 20 units with Rz at 4 x 12 um, which gives at least 55.8 degrees at every cold corner and 30.9 MHz at slow_hot. These three cold corners are now rows of their own (phase_margin_cold).

Thin loop at 1.08 V and 105 C and at mixed passive corners
-----------------------------------------------------------

The tail of 20 units and Rz of 4 x 12 um met every locked corner, but a review of the built design found misses inside the specified ranges. The loop gain at 10 pF with vref 0.9 was 49.96 dB at tt, 1.08 V, 105 C, 49.66 dB at ss with rppd at bcs, 48.4 dB at fs and 49.9 dB at ff. rppd and cap_cmim have corners of their own, and at ff, 1.32 V, -40 C with rppd at wcs and cap_cmim at bcs the phase margin at 10 pF was 52.8 degrees, while at ss, 1.08 V, 105 C with rppd at bcs and cap_cmim at wcs the bandwidth at 5 pF was 29.2 MHz. At 1.08 V only 180 mV lies above vout, so M6 sits about 32 mV from the edge of saturation and the second stage gives about 27 dB. The pair gives about 23 dB because its output conductance (about 55 uS) is four times M4's.

The attempts, in order:

1. A longer pair (1.3 to 2.6 um, at the same width and at twice the width) gained at most 1 dB, because the lower threshold of the longer device took the drain margin back, and the narrower version lost a quarter of gm1.
2. A narrower M6 (2000 um) lowered C1 but raised the crossover as much as the pole, and cost 1.2 dB of gain.
3. A level shift between n1 and M6's gate and between nd and M3's gate, each a resistor with an NMOS sink on vbn, raised the pair margin at fs from 15 to 52 to 88 mV but gave 47.3 to 48.5 dB, 22 to 26 MHz and 46 to 49 degrees, because M4 took more current at less drain voltage and its conductance doubled.
4. A wider header (1200 um) cut its drop to 3 to 4 mV and returned gm6 and M6's margin, for 0.8 dB at fs and about 0.25 uA more leakage at fast_hot.
5. M7 as two stacked sets of 76 units removed the sink's share of the output conductance, for 0.7 dB with no loss of bandwidth or margin.
6. A narrower and shorter pair (4 x 6/1.1 um a side) raised Vgs1, and so the pair margin at fs from 16 to 62 mV, and made gm1 vary less with temperature.
7. The mirror at 800/0.45 um keeps nd within about 5 mV of n1. A 0.3 to 0.4 um mirror raised its pole but lost gain at ff, 1.08 V, 105 C.
8. Rz at 4 x 10.5 um (about 0.7 kOhm) and the tail at 32 units balance the phase margin at the cold corners against the bandwidth at slow_hot with rppd at bcs.

The design of attempts 4 to 8 gives at least 50.03 dB, 30.5 MHz and 55.9 degrees at those conditions. They are corners of the CI run now (fast_cold_rw_cb, slow_hot_rb_cw, typical_low_hot, fs_low_hot, ff_low_hot). The bias line carries 3.5 times more gate area than before, so the preset grew from 18 x 18 to 30 x 30 um, which brings the worst wake-up from 91 back to 70 ns.

Loop gain at fs, 1.08 V, 105 C with passives at bcs
---------------------------------------------------

With rppd at bcs the string is 9.1 kOhm, and the loop gain at fs, 1.08 V, 105 C with vref 0.9 is 49.79 dB. Three further attempts did not close it without opening another row:

1. M7 at two sets of 86 units (13% more current) gave 49.59 dB, since M6 lost drain margin.
2. A 1600 um header gave 49.96 dB, for 0.88 uA of disabled current at fast_hot.
3. A longer pair (4 x 6/1.4 um a side) gave 50.01 dB and 59.0 degrees at fast_cold_rw_cb, but 27.4 MHz at slow_hot_rb_cw. Raising the tail to 36 and 38 units to restore the bandwidth brought the gain back to 49.83 and 49.74 dB with the bandwidth still at 29.1 and 29.8 MHz. A 4 x 8/1.5 um pair gave 50.05 dB and 30.3 MHz but 53.4 degrees at fast_cold_rw_cb.

Every attempt moves along the same line between gain at the hot low-supply corners, bandwidth at slow_hot with rppd at bcs and phase margin at ff, -40 C with cap_cmim at bcs. The best figure was 49.79 dB with every other row met. The resize below closed it at 50.12 dB.

Margin for the drawn core
-------------------------

Extraction adds capacitance on n1, nd and vout, and 200 fF more on n1 with 100 fF more on nd took 0.64 degrees off the phase margin at fast_cold_rw_cb. With the loop rows within 2% of their limits (55.9 degrees, 30.5 MHz, 50.03 dB), the design target for the drawn core was 2 degrees, 2 MHz and 2 dB above the limits at every corner. The sizes were searched with the loop bench at the bounding corners (fs_low_hot_bcs and fs_low_hot for gain and pair margin, fast_cold_rw_cb for phase margin, slow_hot_rb_cw for bandwidth) and the off bench at fast_hot:

1. A wider pair at 1.1 um (4 x 12 and 4 x 24 um a side) lowered Vgs1 faster than its Vdsat, so the pair margin at fs_low_hot_bcs fell to 26 and -15 mV and the gain to 49.3 and 46.6 dB.
2. A longer M6 (0.45 and 0.5 um) raised the gain by 0.3 to 1.3 dB but took the phase margin at fast_cold_rw_cb to 47 to 50 degrees, since C1 grew by half.
3. A random search of about 115 sizings over ten sizes (pair width and length, tail units, mirror width and length, M6 width and length, sink units, Cc and Rz), then five rounds of four hill climbs from the best of them. No sizing reached 52 dB at fs_low_hot. The best gain found with every other row met was 50.6 dB, and every step towards it cost phase margin or bandwidth. A wider header for M6 bought 0.2 dB but took the disabled current at fast_hot above 1 uA (1.09 uA at 1800 um).

The chosen sizes run the pair at 0.7 um in moderate inversion (4 x 7.5 um a side) with 34 tail units, M6 at 4280/0.3 um, the mirror at 1000/0.4 um, 80 sink units a set, Cc at 4.4 pF and Rz at 4 x 8 um. On the schematic with the estimated wire loads (``signoff sim signoff/navbuf.toml loop`` at every corner on commit 7842f02) the least phase margin is 56.8 degrees, the least bandwidth 31.6 MHz, the least loop gain 50.06 dB (ff_low_hot) and the fs_low_hot_bcs crossing 50.12 dB. The phase margin and bandwidth gained 0.9 degrees and 1.1 MHz but fall short of the 2 degree and 2 MHz target. The loop gain target is out of reach: at 1.08 V and 105 C M6 has 180 mV above vout, sits 35 mV beyond its saturation edge and has an output conductance of 240 uS beside the string's 110 uS, and the pair's own conductance is three times M4's. Extraction adds only capacitance, so it leaves the DC loop gain unchanged, and the 0.06 dB at ff_low_hot is the margin that the drawn core keeps.

Nulling resistor near 1/gm6
---------------------------

After the resize Rz is 4 x 8 um (about 0.5 kOhm), and rz_gm6 from the loop bench on commit 7842f02 is 7.5 at tt and 5.5 to 10.2 over the corners. With Rz at 4 x 4 um (rz_gm6 3.8 at tt) the least phase margin is 53.8 degrees at fast_cold and the bandwidth at slow_hot_rb_cw 29.9 MHz, and at 4 x 2 um (rz_gm6 2.0) 50.1 degrees and 29.5 MHz. M6 alone puts 3.5 to 4.0 pF on n1, which the output pole at about twice the crossover, and only a zero in the left half-plane near that pole holds the margin, so Rz stays at 5 to 10 times 1/gm6 and the difference is listed as open. The history before the resize follows.

With Rz near 1.2/gm6 (rppd 4 x 1.8 um, about 130 Ohm) the phase margin at 10 pF is 52.6 degrees at tt and 48.7 degrees at fast_cold, and the bandwidth at 5 pF is 28.1 MHz at slow_hot_rb_cw. The 2.5 to 2.9 pF on n1 from the weak-inversion M6 puts the output pole at about twice the crossover, and only a zero in the left half-plane near that pole holds the margin. Rz therefore stays at about 0.7 kOhm, 7 to 9 times 1/gm6, and the difference from a nulling resistor near 1/gm6 is listed as open. A smaller n1 capacitance needs a faster second stage at the same headroom, which the attempts above did not find.

Layout
------

Each entry is a failure of layout/navbuf.tcl or of the extracted netlist, with its cause and the fix in the script.

- Magic's Tcl ``expr`` divides two integers as integers, so 1100 um over 200 fingers gave 5 um fingers. Finger widths are computed with ``double()``.
- With ``viagate 0`` the generator leaves a 0.16 um Metal1 gate bar that cannot hold a via1. The bars are widened to 0.21 um and the gate line runs on them (M2.b at 2 um fingers).
- With ``botc 0`` the generator centres the device 0.095 um low. The placement makes up for it.
- On 0.13 um devices a gate via1 riser stood 0.14 um from the source and drain Metal2 (M2.b). The via sits above the bar.
- An end dummy and its row drew Metal2 strips of different lengths on the shared contact, so their via1 arrays clashed (V1.a, V1.b). The dummy takes the row's strip length.
- The rppd generator's own head via1 clashed with the via stack at w = 3 um (V1.b). Rz is drawn with ``vias 0``.
- The pair's tie rows overlapped when the finger width changed. Row and tie spacing follow the finger width.
- Via3 placed at gate midpoints missed narrow trunk crossings and left the pair's drain buses open in LVS. Via3 is placed wherever a trunk crosses a bus of its net, clear of the via2 strips.
- Full-length Metal2 strips on the multi-finger PMOS rows coupled drain to source. Each strip keeps to its own bus side, which cut the vout to hdr coupling from 623 to 389 fF.
- After the resize the tail row of 34 units no longer fitted beside the bias diode. The trunk pitch went from 2.6 to 2.7 um.
- The wider trunk pitch moved the tie stacks under the pair's left dummy, where a 0.01 um step in Metal1 broke M1.b. The first pad of each stack stays inside the tie strip.
- With the pair at 0.7 um its four devices spanned 13.4 um and no longer crossed the tail trunk, so the pair's sources were left open and LVS found two extra devices. Each pair device takes at least 4.4 um.
- The extracted netlist stalled at about 10 ns while parked ('timestep too small' at vsense) with reltol=1e-4, and at -40 C it stalled within the first 20 ps with the default abstol of 1 pA, since the parked branch currents are a few pA there. Both configurations run with method=gear and abstol=1e-10, which leaves the disabled current exact to 0.1 nA against its 1 uA limit.
- In the planted Miller fault the loop bench's operating point at fs_low_hot with vref 0.8 ran for more than 20 minutes in gmin stepping, since the extracted netlist is numbered differently from the intact one. The loop and offset benches set a nodeset of vref on vout, and the same run takes 13 s.
- The loop bench first read the pair margin and gm6 from a second operating point after setting its replicas with alter. On the extracted netlist that second point restarted gmin stepping and did not finish at slow_hot_rb_cw. The replicas are held by controlled sources, so one operating point serves both.

Compensation after extraction
-----------------------------

The drawn cell adds about 0.8 pF on n1 (315 fF to vdd from the mirror's drain strips, 154 fF to vout, 151 fF to hdr and 148 fF to nd), 0.5 pF on nd and 0.7 pF on vout, mostly the finger fringe of M6 and M3/M4. With Cc at 54 x 54 um the extracted phase margin at fast_cold_rw_cb was 55.4 degrees and the bandwidth at slow_hot_rb_cw 30.8 MHz. Cc and Rz move both along one line (loop bench on the extracted netlist at those two corners):

1. Cc 52 and 53 um raised the bandwidth to 32.1 and 31.0 MHz but took the phase margin to 53.0 and 54.5 degrees.
2. Cc 55 um with Rz 4 x 7, 8 and 8.5 um gave 57.1, 56.6 and 56.1 degrees with 29.7, 30.2 and 30.5 MHz.
3. 35 tail units with Cc 55 and 55.5 um (the trunk pitch at 2.8 um) gave 56.1 and 56.7 degrees with 30.7 and 30.4 MHz, for 11 uW more.

Cc is now 54.5 x 54.5 um with Rz at 4 x 8 um, which splits the margin between the two rows. The margins are thin, and the README gives them.

Model agreement on wake-up
--------------------------

model_agreement holds the model's wake-up time to within 15% of the transistors' at every corner, where the wake-up time is the last exit of vout from 1 mV of its final value. The attempts, in order, each judged over the 24 runs (12 corners, vref 0.8 and 0.9 V) on the extracted netlist:

1. The n1 fall, a slew-limited integrator and a second pole fitted to the loop gain at 10 pF. At tt with vref 0.9 the model woke in 54 ns against 64 ns (15.5%). The transistors settle on a tail of about 1 mV that decays over 40 to 50 ns. As vout leaves vss the sink's gates couple about 50 mV onto vbn, M7 sinks more, and the loop corrects that only by its loop gain at a few MHz.
2. A bias-line state kicked by vout and recovering with its own time constant, an output error per volt on vbn inside the loop, and the slew rate referred to the settled bias line, all fitted from a step of vout in unity gain. The runs ranged from 4% to 40% (fast_cold_wcs, model early), because at 1.32 V the preset lands vbn up to 100 mV above its working level.
3. The preset's excess, fitted from the open-loop start-up, with the slew limit following the tail current while the unity-gain frequency does not. The runs reached 23% (fast_hot, model late), and the model's overshoot was 9 mV against 60 mV at slow_cold. The mirror load is parked with nd at vdd, so M4 sources nothing until M1 has discharged nd, and n1 keeps falling after vout has reached vin.
4. A state for nd, discharged by M1 before the mirror conducts and timed from a start-up with the pair balanced, a step run from vss so that the kick includes the sink leaving triode, and vout parking with the time constant of the clamp and the string. With the benches' default reltol the worst run was 14.1%. That figure does not hold: with reltol 1e-4 on the transistors and 1e-5 on the model the transistors' wake-up moves by 2 to 5 ns, and the worst run became 18.1%. At fs_low_hot the transistors' wake-up is 60.7 ns with reltol 1e-4 and 59.1 ns with 1e-5, so the figure is not settled below about 3% even there.
5. With those tolerances: the kick split into a linear part and a part as the sink leaves triode (worst 17.3%), the unity-gain frequency following the square root of the tail current (fast_cold 16%, model early, while the hot low-supply corners came to 11%), and the unity-gain frequency and second pole fitted to the step run in place of the loop gain (fs_low_hot 24%). None was kept.

The model now holds seven states: the preset charge, the bias line and its kick, the n1 fall, nd, the first stage and the second pole (doc/datasheet.rst). The mirror is taken to conduct at 0.25 of the fall of nd, one constant of the model for every corner, chosen over 0.1 to 0.6 for the least worst case. The worst run is 16.7% at ff_low_hot with vref 0.9 (model late), and seven of the 24 runs lie above 15%: ff_low_hot and fs_low_hot at both references, fast_cold_rw_cb, slow_hot and slow_hot_rb_cw with vref 0.8. The model is late at ff_low_hot and fs_low_hot, where the transistors ring faster after the overshoot than the two-pole loop fitted to the small-signal loop gain, and early at the other three. At all of them the transistors' tail sits within 0.5 mV of the band, so that a few tenths of a millivolt move the last exit by 10 ns. That was the state of commit c37abae. The bias line and the sink were then redesigned (slow tail of the bias line, below), and the model was refitted to the new circuit:

6. The kick state, the preset's excess and bias_gain were dropped, the park of each inner node got its own time constant, a bleeder share was added for the mirror bleeders, and the eight decks became three (the loop block, one transient of the wake-up and the park after it, and the balanced start-up). On the extracted cell the worst run was 16.0% at fast_cold_wcs with vref 0.9 (model early), and 15.4% at vref 0.8. The transistors ring at about 100 MHz after the overshoot with an undershoot as large as the overshoot, while the two-pole loop fitted to the loop gain damps after one peak.
7. The mirror pole fitted to the loop gain at 10 and 5 pF as three poles with the mirror's zero. The fit put the pole at 200 to 340 MHz with large residuals and could not tell the mirror from the other high-frequency terms.
8. The pole read from nd over M1's gate directly. The phase there already lags 15 degrees at 1 MHz, because vout leaks onto nd through the loop, so the raw 45 degree point (76 MHz at tt) was wrong. With that term fitted out the pole lies at 120 to 220 MHz, near what gm3 and the mirror's 3 pF of gate give.
9. A mirror pole varying as 1/I with the bleeder's current, a single exponential state for nd, the unity-gain frequency following the tail current as its square root or linearly, and the sink's extra current on n1. Each left a run between 15 and 19% (fast_cold_wcs or fast_cold_rw_cb), and the model run at fast_cold_wcs with the 1/I pole stopped on 'timestep too small'.
10. The transistors' wake-up moved by up to 7 ns (13%) at fs_low_hot between steps of 2 and 1 ns, and by about 1 ns more at 0.5 ns. The wake bench and the cycle run now take steps of at most 0.5 ns, and 0.25 ns moves the figure by under 1 ns.

The model now carries M4's current as a state behind the mirror's pole, fitted from nd over M1's gate in the loop deck's ac runs, and ugb and fp2 are solved so that the three-pole loop keeps the transistors' crossover and phase margin at 10 pF. The bleeder share then fits between 0.014 and 0.40 and the model's overshoot lies within 0.5 mV of the transistors'. The row is met, and the fast cold corners keep the least margin, because the model still damps the ring after the undershoot faster than the transistors. The figures of each run are in the README.

Up to commit 43ee969 two of those parameters, the n1 start delay and the bleeder share, were iterated against the compared wake-up itself, and the bias line's landing, fill and kick and the slew rate were read from it. The row then judged only the settling after the overshoot, and after 20 ns off the model woke up to 39% late at slow_cold_bcs. The model was rebuilt from block runs alone (below).

Model from block runs
---------------------

Every parameter of the model now comes from block runs of the extracted cell at the corner, and the compared run gives only the transistors' wake-up, overshoot and re-wake times. Each step below was judged with the model bench at the 24 corner and reference pairs of the CI run, on the extracted cell of commit 43ee969 with the working-tree changes of the step, on the wake-up (model_agreement) and the re-wakes after 20 and 100 ns off (model_rewake). The failures on the way, in order:

1. The bias line's landing was first taken with vout held at its final value. vbn then landed at 101% of its level at tt, against 93% in a wake-up, because M7b is in triode while vout is at vss and its gates load the line more than in saturation. The landing is now taken with vout held at vss, and the change of that load as vout rises is the kick, fitted from a ramp of vout in the same deck.
2. The bleeder share from the open start-up (M1 off) against the balanced one came to 0.24, four times the unit ratio, because n1's fall pulls nd down through the gate-drain capacitance of M4. A third deck starts the cell with both gates of the pair at vss, so that the bleeder, the pull of n1 and M1's half of the tail are told apart.
3. With the mirror conducting at a quarter of nd's fall, the model overshot by 11 mV against 40 mV at tt. M3 carries little current until nd is near its level, so the model's mirror now turns on where nd settles with the pair off, where M3 carries the bleeder's current (0.53 to 0.84 of the fall).
4. A bias line filled through one time constant landed too low after a short park (0.27 against 0.33 V at tt after 20 ns off). The pin and the line now share their charge through the isolation switch while the bias diode draws from the pin with an exponential law, fitted to two landings in the balance deck, from a full pin and from a pin recharged for 22 ns. The first fitting run integrated the diode by forward Euler at 0.2 ns and drained the pin too fast, so the model landed 10% away from the fit. The fit now follows the model's own enable delay and integrates backward with a finer step just after the switches close.
5. With n1's fall timed to its working level the model started 3 ns late at the hot low-supply corners and missed by 16 to 17% at ff_low_hot, fs_low_hot and typical_low_hot. vout turns where M6 overtakes the pull of Cc, which the open start-up shows as the turn of the current of the source that holds vout, 1 to 3.5 ns before n1 reaches its working level. The model turns M6 on there, and the worst of those corners came to 10%.
6. With a fixed gm of the pair the model settled early after a re-wake with the tail still 20% low, and missed by 30.6% after 20 ns off at slow_hot with vref 0.8. The pair's gm now follows the tail with the exponent of two loop runs at 8 and 12 uA (0.56 to 0.93), and the worst re-wake came to 16.1%. The exponent is highest at fast_cold_wcs, where the wake-up went from 13.9 to 17.5% (model early).
7. The slew rate was taken over 10 to 50% of a 0.7 V reference step. The transistors slew fastest just after the slew sets in, near vout 0.3 V, and 10 to 15% slower above 0.5 V, so that window gave too fast a slew for most of a wake-up. The step now starts 50 mV above vss, and the slew rate is taken from where n1 has settled to 300 mV before the end. fast_cold_wcs came to 15.6%.
8. vout's park was started with the switches' delay, taken from where vout's exponential begins (7.7 ns at tt). The bias pin's recharge then started about 2 ns late, and after 20 ns off the model landed vbn 4% low and woke 14.3% late at tt. The switches' delay is now taken where vbn falls to half its level, and vout parks after a delay of its own. The worst re-wake came to 14.4% (slow_cold, model early).

The model then meets model_rewake at every corner and model_agreement at every corner but fast_cold_wcs, where it wakes in 37.2 ns against 44.0 ns with vref 0.9 (15.6%) and 15.1% off with 0.8, and overshoots by 49 mV against 26 mV (``signoff run signoff/navbuf.toml`` on commit e37957a). There the loop's phase margin of 63 degrees at 10 pF gives a second pole of 180 MHz (130 MHz at fast_cold with passives at bcs), and the transistors slow down towards the end of the slew and ring, as the model does not. Three attempts at that corner did not close it:

1. A slew rate following the tail with an exponent below one. With 0.5 the wake-up at fast_cold_wcs came to 10.7%, but the re-wake after 20 ns off at slow_cold went from 8.5 to 19.7%, and a step at 15 uA of bias showed the slew rising with the tail as its first power (89.6 against 56.6 V/us for 1.49 times the tail at fast_cold_wcs), so it was not kept.
2. A slew rate falling linearly with vout, fitted to the step. From where the rise first reaches 90% of its steepest, the worst wake-up was 15.5% (ff_low_hot, where the slew sets in slowly and the fall came out negative) and the worst re-wake 20.1%. From where n1 has settled, fast_cold_wcs came to 19.1%, since the slew falls by steps and not along a line. With the window ending 200 mV before the end in place of 300 mV, fast_cold_wcs came to 15.1% and the re-wake at slow_hot to 15.1%.
3. A second pole from the loop's magnitude alone (236 MHz at fast_cold_wcs), and a pole with a zero fitted to the loop from 2 to 400 MHz, whose zero stayed at the edge of its grid with large residuals. Neither gives a slower approach than the phase margin does.

With the kick left out the wake-up there comes to 7%, and without the exponent of the pair's gm to 14%, but the kick is measured in the balance deck and follows the transistors' vbn within 2 mV through that wake-up, and the exponent is measured in the loop runs, so neither was dropped. model_agreement stands in signoff/pending with its best figure, and the figures of every run are in the README and the datasheet.

Outside the CI rows, the records of ``make model-loads`` and ``make burst`` on commit e37957a found two misses at slow_cold_bcs: 24.8% after 10 ns off at 10 pF and 29.9% after 20 ns off at 2 pF, with the model late. vout's park delay is taken where its exponential, traced back, meets the whole step (12.7 ns at slow_cold_bcs), while the transistors' vout has already fallen by 104 mV 10 ns after en falls, so the model's vout dips by 9 mV in a 10 ns gap against 121 mV. Taking the delay where vout has fallen by 5%, less what the exponential takes for that, gave 3.1 to 3.3 ns, closed the re-wake at slow_cold after 20 ns off (14.4 to 4.0%), but took slow_cold_bcs after 20 ns off with vref 0.9 from 3.2 to 15.6%, a miss of model_rewake, so it was not kept. The datasheet states over which loads and off times the model holds.

Model bench blocks that stalled or lost their nets
--------------------------------------------------

The first step run took its operating point with vout held 500 mV below vin, and at fs_low_hot with vref 0.9 it spent over ten minutes in gmin stepping. The operating point is now taken in unity gain, and vout is stepped down and back up in the transient. Under the half-tail fault the model bench first failed in every run with "no such vector xdut.vbn", because a fault copy is extracted without the net matching that names inner nets, so only labelled nets keep their names. The layout script now labels vbn, nd and n1 on their margin trunks. The first layout patch of that fault also opened the tail's foot and drain buses, since the buses of a 17-unit row no longer reached the trunks at tracks 2, 6 and 13, and LVS of the patched copy failed. The patch keeps the buses at the length of 34 units, and the patched netlist and layout match.

Slow tail of the bias line
--------------------------

On commit c37abae vbn settled with a time constant of 50 to 60 ns after the preset had landed. One 2/1 um diode at 10 uA drove about 390 um2 of gate on the mirror line (34 tail units and two stacked sets of 80 sink units) together with the 30 x 30 um preset, so the line's own time constant was near 45 ns. As vout slewed, the gates of the upper sink set coupled it onto vbn, which rose 10 to 18% above its level 30 ns after the edge (wake bench circuit on the schematic, tt, ff_low_hot, fast_hot and fs_low_hot). vout rode that tail, and the last exit from the 0.5 mV band came 23 to 42 ns after the exit from 1 mV. The attempts, each with the wake deck on the schematic at tt, slow_cold_bcs, ff_low_hot, fast_hot and fs_low_hot:

1. The sink's gates driven from an ideal copy of vbn, to separate the two causes. The tail fell to 11 to 16 ns, but the 30 um preset then landed vbn 18 to 22% high at the hot corners, since the line had lost 60% of its gate.
2. The sink split into 40 units on vbn under a cascode with its gate on vin. The tail was 17 to 22 ns with the old preset, and the cascode added 1.2 dB of loop gain at ff_low_hot, but the phase margin at fast_cold_rw_cb fell by 1 degree, because the cascode's gate couples vout into vin through the reference's 1 kOhm source and the path is positive feedback. The loss grows with the source resistance of the reference, so the gate was moved.
3. The cascode's gate at vdd. The phase margin rose by 0.6 degrees and the bandwidth by 0.5 MHz over the old sink, but the disabled current at fast_hot rose from 0.90 to 1.03 uA, since the cascode's gate leaks about 60 nA through its oxide while the sink is parked at vss.
4. The cascode's gate on en_d, which is at vdd when enabled and at vss when parked. The disabled current is back at 0.90 uA on the schematic.
5. The preset at 15, 17, 19, 20 and 30 um with the new line of 75 units. At 30 um vbn landed 15 to 25% high and the tail was 17 to 22 ns, at 19 and 20 um the tail at fast_hot was 17 to 19 ns, and 15 to 17 um landed vbn within 5% of its level 30 ns after the edge at every corner, with tails of 0 to 10 ns.
6. The preset at 16 um on the extracted cell of commit b36f31e, with steps of at most 0.5 ns: the tail was at most 12.9 ns at the CI corners, but 19.9 ns at the crossing ff, 1.32 V, 105 C with passives at wcs (``make crossings``), where the larger cap_cmim lands vbn highest. At 14 um that crossing gave 4.9 ns and the CI corners at most 10.1 ns (commit b761ec4), but the wake-up at fast_cold_wcs moved from 44 to 50 ns while the model's did not follow, and model_agreement rose from 14.4 to 15.2% there (``signoff run signoff/navbuf.toml`` on commit 681e864). The preset went back to 16 um, and the crossing's tail stays the least margin of the row wake_tail (doc/crossings.rst).

The sink is now 38 units (M7b) under an 80/0.3 um cascode (M7a) gated by en_d, and the preset is 16 x 16 um. The cascode also added about 0.7 dB of loop gain at ff_low_hot on the extracted cell. The tail at every CI corner is given in the README, from the signoff run named there.

Overshoot from the parked mirror
--------------------------------

nd is parked at vdd, and M1 stays off while vout slews up from vss, so the mirror carries nothing until vout nears vin. M1 then has to pull the mirror's gates down by 0.3 to 0.45 V, and M2 meanwhile keeps n1 low, so vout overshot by 32 to 75 mV on the schematic. A bias unit from nd to the tail's foot (and its twin on n1, which keeps the first stage balanced) lets the mirror conduct about 10 uA during the slew. With 2/1 um bleeders the overshoot at tt fell from 55 to 30 mV and at slow_cold_bcs from 75 to 55 mV, for 24 uW. Bleeders of 2/2 um gave half of that. The sink went from 40 to 38 units to pay for the bleeders' power, which costs 0.25 degrees at fast_cold_rw_cb.

The overshoot and the wake-up at every corner are given in the README (about 20 to 60 mV and 45 to 75 ns on the extracted cell), against the aim of about 20 mV and 40 ns. At slow_cold_bcs the bleeder's 10 uA has pulled nd only from 1.08 to about 0.93 V by the end of the slew, and n1 takes about 25 ns to fall from vdd to the turn-on of M6, because the preset lands vbn 30% low 5 ns after the edge at 1.08 V. Parking n1 lower needs either a defined level with no current or a charge preset of about 5 pF on n1, and a larger bias preset lands vbn high enough at 1.32 V to bring the tail back. Neither was found, and the overshoot and the wake-up time stay listed as open.

Finger width and extraction time
--------------------------------

Magic extracts every finger as its own device, so the drawn cell of commit c37abae gave 1762 MOS and a wake-up transient took 51 s against 3 s on the schematic. Wider fingers cut the count, with these failures on the way (loop bench on the extracted cell):

1. M6 at 26.75 um, the header at 30 um and the mirror at 25 um a finger put the pair in triode at slow_hot_rb_cw (-6 mV of margin), with 46.3 dB of loop gain there and 53.4 degrees at fast_cold_rw_cb. The kit's PMOS model gives 3 to 5% less current a micron at 10.7 to 12.5 um a finger than at 5 um, 10 to 12% less at 15 um and about 65% less at 20 um, in weak inversion at tt, ss 105 C and ff at both temperatures. No PMOS finger is now wider than 12.5 um.
2. The mirror at 12.5 um lowered nd by about 2.5 mV and cost 0.056 dB at ff_low_hot, which the old sink could not spare. With the cascoded sink the mirror is drawn at 10 um.
3. The header at 20 um cost 0.041 dB in triode, so it is drawn at 12.5 um.
4. Rows of 25 um fingers with a tie every third row left P+ more than 20 um from an N-well tie. A tie now follows every group of rows up to 18 um tall.

M6 is now 400 fingers of 10.7 um, the header 96 of 12.5 um and the mirror 200 of 10 um, and Cc 54.6 um to keep the phase margin. The extracted cell holds 840 devices, and a wake-up transient takes 28 s.

Loop bench under mismatch
-------------------------

A 30-sample mismatch run of the loop bench at ff_low_hot stalled in gmin stepping in two samples. The bench's nodeset held vout alone at vref, which opens the loop while the nodeset is applied, so each sample's offset drove n1 towards a rail and the operating point started far from the solution. The same samples converged in about 8 s with no nodeset and in 142 s with source stepping. The loop and offset benches now set n1 to vdd - 0.3 V beside vout, and all 90 samples of ``make loop-samples`` converge (doc/records.rst).

Compensation of the level codes
-------------------------------

At codes 1 to 7 the OTA's inverting input fb sits on a tap of the 30 kOhm string, and a feed-forward cap_cmim Cf from vfb to fb carries the loop past the tap's resistance. With Cf at 25 x 25 um (0.93 pF) and 10 um tap switches, code 1 kept only 54.83 degrees at fast_cold_rw_cb with 10 pF, and code 7 crossed at 26.1 MHz at slow_hot_rb_cw with 5 pF against 29.6 MHz at code 0. At high frequency fb followed vfb at Cf/(Cf + C_fb), about 0.77, which cut the gain at the crossover, and Cf with the tap's resistance R_k formed a pole-zero pair that lags wherever that ratio lies below 56/(56 + k). The lag is worst at code 1, whose pair sat near the crossover.

Cf at 50 x 50 um (3.7 pF) with 4 um taps gave at least 58.6 degrees at every code and 28.9 MHz at code 7, but the code steps then settled in 111.6 ns at slow_hot against 100 ns. After a step from code 0, Cf still holds 0 V and must charge to k/56 of vin through R_k while the loop holds fb at vin, so the whole step is one exponential of R_k Cf / beta. With the string's 2.95 kOhm and 2.5 kOhm of a 4 um switch at slow_hot, that was 23 ns.

Cf is now 45 x 45 um (3.0 pF) and the switches of taps 1 to 7 are graded from 2 to 14 um, so that R_k Cf is near 14 ns at slow_hot at every code, and tap 1 stays narrow to keep its pair well below the crossover. The worst code step settles in 73.2 ns, code 1 keeps 59.33 degrees and code 7 crosses at 28.0 MHz at slow_hot_rb_cw (5 pF, vref 0.8). A smaller Cf trades bandwidth for settling (2.4 pF gave 27.5 MHz and 61 ns), and the string's own resistance sets the floor, because the power row leaves about 19 uW at code 7 for a shorter one.

Tap 0 inside the code-0 loop
----------------------------

Tap 0 connects vfb to fb at code 0, so it lies inside the loop of every locked row. With an 80 um switch and the gate driven straight from the decoder, the exact (double-injection) phase margin at fast_cold_rw_cb, 10 pF, vref 0.9 fell from 56.30 degrees with the core alone to 55.89 degrees. Tap 0 took 0.36 degrees of that: about 0.2 from its resistance into fb's 0.2 pF (ideal resistors of 50, 100 and 150 Ohm gave 56.09, 55.95 and 55.83 degrees) and 0.15 from its channel capacitance on vout. The width cannot help, because resistance and capacitance trade against each other (16 to 112 um gave 55.68 to 55.89 degrees, flat between 56 and 80 um).

A resistor in tap 0's gate lets the gate follow vfb above a few MHz, so that its capacitance bypasses the switch instead of loading vout. With 30 kOhm the margin was 56.13 degrees (an ideal 100 kOhm gave 56.14), but tap 0 then closed about 3 ns after en rose, and M1's gate stayed on fb's parked level meanwhile. The block runs of the model read that as a slow mirror (t_mirror 22 ns against 9 ns at tt), and the model missed the re-wake after 20 ns off by up to 29.6% at fast_cold_wcs, against 15% (model_rewake, 13 of 24 runs outside, ``.ci/run`` on commit 3a0273f). The resistor is now 10 kOhm, which closes tap 0 within about 1 ns and gives 56.04 degrees. The remaining 0.27 degrees, and 0.14 MHz of the bandwidth at slow_hot_rb_cw with 5 pF, come from tap 0 and the junctions of the other taps on fb. They stand in signoff/pending.

Single-injection loop bench
---------------------------

The loop bench broke the loop with a voltage source between vout and vfb, which is exact only while vfb drives the gates alone. Once vfb carried tap 0, the string and Cf, it read the phase margin at fast_cold_rw_cb 1.1 to 1.4 degrees high against the double injection (a voltage run and a current run combined, Middlebrook), and the bandwidth 0.3 to 0.4 MHz low. Even with the core alone it read 0.43 degrees high. tb/loop.sp and tb/level_loop.sp now use the double injection, which agrees with the single injection on the loop gain.

Decoder leakage
---------------

The first decoder from the stock flow put a sg13g2_buf_1 on every output, added by timing-driven global placement against the 0.15 pF set on each output in the SDC, and later rebuffering on the paths it made critical. With en low the decoder then leaked 155 to 172 nA at fast_hot against 54 to 71 nA without them, and the disabled current at fast_hot was 1.010 to 1.027 uA at every code, over the 1 uA limit. The flow now runs with GPL_TIMING_DRIVEN = 0, and the SDC loads each output with the gate it drives (0.10 pF on sel_n[0], 0.08 pF on foot, 0.01 pF elsewhere). The decoder is 15 cells of unit drive with no buffer, and the disabled current is about 0.93 uA at fast_hot.

Two more faults of the stock flow on a block this small were mended in flow/. The floorplan step repairs timing before it applies DONT_USE_CELLS, and sized an a21oi_1 up to a21oi_2, so flow/floorplan_pre.tcl applies the list first. The platform's power grid stopped the flow (PDN-0185), because its top-metal stripes need a wider core, so flow/pdn.tcl keeps the ring and the Metal1 rails without them.

Re-wake after 20 ns off with the level cell
-------------------------------------------

While en is low fb is parked at vss by its own switch, and tap 0 is open, so at a re-wake M1's gate starts from vss whatever vout has kept, until tap 0 closes. The transistors' re-wake after 20 ns off at slow_hot is about 68 ns, 6 ns longer than their wake-up from a long park, and the model, whose input follows vout, wakes about 11 ns early there. It missed by 13.9% before the level cell (signoff run on e37957a) and misses the project's row model_rewake (15%) with it. Three attempts, each at tt, fast_cold_wcs and slow_hot with vref 0.8 (``signoff sim signoff/navbuf.toml model``):

1. Tap 0's gate resistor at 30 kOhm: 22.9%, 29.6% and 21.5% after 20 ns off.
2. No gate resistor: 8.7%, 9.3% and 15.8%, with the wake-up from a long park at 14.0% at fast_cold_wcs.
3. 10 kOhm: 10.6%, 0.5% and 16.5%, with the wake-up at 8.7% at fast_cold_wcs. This is the resistor now drawn.

Forcing the core's input fb onto vin in the balance deck, past tap 0, so that the mirror's fit sees no delay of tap 0, made the wake-up from a long park miss at fast_cold_wcs (26.4% with 30 kOhm, 17.5% with no resistor) and was not kept. The model has no state for fb, and the row stands in signoff/pending with the figure of the last signoff run.

Parking fb on vfb in place of the clamp (fb clamped at the disabling edge, below) removed that cause: after 20 ns off the miss at slow_hot_rb_cw fell from 19.4% to 10.5%. At slow_hot with vref 0.8 the transistors still wake 5 ns later after 20 ns off than from a long park (67.2 against 62.5 ns), because the bias pin has recharged for only 20 ns, and the model wakes there in 57.1 ns, 15.1% early (``signoff run signoff/navbuf.toml`` on commit 389fd6a). A balance deck with its second landing straight after the first gave 12.3% there, but moved tau_bias and put model_agreement at 16.6% at fast_cold_wcs (model bench time, below), so it was not kept, and the row stays in signoff/pending.

Operating point behind tap 0
----------------------------

With the level cell in place, the model's loop deck at slow_cold with vref 0.8 V failed dynamic and true gmin stepping and source stepping, and its transient operating point ran for 11 minutes, which set the length of a whole CI run. The decks set vout and n1 but not fb, which tap 0 now separates from vfb, so the first Newton steps started with M1's gate at vss. A test of the operating point alone took 283 s without fb in the nodeset and 5 s with it. Every deck that takes an operating point now sets fb to vref beside vout and n1.

Tap 0's select beside the foot
------------------------------

With fb parked on vfb, tap 0 must be closed while en is low, so its select became en and (lvl not 0), the function of the foot. Yosys merged the two outputs into one net and the flow drove the second port through a sg13g2_buf_1, which put the setup slack at the slow Liberty corner at -0.046 ns (``make decoder`` on commit d0a62e1 with that RTL). The decoder now has no tap-0 output, and the foot drives tap 0's gate in spice/navbuf_top.sp. With the two gates lumped on foot (0.18 pF) the slack was -0.149 ns. Tap 0's gate lies behind its 10 kOhm resistor, whose 1.3 ns time constant is far longer than the edge, so the SDC now loads foot with the foot switch, the resistor and the wire (0.12 pF), and the slack is 0.42 ns with no buffer.

fb clamped at the disabling edge
--------------------------------

While en was low an NMOS clamped fb, the OTA's inverting input, to vss, and tap 0 was open. At every disabling edge the output stage was still on for a few ns while the clamp pulled fb down, so the loop drove vout up, by 0 to 81 mV over the 24 runs of the model's cycle deck (81 mV at slow_cold_bcs, vref 0.8). At a re-wake fb restarted from vss whatever vout had kept, so after 20 ns off at code 7 vout overshot by 138 to 238 mV, and model_rewake missed. Tap 0 is now closed while parked, driven by the foot, which is open exactly then, and the park device joins fb to vfb, so fb follows vout through the sense line at any off time. model_rewake at slow_hot_rb_cw went from 19.4% to 8.7% (``signoff sim signoff/navbuf.toml model`` at all 24 corner and reference pairs, on the working tree of commit a9d9bfc), and the step at the disabling edge came down to 2 to 5 mV at code 0 and 1.3 mV at code 7. What is left of it comes from the header, below.

Step of vout at the disabling edge
----------------------------------

With fb on vfb, vout still rises by up to 5.03 mV in the 2 ns after en falls (fast_cold_wcs, vref 0.9), over the 5 mV of the project's row edge_step, and by 4.96 to 5.03 mV at the other fast cold corners. n1 and nd hardly move. The rising en_b couples through the header's gate-drain capacitance into its drain, which lifts M6's source, and M6 pushes charge into vout until en_b reaches the vout clamp's threshold. Three attempts, on schematic runs of the wake deck with re-wakes at fast_cold_wcs, vref 0.9, where the schematic as it is gives 5.39 mV:

1. The first inverter's PMOS xi1p at 12 um in place of 6 um: 13.5 mV. A faster edge couples more.
2. The vout clamp xpo at 4 um in place of 2 um: 5.15 mV.
3. xi1p at 3 um (2.68 mV) or 2 um (1.76 mV). With 3 um drawn, the extracted cell gave 2.44 mV at the three fast cold corners, but the model's block runs then landed the bias line faster at the enabling edge (tau_bias 0.547 against 0.571 ns at fast_cold_wcs, since the narrower PMOS fights xi1n less), the model woke 1.9 ns earlier while the transistors' wake-up did not move (44.15 ns), and the locked row model_agreement went from 14.4% to 18.6% at fast_cold_wcs (``signoff sim signoff/navbuf.toml model --corner fast_cold_wcs,fast_cold,fast_cold_rw_cb``). Not kept.

xi1p stays at 6 um. A clamp of vout from its own small inverter on en, which acts before the header's gate rises and leaves the enabling edge as it is, is the next lever. The row stands in signoff/pending with its figure.

Overshoot of a re-wake at code 7
--------------------------------

At slow_cold_bcs, code 7, vin 0.80 V, vout overshoots by 8.2, 27.4 and 34.6 mV after 10, 20 and 100 ns off, against the 20 mV of the project's row level_rewake_overshoot, and the first wake-up from a long park overshoots as far (34.6 mV). The other level_wake corners stay within 4.7 mV. The schematic of the core gives only 17.8 mV there, so extraction takes half the row. Three attempts, each at slow_cold_bcs and slow_cold on the drawn cells (``signoff sim signoff/navbuf.toml wake --at code=7 --at vref=0.8 --at rewake=1`` on copies of the working tree of commit a9d9bfc):

1. Both mirror bleeders at two bias units instead of one, drawn as a four-finger row: 4.3, 18.8 and 5.7 mV, and the code-0 wake-up overshoot at slow_cold_bcs 51.5 mV instead of 74.3 mV. The row is met by 1.25 mV, but the power at code 7 rises to 1.092 mW against 1.1 (level_power), the loop gain at ff_low_hot falls from 50.73 to 50.35 dB, half of that locked row's margin, and the pair margin at fs_low_hot from 61.1 to 58.2 mV. Three units removed the overshoot on the schematic but put the power at code 7 at 1.117 mW. Not kept.
2. Cf at 2.0 pF (37 um square) in place of 3.0 pF: 18.5, 43.4 and 53.5 mV, and slow_cold fails too (20.2 mV). During the slew fb sits 20 to 30 mV above its share of the level while Cf charges, so vout approaches the level from below, and a smaller Cf loses that lead. A larger Cf is bounded by level_settle (111.6 ns at 3.7 pF). Not kept.
3. Ideal holds, as analysis: a 10 Ohm switch holding nd at its working level (0.637 V) for 5 ns after each rising edge removed the overshoot at every off time (0 mV, first wake-up 89.9 ns), and 13.9 mV remained at code 0. Holding n1 alone instead doubled it (54.2 mV after 100 ns off).

The overshoot is the mirror's park, nd at vdd, as at code 0, and a preset of nd near its working level is the lever that fits within the disabled current. That is a new device in the core, with the fast wake-up's other levers. The row stands in signoff/pending with its figure.

Level cell layout
-----------------

The resistor generator centres each bar and rounds half its length to Magic's 10 nm grid, so five of the seven cut segments came out 5 nm long (3.79 um in place of 3.785 um, for example). LVS passed within its 1%, but tap 7's ratio moved by about -108 ppm and the level error at fast_hot, code 7 rose from 1.81 to 1.91 mV. The segments are now painted in place on a 5 nm grid, and their extracted lengths are exact. Painted segments had no EXTBlock, so LVS saw no resistor there and DRC reported EXTB.c, and layout/extblock.py now marks every pSD body over PolyRes as well as the generator's cells. The vss trunk ended exactly at its last via1 (M2.c1) and now runs 0.4 um further.

Model bench time
----------------

The compared run was cut from 2.39 us to 735 ns, with each on period 150 ns long and the first wake-up starting from the parked operating point, and every deck starts its operating point from the awake and parked node voltages that model/points.sp writes. With nodesets on vout, fb and n1 alone every operating point went to gmin stepping, and nd, vbn and the bias mirror did not help until the decoder's inner nets were set as well. Moving the balance deck's second landing straight after the first put tau_bias at fast_cold_wcs at 0.521 ns in place of 0.571 ns, and model_agreement there went from 14.4% to 16.6%, so the deck keeps its order (first landing, vout ramped up and back, 95 ns of recovery, 22 ns off, second landing), only compressed. A maximum step of 1 ns in the compared run moved the wake-up by 0.7 ns at tt, so it stays at 0.5 ns.
