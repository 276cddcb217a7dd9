Design review
=============

The plan was reviewed before design work by reading and calculation, and twice more against
the specification. Each failing case below is kept with the fix taken and the test or run that
covers it. Figures are from the schematic. Block benches that no row reads are run by
``make blocks`` (``signoff sim signoff/cfoa.toml BENCH --corner CORNER`` for ``zx``, ``z0``,
``xfol_loop`` and ``ofol_loop``), and their last results at the five corners are given here.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - QFG settling at ss_hot: the stage's own loop moves the driven gate against the idle
       one, so a 1.5 MOhm, 1 pF pair settles with tau = 4.5 us and misses 5 mV at 20 us.
     - blocker
     - R = 0.8 MOhm with C = 1 pF, so tau = R (C (1 + g_m,idle/g_m,driven) + C_gate) is
       1.7 us at tt and 2.1 us at ss_hot. The bench ramps VDD and IBIAS together and compares
       each gate with VQP.
     - ``startup`` row at every corner: at most 0.003 mV. Fitted tau printed per gate.
   * - Input range at ss_cold, 1.14 V: an ``nfet_01v8_lvt`` pair is off with its gates at
       0.35 V.
     - serious
     - Native ``nfet_03v3_nvt`` pairs (L = 0.9 um) in both followers, with folded-cascode
       loads.
     - ``tracking`` row at every corner (0.17 mV at ss_cold). The bench prints
       V_DS - V_DSAT of every input-follower device at both ends of the range. At ss_cold the
       smallest margins are 37 mV (class-AB PMOS at INM, high end) and 79 mV (INM NMOS cascode,
       low end).
   * - Stability where passives are fast and transistors slow (ss_hot_lowrc).
     - serious
     - Fifth corner in the limits. The output follower reaches 126 MHz there, against
       38 MHz of closed-loop bandwidth.
     - ``peaking``, ``xfol_stability`` and ``ofol_stability`` rows at ss_hot_lowrc.
       ``ofol_loop`` bench (2 pF and 12.2 kOhm): at most 0.33 dB of peaking, 126 to 177 MHz
       over the corners.
       ``xfol_stability`` is missed there (1.63 dB at 20 dB) and listed in
       ``signoff/pending``.
   * - Peaking at 20 dB from the inductive output of a Miller follower.
     - blocker
     - Miller compensation of 0.8 pF with 1.5 kOhm, the smallest that keeps the follower's
       own loop flat at every load, and R_F = 12 kOhm. The Z_X budget of 80 Ohm at 35 MHz is
       not met (457 Ohm at tt, about 2.1 uH), so the in-place peaking row at 20 dB is met at
       tt (0.82 dB) and missed at ss_hot_lowrc and ff_cold.
     - ``peaking`` row at 20 dB at ff_cold: 0.00003 dB. ``zx`` bench: Z_X at 35 MHz is
       457 Ohm (tt), 444 (ss_cold), 511 (ss_hot), 524 (ss_hot_lowrc), 411 (ff_cold).
   * - Gain error from Z_0 with plain 1:1 copies.
     - blocker
     - Cascoded copies (L = 0.5 um with L = 1 um cascodes), Z_0 of 430 kOhm at mid-supply.
     - ``function_tt`` and ``function`` rows: 13.72 to 13.81 dB. ``z0`` bench at 0.37, 0.6
       and 0.8 V: 360, 430, 220 kOhm (tt); 295, 390, 98 kOhm (ss_hot).
   * - The offset row named no gain, and the copy mismatch entered the output-referred
       offset.
     - serious
     - The row is V(INM) - V(INP) in the 14 dB loop. The copy mismatch is printed as the
       inverting-input bias current ``ib_ua``.
     - ``offset`` row, 30 samples: sigma 3.7 mV at tt, 3.8 mV at ss_hot. ``ib_ua``
       sigma 2.5 uA at tt, so R_F alone gives 30 mV of output offset sigma at any gain.
   * - R_F and R_G sized from the sheet resistance alone.
     - minor
     - R_G is solved from the kit model's head and body in ``benches/feedback.inc``, with the
       length of R_F read from ``cells/cfoa.sp``.
     - Every closed-loop bench prints the gain it set. ``gain_error`` row.
   * - A one-pole model with a resistive R_X misses the bandwidth by about 40%.
     - serious
     - The model is not built yet. It will hold Z_X as R + sL and each follower's two-pole
       response, fitted from block runs at the same corner.
     - ``model_bw`` row, listed in ``signoff/pending``.
   * - V(INM)/V(INP) in place also carries the CFOA loop through G Z_X.
     - minor
     - The follower alone is flat at every corner and load. The in-place figure is dominated
       by G Z_X.
     - ``xfol_stability`` row at 20 dB. ``xfol_loop`` bench with 1.22, 6.1 and 12.2 kOhm: no
       peaking at any corner; bandwidth at 1.22 kOhm 34 MHz (ss_hot) to 61 MHz (ff_cold).
   * - The input follower's current budget left nothing for its second stage.
     - minor
     - The current was budgeted again: 25 uA a side in the input pair, 15 uA folded,
       65 uA class-AB. Total supply current 423 uA.
     - ``power`` row: 0.51 mW at tt.
   * - A cascode only on the copies leaves a gain error of R_F g_o that grows at low gain,
       which the 14 dB function row does not see.
     - serious
     - The INM pair is cascoded from the same bias nodes as its copies. A row of the
       project's own holds the low-frequency gain within 0.5 dB of the set gain from 6 to
       20 dB.
     - ``gain_error`` row at every corner: -0.10 to -0.23 dB.
   * - Only one row on the extracted whole core would leave its wiring out of the other
       binding rows.
     - serious
     - The core is not drawn yet. Its configuration must hold bandwidth, peaking at four
       gains, both follower-stability rows, slew and power on the extracted whole core.
     - ``core_layout`` in ``signoff/pending``.
