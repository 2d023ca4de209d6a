Corner crossings
================

The crossings of the specified ranges were run outside CI with ``make crossings`` (sweeps/crossings.toml), one bench at one corner at a time, on the schematic. Crossings that once missed a row were mended and are now corners of every CI run in signoff/navbuf.toml: fs and ff at 1.08 V and 105 C (fs_low_hot, ff_low_hot), tt at 1.08 V and 105 C (typical_low_hot), ss at 1.08 V and -40 C with res and cap at bcs (slow_cold_bcs), ff at 1.32 V and -40 C with passives at bcs, at wcs and with rppd at wcs against cap_cmim at bcs (fast_cold, fast_cold_wcs, fast_cold_rw_cb), and ss at 1.08 V and 105 C with rppd at bcs against cap_cmim at wcs (slow_hot_rb_cw).

The table gives the crossings that stay outside CI, from ``make crossings`` on commit 3ae4ee1. Each cell is the worst value over vref 0.8 and 0.9 V and, for the phase margin, over loads of 2 to 10 pF. The bandwidth is taken at 5 pF, and the wake-up, settled error and loop gain at 10 pF.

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
     - 53.5
     - 63.2
     - 59.8
     - 57.5
     - 54.1
     - 0.49
     - 0.001
   * - ff, 1.32 V, 105 C, res and cap wcs
     - 56.6
     - 67.9
     - 36.6
     - 355.1
     - 92.0
     - 0.50
     - 0.76
   * - fs, 1.08 V, 105 C, res and cap bcs
     - 49.79 (misses 50)
     - 60.3
     - 35.7
     - 64.1
     - 53.5
     - 0.17
     - 0.21

The loop-gain miss at fs with passives at bcs stands in signoff/pending, and doc/failures.rst records the attempts to close it.
