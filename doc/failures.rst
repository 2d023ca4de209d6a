Design failures
===============

Each entry is a failure seen in simulation while the circuit was built, with its cause and the fix now in the netlist.

Wake-up stalled at the slow corners
-----------------------------------

The first cut woke in 613 ns at slow_cold and 274 ns at slow_hot with 10 pF, and vbn took 251 ns to settle at slow_cold. The preset capacitor sat on its own node behind a 0.13 um PMOS switch, and the isolation switch was 0.13 um too. Both had to pass 0.45 to 0.65 V at 1.08 V and -40 C, where a 0.13 um NMOS has an on-resistance of 3.5 MOhm um at 0.6 V and a 0.13 um PMOS 2 MOhm um at 0.5 V. The preset node stalled near 0.64 V and bled its charge into vbn for hundreds of nanoseconds. A transmission gate of a 0.13 um NMOS and a 0.5 um PMOS still gave 259 ns.

The preset capacitor now hangs on MB's gate node, which the outside source parks at vdd, so no switch lies between the stored charge and the mirror line but the isolation switch. That switch is an NMOS at 0.2 um and a PMOS at 0.3 um, whose lower thresholds pass the whole 0.4 to 0.6 V range at slow_cold. Wake-up at slow_cold is now 75 to 79 ns.

Slow enable edge into the header
--------------------------------

en_b fell in 2.3 to 3.6 ns into the gate of the header MH, about 150 um of 0.5 um PMOS, because the first inverter's NMOS was 1 um wide. It is now 4 um, and en_b falls in 0.54 to 0.83 ns.

Preset size
-----------

A 24 x 24 um preset landed vbn 13% high at slow_cold, and a 16 x 16 um one landed it low, which raised the wake-up at slow_cold to 80 ns. The preset is 18 x 18 um, which lands vbn 1.4% above its working level 5 ns after the edge at slow_cold. At 1.32 V it lands about 25% high, and MB drains the excess with a time constant of about 16 ns.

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

Loop gain at the low-supply hot crossings
-----------------------------------------

At fs, 1.08 V, 105 C with vref 0.9 the loop gain is 48.4 dB, and at ff, 1.08 V, 105 C it is 49.9 dB. Only 180 mV is left above vout there, so M6 sits near the edge of saturation, and the pair has 12 to 15 mV of drain margin, so both stages lose output resistance. A variant that lifts nd and n1 together, with a resistor from nd to M3's gate and an equal one at M6's gate, each with a small NMOS sink on vbn, gave 75 to 150 mV of pair margin but only 42 to 46 dB of gain and needed a 3.75 pF bypass capacitor, so it was not taken. Both crossings stay listed as open.
