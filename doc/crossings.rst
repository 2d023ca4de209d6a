Corner crossings
================

The loop, wake and off benches were run once at each crossing of the specified ranges with ``make crossings`` (sweeps/crossings.toml) on the schematic of commit f5a825b, outside CI. Each cell gives the worst value over vref 0.8 and 0.9 V and, for the phase margin, over loads of 2 to 10 pF. The bandwidth is taken at 5 pF, and the wake-up, settled error and loop gain at 10 pF.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop gain (dB)
     - Phase margin (deg)
     - Bandwidth (MHz)
     - Pair margin (mV)
     - Wake-up (ns)
     - Settled error (mV)
     - Disabled current (uA)
   * - fs, 1.08 V, -40 C
     - 52.6
     - 60.3
     - 58.7
     - 17.5
     - 58.6
     - 0.71
     - 0.001
   * - fs, 1.08 V, 105 C
     - 48.4 (misses 50)
     - 63.0
     - 32.6
     - 15.4
     - 59.0
     - 0.11
     - 0.18
   * - ff, 1.08 V, 105 C
     - 49.9 (misses 50)
     - 62.5
     - 33.4
     - 69.5
     - 53.7
     - 0.34
     - 0.51
   * - ff, 1.32 V, 105 C, res and cap wcs
     - 55.9
     - 66.6
     - 35.0
     - 304.9
     - 58.5
     - 0.57
     - 0.56

The slow process with res and cap at bcs is a corner of every CI run (slow_cold_bcs), and so are ff at 1.32 V and -40 C with passives at bcs and at wcs (fast_cold, fast_cold_wcs). The two loop-gain misses stand in signoff/pending, and doc/failures.rst gives their cause.
