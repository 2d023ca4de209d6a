navbuf records
==============

These records hold navbuf beyond the rows of the specification. Each runs outside CI on the netlist that signoff extracts from the drawn cell, with the testbench of tb/fixture.sp, and is rerun by its own make target, which rewrites its results file in doc/records and this page. Every table names the command and the commit of its run.

.. list-table::
   :header-rows: 1

   * - Record
     - Make target
     - Deck
   * - Supply rejection
     - make psrr
     - tb/psrr.sp
   * - Output noise
     - make noise
     - tb/noise.sp
   * - Loop rows under mismatch
     - make loop-samples
     - tb/loop.sp
   * - Solver tolerance of the wake-up
     - make tolerance
     - tb/wake.sp
   * - vin above 0.90 V
     - make overdrive
     - tb/overdrive.sp
   * - Enabled without bias current
     - make nobias
     - tb/nobias.sp, tb/nobias_open.sp
   * - Model agreement at 2 and 10 pF
     - make model-loads
     - model/cycle.sp, model/model.sp
   * - Loop at every level code
     - make level-codes
     - tb/level_loop.sp

Supply rejection
----------------

The supply rejection is 20 log10 of v(vdd) over v(vout) for a small signal on the cell's vdd pin, with en high, vin held by its 1 kOhm source, the string and 10 pF in unity gain. The bias mirror and the enable inverter of the testbench run from their own supply, so ibias and en hold still. It was run at every corner of the specification with vref 0.8 and 0.9 V (24 runs), and the worst corner is the one with the least rejection over 1 Hz to 100 MHz. A negative figure means that the ripple reaches vout amplified. From ``signoff sim sweeps/records.toml psrr --corner tt,slow_cold,slow_hot,fast_hot,slow_cold_bcs,fast_cold,fast_cold_wcs,fast_cold_rw_cb,slow_hot_rb_cw,typical_low_hot,fs_low_hot,ff_low_hot --at vref=0.8,0.9 -j 3 --out build/rec/psrr`` on commit b36f31e.

.. list-table::
   :header-rows: 1

   * - Run
     - Where
     - DC (dB)
     - 1 MHz (dB)
     - 10 MHz (dB)
     - 100 MHz (dB)
     - Least (dB)
     - Least at (MHz)
   * - tt
     - tt vref 0.9
     - 70.9
     - 32.9
     - 13.1
     - 1.58
     - -0.74
     - 70.8
   * - worst over the band
     - fast_cold_rw_cb vref 0.9
     - 71.3
     - 35.5
     - 15.6
     - -0.876
     - -1.21
     - 89.1
   * - worst at DC
     - slow_cold_bcs vref 0.9
     - 55.7
     - 34.4
     - 14.5
     - 0.0829
     - -0.97
     - 79.4

.. image:: records_psrr.png
   :alt: supply rejection against frequency at tt and the worst corner

Output noise
------------

The output noise at vout is integrated from 1 kHz to 1 GHz. The string and the load see everything that the loop passes, so the band reaches well above the loop's bandwidth, and drift below 1 kHz cannot be told from offset within a burst. The input source is vin's. The spot density is read at 1 MHz. The worst corner has the most integrated noise at each load, over every corner of the specification with vref 0.8 and 0.9 V (48 runs). The noise analysis runs on ngspice's default sparse solver because KLU returns wrong noise. Each run also checks that a lone rppd segment shows its thermal noise 4kTR, and the measured power was 1.000 to 1.000 of it. From ``signoff sim sweeps/records.toml noise --corner tt,slow_cold,slow_hot,fast_hot,slow_cold_bcs,fast_cold,fast_cold_wcs,fast_cold_rw_cb,slow_hot_rb_cw,typical_low_hot,fs_low_hot,ff_low_hot --at vref=0.8,0.9 --at cload=2p,10p -j 3 --out build/rec/noise`` on commit b36f31e.

.. list-table::
   :header-rows: 1

   * - Load
     - Run
     - Where
     - Noise, 1 kHz to 1 GHz (uV rms)
     - Density at 1 MHz (nV/rtHz)
   * - 10 pF
     - tt
     - tt cload 10p vref 0.9
     - 99
     - 11
   * - 10 pF
     - worst
     - fast_hot cload 10p vref 0.9
     - 110
     - 13
   * - 2 pF
     - tt
     - tt cload 2p vref 0.9
     - 115
     - 11
   * - 2 pF
     - worst
     - fast_hot cload 2p vref 0.9
     - 124
     - 13

.. image:: records_noise.png
   :alt: output noise density at tt and the worst corner, 10 and 2 pF

Loop rows under mismatch
------------------------

Each loop row was run with 30 fixed-seed mismatch samples at the corner where it is worst without mismatch. The margin is the worst sample's figure less the limit, so a negative margin is a miss. From ``signoff sim sweeps/records.toml loop_samples --samples 30 -j 3 --corner CORNER --at vref=VREF --at cload=CLOAD --out build/rec/loop_samples/ROW`` on commit f5598f6 with uncommitted changes.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Limit
     - Mean
     - Worst
     - Worst sample
     - Margin
     - Samples below the limit
   * - loop_gain
     - ff_low_hot, vref 0.9, 10 pF
     - at least 50
     - 50.75
     - 50.63
     - 22
     - 0.63
     - 0 of 30
   * - phase_margin
     - fast_cold_rw_cb, vref 0.8, 10 pF
     - at least 55
     - 56.34
     - 55.9
     - 17
     - 0.9
     - 0 of 30
   * - ugb
     - slow_hot_rb_cw, vref 0.9, 5 pF
     - at least 30
     - 30.85
     - 30.08
     - 20
     - 0.078
     - 0 of 30

The loop bench took its operating point with a nodeset on vout alone, and two samples at ff_low_hot then stalled in gmin stepping. Holding vout at vref opens the loop while the nodeset is applied, and each sample's own offset drives n1 towards a rail, from where the Newton steps and the gmin steps that follow start far from the solution. Which samples stall depends on where n1 lands, not on the size of the offset. The loop bench (tb/loop.sp) now sets n1 beside vout, so the first stage's error lands in the nodeset and no node is driven to a rail, and every sample converges.

Solver tolerance of the wake-up
-------------------------------

The wake bench was run with reltol 1e-4 and 1e-5 on top of the project's own options. The move is the coarse figure less the fine one, in percent of the fine one. The largest move is 0.712% at fast_cold_wcs vref 0.9, and the figure should move by less than 2%. From ``signoff sim sweeps/records.toml tolerance --corner slow_cold_bcs,fast_cold_wcs,fast_hot --at vref=0.8,0.9 -j 3 --out build/rec/tolerance`` on commit 9d13e5e.

.. list-table::
   :header-rows: 1

   * - Where
     - Wake-up, reltol 1e-4 (ns)
     - Wake-up, reltol 1e-5 (ns)
     - Move (%)
   * - slow_cold_bcs vref 0.8
     - 70.75
     - 70.58
     - 0.235
   * - slow_cold_bcs vref 0.9
     - 70.98
     - 70.83
     - 0.207
   * - fast_cold_wcs vref 0.8
     - 43.51
     - 43.24
     - 0.618
   * - fast_cold_wcs vref 0.9
     - 44.13
     - 43.82
     - 0.712
   * - fast_hot vref 0.8
     - 51.67
     - 51.6
     - 0.138
   * - fast_hot vref 0.9
     - 51.89
     - 51.79
     - 0.185

vin above 0.90 V
----------------

vin was swept from 0.90 V to vdd at 1.08 V with en high, the string and 10 pF, and then stepped from 0.90 V to 0.95 V, 1.00 V and vdd for 4 us each and back to 0.90 V. vout stops following where it leaves vin by more than 5 mV in the sweep. The errors are vout less vin at the end of each step, the recovery is the last exit from 1 mV after vin has returned, and the return error is vout at the end less vout before the first step, which would show a latch. From ``signoff sim sweeps/records.toml overdrive --corner tt,slow_hot --at vdd=1.08 --at vref=0.9 -j 2 --out build/rec/overdrive`` on commit b36f31e.

.. list-table::
   :header-rows: 1

   * - Where
     - Follows up to (mV)
     - vout at vin = vdd (mV)
     - Error at 0.95 V (mV)
     - Error at 1.00 V (mV)
     - Recovery (ns)
     - Return error (mV)
   * - tt vdd 1.08 vref 0.9
     - 1058
     - 1062
     - 0.6003
     - 0.4418
     - 40.57
     - -2.956e-07
   * - slow_hot vdd 1.08 vref 0.9
     - 1054
     - 1061
     - 0.9982
     - 0.6888
     - 48.56
     - -1.956e-07

Enabled without bias current
----------------------------

en rises at 300 ns with nothing flowing into ibias, either with the pin left open or with the testbench's mirror still attached but its 10 uA reference removed. The figures are means over the last microsecond of a 10 us run, and the peak is the highest vout after the edge. From ``signoff sim sweeps/records.toml nobias nobias_open --corner tt,fast_hot --at vref=0.9 -j 3 --out build/rec/nobias`` on commit b36f31e.

.. list-table::
   :header-rows: 1

   * - Bias pin
     - Where
     - vout (mV)
     - Supply current (uA)
     - vbn (mV)
     - ibias (mV)
     - Peak of vout (mV)
   * - pin left open
     - tt vref 0.9
     - 0.35
     - 0.109
     - 3.2
     - 3.2
     - 23.2
   * - pin left open
     - fast_hot vref 0.9
     - 867
     - 98.5
     - 7.36
     - 7.36
     - 873
   * - source gives nothing
     - tt vref 0.9
     - 0.351
     - 0.11
     - 4.24
     - 4.24
     - 23.2
   * - source gives nothing
     - fast_hot vref 0.9
     - 868
     - 98.7
     - 8.5
     - 8.5
     - 874

Model agreement at 2 and 10 pF
------------------------------

The model bench was run with vref 0.9 V and a load of 2 and 10 pF at tt and slow_cold_bcs. Every parameter of the model comes from block decks of the extracted cell at the same load, and the model takes the load through the second pole and the slew rate measured there. The agreement is the difference between the model's and the transistors' wake-up to 1 mV, in percent of the transistors', on model/cycle.sp: from a long park, and after en was low for 20 ns and for 100 ns. The specification's row model_agreement holds the first to at most 15% and the project's row model_rewake the worse of the re-wakes to at most 15%, both at 10 pF. The loop crossover at the load shows that the load reached the block decks. The agreement exceeds the limit of its row at slow_cold_bcs cload 2p vref 0.9 (29.9% after 20 ns off). From ``signoff sim signoff/navbuf.toml model --corner tt,slow_cold_bcs --at vref=0.9 --at cload=2p,10p -j 2 --out build/rec/model_loads`` on commit e37957a with uncommitted changes.

.. list-table::
   :header-rows: 1

   * - Where
     - Crossover at the load (MHz)
     - Wake-up, transistors (ns)
     - Wake-up, model (ns)
     - Agreement, long park (%)
     - Agreement, 20 ns off (%)
     - Agreement, 100 ns off (%)
   * - tt cload 2p vref 0.9
     - 47.6
     - 46.8
     - 41.0
     - 12.4
     - 12.9
     - 9.8
   * - tt cload 10p vref 0.9
     - 43.0
     - 55.6
     - 51.4
     - 7.6
     - 9.4
     - 6.2
   * - slow_cold_bcs cload 2p vref 0.9
     - 56.1
     - 64.5
     - 58.3
     - 9.6
     - 29.9
     - 7.5
   * - slow_cold_bcs cload 10p vref 0.9
     - 50.4
     - 71.1
     - 66.2
     - 6.8
     - 3.2
     - 4.4

Loop at every level code
------------------------

The loop bench of the level (tb/level_loop.sp, double injection in the sense line) was run at every code with vin 0.80 V, the string and a load of 5 and 10 pF. The loop gain falls with the code, by the feedback factor 56/(56 + k) and by the level string's load on vout. From ``signoff sim signoff/navbuf.toml level_loop --corner tt,slow_hot_rb_cw,ff_low_hot --at code=0,1,2,3,4,5,6,7 --at vref=0.8 --at cload=5p,10p -j 3 --out build/rec/level_codes`` on commit b5e11af.

.. list-table::
   :header-rows: 1

   * - Code
     - Loop gain, tt (dB)
     - Loop gain, ff_low_hot (dB)
     - Loop gain, slow_hot_rb_cw (dB)
     - Crossover, tt, 5 pF (MHz)
     - Crossover, slow_hot_rb_cw, 5 pF (MHz)
     - Phase margin, tt, 10 pF (deg)
   * - 0
     - 58.79
     - 54.35
     - 55.6
     - 45.21
     - 31.14
     - 60.94
   * - 1
     - 57.76
     - 53.11
     - 54.12
     - 42.58
     - 29.47
     - 63.26
   * - 2
     - 57.7
     - 52.81
     - 53.74
     - 42.42
     - 29.34
     - 63.51
   * - 3
     - 57.58
     - 52.44
     - 53.31
     - 42.11
     - 29.06
     - 64.1
   * - 4
     - 57.42
     - 51.96
     - 52.8
     - 41.84
     - 28.77
     - 64.67
   * - 5
     - 57.22
     - 51.37
     - 52.21
     - 41.64
     - 28.52
     - 65.18
   * - 6
     - 56.98
     - 50.64
     - 51.49
     - 41.49
     - 28.27
     - 65.61
   * - 7
     - 56.72
     - 49.74
     - 50.61
     - 41.37
     - 28.01
     - 65.98
