Design review
=============

The plan was reviewed by reading and calculation before design work, twice more against the
specification, and once more with the core drawn. Each failing case below is kept with the fix
taken and the test or run that covers it.

The figures of the first table are from the schematic of the first circuit, as it stood when
that review closed. Those of the second table are from the circuit as it stood when the second
review closed, before the copies were made exact twins and the core was redrawn. Both tables
record what each fix did then, and they are not the present figures. The third table, "Review
of the drawn core", gives the figures of the redrawn core before the power-down devices were
added, from runs in which the extraction includes wire resistance. The fourth and fifth,
"Review of the power-down plan and the run time" and "Review of the stability and bandwidth
margins", and the block-bench and crossing tables give the present figures. Block benches that no row reads are run
by ``make blocks``, and their results at the five corners follow the tables.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - QFG settling at ss_hot. The stage's own loop moves the driven gate against the idle
       one, so a 1.5 MOhm, 1 pF pair settles with tau = 4.5 us and misses 5 mV at 20 us.
     - blocker
     - R = 0.8 MOhm with C = 1 pF, so tau = R (C (1 + g_m,idle/g_m,driven) + C_gate) is
       1.7 us at tt and 2.1 us at ss_hot. The bench ramps VDD and IBIAS together and compares
       each gate with VQP.
     - The ``startup`` row gives at most 0.003 mV at every corner, and the fitted tau is
       printed per gate.
   * - Input range at ss_cold, 1.14 V. An ``nfet_01v8_lvt`` pair is off with its gates at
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
       The ``ofol_loop`` bench (2 pF and 12.2 kOhm) gives at most 0.33 dB of peaking and 126
       to 177 MHz over the corners.
       ``xfol_stability`` is missed there (1.63 dB at 20 dB) and listed in
       ``signoff/pending``.
   * - Peaking at 20 dB from the inductive output of a Miller follower.
     - blocker
     - Miller compensation of 0.8 pF with 1.5 kOhm, the smallest that keeps the follower's
       own loop flat at every load, and R_F = 12 kOhm. The Z_X budget of 80 Ohm at 35 MHz is
       not met (457 Ohm at tt, about 2.1 uH), so the in-place peaking row at 20 dB is met at
       tt (0.82 dB) and missed at ss_hot_lowrc and ff_cold.
     - ``peaking`` row at 20 dB at ff_cold, 0.00003 dB. The ``zx`` bench gives Z_X at 35 MHz
       of 457 Ohm (tt), 444 (ss_cold), 511 (ss_hot), 524 (ss_hot_lowrc) and 411 (ff_cold).
   * - Gain error from Z_0 with plain 1:1 copies.
     - blocker
     - Cascoded copies (L = 0.5 um with L = 1 um cascodes), Z_0 of 430 kOhm at mid-supply.
     - ``function_tt`` and ``function`` rows, 13.72 to 13.81 dB. The ``z0`` bench at 0.37,
       0.6 and 0.8 V gives 360, 430 and 220 kOhm at tt and 295, 390 and 98 kOhm at ss_hot.
   * - The offset row named no gain, and the copy mismatch entered the output-referred
       offset.
     - serious
     - The row is V(INM) - V(INP) in the 14 dB loop. The copy mismatch is printed as the
       inverting-input bias current ``ib_ua``.
     - The ``offset`` row over 30 samples gives a sigma of 3.7 mV at tt and 3.8 mV at
       ss_hot. The ``ib_ua`` sigma is 2.5 uA at tt, so R_F alone gives 30 mV of output offset
       sigma at any gain.
   * - R_F and R_G sized from the sheet resistance alone.
     - minor
     - R_G is solved from the kit model's head and body in ``benches/feedback.inc``, with the
       length of R_F read from ``cells/cfoa.sp``.
     - Every closed-loop bench prints the gain it set. ``gain_error`` row.
   * - A one-pole model with a resistive R_X misses the bandwidth by about 40%.
     - serious
     - The model holds Z_X as R + sL and each follower's two-pole response, fitted from block
       runs at the run's corner with INM open, so no load sits in parallel with Z_X.
     - ``model_bw`` row, 0.1% to 3.2% over the five corners (``signoff run signoff/cfoa.toml``,
       extracted leaves).
   * - V(INM)/V(INP) in place also carries the CFOA loop through G Z_X.
     - minor
     - The follower alone is flat at every corner and load. The in-place figure is dominated
       by G Z_X.
     - ``xfol_stability`` row at 20 dB. The ``xfol_loop`` bench with 1.22, 6.1 and 12.2 kOhm
       shows no peaking at any corner. Its bandwidth at 1.22 kOhm is 34 MHz (ss_hot) to
       61 MHz (ff_cold).
   * - The input follower's current budget left nothing for its second stage.
     - minor
     - The current was budgeted again: 25 uA a side in the input pair, 15 uA folded,
       65 uA class-AB. The total supply current is 423 uA.
     - ``power`` row, 0.51 mW at tt.
   * - A cascode only on the copies leaves a gain error of R_F g_o that grows at low gain,
       which the 14 dB function row does not see.
     - serious
     - The INM pair is cascoded from the same bias nodes as its copies. A row of the
       project's own holds the low-frequency gain within 0.5 dB of the set gain from 6 to
       20 dB.
     - ``gain_error`` row at every corner, -0.10 to -0.23 dB.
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
   * - V(INM) peaked 1.63 dB at 20 dB, ss_hot_lowrc. The Miller follower's output is
       inductive, and the CFOA loop removes the damping that R_G gives the follower alone.
     - serious
     - The follower senses its own output X, and R_S (0.5 kOhm, ``res_high_po``,
       w = 1.41 um) joins X to INM outside its loop.
     - ``xfol_stability`` at every corner is below 0.001 dB at 20 dB and at most 0.33 dB at
       6 dB (ss_hot_lowrc). On the extracted core it is 0.38 dB.
   * - The output follower peaked 1.6 to 1.8 dB at every gain at ff, 1.26 V, 0 C with high R
       and C, because its R_c C_c zero fell while its g_m was highest.
     - serious
     - A native device in triode, gate on VDD, replaces the poly nulling resistor, so the zero
       follows g_m and not R. The input follower's nulling resistor got the same device.
     - ``ofol_stability`` is below 0.001 dB at every corner and gain, on the extracted core
       too.
   * - THD was -44.0 dBc at ff, 1.14 V, 70 C with high R and C.
     - serious
     - The Z-side PMOS cascode is twice as long (w = 440 um, l = 2 um), which holds Z_0 near
       the top of the swing when hot.
     - ``thd_fast_hot`` -50.95 dBc, and ``thd`` -53.99 dBc at ss_hot.
   * - The offset row ran its samples at tt only.
     - serious
     - The row runs 30 samples at every corner.
     - ``offset`` sigma 3.10 to 3.19 mV over the five corners.
   * - R_S sized from tt numbers leaves V(INM) too high at ss_hot_lowrc, and the bandwidth at
       ff_cold_highrc falls once R_S is sized right.
     - serious
     - R_S is 0.5 kOhm nominal against L/(R_F C_Z) at ss_hot_lowrc. The bandwidth was bought
       back with R_F = 9.0 kOhm and C_Z of about 0.66 pF, since the longer Z-side cascode adds
       about 0.2 pF at Z.
     - ``bw`` at least 17.5 MHz (ss_hot, extracted core) and 18.4 MHz at ff_cold_highrc.
       ``zx`` gives Re(Z_INM) at 35 MHz of 580 Ohm at ss_hot_lowrc, with L = 2.99 uH.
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
     - ``tracking`` row on the extracted leaves, at most 1.79 mV (ff_cold_highrc).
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
       10.7% (``make records``, model records, "Terms of the model").
     - ``model_bw`` row.
   * - The THD bench drove 40 mV whatever the gain it set, so OUT reached 387 to 392 mVpp.
     - minor
     - The input is scaled by the gain to OUT at 1 MHz, then once more by the fundamental of a
       first transient.
     - ``thd`` prints ``fund_mvpp``, 399.97 to 399.99 mVpp at every corner.
   * - The class-AB PMOS copy keeps less than the plan's 50 mV above V_DSAT at ss_cold (27 mV),
       and the NMOS Z-side cascode 6 mV at the bottom of the unity-gain sweep at ss_hot.
     - minor
     - Not fixed. The PMOS stack shares 0.35 V with the top of the Z swing, and a lower VCPO,
       which would give the copies more V_SD, costs THD at the fast, hot, low-supply crossing
       (-48.7 dBc with a 3.4 um VCPO diode). Every row that the margin protects (tracking,
       THD, gain error, slew) is met at every corner and crossing.
     - ``headroom`` (schematic), below.

Review of the drawn core
------------------------

The drawn core and its documents were read as a design review would, and checks that CI did not
then make were run on copies of the project: the core extracted with wire resistance, a
supply-ripple bench, the output offset split into its causes, a walk through the layout's
matching, taps, rails and parasitics, and a start from a fresh clone. The
failing cases are below with the fix and the figure that followed it. Unless a line says otherwise,
"core run" is ``signoff run signoff/cfoa_core.toml`` (the whole drawn core, extracted with wire
resistance) and "leaf run" is ``signoff run signoff/cfoa.toml`` (each drawn leaf extracted with
wire resistance, under the schematic top), both on the redrawn core before the power-down
devices were added. The README and the datasheet restate every row from the present revision.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - (23) The rails were single 0.3 um met2 tracks 385 um long. With wire resistance VSS rose
       29 mV at the output stage, the supply current fell from 421 to 340 uA, and the core
       missed peaking (1.88 dB) and slew (18.9 V/us). The capacitance-only extraction in CI
       saw none of it.
     - serious
     - VDD and VSS are 3.5 um rails in metal 1 and metal 2 joined by via arrays along their
       length. Both configurations extract wire resistance (``parasitics = "rc"``).
     - Core run, every row met at all five corners: peaking 0.74 dB (ss_hot_lowrc, 6 dB),
       slew 24.3 V/us (ss_cold), power 0.492 mW (tt). The IR drop rows ``vdd_drop`` and
       ``vss_rise`` (``benches/supply_drop.sp``) read the largest difference from the pin to
       any piece of the rail at the quiescent point. VDD gives 1.86 mV at tt, 1.81 mV at
       ss_hot and 1.90 mV worst (ff_cold_highrc). VSS gives 1.36 mV at tt, 1.32 mV at ss_hot
       and 1.42 mV worst.
   * - (24) The Z-side PMOS cascode (440/2 um) was not the twin of the X side's (240/1 um).
       The net drain_p sat 13.8 mV above drain_px, 2.17 uA flowed out of INM, and VDD reached
       OUT at -11.8 dB (1 MHz, tt).
     - serious
     - Both cascodes are 440/2 um. The pair and copies are at l = 0.6 um (PMOS) and 0.8 um
       (NMOS) with W scaled, which buys back Z_0 at the top of the swing on both sides. The
       input follower was recompensated (design notes, "Twin copies").
     - In the leaf run, ``bias_current`` is at most 0.020 uA (ff_cold_highrc, 20 dB). In the
       nominal runs of ``offset`` at every corner, 6 and 20 dB, drain_p is within 0.18 mV of
       drain_px, and drain_n of drain_nx, over every piece of the extracted nets.
       ``supply_rejection`` is -43.9 dB (ss_hot), and -43.8 dB on the core run
       (ff_cold_highrc). ``thd`` is -54.4 dBc (ss_hot) and ``thd_fast_hot`` -50.64 dBc.
   * - (25) Dummies sat in their own diffusion, so one device of each pair owned both island
       ends, and the gate nets of each pair were contacted on opposite sides. Paired nets
       differed, fold_p with 35.3 fF against 29.3 fF and drain_px with 84.3 fF against
       104.3 fF.
     - serious
     - Every island ends in a dummy in the same diffusion, with its gate and both strips on
       the net of the island end. The pair and copies are interdigitated ABBA blocks with rail,
       drain and cascode strips stacked, and the NMOS array has an island and a tap column for
       each block. The gate buses are on the same side of every pair, and every bus of an array
       runs the whole row.
     - In the leaf run, the ``offset`` sigma is 3.33 mV (ss_hot_lowrc, 30 samples) and the
       ``ib_ua`` sigma 1.68 to 1.84 uA over the five corners (same runs). Paired nets on the core run's extraction
       (``python3 layout/net_caps.py build/signoff/cfoa_core/netlists/cfoa.spice --pairs
       xxfol_fold_p:xxfol_fold_m,xofol_fold_p:xofol_fold_m,xcfol_drain_px:xcfol_drain_p,xcfol_drain_nx:xcfol_drain_n``):
       input follower fold_p 41.07 / fold_m 40.13 fF (2.3%), output follower 32.08 / 31.36 fF
       (2.3%), drain_px 92.80 / drain_p 90.64 fF (2.3%), drain_nx 21.94 / drain_n 22.07 fF
       (0.6%).
   * - (26) Sensitive nets ran long beside bias lines (Z 142.7 fF with 33 fF to VCPO, GP
       163 um long, OUT 200 um back to R_F).
     - serious
     - A near-square floorplan places the class-AB arrays in the middle with C_Z over them,
       the followers on either side, and R_S and R_F below. X, Z, GP and GN run on short
       spines inside ``cfoa_cfol``.
     - The same extraction gives Z 167.0 fF of wiring, X 167.2 fF, GP 113.8 fF, GN 109.0 fF
       and OUT 77.6 fF. Z couples 38.1 fF to VCPO and X 37.3 fF. The coupling is the same on
       both sides because both come from the strips of the twin 440/2 um cascodes beside their
       own gates. Z and X are not shielded, and VCPO has no decoupling. The core run's ``supply_rejection`` (-43.8 dB), ``bw``
       (15.7 MHz, ss_hot) and ``peaking`` rows hold with it.
   * - (27) No guard rings, and one tap strip on one side of each array, joined in local
       interconnect.
     - minor
     - Every array sits in a tap ring strapped in metal 1 with a contact every micron, with tap
       bars between rows and tap columns between islands. N-well rings surround the PMOS
       arrays, and p+ guard rings sit outside the class-AB PMOS arrays.
     - In the core run, DRC (KLayout and Magic) reports no violation. Density and antenna
       rules were not run (no cell is marked for density), as its notes say. ``doc/layout.png``.
   * - (28) The core was a 559 um x 74 um strip, 16% used.
     - minor
     - Redrawn near-square.
     - Core run. Before the power-down devices the core was 137.25 um x 97.09 um, with
       ``cfoa.area_um2`` 13,326 um2 against 15,000. With them it was 152.32 um x 97.09 um
       (14,789 um2).
   * - (29) ``make`` stopped on a fresh clone, because ``sim``, ``blocks`` and ``crossings``
       did not build the layout.
     - serious
     - Those targets depend on ``layout``, and ``.ci/run`` runs ``make`` before
       ``make test``.
     - ``.ci/run`` on a clean clone (README, "Using the project").
   * - (30) ``.ci/run`` installed with pip into the first ``python3`` on PATH.
     - minor
     - Packages go into a virtual environment in ``build/venv``, first on PATH.
     - ``.ci/run`` on a clean clone with only the system directories on PATH and an empty HOME.
   * - (31) The documents stated figures that no longer held.
     - minor
     - Every figure of the README, the datasheet and this section was restated from the runs
       of this revision, each naming its run. What was not run is said plainly.
     - Reading against ``build/signoff/*/report.json`` of the two runs.
   * - (32) The ``.control`` code that makes every judged figure had no known-answer test.
     - minor
     - Stand-in circuits in ``tests/cases`` run through the decks' own ``.control`` code.
     - ``tests/test_decks.py`` covers these stand-ins: an RC pole (bandwidth, gain, gain
       error), second-order sections of known peaking, a clamped ramp (slew), a known offset
       and bias current, a known supply current, and a known tracking error and supply gain.
       A missing output fails.
   * - (34) The simple twin remedies were recorded as failing (both cascodes at l = 2 um peaked
       V(INM), and both at 240/1 um missed THD).
     - serious
     - Schematic trials against ``xfol_stability`` and ``thd_fast_hot`` first, then longer
       pair and copies with the input follower recompensated (design notes, "Twin copies").
     - In the leaf run, ``xfol_stability`` is 0.35 dB, ``thd_fast_hot`` -50.64 dBc and ``thd``
       -54.4 dBc. ``bias_current`` and ``supply_rejection`` are as above.
   * - (35) A native dummy with gate and outer strip on VSS conducts at V_GS = 0 and would add
       about 33 uA to the output follower's tail.
     - serious
     - A dummy takes gate and both strips from the net of the island end it continues, so a
       native dummy on the tail strip has no voltage across it.
     - In the core run, ``power`` is 0.492 mW (tt) and ``slew`` 24.3 V/us (ss_cold), equal to
       the leaf run's 0.492 mW and 24.7 V/us within 2%.

Two layout failures met while redrawing are in the design notes: supply rejection of
-37.6 dB on the core while the NMOS cascode array had only two islands, and the copies' NMOS
drain 8.2% lighter than its twin before every bus ran the whole row.

Review of the power-down plan and the run time
----------------------------------------------

An independent review read the power-down plan with the specification, the plan and the
locked limits (findings 33 and 36 to 39). A later review of the redrawn core timed the
project's first command and its CI (finding 44). The power-down pin is now built and drawn. "Leaf run" is
``signoff run signoff/cfoa.toml`` on this revision (each drawn leaf extracted with wire
resistance, under the schematic top).

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - (33) Holding the QFG gates at a copy of VQP through power-down leaves the output PMOS
       on (about 50 uA into R_F + R_G), and the coupling capacitor still moves GP by 0.23 V
       when GN returns.
     - serious
     - In power-down VQP is pulled to VDD and the QFG gates follow it through a transmission
       gate across each QFG resistor, so both devices of every class-AB pair are off. The
       switches stay closed about 2 us after PD falls (a ramp discharged by a copy of the reference
       current), until GN and GNO have returned.
     - In the leaf run, ``pd_current`` is at most 0.0076 uA (ss_hot) and ``wakeup`` at most
       1.45 us (ss_cold). ``hold_us`` is 1.83 to 2.24 us over the five corners.
   * - (36) A switch of one polarity fails at one corner. A PMOS across a QFG resistor is in
       weak inversion at ss_cold (VQP 0.47 V), an NMOS at ff, 1.26 V, 70 C (VQP 0.89 V), and an
       NMOS series switch at IBIAS starves the reference at ss_cold.
     - serious
     - Transmission gates of 2/0.15 um (NMOS) and 2/0.35 um (PMOS). The first NMOS of 1 um
       left GP 85 mV from VQP at ss_cold, and 4 um halves cost the model's 6 dB peaking margin
       (design notes, "Power-down"). A PMOS series switch of 8/0.5 um at IBIAS.
     - In the leaf run, ``wakeup`` is 1.45 us at ss_cold, the slowest corner, and
       ``bias_current``, ``function`` and every other row are met with PD low. The IBIAS pin sits at 0.68 V to 0.78 V while
       the amplifier runs (``ibias_pin_v``), the highest at ss_cold.
   * - (37) A bench whose bias reference leg shares the VDD rail counts 10 uA whatever PD does.
     - serious
     - ``benches/powerdown.sp`` feeds IBIAS from a kit PMOS mirror whose reference leg has its
       own bench supply, and ``idd_pd_ua`` is the current of the VDD source, which feeds the IP
       and the mirror's output device.
     - Leaf run, ``pd_current``. ``tests/test_decks.py`` runs the deck on a stand-in that draws
       0.3 uA from VDD and 0.05 uA at IBIAS in power-down, and reads 0.35 uA. At ff, 1.26 V,
       70 C, which no locked corner holds, the current is 0.52 uA (``signoff sim
       signoff/cfoa.toml powerdown --corner ff_cold_highrc --at temp=70``, extracted leaves),
       mostly in the 100 um output PMOS.
   * - (38) With a mid-supply input OUT rests at VREF in power-down, so a wake-up time taken at
       the first entry into the bands reads near zero.
     - minor
     - ``benches/powerdown.py`` takes the last exit from the bands (OUT 10 mV, each QFG gate
       5 mV, around its final value), and fails when a gate ends more than 1 mV from VQP or a
       signal stays in its band for less than the last 5 us of the record.
     - ``tests/test_powerdown.py``: known exponentials in either order, a ringing OUT that
       re-enters its band, both band widths, a later release, unsettled records, a PD that
       never falls, missing and garbled files.
   * - (39) A floating PD pin leaves the amplifier in an undefined state, and a pull-down
       within the current budget would be about 12 MOhm.
     - minor
     - No pull resistor. The README and the datasheet ask for PD to be driven.
     - The port tables of the README and the datasheet.
   * - (44) The README's first command took 17.6 minutes on a fresh clone, and a clean-clone
       ``.ci/run`` 30 to 44 minutes and 131 minutes of processor time.
     - serious
     - ``make`` runs the row benches of one corner in one ``signoff sim`` call over every core.
       Every row deck but ``noise`` solves with KLU (about four times faster on the extracted
       netlists, every printed figure unchanged to six digits). Tracking ramps INP at
       0.2 mV/us over the whole range with a solution point at least every 1 mV, in place of a
       DC sweep that solved an operating point every 10 mV. THD rescales from a 3 us run and
       analyses the last four periods of a 5 us run at 2 ns. Offset keeps its 30 samples at
       every corner (design notes, "Run time").
     - ``make`` on a fresh clone took 54 s after the layout on 8 cores (293 s of processor
       time) on the power-down revision, and 51 s (306 s) on the revision with the margin
       rows. ``.ci/run`` on a clean clone took 7.1 minutes on 8 cores and 39 minutes of
       processor time, then 8.8 minutes and 54 minutes with the margin rows, and 8.1 minutes
       and 47 minutes with the views and their check (README, "Using the project").

Mode changes were run with ``benches/modes.sp`` (``CORNER=CORNER make blocks`` at each of the
five corners, extracted leaves, this revision), which no row reads. A supply ramp with PD
held high leaves OUT at VREF and GP and GPO at VDD. Releasing PD at 10 us gives, at 30 us, the idle point of a ramp with PD low within 0.01 mV
(largest of OUT, GP and GPO). With OUT clipped high (INP at mid-supply + 0.15 V), PD asserted
from 8 us to 14 us takes OUT to VREF, and after the release OUT clips again. When the input
returns to mid-supply OUT is within 10 mV of its idle value after at most 0.91 us (ss_cold,
0.05 to 0.08 us at the other corners), and every figure is within 0.02 mV of the idle point
20 us later. The start-up row is met with PD low at every corner (leaf run 0.021 mV, worst).

Review of the stability and bandwidth margins
---------------------------------------------

A review of the redrawn core ran the closed loop with IBIAS at 8 and 12 uA and with 3 pF of
load (findings 40 to 45). An independent review of the plan's answer added findings 46 to
49. "Leaf run" and "core run" are ``signoff run signoff/cfoa.toml`` and ``signoff run
signoff/cfoa_core.toml`` on this revision, with wire resistance. The closed-loop bench now takes
IBIAS (``ibias_ua``) and the load (``cload_pf``) as parameters and prints the largest of its
three peaking figures (``worst_peaking_db``), which the project rows ``peaking_bias`` and
``peaking_load`` read.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - (40) The output follower's nulling device does not follow the bias, and V(OUT)/V(Z)
       peaks by up to 2.2 dB with IBIAS at 12 uA.
     - serious
     - The device's gate is now one replica gate-source voltage above GNO (a 10 uA PMOS source,
       a 16 um native diode and an NMOS diode at the density of the output NMOS). Its
       conductance over g_m,out moves by 2.6% over IBIAS 8 to 12 uA at ss_cold, against 30%
       before. The replica's PMOS keeps 0.28 V of V_SD against 0.19 V of V_DSAT at ss_cold and
       12 uA, and the stack of two gate-source voltages is recorded in the design notes.
     - In the leaf run of ``peaking_bias``, V(OUT)/V(Z) peaks by at most 0.001 dB at every
       corner and gain with IBIAS at 8 and 12 uA.
   * - (41) The followers are too slow for the fastest loop crossover at IBIAS 8 uA and with
       3 pF.
     - serious
     - Not closed. The output follower's first stage carries 1.5 times the current (30 uA a
       side) with a 0.82 pF Miller capacitor, which brings the 6 dB peaking at ss_hot_lowrc
       from 2.12 to 1.45 dB at 8 uA. The attempts (wider output devices, other Miller
       capacitors, a 1.25 times larger bias) are in the design notes, "Stability over the bias
       current and the load".
     - In the leaf run, ``peaking_bias`` is 1.45 dB and ``peaking_load`` 1.29 dB at
       ss_hot_lowrc, 6 dB, and both are in ``signoff/pending``. Every other corner and gain
       gives at most 0.85 dB.
   * - (42) Bandwidth at 14 dB is 4.5% above the limit on the extracted core.
     - serious
     - Not closed. A smaller C_Z would buy it, but it raises the peaking that finding 41 leaves
       open.
     - In the core run, ``bw_margin`` is 15.58 MHz at ss_hot against 16.5 MHz, and it is in
       ``signoff/pending``. In the leaf run, ``bw_bias`` is 15.69 MHz at ss_hot with IBIAS at
       12 uA.
   * - (43) The class-AB PMOS pair keeps 3 mV above V_DSAT at ss_hot.
     - minor
     - Not changed. A lower VCPO gives 19 to 35 mV at ss_hot, but THD at the fast, hot
       crossing falls to -48.9 to -47.3 dBc, below the locked -50 dBc (design notes,
       "Class-AB PMOS headroom against THD").
     - ``headroom`` bench at the five corners, "Block benches" below.
   * - (45) THD at ff, 1.14 V, 70 C, high R and C is -50.64 dBc.
     - minor
     - Not changed. The output follower's changes leave it at -50.63 dBc, short of the
       -52 dBc aim.
     - Leaf run, ``thd_fast_hot``.
   * - (46) A rule of follower bandwidth at 5 times the closed-loop bandwidth is unreachable.
     - serious
     - The rows judge the effect (peaking with IBIAS at 8 and 12 uA and with 3 pF) rather
       than a bandwidth rule. ``ofol_loop`` now prints the phase lag at 50 and 100 MHz and
       takes IBIAS and the load as parameters.
     - ``peaking_bias``, ``peaking_load`` and ``ofol_loop``.
   * - (47) First-stage current cannot buy the output follower's speed alone, and the
       current table was stale.
     - serious
     - Confirmed. With 1.5 times the first-stage current and the old Miller capacitor, the
       follower peaked 3 to 11 dB in ``ofol_loop``. Wider output devices did not help either, because their gates
       load GNO. The kept point raises both the first-stage current and C_c. The core draws
       0.536 mW at tt, within the 0.62 mW budget.
     - Core run, ``power``, and the design notes.
   * - (48) A replica-biased nulling device stacks two gate-source voltages at ss_cold.
     - serious
     - Tried on the schematic at IBIAS 8 and 12 uA, ss_cold and ff_cold_highrc first. A 1 um
       native diode left its source in triode, and a narrow NMOS diode tracked GNO poorly.
       The kept replica is described under finding 40. The input follower's device is left
       alone.
     - Design notes and ``peaking_bias``.
   * - (49) Speeding up the input follower collides with THD and V(INM) at the crossings.
     - serious
     - The input follower is unchanged. ``zx`` reads L = 7.58 uH at 8 uA and 5.35 uH at 10 uA
       (ss_hot_lowrc), so its test R_X >= L/(R_F C_Z) is met at 10 uA (0.75 against 0.72 kOhm)
       and missed by 4% at 8 uA (0.98 against 1.02 kOhm). This is one of the two causes
       left behind ``peaking_bias``.
     - ``signoff sim signoff/cfoa.toml zx --corner ss_hot_lowrc --at ibias_ua=8,10,12``.

Block benches
-------------

These benches were run by ``CORNER=CORNER make blocks`` for each of the five corners on this
revision, on the extracted leaves (with wire resistance). The exception is ``headroom``, which
reads device parameters and runs on the schematic
(``signoff sim signoff/cfoa.toml headroom --schematic``). ``zx`` reads
Z_X at X and through R_S at INM with no parallel load. ``z0`` reads Z at 0.37, 0.6 and 0.8 V.
``xfol_loop`` is the input follower with its copies and R_S, loaded at INM by 12.2, 6.1 and
1.22 kOhm to mid-supply. ``ofol_loop`` is the output follower into 2 pF and 12.2 kOhm.
``headroom`` gives the smallest V_DS - V_DSAT of any device in the input follower and the
current follower over the tracking sweep. ``modes`` is summed up in the section above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_lowrc
     - ff_cold_highrc
   * - Re(Z_X) at 35 MHz (Ohm)
     - 320
     - 336
     - 429
     - 310
     - 335
   * - L of Z_X at 10 MHz (uH)
     - 4.87
     - 4.88
     - 5.86
     - 5.35
     - 4.62
   * - Re(Z_INM) at 35 MHz (Ohm)
     - 828
     - 903
     - 1009
     - 751
     - 911
   * - Copy gain
     - 0.9997
     - 0.9997
     - 0.9998
     - 0.9997
     - 0.9997
   * - Z_0 at 0.37 / 0.6 / 0.8 V (kOhm)
     - 689 / 866 / 469
     - 805 / 876 / 377
     - 543 / 787 / 203
     - 543 / 787 / 203
     - 737 / 883 / 656
   * - Input follower peaking, 12.2 / 6.1 / 1.22 kOhm (dB)
     - 1.28 / 0.00 / 0.00
     - 3.21 / 0.41 / 0.00
     - 2.46 / 0.00 / 0.00
     - 3.73 / 0.71 / 0.00
     - 0.00 / 0.00 / 0.00
   * - Input follower bandwidth at 1.22 kOhm (MHz)
     - 37
     - 32
     - 26
     - 34
     - 39
   * - Output follower peaking (dB), bandwidth (MHz)
     - 0.00, 168
     - 0.41, 171
     - 0.00, 146
     - 0.00, 145
     - 0.20, 189
   * - Output follower phase lag at 50 MHz (degrees)
     - 42
     - 40
     - 47
     - 47
     - 39
   * - Smallest headroom (mV, device)
     - 7 (xmp)
     - 16 (xmp)
     - 3 (xmp)
     - 3 (xmp)
     - 7 (xmp)

Two figures here are worse than in the first circuit, and no row reads either. Since the input
follower was recompensated for the larger gates of the twin copies, the follower alone with a
light load (12.2 kOhm, and 6.1 kOhm at two corners) peaks by up to 3.7 dB. In the amplifier
the CFOA loop loads INM through R_G and R_F, and V(INM) in place peaks by at most 0.35 dB
(``xfol_stability``, leaf run) and 0.33 dB on the extracted core. The class-AB PMOS pair and
its copies, twins at l = 0.6 um, keep only 3 mV above V_DSAT at ss_hot at the top of the input
range. They sit at the same V_SD, so the copy error stays at 0.020 uA (``bias_current``), and
tracking, THD, slew and gain error are met at every corner. Even so, this is the smallest
margin in the amplifier.

Below 6 dB the amplifier is outside the specified range. ``signoff sim signoff/cfoa.toml
closed_loop --corner CORNERS --at gain_db=1,3`` on the extracted leaves, this revision, gave
closed-loop peaking of 2.3 to 3.9 dB at 1 dB gain and 1.1 to 2.1 dB at 3 dB gain over the five
corners (ss_hot_lowrc worst), with V(INM) peaking at most 2.3 dB. The revision before the
output follower's replica bias gave 2.5 to 4.9 dB and 1.2 to 2.3 dB, and the circuit before the
twin copies and the redrawn core 1.2 to 2.7 dB and 0.2 to 1.6 dB.

Crossings
---------

``make crossings`` runs ``closed_loop`` (6, 10, 14 and 20 dB, and the project rows with IBIAS
at 8 and 12 uA and with 3 pF), ``tracking``, ``slew``, ``startup``, ``powerdown``, ``thd``,
``xfol_loop``, ``ofol_loop``, ``z0``, ``zx`` and ``headroom`` at the three crossings that the
locked corners do not hold, from ``benches/crossings.toml``, on the extracted leaves with wire
resistance, on this revision. Every figure of a locked row is met. The closed loop at 6 dB at ff,
1.14 V, 70 C, low R and C now peaks by 0.87 dB (1.33 dB on the revision before the output
follower's replica bias). The project rows with IBIAS at 8 uA and with 3 pF are missed at the
two low-R crossings, as at ss_hot_lowrc, and stand in ``signoff/pending``. The input follower
alone at a light load and the output follower alone peak by up to 4.7 dB and 1.05 dB at ss,
0 C, low R and C. No row reads either, and both are met in place (``xfol_stability`` 0.69 dB,
``ofol_stability`` 0.38 dB there). The power-down current is at most 0.50 uA (ff, 1.14 V, 70 C)
and the wake-up time at most 1.18 us (ss, 0 C, low R and C) at the three crossings. At the other
two crossings the power-down current is below 0.001 uA, which ``signoff sim`` flagged as a
figure that might lack its unit's prefix, so the bench lists ``idd_pd_ua`` under
``as_printed``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.14 V, 0 C, low R and C
     - ff, 1.14 V, 70 C, low R and C
     - ss, 1.26 V, 0 C, high R and C
   * - Bandwidth at 14 dB (MHz)
     - 31.0
     - 30.0
     - 16.6
   * - Worst peaking, closed loop / V(INM) / V(OUT)/V(Z) (dB)
     - 0.54 / 0.69 / 0.38
     - 0.87 / 0.63 / 0.00
     - 0.03 / 0.00 / 0.00
   * - Largest peaking with IBIAS at 8 and 12 uA (dB)
     - 1.44 (missed)
     - 1.56 (missed)
     - 0.14
   * - Largest peaking with 3 pF at OUT (dB)
     - 1.06 (missed)
     - 1.51 (missed)
     - 0.04
   * - Bandwidth at 14 dB, IBIAS 8 and 12 uA, lowest (MHz)
     - 29.7
     - 28.9
     - 16.1
   * - Gain error, worst (dB)
     - -0.17
     - -0.14
     - -0.13
   * - Tracking error (mV)
     - 0.20
     - 0.45
     - 0.22
   * - Slew rate (V/us)
     - 30.2
     - 29.6
     - 26.6
   * - QFG error at 20 us (mV)
     - 0.0004
     - 0.0013
     - 0.0029
   * - THD (dBc)
     - -62.8
     - -52.9
     - -64.8
   * - Input follower peaking, 12.2 kOhm (dB)
     - 4.68
     - 1.10
     - 1.05
   * - Output follower peaking (dB)
     - 1.05
     - 0.00
     - 0.14
   * - Power-down current (uA)
     - 0.0005
     - 0.50
     - 0.0005
   * - Wake-up time (us)
     - 1.18
     - 0.37
     - 0.95
