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
and runs in CI.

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
     - ``band_overlap_pct`` in the blocks bench at every corner on the extracted oscillator,
       in the tuning bench of the drawn oscillator's own configuration, and at the crossings
       (schematic with estimated wire loads, before the layout).
     - covered: band_overlap_pct 80.3, 74.0 and 83.8 % at tt, ss and ff on the extracted
       oscillator in the blocks bench and the tuning bench (clean-clone CI run of 350b753),
       the bank unchanged from the schematic's sizing
   * - R2
     - One-sided bisection with 5 % acceptance rejects healthy bands and closes without spreading.
     - high
     - Count the neighbouring band too, keep the nearer, accept on the placed control voltage.
     - Logic bench: every N from 12 to 24 at the three corners' tuning tables and at tables
       shifted half a band step both ways (no ``cal_error``, placed vc inside the window);
       an oscillator that no band can tune sets ``cal_error`` and closes without spreading.
     - covered
   * - R3
     - Release from force = hi to a lock point at 0.40 V takes 126 us; cold start exceeds 150 us.
     - high
     - Force the level nearest the target for 1 us before release.
     - Model ``cold_lock_us`` at every corner, slowest N, band and release level; the logic
       bench checks the forced level at release; the filter's slowest forced step settles
       inside the 1 us at every locked corner (own row ``lf_force_settle``, 0.51, 0.70 and
       0.36 us, schematic), and takes 1.37 us at the ss, -40 C crossing (listed).
     - covered (model)
   * - R4
     - Proportional gain is R1 C1/(C1 + C2), so the margin falls to 50 deg at the fast corner.
     - high
     - Ip1 2.5 uA, Ip2 1.875 uA, R1 18 kohm, C1 120 pF, C2 12 pF.
     - Model ``phase_margin_deg``, lowest over every band and N with its lock point in
       0.4 to 0.8 V, at every corner and on the mismatch samples.
     - covered (model)
   * - R5
     - A preset from a 0.1 V table drifts 160 ps in 400 ns; a 100 ps start is below the solver's tolerance.
     - medium
     - Trim the preset by two open-loop transistor runs, start 1 ns off, read the correction on vc.
     - Loop bench ``loop_trim0``, ``loop_trim1``, ``loop_cycles`` and ``loop_open`` at every
       corner (``correction_gain``, ``lock_error_cycles_ps``).
     - covered (schematic)
   * - R6
     - 1 us smoothing reads 0.469 to 0.484 %; 16-bit step rounding reads 0.450 %; a dead CP3 is unseen.
     - medium
     - Vertex reader, 24-bit count x step, row ``gain_match``.
     - Spread reader tests at every window phase with halved and inverted triangles; 24-bit
       step in the modulation logic; model ``spread_pp_pct`` and ``gain_match`` at every
       corner, and the circuit fault on CP3's reference caught by ``gain_match``.
     - covered (model)
   * - R7
     - Register words crossing at a triangle turn leave the search at the old N or load a mixed word.
     - high
     - Toggle request and acknowledge for every word; any write of N restarts at band search.
     - Logic bench: writes of N just after a turn while spreading and during the bias wait,
       and a synchroniser that resolves bits at random, showing only whole old or new words.
     - covered
   * - R8
     - Spreading switched off at the bottom turn lifts the clock 0.09 to 0.14 % above N x fref.
     - medium
     - Enable and depth taken only at the top turn; triangle as count x step.
     - Logic bench depth writes and enable changes just before each turn; model
       ``toggle_peak_pct`` at every corner.
     - covered
   * - R9
     - The same triangle reads 12.7 dB averaged and 4.9 dB with peak-hold.
     - high
     - ``emission_reduction_db`` is the average reading; peak-hold printed beside it.
     - Spectrum reader tests on an ideal triangle (12.67 and 4.86 dB); model
       ``emission_reduction_db`` and ``emission_peak_hold_db`` at every corner.
     - covered (model)

2 Second review
===============

A second reading of the plan found the cases below.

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
     - Bias block with PTAT and CTAT currents, the oscillator's share weighted so that the
       frequency at vc = vmid is flat over temperature (F1).
     - Blocks bench band-hold run at every corner: ``vco_drift_pct``, ``band_hold_vc_min_v``
       and ``band_hold_vc_max_v`` (own rows).
     - fixed
   * - S2
     - Search and calibration clock the core above 600 MHz through an ungated output.
     - high
     - Glitch-free gate at the output buffer (``clk_en`` retimed by two flip-flops cleared
       only while the ring is stopped), closed before the loop is opened, opened 256
       cycles after lock.
     - Logic bench loss-of-lock case; gate runs of the clockpath bench at 118 to 120 phases (own rows
       ``outbuf_gate_*``).
     - fixed
   * - S3
     - A write of N during the bias wait starts the band search on an unsettled bias.
     - medium
     - A write during the bias wait updates N only; the 200 cycles always complete.
     - Logic bench write during the bias wait.
     - fixed
   * - S4
     - A depth change in lock leaves CP3 at the old depth's current, so G_m becomes 2 or 0.5.
     - medium
     - Keep the count difference, recompute cp3_code on each depth write, apply depth and
       code together at the top turn.
     - Logic bench depth writes in lock, G_m checked after each.
     - fixed

3 Review of the first transistor loop
=====================================

The first closed loop was read as at a design review, from its netlists,
benches, plots and notes, with a clean-clone CI run and standalone runs of
the oscillator and bias subcircuits. The faults found are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 25 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - Band 1 at vc = 0.6 V runs at 558 MHz at -40 C and 828 MHz at 125 C fed by the bias
       block, so a part that locks cold loses lock hot.
     - high
     - PTAT plus CTAT bias, the oscillator's share weighted for a flat frequency at
       vc = vmid; the band pair counted over 256 cycles.
     - Band-hold run of the blocks bench at every corner. ``vco_drift_pct`` 2.11, 3.77 and 1.31 % at tt, ss and ff, band hold 0.503 to 0.709 V (clean-clone CI run of commit 80d3ffd, schematic).
     - fixed
   * - F2
     - Every block bench took its bias from an ideal source, so range, Kvco, pump currents,
       CP3 step and the fitted loop were taken at currents the chip does not have.
     - high
     - Each block bench is fed by the bias block at the same corner, through the same port
       and load as in the chip.
     - Blocks and loop benches at every corner (schematic).
     - fixed
   * - F3
     - The loop did not finish at ss or ff, and CI took 57 minutes.
     - high
     - No whole-chip operating point: each block's point is taken alone with its ports
       held, and the transistor runs start from them held by .ic. The fitted oscillator
       is a phase integrator that the divided clock reads as a smooth function, with no
       queued edge; the logic runs alone and is replayed. Fitted runs go in 3 us segments.
     - Loop bench at every corner, each run printing its CPU time and counts. Fitted runs stopped
       where a long step crossed a divided edge; a step governor at every divided edge removed
       the stops (design notes, section 6, note 23). In the clean-clone CI run of commit 314f30b every run finished with no retry:
       lock errors of 27.8, 75.3 and 24.1 ps, correction gains of 1.031, 1.029 and 1.024,
       spreads of 0.503, 0.504 and 0.503 % and model errors of 2.4, 3.1 and 2.1 % at tt, ss
       and ff (schematic; the model errors model against schematic).
     - fixed; in the clean-clone CI run of commit b962569 every run finished with no retry, and
       CI took 22 minutes
   * - F4
     - Ten transistor cycles at ff moved vc by 0.578 of the linear loop's prediction.
     - medium
     - No charge was lost (``pump_charge_ratio_min`` 0.999 to 1.003). The prediction lacked
       the open run's frequency offset, which the linear loop now starts with.
     - Pumps bench pulse run at every corner (own row ``pump_charge``); loop bench
       ``correction_gain``. ``pump_charge_ratio_min`` 1.001, 1.005 and 0.997 and ``correction_gain`` 1.031, 1.021 and 1.024 at tt, ss and ff (clean-clone CI run of commit 80d3ffd, schematic).
     - fixed
   * - F5
     - CP3's unit current followed the beta multiplier (+21 % at ss, -10 % at ff), so G_m
       carried its whole spread.
     - medium
     - Switched-capacitor reference clocked by ref, a 106 fF MIM across 1/6 of vdd, so
       CP3's step tracks the MIM and the force-level step.
     - ``cp3_tracking_pct`` (own row) and model ``gain_match`` at every corner. ``cp3_tracking_pct`` -1.36, -0.65 and -1.02 %, ``gain_match`` 0.966, 0.995 and 0.996 at tt, ss and ff (clean-clone CI run of commit 80d3ffd, schematic). The fitted runs now also take R1 as the kit's rppd.
     - fixed

4 Review of the changed plan
============================

The plan as changed after the first loop was worked through by arithmetic
against the specification. The findings, checked here, are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 25 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - A differential V2I needs vc above 0.55 V (NMOS pair) or below it (PMOS pair) at 1.14 V
       and -40 C; a complementary pair changes Kvco 2:1.
     - high
     - The differential V2I was dropped. The first-cut V2I stays and the bias block's
       oscillator output is weighted for a flat frequency at vc = vmid.
     - Tuning table prints Kvco at 0.4, 0.6 and 0.8 V at every corner.
     - fixed
   * - C2
     - +-4 % about the 27 C value allowed 8.3 % between cold start-up and hot operation,
       which with placement and spread put vc at 0.37 V.
     - high
     - Limit the largest frequency ratio over the whole box to 5.5 %; count the final band
       pair over 256 cycles.
     - Own rows ``band_drift``, ``band_hold_low`` and ``band_hold_high``; model
       ``cold_lock_us`` with the longer count.
     - fixed
   * - C3
     - A reference voltage in the V2I would carry reference-rate charge to the oscillator.
     - high
     - No string tap enters the V2I. The force levels come from the filter's own string,
       live only while forcing.
     - The reference spur bench runs the detector, pumps, bias block and CP3 with its
       reference clocked by ref: ref_spur_dbc -90.8, -93.9 and -95.6 dBc at tt, ss and ff
       (clean-clone CI run of commit 314f30b, schematic).
     - fixed
   * - C4
     - 40 us of settling and a 32 us spread period at a CPU minute a microsecond is 72 CPU
       minutes a corner.
     - high
     - The cost is the transistor blocks, not the fitted oscillator. The settling run lasts
       20 us and the spreading run 25 us, each one ngspice run with a step governor in place
       of the breakpoint source and trtol 1. Longer steps cost more Newton iterations and
       stopped the runs (design notes, section 6, note 24).
     - Loop bench CPU times; CI time.
     - fixed: the clean-clone CI run of commit b962569 took 22 minutes and 163 CPU minutes,
       the settling and spreading runs 542 to 576 and 754 to 788 CPU s a corner, about
       0.5 CPU minute a simulated microsecond (design notes, section 6, note 31)
   * - C5
     - A depth write between calibration and lock left a stale CP3 code (G_m 2.0 or 0.49).
     - medium
     - Every accepted depth write from the end of calibration on recomputes the code; depth
       and code are formed as one word.
     - Logic bench depth write during the lock wait, G_m checked after lock.
     - fixed

5 Review of the logic, model and corners
========================================

The logic, the model and the circuits changed for the corners were read
again against the plan, with a few short model runs. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 25 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - The placement window in units of hi - lo moves with the supply, because the force
       levels are shares of vdd, so a lock point accepted at 1.26 V can lie outside 0.4 to
       0.8 V at 1.14 V. Two of the cases given were wrong: the bank steps are small, and
       0.407 V at ff was the bottom of the range, not drift.
     - high
     - Window x from -1/4 to 5/4, inside 0.4 to 0.8 V at every supply.
     - Logic bench placement cases; model ``gain_match_cal_1v26_run_1v14`` and
       ``gain_match_cal_1v14_run_1v26``.
     - fixed
   * - E2
     - The output gate's flip-flops were cleared by ``clk_en`` itself, so a close at a
       random phase could cut a pulse.
     - high
     - ``clk_en`` retimed through both flip-flops in the ck domain, cleared only by ``en``.
     - Gate runs at 139 phases: no runt, shortest pulse over 90 % (own rows).
     - fixed
   * - E3
     - A band override written while locked was not covered.
     - medium
     - Case added to the logic bench.
     - Logic bench override case.
     - fixed
   * - E4
     - The G_m budget left out the count's and the supply's terms.
     - low
     - The model prints G_m at N = 12 with the count two off either way, and calibrated at
       one supply and run at the other.
     - Model ``gain_match_count_n12`` and ``gain_match_supply_count_worst`` at every corner.
     - fixed
   * - E5
     - The divider was swept at 660 MHz only, below the top of the tuning table.
     - low
     - Ratio sweep at 1.05 times the top of the corner's tuning table.
     - Own rows ``mmd_ratios`` and ``mmd_latency``.
     - fixed

6 Review of the second step, which did not land
===============================================

The second step was refused by CI three times and nothing of it landed. The
landed state was run again with the lock of the time, and the loop bench was
worked through with the linear loop. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 25 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - One step held the compensated bias, the loop at ss and ff, the logic and the model,
       so no part could land while another was red.
     - high
     - One capability a step, each landing what works with the rest listed.
     - Each landing's CI is green with its rows met or listed.
     - fixed
   * - P2
     - A new locked file fails the lock check of the landed state until it is copied.
     - high
     - The copy of the lock is the first commit of the step.
     - Lock check in CI.
     - fixed
   * - P3
     - A 12 us settling run leaves 14 % of a 2 ns step at the weakest loop of the grid.
     - high
     - The settling run lasts 20 us, and model_error_pct is read over the same 20 us.
     - ``lock_error_ps`` and ``model_error_pct`` at every corner.
     - fixed: lock_error_settle_ps 27.8, 75.3 and 6.1 ps and model_error_pct 2.4, 3.1 and 2.1 % at tt, ss and ff (clean-clone CI run of commit 314f30b, schematic and model)
   * - P4
     - CI would pass its time limit as the benches grow.
     - high
     - A CPU budget for every job, and every run prints its counts.
     - Every ngspice run prints its CPU time and rusage counts; CI time.
     - fixed: every run prints its counts; the clean-clone CI run of commit b962569 took 22 minutes and 163 CPU minutes against the budget's 230, with the transistor loop runs in trap (design notes, section 6, notes 28 and 31); the blocks bench takes 220 to 246 CPU s a corner against the budget's 180 and the clockpath bench 254 to 290
   * - P5
     - The landed loop bench stopped with timestep too small at tt (19.29 us) on a new machine,
       and the error text voided the run.
     - high
     - The stops come at divided edges crossed by long steps; a step governor shortens the
       steps at every divided edge, and a stopped run fails the bench with no retry
       (design notes, section 6, note 23).
     - Loop bench at every corner in CI with no stop and no retry.
     - fixed in that run: the six fitted runs of the three corners ran through with no stop and no retry (clean-clone CI run of commit 314f30b, schematic)

7 Review of the change after the second step
============================================

The changed plan was worked through by arithmetic against the landed
benches' measured costs. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 25 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - The logic's bench needed a closed-loop model that a later step built.
     - high
     - The model comes before the logic, with the calibration arithmetic and the sequencer
       timing.
     - The logic bench's cases run on the model's loop; the RTL's codes are compared with
       the model's.
     - covered
   * - D2
     - The budget left out the transistor runs, about 26 CPU minutes a corner.
     - high
     - The budget counts every run; the trim runs take the oscillator, bias and divider
       only; faults aim at blocks rows.
     - CPU time and counts of every run in the bench logs.
     - open, listed (trim-blocks): the trims keep the full chip, because the deck of the plan ran 0.52 % slow and its gain differed by 5 to 6 %
   * - D3
     - A mismatch sample that runs only the bias, pumps and CP3 prints no model row.
     - medium
     - Each sample makes every run its rows need, the oscillator points and the spur
       included.
     - ``phase_margin_mismatch``, ``spread_mismatch`` and ``ref_spur_mismatch`` print
       five figures each.
     - fixed: ref_spur_dbc -99.9 to -59.1 dBc, phase_margin_deg 70.9 to 73.1 and spread_pp_pct 0.503 to 0.507 % on the five samples (clean-clone CI run of commit 314f30b)
   * - D4
     - The spur bench came four steps after CP3's switched-capacitor reference.
     - medium
     - The spur bench runs beside CP3's reference, clocked as in the chip.
     - ``ref_spur_dbc`` at every corner and on the mismatch samples.
     - fixed: ref_spur_dbc -90.8, -93.9 and -95.6 dBc at tt, ss and ff (clean-clone CI run of commit 314f30b, schematic)
   * - D5
     - The loop's spread cannot see the CP3 path: a dead CP3 reads 0.523 % and an inverted
       one 0.548 %.
     - medium
     - The spreading run prints its largest phase error in the descent and the G_m that
       the linear loop gives for it.
     - Own row ``loop_gain_match`` (0.7 to 1.3) at every corner; reader tests with CP3 dead
       and inverted.
     - fixed: loop_gain_match 0.958, 0.960 and 0.951 at tt, ss and ff (clean-clone CI run of commit 314f30b, schematic against the model); reader tests read a dead CP3 near 0 and an inverted one near -1

8 Review of the documents against the sign-off
==============================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 27 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - G1
     - The power row hid that the logic is left out; range_high's reliance on merged fingers went unsaid.
     - medium
     - Both stated in the row's description and the datasheet.
     - Documents only.
     - fixed
