Design review
=============

The plan of pocnpath was reviewed before design work by reviewers who had no part in it and
who read only the specification and the plan. They worked concrete cases by hand and in small
numpy models of the plan's own equations. A second reading of the plan later added the cases
R2-1 to R2-3. Each case that held is listed below with the fix that went into the plan, the test
or run that covers it, and its status in this tree. Every figure in the table is from the CI run of
commit 9a41ad6 on 2026-12-20 (``signoff run signoff/pocnpath.toml``), on the schematic with
estimated wire loads, and every network figure is from the averaged model in the tests.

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
     - The shift was written with the wrong transconductance definition, which halves δ and
       puts dev5 near 8 dB at both centres.
     - blocking
     - One definition, g per main inverter, so Δ = g/(4π·C_d) and δ = 2·g·R_th, with g about 9 mS.
     - ``tests/test_equations.py`` (shift against the I/Q gyrator eigenvalues, pole against a
       time-stepped bank); bench ``bank_shift`` at tt, row ``shift_equation``: held resonance
       4.31 MHz against g/(4π·C_d) = 4.29 MHz from its own gm_nauta and C_d.
     - closed on the schematic
   * - DR-2
     - Both banks share the port, so each sees the other bank's branch. With R_iso = 20 Ω the
       centre difference drops by about 5 dB and the floor is barely below it.
     - serious
     - Shared Thevenin source in the equations, R_iso about 50 Ω of rsil, gm_out gain of +3 dB.
     - ``tests/test_equations.py`` (coupled network of the port and both banks); filter400 at tt
       with the RF nodes saved: centre difference −2.7 dB and floor −8.3 dB re the available
       input, against −2.4 dB (−0.6 dB less the 1.8 dB harmonic loss) and −9.3 dB from the
       network.
     - closed on the schematic
   * - DR-3
     - Separate inverters for A and B in gm_out pass each bank's floor through their gain
       mismatch, and mean − 3σ of the rejection falls to 22 to 26 dB.
     - serious
     - gm_out senses A against B on each side in tailed pairs.
     - mismatch400 (20 seeds); gm_out bench with 20 samples, row ``gm_out_floor_leak``: mean + 3σ
       −50.4 dB.
     - closed on the schematic
   * - DR-4
     - DC-coupled to the LNTA, gm_out pushes the LNTA output into a rail.
     - serious
     - About 5 pF of cap_cmim per side couples gm_out to the LNTA inside the IP.
     - filter400 prints ``lnta_offset_v``, row ``lnta_bias``: below 0.1 mV at every corner.
     - closed on the schematic
   * - DR-5
     - With vcm at half the rail, the switch overdrive at slow_cold is near zero and R_sw rises
       to 70 to 140 Ω.
     - blocking
     - vcm of 0.3 to 0.35 V from skewed inverters, overdrive ≥ 0.2 V at slow_cold, baseband
       DC-coupled.
     - bench ``switch`` at every corner (rows ``switch_resistance``, ``switch_overdrive``):
       R_sw 20.7, 32.2 and 16.8 Ω, overdrive 0.26 V at slow_cold; filter400 and filter1g at
       slow_cold.
     - closed on the schematic
   * - DR-6
     - The sign-off corners pair wcs with cold and bcs with hot, which hides the rsil and R·C
       spread. Crossings miss dev5 and rej50.
     - blocking
     - R_iso of rsil and more than half of R_th, design centred in the R·C window, crossings
       run once before the corners close, trimmed C_d as fallback.
     - crossings run (slow and cold, fast and hot at 1.14 V, passives against transistors, tt at
       both temperature ends).
     - open
   * - DR-7
     - C_rf of 400 to 600 fF gives θ up to 0.25 at 1 GHz and up to 1.9 dB of asymmetry.
     - serious
     - Low vcm for a smaller switch at the same R_sw, C_rf taken from the switch cell, θ ≤ 0.15
       before the ε offset.
     - ``switch`` bench (C_rf); filter1g at slow_cold and at the ff, wcs, 85 °C crossing.
     - open
   * - DR-8
     - The CPU time of the benches overran the CI budget.
     - serious
     - Budget by devices, simulated time and clock edges, with caps per run.
     - The CPU table in the README, from the CI run of commit e8b5774 on 2026-12-21: filter400
       about 10 CPU-minutes a corner, filter1g about 9, a mismatch sample 6.4 and iip3 17.4,
       against 8, 8, 4.5 and 8, and 205 CPU-minutes in all against 200.
     - open, over budget
   * - DR-9
     - With the switches held, the two banks are alike and a .noise of their difference reads
       about zero.
     - minor
     - Each bank's .noise output is referred through the transient gain, and the figure is
       marked as an estimate.
     - noise bench prints ``nf_db`` of 10.6 dB with its note (stretch row, missed).
     - closed as an estimate
   * - DR-10
     - power_mw needs the IP's own supply current, and an LNTA on the same vdd adds 2 to 3 mW.
     - minor
     - The LNTA load has a bench supply of its own.
     - filter1g prints ``power_mw`` from the IP's vdd source alone: 15.4 mW at tt.
     - closed on the schematic
   * - R2-1
     - Capacitance-only extraction hides a wire resistance difference between the banks, which
       limits rejection to about 33 dB.
     - serious
     - The drawn core must give banks A and B equal wire resistance between the RF node and
       C_d, and that resistance, extracted or computed from the drawn wires, enters the
       rejection runs.
     - not built yet, because the core is not drawn; pending as ``wire-resistance``.
     - open
   * - R2-2
     - Rejection and passband rows fail at allowed passive and temperature crossings, and the
       trimmed C_d has no port or area.
     - serious
     - Keep both crossings as rows; design in a static C_d trim if they miss.
     - the crossings run, not made yet; pending as ``crossings`` and ``cd-trim``.
     - open
   * - R2-3
     - The start-up figure can pass with the bias stuck off, or with the rail at 0 V.
     - serious
     - The reference comes from a run forced on and checked against the design value, and
       ``worst_error_pct`` covers the bias current, vddgm and vcm. The rail has a floor row.
     - bench ``startup``, whose reference is forced on and must lie within 20% of the design
       current and vddgm; the planted fault ``startup_kick_polarity`` gives 10⁶ %; project row
       ``rail_floor`` (vddgm at least 0.55 V) on ``regulator.rail_v``.
     - fixed
