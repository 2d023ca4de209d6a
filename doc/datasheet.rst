navbuf datasheet
================

navbuf is a power-gated unity-gain reference buffer on IHP SG13G2 for the burst-mode receiver of an optical link. It copies a 0.80 to 0.90 V reference onto a 10 kOhm rppd resistor-string DAC loaded with 2 to 10 pF, and wakes from a rising enable to within 1 mV of its final value in 48 to 80 ns. The amplifier is a two-stage Miller OTA with an NMOS input pair, a PMOS mirror load, a PMOS common-source second stage under a power-gating header and an NMOS current-sink load, compensated by a cap_cmim capacitor in series with an rppd nulling resistor. A bias and power-down network parks every internal node while en is low, and presets the bias line by charge sharing at the rising edge. The cell uses sg13_lv devices only and takes a 10 uA bias current from outside.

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
      vfb ---->| inn   tail M5, header MH, M6, sink M7,       |---+--> vout
               |       Cc (cap_cmim) with Rz (rppd)           |   |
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
   * - vin
     - input
     - 0.80 to 0.90 V, gates only
   * - vfb
     - input
     - inverting input, tied to vout at the load
   * - vout
     - output
     - follows vin into 10 kOhm and 2 to 10 pF
   * - ibias
     - input
     - 10 uA sunk from a source on vdd, about 0.45 V, parked at vdd while en is low

The bias pin carries the wake-up preset capacitor, so the outside source must park it at vdd while en is low. Capacitance added on that pin outside the cell slows the settling of the bias line at the fast corners (0.5 pF lengthens the wake-up at fast_hot from 62 to 72 ns), so it should stay below 0.2 pF.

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
     - 10 kOhm rppd string with 2 to 10 pF
   * - Bias current
     - 10 uA into ibias
   * - Process
     - IHP SG13G2, sg13_lv devices, every tt, ss, ff, sf and fs corner with rppd and cap_cmim at typ, bcs or wcs

Electrical characteristics
--------------------------

Every row below is held at each of twelve corners and at vref 0.8 and 0.9 V, except power and function_tt, which the specification states at tt, and offset_sigma, a 30-sample fixed-seed mismatch run at tt. The corners are tt, slow_cold, slow_hot and fast_hot of the specification, and slow_cold_bcs, fast_cold, fast_cold_wcs, fast_cold_rw_cb, slow_hot_rb_cw, typical_low_hot, fs_low_hot and ff_low_hot, the crossings of the specified ranges that bound the loop (doc/crossings.rst). The rows are held by ``signoff``, the sign-off command of this machine, on the netlist that it extracts from the drawn cell (capacitance only). signoff labels these rows "met on the schematic" because the testbench's enable inverter, a kit cell, runs from its SPICE netlist. Rows marked model come from the Verilog-A model, whose parameters are fitted at each corner to block runs of the same extracted netlist. pair_saturation, phase_margin_cold and model_ugb are rows of the project's own, and wake_stretch is a stretch row that gates nothing. The typical figure is the worst at tt over the row's references and loads.

.. include:: results.rst

The margin of the loop rows at their worst corner is thin: phase margin 1.0 degree, bandwidth 0.5 MHz and loop gain 0.07 dB. These rows run without mismatch, and the share of their margin that mismatch takes is not measured, because a 30-sample loop run at ff_low_hot stalled in the operating point of two samples. The model's agreement is missed by 1.7 points at ff_low_hot and stays open. The design failures behind these margins are recorded in doc/failures.rst.

Wake-up
-------

At the rising edge of en the park switches open, MB's source switch closes and the charge held on the preset capacitor lands the bias line vbn near its working level within 2 to 5 ns. M2 then carries the whole tail current and pulls n1 down from vdd until M6 turns on, 10 to 38 ns after the edge. vout slews up at 50 to 140 V/us, overshoots by 30 to 85 mV because the mirror load, parked with nd at vdd, sources nothing until M1 has discharged nd, rings out within about 20 ns and settles onto a tail of about 1 mV. That tail is the bias line recovering from the kick that vout gives it through the sink's gates as vout leaves vss. The wake-up time is the last exit of vout from 1 mV of its final value, so a tail near 1 mV decides it at most corners.

.. image:: wake.png
   :alt: wake-up of the extracted core and of the model at tt, slow_cold_bcs and fast_hot

The plot shows vout after the edge at tt, slow_cold_bcs and fast_hot with vref 0.8 V, from the model bench in ``make plots`` (on commit 6c55a08), the transistors of the extracted core solid and the model dashed.

Power-up and burst operation
----------------------------

With en held high while vdd ramps from 0 to its final value over 1 us, vout follows the reference up to 17 mV high as the supply rises and settles within 1 mV 4 to 6 ns after vdd reaches its final value. The figures below come from ``make records`` on commit 54c08a5 (the powerup bench of sweeps/records.toml, vref 0.9 V, extracted netlist).

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14

   * - Power-up with en high
     - tt
     - slow_cold_bcs
     - fast_hot
   * - settled within 1 mV after vdd reaches its final value
     - 5.6 ns
     - 4.2 ns
     - 6.2 ns
   * - settled within 1 mV after vdd passes 90%
     - 105.6 ns
     - 104.2 ns
     - 106.2 ns
   * - highest vout while vdd ramps
     - 910.5 mV
     - 905.7 mV
     - 917.7 mV
   * - highest vout above its final value
     - 10.0 mV
     - 5.9 mV
     - 16.5 mV

When en toggles in bursts, the wake-up depends on how long en was low. After 100 ns or more the cell is parked again and wakes as from a long park. After about 20 ns the preset has not been recharged from the bias pin (it recharges with a time constant of 60 to 100 ns), so the bias line fills partly from the 10 uA alone and the wake-up takes 92 to 100 ns. Off times of at least 100 ns are needed for the wake-up times of the table above. The figures come from the burst bench of sweeps/records.toml (``make records`` on commit 54c08a5, on 1 us, vref 0.9 V, extracted netlist).

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14

   * - Wake-up to 1 mV after en was low for
     - tt
     - slow_cold_bcs
     - fast_hot
   * - a long park (the first edge)
     - 64.3 ns
     - 79.0 ns
     - 65.8 ns
   * - 20 ns
     - 92.1 ns
     - 92.5 ns
     - 100.4 ns
   * - 100 ns
     - 58.9 ns
     - 77.6 ns
     - 56.9 ns
   * - 1 us
     - 64.4 ns
     - 77.2 ns
     - 65.8 ns

The long burst record runs on the model: 1000 enable cycles with on times drawn uniform over 1 to 10 us and off times log-uniform over 10 ns to 5 us from a fixed seed (model/burst.py), with the parameters that the model bench fitted at each corner in the run named above the tables (vref 0.9 V). Every on period settled within 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14

   * - Model burst record, 1000 cycles
     - tt
     - slow_cold_bcs
     - fast_hot
   * - worst wake-up to 1 mV
     - 66.5 ns
     - 87.9 ns
     - 74.1 ns
   * - off time before the worst edge
     - 44.8 ns
     - 42.0 ns
     - 28.0 ns
   * - median wake-up
     - 60.4 ns
     - 80.5 ns
     - 64.2 ns
   * - on periods not settled
     - 0
     - 0
     - 0

The model holds the preset's recharge, but after short off times it wakes earlier than the transistors. On the burst bench's own sequence (``python3 model/burst.py --bench``) it gives 58.2, 84.9 and 73.3 ns after 20 ns off at tt, slow_cold_bcs and fast_hot, against 92.1, 92.5 and 100.4 ns on the transistors, and it is 8 to 18% off after 100 ns and within 6% after 1 us. The record therefore stands for off times of about 1 us and more. After shorter off times the transistor figures of the table above apply, up to 100.4 ns after 20 ns off.

Loop
----

.. image:: loop.png
   :alt: loop gain and phase at 2 and 10 pF at fast_cold_rw_cb and slow_hot_rb_cw

.. image:: pm_load.png
   :alt: phase margin against load at fast_cold_rw_cb, slow_hot_rb_cw and tt

The loop gain is taken with a probe between vout and vfb in unity gain, with the string attached. The phase margin falls with load and is least at 10 pF and fast_cold_rw_cb (ff, 1.32 V, -40 C, rppd wcs, cap_cmim bcs), where the crossover is highest and the pole of Rz with the capacitance of M6 on n1 is lowest. The bandwidth at 5 pF is least at slow_hot_rb_cw (ss, 1.08 V, 105 C, rppd bcs, cap_cmim wcs). Both plots come from ``make plots`` (on commit 6c55a08), which runs the loop bench at those corners and tt with vref 0.8 and 0.9 V and loads of 2 to 10 pF.

Offset
------

.. image:: offset.png
   :alt: histogram of the input offset of 30 mismatch samples at tt

The untrimmed input offset of 30 fixed-seed mismatch samples at tt with vref 0.9 V (``make plots``, on commit 6c55a08) has a sigma of 1.16 mV and a mean of 0.66 mV. The mean is the systematic offset of the first stage with the string's load current, and is held inside the settled error of the function rows.

Model
-----

model/navbuf.va is a continuous-time Verilog-A model for OpenVAF. It senses en against vdd/2 through a tanh, because OpenVAF gives no event functions, and holds seven states:

.. list-table::
   :header-rows: 1
   :widths: 12 50

   * - State
     - Equation
   * - charge
     - the preset's charge, 1 when full, dumped onto the bias line with tau_bias after the edge and recharged with tau_recharge while en is low
   * - bias
     - the bias line, 0 parked and 1 settled, raised by the preset's charge and filled by the bias current alone with tau_fill
   * - bump
     - vbn above its working level, kicked by preset times bias and kick times vout, recovering with tau_kick
   * - fall
     - n1 from vdd to the turn-on of M6, discharged by the tail current bias exp(bias_slope bump) in t_n1
   * - mirror
     - nd from vdd, discharged by M1's share of the tail in t_mirror, after which the mirror sources M1's current
   * - stage1
     - the first stage into Cc, slew-limited at slew_rate times the tail current, with unity-gain frequency ugb and the pair's share a tanh of the error
   * - stage2
     - the second pole fp2, plus bias_gain times bump inside the loop

When en falls, vout parks with tau_out and the inner states with 2 ns. The parameters come from short runs of the extracted cell at the same corner, made inside the model bench with a reltol of 1e-4: the open-loop start-up (tau_bias, preset, kick, t_n1), a start-up with the pair balanced (t_mirror, taken at 0.25 of the fall of nd, one constant for every corner), a step of vout from vss to vin in unity gain (slew_rate, tau_kick, bias_gain), the park after en falls (tau_out, tau_recharge), a wake-up after 10 ns of park (tau_fill), the loop gain at 10 and 5 pF (ugb and fp2 as the two-pole loop with the same crossing and phase margin at 10 pF) and settled runs at vref plus and minus 50 mV and at 9 to 11 uA of bias (offset, gain_error, bias_slope). The bench then runs the model's wake-up (with a reltol of 1e-5) and compares it with the wake bench's deck on the transistors, at every corner and vref. It prints each fitted figure as well as wake_err_pct, 100 abs(t_model - t_transistor) / t_transistor. The model agrees within 15% in 17 of the 24 runs and misses by up to 1.7 points in the other seven (doc/failures.rst), so model_agreement stays open.

Layout
------

.. image:: layout.png
   :alt: navbuf layout

navbuf is drawn as one cell of 67.1 x 211 um (14,158 um2) by layout/navbuf.tcl from the kit's device generators. The input pair is common-centroid (ABBA over BAAB) with dummies, the mirror is interdigitated, and substrate ties lie within 20 um of every N+ area. ``signoff run signoff/navbuf_core.toml`` holds the drawn cell to zero DRC errors and an LVS match, extracts 3.08 pF of wiring capacitance and simulates its settled error at tt.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 24 50

   * - Check
     - Result
   * - Specification rows
     - see the tables above, from ``signoff run signoff/navbuf.toml``
   * - DRC, LVS, extraction
     - ``signoff run signoff/navbuf_core.toml``: no violation, LVS match, SIGNOFF PASS
   * - Own rule check (LU.b, wide-metal spacing)
     - ``make rules``: no violation
   * - Miller capacitor returned to vss (netlist and layout)
     - fails phase_margin
   * - Tail drawn with 17 units in place of 34 (netlist and layout)
     - fails model_ugb
   * - Plates of Cc swapped in the layout
     - fails lvs in navbuf_core.toml
   * - Crossings of the specified ranges
     - ``make crossings``, doc/crossings.rst
   * - Logic checks
     - not applicable, navbuf contains no synthesised logic; its enable path is two transistor-level inverters simulated with the rest

Not measured: the share of the loop rows' margin that mismatch takes (a 30-sample loop run did not finish), noise, and the nulling resistor's placement near 1/gm6, which the specification describes and the design does not follow (Rz is 5.5 to 10.2 times 1/gm6, doc/failures.rst).
