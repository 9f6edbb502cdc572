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
noise.

## 1 Block diagram

```
           +------+  up/dn  +-----------+  vc   +---------------------+  ckp  +--------+
 ref ----->| pfd  |-------->|   cp12    |------>| vco: V2I, 2-stage   |------>| outbuf |--> clk_out (0.5 pF)
 25 MHz    +------+         +-----------+   |   | ring, 5-bit C bank  |   |   +--------+
              ^                  +------+   |   +---------------------+   |
              |          cp3_up->| cp3  |-->|  lf: R1 C1 C2, vc force    |
              | fdiv             +------+                                 |
              |     +---------------------------+                        |
              +-----| mmd, TSPC 2/3 cells, 8-31 |<-----------------------+
                    +---------------------------+
                         ^ div_p[4:0]      | fdiv
              +----------+-----------------v-------------+
              | sscg_mod: triangle, slicer, MASH-1-1     |
              +------------------------------------------+
   bias (beta multiplier) feeds cp12, cp3, the V2I and the force levels
```

## 2 Results

The table below gives every figure of the specification that is measured so
far, at the typical corner (tt, 1.20 V, 27 C), with its source and the run that
made it. Figures at the slow and fast corners are printed by `signoff run`.

| Figure | Value at tt | Limit | Source | Run |
|---|---|---|---|---|
| vco_low_mhz | 222.8 | 298.5 max | schematic | blocks, vco_tuning |
| vco_high_mhz | 767.0 | 600 min | schematic | blocks, vco_tuning |
| band_overlap_pct | 84.7 | 10 min | schematic | blocks, vco_tuning |
| Kvco/f over the bands | 0.70 to 0.74 /V | | schematic | blocks, vco_tuning |
| Ip1 up, down | 2.513, 2.498 uA | | schematic | blocks, cp12_static |
| K1 | 0.7501 | 0.75 | schematic | blocks, cp12_static |
| R1, C1, C2 | 18.00 kohm, 120.05 pF, 12.02 pF | | schematic | blocks, lf_ac |
| CP3 step | 2.233 nA | 2.2 nA | schematic | blocks, cp3_dac |
| MMD ratios 8 to 31 at 660 MHz | 0 errors | | schematic | blocks, mmd_sweep |
| lock_error_ps, settling run | 24.2 | 250 max | schematic, fitted oscillator and divider | loop, loop_settle |
| spread_pp_pct, both paths | 0.507 | 0.45 to 0.55 | schematic, fitted oscillator and divider | loop, loop_spread |
| highest deviation above N x fref | 0.008 % | | schematic, fitted oscillator and divider | loop, loop_spread |
| lock_error_ps, ten transistor cycles (departure from the linear loop) | 28.9 | 250 max | schematic, every block on transistors | loop, loop_cycles and loop_open |
| lock_error_ps (larger of the two) | 28.9 | 250 max | schematic | loop |
| correction_gain | 0.965 | 0.5 to 2 | schematic, every block on transistors | loop, loop_cycles |
| power_mw, analog blocks | 2.378 | 10 max | schematic, every block on transistors | loop, loop_cycles |
| loop phase margin at 600 MHz | 72.8 deg | | model from measured pumps, filter and the trim runs' gain | loop, linear loop |

The figures come from the loop bench at tt_1v20_27C inside the `signoff run` of
CI (`bash .ci/run` on a clean clone with an empty HOME, 57 minutes, verdict
SIGNOFF OPEN with lock_typical, correction_typical and power met); standalone
runs of the same bench gave the same values. The block power at 600 MHz from the block runs is 1.72 mW for
the oscillator, 0.11 mW for the divider, 0.53 mW for the output buffer and
0.03 mW for the bias. The logic's power is not in power_mw, because the flow
that reports it is not built yet.

Items that are not met or not built yet are listed in `signoff/pending`, which
CI prints. At ss_1v14_125C and ff_1v26_m40C the loop bench does not finish yet
(the full chip's operating point at ss, a fitted run at ff; see the design
notes). The plots in `doc/plots` (tuning curves, settling from the 2 ns step,
frequency profile with spreading on, the ten transistor cycles) are made by
`doc/plots/make_plots.py` from the same loop bench run at tt_1v20_27C.

## 3 Use

Two commands set up a fresh machine and run the work. The first runs the loop
bench at the typical corner (about 40 minutes on 8 cores, most of it the
settling and spreading runs side by side), the second passes
the tests and the whole sign-off, as CI does.

```
make loop          # CORNER=ss_1v14_125C or ff_1v26_m40C for the other corners
make test
```

Both need the `signoff` command, which the project uses as its sign-off tool
and does not ship. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. While items stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`. The benches also need ngspice 45 with d_cosim, Icarus Verilog,
Yosys and the IHP SG13G2 PDK under `$PDK_ROOT`. The Python packages are
installed into `.venv` by the first make target.

| Target | Runs |
|---|---|
| `make loop` | the loop bench at `CORNER`: the block runs the loop is fitted to, the settling and spreading runs, the full-chip operating point, the trim runs and ten transistor cycles |
| `make blocks` | every block bench at `CORNER` |
| `make unit` | the measurement and model tests (pytest, no ngspice) |
| `make test` | `unit`, the pending list, then `signoff run signoff/sscg.toml` |

## 4 Blocks

Each analog block is one hand-written subcircuit in `circuits/`. The analog top
`sscg_analog` only instantiates them. The ports are listed below.

| Block | Ports | Design |
|---|---|---|
| pfd | ref fdiv up upb dn dnb vdd vss | two kit flip-flops, reset through a kit delay cell (360 to 707 ps overlap) |
| cp12 | up upb dn dnb en vc vx ibias vdd vss | cascoded current steering, unit 0.625 uA, CP1 4 units into vc, CP2 3 units out of vx (K1 = 0.75) |
| cp3 | cp3_up en code5..code0 vx iref3 vdd vss | 6-bit binary DAC, 2.2 nA step, steered into or out of vx |
| lf | vc vx force1 force0 vlo vmid vhi vdd vss | R1 18 kohm rppd, C1 120 pF and C2 12 pF cmim, per-level force switches |
| vco | vc band4..band0 en ibias ckp ckn vdd vss | V2I, two-stage pseudo-differential starved ring with latches at 0.7, 5-bit MIM bank |
| mmd | ck p4..p0 fdiv vdd vss | four TSPC 2/3 cells with extension, ratios 8 to 31, p registered, latency one cycle |
| bias | en ibias_cp ibias_vco iref3 vlo vmid vhi vdd vss | beta multiplier with start-up, force levels from an rppd string |
| outbuf | ck clk_out vdd vss | four tapered inverters into 0.5 pF |

The oscillator takes its fixed current from the bias block through its own
`ibias` port. Frequency falls as the band code rises, and `ckn` is a spare
output of the same buffer as `ckp`. The logic in `rtl/` runs in the loop decks
through ngspice's d_cosim, and its outputs reach the blocks through kit
buffers.

## 5 Logic

`rtl/sscg_mod.sv` is the fdiv-domain logic that acts in the loop. An up/down
count of 400 steps a half period makes the triangle (31.25 kHz at 25 MHz), and
the modulator's input is u = 1 - count x step, with the step held as a 24-bit
fraction. Spread enable and depth are taken only at the top turn, where both
paths are at zero deviation. The extended-range MASH-1-1 gives y = -1 to +2
and div_p = N - 1 + y, so div_p = N in reset and with spreading off. The
slicer's cp3_up is the count's direction delayed by the modulator's two-cycle
pipeline, so both paths turn at the same fdiv edge. Its ports are listed below.

| Port | Dir | Meaning |
|---|---|---|
| clk_div, rst_n | in | divided clock, asynchronous reset |
| n[4:0] | in | N, 12 to 24 |
| depth[7:0] | in | down-spread in units of 0.01 %, 0 to 50 |
| spread_en | in | spreading on |
| div_p[4:0] | out | divider ratio, 10 to 25 in use |
| cp3_up, cp3_en | out | CP3 direction and enable |

The sequencer, band search, gain calibration, lock detection and register
block are not built yet. They must keep the rules below, which come from the
reviews of the plan.

1. The output is gated glitch-free at the output buffer. The gate is closed
   before the loop is opened for band search or calibration, on every restart
   after loss of lock, and opened only after lock.
2. A write of N during the bias wait updates N only. The 200-cycle bias wait
   always completes before the band search starts.
3. The calibration keeps its count difference, and cp3_code is recomputed on
   every write of the depth. Depth and code cross into the fdiv domain as one
   word and are applied together at the top turn.

## 6 Benches

`benches/sscg_bench.py` is the one driver behind the two command benches of
`signoff/sscg.toml`. `blocks` measures every block at the corner (a mismatch
sample measures the bias, pumps and CP3 only, where the specification's
mismatch rows bear). `loop` runs the block runs that the loop is fitted to
(bias, pumps, CP3, the tuning table, the divider's delay and pulse width),
then five kinds of run:

1. The settling run: transistor detector, pumps, CP3, bias and the filter's
   MIM capacitors and switches around an oscillator and divider fitted to the
   block runs of the same bench, with the logic in d_cosim, from a 2 ns phase
   step for 40 us with spreading off. R1 is a plain resistor at the value the
   lf bench measures, because the kit's rppd stopped this run in ngspice (see
   `doc/design_notes.md`).
2. The spreading run: the same circuit started in lock, with spreading on for
   1.15 spread periods. It runs beside the settling run.
3. One short run of every block on transistors (loop_op) that solves the
   whole chip's operating point from the bias bench's; every later transistor
   run starts its own from it.
4. Two open-loop trim runs of every block on transistors, 5 mV apart on vc,
   which place the preset within 0.01 % of 600 MHz.
5. Ten reference cycles of every block on transistors at 600 MHz, started
   with fdiv 1 ns behind ref and spreading off, compared with the linear
   dual-path loop for the same start (`model/dual_path.py`), beside the same
   start with the pumps off (loop_open). One short reference pulse after
   power-up clears the detector, so that the cycles start in lock.

lock_error_ps is the larger of the settling run's largest phase error over its
last ten cycles and the transistor cycles' largest departure from the linear
loop. correction_gain is the change of vc over the ten cycles over the linear
loop's. power_mw is the supply power of the analog blocks over the ten cycles,
the output buffer into 0.5 pF included. The logic's power comes from the flow
report, which is not built yet.
