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
     - tb/loop_samples.sp
   * - Solver tolerance of the wake-up
     - make tolerance
     - tb/wake.sp
   * - vin above 0.90 V
     - make overdrive
     - tb/overdrive.sp
   * - Enabled without bias current
     - make nobias
     - tb/nobias.sp, tb/nobias_open.sp

Supply rejection
----------------

The supply rejection is 20 log10 of v(vdd) over v(vout) for a small signal on the cell's vdd pin, with en high, vin held by its 1 kOhm source, the string and 10 pF in unity gain. The bias mirror and the enable inverter of the testbench run from their own supply, so ibias and en hold still. It was run at every corner of the specification with vref 0.8 and 0.9 V (24 runs), and the worst corner is the one with the least rejection over 1 Hz to 100 MHz. A negative figure means that the ripple reaches vout amplified. From ``signoff sim sweeps/records.toml psrr --corner tt,slow_cold,slow_hot,fast_hot,slow_cold_bcs,fast_cold,fast_cold_wcs,fast_cold_rw_cb,slow_hot_rb_cw,typical_low_hot,fs_low_hot,ff_low_hot --at vref=0.8,0.9 -j 3 --out build/rec/psrr`` on commit 1c6880f.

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
     - 61.9
     - 32.8
     - 12.9
     - 1.43
     - -0.916
     - 70.8
   * - worst over the band
     - fast_cold_rw_cb vref 0.9
     - 66.5
     - 35.4
     - 15.5
     - -0.929
     - -1.4
     - 89.1
   * - worst at DC
     - slow_cold_bcs vref 0.9
     - 52.8
     - 34.3
     - 14.4
     - -0.187
     - -1.15
     - 79.4

.. image:: records_psrr.png
   :alt: supply rejection against frequency at tt and the worst corner

Output noise
------------

The output noise at vout is integrated from 1 kHz to 1 GHz. The string and the load see everything that the loop passes, so the band reaches well above the loop's bandwidth, and drift below 1 kHz cannot be told from offset within a burst. The input source is vin's. The spot density is read at 1 MHz. The worst corner has the most integrated noise at each load, over every corner of the specification with vref 0.8 and 0.9 V (48 runs). The noise analysis runs on ngspice's default sparse solver because KLU returns wrong noise. Each run also checks that a lone rppd segment shows its thermal noise 4kTR, and the measured power was 1.000 to 1.000 of it. From ``signoff sim sweeps/records.toml noise --corner tt,slow_cold,slow_hot,fast_hot,slow_cold_bcs,fast_cold,fast_cold_wcs,fast_cold_rw_cb,slow_hot_rb_cw,typical_low_hot,fs_low_hot,ff_low_hot --at vref=0.8,0.9 --at cload=2p,10p -j 3 --out build/rec/noise`` on commit 1c6880f.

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
     - 95.4
     - 10.7
   * - 10 pF
     - worst
     - fast_hot cload 10p vref 0.8
     - 107
     - 12.7
   * - 2 pF
     - tt
     - tt cload 2p vref 0.9
     - 110
     - 10.7
   * - 2 pF
     - worst
     - fast_hot cload 2p vref 0.9
     - 121
     - 12.7

.. image:: records_noise.png
   :alt: output noise density at tt and the worst corner, 10 and 2 pF

Loop rows under mismatch
------------------------

Each loop row was run with 30 fixed-seed mismatch samples at the corner where it is worst without mismatch. The margin is the worst sample's figure less the limit, so a negative margin is a miss. From ``signoff sim sweeps/records.toml loop_samples --samples 30 -j 3 --corner CORNER --at vref=VREF --at cload=CLOAD --out build/rec/loop_samples/ROW`` on commit 1c6880f.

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
     - 50.07
     - 49.85
     - 1
     - -0.15
     - 4 of 30
   * - phase_margin
     - fast_cold_rw_cb, vref 0.8, 10 pF
     - at least 55
     - 56
     - 55.44
     - 20
     - 0.44
     - 0 of 30
   * - ugb
     - slow_hot_rb_cw, vref 0.9, 5 pF
     - at least 30
     - 30.44
     - 29.23
     - 3
     - -0.77
     - 7 of 30

The loop bench took its operating point with a nodeset on vout alone, and two samples at ff_low_hot then stalled in gmin stepping. Holding vout at vref opens the loop while the nodeset is applied, and each sample's own offset drives n1 towards a rail, from where the Newton steps and the gmin steps that follow start far from the solution. Which samples stall depends on where n1 lands, not on the size of the offset. The deck of this record (tb/loop_samples.sp) sets n1 beside vout, so the first stage's error lands in the nodeset and no node is driven to a rail, and every sample converges.

Solver tolerance of the wake-up
-------------------------------

The wake bench was run with reltol 1e-4 and 1e-5 on top of the project's own options. The move is the coarse figure less the fine one, in percent of the fine one. The largest move is 1.82% at slow_cold_bcs vref 0.8, and the figure should move by less than 2%. From ``signoff sim sweeps/records.toml tolerance --corner slow_cold_bcs,fast_hot --at vref=0.8,0.9 -j 3 --out build/rec/tolerance`` on commit 1c6880f.

.. list-table::
   :header-rows: 1

   * - Where
     - Wake-up, reltol 1e-4 (ns)
     - Wake-up, reltol 1e-5 (ns)
     - Move (%)
   * - slow_cold_bcs vref 0.8
     - 76.49
     - 75.13
     - 1.82
   * - slow_cold_bcs vref 0.9
     - 76.08
     - 74.72
     - 1.81
   * - fast_hot vref 0.8
     - 64.6
     - 64.63
     - -0.052
   * - fast_hot vref 0.9
     - 65.18
     - 65.58
     - -0.609

vin above 0.90 V
----------------

vin was swept from 0.90 V to vdd at 1.08 V with en high, the string and 10 pF, and then stepped from 0.90 V to 0.95 V, 1.00 V and vdd for 4 us each and back to 0.90 V. vout stops following where it leaves vin by more than 5 mV in the sweep. The errors are vout less vin at the end of each step, the recovery is the last exit from 1 mV after vin has returned, and the return error is vout at the end less vout before the first step, which would show a latch. From ``signoff sim sweeps/records.toml overdrive --corner tt,slow_hot --at vdd=1.08 --at vref=0.9 -j 2 --out build/rec/overdrive`` on commit 1c6880f.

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
     - 1056
     - 1062
     - 0.2939
     - 0.06393
     - 40.47
     - 7.104e-06
   * - slow_hot vdd 1.08 vref 0.9
     - 1052
     - 1060
     - 0.5337
     - 0.1254
     - 46.93
     - 1.114e-06

Enabled without bias current
----------------------------

en rises at 300 ns with nothing flowing into ibias, either with the pin left open or with the testbench's mirror still attached but its 10 uA reference removed. The figures are means over the last microsecond of a 10 us run, and the peak is the highest vout after the edge. From ``signoff sim sweeps/records.toml nobias nobias_open --corner tt,fast_hot --at vref=0.9 -j 3 --out build/rec/nobias`` on commit 1c6880f.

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
     - 0.243
     - 0.0957
     - 1.68
     - 1.68
     - 4.8
   * - pin left open
     - fast_hot vref 0.9
     - 869
     - 98.5
     - 12.1
     - 12.1
     - 877
   * - source gives nothing
     - tt vref 0.9
     - 0.245
     - 0.0967
     - 2.94
     - 2.94
     - 4.81
   * - source gives nothing
     - fast_hot vref 0.9
     - 870
     - 98.7
     - 13
     - 13
     - 878
