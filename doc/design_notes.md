<!-- ---------------------------------------------------------------------------
  design_notes.md: design failures, their causes and fixes
---------------------------------------------------------------------------- -->
# point-spread design notes

Each note gives a design failure, its cause, its fix and the run that showed
it. Figures are from schematic runs at the corner named unless a note gives
the model or the extracted oscillator. A note marked open is not mended.

## 1 Oscillator

1. **Tuning squeezed at high vc.** Fed from the PMOS starve diode, the tuning
   transistor went into triode with vbp near 0.4 V and cut Kvco/f to 0.38 /V
   at tt. It has its own diode, mirrored into vbn.
2. **Lightly starved ring.** With the starve devices mostly in triode the
   frequency rose only as current to the power 0.65, and Kvco/f spread from
   0.45 at ss to 0.85 at ff. The inverters were rebalanced against the starve
   ratios (X 8/16 um, starve 4.5x and 2.25x).
3. **Slow V2I settling.** About 1.1 pF of starve gates on a 56 uA diode put a
   1.2 ns pole on vbp. The vbp branch was doubled and the tuning diode
   shortened.
4. **Enable switch in the degeneration.** In series with the tuning resistor
   it added 6 to 8 % that moved with vc. It sits on the drain side.
5. **Top margin at ss.** The first sizing reached 666 MHz at ss. The starve
   widths went up 12.5 % (698 MHz), and the tuning resistor from 46 to 50 um
   to hold Kvco/f near 0.7 /V at tt.
6. **Divider as the tuning load.** With the TSPC divider in the tuning deck
   the operating point failed. ckp and ckn carry copies of the divider's and
   buffer's input stages, which move the frequency by 0.3 % at most.
7. **Band lost over temperature.** Fed by a beta multiplier alone (7.8 to
   13.8 uA from -40 to 125 C), band 1 at vc = 0.6 V ran at 558 MHz cold and
   828 MHz hot at tt (standalone transients). The V2I's tuning current rises
   as its Vgs falls, so the ring needs a bias that falls by about 1.4e-3 /K,
   which the bias block provides (section 3, notes 6 and 8).
8. **Bias step in the tuning run.** With the ring enabled at the run's start,
   the bias step left it creeping up 10 ns later, and the first level read 8 %
   low (533 against 579 MHz, band 0 at 0.4 V, tt). As in the chip after the
   bias wait, the runs start with en high and the ring held off by .ic.
9. **Band-hold window.** vmid follows the supply, so the pick moves by about
   one code between the supply extremes, and a fixed 6 % window about each
   target missed it (band 9 for 450 MHz at -40 C and 1.14 V, tt). The band
   hold starts from the picks with vmid at either supply.
10. **Top of the range with the compensated bias.** With 10.3 uA at tt the top
    at ss fell to 670 MHz, against 698 MHz with the first bias. ibias_vco was
    raised to 43 units (11.1 uA at tt) for 690 MHz at ss, and no further,
    because the bottom then set the limit at ff (289.5 MHz against 298.5).
11. **Slowest band too fast at ff.** With 10 fF units code 31 ran at 307 MHz
    at ff at the bottom of the placement window (section 5, note 11), so
    N = 12 ended in cal_error on the ff table (logic bench, model). The bank
    unit grew to 2.65 um square (11 fF), code 31 runs at 284 MHz there, and
    the top at ss fell from 690 to 679 MHz (vco and band_hold steps).

### Drawn oscillator

12. **Unmerged fingers in the extracted netlist.** Magic writes every finger
    as a device of its own, and the kit's model gives a lone finger more
    capacitance (62.0 against 52.4 fF of gate for 9 fingers of 3 um, tt). On
    that netlist the ring ran 10 % slow (712.7 MHz at the top of the table at
    tt in `make drawn` on commit 013ddf5, against 789.9 MHz merged in the
    clean-clone CI run of 350b753, the same layout). The benches merge
    parallel fingers (`layout/vco_netlist.py`).
13. **Wiring beyond the estimates.** The schematic estimated 10 fF of wiring a
    ring node, and the drawn ring extracts 48.6 to 49.2 fF, about 15 fF of it
    to the bank units' own bottom plates. Every bench that holds the
    oscillator runs its merged extraction, and range, overlap, drift and band
    hold keep their margins. The table below gives it against the bare
    schematic (`signoff sim signoff/vco.toml tuning --schematic` on
    commit 9e625a5, and the clean-clone CI run of 350b753).

    | Extracted over bare schematic | tt_1v20_27C | ss_1v14_125C | ff_1v26_m40C |
    |---|---|---|---|
    | top of the table (vco_high_mhz) | 789.9 / 874.0 = 0.904 | 670.7 / 751.3 = 0.893 | 908.7 / 988.9 = 0.919 |
    | bottom of the table (vco_low_mhz) | 216.5 / 226.0 = 0.958 | 181.3 / 188.7 = 0.961 | 264.7 / 275.1 = 0.962 |
    | kvco_over_f_min at 0.6 V | 0.654 / 0.645 = 1.014 | 0.536 / 0.533 = 1.006 | 0.693 / 0.684 = 1.013 |
    | vco_power_mw at 600 MHz | 1.789 / 1.785 = 1.002 | 1.350 / 1.347 = 1.003 | 2.407 / 2.406 = 1.000 |

14. **Bias current on the extraction (open).** vco_ibias_ua reads 11.24, 10.35
    and 13.03 uA at tt, ss and ff on the merged extraction (`make drawn` on
    commit 0e7ccd3), against 11.05, 9.68 and 12.25 uA on the schematic
    (clean-clone CI run of b962569). The cause is not found.
15. **Jitter estimate.** The first fit of the ring's impulse sensitivity left
    a 0.33 ps residual, because the period still drifted by 0.05 % after
    release, and a cubic drift fitted beside the kicks brought it to 33 fs.
    The noise deck sets the sparse solver, because KLU does not run .noise in
    ngspice 45. The estimate is 3.17 ps rms (signoff sim of the blocks bench
    at tt on commit a84a066, extracted oscillator).
16. **Bias noise sets the phase noise (open).** 3.11 ps of the 3.17 ps come
    from the starve bias, whose noise the 8x and 4x mirrors carry unfiltered
    into the starve gates, because the V2I must follow vc well above 100 kHz.
    In-band phase noise is about -46 dBc/Hz at 20 kHz in lock. A lower mirror
    gain and a filter on the fixed part of the V2I would lower it.

## 2 Detector, pumps and filter

1. **Gate-switched cascodes.** Switching the cascode gates lost 25 to 33 % of
   the charge at a 1 ns lead. The pumps steer at the cascode drains.
2. **Enable by cutting the bias.** 5 to 18 nA still reached vc at ss and 125 C
   through the low-Vt sources. en gates the switch drives.
3. **Follower offset and overshoot.** The kit NMOS at L = 2 um has an
   intrinsic gain near 33, so the first follower had 9 to 10 mV of offset, and
   an L = 2 um output device overshot 24 %. A two-stage follower holds it
   under 0.5 mV, and L = 0.5 um cuts the overshoot to 6 %.
4. **Charge offsets times four.** The dual-path filter integrates only
   Ip1 - Ip2, so 0.127 fC of same-sign charge a cycle gave about 200 ps of
   static phase offset. The follower of note 3, equal switch widths and
   make-before-break drives tuned per pair removed it.
5. **C2 of 15 pF.** Two 7.5 pF cells were an arithmetic slip. The unit is a
   6 pF MIM cell, 20 for C1 and 2 for C2.
6. **Slow force.** A shared force bus with small gates did not settle in 2 us
   at ss. Each level has its own switch (0.8 us at ss).
7. **Released leakage.** A 4 um PMOS drain junction leaked 0.29 nA at 125 C
   whatever the length. Only the hi level has a PMOS.
8. **Wide single-finger PMOS.** In the kit model a 40u/2u single finger needs
   more Vsg than a 10u/2u one. Fingers are 4 um or less.
9. **Filter operating point at ff, -40 C.** The AC deck warned of a singular
   matrix. A .nodeset on the decoder nodes removed it.
10. **Detector's state at power-up.** In mismatch sample 4 at tt (signoff run
    in CI) up was already high at the operating point, so the detector bench's
    first window held no rising edge and the bench stopped. The leading cycle
    is not read.
11. **Force through the bias block's taps.** The taps' 49 kohm forced C1 + C2
    with a 6.5 us time constant, so vc moved 27 mV of 100 in 2 us at tt (force
    run). The filter makes its levels from its own string of twelve 295 ohm
    units, on only while a level is forced, and settles to 1 mV in 1.25 us at
    ss. Section 8, note 1 gives the effect on the calibration.
12. **Force string.** The end switches took 2.5 % of hi - lo at tt and 4.6 %
    at ss from the 1/6 of vdd that CP3's reference assumes, and at 120 and
    48 um take 0.7 to 1.1 %. Twelve short rppd units met a singular matrix
    when forced, so the force bench sets a .nodeset.
13. **Spur read out of lock under mismatch.** A mismatch sample draws the
    pulse run, which sets fdiv's offset, and the spur run apart. In sample 2
    at tt (signoff sim) fdiv sat 382 ps late and the spur read -73.1 dBc. A
    run with excess charge worth over 100 ps runs again at the lag that the
    charge gives, and sample 2 reads -99.9 dBc (standalone rerun).
14. **Pump charge under mismatch.** pump_charge_ratio_min read 0.30 to 0.99
    on the five fixed-seed mismatch samples at tt (blocks bench, schematic),
    against 0.997 to 1.005 at the three corners. The figure takes the charge
    of a cycle whole, so the up and down mismatch at zero lead outweighs the
    charge of a 0.1 ns lead. In lock the loop settles at the lead where the
    net charge is zero, and the gain about that point is what the loop
    sees. The same samples meet phase_margin_mismatch (model, with each
    sample's measured pump currents) and ref_spur_mismatch, so the pumps are
    not changed. The own row pump_charge is judged at the corners only.

## 3 CP3 and bias

1. **NMOS output conductance.** The kit NMOS loses about 35 %/V in weak
   inversion even at L = 10 um, so the first DAC was 44 % and 17 % off. NMOS
   mirrors are cascoded.
2. **Down units at 125 C.** A 1u/10u unit had 50 mV of gate drive at ss and
   125 C, and its diode left saturation (19 % high). The units are 0.15u/100u.
3. **Width effect.** One 24 um device carried 9 nA where 25 devices of 1 um
   carried 40 nA. Ratios are set only by m of equal units.
4. **Rail-dump leakage.** Rail dumps leaked 0.5 nA a bit at ss and 125 C (INL
   0.87 LSB). The up side returns to reverse-biased followers and the down
   side dumps through L = 2 um PMOS.
5. **Bias start-up stall.** The start-up sensed the node that its kick raises
   and stalled for 1 us. It senses the M1 gate (0.43 us).
6. **Self-biased Vgs reference bent.** A Vgs/R loop on its own current fell by
   2.2e-3 /K at -40 C and 3.6e-3 /K at 125 C (tt), because a falling Vgs
   lowers its own current. Run at a copy of the PTAT current it falls by
   2.2e-3 /K within 0.1e-3 /K, and a zero-TC blend of the two cores stays
   within 0.5 % from -40 to 125 C.
7. **Longer output units.** 1u/4u units cut ibias_vco's supply rise from 0.85
   to 0.6 % (ss) but doubled the start-up, and the run at tt stopped on a
   singular matrix. The units stay 1u/2u.
8. **Oscillator's share of the bias.** With 5 PTAT and 35 CTAT units (10.3 uA
   at tt) the top at ss was 670 MHz. 5 + 38 units raised the current without
   more PTAT share, and vco_drift_pct at ss rose from 3.18 to 4.52, because a
   larger fixed current leaves the tuning current a smaller share. 6 +
   37 units (11.1 uA at tt) is kept, at 2.32, 3.47 and 1.16 at tt, ss and ff
   (bias, vco and band_hold steps, standalone).
9. **CP3 followed the beta multiplier.** Its unit current moved +21 % at ss
   and -10 % at ff. A switched-capacitor reference (C x vdd x fref) sets it
   within -0.4 % (ff), -0.7 % (tt) and +1.6 % (ss) of the target (cp3 step).
10. **Integrator runaway.** With the integrating capacitor from the
    amplifier's output to the summing node, the mirror lifted both plates
    together and the loop ran to the rail (cp3 explore run, tt). The summing
    node has its own 2.9 pF, and the amplifier drives an RC filter.
11. **Reference ringing.** A loop at 4.5 MHz against the 25 MHz sampling rang
    at 2 MHz and had not settled in 2 us (tt). Near 1 MHz it settles in 1 us.
12. **Transfer switch.** An NMOS alone left the MIM 47 mV short at ss and
    125 C, and the reference read 6 % low. A transmission gate fills it.
13. **DAC table in a transient.** The nanoamp nodes take hundreds of
    nanoseconds to settle, so a transient sweep of 64 codes in 20 ns windows
    read garbage. The table is swept in DC with the reference held at its
    running levels, within 0.003 % of the running DAC.
14. **Kick at each turn (open).** A change of direction moves the idle sum
    node by about 0.2 V and kicks the 7 pF gate lines through the units'
    overlap capacitance. The DAC reads 1.4 to 2.1 % off 240 ns after a turn.
15. **Dead force string.** Once the filter made its own levels (section 2,
    note 11), the bias block's string fed nothing, drew about 6 uA and floated
    with en low, so the bias bench's start-up at tt stopped on a singular
    matrix inside it. The string was removed, and the bias power fell from
    33.68 to 27.80 uW at ss (bias step, standalone).
16. **Table check on the mismatch samples.** In a clean-clone CI run every
    mismatch sample stopped in the cp3 step, the held table 1.4 to 4.4 % from
    the running DAC. The table's and the reference's decks are two different
    draws, so on a sample the check is printed only.

## 4 Divider and output buffer

1. **OR extension.** A plain OR on the third cell's modulus input made the
   first cycle after a switch to 16 to 31 short. The last cell is parked.
2. **p read by the cells.** Cell 0 read p about one ck cycle after its m rose,
   racing the logic. p is registered on m2's rising edge.
3. **Slow-corner speed.** The first sizing failed at 850 MHz at ss (ratio 9
   gave 8). The critical path was upsized and cell 0's m flip-flop clocked
   late.
4. **p write placement.** The bench's writes planned from measured ck edges
   drifted past 1 ns after fdiv. They follow the source period.
5. **Gate closing at a random phase.** Cleared by clk_en itself, the
   flip-flops dropped the gating latch's enable at a random phase of ck,
   inside the 55 to 20 ps before the rising edge that the kit's cell needs
   settled. clk_en now passes both flip-flops, which only the oscillator's en
   clears while the ring is stopped. The gate runs showed no runt and a
   shortest pulse of 96.2, 95.4 and 97.4 % of a half period at tt, ss and ff.
6. **Record ending before the clock.** At ff the gate run's last open span ran
   0.9 periods past the last clock edge and counted a missing pulse. The
   record ends with the clock.
7. **Divider range.** The ratio sweep ran at 660 MHz only, below the fastest
   band that the calibration divides (912 MHz at ff). It runs at 1.05 times
   the top of the corner's table.
8. **Late write never taken.** Each ratio was written for two intervals and
   the second write changed nothing, so every change of p came 0.2 ns after
   fdiv (clean-clone CI run at tt). Each ratio is written once, with writes
   alternating between 0.2 and 0.85 ns.
9. **Write budget not simulated.** The logic is timed to settle div_p and
   CP3's controls within 2 ns of clk_div, but the ratio sweep wrote p no
   later than 0.85 ns after fdiv. The late write is now 2.0 ns, first in
   each chain so that it falls in intervals of 8, where the p register
   clocks soonest (6.4 input cycles after fdiv). Every ratio divided with a
   latency of one interval, with at least 5.77, 7.24 and 4.70 ns from the
   write to that clock at tt, ss and ff (clockpath bench under signoff sim,
   schematic). A scratch run at ff with the write at 6.6 ns missed four
   ratios, so the sweep catches a write past the clock.

## 5 Logic

1. **Yosys top.** slang picked the d_cosim wrapper as top, so synthesis passes
   `--top sscg_mod`.
2. **Lower-cased image path.** ngspice lower-cases the deck, quoted paths
   included, so the image in a corner folder with capitals could not be
   opened, and the logic's outputs stayed low after a mere warning. The image
   path is relative, and the bench fails on that warning.
3. **Reserved port name.** `force` is a SystemVerilog keyword, so the force
   select of `sscg_ctrl` is `vc_force[1:0]`.
4. **Local variable in a clocked block.** A band variable inside the
   sequencer's always_ff made slang warn of a missing asynchronous load value.
   The kept band is a continuous assignment.
5. **Reset test that reset nothing.** With rst_n given 0 in its declaration
   the flops saw no falling edge and 16 outputs stayed unknown (reset test,
   Icarus). The test drives rst_n from unknown to 0 after 1 ns.
6. **Writes lost in reset.** The bench's first writes of N came while the
   reset synchroniser held the logic, so N = 12 and 18 searched for 600 MHz
   (logic bench at tt, model). Writes start on the fourth cycle after reset.
7. **Divider ratio ahead of the logic.** At ratio 8 three fdiv edges fall in
   one reference cycle, and the bench's plant asked for a ratio not yet given,
   so the latest ratio stands in.
8. **Turn detection in the bench.** The per-cycle checks overwrote the
   previous status before the cases read it, so every spreading case failed
   (logic bench at tt, model). The bench keeps the two apart.
9. **Lost divided edges.** A case read a smoothed peak of +0.043 % in the
   whole bench and +0.003 % alone (tt, model). A test's edge player started on
   the wrong parity, and an edge in a cycle's last picosecond was recorded in
   the next. The player starts on the bench's parity, edges fall at most
   39.99 ns into a cycle, and every cycle checks that the logic saw each edge.
10. **Phase step when spreading stops.** The modulator clears where the phase
    it owes is at most half a period, up to 0.44 of a period at N = 13 and
    depth 47. Stopping before a top turn there lifted the smoothed clock
    0.058 % above N x fref, against the rule's 0.05 % (logic bench, model).
    With BLEED, set in sscg_ctrl, u runs 1/1024 off 1 until a whole period is
    paid, and the case reads +0.011 %.
11. **Placement window against the supply.** The force levels follow vdd, so
    x = -0.5 to 1.5 reached 0.38 V at 1.14 V, below the 0.4 V down to which
    the pumps are cascoded. The spread must lie within x = -1/4 to 5/4, a rule
    in sscg_cal_code that the model's placement is checked against in Icarus.
    It failed ff at N = 12 (logic bench, model) until section 1, note 11.
12. **Gate open while the clock settles.** Lock bounds the frequency only to
    1.6 %, and the gate opened with it. In the band-override case the clock
    stood 0.221 % above N x fref for 3 us after lock (logic bench, model, tt
    table scaled). The gate opens four windows (10.24 us) after lock, and
    every sweep and band-step case then reads at most +0.0019 %.
13. **Modulator multiply in clk_div.** The first flow run (clk_div at
    113.6 MHz) missed setup by 1.66 ns through depth x n x gain. The step is
    formed on the reference side from the held word.
14. **Ripple carries in the modulator.** The stage-1 sums then missed by 1.2
    to 2.8 ns, because abc ran with no delay target over the flattened block.
    The sums are carry-save and Kogge-Stone trees mapped with a 4 ns target.
15. **div_p after clk_div.** The routed logic missed setup by 0.68 ns at the
    slow corner on three div_p outputs (flow bench under `signoff sim` on
    commit 33146a9), 0.74 ns of it in the clock tree. While the modulator
    runs, div_p comes from a register loaded with n - 1 + y beside y, and the
    slack is 0.012 ns (`make logic` on commit e3f9524).
16. **Flow stages out of order under make -j.** In the clean-clone CI run of
    fcb3710 the flow stopped with "No rule to make target 2_1_floorplan.sdc",
    because CI's make -j3 jobserver reached the flow's own make through
    MAKEFLAGS. The flow script clears the jobserver flags (commit 1dcba18).

## 6 Loop

1. **First fitted oscillator.** u() of each ratio bit made its current jump
   and stopped the run with timestep too small, so the bits are summed as
   voltages. Its phase capacitor reached hundreds of volts, where reltol no
   longer resolves an edge, and d_osc took its place (note 13).
2. **Stops at detector events.** The settling runs stopped with timestep too
   small at every corner, because through a single-threshold bridge the
   logic's clock could flip between Newton iterations. The stops went away
   with the logic clocked by the fitted divider's event output, and the fitted
   runs keep gear, a 100 pA abstol, pivrel = 0.01 and a vntol of 1e-4, without
   which a settling run stopped at 0.25 us.
3. **Ring at its operating point.** With en high the operating point puts the
   ring at its unstable middle, so the loop did not oscillate. The ring is
   held off by .ic.
4. **Open-loop drift.** After 100 ns the ring's period still moved by 5 ps a
   cycle with vc steady. The ten cycles are compared with an open run.
5. **Ratio at start.** Before the logic's first event the bridges give 0, so
   the fitted divider divided by zero and its first edge came 10 ns early. It
   divides by N for the first 5 ns.
6. **Kit cells under signoff.** signoff's netlist holds only the cells of the
   listed blocks, so the benches' drivers were unknown. The benches include
   the kit's library.
7. **One logic image for two runs.** Runs side by side rebuilt one Icarus
   image while another loaded it. Each run builds its own.
8. **Full-chip operating point.** The full-chip operating point failed gmin
   and source stepping before a 10 us pseudo-transient found one, so runs of
   150 to 230 ns took 6 to over 40 minutes, at ff it failed, and loop_op at ss
   ran past its 30 minutes in CI. The runs start from a point taken by block
   (notes 9 and 10).
9. **uic and the devices' inner nodes.** ngspice refuses an .ic on a device's
   inner node, so under uic the inner nodes started at zero and their first
   charge pulled the bias lines (the ring at 488 MHz after 100 ns, tt). The
   runs start from the blocks' point held by .ic without uic, a point
   (loop_parts) that holds every block.
10. **Parts point at ff.** Joined in one deck, the blocks' point failed at ff,
    because the deck steps gmin and sources together while the divider needs
    source stepping and the detector gmin stepping. Each block takes its point
    with its ports held.
11. **Ten cycles' start and end.** At ff the ten cycles pulled vc down by
    29 mV, because the divider's first edge came before any reference edge and
    set dn. A short reference pulse at 3 ns clears the detector first
    (standalone runs). The late first edge at ff (27 ns) also let the fixed
    470 ns end cut the tenth cycle, and the end now follows the first
    reference edge by 11.5 periods.
12. **Correction gain 0.578 at ff.** The open run drifted 52 ps a cycle, so
    the real leads fell from 0.96 to 0.28 ns while the linear loop, started
    with no frequency offset, held them near 0.9 ns (ten cycles at ff,
    standalone). Replayed with the open run's offset and the bias block's
    2.24 uA the linear loop gives 0.997 (model on the schematic run). The
    linear loop now starts with that offset.
13. **d_osc stops at ff.** At ff the fitted runs stopped with timestep too
    small 3.3 to 4.1 ns after reference edges, the step cut to 3 to 4e-21 s
    (standalone loop bench). d_osc never wraps its phase, so after 1000 cycles
    its last place is 4.5e-21 s, and the edge it queues again at every call
    can land that far after the one just taken (read from ngspice's source).
    The fitted oscillator integrates its phase on its own node (ph), and the
    divided clock is a smooth function of ph and the ratios' sum.
14. **An analog edge into the logic.** Clocked from the fitted divider, or
    from a digital source with d_cosim in the run, the settling run still
    stopped at 415 and 470 ns at ss. The logic takes nothing from the analog
    circuit, so it runs alone (loop_logic) and is replayed. The fitted runs
    hold no XSPICE device, which had cut trtol to 1.
15. **Divided pulses passed over.** A 3.5 ns step passed over a 1 ns divided
    pulse at 248 ns at ss, and the loop slipped cycles. The fitted divider is
    high half a cycle.
16. **Detector set again after a reset.** At 135.0 ns in the settling run at
    tt the dn flip-flop set itself 2.4 ns after a reset with no new edge,
    because its inner nodes hold a few fC, under chgtol's floor. The detector
    starts reset, and the governor of note 23 keeps steps short.
17. **Trim runs too short.** The divider counts a whole ratio before its first
    edge (40 ns at tt), so 150 ns trim runs held three divided edges where
    four are read. They were lengthened, then cut to what the read edges need
    (note 27).
18. **cshunt.** Fitted runs stopped now and then at tiny inner nodes of kit
    cells, and cshunt at 0.1 fF ran them through (note 23 gives the real
    cause). It also put 0.1 fF on ph's 1 fF integrator, so the phase ran 10 %
    slow and the spread read 0.565 % at tt against 0.507 % without it
    (clean-clone CI run). The integrator's own capacitor is 0.9 fF.
19. **End of the replay.** The logic's last outputs were not replayed, so the
    divider stopped stepping while CP3 ramped, and the reader's lines crossed
    1.69 us before the bottom turn (bench stopped at tt). The logic runs 1 us
    past the spreading run, whose last 0.3 us is not read.
20. **Static phase error at ss.** The settling run at ss ended 278 ps off,
    over the 250 ps of lock_corners, against 112 ps before the stiffer force
    switches (section 7, note 3). A leak is returned only by
    Ip1 - Ip2 = 0.625 uA, so their 2.27 nA gave it. The filter went back to
    its earlier switches (section 7, note 8).
21. **Benches past their time limits.** With about 35 ngspice runs on 8 cores
    in CI, the blocks bench did not finish in its 30 minutes, and the logic
    bench's log ended mid-sweep with no failure count. Under that load a bench
    takes about four times its time alone, so the blocks and logic benches may
    take 100 minutes and the loop bench 115.
22. **Block steps out of order.** Once the oscillator took vmid from the pumps
    step, the loop bench, which ran them side by side, stopped at every
    corner. The pumps run first.
23. **Stops at divided edges.** signoff voided the loop bench at tt and ff in
    a clean-clone CI run, because segments had stopped with timestep too small
    and run again, and trtol 1 did not end the stops (CI run of
    commit 50bb39e). Every stop read began with a step of 0.1 to 4 ns across a
    divided edge, after which no shorter step converged down to 5e-21 s,
    likely because the kit's OSDI devices restart Newton from the last iterate
    (read in ngspice's OSDI loader, not proven by a run). A step governor
    fixes it, a node on 10 nF that peaks at every divided edge as
    1 / (1 + (t / 50 ps)^2) of the time t to it, whose truncation error cuts
    the steps to 15 to 25 ps across an edge. With 1 pF a 4 ns step still
    crossed an edge unseen. The fitted runs are single runs with no retries.
24. **Longer steps in the fitted runs.** Without the governor, or with it
    raised by 1 V, the spreading deck of the clean-clone CI run of fd60dbc
    stopped within 5 us (tt, standalone), and longer steps took 9.8 Newton
    iterations a point against 3.5. The fitted runs take about one CPU minute
    a simulated microsecond under CI's load, twice the plan's budget.
25. **Spread from the locked level, and the loop's G_m.** The divider path
    alone carries the triangle through the loop, so a dead CP3 still read
    0.523 %, inside spread_loop. The spreading run starts in lock, and
    loop_gain_match compares the descent's phase error with the linear loop's
    with CP3 dead. A modulator step moves a divided edge by 1.7 ns, more than
    the 1 ns that tells G_m of 0.7 from 1, so read raw the linear loop gave
    0.48, 0.66 and 1.51 for G_m of 0.7, 1 and 1.3 (model). With each edge
    moved back by the ratios' running sum less its mean it gives 0.691, 0.976
    and 1.282 (model).
26. **Trim runs without the pumps.** The architecture (section 6) has the
    trims take only the oscillator, bias and divider. That deck ran 0.52 %
    slow (598.28 against 601.42 MHz at tt), matched once the output buffer and
    its 0.5 pF were added, but then read the trims' gain 4.6 and 6.1 % low at
    tt and ff for a cause not found. The trims stay on the full chip.
27. **Trim runs cut to one period.** The trims read divided edges 1 to 3 and
    stop at 140 ns. One period halved their cost, but the two runs' periods
    drift apart after start-up, and the gain read 459.7 against 479.4 MHz/V at
    ff with lock_error_cycles_ps up from 24.1 to 52.4 ps (clean-clone CI runs
    of 7838d30 and fd60dbc). The trims keep two periods.
28. **Transistor runs in gear.** In gear the trims read the ring's gain as
    479.4 MHz/V at ff (clean-clone CI run of fd60dbc) where the tuning table's
    fit gives 417.8. In trap they read 394.9, 343.7 and 415.2 MHz/V at tt, ss
    and ff, within 3.4 % of the table, at about 0.6 of gear's CPU time
    (standalone). The trims, ten cycles and open run use trap.
29. **Block benches starved at niceness 19.** CI starts every bench at once
    and nices the runs off the loop's longest chain. At niceness 19 the block
    benches got almost no CPU while the loop ran, outbuf_gate_0 at tt passed
    the 1800 s limit that one ngspice run then had, and the verdict was
    SIGNOFF FAIL (clean-clone CI run of fb6b209). They run at niceness 10.
30. **Divider and buffer in the blocks bench.** signoff reruns a faulted row's
    bench at every corner, so the fault on gain_match reran the divider and
    output buffer, about 490 of the blocks bench's 1000 CPU seconds at tt
    (clean-clone CI run of 34c1528). Unlike the architecture (section 6), the
    two form a bench of their own, clockpath, with the same runs and rows.
31. **CI time against the budget.** The clean-clone CI run of b962569, with
    the transistor runs in trap, took 22 minutes and 163 CPU minutes against
    the plan's 230, its settling and spreading runs 542 to 576 and 754 to
    788 CPU s a corner. The run of 350b753 took 197 CPU minutes, high by about
    a quarter because other simulations shared the machine.
32. **Loop figures follow the machine's CPU.** The clean-clone CI runs of
    c5e2c0c and 49d989e give lock_corners 36.49 ps and correction_corners
    1.0245 at ff against the 22.51 ps and 1.0449 recorded from the run of
    1e583c6 in an earlier checkout, and 16 loop figures differ in all, each
    inside its limit. glibc picks the versions of its maths functions (exp,
    log and pow among them) by the CPU's features, and a test program of
    2 million values gave other results with FMA, AVX and AVX2 hidden from
    it. `signoff sim signoff/sscg.toml loop --corner ff_1v26_m40C` on
    e33bbdb with those hidden (GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,...)
    gives 34.75 ps and 1.0493 on the same machine, so the CPU's features
    alone move the loop figures; across these runs lock_corners moved by up
    to 14 ps and correction_corners by up to 0.025 at ff. The datasheet
    quotes the record of 1e583c6.
33. **Runs ended by the clock.** Each ngspice run had a limit of its own in
    seconds, 1800 s (6000 s for the fitted loop runs). In the clean-clone CI
    run of e33bbdb held to four cores (taskset), the niced tuning bench of
    the drawn oscillator passed it at every corner, as did the blocks bench
    at ss and tt and in three mismatch samples, while the loop benches took
    the cores; held to two cores, the tuning bench failed the same way. The
    runs now end at their own stop times, and a bench's minutes in the
    sign-off configuration, near CI's limit, are the only clock.

## 7 Corner crossings

The blocks and clockpath benches run outside CI at the crossings that the
specification's ranges allow, which are ss at -40 C, ff at 125 C and 1.14 V,
and tt with wcs and with bcs passives, and the loop bench at the first two.
`sweep/crossings.py` runs them under signoff on `sweep/sscg_sweep.toml`,
which adds the crossings as corners, on the extracted oscillator, and writes
`doc/results/crossings.csv`. On commit 36f485f the loop's settling run
finished at both, with lock errors of 11.3 and 36.7 ps, and every row but
lf_force_settle at ss, -40 C and 1.14 V (note 9) was met at the four
crossings. The first notes below come from an earlier driver of its own, on
the schematic oscillator.

1. **Figures of two crossings mixed.** The passive crossings ran in threads of
   one process under a redirect of stdout, which is process-wide, so tt_bcs
   could hold tt_wcs's figures. Each crossing runs in a process of its own.
2. **signoff's folder.** signoff refuses an --out folder holding files it did
   not write, so the script's logs made both signoff crossings fail. signoff
   writes into a folder of its own.
3. **Force at ss, -40 C and 1.14 V.** The lf_force run stopped with vc 6 mV
   short of hi 2 us after the step, because the hi nmos has 0.48 V of gate
   drive there. A 32 um pmos, doubled nmos and 148 ohm string units settled it
   in 0.92 us, but the pmos drain then leaked 2.27 nA at ss and 125 C against
   0.27 nA (lf_ac, standalone), too much (note 8). The row lf_force_settle
   holds the slowest step under 1 us at the locked corners.
4. **Two figures of one name.** The lf bench's new figure was first named
   force_settle_us, which the model step already prints, so one row would have
   judged both. It is lf_settle_us.
5. **CP3's reference at ff, 125 C and 1.14 V.** The cp3 step stopped with the
   reference moving 3.51 % in its last cycle. The bench started MM's gate
   0.48 V below vdd where it settles 0.37 V below, so the loop started at 2.5
   times its current and rang, with 43 degrees of margin. The run starts MM's
   gate from a DC sweep of MM (cp3_guess), and Cc is 6 pF (53 degrees).
6. **CP3's down side at ff, 125 C and 1.14 V.** cp3_tracking_pct read +14.9 %
   against the row's 5 %. With nbias at 0.096 V the cascode diode MNCT had
   10 mV across it, so the units' drains sat 57 mV above its own and carried
   17 % more. 24 units in the cascode diode for 18 in the mirror, with
   0.15u/28u cascodes and 0.5u/20u PMOS units, read +4.6 % (cp3 step alone at
   that corner). 0.5u/32u cascodes read +5.3 % but -4.5 % of turn error at tt.
7. **Bias currents at tt with bcs passives.** ibias_cp_pvt_pct read 20.3 %
   and iref3_pvt_pct 18.3 %, over the rows' 15 % (blocks bench at the
   crossing, and again on the extracted oscillator). Every output follows 1/R
   of rppd (-10 and +10 % at bcs and wcs), and the box spanned -9.8 to
   +20.3 % for ibias_cp and -10.8 to +18.3 % for iref3 from tt_wcs to tt_bcs,
   about 30 % wide but centred 5 % high, so no whole count of units met 15 %
   at both ends. The output units of ibias_cp and iref3 are now drawn 6 and
   4 % long (2.12 and 2.08 um), which lowers both by about 5 and 3.5 % and
   leaves ibias_vco alone. The bias step alone read 14.4 and 13.8 % for
   ibias_cp and 14.0 and 14.1 % for iref3 at tt_wcs and tt_bcs, and at most
   7.1 % at the locked corners (sscg_bench.py blocks --only bias, schematic).
8. **Stiffer force switches undone.** The switches of note 3 held the loop
   278 ps off at ss (section 6, note 20), so the filter went back to its
   earlier switches, and the slowest step at the locked ss corner took 1.25 us
   again.
9. **Force switches, third attempt (open).** The hi pmos leaks along its
   drain's gate edge in proportion to width, and the nmos drains leak out of
   vx by tunnelling to their gates. The kept switch is a 6 um pmos whose well
   is switched to fhi while hi is forced and otherwise to fpark. At ss, -40 C
   and 1.14 V its slowest step still takes 1.37 us (blocks bench under signoff
   with --at, and again at the crossing on the extracted oscillator). An 8 um
   pmos took 1.25 us there but leaked 0.52 nA at ff, 125 C and 1.14 V, over
   the 0.5 nA of lf_released_leak (lf_ac and lf_force alone), and with its
   well tied to fhi it leaked 66 nA there. These and the 32 um pmos of note 3
   are the three recorded attempts. The hi level at 7/12 of vdd leaves either switch
   device little gate drive when cold at 1.14 V, and the width that settles
   the step in 1 us leaks past 0.5 nA when hot, so a plain switch cannot hold
   both; a bootstrapped gate or a longer force time would be needed.

## 8 Model

1. **Force levels behind 48 kohm.** From the bias block's 48 to 49 kohm taps a
   forced 0.1 V step took 30 us to settle to 1 mV at tt where the sequencer
   allows 1 us, so the calibration counted while vc moved. The model gave CP3
   code 63 at N = 24 at tt and ss (G_m 2.42 and 1.66) and no lock at N = 12 at
   tt and ff (model, blocks runs at each corner). With the filter's own levels
   (section 2, note 11) it gives G_m of 0.994 and 1.041 at tt and ss.
2. **Held band lost in the pair count.** The pair count compared a held band
   with itself and could keep its neighbour, so the bottom-edge case at N = 24
   placed x at -0.08 where -0.45 was meant (model tests). A held band is kept.
3. **Spreading runs chained.** The toggle case continued the loop that the
   spread run had left, with a fresh modulator at its top turn. Each spreading
   run starts from a copy of the lock.
4. **Stop without the bleed.** The model's modulator lacked BLEED (section 5,
   note 10) and still cleared up to half a VCO period at the stop. It bleeds
   as sscg_ctrl sets it, checked bit for bit against sscg_mod.
5. **Toggle case read the lock.** toggle_peak_pct read 0.083 % at tt from the
   first cycles after lock, where the loop still settled. Read from the gate's
   opening (section 5, note 12) it gives 0.0038 % (model, tt).
6. **G_m against the count and the supply.** The plan's budget of 12 % holds
   neither the count's 5 % at N = 12 nor the supply's 10 %. With D two counts
   off and the supply moved end to end, G_m reads 1.161 at tt and 1.193 at ss
   (model, blocks bench steps), so the count was kept. At ff bias_op stopped
   on a singular matrix at xcp3.xref.v2, so there are none at ff.

