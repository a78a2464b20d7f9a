espmiller design report
=======================

espmiller is a regenerative (Miller) divide-by-two on IHP SG13G2. A double-balanced Gilbert
mixer takes the 56 GHz input on its lower pair, and its switching quad is driven by the
divider's own 28 GHz output. A differential shunt-feedback TIA after the quad gives the loop
its gain and its low-pass shape, two emitter followers shift the level down and close the loop
through coupling caps, and an emitter-follower buffer taps the first follower to drive the next
stage. Everything is npn13G2, rppd, rsil and cap_cmim from a 3.3 V supply.

This report covers the first whole divider. All figures are from schematics with estimated
wire loads (cap_cpara). The loop is not drawn yet, and the model is not built yet.

Device
------

``make device`` sweeps npn13G2 at VCE = 1 V and takes fT from h21 at 10 GHz. fT peaks at
345 GHz near 2.5 mA per emitter whatever Nx. Emitter resistance is 7.1 ohm x 4 / Nx, so at
one or two emitters it degenerates a 1.5 mA device strongly, and the loop needed more emitters
than the fT peak alone would suggest (see the design notes).

.. figure:: figures/device_ft.png

   fT against collector current, from ``make device`` at tt, 27 C.

.. list-table:: Operating points at tt, 3.3 V, 27 C (``make device`` and the ``levels`` bench)
   :header-rows: 1

   * - Device
     - Nx
     - mA each
     - mA per emitter
     - VBE (V)
     - fT (GHz)
   * - input pair
     - 3
     - 1.48
     - 0.49
     - 0.84
     - 240
   * - quad, balanced / switched
     - 2
     - 0.74 / 1.48
     - 0.37 / 0.74
     - 0.83
     - 215 / 278
   * - TIA pair
     - 4
     - 1.71
     - 0.43
     - 0.84
     - 230
   * - followers
     - 2
     - 1.46
     - 0.73
     - 0.86
     - 278
   * - buffer
     - 4
     - 2.41
     - 0.60
     - 0.85
     - 262

The plan's planning VBE of 0.88 V at 27 C is replaced by 0.83 to 0.86 V. Over the corners the
quad's VBE runs from 0.75 V (fast_hot) to 0.90 V (slow_cold).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - ``bias``
     - iref vbn vcm_in vcm_lo itia vcc vee
     - degenerated npn mirror on the bench's 200 uA with a beta helper; a two-VBE stack for
       vcm_in with a divider above it for vcm_lo; an rppd from vcc that feeds the TIA's reference
   * - ``mixer``
     - inp inn lop lon outp outn vbn vcm_in vcm_lo vcc vee
     - input coupling caps and bias resistors, input pair, tail, quad with its coupling caps,
       bias resistors and 408 ohm collector loads
   * - ``tia``
     - inp inn outp outn itia vcc vee
     - CE pair, 600 ohm R_F with 3 fF across it, 176 ohm R_C, 10 fF across the outputs, tail
       from its own mirror (1:5.6) and a series rppd above the tail
   * - ``shifter``
     - inp inn midp midn outp outn vcc vee
     - two follower stages with rppd sinks, a diode load on the second, an rsil in each
       collector
   * - ``buffer``
     - inp inn outp outn vcc vee
     - one follower stage with rppd sinks, a diode and an rsil in its collector

``spice/loop.spice`` joins mixer, TIA and shifter; ``spice/espmiller.spice`` adds the bias and
the buffer. The macro's ports are inp, inn, outp, outn, iref, vcc and vee, and iref takes
200 uA into the macro.

DC levels
---------

The level tables of the plan hold with two changes. vcm_lo is a divider from vcc over the
vcm_in stack, which gives vcm_lo = 0.8 VBE + 0.6 vcc plus a constant, near the plan's VBE +
0.7 vcc. The simulated quad emitter spans 1.68 to 1.94 V against the plan's 1.72 to 1.95 V.
Each follower collector also drops about 0.18 V in an rsil, which the plan did not have.

.. list-table:: Node voltages (V) from the ``levels`` bench, supply at each corner's own vdd
   :header-rows: 1

   * - Node
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
   * - input-pair emitter
     - 0.82
     - 0.74
     - 0.86
     - 0.77
   * - quad emitter
     - 1.81
     - 1.70
     - 1.68
     - 1.94
   * - quad collector, TIA base
     - 2.80
     - 2.62
     - 2.59
     - 3.01
   * - TIA emitter
     - 1.96
     - 1.84
     - 1.70
     - 2.23
   * - TIA tail collector
     - 1.04
     - 0.99
     - 0.86
     - 1.21
   * - TIA output
     - 2.95
     - 2.81
     - 2.80
     - 3.10
   * - first follower output
     - 2.09
     - 2.00
     - 1.89
     - 2.30
   * - second follower and buffer outputs
     - 1.23
     - 1.19
     - 0.98
     - 1.50
   * - vcm_in / vcm_lo
     - 1.67 / 2.64
     - 1.55 / 2.49
     - 1.78 / 2.59
     - 1.54 / 2.69

Breakdown
---------

No npn13G2 may exceed 1.6 V VCE at 3.465 V. The budget is 1.45 V with signal, and VBC is kept
under +0.3 V forward at slow_cold and 3.135 V.

.. list-table:: Choices against breakdown
   :header-rows: 1

   * - Device
     - Choice
     - Corner that sets it
   * - quad, input pair
     - vcm_lo follows the supply by 0.6, so the input pair takes the rest of the spread
     - fast_hot, 3.465 V (quad VCE)
   * - mixer tail
     - 0.15 V degeneration
     - slow_cold, 3.135 V (VBC)
   * - TIA pair
     - R_C drop near 0.35 V, R_F from output to base
     - slow_cold (VBC with signal)
   * - TIA tail
     - 270 ohm rppd in series, 0.92 V; a diode's drop would grow when cold. It was 300 ohm
       until VBC reached 0.33 V at slow_cold, 3.135 V
     - fast_hot (VCE), slow_cold (VBC)
   * - followers and buffer
     - rppd sinks; diode collector loads on the second follower and the buffer; an rsil of
       0.18 V drop in every follower collector
     - slow_cold, 3.465 V (VCE = R_C drop + VBE + signal, VBE 0.98 V)
   * - bias reference and beta helper
     - 3 kohm in the reference collector; the helper's collector on the vcm_in stack
     - fast_hot, 3.465 V

.. list-table:: ``stress`` bench, 44 GHz, 200 mVpp
   :header-rows: 1

   * - Corner and supply
     - VCE max (V)
     - worst device
     - VBC max (V)
     - worst device
   * - fast_hot, 3.465 V
     - 1.32
     - input pair
     - 0.17
     - TIA pair
   * - slow_cold, 3.465 V
     - 1.37
     - buffer
     - 0.22
     - mixer tail
   * - slow_cold, 3.135 V
     - 1.34
     - buffer
     - 0.26
     - TIA tail

Supply current
--------------

.. list-table:: Currents at tt, 3.3 V, 27 C (``levels`` bench)
   :header-rows: 1

   * - Block
     - mA
   * - bias, including iref and the TIA reference
     - 1.2
   * - mixer tail
     - 3.0
   * - TIA tail
     - 3.4
   * - first and second followers
     - 5.9
   * - buffer
     - 4.8
   * - total, from ``divide``
     - 18.3

The limit is 24 mA. The plan's budget was 19.5 mA.

Benches
-------

Every transient bench drives the macro from ``benches/driver.spice`` and loads it with
``benches/load.spice``. The driver is a CML stage with ideal 50 ohm loads, so its open-circuit
swing behind 100 ohm differential is vin_pp. It has two pairs with crossed collectors whose
tails split a fixed 5 mA, (5 mA + vin_pp / 100 ohm) / 2 in one and the rest in the other. Every
driver transistor therefore keeps its current and speed at any amplitude, and the crossed
pair cancels the base-collector feed-through that a single pair with a small tail would
pass. The load is a second ``mixer`` with its own ``bias`` on its own supply, its quad held at
vcm_lo.

The TIA outputs are held 1 mV apart by ``.ic`` at the operating point. On release the step
reaches the quad through C_lo.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
   * - ``divide``
     - 1.7 ns transient
     - ratio (16 output periods against 2/fin), swing_mvpp (last 10 output periods),
       icc_ma (vcc plus iref), vin_pin_mvpp
   * - ``startup``
     - 3 ns transient
     - cycles_to_90pct
   * - ``stress``
     - 1.7 ns transient, every node written
     - vce_max_v, vbc_max_v over every npn13G2 of the macro, read from the netlist
   * - ``sensitivity``
     - bisection of vin_pp, eight runs of 1.7 ns
     - min_input_mvpp, and the input pair's offset
   * - ``tia_loop``
     - AC, Tian's method with the 0 V probes in the R_F paths
     - phase_margin_deg
   * - ``levels``
     - operating point
     - node voltages and currents for this report (no row)

A step of the search passes when the ratio is within 1.99 to 2.01 and the swing is at least
150 mVpp. It needs 10 mVpp to fail and 200 mVpp (else 400 mVpp) to pass, then halves six
times. A pass at 10 mVpp fails the search, as a self-oscillating loop would. A passing step
whose pins saw more than vin_pp fails the search too. A divider that does not divide prints
nan for its ratio and swing, which fails the row, while a missing or garbled record is an
error.

Results
-------

.. list-table:: ``signoff run signoff/espmiller.toml``, schematic
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Other corners
   * - ratio at 56 GHz, 200 mVpp
     - 1.99 to 2.01
     - 2.000
     - 2.000 except slow_hot (no division)
   * - ratio at 44, 52, 60 GHz
     - 1.99 to 2.01
     - 2.000
     - slow_hot fails at 60 GHz
   * - ratio at 75 GHz (stretch)
     - 1.99 to 2.01
     - 2.000
     -
   * - minimum input at 56 GHz
     - 150 mVpp
     - 84 mVpp
     - 87 (fast_hot), 102 (slow_cold), 216 (slow_hot)
   * - minimum input over 5 mismatch samples
     - 150 mVpp
     - 84 to 105 mVpp
     - up to 138 outside slow_hot, up to 244 at slow_hot
   * - swing into the load, 44 to 60 GHz
     - 300 mVpp
     - 594 to 748 mVpp
     - slow_hot fails at 56 and 60 GHz
   * - cycles to 90% of swing
     - 40
     - 2.3
     - 3.0 at most outside slow_hot
   * - VCE max at 3.465 V
     - 1.6 V
     - 1.26 V
     - 1.37 V (slow_cold)
   * - supply current
     - 24 mA
     - 18.3 mA
     -
   * - TIA phase margin
     - 45 deg
     - 110 deg
     - 110 to 119 deg

.. figure:: figures/divide_56g_tt.png

   Input pins and output at 56 GHz, 200 mVpp, tt, from ``make sim``.

slow_hot is the one corner that fails. The open-loop gain from the quad base to the second
follower at 30 GHz, with 1.9 mA of static input imbalance, is 1.8 there against 3.6 at tt.
Hot devices lose a fifth of their gm at the same current, the slow process adds a quarter
more emitter resistance and a tenth more transit time, and the resistor-fed TIA reference
leaves the TIA tail 17% below its tt current. Larger TIA current, R_C, R_F, quad and TIA sizes each moved that gain
by no more than a fifth. Closing this corner is the next step of the design.

Runs recorded
-------------

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``startup`` at tt with the 1 mV seed, 0.1 mV and none
     - 2.3, 3.0 and 8.3 output cycles: the count moves with the seed
   * - ``startup`` at slow_cold
     - 2.3 cycles, and the log has no gmin, source-stepping or transient fallback line
   * - ``stress`` at fast_hot, 3.465 V and slow_cold, 3.135 V
     - in the breakdown table above
   * - ``stress`` at 400 mVpp, tt, fast_hot and slow_cold, 3.465 V
     - VCE 1.40 V at most (second follower, slow_cold), VBC 0.26 V at most
   * - CPU time of one run at tt, one thread
     - ``divide`` 5.5 s, ``startup`` 11.8 s, ``stress`` 7.4 s, ``tia_loop`` 0.9 s, one search
       of eight steps 43 s
   * - ``signoff run`` on 8 cores
     - 4 minutes wall, 30 CPU-minutes, of which the 25 searches take about three quarters
   * - ``signoff run`` on 2 cores (taskset -c 0,1)
     - 14.3 minutes wall, 27.8 CPU-minutes, against 120 minutes for the whole of CI
