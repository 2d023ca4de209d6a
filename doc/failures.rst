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
