Corner crossings
================

The crossings of the specified ranges were run outside CI with ``make crossings`` (sweeps/crossings.toml), one bench at one corner at a time, on the schematic. Crossings that once missed a row were mended and are now corners of every CI run in signoff/navbuf.toml: fs and ff at 1.08 V and 105 C (fs_low_hot, ff_low_hot), tt at 1.08 V and 105 C (typical_low_hot), ss at 1.08 V and -40 C with res and cap at bcs (slow_cold_bcs), ff at 1.32 V and -40 C with passives at bcs, at wcs and with rppd at wcs against cap_cmim at bcs (fast_cold, fast_cold_wcs, fast_cold_rw_cb), and ss at 1.08 V and 105 C with rppd at bcs against cap_cmim at wcs (slow_hot_rb_cw).

The table gives the crossings that stay outside CI, from ``make crossings`` on commit 7842f02, after the resize of the OTA and before the layout, on the schematic with its estimated wire loads. sweeps/crossings.toml includes signoff/navbuf.toml, so later runs use the extracted netlist, which changes the phase margin and bandwidth but not the loop gain. Each cell is the worst value over vref 0.8 and 0.9 V and, for the phase margin, over loads of 2 to 10 pF. The bandwidth is taken at 5 pF, and the wake-up, settled error and loop gain at 10 pF.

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
     - 54.4
     - 63.0
     - 58.1
     - 68.2
     - 60.3
     - 0.07
     - 0.001
   * - ff, 1.32 V, 105 C, res and cap wcs
     - 56.2
     - 65.4
     - 36.7
     - 352.1
     - 89.7
     - 1.32
     - 0.90
   * - fs, 1.08 V, 105 C, res and cap bcs
     - 50.12
     - 58.3
     - 36.5
     - 65.6
     - 59.4
     - 0.80
     - 0.27

Every crossing now meets every row. The loop gain at fs with passives at bcs missed at 49.79 dB before the resize, and doc/failures.rst records how it was closed. It still has the least margin of any crossing, 0.12 dB, because the second stage has only 180 mV above vout at 1.08 V (doc/failures.rst).
