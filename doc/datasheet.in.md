# point-spread datasheet

## 1 Design

point-spread is a spread-spectrum clock generator IP for the core clock of a
system on chip, in IHP SG13G2 1.2 V CMOS. From a 25 MHz reference it makes
one clock of 300 to 600 MHz (N = 12 to 24) with a 0.5 % triangular
down-spread at 31.25 kHz. It is a type-II charge-pump PLL with two-point
modulation. The triangle enters the loop twice: an extended-range MASH-1-1
modulator steps the multi-modulus divider, and the charge pump CP3 ramps the
control voltage on the filter's integrating capacitors. The two paths sum to
an all-pass response, so a loop of about 100 kHz passes the whole triangle
and still filters the modulator's noise.

After reset a sequencer in the logic finds the band, calibrates CP3 against
the oscillator's gain in that band, places the control voltage and keeps the
output gated until the loop locks. The block diagram is shown below.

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

The analog blocks are listed below.

| Block | Design |
|---|---|
| bias | beta multiplier (PTAT) and a gate-source voltage over rppd (CTAT), summed by unit counts per output, with the pumps and CP3 near zero TC and the oscillator's share weighted for a flat ring frequency |
| pfd | tri-state detector from two kit flip-flops, reset through a kit delay cell |
| cp12 | cascoded current-steering pumps, unit 0.625 uA, CP1 4 units into vc and CP2 3 units out of vx (K1 = 0.75) |
| cp3 | 6-bit binary DAC with a 2.2 nA step, its unit from a switched-capacitor reference clocked by ref (106 fF MIM across vdd/6) |
| lf | R1 18 kohm rppd, C1 120 pF and C2 12 pF cmim, force levels at 5/12, 6/12 and 7/12 of vdd from a 12-unit rppd string powered only while forcing |
| vco | V2I and a two-stage pseudo-differential starved ring with latches, 5-bit MIM bank (2.65 um units) |
| mmd | four TSPC 2/3 cells with extension for ratios 8 to 31, p registered, latency one cycle |
| outbuf | clk_en retimed by two kit flip-flops in the ck domain, gate and four tapered inverters into 0.5 pF |

The frequency falls as the band code rises.

## 2 Ports and registers

The analog top `sscg_analog` only instantiates the blocks. Its ports are
listed below.

| Port | Dir | Meaning |
|---|---|---|
| ref | in | 25 MHz reference |
| clk_out | out | spread clock, 0.5 pF load |
| fdiv | out | divided clock to the logic (clk_div) |
| clk_en | in | output gate |
| en | in | oscillator and bias enable |
| cp_en | in | CP1 and CP2 enable |
| cp3_en, cp3_up, cp3_code5..cp3_code0 | in | CP3 enable, direction and code |
| band4..band0 | in | oscillator band |
| p4..p0 | in | divider ratio (div_p) |
| force1, force0 | in | filter force select (01 lo, 10 mid, 11 hi, 00 released) |
| vdd, vss | supply | 1.2 V and ground |

The logic's top `sscg_ctrl` runs on the reference clock and contains
`sscg_mod`, which runs on the divided clock. Register words cross between the
two domains by toggle request and acknowledge, so only a whole old or new
word lands. Its ports are listed below.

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
| vc_force[1:0] | out | filter force select |
| div_p[4:0] | out | divider ratio |
| clk_en | out | output gate |

The registers are listed below. A write out of range is refused, leaves the
register as it was and sets WRITE_ERROR.

| Address | Bits | Name | Reset | Meaning |
|---|---|---|---|---|
| 0 | 4:0 | N | 24 | divider ratio, 12 to 24, and a write restarts at band search (during the bias wait it updates N only) |
| 1 | 7:0 | DEPTH | 50 | down-spread in 0.01 %, 0 to 50, and each write recomputes cp3_code, both applied at the top turn |
| 2 | 0 | SPREAD_EN | 1 | spreading on, taken at the top turn |
| 2 | 3:1 | | 0 | must be written 0 |
| 2 | 4 | LOCKED | | read only |
| 2 | 5 | LOST_LOCK | 0 | sticky, write 1 to clear |
| 2 | 6 | CAL_ERROR | 0 | read only |
| 2 | 7 | WRITE_ERROR | 0 | sticky, write 1 to clear |
| 3 | 4:0 | BAND | 16 | band in use (read), override band (write) |
| 3 | 6:5 | | 0 | must be written 0 |
| 3 | 7 | OVERRIDE | 0 | use the written band, and a write after the bias wait restarts |

The sequence after reset is given below in reference cycles of 40 ns.

| Step | Cycles | Action |
|---|---|---|
| bias wait | 200 | oscillator off, gate closed |
| band search | 5 x (25 + 64) | bisection at divider N with vc forced to mid and the pumps off |
| band pair | 2 x (25 + 256) | the chosen band and its neighbour on the target's side, the nearer kept |
| calibration | 2 x (25 + 256) | counts at divider 8 with vc forced lo and hi, cp3_code = round(2.4 N depth / D) |
| placement | 1 | lock point x = (32 N - C_lo) / (C_hi - C_lo), accepted in -1/4 to 5/4 with the spread's bottom |
| force | 25 | the level nearest x |
| lock wait | up to 2500 | pumps on, lock is four 64-cycle windows within one count of 64, and the modulator then starts at its top turn |
| gate | 256 | clk_en opens four windows after lock |

If no band holds the target, or the code falls outside 0 to 63, CAL_ERROR is
set, the nearest band and the end code are kept, and the loop closes without
spreading. A lock wait that runs out retries once from band search and then
sets CAL_ERROR. Loss of lock (one window off by more than two) closes the
gate, sets LOST_LOCK and restarts at band search.

## 3 Performance

Every figure in this section comes from the @@run@@. The corners are
tt_1v20_27C, ss_1v14_125C (wcs passives) and ff_1v26_m40C (bcs passives).
The margin is the distance inside the limit at the corner nearest it, in the
row's unit, and is negative where the limit is missed. The Source column
gives what was simulated (the model, the schematic or the extracted
oscillator) and the bench's own run that made the figure. Every circuit bench
simulates the drawn oscillator from its extraction (capacitance only, with
the fingers merged) and the other blocks from their schematics. The range
rows hold on this view. On Magic's netlist as written, with each finger a
device of its own, the kit's model gives the ring more gate capacitance, and
it runs about 10 % slower (design notes, section 1, note 12).

The loop bench's figures move from one machine to another, because the C
library picks its maths functions by the CPU's features. Over the recorded
run, the clean-clone CI runs of c5e2c0c and 49d989e, and a loop bench run
at ff with the CPU's FMA and AVX hidden from the C library, lock_corners at
ff read 22.5 to 36.5 ps and correction_corners 1.024 to 1.049, each inside
its limit, on the schematic with the extracted oscillator (design notes,
section 6, note 32).

### 3.1 Specification

The rows of the specification are given below. Stretch rows are printed and
gate nothing.

@@spec_table@@

The mismatch rows were run on five fixed-seed samples at the typical corner,
as given below.

@@sample_table@@

@@held_rows@@

### 3.2 Drawn oscillator

The drawn oscillator is signed off alone on its extracted netlist, with DRC,
LVS and its tuning table at each corner. Its rows are given below.

@@oscillator_table@@

### 3.3 Design rows

The project holds the rows below in addition to the specification.

@@own_table@@

## 4 Area

Only the oscillator is drawn. The other analog blocks are estimates from
their netlists, scaled by the drawn oscillator. MIM plates are taken at
@@capacitor_factor@@ times their area and resistor bodies at
@@resistor_factor@@ times theirs, for their spacing. The oscillator holds
@@vco_active@@ um2 of transistors (each (W + 0.3 um x fingers) x (L +
0.9 um) x m for its contacted source and drain, the kit's standard cells at
their LEF size), @@vco_resistor@@ um2 of resistors and @@vco_capacitor@@
um2 of MIM plates, and it is drawn in @@vco_drawn@@ um2, so its transistors
take @@active_factor@@ times that area with their wells, guard rings and
wiring. Every other block is estimated with the same factors. The
logic's area is the standard cell area that the flow reports. The areas are
given below.

@@area_table@@

The filter's estimate is almost all the MIM plates of C1 and C2, whose area
follows from their capacitance and is the firmest of the estimates. The
others assume that each block is drawn as densely as the oscillator.

## 5 Power

@@power_table@@

The logic's power, as its flow reports it, is given below. Every clock is at
its fastest in that run. The logic's power in lock at the typical corner was
not measured.

@@logic_power@@

## 6 Plots

The plots below were drawn by `doc/plots/make_plots.py` from the blocks and
loop benches at tt_1v20_27C under `signoff sim` on commit 0910798, before
the bias block's ibias_cp and iref3 units were lengthened (design notes,
section 7, note 7). Both simulate the extracted oscillator. The tuning
curves of the 32 bands come from the blocks bench and are shown below.

![Tuning curves](plots/tuning_curves.png)

The lock transient below is the loop bench's settling run, a 2 ns phase step
with spreading off, around an oscillator and divider fitted to the block
runs.

![Lock transient](plots/lock_transient.png)

The spread profile below is the loop bench's spreading run, started in lock
with spreading enabled after 1 us.

![Spread profile](plots/spread_profile.png)

The ten reference cycles with every block on transistors, started in lock
with a 1 ns phase offset beside the same start left open, are shown below.

![Ten transistor cycles](plots/ten_cycles.png)

The phase noise by source below was drawn by `doc/plots/plot_phase_noise.py`
from a blocks bench run at tt_1v20_27C under `signoff sim` on the extracted
oscillator. It is an estimate, as the jitter row is.

![Phase noise by source](plots/phase_noise.png)

The oscillator's layout, drawn by `layout/vco.py`, is shown below.

![Oscillator layout](plots/vco_layout.png)

## 7 Sweeps

### 7.1 Cold start

@@cold_start@@

### 7.2 Whole spread periods

@@spread_periods@@

### 7.3 Corner crossings

@@crossings@@

## 8 What was run

The specification's corners are tt_1v20_27C, ss_1v14_125C and
ff_1v26_m40C, and CI runs every circuit bench at all three. The logic bench
and the flow have no corner. The corner crossings
(slow and cold, fast and hot at the low supply, and the typical transistors
with each end of the passives) were run once outside CI. Sources of the
figures in section 3 are given below.

@@kinds_table@@

The random jitter, the phase noise and the area of the analog blocks other
than the oscillator are estimates. The jitter and the phase noise come from the extracted ring's impulse sensitivity (30 charge kicks in one
transient) and its .noise at 12 instants of the cycle, with the starve
bias's noise referred to vc, shaped by the loop model at both ends of the
spread, because ngspice has no periodic noise analysis. The area is
estimated as in section 4. The shares of the jitter at the typical corner
are given below.

@@jitter_table@@

The emission row reads the average detector over whole spread periods, which
gives @@emission_average@@ dB of reduction at tt_1v20_27C. The swept
peak-hold detector, printed beside it as emission_peak_hold_db, gives
@@emission_peak_hold@@ dB for the same spectrum (the architecture, section
6). The specification's limit is read with the average detector.

The items still open in `signoff/pending` are listed below with their
reasons. A release may stand only with an item shown out of reach by
analysis and three recorded attempts, which stays printed with its best
figure.

@@pending_table@@

Three benches depart from the architecture (section 6) without changing a
row. The trim runs take the full chip rather than the oscillator, bias and
divider alone, because without the output buffer and its 0.5 pF the ring
ran 0.52 % slow at the same vc, and with it the trims' gain came out 4.6 and
6.1 % under the full chip's for a cause not found (design notes, section 6,
note 26). loop_gain_match is read from the descent's phase error after each
divided edge is moved back by the divider's steps, which move it by 1.7 ns,
more than the 1 ns between G_m of 0.7 and 1 (design notes, section 6, note
25). The divider and the output buffer run in a bench of their own,
clockpath, so that a fault on a row of the blocks bench does not run them
again at every corner (design notes, section 6, note 30).
