navbuf datasheet
================

navbuf is a power-gated unity-gain reference buffer on IHP SG13G2 for the burst-mode receiver of an optical link. It copies a 0.80 to 0.90 V reference onto a 10 kOhm rppd resistor-string DAC loaded with 2 to 10 pF, and wakes from a rising enable to within 1 mV of its final value in 44 to 72 ns. A three-bit code lvl sets the output to (1 + k/56) times the reference, from 0.80 to 0.90 V with vin at 0.80 V. The amplifier is a two-stage Miller OTA with an NMOS input pair, a PMOS mirror load, a PMOS common-source second stage under a power-gating header and an NMOS current-sink load, compensated by a cap_cmim capacitor in series with an rppd nulling resistor. A bias and power-down network parks every internal node while en is low, and presets the bias line by charge sharing at the rising edge. The sink is cascoded, so that the output's swing stays off the bias line. The cell uses sg13_lv devices only and takes a 10 uA bias current from outside.

Block diagram
-------------

::

               ibias (10 uA in)        en
                    |                   |
            +-------v--------+   +------v-------------------+
            |  navbuf_bias   |   |        navbuf_pd         |
            | MB, source     |   | enable inverters, park   |
            | switch, preset |   | switches, vout clamp     |
            +-------+--------+   +---+---------+--------+---+
                    | vbn            | en_b    | en_d   | parks
      vin --+  +----v----------------v---------v--------v----+
            +->| inp   navbuf_ota: pair M1/M2, mirror M3/M4,  |
      vfb ---->| inn   tail M5, bleeders, header MH, M6,      |---+--> vout
               |       sink M7a/M7b, Cc with Rz               |   |
               +----------------------------------------------+   |
      vfb is tied to vout at the load <---------------------------+

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 50

   * - Port
     - Direction
     - Level
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - 0 V, substrate
   * - en
     - input
     - CMOS, high enables
   * - lvl[2:0]
     - input
     - CMOS, the level code k, vout = (1 + k/56) vin, static or changed while en is high
   * - vin
     - input
     - 0.80 to 0.90 V, gates only
   * - vfb
     - input
     - sense input, tied to vout at the load through at most 20 Ohm, carries the level string's current at codes 1 to 7
   * - vout
     - output
     - follows vin into 10 kOhm and 2 to 10 pF placed at the pin. Resistance between vout and the load lowers the phase margin, and every row is held with none
   * - ibias
     - input
     - 10 uA sunk from a source on vdd, about 0.45 V, parked at vdd while en is low

The bias pin carries the wake-up preset capacitor, so the outside source must park it at vdd while en is low, and must give its 10 uA whenever en is high (see operation without bias current below). Capacitance added on that pin outside the cell adds to the preset and lands the bias line higher at 1.32 V. On the schematic 0.2 pF lengthens the settling tail at fast_hot from 4.5 to 14 ns and 0.4 pF the wake-up there from 49 to 61 ns, so it should stay below 0.2 pF.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 24 40

   * - Quantity
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Reference vin
     - 0.80 to 0.90 V, from a source of up to 1 kOhm
   * - Load
     - 10 kOhm rppd string with 2 to 10 pF, at the vout pin
   * - Bias current
     - 10 uA into ibias
   * - Process
     - IHP SG13G2, sg13_lv devices, every tt, ss, ff, sf and fs corner with rppd and cap_cmim at typ, bcs or wcs

Electrical characteristics
--------------------------

Every row below is held at each of twelve corners and at vref 0.8 and 0.9 V, except power and function_tt, which the specification states at tt, and offset_sigma, a 30-sample fixed-seed mismatch run at tt. The corners are tt, slow_cold, slow_hot and fast_hot of the specification, and slow_cold_bcs, fast_cold, fast_cold_wcs, fast_cold_rw_cb, slow_hot_rb_cw, typical_low_hot, fs_low_hot and ff_low_hot, the crossings of the specified ranges that bound the loop (doc/crossings.rst). The rows are held by ``signoff``, the sign-off command of this machine, on the top level at code 0 unless a row names a code: the netlists that signoff extracts from the drawn core and the drawn level cell (capacitance only), with the wires between them estimated in spice/navbuf_top.sp, and the decoder's gate netlist, whose kit cells, like the testbench's enable inverter, are extracted from the kit's own layouts. Rows marked model come from the Verilog-A model, whose parameters are taken at each corner from block runs of the same netlists. pair_saturation, phase_margin_cold, wake_tail, model_rewake, edge_step, model_ugb and the rows of the level, the decoder and its flow are rows of the project's own, and wake_stretch is a stretch row that gates nothing. The loop bench combines a voltage and a current injection in the sense line (Middlebrook), since vfb now carries tap 0 and the string. The typical figure is the worst at tt over the row's references and loads.

.. include:: results.rst

The loop rows keep the least margin at their worst corner: phase margin 0.96 degrees, bandwidth 0.85 MHz and loop gain 0.73 dB. The drawn level cell with its estimated wires costs 0.31 degrees and 0.18 MHz of these against the core alone. Under mismatch, with 30 fixed-seed samples at each row's worst corner (``make loop-samples``, doc/records.rst, on the drawn cells), every sample met its limit, and the worst were 55.90 degrees, 30.08 MHz and 50.63 dB. model_agreement keeps 0.6 points at fast_cold_wcs. Three rows of the project's own are missed and stand in signoff/pending: model_rewake by 0.08 points after 20 ns off at slow_hot, edge_step by 0.03 mV at the fast cold corners, and level_rewake_overshoot at slow_cold_bcs (34.6 mV against 20 mV). The design failures behind these margins are recorded in doc/failures.rst.

Wake-up
-------

At the rising edge of en the park switches open, MB's source switch closes and the charge held on the preset capacitor lands the bias line vbn within 5% of its working level by 30 ns and within 1% by 60 ns at every corner. M2 then carries the whole tail current and pulls n1 down from vdd until M6 turns on, 12 to 35 ns after the edge. vout slews up and overshoots by 22 to 74 mV, because the mirror load, parked with nd at vdd, carries only the bleeder's 10 uA until M1 has discharged nd. It then settles within 1 mV. The sink's cascode keeps vout's swing off the bias line, so vout settles on no tail of the bias line: the last exit from 0.5 mV follows the last exit from 1 mV by at most 10 ns (the project's row wake_tail, 20 ns), and the wake-up time moves by at most 0.7% between reltol 1e-4 and 1e-5 (``make tolerance``, doc/records.rst). The wake-up time, the tail and the overshoot at every corner are in the second table above.

.. image:: wake.png
   :alt: wake-up of the extracted core and of the model at tt, slow_cold_bcs and fast_hot

The plot shows vout after the edge at tt, slow_cold_bcs and fast_hot with vref 0.8 V, from the model bench in ``make plots`` (on commit 43be8d8), the transistors of the extracted core solid and the model dashed.

Power-up and burst operation
----------------------------

With en held high while vdd ramps from 0 to its final value over 1 us, vout follows the reference up to 17 mV high as the supply rises and settles within 1 mV 4 to 6 ns after vdd reaches its final value. The figures below come from ``make records`` on commit 43be8d8 (the powerup bench of sweeps/records.toml, vref 0.9 V, extracted netlist).

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14

   * - Power-up with en high
     - tt
     - slow_cold_bcs
     - fast_hot
   * - settled within 1 mV after vdd reaches its final value
     - 5.4 ns
     - 4.1 ns
     - 6.1 ns
   * - settled within 1 mV after vdd passes 90%
     - 105.4 ns
     - 104.1 ns
     - 106.1 ns
   * - highest vout while vdd ramps
     - 911.5 mV
     - 905.3 mV
     - 918.5 mV
   * - highest vout above its final value
     - 10.8 mV
     - 5.3 mV
     - 17.0 mV

When en toggles in bursts, vout falls toward vss while en is low, and the wake-up depends on how far the cell has parked. The dip is the lowest vout from the falling edge of en until the wake-up, taken below the value that vout had settled to 1 ns before en fell. After 100 ns or more the cell is parked again, vout reaches vss and undershoots it by 9 to 26 mV within 26 ns of the rising edge, and the cell wakes as from a long park. After 10 or 20 ns vout has fallen by 121 to 753 mV, the preset is only partly recharged and n1 and nd have not reached their park levels either. The cell then wakes in 45 to 56 ns, at most 1.1 ns later than from a long park (fast_hot, 20 ns off) and up to 26 ns earlier (slow_cold_bcs, 10 ns off). The figures come from the burst bench of sweeps/records.toml, run as ``signoff sim sweeps/records.toml burst --corner CORNER --at vref=0.9 -j 1`` at each corner (as in ``make records``) on commit 0933d25. en is on for 1 us between the off times, with vref 0.9 V, 10 pF and the string on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10

   * - en low for
     - dip, tt
     - dip, slow_cold_bcs
     - dip, fast_hot
     - wake-up to 1 mV, tt
     - wake-up to 1 mV, slow_cold_bcs
     - wake-up to 1 mV, fast_hot
   * - a long park (the first edge)
     - from vss
     - from vss
     - from vss
     - 55.8 ns
     - 71.2 ns
     - 52.0 ns
   * - 10 ns
     - 217 mV
     - 121 mV
     - 366 mV
     - 55.8 ns
     - 44.8 ns
     - 52.1 ns
   * - 20 ns
     - 633 mV
     - 415 mV
     - 753 mV
     - 48.1 ns
     - 51.6 ns
     - 53.1 ns
   * - 100 ns
     - 927 mV
     - 924 mV
     - 910 mV
     - 55.1 ns
     - 69.4 ns
     - 52.1 ns
   * - 1 us
     - 927 mV
     - 924 mV
     - 910 mV
     - 55.4 ns
     - 69.9 ns
     - 52.0 ns

The long burst record runs on the model: 1000 enable cycles with on times drawn uniform over 1 to 10 us and off times log-uniform over 10 ns to 5 us from a fixed seed. ``make burst CORNER=CORNER`` runs the model bench at the corner with vref 0.9 V and 10 pF (``signoff sim signoff/navbuf.toml model --corner CORNER --at vref=0.9 -j 1``) and then ``python3 model/burst.py build/signoff/navbuf.sim.model/spec/model/CORNER_vref_0.9 CORNER 0.9`` with the parameters that the bench took from the block runs. It was run at tt, slow_cold_bcs and fast_hot on commit e37957a. Every on period settled within 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14

   * - Model burst record, 1000 cycles
     - tt
     - slow_cold_bcs
     - fast_hot
   * - worst wake-up to 1 mV
     - 58.3 ns
     - 66.2 ns
     - 53.3 ns
   * - off time before the worst edge
     - 10.0 ns
     - 351 ns
     - 15.8 ns
   * - median wake-up
     - 51.4 ns
     - 66.2 ns
     - 49.6 ns
   * - on periods not settled
     - 0
     - 0
     - 0

The model was also run on the burst bench's own sequence with the same parameters (``python3 model/burst.py --bench build/signoff/navbuf.sim.model/spec/model/CORNER_vref_0.9 CORNER 0.9``, same commit). The table gives the model's wake-up to 1 mV and, in parentheses, its difference from the transistors' wake-up in the table above, in percent of the transistors'.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14

   * - Model on the burst bench, en low for
     - tt
     - slow_cold_bcs
     - fast_hot
   * - a long park (the first edge)
     - 51.4 ns (-7.8%)
     - 66.2 ns (-7.0%)
     - 49.6 ns (-4.7%)
   * - 10 ns
     - 58.3 ns (+4.5%)
     - 55.8 ns (+24.8%)
     - 50.8 ns (-2.5%)
   * - 20 ns
     - 52.5 ns (+9.1%)
     - 53.0 ns (+2.7%)
     - 52.1 ns (-1.8%)
   * - 100 ns
     - 51.4 ns (-6.8%)
     - 66.0 ns (-4.9%)
     - 49.6 ns (-5.0%)
   * - 1 us
     - 51.4 ns (-7.2%)
     - 66.2 ns (-5.3%)
     - 49.6 ns (-4.7%)

From a long park and after 100 ns and 1 us off the model wakes 4.7 to 7.8% earlier than the transistors. The record's worst wake-up at slow_cold_bcs, which follows a long park, is therefore 5 ns short of the transistors' 71.2 ns. After 10 ns off at slow_cold_bcs the model wakes 11 ns late, because its delay before vout parks (delay_out, 12.7 ns at that corner) is longer than the off time. Its vout dips by 9 mV where the transistors' dips by 121 mV, then overshoots and leaves the 1 mV band for the last time at 55.8 ns.

Over these runs and the model's record at 2 and 10 pF (``make model-loads`` at tt and slow_cold_bcs, doc/records.rst), the model holds to 15% at both loads from a long park and after 100 ns off, at 10 pF after every off time from 10 ns to 1 us except 10 ns at slow_cold_bcs (24.8%), and at 2 pF after 20 ns off at tt but not at slow_cold_bcs (29.9%). The 10 ns and 1 us off times, fast_hot and the 1000-cycle record were not run at 2 pF, and none of these model records was run with vref 0.8 V.

Loop
----

.. image:: loop.png
   :alt: loop gain and phase at 2 and 10 pF at fast_cold_rw_cb and slow_hot_rb_cw

.. image:: pm_load.png
   :alt: phase margin against load at fast_cold_rw_cb, slow_hot_rb_cw and tt

The loop gain is taken with a probe between vout and vfb in unity gain, with the string attached. The phase margin falls with load and is least at 10 pF and fast_cold_rw_cb (ff, 1.32 V, -40 C, rppd wcs, cap_cmim bcs), where the crossover is highest and the pole of Rz with the capacitance of M6 on n1 is lowest. The bandwidth at 5 pF is least at slow_hot_rb_cw (ss, 1.08 V, 105 C, rppd bcs, cap_cmim wcs). Both plots come from ``make plots`` (on commit 43be8d8), which runs the loop bench at those corners and tt with vref 0.8 and 0.9 V and loads of 2 to 10 pF.

Offset
------

.. image:: offset.png
   :alt: histogram of the input offset of 30 mismatch samples at tt

The untrimmed input offset of 30 fixed-seed mismatch samples at tt with vref 0.9 V (``make plots``, on commit 43be8d8) has a sigma of 0.95 mV and a mean of 0.58 mV. The mean is the systematic offset of the first stage with the string's load current, and is held inside the settled error of the function rows.

Supply rejection and noise
--------------------------

.. image:: records_psrr.png
   :alt: supply rejection against frequency at tt and fast_cold_rw_cb

.. image:: records_noise.png
   :alt: output noise density at tt and fast_hot

The supply rejection is taken for a small signal on vdd with en high, the string and 10 pF in unity gain, and the output noise from .noise at vout, integrated from 1 kHz to 1 GHz. Both come from ``make psrr`` and ``make noise`` on commit b36f31e at every corner with vref 0.8 and 0.9 V (doc/records.rst, which names each command). The worst corners at 1 and 10 MHz are read from the same runs. The rejection falls with the loop gain above a few kHz and reaches 0 dB between 70 and 90 MHz, where the ripple passes to vout at about its own size.

.. list-table::
   :header-rows: 1
   :widths: 30 14 22

   * - Figure, vref 0.9 V
     - tt
     - worst corner
   * - supply rejection at DC
     - 70.9 dB
     - 55.7 dB (slow_cold_bcs)
   * - supply rejection at 1 MHz
     - 32.9 dB
     - 29.9 dB (slow_hot_rb_cw)
   * - supply rejection at 10 MHz
     - 13.1 dB
     - 10.1 dB (slow_hot_rb_cw)
   * - least supply rejection up to 100 MHz
     - -0.74 dB at 71 MHz
     - -1.21 dB at 89 MHz (fast_cold_rw_cb)
   * - output noise, 1 kHz to 1 GHz, 10 pF
     - 99 uV rms
     - 110 uV rms (fast_hot)
   * - output noise, 1 kHz to 1 GHz, 2 pF
     - 115 uV rms
     - 124 uV rms (fast_hot)
   * - noise density at 1 MHz
     - 11.0 nV/rtHz
     - 13.0 nV/rtHz (fast_hot)

Programmable output level
-------------------------

lvl[2:0] sets vout = (1 + k/56) vin for the code k, from 0.80 to 0.90 V in steps of 14.3 mV with vin at 0.80 V. The OTA's inverting input fb sits on tap k of a 29.9 kOhm rppd string from vfb to a foot switch, so the level holds by ratio. At code 0 the foot is open and tap 0 joins vfb to fb, which is the unity-gain buffer of every row above. A code whose level would exceed 0.90 V lies outside the operating range.

.. list-table::
   :header-rows: 1
   :widths: 8 10 12 14 16

   * - Code
     - lvl[2:0]
     - Gain
     - vout at vin 0.80 V (mV)
     - Highest vin (mV)
   * - 0
     - 000
     - 1.0000
     - 800.0
     - 900
   * - 1
     - 001
     - 1.0179
     - 814.3
     - 884
   * - 2
     - 010
     - 1.0357
     - 828.6
     - 869
   * - 3
     - 011
     - 1.0536
     - 842.9
     - 854
   * - 4
     - 100
     - 1.0714
     - 857.1
     - 840
   * - 5
     - 101
     - 1.0893
     - 871.4
     - 826
   * - 6
     - 110
     - 1.1071
     - 885.7
     - 813
   * - 7
     - 111
     - 1.1250
     - 900.0
     - 800

At codes 1 to 7 the string draws vout / 29.9 kOhm from the load through the sense line, 30 uA at 0.90 V, so each 33 Ohm of sense line raises the level by 1 mV at code 7. The level rows are held with 20 Ohm, and the sense line must stay within that. The string adds 25 uW of supply power at code 7 with vin at 0.80 V (1.070 mW at tt, against 1.045 mW at code 0 with vref 0.9 V) and nothing at code 0.

The settled level is within 1.84 mV of (1 + k/56) vin at every code and corner with 10 pF and 20 Ohm of sense line (fast_hot, code 1, the project's row level_error, 5 mV). Most of it is the core's own settled error, which is 1.46 mV at code 0 at fast_hot, and the sense line adds 0.5 to 0.7 mV. The extracted string's ratios are within 64 ppm of 56/(56 + k) at tt, slow_hot and fast_hot (tap_ratio, signoff/navbuf_lvl.toml). The offset's sigma of 0.95 mV is not included and adds 3.2 mV at three sigma at code 7. The phase margin at codes 1 to 7 is at least 59.2 degrees at the four cold corners from 2 to 10 pF (code 1, fast_cold_rw_cb, 10 pF, the project's row level_phase_margin), where a 3.0 pF cap_cmim from vfb to fb carries the loop past the tap's resistance. The wake-up at code 7 takes at most 107.5 ns (slow_cold, vin 0.80 V, level_wake, 250 ns), against 71.6 ns at code 0, because the feed-forward capacitor charges to its share of the level through the tap.

The loop gain falls with the code by the feedback factor and the string's load, from 54.35 dB at code 0 to 49.74 dB at code 7 at ff_low_hot, and the crossover at slow_hot_rb_cw with 5 pF from 31.14 to 28.01 MHz (``make level-codes``, doc/records.rst, which gives every code). The specification's loop rows are held at code 0, and the level row holds the settled accuracy at every code.

lvl may change while en is high. A change of several bits can decode any code for the few hundred picoseconds between its edges, and the level then settles to within 1 mV of its new value in at most 73.9 ns at slow_hot, with a largest excursion of 16.8 mV at fast_cold_rw_cb (the project's row level_settle, 100 ns), with steps of 3 to 4, 4 to 0, 0 to 7 and 7 to 0 and the bits 200 ps apart. Code 7 with vin at 0.90 V asks 1.0125 V, above the operating range. At 1.08 V vout still follows to within 0.5 mV, and comes back within 1 mV in at most 33.8 ns after the code returns to 0 or vin to 0.80 V, with nothing latched (the project's rows level_clip_recovery and level_clip_return).

While en is low the decoder deselects taps 1 to 7 and opens the foot, tap 0 is closed, since the foot drives its gate, and a 1 um NMOS on park joins fb to vfb, whatever lvl holds. fb, the OTA's inverting input, then follows vout through the sense line at any off time, so nothing drives vout at the disabling edge and a re-wake starts from where vout is. The disabled current, decoder included, is 0.909 to 0.928 uA at fast_hot over the eight codes and both references (level_disabled_current, 1 uA).

At the disabling edge vout still rises for about 2 ns, by 2.0 to 5.0 mV at code 0 (the project's row edge_step, 5 mV, missed by 0.03 mV at fast_cold, fast_cold_wcs and fast_cold_rw_cb) and by 1.3 mV at code 7 (level_edge_step, 5 mV), because en_b's edge couples through the header into M6's source before the vout clamp holds vout. The re-wakes below set en high until vout has settled, then low for 10, 20 or 100 ns, then high again, with 10 pF and vin 0.80 V. The dip is how far vout falls below its level while en is low, the overshoot how far it rises above it after en returns, and the time back is from en's return to the last exit of vout from 1 mV of its level. Code 0 comes from the model bench's compared run at every corner and code 7 from the level_wake runs at the slow corners.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 12 12 12 12 12

   * - Corner
     - Code
     - Dip after 10 / 20 / 100 ns (mV)
     - Overshoot after 10 ns (mV)
     - Overshoot after 20 ns (mV)
     - Overshoot after 100 ns (mV)
     - Back after 10 / 20 / 100 ns (ns)
     - Step at en's fall (mV)
   * - tt
     - 0
     - 206 / 583 / 827
     - 36.5
     - 63.1
     - 46.5
     - 55.7 / 49.3 / 54.8
     - 3.7
   * - slow_cold
     - 0
     - 110 / 371 / 825
     - 20.2
     - 60.1
     - 50.7
     - 54.7 / 56.3 / 66.9
     - 2.0
   * - slow_hot
     - 0
     - 65 / 323 / 823
     - 3.6
     - 39.0
     - 29.0
     - 73.9 / 67.2 / 61.5
     - 2.4
   * - fast_hot
     - 0
     - 341 / 676 / 810
     - 37.8
     - 48.0
     - 37.1
     - 53.5 / 54.3 / 52.4
     - 4.7
   * - slow_cold_bcs
     - 0
     - 115 / 400 / 823
     - 29.0
     - 76.3
     - 75.6
     - 45.2 / 53.6 / 69.3
     - 2.0
   * - fast_cold_wcs
     - 0
     - 415 / 737 / 827
     - 49.3
     - 49.5
     - 30.5
     - 51.8 / 54.8 / 42.8
     - 5.0
   * - slow_cold
     - 7
     - 166 / 433 / 925
     - 0.0
     - 4.7
     - 0.7
     - 75.7 / 89.0 / 105.3
     - 1.3
   * - slow_hot
     - 7
     - 111 / 362 / 922
     - 0.0
     - 0.0
     - 0.0
     - 84.4 / 84.9 / 99.8
     - 1.3
   * - slow_cold_bcs
     - 7
     - 198 / 486 / 923
     - 8.2
     - 27.4
     - 34.6
     - 59.3 / 72.1 / 85.6
     - 1.3
   * - slow_hot_rb_cw
     - 7
     - 117 / 371 / 923
     - 0.0
     - 3.6
     - 0.0
     - 78.4 / 78.4 / 91.7
     - 1.3

The overshoot of a re-wake is that of a wake-up from the parked state the cell has reached: after 100 ns off vout has fallen to vss, and the mirror's node nd has parked at vdd, so the mirror carries only the bleeder's current while M1 is off. At code 7 the feed-forward capacitor, parked at 0 V, holds fb above its share of the level during the slew, so vout approaches from below at every level_wake corner but slow_cold_bcs, where the re-wake after 100 ns off overshoots by 34.6 mV, as the wake-up from a long park does, against the project's row level_rewake_overshoot (20 mV, signoff/pending). The levers are in doc/failures.rst (overshoot of a re-wake at code 7).

The figures of this section come from ``signoff run signoff/navbuf.toml`` on commit 389fd6a, except the loop gain and crossover per code (``make level-codes`` on commit b5e11af, with the level cell from its netlist).

Outside the operating conditions
--------------------------------

With en high and no bias current, whether the pin is left open or the source gives nothing, the output is not defined. At tt vout stays within 0.4 mV of vss and the cell draws 0.11 uA, but at fast_hot the leakage of the long NMOS devices biases the cell, and vout sits at 868 mV while the cell draws 99 uA. The bias current must therefore flow whenever en is high (``make nobias`` on commit b36f31e).

With vin raised above 0.90 V at vdd 1.08 V, vout follows within 0.60 mV at 0.95 V and 0.44 mV at 1.00 V at tt (1.00 and 0.69 mV at slow_hot), and stops following at 1.058 V at tt and 1.054 V at slow_hot, where M6 leaves saturation. When vin returns to 0.90 V, vout settles within 1 mV in 41 ns at tt and 49 ns at slow_hot, and nothing latches (``make overdrive`` on commit b36f31e).

Model
-----

model/navbuf.va is a continuous-time Verilog-A model of wake-up and settling for OpenVAF. It senses en against vdd/2 through a tanh, because OpenVAF gives no event functions, and holds eight states:

.. list-table::
   :header-rows: 1
   :widths: 12 50

   * - State
     - Equation
   * - gate
     - the enable buffer, a first-order lag of the sensed enable whose threshold gives the delays delay_on and delay_off to the switches
   * - pin
     - the bias pin, recharged by the outside source while parked and drained by the bias diode while awake, with the diode's current exp((pin - vbn) / diode_slope) times the source's at the working level
   * - charge
     - the bias line's charge, shared with the pin through the isolation switch with tau_bias, the pin holding share of the capacitance, and parked to vss with park_bias. The line's capacitance falls by kick as the sink's drain follows vout out of vss over kick_swing, which kicks vbn up. The tail current is exp(bias_slope (vbn - vbn0) + bias_curve (vbn - vbn0)^2) of its working value
   * - fall
     - n1 from vdd, discharged by what M2 takes beyond M4's current in t_n1 to where M6 turns on, and on to its working level n1_working. Parked, it returns to vdd with park_n1 while vout's fall pulls it down through Cc (n1_coupling)
   * - mirror
     - nd from vdd, discharged by M1's share of the tail and the bleeder (bleed of half the tail) in t_mirror for the whole fall, and pulled by n1's fall through M4 (mirror_coupling), until the mirror conducts at mirror_share of the fall; parked with park_nd
   * - load
     - M4's current, following M1's share through the mirror's pole tau_mirror once the mirror conducts
   * - stage1
     - the first stage into Cc: M2's share of the tail less M4's current, slew-limited at slew_rate times the tail current, with the pair's share a tanh of the error and a unity-gain frequency ugb that follows the tail current to the power ugb_slope; parked toward vss with tau_out
   * - stage2
     - the second pole fp2, settling onto (1 + gain_error) vin + offset

The pin, the line, n1, nd and vout relax toward their parked levels while en is low, so a re-wake after a short off time starts where the circuit is. The load enters through the second pole, the unity-gain frequency and the slew rate, which are taken at the bench's load.

Every parameter comes from a block run of the extracted cell at the same corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, inside the model bench (model/bench.py, bench ``model`` of signoff/navbuf.toml). model/fit.py gives the deck beside each function. None of them is the run that the model is compared with.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Parameter
     - Taken as
     - Deck
   * - vbn, bias_slope, bias_curve
     - the bias line at 10 uA, and ln(I) against vbn as a quadratic over 5 to 20 uA
     - model/loop.sp, bias sweep
   * - offset, gain_error
     - vout against vin 50 mV either side of vref
     - model/loop.sp, settled sweep
   * - ugb, fp2, tau_mirror
     - nd over M1's gate for the mirror's pole, then the integrator and second pole that cross at the loop's crossover with its phase margin at the bench's load
     - model/loop.sp, loop gain
   * - ugb_slope
     - the integrator's unity-gain frequency at 8 and 12 uA of bias
     - model/loop.sp, loop gain
   * - delay_on, share, tau_bias, diode_slope
     - the pin and the line landing from a full pin after a long park and from a pin recharged for 22 ns, with vout held at vss
     - model/balance.sp
   * - kick, kick_swing
     - the line while vout is ramped by a source from vss to vref at the slew rate of a wake-up
     - model/balance.sp
   * - t_n1, n1_working
     - the tail time from the edge until M6 overtakes the pull of Cc, where the current of the source holding vout at vss turns, with the loop open at its starting state, and n1 there against its working level
     - model/start.sp, loop open
   * - t_mirror, bleed, mirror_coupling
     - nd's fall to a quarter of its swing with the pair off, with M1 off and with the pair balanced, and the fall of n1 by then in each
     - model/start.sp, both start-ups, and balance.sp
   * - mirror_share
     - where nd settles with the pair off, as M3 carries the bleeder's current
     - model/start.sp, pair off
   * - slew_rate
     - a reference step of vref - 50 mV while enabled, from where n1 has settled to 300 mV before the end, over the tail time
     - model/step.sp
   * - delay_off, tau_out, park_bias, park_nd, park_n1, n1_coupling, recharge, recharge_knee
     - the park of the settled cell after en falls: vout, vbn and nd as exponentials, n1 with the pull of vout's fall, the pin's recharge slope and the knee below vdd
     - model/step.sp

Every deck starts its operating point from the awake and parked node voltages that model/points.sp solves once at the corner. The bench then runs the transistors on model/cycle.sp, a wake-up from the parked operating point, then en low for 20, 100 and 10 ns, each on period 150 ns long and settled for at least its last 30 ns, and the model on the same sequence (model/model.sp). It prints wake_err_pct, 100 abs(t_model - t_transistor) / t_transistor for the wake-up, which the specification's row model_agreement holds to 15%, and the same for the three re-wakes. The worse of the 20 and 100 ns re-wakes is the project's row model_rewake. From that run only the transistors' wake-up times and overshoot are read, with the dip and overshoot of each re-wake and the step of vout at each disabling edge, which the project's row edge_step holds to 5 mV at code 0. The short bench model_loop runs the loop deck alone and prints the unity-gain bandwidth at 5 pF that the model takes from it, which the project's row model_ugb holds to 30 MHz and the half-tail fault must fail.

With the drawn level cell at code 0 (``signoff run signoff/navbuf.toml`` on commit 389fd6a) the model predicts the wake-up within 14.4% at all 24 runs, so model_agreement is met, with 0.6 points left at fast_cold_wcs, where the model wakes 6.4 ns early. It predicts the re-wakes after 20 and 100 ns off within 14.9% at 23 runs. The agreement of each corner for the wake-up and the three re-wakes is in the second results table. fb now follows vout while the cell is parked, so the transistors no longer restart from a parked input: after 20 ns off at slow_hot_rb_cw the miss fell from 19.2% to 10.5%. At slow_hot with vref 0.8 the model still wakes 10 ns early after 20 ns off (15.1%, model_rewake, signoff/pending), where the transistors wake 5 ns later than from a long park, since the bias pin has recharged for only 20 ns. After 10 ns off, which no row holds, the model misses by up to 29.6% (slow_cold_bcs), and the transistor figures of the re-wake table apply there. The attempts are recorded in doc/failures.rst.

The model's record at 2 and 10 pF and on the burst bench's own sequence is given under power-up and burst operation above (``make model-loads`` and ``make burst``). It holds to 15% at both loads from a long park and after 100 ns off, and at 10 pF after every off time from 10 ns to 1 us, except 10 ns at slow_cold_bcs (24.8%). At 2 pF after 20 ns off it holds at tt (12.9%) but not at slow_cold_bcs (29.9%). For shorter off times and lighter loads at the slow cold corners the transistor figures of that section apply.

Layout
------

.. image:: layout.png
   :alt: navbuf layout

navbuf is drawn as one cell of 67.1 x 218 um (14,628 um2) by layout/navbuf.tcl from the kit's device generators. The input pair is common-centroid (ABBA over BAAB) with dummies, the mirror is interdigitated, and substrate ties lie within 20 um of every N+ area. M6, the header and the mirror are drawn with fingers of 10.7, 12.5 and 10 um, no wider, because the kit's PMOS model gives markedly less current a micron above about 13 um a finger, and the extracted cell holds 837 transistors. ``signoff run signoff/navbuf_core.toml`` holds the drawn cell to zero DRC errors and an LVS match, extracts 2.64 pF of wiring capacitance and simulates its settled error at tt.

.. image:: layout_lvl.png
   :alt: navbuf_lvl layout

The level cell navbuf_lvl is drawn as its own cell of 87.8 x 77.5 um (6,804 um2) by layout/navbuf_lvl.tcl. The string's 56 equal foot units stand in eight rows of seven identical bars with a dummy at each row end, the seven cut segments in one row above them, painted on a 5 nm grid so that each length is exact, and the tap switches in a row over their taps, with tap 0 and the park device nearest the fb pin. Cf is one cap_cmim block, and fb runs as one 0.4 um Metal3 line, about 8 fF to vss. ``signoff run signoff/navbuf_lvl.toml`` holds the cell to zero DRC errors, an LVS match and its tap ratios on the extracted netlist (the project's row tap_ratio: v(fb)/v(vfb) within 1000 ppm of 56/(56 + k) at every code with vfb at 0.9 V through 100 Ohm, 64 ppm worst at slow_hot). The top level that joins the cells is not drawn yet, and spice/navbuf_top.sp estimates the wires between them (8 fF on fb, 10 fF on vfb, 15 fF on each select).

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 24 50

   * - Check
     - Result
   * - Specification rows
     - see the tables above, from ``signoff run signoff/navbuf.toml``, SIGNOFF OPEN with model_rewake in signoff/pending
   * - DRC, LVS, extraction
     - ``signoff run signoff/navbuf_core.toml`` and ``signoff run signoff/navbuf_lvl.toml``: no violation, LVS match, SIGNOFF PASS for each cell
   * - Own rule check (LU.b, wide-metal spacing)
     - ``make rules``: no violation
   * - Miller capacitor returned to vss (netlist and layout)
     - fails phase_margin_cold, the 40 loop runs at the four cold corners, with 19 to 27 degrees left
   * - Tail drawn with 17 units in place of 34 (netlist and layout)
     - fails model_ugb, on the short model_loop bench
   * - Plates of Cc swapped in the layout
     - fails lvs in navbuf_core.toml
   * - Crossings of the specified ranges
     - ``make crossings``, doc/crossings.rst
   * - Loop rows under mismatch, solver tolerance, supply rejection, noise, operation outside the conditions
     - ``make loop-samples``, ``make tolerance``, ``make psrr``, ``make noise``, ``make overdrive``, ``make nobias``, doc/records.rst
   * - Level decoder, logic
     - ``tb/logic/run.py`` (bench logic): the code table over every code and enable state, and the reset test with lvl unknown
   * - Level decoder, gates
     - ``tb/logic/gates.sp`` (bench gates): the gate netlist as transistors at every corner
   * - Level decoder, flow
     - ``flow/run.py`` (bench flow): routed with no violation, slack at the slow and fast Liberty corners, unit-drive cells, no decaps, the committed gate netlist equal to the routed one
   * - Codes 3 and 4 swapped in the decoder
     - fails logic_failures

Not followed: the nulling resistor's placement near 1/gm6, which the specification describes (Rz is 5.3 to 10.4 times 1/gm6, doc/failures.rst). Not reached: the aim of a wake-up of about 40 ns with about 20 mV of overshoot, the code-0 loop's margin without the level cell, the model's re-wake after 20 ns off at slow_hot, the step at the disabling edge at the fast cold corners and the overshoot of a code-7 re-wake at slow_cold_bcs (signoff/pending). Not built: the model's level and a drawn top level, whose wires spice/navbuf_top.sp estimates.
