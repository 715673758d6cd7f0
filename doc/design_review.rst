Design review
=============

The plan of pocnpath was reviewed before design work by reviewers who had no part in it and
who read only the specification and the plan. They worked concrete cases by hand and in small
numpy models of the plan's own equations. Later readings added the cases R2-1 to R2-3, the
review of the bandwidth trim and the CPU plan (DR-11 to DR-16), the review of the MIM area
(DR-17 to DR-21) and the review of the offsets, the trim range, the drawn macro and standby
(DR-22 to DR-28). Each case that held is listed below with the fix that went into the plan, the
test or run that covers it, and its status in this tree.

The figures are from ``signoff sim`` runs on the extracted core at commit f381f51 on 2026-12-21
(filter400, filter1g and trim1g at their corners, core400, the block testbenches at the three
sign-off corners and at the crossings), unless a line names another run. Block testbenches run on
the schematic of their cell. The figures of the final CI run are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - The shift was written with the wrong transconductance definition, which halves δ and puts
       dev5 near 8 dB at both centres.
     - blocking
     - One definition, g per main inverter, so Δ = g/(4π·C_d) and δ = 2·g·R_th.
     - ``tests/test_equations.py`` (shift against the I/Q gyrator eigenvalues, pole against a
       time-stepped bank); bench ``bank_shift``, row ``shift_equation``: held resonance 4.68 MHz
       against g/(4π·C_d) = 4.66 MHz at tt, within 1% at every corner and crossing.
     - closed on the schematic
   * - DR-2
     - Both banks share the port, so each sees the other bank's branch. With a small R_iso the
       centre difference drops by about 5 dB and the floor is barely below it.
     - serious
     - Shared Thevenin source in the equations, R_iso most of R_th, gm_out gain of about +3 dB.
     - ``tests/test_equations.py`` (coupled network of the port and both banks); filter400 at tt
       with the RF nodes saved: centre difference −0.3 dB and floor −7.2 dB re the available
       input, against +0.2 dB and −9.2 dB from the network less the 1.8 dB harmonic loss. The
       network leaves out C_rf and the switch edges.
     - closed on the extracted core
   * - DR-3
     - Separate inverters for A and B in gm_out pass each bank's floor through their gain
       mismatch, and mean − 3σ of the rejection falls to 22 to 26 dB.
     - serious
     - gm_out senses A against B on each side in tailed pairs.
     - mismatch400 (20 seeds, row ``rejection_mismatch``): mean − 3σ 37.0 dB in the CI run of
       commit 3032037; gm_out bench with 20 samples, row ``gm_out_floor_leak``: −50.7 dB at tt,
       and row ``cross_floor_leak`` at the crossings, where it misses by up to 8.1 dB. Three
       attempts with larger input pairs made it worse (design note on the gm_out floor leak at
       the crossings), so it stands in pending as out of reach.
     - closed at tt; out of reach at the crossings
   * - DR-4
     - DC-coupled to the LNTA, gm_out pushes the LNTA output into a rail.
     - serious
     - About 5 pF of cap_cmim per side couples gm_out to the LNTA inside the IP.
     - filter400 prints ``lnta_offset_v``, row ``lnta_bias``: below 0.1 mV at every corner.
     - closed on the extracted core
   * - DR-5
     - With vcm at half the rail, the switch overdrive at slow_cold is near zero and R_sw rises
       to 70 to 140 Ω.
     - blocking
     - vcm of 0.3 to 0.35 V from skewed inverters, overdrive ≥ 0.2 V at slow_cold, baseband DC-
       coupled.
     - bench ``switch`` at every corner (rows ``switch_resistance``, ``switch_overdrive``): R_sw
       82.7, 128.8 and 67.1 Ω, overdrive 0.26 V at slow_cold; 0.26 V or more at every crossing.
     - closed on the schematic
   * - DR-6
     - The sign-off corners pair wcs with cold and bcs with hot, which hides the rsil and R·C
       spread. Crossings miss dev5 and rej50.
     - blocking
     - δ tracks R_th, a static C_d trim chosen at 27 °C, the design centred in the R·C window,
       crossings run before the corners close.
     - the crossings table of the block testbenches (design note on the crossings);
       signoff/crossings.toml rows ``cross_passband_400``, ``cross_rejection_400``,
       ``cross_passband_1g``, ``cross_symmetry_1g``, each a trim search followed by the filter
       at its crossing.
     - closed on the extracted core
   * - DR-7
     - C_rf gives a parasitic shift θ that grows with f_lo, and up to 1.9 dB of asymmetry at 1
       GHz.
     - serious
     - C_rf budgeted by parts, gm_out's input at most 50 fF, the banks' shifts offset by ε.
     - ``switch`` bench (58.8 fF of switches on an RF node at tt), gm_out bench (49.1 fF), the
       extraction (50 to 55 fF of wiring per RF node); bank B's cells 8% stronger than bank A's;
       rows ``symmetry_400``, ``symmetry_1g`` and ``cross_symmetry_1g``: asym5 at most 0.78 dB
       at the wcs, 85 °C crossings.
     - closed on the extracted core
   * - DR-8
     - The CPU time of the benches overran the CI budget.
     - serious
     - Budget by devices, simulated time and clock edges, with caps per run.
     - The CPU table in the README: 74.3 CPU-minutes and 14 minutes of wall time on eight
       cores in the CI run of commit 3032037, with filter400 3.3 to 3.7 and a mismatch sample
       1.1 to 1.2 CPU-minutes (332 in the CI run of commit c2f0463). Two earlier CI runs of
       nearly the same decks on a loaded host took 178.8 and 214.2 CPU-minutes and 36 and 41
       minutes, so the host's load moves each run's CPU by up to a factor of 2.8. The decks'
       changes are in the design note on the filter bench CPU time.
     - closed in the CI run of commit 3032037; on a host as loaded as in the run of commit
       65377e7 the decks would take about 201 CPU-minutes
   * - DR-9
     - With the switches held, the two banks are alike and a .noise of their difference reads
       about zero.
     - minor
     - Each bank's .noise output is referred through the transient gain, and the figure is
       marked as an estimate.
     - noise bench prints ``nf_db`` of 15.9 dB at tt (CI run of commit 3032037) with its note (stretch row, missed).
     - closed as an estimate
   * - DR-10
     - power_mw needs the IP's own supply current, and an LNTA on the same vdd adds 2 to 3 mW.
     - minor
     - The LNTA load has a bench supply of its own.
     - filter1g prints ``power_mw`` from the IP's vdd source alone: 10.1 mW at tt.
     - closed on the extracted core
   * - DR-11
     - A trim chosen at 27 °C corrects R·C but not δ, because g follows 1/rsil while only part
       of R_th is rsil.
     - blocking
     - The constant-gm reference resistor replicates R_th (rsil, an on-switch replica and an
       rppd part).
     - gm_nauta bench at every corner and crossing, which prints δ from g and its own R_th:
       1.620 to 1.767 (rows ``gm_nauta_delta`` and ``cross_delta``).
     - closed on the schematic
   * - DR-12
     - An ``at`` key sets only temperature and supply, so no row reaches ff with wcs passives.
     - serious
     - Crossed passives get corners of their own in signoff/crossings.toml, each row restricted
       to its corner.
     - signoff/crossings.toml in CI, with eight corners.
     - closed
   * - DR-13
     - A searched code moves f_p and with it the slope that turns a residual θ into asymmetry.
     - serious
     - The locked rows at the three sign-off corners run at the nominal code; only the crossing
       rows search.
     - filter400, filter1g and mismatch400 hold the nominal code (xtrim with code 3);
       measure/trim.py sets the code only in the crossing runs.
     - closed
   * - DR-14
     - At the plan's caps every run adds up to about 225 CPU-minutes, a per-sample trim search
       doesn't see the sample's mismatch, and the single-bank reference can't leave filter400.
     - serious
     - A table of every run must sum under 200 CPU-minutes; mismatch400 uses the nominal code.
     - The CPU table in the README: 74.3 CPU-minutes and 14 minutes of wall time on eight
       cores in the CI run of commit 3032037, with filter400 3.3 to 3.7 and a mismatch sample
       1.1 to 1.2 CPU-minutes (332 in the CI run of commit c2f0463). Two earlier CI runs of
       nearly the same decks on a loaded host took 178.8 and 214.2 CPU-minutes and 36 and 41
       minutes, so the host's load moves each run's CPU by up to a factor of 2.8. The decks'
       changes are in the design note on the filter bench CPU time.
     - closed in the CI run of commit 3032037; on a host as loaded as in the run of commit
       65377e7 the decks would take about 201 CPU-minutes
   * - DR-15
     - A trimmed transistor run against an untrimmed model C_d puts the model 3 to 4.5 dB off.
     - serious
     - The model bench uses the same code in its C_d block run, the model and its transistor
       run.
     - The model bench (``model``, row ``model_agreement``) at tt, slow_cold and fast_hot prints
       ``code = 3`` and uses it in its C_d block run, the model and the transistor run: the model
       is 0.27, 1.63 and 0.04 dB from the transistors at tt, slow_cold and fast_hot in the CI run of commit
       3032037.
     - closed on the extracted core
   * - DR-16
     - At the top code C_d exceeds the capacitor budget.
     - minor
     - C_d from about 0.8 to 1.3 of nominal within the MIM budget at the top code.
     - The layout's MIM area (129,601 µm² with every trim unit drawn) and signoff's area figure;
       codes 0 and 7 give 0.80 and 1.27 of nominal.
     - closed
   * - DR-17
     - A C_d of 169 pF per pair needs about 450,000 µm² of MIM, over the kit's MIM.gR of 174,800
       µm² per chip.
     - blocking
     - The impedance level rises about 3.5 times: R_th about 370 Ω, C_d 38.6 pF per pair, g
       about 2.3 mS.
     - signoff/npath_core.toml's DRC on the drawn core, MIM.gR included: zero errors; the IP's
       MIM area summed from the netlists (row ``mim_area``): 138,850 µm².
     - closed on the drawn core
   * - DR-18
     - At the new level C_rf by parts gives θ of 0.37 to 0.58 at 1 GHz and asym5 of 1.8 to 2.2
       dB at the wcs, 85 °C crossings.
     - serious
     - R_sw about 80 Ω, gm_out's input at most 50 fF, C_rf by parts, ε offset.
     - filter1g and trim1g on the extracted core: asym5 0.24 dB at tt and 0.47 and 0.78 dB at
       the two wcs, 85 °C crossings (row ``cross_symmetry_1g``). The junction areas of the
       merged extraction were counted four times over until layout/junctions.py (design note on
       the junction area).
     - closed on the extracted core
   * - DR-19
     - At the top code the core and gm_out's and rail_reg's MIM leave almost nothing of MIM.gR.
     - serious
     - The whole IP's MIM at most 160,000 µm², decoupling and bias capacitors in MOS.
     - row ``mim_area`` (measure/mim.py on the netlists): 138,850 µm² for the whole IP.
     - closed
   * - DR-20
     - Two 370 Ω branches load the source less, so the centre difference rises and the tones'
       third-order bias on rej50 roughly doubles.
     - minor
     - Measure the bias once at the new level, or drop the tones to about 7 mV.
     - filter400 at tt with 10 mV tones (CI run of commit c2f0463) and with 7 mV tones (a copy of
       the deck at the same commit): rej50 38.53 and 38.54 dB, dev5 0.35 and 0.35 dB, so the
       bias is under 0.01 dB and the tones stay at 10 mV.
     - closed on the extracted core
   * - DR-21
     - g of 2.7 mS gives δ = 1.75 and rej50 of 36.5 to 37.3 dB at fast_hot.
     - minor
     - g about 2.3 mS for δ near 1.7, the margin stated.
     - gm_nauta bench (g 2.29 mS, δ 1.68 at tt); filter400 at every corner in the CI run of
       commit 3032037: rej50 38.2, 38.7 and 35.5 dB at tt, slow_cold and fast_hot, 0.5 dB of
       margin at fast_hot.
     - closed on the extracted core
   * - R2-1
     - Capacitance-only extraction hides a wire resistance difference between the banks, which
       limits rejection to about 33 dB.
     - serious
     - Banks A and B get equal wire resistance between the RF node and C_d, and that resistance
       enters the rejection runs.
     - ``tests/test_layout_routes.py`` holds A against B within 1% in squares;
       signoff/npath_core_rc.toml simulates the core from signoff's extraction with wire
       resistance, and its row ``core_floor_leak`` holds the floor that the subtraction leaves,
       each phase held, at most −45 dB: −54.2, −61.2 and −52.7 dB at tt, slow_cold and fast_hot in the CI run of commit 3032037 (design note on
       the wire resistance). The whole-filter rows still run on the capacitance-only extraction.
     - closed on the extracted core
   * - R2-2
     - Rejection and passband rows fail at allowed passive and temperature crossings, and the
       trimmed C_d has no port or area.
     - serious
     - Keep both crossings as rows; design in a static C_d trim.
     - cd_trim0 to cd_trim2 on pocnpath, npath_core and npath_bank; trim search and crossing
       rows in signoff/crossings.toml.
     - closed on the extracted core
   * - R2-3
     - The start-up figure can pass with the bias stuck off, or with the rail at 0 V.
     - serious
     - The reference comes from a run forced on and checked against the design value, and
       ``worst_error_pct`` covers the bias current, vddgm and vcm. The rail has a floor row.
     - bench ``startup``, whose forced-on reference is held to the design current and vddgm at
       every corner; the planted fault ``startup_kick_polarity``; project row ``rail_floor``; row
       ``cross_startup`` at ss with bcs passives, −20 °C and 1.26 V, where the enable case now
       has a decoupled supply (design note on the start-up testbench's time step).
     - closed on the schematic
   * - DR-22
     - The LO emission row took mean + 3σ of values in dBm, whose spread does not shrink with the
       offsets, so four times the gm_nauta area still misses and a better best sample raises the
       figure.
     - blocking
     - The emission and the output spur are printed and judged as linear amplitudes (µV) at
       mean + 3σ, the limit being −66 dBm into 50 Ω (158 µV).
     - mismatch400 at tt printing lo_emission_uv and spur_uv for its 20 samples; row
       ``lo_emission``.
     - open: the row is part of the offset and LO emission work, listed in signoff/pending
       (lo-emission)
   * - DR-23
     - 20 emission samples at three corners and two centres take 177 to 270 CPU-minutes, against
       117 left in CI.
     - blocking
     - One 20-sample row at tt in CI, read from mismatch400's own samples; the corners and
       1 GHz as a make target whose results are recorded.
     - the CPU table in the README; ``make emission`` and its record.
     - open: part of the offset and LO emission work (lo-emission)
   * - DR-24
     - Standby stops the bias, the phases and the clock but not the 10 µA ibias source, which
       either adds its own current or lifts the pin into a junction and reads negative.
     - serious
     - The standby row reads the IP's vdd current with ibias at zero; rail_reg clamps the ibias
       pin to vss while en_bias is low (Mclamp); the start-up testbench gains ibias arriving
       after en_bias.
     - bench ``standby`` at tt and fast_hot, which voids a run whose supply current flows
       backwards (rows ``standby_current`` and ``standby_current_hot``); the ``late`` case of
       bench ``startup`` (row ``bias_startup``). The standby leakage was cut at its causes first
       (design note on the standby leakage).
     - closed on the drawn blocks
   * - DR-25
     - rail_reg regulated vddgm at its own output, so the drop on the route to the four cells
       in the core, which a capacitance-only extraction does not simulate, moves g and δ.
     - serious
     - rail_reg senses vddgm and the cells' ground through a Kelvin pair that the core brings out
       (npath_core ports vsense and gsense, each through one square of rsil from the cells'
       rails); every supply route's squares, current and drop are printed by the layout scripts
       and held under 1 mV.
     - bench ``regulator`` with 0.25 Ω in each rail and the sweep to none and to four times
       (row ``rail_sense``, vddgm at the cells moves less than 0.5 mV); the route reports of
       lo_gen, gm_out and bias_rail held by ``tests/test_block_routes.py``. The routes between
       the blocks come with the macro's assembly.
     - closed on the drawn blocks; the macro's routes open with the macro (pocnpath-macro)
   * - DR-26
     - At the measured R_iso the parasitic-shift budget allows 105 fF on an RF node, and the
       switches and gm_out's input take 110 fF already; a gm_out away from the core adds its
       route.
     - serious
     - gm_out's input coupling capacitors sit on its edge that faces the core's RF-node pins,
       in the core's order and pitch, with equal A and B routes; the symmetry rows run on the
       drawn blocks and later on the extracted macro.
     - row ``gm_out_input_drawn`` of signoff/gm_out.toml and ``gm_out_input`` of
       signoff/pocnpath.toml; ``symmetry_1g`` and ``cross_symmetry_1g`` with gm_out extracted.
     - open: the drawn gm_out adds 112 fF to each RF node at tt (signoff/pending), while the
       symmetry rows stay met with it; the macro's routes come with the macro
   * - DR-27
     - At 550 and 850 MHz the trim search reached code 0 at ss with wcs passives, 85 °C and
       1.14 V, and code 7 at ff with bcs passives, −20 °C and 1.26 V, with no step to spare.
     - serious
     - The trim range covers every crossing with at least one step to spare at each end,
       inside the MIM budget at the top code.
     - the trim search at the two crossings, with a row holding its code within 1 to 6.
     - open: part of the trim range work, listed in signoff/pending (trim-range)
   * - DR-28
     - Under mismatch the f_lo spur at the output reaches −4.7 dB re the centre response, and a
       bench that reads the centre tone without subtracting it swings the centre gain by ±4 dB.
     - minor
     - Every bench that reads the centre tone under mismatch subtracts the f_lo output measured
       before the centre tone starts, as mismatch400 does, and the datasheet states the spur.
     - mismatch400 (the only bench that reads the centre tone under mismatch); the emission
       record of the offset work.
     - open: the spur's record and table come with the offset work (lo-emission)
