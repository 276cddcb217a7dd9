Design review
=============

The plan was reviewed before design work by reading and calculation, and twice more against
the specification. Each failing case below is kept with the fix taken and the test or run that
covers it. The figures of the first table are from the schematic of the first circuit, as it
stood when that review closed. The second table covers the review of the first circuit and the
revised plan, with figures from the current schematic. Block benches that no row reads are run
by ``make blocks``, and their current results at the five corners follow the tables.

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
     - The model holds Z_X as R + sL and each follower's two-pole response, fitted from block
       runs at the run's corner with INM open, so no load sits in parallel with Z_X.
     - ``model_bw`` row: 0.1% to 3.2% over the five corners (``signoff run signoff/cfoa.toml``,
       extracted leaves).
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

Review of the first circuit
---------------------------

The first circuit was run at the crossings of the specification's ranges and read against the
revised plan. Figures are from ``signoff run signoff/cfoa.toml``, whose rows simulate the
extracted leaves under the schematic top, and ``signoff run signoff/cfoa_core.toml``, whose rows
simulate the extracted whole core. A row that says "schematic" was run with ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V(INM) peaked 1.63 dB at 20 dB, ss_hot_lowrc: the Miller follower's output is inductive
       and the CFOA loop removes the damping that R_G gives the follower alone.
     - serious
     - The follower senses its own output X, and R_S (0.5 kOhm, ``res_high_po``,
       w = 1.41 um) joins X to INM outside its loop.
     - ``xfol_stability`` at every corner: below 0.001 dB at 20 dB, at most 0.33 dB at 6 dB
       (ss_hot_lowrc), 0.38 dB on the extracted core.
   * - The output follower peaked 1.6 to 1.8 dB at every gain at ff, 1.26 V, 0 C with high R
       and C: its R_c C_c zero fell while its g_m was highest.
     - serious
     - A native device in triode, gate on VDD, replaces the poly nulling resistor, so the zero
       follows g_m and not R. The input follower's nulling resistor got the same device.
     - ``ofol_stability`` at every corner: below 0.001 dB at every gain, extracted core too.
   * - THD was -44.0 dBc at ff, 1.14 V, 70 C with high R and C.
     - serious
     - The Z-side PMOS cascode is twice as long (w = 440 um, l = 2 um), which holds Z_0 near
       the top of the swing when hot.
     - ``thd_fast_hot``: -50.95 dBc. ``thd``: -53.99 dBc at ss_hot.
   * - The offset row ran its samples at tt only.
     - serious
     - The row runs 30 samples at every corner.
     - ``offset``: sigma 3.10 to 3.19 mV over the five corners.
   * - R_S sized from tt numbers leaves V(INM) too high at ss_hot_lowrc, and the bandwidth at
       ff_cold_highrc falls once R_S is sized right.
     - serious
     - R_S is 0.5 kOhm nominal against L/(R_F C_Z) at ss_hot_lowrc. The bandwidth was bought
       back with R_F = 9.0 kOhm and C_Z of about 0.66 pF, since the longer Z-side cascode adds
       about 0.2 pF at Z.
     - ``bw``: at least 17.5 MHz (ss_hot, extracted core), 18.4 MHz at ff_cold_highrc.
       ``zx``: Re(Z_INM) at 35 MHz is 580 Ohm at ss_hot_lowrc, with L = 2.99 uH.
   * - A smaller C_Z alone leaves W = R_F + G R_S large, so THD, output offset and gain error
       grow.
     - serious
     - W at 14 dB is 11.5 kOhm (R_F 9.0 kOhm, R_S 0.5 kOhm), against 12 kOhm in the first
       circuit.
     - ``thd``, ``thd_fast_hot``, ``gain_error`` (at most -0.17 dB, ff_cold_highrc, 20 dB),
       ``ib_ua`` sigma 1.4 to 1.5 uA (tt, ss_hot) in the offset runs.
   * - The Z_X bench read the follower in parallel with its 1.2 kOhm load.
     - serious
     - ``zx`` drives X, then INM, with a test current and nothing in parallel.
     - ``zx`` at every corner, below.
   * - The tracking deck probed device parameters, which an extracted leaf renumbers.
     - serious
     - Row benches probe nets only. V_DS - V_DSAT moved to the block bench ``headroom``, run
       with ``--schematic``.
     - ``tracking`` row on the extracted leaves: at most 1.79 mV (ff_cold_highrc).
       ``headroom``, below.
   * - A leaf whose NMOS bulks reach VSS only through the top's substrate tie does not match
       when extracted alone.
     - minor
     - Each leaf taps the substrate to its own VSS port.
     - ``signoff extract signoff/cfoa.toml CELL`` matches for each leaf, and every row of
       ``signoff/cfoa.toml`` runs the leaves extracted alone.
   * - LVS does not compare resistor bodies, so a wrong R_F, R_S or QFG resistor length would
       pass.
     - minor
     - The layout script reads those lengths from the netlists that define them.
     - The fault ``qfg_resistor_tenfold`` lengthens the resistor in the netlist only, rebuilds
       the layout, and fails the ``startup`` row on the extracted leaf.
   * - The plan's bandwidth expression leaves out the s^2 G L C_Z term and the copied Miller
       current.
     - minor
     - The model holds both. Taking either out lowers the model's 14 dB bandwidth by 7.5% to
       10.7% (``make records``, terms table of ``doc/model_records.rst``).
     - ``model_bw`` row.
   * - The THD bench drove 40 mV whatever the gain it set, so OUT reached 387 to 392 mVpp.
     - minor
     - The input is scaled by the gain to OUT at 1 MHz, then once more by the fundamental of a
       first transient.
     - ``thd`` prints ``fund_mvpp``: 399.97 to 399.99 mVpp at every corner.
   * - The class-AB PMOS copy keeps less than the plan's 50 mV above V_DSAT at ss_cold (27 mV),
       and the NMOS Z-side cascode 6 mV at the bottom of the unity-gain sweep at ss_hot.
     - minor
     - Not fixed. The PMOS stack shares 0.35 V with the top of the Z swing, and a lower VCPO,
       which would give the copies more V_SD, costs THD at the fast, hot, low-supply crossing
       (-48.7 dBc with a 3.4 um VCPO diode). Every row that the margin protects (tracking,
       THD, gain error, slew) is met at every corner and crossing.
     - ``headroom`` (schematic), below.

Block benches
-------------

Run by ``CORNER=CORNER make blocks`` on the extracted leaves, except ``headroom``, which reads
device parameters and runs on the schematic. ``zx`` reads Z_X at X and through R_S at INM with
no parallel load. ``z0`` reads Z at 0.37, 0.6 and 0.8 V. ``xfol_loop`` is the input follower
with its copies and R_S, loaded at INM by 12.2, 6.1 and 1.22 kOhm to mid-supply. ``ofol_loop``
is the output follower into 2 pF and 12.2 kOhm. ``headroom`` gives the smallest
V_DS - V_DSAT of any device in the input follower and the current follower over the tracking
sweep.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_lowrc
     - ff_cold_highrc
   * - Re(Z_X) at 35 MHz (Ohm)
     - 136
     - 165
     - 234
     - 139
     - 139
   * - L of Z_X at 10 MHz (uH)
     - 2.66
     - 2.73
     - 3.37
     - 2.99
     - 2.47
   * - Re(Z_INM) at 35 MHz (Ohm)
     - 644
     - 733
     - 813
     - 580
     - 715
   * - Copy gain
     - 0.989
     - 0.988
     - 0.990
     - 0.994
     - 0.983
   * - Z_0 at 0.37 / 0.6 / 0.8 V (kOhm)
     - 494 / 696 / 345
     - 628 / 740 / 280
     - 390 / 651 / 135
     - 390 / 651 / 135
     - 512 / 680 / 492
   * - Input follower peaking, 12.2 / 6.1 / 1.22 kOhm (dB)
     - 0.00 / 0.00 / 0.00
     - 0.00 / 0.00 / 0.00
     - 0.00 / 0.00 / 0.00
     - 0.00 / 0.00 / 0.00
     - 0.00 / 0.00 / 0.00
   * - Input follower bandwidth at 1.22 kOhm (MHz)
     - 64
     - 55
     - 44
     - 60
     - 65
   * - Output follower peaking (dB), bandwidth (MHz)
     - 0.00, 106
     - 0.00, 142
     - 0.00, 119
     - 0.00, 127
     - 0.00, 87
   * - Smallest headroom (mV, device)
     - 15 (xmpc)
     - 27 (xmpc)
     - 6 (xmncc)
     - 10 (xmncc)
     - 13 (xmpc)

Below 6 dB the amplifier is outside the specified range. ``signoff sim signoff/cfoa.toml
closed_loop --corner CORNER --at gain_db=1,3`` on the extracted leaves gave closed-loop peaking
of 1.2 to 2.7 dB at 1 dB gain and 0.2 to 1.6 dB at 3 dB gain over the five corners (ss_hot_lowrc
worst), with V(INM) peaking at most 0.59 dB.

Crossings
---------

``make crossings`` runs ``closed_loop`` (6, 10, 14 and 20 dB), ``tracking``, ``slew``,
``startup``, ``thd``, ``xfol_loop``, ``ofol_loop``, ``z0``, ``zx`` and ``headroom`` at the three
crossings that the locked corners do not hold, from ``benches/crossings.toml``, on the extracted
leaves. Every row figure was met.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.14 V, 0 C, low R and C
     - ff, 1.14 V, 70 C, low R and C
     - ss, 1.26 V, 0 C, high R and C
   * - Bandwidth at 14 dB (MHz)
     - 35.6
     - 35.5
     - 18.3
   * - Worst peaking, closed loop / V(INM) / V(OUT)/V(Z) (dB)
     - 0.20 / 0.29 / 0.00
     - 0.64 / 0.45 / 0.00
     - 0.00 / 0.00 / 0.00
   * - Gain error, worst (dB)
     - -0.17
     - -0.16
     - -0.14
   * - Tracking error (mV)
     - 0.78
     - 1.26
     - 1.12
   * - Slew rate (V/us)
     - 30.8
     - 32.6
     - 23.3
   * - QFG error at 20 us (mV)
     - 0
     - 0.0002
     - 0.0011
   * - THD (dBc)
     - -62.9
     - -52.5
     - -65.9
   * - Input follower peaking, 12.2 kOhm (dB)
     - 0.23
     - 0.00
     - 0.00
