Corner crossings
================

The crossings of the specified ranges were run outside CI with ``make crossings`` (sweeps/crossings.toml), one bench at one corner at a time, on the schematic. Crossings that once missed a row were mended and are now corners of every CI run in signoff/navbuf.toml: fs and ff at 1.08 V and 105 C (fs_low_hot, ff_low_hot), tt at 1.08 V and 105 C (typical_low_hot), ss at 1.08 V and -40 C with res and cap at bcs (slow_cold_bcs), ff at 1.32 V and -40 C with passives at bcs, at wcs and with rppd at wcs against cap_cmim at bcs (fast_cold, fast_cold_wcs, fast_cold_rw_cb), and ss at 1.08 V and 105 C with rppd at bcs against cap_cmim at wcs (slow_hot_rb_cw).

The table gives the crossings that stay outside CI, from ``make crossings`` on commit 43be8d8 (the cascoded sink, the mirror bleeders and the 16 um preset), on the netlist that signoff extracts from the drawn cell. Each cell is the worst value over vref 0.8 and 0.9 V and, for the phase margin, over loads of 2 to 10 pF. The bandwidth is taken at 5 pF, and the wake-up, its settling tail, the settled error and the loop gain at 10 pF.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop gain (dB)
     - Phase margin (deg)
     - Bandwidth (MHz)
     - Pair margin (mV)
     - Wake-up (ns)
     - Tail (ns)
     - Settled error (mV)
     - Disabled current (uA)
   * - fs, 1.08 V, -40 C
     - 55.29
     - 61.9
     - 57.5
     - 65.6
     - 59.4
     - 0.6
     - 0.21
     - 0.001
   * - ff, 1.32 V, 105 C, res and cap wcs
     - 55.57
     - 65.2
     - 35.4
     - 347.0
     - 47.1
     - 19.9
     - 1.57
     - 0.85
   * - fs, 1.08 V, 105 C, res and cap bcs
     - 50.85
     - 57.0
     - 35.8
     - 61.2
     - 64.5
     - 9.6
     - 1.13
     - 0.26

Every crossing meets every row. The loop gain at fs with passives at bcs missed at 49.79 dB before the resize of the OTA, and doc/failures.rst records how it was closed; it keeps 0.85 dB. The settling tail at ff, 1.32 V, 105 C with passives at wcs is 19.9 ns against the 20 ns of the row wake_tail, the least margin of any crossing, because the larger cap_cmim lands vbn highest there. A 14 um preset brought it to 4.9 ns but took the model's agreement at fast_cold_wcs over 15%, so it was not kept (doc/failures.rst, slow tail of the bias line).
