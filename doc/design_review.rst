.. ----------------------------------------------------------------------------
.. design_review.rst: findings against the plan and their coverage
.. ----------------------------------------------------------------------------

==========================
point-spread design review
==========================

1 Plan review
=============

The plan was reviewed against the specification before design work began.
Each finding below was shown with a concrete failing case and is fixed in the
plan. The table gives the case, its severity, the fix and the test or run that
covers it. A finding is marked *covered* only where that test or run exists
and runs in CI, and *to come* where it does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 27 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Bands 28 % wide with a 19.6 % step shrink to 18 % at Kvco/f = 0.45 /V and leave a gap.
     - high
     - Adjacent step at most 16 %, five bank bits, bank resized after the first extraction.
     - ``band_overlap_pct`` in the blocks bench at every corner (schematic). The extracted
       oscillator and the crossings are still to come.
     - covered (schematic)
   * - R2
     - One-sided bisection with 5 % acceptance rejects healthy bands and closes without spreading.
     - high
     - Count the neighbouring band too, keep the nearer, accept on the placed control voltage.
     - Logic bench sweeping N with shifted VCO tables; untunable VCO sets ``cal_error``.
     - to come
   * - R3
     - Release from force = hi to a lock point at 0.40 V takes 126 us; cold start exceeds 150 us.
     - high
     - Force the level nearest the target for 1 us before release.
     - Model ``cold_lock_us`` at every corner and N; logic bench checks the level at release.
     - to come
   * - R4
     - Proportional gain is R1 C1/(C1 + C2), so the margin falls to 50 deg at the fast corner.
     - high
     - Ip1 2.5 uA, Ip2 1.875 uA, R1 18 kohm, C1 120 pF, C2 12 pF.
     - Pump currents, K1, R1, C1 and C2 measured by the blocks bench at every corner
       (schematic); ``loop_phase_margin_deg`` of the linear loop from them at the loop's
       operating point. ``phase_margin_deg`` over every band and N comes with the model.
     - covered in part
   * - R5
     - A preset from a 0.1 V table drifts 160 ps in 400 ns; a 100 ps start is below the solver's tolerance.
     - medium
     - Trim the preset by two open-loop transistor runs, start 1 ns off, read the correction on vc.
     - Loop bench ``loop_trim0``, ``loop_trim1`` and ``loop_cycles`` at every corner
       (met at tt; ss and ff pending). Once outside CI at tt (standalone driver, schematic):
       the +1 ns start moved vc by +0.748 mV against +0.775 mV of the linear loop (gain
       0.965), the -1 ns start by -0.849 mV against -0.757 mV (gain 1.12), so the two signs
       are opposite. The 0 ns start is not run yet.
     - covered in part
   * - R6
     - 1 us smoothing reads 0.469 to 0.484 %; 16-bit step rounding reads 0.450 %; a dead CP3 is unseen.
     - medium
     - Vertex reader, 24-bit count x step, row ``gain_match``.
     - Spread reader tests at every window phase with halved and inverted triangles;
       24-bit step in the modulation logic and its testbench. Model at N = 13 and 14 and
       ``gain_match`` come with the model.
     - covered in part
   * - R7
     - Register words crossing at a triangle turn leave the search at the old N or load a mixed word.
     - high
     - Toggle request and acknowledge for every word; any write of N restarts at band search.
     - Logic bench cases for writes after a turn and during the bias wait.
     - to come
   * - R8
     - Spreading switched off at the bottom turn lifts the clock 0.09 to 0.14 % above N x fref.
     - medium
     - Enable and depth taken only at the top turn; triangle as count x step.
     - Modulation logic testbench toggles enable and depth before each turn. The model
       case comes with the model.
     - covered in part
   * - R9
     - The same triangle reads 12.7 dB averaged and 4.9 dB with peak-hold.
     - high
     - ``emission_reduction_db`` is the average reading; peak-hold printed beside it.
     - Spectrum reader tests on an ideal triangle.
     - to come

2 Second review
===============

A second reading of the plan found the cases below. Each is entered here in
short, with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 17 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - A band chosen at one temperature and supply loses lock when the part warms or the supply moves.
     - high
     - Temperature compensation of the V2I, or a wider window, so that a band chosen at any temperature and supply holds the target at all others; the run below shows the case holds for the first-cut oscillator.
     - VCO tuning table at the typical process at 27 C 1.20 V and at -40 and 125 C with 1.14 and 1.26 V, run once outside CI: a band chosen at -40 C for 600 MHz covers 607 to 750 MHz over the window at 125 C, and the same holds at 300 and 450 MHz. Supply alone keeps the target inside the window. A bench that keeps the band and moves temperature is still to come.
     - still open
   * - S2
     - Search and calibration clock the core above 600 MHz through an ungated output.
     - high
     - Glitch-free gate at the output buffer, closed by the sequencer before the loop opens.
     - Logic bench for writes of N and loss of lock.
     - to come
   * - S3
     - A write of N during the bias wait starts the band search on an unsettled bias.
     - medium
     - A write during the bias wait updates N only; the 200 cycles always complete.
     - Logic bench write during the bias wait, with bias settling in its model.
     - to come
   * - S4
     - A depth change in lock leaves CP3 at the old depth's current, so G_m becomes 2 or 0.5.
     - medium
     - Keep the count difference, recompute cp3_code on each depth write, apply depth and
       code together at the top turn.
     - Logic bench depth changes in lock.
     - to come
