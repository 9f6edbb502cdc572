<!-- ---------------------------------------------------------------------------
  design_notes.md: design failures, their causes and fixes
---------------------------------------------------------------------------- -->
# point-spread design notes

Each note records a failure met while the first loop was built, its cause and
its fix. Figures are from schematic runs at the corner named.

## 1 Oscillator

1. **Tuning squeezed at high vc.** The tuning transistor first drew its current
   straight from the PMOS starve diode, went into triode with vbp near 0.4 V and
   cut Kvco/f to 0.38 /V at tt. It now has its own diode, mirrored into the vbn
   diode, and vbp is taken from vbn.
2. **Lightly starved ring.** With the first sizing the starve devices sat mostly
   in triode and frequency rose only as current to the power 0.65, so Kvco/f
   spread from 0.45 (ss) to 0.85 (ff). The inverters were rebalanced against the
   starve ratios (X 8/16 um, starve 4.5x and 2.25x).
3. **Slow V2I settling.** About 1.1 pF of starve gates on a 56 uA diode gave a
   1.2 ns pole on vbp and 10 ns of start-up. The vbp branch was doubled and the
   tuning diode moved to 0.26 um.
4. **en switch in the degeneration.** The enable switch in series with the
   tuning resistor added 6 to 8 % resistance that moved with vc. It was moved to
   the drain side.
5. **Top margin at ss.** The first sizing reached 666 MHz at ss. Starve widths
   went up 12.5 % (698 MHz), and the tuning resistor from 46 to 50 um to hold
   Kvco/f near 0.7 /V at tt.
6. **Full divider as the bench load.** With the TSPC divider in the tuning
   deck the operating point failed, and a supply ramp made the bench 5.6 times
   slower. ckp and ckn are loaded with copies of the divider's and buffer's
   input stages, which moved the frequency by 0.3 % at most.
7. **Bench time.** 50 steps a cycle over five-cycle windows took 250 s at tt.
   Windows now follow the previous band's period, hold four cycles after 3 ns,
   at 30 steps a cycle (within 0.4 % of a 100-step run on bands 0 and 1 at ff).

## 2 Detector, pumps and filter

1. **Gate-switched cascodes.** Switching the cascode gates took over 1 ns to
   reach full current and lost 25 to 33 % of the charge at a 1 ns lead. The
   pumps now steer with switch pairs at the cascode drains into a dummy held at
   vc.
2. **Enable by cutting the bias.** 5 to 18 nA still reached vc at ss 125 C
   through the low-Vt sources. en now gates the switch drives.
3. **Follower offset.** The kit NMOS at L = 2 um has an intrinsic gain near 33,
   so the first 5-transistor follower had a 9 to 10 mV offset and put 0.12 fC a
   cycle on each node. A two-stage follower at matched current density holds it
   under 0.5 mV.
4. **Charge offsets times four.** The dual-path filter integrates only
   Ip1 - Ip2, so 0.127 fC of same-sign charge a cycle gave about 200 ps of
   static phase offset. The follower fix, equal switch widths and
   make-before-break drives tuned per pair removed it at vc = 0.6 V.
5. **Follower overshoot.** An L = 2 um output device loaded the first stage with
   0.55 pF and overshot 24 %. L = 0.5 um brought it to 6 %.
6. **C2 of 15 pF.** Two 7.5 pF cells were an arithmetic slip. The unit is now a
   6 pF MIM cell, 20 for C1 and 2 for C2.
7. **Slow force.** A shared force bus with small gates did not settle in 2 us
   at ss. Each level now has its own switch, mostly NMOS (0.8 us at ss).
8. **Released leakage.** A 4 um PMOS leaked 0.29 nA at 125 C whatever its
   length, because the drain junction leaks. Only the hi level has a PMOS.
9. **Wide single-finger PMOS.** A 40u/2u single-finger PMOS needs more Vsg than
   a 10u/2u one in the kit model, so fingers are kept at 4 um or less.
10. **Operating point at ff -40 C.** The filter's AC deck warned of a singular
    matrix. A .nodeset on the decoder nodes fixed it.
11. **Detector's state at power-up.** In mismatch sample 4 at tt (signoff run
    of the CI) the detector bench stopped: up was already high at the
    operating point, so its first window held no rising edge. The flip-flops
    may start in either state, so the bench no longer reads its leading
    settling cycle at all; sample 4 then read K1 0.747 and a 496 ps reset
    (standalone rerun on that sample's header, schematic).

## 3 CP3 and bias

1. **NMOS output conductance.** The kit NMOS loses about 35 %/V in weak
   inversion even at L = 10 um, so the first DAC was 44 % and 17 % off. Every
   NMOS mirror is now cascoded from stacked diodes.
2. **Down units at 125 C.** A 1u/10u unit had 50 mV of gate drive at ss 125 C
   and its diode left saturation (19 % high). The units are 0.15u/100u.
3. **Width effect.** One 24 um device carried 9 nA where 25 devices of 1 um
   carried 40 nA, so mirror ratios are set by m of equal units only.
4. **DC sweep convergence.** Nanoamp nodes behind strong switches made every
   code step fall back to gmin stepping (55 s a sweep). PMOS dumps on the down
   side, gminfactor and fewer window points brought it to 6 to 8 s.
5. **Rail-dump leakage.** Rail dumps leaked 0.5 nA a bit at ss 125 C (INL
   0.87 LSB). The up side returned to reverse-biased followers, and the down
   side dumps are L = 2 um PMOS.
6. **Bias start-up stall.** The start-up sense watched the node the kick
   raises and stalled for 1 us. It now senses the M1 gate (0.43 us).

## 4 Divider and output buffer

1. **OR extension.** A plain OR on the third cell's modulus input made the
   first cycle after a switch to 16 to 31 short. The last cell is parked
   instead.
2. **p read by the cells.** Cell 0 read p about one ck cycle after its m rose,
   racing the logic's change. p is now registered on the rising edge of m2,
   which gives a latency of one cycle.
3. **Slow-corner speed.** The first sizing failed at 850 MHz at ss (ratio 9
   gave 8). The critical path was upsized and cell 0's m flip-flop clocked on a
   delayed clock (1.0 GHz at ss).
4. **Operating point of dynamic nodes.** It took 13 s, so divider benches start
   with uic, and the divider's clock is a squared sine to avoid PULSE corners.
5. **p write placement.** Writes planned from measured ck edges drifted past
   1 ns after fdiv. They now follow the source period.

## 5 Modulation logic

1. **Yosys top.** slang picked the d_cosim wrapper as top; synthesis passes
   `--top sscg_mod`.
2. **Lower-cased image path.** ngspice lower-cases the deck, quoted paths
   included, so the image at a corner folder with capitals could not be
   opened. ngspice only warned and the logic's outputs stayed low. The image is
   named relative to the run folder, and the bench fails on that warning.
3. **Constant multiply.** The step's constant multiply mapped to 1548 cells;
   signed digits save about 280 cells.
4. **Stopping the modulator at once** left up to one oscillator period of
   phase. It is cleared on a cycle where the phase left is at most half a
   period.

## 6 Loop

1. **Step functions in the fitted divider.** u() of each bit made the
   oscillator's current jump and stopped the run with timestep too small. The
   bridges' levels are exact, so the bits are summed as voltages.
2. **trtol cut by the co-simulation.** Any XSPICE device cuts trtol to 1 for
   the whole circuit, which doubled the time points. `set xtrtol=7` keeps it.
3. **Phase node growing without bound.** The first fitted oscillator
   integrated its phase on a capacitor, which reached hundreds of volts, where
   reltol no longer resolves an edge. It is now XSPICE's d_osc driven by
   f(vc) over the ratio, with the divider's delay and pulse width.
4. **Timestep too small at detector events.** The settling runs stopped at
   points between 0.05 and 9 us, at every corner, with trap or gear, abstol up
   to 1 nA, gmin 0.1 nS, itl4 100, backward Euler, KLU or a MIM in one piece.
   A plain 18 kohm resistor in place of the kit's rppd and pivrel = 0.01 moved
   the stops later. The stops went away (10 us at tt) once the logic was
   clocked by the fitted divider's event output: through a bridge with a
   single threshold the clock could flip between Newton iterations. The
   settling and spreading runs keep R1 as a plain resistor at the value the
   lf bench measures, gear, an abstol of 100 pA (0.2 % of the smallest CP3
   current in use) and pivrel = 0.01, and run again with a smaller step limit
   if ngspice still stops. The ten transistor cycles keep the kit's rppd.
   pivrel = 0.01 made the full-chip operating point ignore its initial
   conditions, so those decks do without it.
5. **Ring at its operating point.** With en high the operating point puts the
   ring at its unstable middle and the transistor loop did not oscillate. The
   loop decks set the ring's off state as initial conditions.
6. **Open-loop drift.** In the trim runs the oscillator's period still moved
   by 5 ps a cycle after 100 ns, with vc steady to 0.1 uV. The ten cycles run
   beside an open run from the same start with the pumps off, and are
   compared with its edges plus the linear loop's correction, so the drift
   does not count as a lock error.
7. **Ratio at start.** Before the logic's first event the bridges give 0 and
   then half the supply, so the fitted divider first divided by zero, then by
   15.5, and the first edge came 10 ns early. It divides by N for the first
   5 ns.
8. **Kit cells under signoff.** signoff's netlist holds only the cells that the
   listed blocks use, so the benches' own drivers (sg13g2_buf_2 and others)
   were unknown. The benches include the kit's cell library after the netlist.
9. **One logic image for runs side by side.** The two trim runs, and the ten
   cycles beside their open run, rebuilt one Icarus image while the other run
   could be loading it. Each run now builds its own.
10. **Run time.** The settling run costs about a minute of CPU a microsecond,
   because the PSP model takes about 10 us a device evaluation and switching
   events need 7 Newton iterations a point. The 40 us of settling and the
   spread period run side by side, beside the trim runs and the ten cycles.
   In the first signoff run at tt the settling run took 33 minutes.
11. **Full-chip operating point.** The full-chip runs took from 6 to over 40
   minutes for 150 to 230 ns. Their operating point failed gmin and source
   stepping before the transient operating point (10 us of pseudo-transient)
   found one, and it was solved again as the logic's first events arrived: a
   killed 150 ns trim run at tt had spent 20 CPU minutes in three operating
   points without one accepted time point. At ff (-40 C) the transient
   operating point failed, so the loop bench stopped there. Skipping the
   stepping (optran 0 0 0) failed at tt and ff. The beta multiplier looks
   like the cause (its zero-current state; not shown directly): with only
   the bias block's node voltages as .nodeset, source stepping succeeds at ff.
   The bias bench now writes every node of its operating point, one short
   full-chip run (loop_op) solves the operating point from those, and every
   transistor run takes all of loop_op's node voltages (less those it sets by
   .ic) as .nodeset. Their operating points then converge on the first
   iteration, and a 150 ns trim run took 5 minutes at tt and ff with 13 runs
   sharing 8 cores (standalone runs, schematic).
12. **Loop bench and samples.** The loop bench ran the divider's ratio sweep
   and the output buffer's load run, which the blocks bench at the same corner
   also runs, and which the loop does not use. It now runs only the block runs
   it is fitted to (bias, pumps, CP3, the tuning table and the divider's
   timing), and a mismatch sample of the blocks bench runs the bias, pumps and
   CP3 only, where the specification's mismatch rows bear.
13. **Detector state at the start of the ten cycles.** At ff the first ten
   cycles pulled vc down by 29 mV while fdiv lagged. The divider's first
   output edge comes within a nanosecond of power-up, before any reference
   edge, and sets the detector's dn. Each reference edge then reset the
   detector, and the fdiv edge 1 ns later set dn again for the rest of the
   cycle: the detector read a lead of 39 ns. At tt the reset pulse was still
   on when that fdiv edge came and swallowed it, so the start was right by
   luck. The cycle decks now give one short reference pulse at 3 ns, which
   clears the detector before the first divided edge. With it the ten cycles
   gave correction_gain 0.965 at tt and 0.578 at ff (standalone runs,
   schematic).
14. **Ten cycles' end.** The ring's first divided edge comes at 14 ns at tt and
   at 27 ns at ff, so the fixed 470 ns end cut the tenth cycle at ff. The end
   follows the start now: the first reference edge plus 11.5 periods.
15. **Fitted runs at ff.** In a standalone loop bench at ff the settling run
   passed on its third step limit, and the spreading run stopped with
   timestep too small on all three (at 12.8 and 34.2 us among them). Each
   stop whose time was read lay 3.3 to 4.1 ns after a reference edge, where
   the fitted divider's output falls. The step had been cut to 3 to 4e-21 s,
   about one unit of the last place of a double at those times. XSPICE's
   d_osc (read in ngspice's source, not run apart) recomputes the time of its
   next edge from the control input at every analog call and queues it again,
   and takes the edge only where that time equals the event time exactly; a
   control input that moves between calls can queue the edge again less than
   one unit of time ahead, which would fit these stops. This was not tested
   and the cause is not settled. Not solved: lock_corners, correction_corners and spread_loop
   stay pending at ff.
16. **Full-chip operating point at ss.** In the CI's signoff run the loop_op run
   at ss (125 C) ran past its 30 minutes. Runs of its deck alone showed why:
   gmin and source stepping fail in about 3 minutes, the 10 us
   pseudo-transient that follows had not ended after 19 minutes, and with
   the co-simulation in the deck ngspice solves the operating point again
   each time the logic's outputs first become known (three solutions seen).
   Tried, none enough: output bridges that give the logic's reset levels
   before its first event (kept, it removes the change in levels); a 200 ns
   pseudo-transient in 1 ns steps, which found a point at tt and ss in about
   3 minutes but failed at ff, and whose end was not close enough to the
   operating point for the later runs to converge from it at tt or ss; the
   logic held by sources in the loop_op run. loop_op now stops after 15
   minutes, so at ss the loop bench stops there, and lock_corners,
   correction_corners and spread_loop stay pending at ss too.
