<!-- ---------------------------------------------------------------------------
  README.md: point-spread spread-spectrum clock generator
---------------------------------------------------------------------------- -->
# point-spread

point-spread is a spread-spectrum clock generator IP for the core clock of a
system on chip, in IHP SG13G2 1.2 V CMOS. From a 25 MHz reference it makes one
clock of 300 to 600 MHz (N = 12 to 24) with a 0.5 % triangular down-spread at
31.25 kHz. The spread is applied by two-point modulation: an extended-range
MASH-1-1 modulator steps the divider, and a slicer with the charge pump CP3
ramps the control voltage on the filter's integrating capacitors, so a loop of
about 100 kHz passes the whole triangle and still filters the modulator's
noise. A sequencer finds the band, calibrates CP3 against the oscillator's
gain, places the control voltage and gates the output until the loop locks.

## 1 Block diagram

```
           +------+  up/dn  +-----------+  vc   +---------------------+  ckp  +--------+
 ref ----->| pfd  |-------->|   cp12    |------>| vco: V2I, 2-stage   |------>| outbuf |--> clk_out (0.5 pF)
 25 MHz    +------+         +-----------+   |   | ring, 5-bit C bank  |   |   | gated  |
              ^                  +------+   |   +---------------------+   |   +--------+
              |          cp3_up->| cp3  |-->|  lf: R1 C1 C2, force string |       ^ clk_en
              | fdiv             +------+                                 |
              |     +---------------------------+                        |
              +-----| mmd, TSPC 2/3 cells, 8-31 |<-----------------------+
                    +---------------------------+
                         ^ div_p[4:0]      | fdiv
              +----------+-----------------v-------------+
              | sscg_ctrl: sequencer, band search,        |
              | calibration, lock detect, registers,      |
              | sscg_mod (triangle, slicer, MASH-1-1)     |
              +-------------------------------------------+
   bias (PTAT + CTAT) feeds cp12, cp3's reference and the V2I
```

## 2 Results

The table below gives every row of the specification and of the project's
own configuration, at the typical corner and at the corner nearest its
limit, with the source of each figure. Every figure but jitter comes from one
clean-clone CI run (`bash .ci/run` with an empty HOME, commit 350b753,
verdict SIGNOFF OPEN, exit 0, after 26 minutes on 8 cores): the blocks and
clockpath benches at tt_1v20_27C, ss_1v14_125C and ff_1v26_m40C, every block
fed by the bias block, five fixed-seed mismatch samples at the typical
corner, the loop bench at the three corners and the logic bench. Every bench
simulates the drawn oscillator from its extraction (capacitance only, with
the fingers merged) and the other blocks from their schematics; signoff's
own table calls such a mix schematic, and the Source column names the
extracted oscillator where a figure depends on it. Model figures come from
the phase-domain model fitted to the block runs of the same bench at the
same corner. The jitter estimate comes from `signoff sim signoff/sscg.toml
blocks --corner tt_1v20_27C` on commit a84a066, which added it. Rows with no
figure are not built yet and are listed in `signoff/pending`.

| Row | Figure | tt | Nearest the limit | Limit | Source |
|---|---|---|---|---|---|
| range_low | vco_low_mhz | 216.5 | 264.7 (ff) | 298.5 max MHz | extracted oscillator |
| range_high | vco_high_mhz | 789.9 | 670.7 (ss) | 600 min MHz | extracted oscillator |
| band_overlap | band_overlap_pct | 80.26 | 73.97 (ss) | 10 min % | extracted oscillator |
| spread | spread_pp_pct | 0.505 | 0.5075 (ss) | 0.45 to 0.55 % | model (oscillator from its extraction) |
| spread_top | spread_top_pct | 0.003797 | 0.004974 (ss) | 0.05 max % | model (oscillator from its extraction) |
| gain_match | gain_match | 0.9857 | 0.978 (ss) | 0.7 to 1.3  | model (oscillator from its extraction) |
| emission_reduction | emission_reduction_db | 12.8 | 12.77 (ff) | 9 min dB | model (oscillator from its extraction) |
| emission_reduction_stretch | emission_reduction_db | 12.8 | 12.77 (ff) | 11 min dB | model (oscillator from its extraction) |
| phase_margin | phase_margin_deg | 72.57 | 71.33 (ff) | 55 min deg | model (oscillator from its extraction) |
| cold_lock | cold_lock_us | 82.04 | 82.04 (tt) | 150 max us | model (oscillator from its extraction) |
| jitter | jitter_rms_ps | 3.168 | 3.168 (tt) | 7 max ps | estimate: impulse sensitivity and .noise of the extracted oscillator, shaped by the loop (model) |
| ref_spur | ref_spur_dbc | -90.85 | -90.85 (tt) | -30 max dBc | schematic, gain of the extracted oscillator |
| ref_spur_stretch | ref_spur_dbc | -90.85 | -90.85 (tt) | -35 max dBc | schematic, gain of the extracted oscillator |
| ref_spur_mismatch | ref_spur_dbc |  | -60.11 (sample 4) | -30 max dBc | schematic, gain of the extracted oscillator |
| phase_margin_mismatch | phase_margin_deg |  | 71.72 (sample 2) | 55 min deg | model (oscillator from its extraction) |
| spread_mismatch | spread_pp_pct |  | 0.5081 (sample 5) | 0.45 to 0.55 % | model (oscillator from its extraction) |
| lock_typical | lock_error_ps | 29.63 | 29.63 (tt) | 250 max ps | schematic with the extracted oscillator, larger of the fitted settling run and the ten transistor cycles |
| lock_corners | lock_error_ps | 29.63 | 75.41 (ss) | 250 max ps | schematic with the extracted oscillator, larger of the fitted settling run and the ten transistor cycles |
| correction_typical | correction_gain | 1.056 | 1.056 (tt) | 0.5 to 2.0  | schematic with the extracted oscillator, full transistor deck |
| correction_corners | correction_gain | 1.056 | 1.048 (ff) | 0.5 to 2.0  | schematic with the extracted oscillator, full transistor deck |
| spread_loop | spread_pp_pct | 0.5032 | 0.5038 (ss) | 0.45 to 0.55 % | schematic with the extracted oscillator, fitted run |
| power | power_mw | 2.57 | 2.57 (tt) | 10 max mW | schematic with the extracted oscillator, full transistor deck |
| model_agreement | model_error_pct | 2.746 | 3.391 (ss) | 20 max % | model against the fitted settling run (schematic, oscillator fitted to its extraction) |
| logic_bench | failures | 0 | 0 (tt) | 0 max  | RTL, Icarus (no corner) |
| reset_test | unknown_outputs | 0 | 0 (tt) | 0 max  | RTL, Icarus (no corner) |
| setup_slack | setup_slack_ns | 0.012 | 0.012 (no corner) | 0 min ns | flow (routed, slow corner), make logic on e3f9524 |
| hold_slack | hold_slack_ns | 0.0548 | 0.0548 (no corner) | 0 min ns | flow (routed, fast corner), make logic on e3f9524 |
| route_violations | route_violations | 0 | 0 (no corner) | 0 max  | flow (routed), make logic on e3f9524 |
| band_drift | vco_drift_pct | 1.946 | 3.757 (ss) | 5.5 max % | extracted oscillator |
| band_hold_low | band_hold_vc_min_v | 0.5046 | 0.4987 (ss) | 0.4 min V | extracted oscillator |
| band_hold_high | band_hold_vc_max_v | 0.6568 | 0.6892 (ss) | 0.8 max V | extracted oscillator |
| bias_cp_box | ibias_cp_pvt_pct | 4.197 | 9.057 (ff) | 15 max % | schematic |
| bias_iref3_box | iref3_pvt_pct | 2.383 | 6.687 (ff) | 15 max % | schematic |
| pump_charge | pump_charge_ratio_min | 1.001 | 0.9975 (ff) | 0.8 min  | schematic |
| correction_tight | correction_gain | 1.056 | 1.063 (ss) | 0.8 to 1.25  | schematic with the extracted oscillator, full transistor deck |
| cp3_tracking | cp3_tracking_pct | -1.357 | -1.357 (tt) | -5 to 5 % | schematic |
| outbuf_rise | outbuf_rise_ps | 150.5 | 211.8 (ss) | 333 max ps | schematic |
| outbuf_fall | outbuf_fall_ps | 134.5 | 197.8 (ss) | 333 max ps | schematic |
| outbuf_gate_pulse | outbuf_min_pulse_pct | 96.32 | 95.47 (ss) | 90 min % | schematic |
| outbuf_gate_closed | outbuf_closed_peak_pct | 6.624e-06 | 0.003314 (ss) | 10 max % | schematic |
| outbuf_gate_open | outbuf_missing_pulses | 0 | 0 (tt) | 0 max  | schematic |
| outbuf_gate_runts | outbuf_runt_pulses | 0 | 0 (tt) | 0 max  | schematic |
| outbuf_gate_phases | outbuf_phase_gap_ps | 2 | 2 (tt) | 2.5 max ps | schematic |
| mmd_ratios | mmd_ratio_errors | 0 | 0 (tt) | 0 max  | schematic, at 1.05 x the extracted oscillator's top |
| mmd_latency | mmd_latency_cycles | 1 | 1 (tt) | 1 to 1  | schematic, at 1.05 x the extracted oscillator's top |
| lf_force_settle | lf_settle_us | 0.51 | 0.6989 (ss) | 1.0 max us | schematic |
| lf_released_leak | lf_leak_na | 0.01735 | 0.2601 (ss) | 0.5 max nA | schematic |
| loop_gain_match | loop_gain_match | 0.9554 | 0.9522 (ff) | 0.7 to 1.3  | model against the fitted spreading run (schematic, oscillator fitted to its extraction) |

The loop bench's figures at each corner are given below. Its settling run
(20 us from a 2 ns phase step, spreading off) and spreading run (25 us from
lock, spreading enabled after 1 us, through the first descent and the
bottom turn) are fitted runs: a fitted oscillator and divider around the
transistor detector, pumps, CP3, filter and bias. Its ten cycles and open
run are the full transistor deck at 600 MHz, in trap as the oscillator's
own tuning runs. lock_error_ps is the larger of
the settling run's largest phase error over its last ten cycles and the ten
cycles' departure from the open run plus the linear loop's correction.
correction_gain and power_mw come from the ten cycles, spread_pp_pct,
loop_spread_top_pct and loop_gain_match from the spreading run, and
model_error_pct from the settling run against the linear loop (model). The
CPU times are those of the two fitted runs, and the wall time is the loop
bench's, blocks included, with the three corners and CI's other jobs sharing
the 8 cores.

| Corner | Lock error, settling (ps) | Departure, ten cycles (ps) | correction_gain | spread_pp_pct | Spread top (%) | loop_gain_match | power_mw | model_error_pct | Settling CPU (s) | Spreading CPU (s) | Loop bench wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 19.9 | 29.6 | 1.056 | 0.5032 | -0.0007 | 0.955 | 2.57 | 2.75 | 653 | 884 | 24 |
| ss_1v14_125C | 75.4 | 15.3 | 1.063 | 0.5038 | -0.0004 | 0.963 | 2.01 | 3.39 | 642 | 890 | 24 |
| ff_1v26_m40C | 2.2 | 51.4 | 1.048 | 0.5018 | -0.0004 | 0.952 | 3.26 | 2.41 | 679 | 893 | 24 |

The CPU and wall times of that run are high by about a quarter, because
other simulations shared the machine with it (design notes, section 6,
note 31).

The oscillator with its band bank is drawn by `layout/vco.py` in 189.2 by
63.6 um (12040 um2), and `signoff/vco.toml` checks it alone: DRC, LVS
against `circuits/vco.spice`, extraction of capacitance only, and the whole
tuning table at each corner on the extracted netlist, with Magic's parallel
fingers merged into devices of ng fingers as the schematic draws them, fed by
the bias block. The same merged netlist stands in for the schematic in every
bench of `signoff/sscg.toml`. The table below gives its rows from the same
CI run (verdict SIGNOFF PASS), all from the extracted netlist.

| Row | Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| range_low | vco_low_mhz | 216.5 | 181.3 | 264.7 | 298.5 max MHz |
| range_high | vco_high_mhz | 789.9 | 670.7 | 908.7 | 600 min MHz |
| band_overlap | band_overlap_pct | 80.3 | 74.0 | 83.8 | 10 min % |

The extracted ring runs at 0.89 to 0.92 of the bare schematic's top
frequency and 0.96 of its bottom, with its Kvco/f within 1.4 % and its power
within 0.3 % (design notes, section 1, note 13). A planted layout slip, the
band lines of bits 0 and 1 swapped at the bank
(`tests/faults/vco_band_lines_swapped.patch`), is caught by LVS in the
faults check of the same configuration. Three more slips are planted in
`signoff/sscg.toml`, each a patch that the faults check applies to a copy:
CP3's sampling capacitor drawn as two cells, which gain_match (model) catches,
the CTAT resistor R2 of the bias block drawn two thirds of its length, which
bias_cp_box catches (36 % against 15 % at tt in a blocks run under `signoff
sim` on a copy with the patch), and a stale CP3 code in the logic, which the
logic bench catches. The layout is shown below.

![Oscillator layout](doc/plots/vco_layout.png)

The analog blocks draw 2.57 mW at 600 MHz at the typical corner with the
output buffer into 0.5 pF (power_mw of the ten transistor cycles). The logic,
placed and routed by the kit's OpenROAD flow at the slow and fast corners
with a 5 % derate, takes 7314 cells in 92217 um2 of standard cells, and its
flow reports 16.6 mW at the fast corner with every clock at its fastest
(clk_div at 113.6 MHz) and the default activity of 0.1, well above what it
draws in lock with clk_div near 25 MHz. Its setup slack is 0.012 ns at the
slow corner, its hold slack 0.055 ns at the fast corner, and its routing has
no violation (`make logic` on commit e3f9524, 10.4 minutes and 25.5 CPU
minutes of flow on three cores).

The random period jitter at 600 MHz with spreading on is an estimate, since
ngspice has no periodic noise analysis: the extracted ring's impulse
sensitivity from 30 charge kicks in one transient, its noise from .noise at
12 instants of the cycle with flicker, and the starve bias's noise referred
to vc, combined into phase noise and shaped by the loop model at both ends
of the spread. The table below gives its shares at the typical corner from
the same run as the jitter row; the modulator's share is deterministic and
is not part of the random figure.

| Source | Period jitter (ps rms) |
|---|---|
| starve bias (V2I and bias block) | 3.11 |
| ring, white noise | 0.59 |
| ring, flicker | 0.005 |
| R1 and pumps (pumps estimated from their currents) | 0.020 |
| random, in all | 3.17 |
| modulator, MASH-1-1 through the divider path (deterministic, model) | 0.091 |

The bias noise dominates and leaves poor in-band phase noise, about
-46 dBc/Hz at 20 kHz in lock, which the period-jitter row does not see
(design notes, section 1, note 16). The phase noise by source is shown below.

![Phase noise by source](doc/plots/phase_noise.png)

Items that are not met or not built yet are listed in `signoff/pending`,
which CI prints: the divider's budget behind the logic's output timing, the make targets
`sweep` and `datasheet`, two findings at the corner crossings, the pump
charge figure under mismatch, and three departures from the plan (the
blocks of the trim runs, the read of the loop's G_m and the divider and
output buffer in a bench of their own). The crossings are recorded in
`doc/results/crossings.txt`, from runs on the schematic with its former
estimated wire loads. The plots in `doc/plots` are made by
`doc/plots/make_plots.py` from one loop bench run, and the phase noise by
`doc/plots/plot_phase_noise.py` from one blocks bench run.

## 3 Use

Two commands set up a fresh machine and run the work. The first runs the loop
bench at the typical corner (`CORNER=ss_1v14_125C` or `ff_1v26_m40C` for the
others), the second passes the tests and the whole sign-off, as CI does.

```
make loop
make test
```

Both need the `signoff` command, which the project uses as its sign-off tool
and does not ship. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. While items stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`. The benches also need ngspice 45 with d_cosim, Icarus Verilog,
Yosys, KLayout, Magic, Netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. The Python packages (NumPy,
SciPy, matplotlib, pytest, cocotb) are installed into `.venv` by the first
make target.

The make targets are listed below.

| Target | Runs |
|---|---|
| `make loop` | the loop bench at `CORNER` into `build/loop/CORNER` |
| `make blocks` | the blocks and clockpath benches at `CORNER`: every block, then the model |
| `make model` | the model fitted at `CORNER` and its phase-step response against the loop's settling run (the loop bench runs first when no run of it is found) |
| `make logic` | the logic's cocotb bench around the model, the Icarus reset test and the kit's OpenROAD flow on `sscg_ctrl` (`flow/sscg_ctrl.tcl`) |
| `make tables` | the logic bench's tuning tables from the blocks bench at the three corners |
| `make unit` | the measurement, model and logic-helper tests (pytest) |
| `make layout` | the drawn oscillator: its layout and merged extracted netlist into `build/layout`, DRC, LVS and extraction (`signoff run signoff/vco.toml --only drc,lvs,pex`), then `make loop` on its extraction at `CORNER` |
| `make drawn` | the drawn oscillator: its layout and merged extracted netlist into `build/layout`, then `signoff run signoff/vco.toml` (DRC, LVS, extraction, tuning table at each corner, the layout fault) |
| `make test` | the pending list, then `unit` beside `signoff run -j 16 signoff/sscg.toml` (every bench at once) and `make drawn` |

The corner crossings (ss at -40 C, ff at 125 C and 1.14 V, tt with wcs and
bcs passives) are run outside CI by `benches/crossings.py`, which writes
`doc/results/crossings.txt`.

## 4 Blocks

Each analog block is one hand-written subcircuit in `circuits/`. The analog top
`sscg_analog` only instantiates them. The ports are listed below.

| Block | Ports | Design |
|---|---|---|
| bias | en ibias_cp ibias_vco iref3 vdd vss | beta multiplier (PTAT) and a Vgs over rppd (CTAT), summed by unit counts per output: pumps and CP3 near zero TC, the oscillator's share weighted for a flat ring frequency |
| pfd | ref fdiv up upb dn dnb vdd vss | two kit flip-flops, reset through a kit delay cell |
| cp12 | up upb dn dnb en vc vx ibias vdd vss | cascoded current steering, unit 0.625 uA, CP1 4 units into vc, CP2 3 units out of vx (K1 = 0.75) |
| cp3 | cp3_up en code5..code0 vx iref3 ref vdd vss | 6-bit binary DAC, 2.2 nA step, its unit from a switched-capacitor reference clocked by ref (106 fF MIM across vdd/6) |
| lf | vc vx force1 force0 vdd vss | R1 18 kohm rppd, C1 120 pF and C2 12 pF cmim, force levels at 5/12, 6/12 and 7/12 of vdd from a 12-unit rppd string powered only while forcing, the hi pmos with its n-well switched to its level while forced |
| vco | vc band4..band0 en ibias ckp ckn vdd vss | V2I, two-stage pseudo-differential starved ring with latches, 5-bit MIM bank (2.65 um units) |
| mmd | ck p4..p0 fdiv vdd vss | four TSPC 2/3 cells with extension, ratios 8 to 31, p registered, latency one cycle |
| outbuf | ck en clk_en clk_out vdd vss | clk_en retimed by two kit flip-flops in the ck domain (cleared only by en), gate, four tapered inverters into 0.5 pF |

Frequency falls as the band code rises, and `ckn` is a spare output of the
same buffer as `ckp`.

## 5 Logic

`rtl/sscg_ctrl.sv` is the synthesisable top of the logic. It runs on the
reference clock and contains `sscg_mod`, the modulation logic on the divided
clock. Words cross between the two domains by toggle request and
acknowledge, so only whole old or new words land. Its ports are listed below.

| Port | Dir | Meaning |
|---|---|---|
| clk_ref, clk_div, rst_n | in | reference clock, divided clock, asynchronous reset |
| reg_we, reg_addr[1:0], reg_wdata[7:0] | in | register write |
| reg_rdata[7:0] | out | register read |
| locked, lost_lock, cal_error | out | status |
| en | out | oscillator and bias enable |
| band[4:0] | out | oscillator band |
| cp3_code[5:0], cp3_up, cp3_en | out | CP3 code, direction and enable |
| cp_en | out | CP1 and CP2 enable |
| vc_force[1:0] | out | filter force select (01 lo, 10 mid, 11 hi, 00 released) |
| div_p[4:0] | out | divider ratio |
| clk_en | out | output gate |

The registers are listed below. A write out of range is refused, leaves the
register as it was and sets WRITE_ERROR.

| Address | Bits | Name | Reset | Meaning |
|---|---|---|---|---|
| 0 | 4:0 | N | 24 | divider ratio, 12 to 24; a write restarts at band search (during the bias wait it updates N only) |
| 1 | 7:0 | DEPTH | 50 | down-spread in 0.01 %, 0 to 50; each write recomputes cp3_code, both applied at the top turn |
| 2 | 0 | SPREAD_EN | 1 | spreading on, taken at the top turn |
| 2 | 3:1 | | 0 | must be written 0 |
| 2 | 4 | LOCKED | | read only |
| 2 | 5 | LOST_LOCK | 0 | sticky, write 1 to clear |
| 2 | 6 | CAL_ERROR | 0 | read only |
| 2 | 7 | WRITE_ERROR | 0 | sticky, write 1 to clear |
| 3 | 4:0 | BAND | 16 | band in use (read), override band (write) |
| 3 | 7 | OVERRIDE | 0 | use the written band; a write after the bias wait restarts |

The sequence after reset is given below in reference cycles of 40 ns.

| Step | Cycles | Action |
|---|---|---|
| bias wait | 200 | oscillator off, gate closed |
| band search | 5 x (25 + 64) | bisection at divider N, vc forced to mid, pumps off |
| band pair | 2 x (25 + 256) | the chosen band and its neighbour on the target's side, nearer kept |
| calibration | 2 x (25 + 256) | counts at divider 8 with vc forced lo and hi; cp3_code = round(2.4 N depth / D) |
| placement | 1 | lock point x = (32 N - C_lo) / (C_hi - C_lo) accepted in -1/4 to 5/4 with the spread's bottom |
| force | 25 | the level nearest x |
| lock wait | up to 2500 | pumps on; lock is four 64-cycle windows within one count of 64, and the modulator then starts at its top turn |
| gate | 256 | clk_en opens, four windows after lock |

No band holding the target, or a code outside 0 to 63, sets CAL_ERROR, keeps
the nearest band and the end code, and closes the loop without spreading. A
lock wait that runs out retries once from band search and then sets
CAL_ERROR. Loss of lock (one window off by more than two) closes the gate,
sets LOST_LOCK and restarts at band search.

## 6 Benches

`benches/sscg_bench.py` is the driver behind the three circuit benches of
`signoff/sscg.toml`, and `benches/logic_bench.py` behind the fourth.

- `blocks` measures the bias block, detector, pumps, filter, CP3 and
  oscillator at the corner, each fed by the bias block through the same port
  and load as in the chip, with the band hold over temperature and supply,
  then fits the model to those runs and prints the model's rows. The reference spur run puts the detector,
  pumps, bias block and CP3 (its reference clocked by ref) in lock into the
  filter and reads the ripple on vc at 25 MHz. A mismatch sample measures the
  bias, pumps, CP3, the tuning table and the spur, and the model on them.
- `clockpath` runs the divider at every ratio at 1.05 times the top of the
  tuning table (band 0 at 0.8 V, run again here) and the output buffer with
  its gate. It is a bench of its own so that a fault on a row of the blocks
  bench does not run it again.
- `loop` runs the bias, pumps, CP3 and oscillator benches (the tuning runs
  only up to the band group that passes 600 MHz at 0.6 V), then the loop
  runs: the settling run (transistor detector, pumps, CP3, bias and filter
  around an oscillator and divider fitted to the block runs, 20 us from a
  2 ns phase step), the spreading run (the same circuit in lock with the
  logic's replayed outputs, 25 us with spreading enabled after 1 us, through
  the first descent and the bottom turn), two open-loop trim runs and ten
  reference cycles of every block on transistors beside the same start with
  the pumps off. Each block's operating point is taken alone with its ports
  held, and the transistor runs start from the joined points. A step
  governor at every divided edge keeps the fitted runs from stopping, and a
  run that ngspice stops fails the bench. Every ngspice run prints its CPU
  time, time points, rejected points and Newton iterations.
- `logic` runs the cocotb bench of `sscg_ctrl` in Icarus around the model,
  an oscillator from the blocks bench's tuning tables counted by the logic,
  in three Icarus runs side by side, and the reset test, and prints
  `failures` and `unknown_outputs`.

lock_error_ps is the larger of the settling run's largest phase error over
its last ten cycles and the transistor cycles' largest departure from the
linear loop. correction_gain is the change of vc over the ten cycles over the
linear loop's, started with the open run's frequency offset. model_error_pct
is the largest difference between the linear loop's and the settling run's
phase errors, in % of the step. spread_pp_pct of the loop is the locked
level before spreading less the bottom vertex of lines fitted to the
descent and the ascent, and loop_gain_match is the G_m that the linear loop
gives for the descent's largest phase error. The design notes (`doc/design_notes.md`) keep
each failure on the way with its cause and fix, and `doc/design_review.rst`
the findings of the reviews and what covers them.
