navbuf datasheet
================

navbuf is a power-gated unity-gain reference buffer on IHP SG13G2 for the burst-mode receiver of an optical link. It copies a 0.80 to 0.90 V reference onto a 10 kOhm rppd resistor-string DAC loaded with 2 to 10 pF, and wakes from a rising enable to within 1 mV of its final value in 44 to 71 ns. The amplifier is a two-stage Miller OTA with an NMOS input pair, a PMOS mirror load, a PMOS common-source second stage under a power-gating header and an NMOS current-sink load, compensated by a cap_cmim capacitor in series with an rppd nulling resistor. A bias and power-down network parks every internal node while en is low, and presets the bias line by charge sharing at the rising edge. The sink is cascoded, so that the output's swing stays off the bias line. The cell uses sg13_lv devices only and takes a 10 uA bias current from outside.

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
     - 10 kOhm rppd string with 2 to 10 pF
   * - Bias current
     - 10 uA into ibias
   * - Process
     - IHP SG13G2, sg13_lv devices, every tt, ss, ff, sf and fs corner with rppd and cap_cmim at typ, bcs or wcs

Electrical characteristics
--------------------------

Every row below is held at each of twelve corners and at vref 0.8 and 0.9 V, except power and function_tt, which the specification states at tt, and offset_sigma, a 30-sample fixed-seed mismatch run at tt. The corners are tt, slow_cold, slow_hot and fast_hot of the specification, and slow_cold_bcs, fast_cold, fast_cold_wcs, fast_cold_rw_cb, slow_hot_rb_cw, typical_low_hot, fs_low_hot and ff_low_hot, the crossings of the specified ranges that bound the loop (doc/crossings.rst). The rows are held by ``signoff``, the sign-off command of this machine, on the netlist that it extracts from the drawn cell (capacitance only), with the testbench's enable inverter, a kit cell, extracted from the kit's own layout. Rows marked model come from the Verilog-A model, whose parameters are fitted at each corner to block runs of the same extracted netlist. pair_saturation, phase_margin_cold, wake_tail and model_ugb are rows of the project's own, and wake_stretch is a stretch row that gates nothing. The typical figure is the worst at tt over the row's references and loads.

.. include:: results.rst

The loop rows keep the least margin at their worst corner: phase margin 1.7 degrees, bandwidth 0.9 MHz and loop gain 0.74 dB. Under mismatch, with 30 fixed-seed samples at each row's worst corner (``make loop-samples``, doc/records.rst), every sample still meets its limit, and the worst are 56.69 degrees, 30.14 MHz and 50.65 dB. model_agreement keeps 0.6 points at fast_cold_rw_cb. The design failures behind these margins are recorded in doc/failures.rst.

Wake-up
-------

At the rising edge of en the park switches open, MB's source switch closes and the charge held on the preset capacitor lands the bias line vbn within 5% of its working level by 30 ns and within 1% by 60 ns at every corner. M2 then carries the whole tail current and pulls n1 down from vdd until M6 turns on, 12 to 35 ns after the edge. vout slews up and overshoots by 20 to 69 mV, because the mirror load, parked with nd at vdd, carries only the bleeder's 10 uA until M1 has discharged nd. It then settles within 1 mV. The sink's cascode keeps vout's swing off the bias line, so vout settles on no tail of the bias line: the last exit from 0.5 mV follows the last exit from 1 mV by at most 10 ns (the project's row wake_tail, 20 ns), and the wake-up time moves by at most 0.7% between reltol 1e-4 and 1e-5 (``make tolerance``, doc/records.rst). The wake-up time, the tail and the overshoot at every corner are in the second table above.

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

When en toggles in bursts, the wake-up depends on how long en was low. After 100 ns or more the cell is parked again and wakes as from a long park. After about 20 ns the preset is only partly recharged, but n1, nd and vout have not reached their park levels either, so the cell wakes in 48 to 53 ns, no later than from a long park. The figures come from the burst bench of sweeps/records.toml (``make records`` on commit 43be8d8, on 1 us, vref 0.9 V, extracted netlist).

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14

   * - Wake-up to 1 mV after en was low for
     - tt
     - slow_cold_bcs
     - fast_hot
   * - a long park (the first edge)
     - 55.8 ns
     - 71.2 ns
     - 52.0 ns
   * - 20 ns
     - 48.2 ns
     - 51.6 ns
     - 53.1 ns
   * - 100 ns
     - 55.1 ns
     - 69.4 ns
     - 52.1 ns
   * - 1 us
     - 55.4 ns
     - 69.9 ns
     - 52.0 ns

The long burst record runs on the model: 1000 enable cycles with on times drawn uniform over 1 to 10 us and off times log-uniform over 10 ns to 5 us from a fixed seed (``python3 model/burst.py FIGURES CORNER 0.9``), with the parameters that the model bench fitted at each corner in ``signoff run signoff/navbuf.toml`` on commit 43be8d8 (vref 0.9 V). Every on period settled within 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14

   * - Model burst record, 1000 cycles
     - tt
     - slow_cold_bcs
     - fast_hot
   * - worst wake-up to 1 mV
     - 59.0 ns
     - 77.1 ns
     - 57.3 ns
   * - off time before the worst edge
     - 14.3 ns
     - 44.6 ns
     - 10.0 ns
   * - median wake-up
     - 52.6 ns
     - 68.3 ns
     - 50.4 ns
   * - on periods not settled
     - 0
     - 0
     - 0

On the burst bench's own sequence (``python3 model/burst.py --bench``, same parameters) the model wakes 3 to 6% earlier than the transistors from a long park and after 100 ns and 1 us off. After 20 ns off it wakes later, in 55.6, 71.9 and 54.8 ns at tt, slow_cold_bcs and fast_hot against 48.2, 51.6 and 53.1 ns on the transistors, because the model lands the partly recharged preset lower than the circuit does and holds no memory of n1, nd and vout short of their park levels. The record therefore overstates the wake-up after off times of a few tens of ns, by up to 39% at slow_cold_bcs, and the transistor figures of the table above apply there.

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

Outside the operating conditions
--------------------------------

With en high and no bias current, whether the pin is left open or the source gives nothing, the output is not defined. At tt vout stays within 0.4 mV of vss and the cell draws 0.11 uA, but at fast_hot the leakage of the long NMOS devices biases the cell, and vout sits at 868 mV while the cell draws 99 uA. The bias current must therefore flow whenever en is high (``make nobias`` on commit b36f31e).

With vin raised above 0.90 V at vdd 1.08 V, vout follows within 0.60 mV at 0.95 V and 0.44 mV at 1.00 V at tt (1.00 and 0.69 mV at slow_hot), and stops following at 1.058 V at tt and 1.054 V at slow_hot, where M6 leaves saturation. When vin returns to 0.90 V, vout settles within 1 mV in 41 ns at tt and 49 ns at slow_hot, and nothing latches (``make overdrive`` on commit b36f31e).

Model
-----

model/navbuf.va is a continuous-time Verilog-A model for OpenVAF. It senses en against vdd/2 through a tanh, because OpenVAF gives no event functions, and holds eight states:

.. list-table::
   :header-rows: 1
   :widths: 12 50

   * - State
     - Equation
   * - charge
     - the preset's charge, 1 when full, dumped onto the bias line with tau_bias after the edge and recharged with tau_recharge while en is low
   * - bias
     - the bias line, 0 parked and 1 settled, landed at land times the charge and filled through the bias diode with tau_fill, plus kick times the step of vout through kick_swing as the sink's drain leaves vss; the tail current is exp(bias_slope vbn (bias - 1))
   * - fall
     - n1 from vdd to the turn-on of M6, discharged by the tail current in t_n1
   * - mirror
     - nd from vdd, discharged in t_mirror by M1's share of the tail and the bleeder (bleed times that share) before the mirror conducts
   * - load
     - M4's current, following M1's share through the mirror's pole tau_mirror once the mirror conducts
   * - stage1
     - the first stage into Cc, M2's share of the tail less M4's current, slew-limited at slew_rate times the tail current, with unity-gain frequency ugb and the pair's share a tanh of the error
   * - stage2
     - the second pole fp2, settling onto (1 + gain_error) vin + offset

When en falls, vout parks with tau_out, and vbn, nd and n1 with park_bias, park_nd and park_n1. The parameters come from three decks of the extracted cell at the same corner, run inside the model bench:

.. list-table::
   :header-rows: 1
   :widths: 24 40

   * - Deck
     - Parameters
   * - model/loop.sp: operating point, settled sweep at vref plus and minus 50 mV, bias sweep of 9 to 11 uA, loop gain at 10 and 5 pF with nd over M1's gate
     - offset, gain_error, vbn, bias_slope, tau_mirror (nd over M1's gate fitted to one pole with a term for vout leaking in through the loop), then ugb and fp2 so that the three-pole loop has the transistors' crossover and phase margin at 10 pF
   * - model/cycle.sp: one wake-up from a long park and the park that follows, with steps of at most 0.5 ns
     - tau_bias, land, tau_fill, kick, kick_swing and slew_rate from the wake-up, tau_out, tau_recharge, park_bias, park_nd and park_n1 from the park
   * - model/balance.sp: a start-up with the pair balanced
     - t_mirror, taken at 0.25 of the fall of nd, one constant for every corner

Two parameters are set from the same cycle run that the model is compared with: t_n1, so that the model's vout starts to rise when the transistors' does, and bleed, so that the model overshoots as far as the transistors. The comparison therefore judges the settling after the overshoot. The bench runs the model's wake-up and prints each fitted figure with wake_err_pct, 100 abs(t_model - t_transistor) / t_transistor, against the cycle run's wake-up. The short bench model_loop runs the loop deck alone and prints the unity-gain bandwidth at 5 pF that the model takes from it, which the project's row model_ugb holds to 30 MHz and the half-tail fault must fail.

On the extracted cell every one of the 24 runs agrees within 15%, and all but four within 8.6%. The least margin is at fast_cold_rw_cb and fast_cold_wcs (14.4 and 13.9% with vref 0.9, model early), where the transistors ring at about 100 MHz after the overshoot with an undershoot as large as the overshoot, while the model damps after the undershoot. The figures of each corner are in the second results table.

Layout
------

.. image:: layout.png
   :alt: navbuf layout

navbuf is drawn as one cell of 67.1 x 218 um (14,628 um2) by layout/navbuf.tcl from the kit's device generators. The input pair is common-centroid (ABBA over BAAB) with dummies, the mirror is interdigitated, and substrate ties lie within 20 um of every N+ area. M6, the header and the mirror are drawn with fingers of 10.7, 12.5 and 10 um, no wider, because the kit's PMOS model gives markedly less current a micron above about 13 um a finger, and the extracted cell holds 837 transistors. ``signoff run signoff/navbuf_core.toml`` holds the drawn cell to zero DRC errors and an LVS match, extracts 2.64 pF of wiring capacitance and simulates its settled error at tt.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 24 50

   * - Check
     - Result
   * - Specification rows
     - see the tables above, from ``signoff run signoff/navbuf.toml``, SIGNOFF PASS
   * - DRC, LVS, extraction
     - ``signoff run signoff/navbuf_core.toml``: no violation, LVS match, SIGNOFF PASS
   * - Own rule check (LU.b, wide-metal spacing)
     - ``make rules``: no violation
   * - Miller capacitor returned to vss (netlist and layout)
     - fails phase_margin
   * - Tail drawn with 17 units in place of 34 (netlist and layout)
     - fails model_ugb, on the short model_loop bench
   * - Plates of Cc swapped in the layout
     - fails lvs in navbuf_core.toml
   * - Crossings of the specified ranges
     - ``make crossings``, doc/crossings.rst
   * - Loop rows under mismatch, solver tolerance, supply rejection, noise, operation outside the conditions
     - ``make loop-samples``, ``make tolerance``, ``make psrr``, ``make noise``, ``make overdrive``, ``make nobias``, doc/records.rst
   * - Logic checks
     - not applicable, navbuf contains no synthesised logic; its enable path is two transistor-level inverters simulated with the rest

Not followed: the nulling resistor's placement near 1/gm6, which the specification describes (Rz is 5.3 to 10.4 times 1/gm6, doc/failures.rst). Not reached: the aim of a wake-up of about 40 ns with about 20 mV of overshoot (signoff/pending).
