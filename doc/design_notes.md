<!-- ---------------------------------------------------------------------------
  design_notes.md: design failures, their causes and fixes
---------------------------------------------------------------------------- -->
# point-spread design notes

Each note records a failure met while the first loop was built, its cause and
its fix. Figures are from schematic runs at the corner named, or from the
extracted oscillator where a note says so.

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
8. **Band lost over temperature.** Fed by the first bias block (a beta
   multiplier alone, 7.8 to 13.8 uA from -40 to 125 C), band 1 at
   vc = 0.6 V ran at 558 MHz cold and 828 MHz hot at tt, and at 640 and
   719 MHz from a fixed 10 uA (standalone transients). At a fixed current the
   V2I's tuning current still rises as its Vgs falls, so the ring needs a
   bias that falls by about 1.4e-3 /K (sweep of a fixed ibias from 7 to
   13 uA at -40 to 125 C, bands 2 and 10 at tt and band 2 at ss and ff, all
   the same within 0.3 %). The bias block now makes it (section 3).
9. **Ring enabled alone in the tuning run.** With the bias block feeding
   ibias and the ring enabled at the run's start, ibias stepped from 0 to
   0.6 V, and the ring's frequency was still creeping up 10 ns later (556 to
   567 MHz over four cycles, band 0 at 0.4 V, tt), so the first level read
   8 % low (533 against 579 MHz with the ideal source). The step likely
   reaches the slow CTAT gate line through the output mirrors (not shown).
   As in the chip after the bias wait, the runs now start with en high and
   the ring's off state set by .ic.
10. **Tuning run time.** The bias block adds about 60 % to each Newton
    iteration (1.9 against 1.2 ms of matrix load, band 10, tt), and the
    32 bands took 262 CPU seconds at tt. They now run in three groups side
    by side (68 s wall at ss and 85 s at ff, with the machine shared). The
    band-hold run takes 70 to 115 s with three runs side by side.
11. **Band-hold bands.** vmid follows the supply (0.57 V at 1.14 V and
    0.63 V at 1.26 V), so the band that the search picks moves by about one
    code between the supply extremes. A fixed 6 % window about each target
    missed the pick (band 9 for 450 MHz at -40 C and 1.14 V, tt). The
    band-hold run now starts from the bands picked at the corner with vmid
    moved to either supply, one neighbour on each side, and adds any band
    picked at the edge of those run and runs it at every point (one extra
    round at tt and ss; note 14 runs a neighbour that only proves a pick
    at that pick's point alone). vmid is the filter's mid force level, read in the
    pumps step's force run at the corner's supply and scaled with the
    supply for the other points of the box (section 3, note 14).
12. **Top of the range with the compensated bias.** With 10.3 uA at tt the
    top at ss fell to 670 MHz, against 698 MHz with the first bias, which
    gave 12.1 uA hot. ibias_vco was raised to 43 units (11.1 uA at tt):
    690 MHz at ss. The bottom then sets the limit at ff (289.5 MHz against
    298.5, and 300 MHz needs 0.407 V in the bank's last band), so no more
    current was added. Both ends move once the drawn ring's loss is known.
13. **Slowest band for placement at ff.** Placement accepts a band only
    when the spread's bottom lies at x >= -1/4 between the force levels,
    which is vc = 0.4725 V at 1.26 V. With 10 fF units code 31 ran at
    307 MHz there at ff, so N = 12 ended in cal_error on the ff table and
    on that table shifted by half a band step either way. The bank unit
    grew from 2.5 to 2.65 um square (11 fF) and its switch from 0.7 to
    0.8 um, which keeps R x C under 0.06 rad at 600 MHz at ss. Code 31 now
    runs at 284 MHz at 0.4725 V at ff, against 295 MHz for 0.995 x 300 MHz
    less half the local band step. The larger floating plates slow code 0
    by 1.3 to 1.6 %, so the top at ss fell from 690 to 679 MHz. On the new
    tables the logic bench (Icarus around the model) passes all 243 cases
    with no unknown output, and N = 12 at ff locks in code 31 at 0.525 to
    0.564 V.

    The table below gives the oscillator after the change, from the blocks
    bench's vco and band_hold steps (schematic, fed by the bias block). At
    tt the bias step stops on a singular-matrix warning at the initial
    point of its start-up transient, so the tt figures and the tt tuning
    table come from the vco and band_hold steps run without it. Neither
    reads anything from the bias step.

    | Figure | tt_1v20_27C | ss_1v14_125C | ff_1v26_m40C |
    |---|---|---|---|
    | Code 31 at 0.4 V (MHz) | 220.7 | 185.8 | 267.9 |
    | Code 31 at x = -1/4, interpolated (MHz, vc) | 229.1, 0.45 V | 189.0, 0.4275 V | 284.1, 0.4725 V |
    | Code 0 at 0.8 V (MHz) | 790.3 | 678.8 | 899.7 |
    | Least band overlap (%) | 81.8 | 75.4 | 85.1 |
    | Kvco/f at 0.4 V (/V) | 0.71 to 0.80 | 0.62 to 0.67 | 0.76 to 0.86 |
    | Kvco/f at 0.6 V (/V) | 0.65 to 0.69 | 0.54 to 0.57 | 0.69 to 0.74 |
    | Kvco/f at 0.8 V (/V) | 0.59 to 0.64 | 0.47 to 0.50 | 0.61 to 0.69 |
    | vco_drift_pct | 2.11 | 3.89 | 1.31 |
    | band_hold_vc_min_v, max | 0.512, 0.709 | 0.502, 0.678 | 0.512, 0.648 |

14. **Oscillator bench time.** The vco and band_hold steps took about
    600 CPU seconds at tt, against 3 CPU minutes for the whole blocks
    bench (plan, section 6). The time a band costs at one control level
    is nearly fixed. Trap's error control, not the step limit, sets about
    28 points a cycle (bands 29 to 31 at tt: 2887 points at 15 steps a
    cycle against 3083 at 30, with 40 % more rejected). The reader needs
    four edges in the window, so the window must span four periods of the
    slowest level. The V2I's tail is still 0.7 % 2 to 4 ns after a 0.1 V
    step (band 5, tt), so the 3 ns of settling stays. Gear integration
    took twice the points and read 1 % higher. The band hold now runs
    only what its readings need:

    - The box of the band hold holds every corner's own point (27 C and
      1.20 V, 125 C and 1.14 V, -40 C and 1.26 V), which the tuning runs
      have already measured for every band, so the band hold reads that
      point from the tuning table. At tt the 16 bands that both runs
      measured at 27 C and 1.20 V agreed within 0.34 % (no common offset),
      the scatter of the readings themselves.
    - Each other point of the box is one run a round with all of its
      bands, each band's window guessed from the tuning table. A
      neighbour that only proves a pick is run at that pick's point
      alone. Bands picked anywhere and the drift bands still run at every
      point, so the drift and the band-hold cases are the same as before.

    Releasing the ring 1 ns before the first segment instead of 4 ns was
    tried too. It moved the tuning table by 0.13 % rms and 0.69 % at most
    (band 22 at 0.8 V, tt), 0.17 % and 0.52 % at ff, the scatter that any
    change of the time grid gives (single periods of the slow bands
    scatter by about 1 % at 30 steps a cycle). At ff, bands 6 and 7 at
    0.6 V lie within 0.12 MHz of equal distance from 600 MHz, and a change
    of 0.07 MHz made band 6 the one that the loop fits, so the release
    stays at 4 ns and the tuning table is as before.

    The table below gives the runs and their ngspice counts before and
    after, standalone runs of the bias, pumps, vco and band_hold steps
    (schematic, fed by the bias block, at most two ngspice processes at
    once). The tuning runs' counts are unchanged. CPU time moves by about
    10 % with the machine's load, so the time points and iterations are
    the better measure.

    | Corner | Step | Runs | CPU (s) | Time points | Iterations |
    |---|---|---|---|---|---|
    | tt_1v20_27C | vco_tuning | 3, 3 | 234, 229 | 33648, 33648 | 152431, 152431 |
    | tt_1v20_27C | vco_hold | 40, 8 | 359, 183 | 52938, 32704 | 252717, 147669 |
    | ss_1v14_125C | vco_tuning | 3, 3 | 170, 202 | 31067, 31067 | 137592, 137592 |
    | ss_1v14_125C | vco_hold | 25, 6 | 258, 169 | 38394, 28623 | 183519, 130652 |
    | ff_1v26_m40C | vco_tuning | 3, 3 | 205, 239 | 36204, 36204 | 165416, 165416 |
    | ff_1v26_m40C | vco_hold | 15, 4 | 238, 153 | 34993, 26586 | 164856, 119194 |

    The band hold now takes 58 % of its former iterations at tt, 71 % at
    ss and 72 % at ff, not the third that the budget asks for: every band
    picked at any point (ten at tt) runs at every point. The rows before
    and after are given below.

    | Figure | tt_1v20_27C | ss_1v14_125C | ff_1v26_m40C |
    |---|---|---|---|
    | vco_drift_pct | 2.11, 2.13 | 3.77, 3.73 | 1.31, 1.37 |
    | band_hold_vc_min_v | 0.5120, 0.5068 | 0.5035, 0.5028 | 0.5128, 0.5119 |
    | band_hold_vc_max_v | 0.7092, 0.7092 | 0.6777, 0.6767 | 0.6479, 0.6469 |

15. **Band-hold run time, second pass.** After note 14 the band hold still
    took 150 to 190 CPU seconds a corner in CI and lay on the longest
    chain of a blocks run. Its runs now do less work in three ways, and
    the bands picked are the same at all three corners.

    - The hold's own runs release the ring 1 ns before the first segment.
      The tuning runs keep 4 ns (note 14). On the eleven bands of the
      -40 C, 1.14 V point at tt the shorter release moved no reading by
      more than 0.19 %, with no common offset, and saved 6 % of the time
      points.
    - Each point of the box first runs the drift bands and, for each
      target, the band that the corner's table picks at that point's own
      vmid. The picks are then guessed again from the table scaled by
      these runs at each point, and the guessed picks join the bands that
      run at every point. Bands picked at any point and the drift bands
      still run at every point at all three levels, so the band-hold cases
      and the drift are read as before.
    - A neighbour that only proves a pick is needed at that point's vmid
      alone. It now runs in a run held at vmid for one segment (release,
      3 ns of settling and four cycles), which costs about 0.4 of a band
      at three levels, and the search compares its frequency read at vmid
      with the fitted curves of the other bands. Against the fit at vmid
      of the same bands in the former three-level runs, these readings
      were 0.05 to 0.08 % higher on average and 0.24 % at most.

    The table below gives the band hold's runs and their ngspice counts
    before and after, from standalone runs of the pumps, vco and
    band_hold steps (schematic, fed by the bias block, at most three
    ngspice processes at once). The runs before repeat the counts and
    figures of the last clean-clone CI run exactly. The tuning runs'
    counts and every figure of the pumps and vco steps are unchanged.
    CPU time per iteration moved between 0.88 and 1.27 ms across the
    bench runs with the machine's load, so the CPU column comes from the
    same decks run again, before and after interleaved, three at a time.
    Each run also costs about 1 s of netlist loading and parsing, which
    the iterations leave out.

    | Corner | Runs | CPU (s) | Time points | Iterations | CPU after / before | Iterations after / before |
    |---|---|---|---|---|---|---|
    | tt_1v20_27C | 8, 12 | 168, 134 | 32704, 26215 | 147669, 120375 | 0.79 | 0.82 |
    | ss_1v14_125C | 6, 12 | 119, 92 | 28623, 19227 | 130652, 92007 | 0.77 | 0.70 |
    | ff_1v26_m40C | 4, 8 | 116, 68 | 26586, 15058 | 119194, 69713 | 0.59 | 0.58 |

    Two thirds of the former cost is not reached at tt and ss. At tt
    every one of the ten bands picked somewhere in the box must run at
    every point at three levels, and these 40 band runs alone take 75 %
    of the former iterations. Only the lowest and highest code picked
    for a target can set band_hold_vc_min_v or band_hold_vc_max_v, because
    a lower code is faster at every vc. The bands picked between them
    would then need their vmid and drift readings alone, but a band read
    at a single level costs 0.4 of a band, and with these counts the band
    hold at tt would still take more than 0.7 of its former iterations.
    A looser truncation error (trtol 14 instead of 7) took 16 % fewer
    iterations on the same eleven bands at tt, but read 0.11 % high on
    average against the default, which the tuning table (the corner's own
    point) keeps. At tt the 300 MHz picks at -40 C lie within about 0.3 %
    of a tie, so neither was taken.

    The rows before and after are given below. The readings of the bands
    run at three levels before and after moved by 0.11 to 0.13 % rms and
    0.48 % at most (band 17 at 0.4 V, -40 C and 1.26 V, ss), the scatter
    that any change of the time grid gives (note 14). vco_drift_pct fell
    by 0.12 points at tt and 0.22 at ff, where band 31 at 0.6 V read
    0.27 % lower at 27 C and 1.20 V. At ff the lowest vc is still met by
    band 31 picked at -40 C and 1.14 V, now run at 125 C and 1.14 V
    instead of 1.26 V.

    | Figure | tt_1v20_27C | ss_1v14_125C | ff_1v26_m40C |
    |---|---|---|---|
    | vco_drift_pct | 2.126, 2.003 | 3.726, 3.744 | 1.374, 1.157 |
    | vco_drift_300_pct | 2.126, 2.003 | 2.333, 2.291 | 1.374, 1.157 |
    | vco_drift_450_pct | 0.982, 0.925 | 2.021, 2.049 | 0.425, 0.486 |
    | vco_drift_600_pct | 1.947, 1.815 | 3.726, 3.744 | 0.847, 0.861 |
    | band_hold_vc_min_v | 0.5068, 0.5116 | 0.5028, 0.5027 | 0.5119, 0.5130 |
    | band_hold_vc_max_v | 0.7092, 0.7090 | 0.6767, 0.6767 | 0.6469, 0.6473 |

### Drawn oscillator

16. **Wiring of the drawn ring.** The oscillator is drawn by
    `layout/vco.py` in 189.2 by 63.6 um (12040 um2 in the signoff run of
    `signoff/vco.toml`). Four equal slices, one a ring node, each hold the
    X inverter and the Y latch half that drive their node, with the node's
    bank of 31 units right above it and each switch under its bottom plate.
    The nodes run on Metal3 through a channel between the PMOS and NMOS
    rows, with a vss track beside q0 and q3, and the V2I and starve bias sit
    at the left end, the output inverters at the right. DRC, LVS and
    extraction (capacitance only) pass. The extraction gives each ring node
    48.6 to 49.2 fF of wiring (1.2 % apart) against the 10 fF that the
    schematic estimates: about 15 fF from the bank's straps to the unit's
    own bottom plates, 9 to 13 fF to the other ring nodes, 11 to 15 fF to
    vss and 5 fF to the starved rails. vbn and vbp carry 48 and 67 fF
    against 8 fF, most of vbp's to vdd through the well.

    Magic writes every finger as a transistor of its own, 502 where the
    schematic has 74 with their finger counts, and the kit's model gives a
    finger simulated alone more capacitance than the same finger inside a
    device of ng fingers: at 0.6 V, 9 fingers of 3 um alone took 62.0 fF of
    gate and 17.6 fF of drain capacitance against 52.4 and 12.9 fF for one
    device of 9 fingers, with the same drain current to four digits (ngspice
    .op and .ac at 1 MHz, tt). With Magic's netlist as written, the ring ran
    10 % slower than with the same netlist merged (712.7 against 789.9 MHz at
    the top of the table at tt) and each tuning run took about four times the
    CPU time (130 to 160 s a band group against about 35). The benches
    therefore simulate Magic's netlist with parallel fingers merged into one
    device of ng fingers and parallel MIM units into one device of m units,
    as the schematic draws them, with every wiring capacitor kept
    (`layout/vco_netlist.py`). The tuning table on that netlist, fed by the
    bias block as in the blocks bench (signoff run of `signoff/vco.toml` by
    `make drawn` on commit 0e7ccd3, tuning bench), against the schematic with its estimated
    wire loads (clean-clone CI run of b962569):

    | Figure | tt_1v20_27C | ss_1v14_125C | ff_1v26_m40C |
    |---|---|---|---|
    | vco_high_mhz, extracted and schematic | 789.9, 790.5 | 670.7, 678.8 | 908.7, 897.8 |
    | vco_low_mhz, extracted and schematic | 216.5, 220.7 | 181.3, 185.5 | 264.7, 268.9 |
    | extracted over schematic, top and bottom | 0.999, 0.981 | 0.988, 0.977 | 1.012, 0.984 |
    | band_overlap_pct, extracted and schematic | 80.3, 81.7 | 74.0, 75.4 | 83.8, 85.1 |
    | kvco_over_f_min (/V), extracted and schematic | 0.654, 0.649 | 0.536, 0.538 | 0.693, 0.693 |
    | vco_power_mw at 600 MHz, extracted and schematic | 1.789, 1.792 | 1.350, 1.357 | 2.407, 2.414 |

    In frequency the estimated wire loads come close to the extraction. At
    the top of the table every bank switch is off, so the 15 fF onto the
    bottom plates hang on floating plates, and 11 to 15 fF go to vss against
    the 10 fF estimated. Without the estimates the schematic's top at tt is
    874.0 MHz, so the drawn wiring costs the ring 10 % there. vco_ibias_ua reads 11.24, 10.35 and 13.03 uA against 11.05,
    9.68 and 12.25 uA on the schematic, and 11.93, 10.21 and 13.07 uA on
    Magic's unmerged netlist; its cause is not found.

17. **Extracted ring in every bench.** Once the schematic lost its
    estimated wire loads, every bench that holds the oscillator (tuning
    table, band hold, spur gain, divider's top frequency, trims, ten cycles,
    the fitted oscillator's fit and the jitter step) runs its extraction
    with the fingers merged, and LVS compares the layout with
    `circuits/vco.spice` itself. The extraction against the bare schematic
    (`signoff sim signoff/vco.toml tuning --schematic` on commit 9e625a5,
    and the clean-clone CI run of 350b753 for the extraction) is:

    | Extracted over bare schematic | tt_1v20_27C | ss_1v14_125C | ff_1v26_m40C |
    |---|---|---|---|
    | top of the table (vco_high_mhz) | 789.9 / 874.0 = 0.904 | 670.7 / 751.3 = 0.893 | 908.7 / 988.9 = 0.919 |
    | bottom of the table (vco_low_mhz) | 216.5 / 226.0 = 0.958 | 181.3 / 188.7 = 0.961 | 264.7 / 275.1 = 0.962 |
    | kvco_over_f_min at 0.6 V | 0.654 / 0.645 = 1.014 | 0.536 / 0.533 = 1.006 | 0.693 / 0.684 = 1.013 |
    | vco_power_mw at 600 MHz | 1.789 / 1.785 = 1.002 | 1.350 / 1.347 = 1.003 | 2.407 / 2.406 = 1.000 |

    The ring loses 8 to 11 % at the top and 4 % at the bottom, well inside
    the 0.45 to 0.8 that a ring with long wiring can lose, because each
    node's 49 fF of wiring is small beside its bank. Range, overlap, band
    drift and band hold keep their margins, so neither the bank nor the
    ring was resized. The loop needs no new components either: it is
    fitted at each run from the measured tuning table, and the trims read
    375.8, 339.9 and 434.2 MHz/V at tt, ss and ff against 394.9, 343.7 and
    415.2 on the schematic with estimates. Phase margin (model) reads
    72.6, 72.6 and 71.3 deg, gain_match 0.986, 0.978 and 1.001,
    loop_gain_match 0.955, 0.963 and 0.952, correction_gain 1.056, 1.063
    and 1.048, lock_error_ps 29.6, 75.4 and 51.4 (clean-clone CI run of
    350b753). The trims are 5 % under the schematic's at tt and 4.6 % over
    at ff, so the ten cycles' departure moved from 23.3, 19.0 and 33.7 ps to
    29.6, 15.3 and 51.4 ps, still a fifth of the 250 ps row.

18. **Jitter estimate.** The ring's impulse sensitivity comes from 30
    kicks of 3 fC into q0 over one cycle of a transient at 600 MHz (band 3,
    vc 0.617 V at tt), with four kicks of 6 fC to check linearity, and the
    noise from .noise at 12 instants of the cycle with the ring held there.
    The first fit of the kicks had a 0.33 ps residual and its two passes
    round the cycle disagreed in sign near 1 rad, because the ring's period
    still drifted by 0.05 % over the 250 ns after release. A cubic drift
    fitted beside the kick steps brought the residual to 33 fs. The first
    noise deck stopped because KLU does not run .noise in ngspice 45, so the
    deck sets the sparse solver. Gamma_rms is 1.01 and its DC term 0.01 on
    q_max = 253 fC, and the four larger kicks depart 2.2 % from the fit.
    The estimate at tt is 3.17 ps rms of period jitter with spreading on,
    within the 7 ps row (signoff sim of the blocks bench at tt on commit
    a84a066, extracted oscillator, estimate).

19. **Bias noise sets the phase noise.** Of the 3.17 ps, 3.11 ps come from
    noise on the starve bias (V2I and bias block), 0.59 ps from the ring's
    own white noise and 0.02 ps from R1 and the pumps. Referred to vc the
    bias noise is about 10 uV/rtHz at 1 kHz and 0.3 uV/rtHz at 10 MHz: the
    bias current's noise is multiplied by the 8x and 4x mirrors into the
    starve gates, which have no filter because the V2I must follow vc well
    above the loop's 100 kHz. Period jitter meets its row, but the in-band
    phase noise is poor (about -46 dBc/Hz at 20 kHz in lock, and about 2 rad
    rms of phase error integrated from 1 kHz to 100 MHz), which a system
    that needs low accumulated jitter would not accept. The specification
    asks for period jitter only. The fix, not made, is a lower mirror gain
    from ibias into vbn with larger mirror devices, and a filter on the
    fixed part of the V2I, which does not carry the tuning.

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

12. **Correction gain 0.578 at ff.** The charge is not lost in the pumps or
    the detector. A standalone run of the ten transistor cycles at ff gave
    0.578 again, with a departure of 27.7 ps. Its open run drifted 52 ps a
    cycle (the trim left the ring 0.13 % fast), so the real leads fell from
    0.96 to 0.28 ns, while the linear loop, started with no frequency offset,
    kept them near 0.9 ns. The pump currents of the comparison also came from
    an ideal 2.5 uA, where the bias block gives 2.24 uA at ff. Replayed on the
    stored run, the linear loop with the open run's offset gives 0.907, and
    with the bias block's current as well 0.997 (model on the schematic run).
    The pulse run (pfd_sign with the bias block and the real filter) reads the
    charge a cycle on vc within 0.999 to 1.003 of the linear loop's for leads
    of 0.1 to 1 ns both ways at all three corners. The pumps and detector are
    unchanged; the comparison needs the open run's frequency offset.
13. **Force through the bias block's taps.** Fed from the bias block, the
    force run failed to settle: the taps' 49 kohm forced C1 + C2 with a
    6.5 us time constant and dragged the whole string, so vc moved 27 mV of
    100 in 2 us at tt. The filter now makes its levels from its own string of
    twelve 295 ohm units, switched on only while a level is forced
    (0.33 mA). A step from lo to hi settles within 1 mV in 0.66 us at ff and
    1.25 us at ss, where the 256-cycle count that follows the 25 settling
    cycles averages the last 2 mV down to under 0.1 mV.
14. **Force string.** Its end switches (30 and 20 ohm) took 2.5 % of hi - lo
    at tt and 4.6 % at ss from the 1/6 of vdd that CP3's reference assumes.
    At 120 and 48 um they take 0.7 to 1.1 %. Twelve short rppd units met a
    singular matrix at the first Newton step when forced. Four longer
    segments did not, but moved the step by 1.4 % at ss, so the twelve units
    stay and the force bench gives the string and decoder a .nodeset.
    Released, 0.6 Mohm at each end holds the string near vdd/2, where the
    operating point converges at once at every corner.
15. **Reference spur.** The spur run (ref_spur) places the detector, CP1 and
    CP2, CP3 at its calibrated code with its reference clocked by ref, and
    the bias block on the nets of the analog top, into the released filter,
    with the V2I's bias diode and tuning device as the loads. CP3's reference
    starts from the state its own bench left running, and vx starts below vc
    by what R1 carries in lock. fdiv sits at the static offset where the
    pulse run's net charge a cycle on vc and vx is zero (14 to 26 ps ahead
    of ref). CP3's own current then ramps vc by about 0.4 mV/us, as on the
    spread's ascent where the divider path follows it, and the reader takes
    that drift out before it reads the 25 MHz tone over four whole cycles
    after two. The tone is steady within 2 % from the first cycle. The table
    below gives the figures of the standalone runs (schematic). Each run
    takes 20 to 24 CPU seconds.

    | Corner | Ripple at fref (uV) | Kvco (MHz/V) | ref_spur_dbc |
    |---|---|---|---|
    | tt_1v20_27C  | 3.64 | 397 | -90.8 |
    | ss_1v14_125C | 3.03 | 333 | -93.9 |
    | ff_1v26_m40C | 1.98 | 418 | -95.6 |

    A phase error is what raises the spur. With fdiv 1 ns late, about the
    descent's error at a G_m of 0.7, the ripple is 63 uV and the spur
    -66 dBc at tt. The filter's stored charge (C2 vc + C1 vx) gains 0.06,
    0.05 and -0.01 fC a cycle beyond CP3's current at tt, ss and ff, which
    is under 100 ps of phase at the pumps' net gain of 0.64 uA. CP3's
    reference also puts a 0.1 uV tone on ibias_vco, which the figure does
    not count.
16. **Spur under mismatch read out of lock.** A mismatch sample draws the
    pulse run and the spur run apart, so the pulse run's offset came from
    another draw. In sample 2 at tt (signoff sim) fdiv sat 382 ps after ref,
    the filter gained 0.26 fC a cycle beyond CP3's current, and the spur read
    -73.1 dBc with 26 uV of ripple. A run whose excess charge is worth more
    than 100 ps of lag now runs once more at the lag that the charge gives,
    with vx moved by CP1's share of the move through R1. Sample 2 then locks
    5 ps ahead of ref with 0.003 fC a cycle left and reads -99.9 dBc
    (standalone rerun on the sample's own header, schematic), at 48 CPU
    seconds for the two runs. Sample 1 needed no second run (-97.5 dBc).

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
7. **Self-biased Vgs reference bent.** A Vgs/R loop biased by its own
   current fell by 2.2e-3 /K at -40 C and 3.6e-3 /K at 125 C (W/L = 2, tt),
   because a falling Vgs lowers its own current and so its Vgs again. Run at
   a copy of the PTAT current instead, the same device at W/L = 4 falls by
   2.2e-3 /K from end to end within 0.1e-3 /K, and a zero-TC blend of the
   two cores alone stays within 0.5 % from -40 to 125 C (tt). The loop then
   has no zero-current state of its own and starts with the beta
   multiplier.
8. **Longer output units.** 1u/4u units in place of 1u/2u cut ibias_vco's
   rise from 1.14 to 1.26 V from 0.85 to 0.6 % (ss, 27 C), but doubled the
   start-up (0.89 us at ss), and the run at tt stopped on a singular-matrix
   warning at vlo, which was not followed up. The units stay at 1u/2u.

### Bias over temperature

The bias block sums two currents. The beta multiplier gives a PTAT current
of 2.5 uA a branch (K = 4, rppd R1). A second NMOS (MC1, 8u/2u, weak
inversion) runs at a copy of that current, and a follower holds its Vgs
across an rppd R2 of 90 kohm, which gives a CTAT current of 2.5 uA. Every
PMOS mirror is built of one 1u/2u unit of 0.25 uA, and each output sums
units from the two gate lines as the table below gives.

| Output | PTAT units | CTAT units | Aim |
|---|---|---|---|
| ibias_cp | 4 | 6 | 2.5 uA, near zero TC |
| iref3 | 3 halves | 5 halves | 1.0 uA, near zero TC |
| ibias_vco | 6 | 37 | 11 uA at 27 C, ring flat at the mid force level |

At ss, -40 C and 1.14 V, where the gate-source voltages are highest, every
PMOS mirror keeps 0.37 V or more across it (MC4 0.41 V, the ibias_cp
output 0.38 V, each stacked half unit of iref3 0.50 V), MC2 keeps 0.34 V, and the start-up sense node sits at
0.22 V, which holds the kick off. Enabled there, every output settles to
within 5 % in 0.82 us without overshoot (standalone transient of the
bias_op deck with the ss header at -40 C, schematic).

The oscillator's share was set in three attempts, each run by the blocks
bench's bias, vco and band_hold steps at every corner (standalone runs,
schematic). The figures are listed below.

| Attempt | ibias_vco | Corner | vco_drift_pct | band-hold vc | vco_high_mhz |
|---|---|---|---|---|---|
| 1 | 5 + 35 units, 10.3 uA at tt | tt | 2.74 | 0.523 to 0.643 V | 778 |
| | | ss | 3.18 | 0.533 to 0.684 V | 670 |
| | | ff | 1.35 | 0.465 to 0.640 V | 885 |
| 2 | 5 + 38 units | ss | 4.52 | 0.466 to 0.730 V | 687 |
| 3 | 6 + 37 units, 11.1 uA at tt | tt | 2.32 | 0.513 to 0.648 V | 803 |
| | | ss | 3.47 | 0.477 to 0.721 V | 690 |
| | | ff | 1.16 | 0.407 to 0.646 V | 912 |

Attempt 2 raised the current without more PTAT share, and the 600 MHz band
at ss then fell by 3.0 % from -40 to 125 C. A larger fixed current leaves
the V2I's tuning current a smaller share, so the ring needs a smaller TC.
Attempt 3 is kept. The rest of the drift is not the bias block's to
remove. Bands with more of the bank switched in speed up when hot, as the
bank's switches lose conductance, so at tt the 600 MHz band falls by 1.3 %
from cold to hot and the 300 MHz band rises by 1.3 %. The ring also
speeds up with the supply, by 0.6 % at tt and 1.5 % at ss from 1.14 to
1.26 V. ibias_vco's own rise of about 1 % gives 0.5 % of it.

The pump and CP3 currents over the box (-40 to 125 C, 1.14 to 1.26 V, at
the corner's process and passives) are given below, as the largest
departure from 2.5 and 1.0 uA.

| Corner | ibias_cp | iref3 | ibias_vco, -40 and 125 C |
|---|---|---|---|
| tt | 4.2 % | 2.3 % | 12.13 and 9.56 uA |
| ss | 2.2 % | 1.8 % | 12.21 and 9.71 uA |
| ff | 9.1 % | 6.6 % | 12.14 and 9.44 uA |

7. **CP3 followed the beta multiplier.** Its unit current moved +21 % at ss
   and -10 % at ff, where the gain calibration needs 2.2 nA x (C1 + C2) /
   132 pF x (hi - lo) / 0.2 V. It now comes from a switched-capacitor
   reference: a 106 fF MIM is emptied and then filled from a node held at
   7/12 of vdd once a reference cycle, so the current is C x vdd x fref and
   enters the old 1 uA mirror chain. Its step departs -0.4 % (ff), -0.7 %
   (tt) and +1.6 % (ss) from that target (blocks bench, cp3 step). The
   reference's own output ripples 2.2 % peak to peak at 25 MHz, the 7 pF gate
   lines leave 0.002 % at CP3's output at code 63, and the bias block's iref3
   output moves 0.1 mV (tt).
8. **Integrator runaway.** The first reference integrated on a capacitor from
   the amplifier's output to the summing node. The mirror's current then
   lifted both plates together, the 2 uA amplifier could not hold them, and
   the loop ran to the rail (cp3 explore run, tt). The summing node now has
   its own 2.9 pF to vss and the amplifier drives an RC loop filter.
9. **Reference ringing.** A loop at 4.5 MHz against the 25 MHz sampling rang
   at 2 MHz and had not settled in 2 us (tt). Near 1 MHz it settles to 0.03 %
   in 1 us once its amplifier has slewed.
10. **Transfer switch.** An NMOS alone left the MIM 47 mV short of the
    summing node at ss, 125 C (threshold drop), and the reference read 6 %
    low there and 0.2 % at ff. A transmission gate fills it at every corner.
11. **DAC table in a transient.** The DAC's nanoamp nodes take hundreds of
    nanoseconds to settle after a code step at low codes, so a transient
    sweep of 64 codes read garbage in 20 ns windows. The table is swept in
    DC with the reference's loop nodes and first mirror held at the levels
    the running reference settled to. The running DAC at code 63 agrees with
    it within 0.003 % at every corner.
12. **Kick at each turn.** A change of direction moves the idle sum node by
    about 0.2 V and kicks the 7 pF gate lines through the units' overlap
    capacitance. The running DAC reads 1.4 to 2.1 % off 240 ns after a turn,
    and the gate lines recover with a time constant of several
    microseconds. The DAC is unchanged and the kick stays open.
13. **Reference bench start.** From its own operating
    point the reference carries no current and slews for 2 us before its
    loop closes. The bench starts it near its operating point and checks
    that its last cycle moves under 0.2 %.
14. **Dead force string.** Once the filter made its own force levels
    (section 2, note 13), the bias block's string of twelve 16.4 kohm
    units and its outputs vlo, vmid and vhi fed nothing, but the string
    still drew about 6 uA. With en low it floated between its two open
    switches, and at tt the bias bench's start-up transient stopped on a
    singular matrix inside the string at its first operating point. The
    string, its switches and the three outputs were removed, and the
    filter lost its unused level inputs. The oscillator benches now take
    vmid from the filter's mid level in the pumps step's force run. The
    band-hold run scales it with the supply for the other points of the
    box, because the filter's string is a ratio of vdd, where before it
    read the bias block's tap at each point. CP3's tracking figure already
    took its force step from the same force run.

    The table below gives the block after the change at each corner, from
    the blocks bench's bias, pumps, cp3, vco and band_hold steps
    (standalone runs, schematic). With the string still in place the same
    steps gave 33.68 uW at ss and 41.36 uW at ff, vmid taps of 0.5697 and
    0.6298 V, and the same currents and cp3_tracking_pct to the digits
    given. The band-hold vc moved by 1.4 mV at most (tt, whose vco and
    band_hold steps ran without the bias step). The tuning runs moved by up
    to 0.27 % at single points as their time steps fell differently, and
    vco_drift_pct at tt read 2.32 % against 2.08 % from one such point
    (band 27 at 0.6 V, -40 C and 1.14 V, 296.12 against 296.80 MHz).

    | Figure | tt_1v20_27C | ss_1v14_125C | ff_1v26_m40C |
    |---|---|---|---|
    | ibias_cp, ibias_vco, iref3 (uA) | 2.550, 11.08, 1.014 | 2.483, 9.671, 0.985 | 2.644, 12.19, 1.047 |
    | Bias power (uW) | 29.82 | 27.80 | 32.34 |
    | Start-up (us) | 0.392 | 0.461 | 0.325 |
    | Mid force level at the corner's supply (V) | 0.5994 | 0.5693 | 0.6299 |
    | cp3_tracking_pct | -0.68 | +1.46 | -0.36 |
    | band_hold_vc_min_v, max | 0.509, 0.646 | 0.477, 0.721 | 0.407, 0.645 |
    | vco_drift_pct | 2.32 | 3.45 | 1.35 |

15. **Table check on the mismatch samples.** In a clean-clone CI run every
   mismatch sample stopped in the cp3 step: the held table's top code
   departed 1.4 to 4.4 % from the running DAC, against 0.0001 % at the
   locked corners. The reference's state is taken in one deck and held in
   the table's, and a sample draws each device in its deck's own order, so
   the two decks are two different draws. On a sample the check is now
   printed and not applied, and the model takes the table's draw.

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
6. **Output gate.** clk_en is retimed by two kit flip-flops cleared by
   clk_en itself, and passed by the kit's clock-gating latch, so the gate
   changes only while ck is low. In the gate run (clk_en toggled at sixteen
   phases of 600 MHz, the ring stopped low for six periods and restarted
   with a runt) the shortest pulse is 93 to 96 % of a half period and the
   output stays low while closed. At 25 time steps a cycle the crossings
   read the shortest pulse 3 % short, so the run takes 40.
7. **Gate closing at a random phase.** Cleared by clk_en itself, the
   flip-flops of note 6 dropped the latch's enable at a random phase of ck.
   The kit's clock-gating cell needs its enable settled from 55 ps before
   to 20 ps before the rising edge at typical (88 and 30 ps at slow, 1.08 V,
   125 C, from the kit's timing libraries), so 2 to 3.5 % of closings at
   600 MHz could give a runt or a metastable pulse. clk_en now enters the
   first flip-flop and the second follows it, and both are cleared by the
   oscillator's en, only while the ring is stopped. The latch's enable then
   moves just after a rising edge, while the latch is opaque. The gate
   closes within 3.25 periods after clk_en falls and passes pulses again
   within 3.5 periods after it rises. In the gate runs (each close and open
   stepped across the period, 2 ps apart within 80 ps of ck's rising edge
   and 50 ps apart elsewhere, then the ring stopped and restarted with
   clk_en low) no runt was seen, and the shortest pulse was 96.2, 95.4 and
   97.4 % of a half period at tt, ss and ff.
8. **Phases at the pins.** clk_en reaches the block 34 to 68 ps after ck
   through the bench's buffers (ff to ss), and at 40 steps a cycle the
   crossings scatter by about 2 ps. The source's fine span covers skews of
   10 to 90 ps, and the phases reached are read as the planned ones moved
   by the median skew, which every edge must match within 5 ps.
9. **Record ending before the clock.** At ff the gate run's last open span
   ran 0.9 periods past the last clock edge and counted one pulse missing
   in each run. The record now ends with the clock.
10. **Divider range.** The ratio sweep ran at 660 MHz only, while the band
    search and the calibration run the divider at up to the fastest band's
    frequency (690, 803 and 912 MHz at the top of the tuning tables at ss,
    tt and ff). It now runs at 1.05 times the top of the corner's table and
    660 MHz at least (724, 843 and 957 MHz), and every ratio divides there.
11. **Divider bench time.** The single sweep run took 6 to 8 minutes at tt.
    The ratios now run in three chains side by side after the start run and
    beside the power run, which stops after two settled intervals (62
    instead of 82 cycles, delay within 0.4 ps). With the machine shared
    (load 7 to 10 on 8 cores) the step took 156, 138 and 166 s at tt, ss
    and ff, above the aim of two minutes. Its floor is a third of its CPU
    time (150, 133 and 156 s). A tenfold charge tolerance saved 15 % of the
    iterations but stopped two chains at ff with timestep too small, so the
    defaults are kept.
12. **Delay in the counting runs.** At 100 ps steps ck to fdiv reads 212 to
    224 ps against 184 ps at 10 ps steps (tt, 660 MHz), so the sweep errs on
    the slow side.
13. **Divider sweep length.** In the clean-clone CI run at tt the sweep runs
    mmd_sweep_0 to _2 took 144, 146 and 110 s of CPU (7087, 7232 and 5397
    time points, 48974, 49607 and 38068 iterations), beside 16 s for
    mmd_start and 47 s for mmd_power. The step limit does not set this
    cost, because the divider's own edges hold the step below it. The start
    run took 14 to 17 s with 4540 to 6570 iterations at limits of 25, 50,
    100 and 200 ps (tt, 843 MHz), so the cost follows the cycles counted.
    Each ratio had been written for two intervals, and the second write
    left p as it was, so every change of p came 0.2 ns after fdiv and the
    0.85 ns placement was never taken. Each ratio is now written once and
    entered from another ratio (8 no longer heads its chain), and the
    writes alternate between 0.2 and 0.85 ns, so both placements change p.
    Ratio 8 is still held over whole intervals in the start run, and 24 in
    the power run. At tt the sweep runs took 56, 66 and 46 s (3915, 3933
    and 3063 time points, 26518, 26491 and 21077 iterations) at 830 MHz,
    and the whole mmd step 223 s, with no ratio error and a latency of one
    interval (standalone, schematic). At ss the sweep runs took 55, 49 and
    44 s (3948, 3966 and 3163 time points) at 713 MHz and the whole step
    189 s, at ff 58, 53 and 55 s (4089, 4047 and 3245 time points) at
    943 MHz and the whole step 208 s, each with no ratio error and a
    latency of one.
14. **Gate sweep span.** The source's fine span covered skews of 10 to 90
    ps (note 8), 121 of the 149 phases, and the gate runs outbuf_gate_0 to
    _2 took 121, 121 and 115 s of CPU (27504, 27515 and 26941 time points,
    101885, 101920 and 99841 iterations) in the clean-clone CI run at tt.
    A skew run of 11 periods, with clk_en toggled at five phases across
    the span, now measures the rising and falling skews at the corner
    beside the load run. The fine span is centred on their mean and widened
    by half their difference and 6 ps, the scatter allowed between the
    skew run and the gate runs. A skew outside it shows as a phase gap, so
    the row still fails. At tt the skews read 45.2 and 48.9 ps, the sweep
    takes 118 phases (89 fine), and the gate runs took 79, 83 and 68 s
    (22350, 21857 and 21852 time points, 82701, 80843 and 80836
    iterations), the skew run 4 s. The shortest pulse read 96.3 % of a half
    period, with no runt and no missing pulse, 7e-6 % of vdd while closed
    and a largest gap of 2 ps (standalone, schematic). At ss the skews read
    61.9 and 67.6 ps, the sweep takes 120 phases and the gate runs took 89,
    96 and 86 s (about 20750 time points each), at ff 35.1 and 36.9 ps, 118
    phases and 110, 88 and 90 s (23878, 23340 and 23297 time points). The
    shortest pulse read 95.5 and 97.4 %, with no runt, no missing pulse and
    a gap of 2 ps at both. The step limit stays at 40 a cycle. A gate run
    of 15 phases read the shortest pulse as 97.3 % at 100 steps a cycle and
    96.6 % at 40. Another read 96.6, 96.1 and 95.6 % at 40, 20 and 10 steps,
    and its iterations fell by only 8 % at 10 steps (35074 to 32257), so a
    coarser limit would trade the reading's accuracy for little (tt).
15. **Gate run cost.** The gate runs cost about 240 s of CPU a corner.
    Their cost follows the clock's edges, not the step limit. Over the
    first 100 periods of outbuf_gate_0 at tt the run took 23844, 23922,
    22727 and 22276 iterations at 40, 30, 20 and 10 steps a cycle, while
    clk_out's crossings moved by up to 14, 31, 39 and 39 ps from a run at
    400 steps and the shortest pulse read 96.3, 95.7, 93.9 and 93.9 %
    against 97.4 %. With clk_en held low the same stretch took 20305
    iterations, and held high 23424, so about 200 iterations a period go to
    the clock passing through the flip-flops whether or not the gate passes
    pulses. A test cycle needs 3 periods closed, 3.5 to the first pulse and
    a whole period open, and it must span whole periods to keep every phase
    on the source's rising edge, so CYCLE stays at 8. Gear integration took
    more points, and a truncation tolerance of 25 or a charge tolerance of
    1e-13 read false runts. A relative tolerance of 2e-3 saved 8 to 19 % of
    the iterations but moved the shortest pulse at ff from 97.4 to 96.9 %,
    and it was not taken. The stop and restart, at the same phases in every
    run, now ends only the last run. The other two end two periods after
    their last test cycle, which also brings that cycle's open span into
    the missing-pulse check (the close before the stop had cut it below a
    period). At tt the gate runs took 21244, 20747 and 21852 time points
    and 79036, 77170 and 80836 iterations, against 22350, 21857 and 21852
    points and 82701, 80843 and 80836 iterations before (standalone,
    schematic), and every figure was as before.

## 5 Logic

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
5. **Reserved port name.** The filter's force select cannot be called
   `force` in SystemVerilog, so the port of `sscg_ctrl` is `vc_force[1:0]`.
6. **Local variable in a clocked block.** A band variable declared inside the
   sequencer's always_ff made slang warn of an asynchronous load value
   missing. The bisection's kept band is now a continuous assignment.
7. **Reset test that reset nothing.** With rst_n given 0 in its declaration,
   the flops never saw a falling edge and 16 outputs stayed unknown (reset
   test, Icarus). The test drives rst_n from unknown to 0 after 1 ns, as a
   chip's reset does; with one flop's reset removed it reports that output.
8. **Writes lost in reset.** The bench's first writes of N came in the two
   cycles in which the reset synchroniser still holds the logic, so N = 12
   and 18 searched for 600 MHz (bench at tt, model). Register writes now
   start on the fourth cycle after reset.
9. **Bench time.** The model's cycle loop took 0.9 ms a reference cycle when
   first merged and 0.12 to 0.29 ms after its closed-form phase, and
   Icarus with the synchroniser model took 138 us a cycle against 69 us
   without it. Cycles in which no current flows and vc has settled (bias
   wait, search, calibration) are computed from the divider's count at one
   frequency, and the synchroniser model tests each bit only when its input
   moved within the aperture (85 us a cycle). A cold start then takes about
   a second of CPU.
10. **Divider ratio ahead of the logic.** At divider 8 three fdiv edges fall
   in one reference cycle, and the plant asked for a ratio the logic had not
   given yet. In such cycles the latest ratio stands in, which only delays a
   change of ratio by an edge.
11. **Turn detection in the bench.** The per-cycle rule checks overwrote the
   previous status before the cases compared it, so no turn was ever seen
   and every spreading case failed (bench at tt, model). The bench keeps the
   previous and present status apart.
12. **Lost divided edges.** A case of the whole bench read a smoothed peak
   of +0.043 % where the same case alone read +0.003 % (turn: off before
   the bottom turn, tt, model). Two bench faults lost fdiv edges, which
   shifts the divider's ratios against CP3 by a cycle: a new test started
   its edge player from the wrong parity, and an edge in the last
   picosecond of a cycle was recorded after the next cycle had begun. The
   player now starts from the bench's own parity, edges are placed at most
   39.99 ns into a cycle, and every cycle checks that the logic has seen
   each edge the plant made. Each case also starts the synchroniser model
   from a seed of its own and keeps the plant's time from its own reset, so
   a case run alone repeats its run in the whole bench.
13. **Phase step when spreading stops.** The modulator clears its state on
   the first cycle where the phase it still owes is at most half a VCO
   period. After whole spread periods that phase is the fraction of
   0.04 x depth x N (0.0014 at N = 24 and depth 50, but 0.44 at N = 13 and
   depth 47), and the loop sees it as a phase step. Switching spreading off
   before a top turn at N = 13 and depth 47 lifted the smoothed clock
   0.058 % above N x fref at Kvco/f 0.7 /V and 0.067 % at 0.9 /V, against
   the 0.05 % of the rule (logic bench, model). sscg_mod now has a BLEED
   parameter, set in sscg_ctrl: after the stop u runs 1/1024 above or below
   1 until the stage-1 residue reaches a whole period, at most 512 cycles,
   so the phase arrives as a ramp. The same cases then read +0.011 % and
   +0.012 %. The parameter is off by default, so the loop decks' wrapper
   and the model's copy of the modulator keep the stop they had.

14. **Placement window against the supply.** The force levels are 5/12,
   6/12 and 7/12 of vdd, so the accepted x = -0.5 to 1.5 reached 0.38 V at
   1.14 V and 0.84 V at 1.26 V, outside the 0.4 to 0.8 V in which the pumps
   are cascoded. The spread's bottom must now lie at x >= -1/4 and its top
   at x <= 5/4, which is 0.43 V at 1.14 V and 0.79 V at 1.26 V. A count off
   each way on both counts moves x by 1.5 / D (0.037 at D = 41, N = 12 at
   ss), which stays inside. The rule sits in sscg_cal_code beside the code,
   and the model's placement is checked against it in Icarus. The
   nearest-level thresholds stay at x = 0.25 and 0.75, because they pick the
   nearest of the three levels whatever the window, and the narrower window
   only shortens the largest step from the release level to 0.25 of
   hi - lo. The logic bench now makes the levels and CP3's step from the
   supply of each corner's table. Three sweep cases miss and set cal_error:
   ff at N = 12 with shifts -0.5, 0 and +0.5, where band 31 locks at 0.461,
   0.442 and 0.424 V, so the spread's bottom lies at x = -0.34, -0.43 and
   -0.51 with the levels at 1.26 V (logic bench, model). No rule in x can
   take them, because x = -0.4 is 0.441 V at 1.26 V but 0.399 V at 1.14 V.
   A window to x = -3/8 would take the first, but a count off could then
   place the bottom at 0.396 V at 1.14 V. They need a slower band 31 at ff
   or force levels that do not follow vdd.
15. **Gate open while the clock settles.** Lock (four 64-cycle windows
   within one count) bounds the frequency only to 1.6 %, and the gate
   opened with it. In the case that writes the band override while locked,
   band 3 was released from lo 48 mV below its lock point, and the 1 us
   average of the clock stood 0.221 % above N x fref for 3 us after lock
   with the gate open (logic bench, model, tt table scaled). The model
   showed 0.083 % at N = 24 at tt, released from mid 22 mV away, and 0.17 to
   0.22 % with the lock point 40 to 48 mV above its level (model, block runs
   at tt). The gate now opens four windows (10.24 us) after lock, while
   spreading still starts at lock. The case then read -0.0027 %, every
   sweep and band-step case opens the gate 256 cycles after lock with at most +0.0019 %,
   and the model gives at most +0.0027 % at tt and +0.0060 % at ss over
   every start-up and window edge (logic bench; model, blocks bench steps
   bias, pumps, cp3, vco and model, standalone).

16. **Bench time in CI.** The cocotb tests ran one after another in one
   Icarus run, 283 s in the clean-clone CI run of 34c1528, of which the
   sweep took 146 s and the band steps 104 s. The logic bench runs in the
   faults check too, for the fault on the logic, where it was the longest
   job once the blocks bench got shorter. The tests now run in three
   Icarus runs side by side (the sweep, the band steps, and the other six)
   on one build, and the bench fails a test that is in no group. A fresh
   cocotb runner for each run stopped with an AttributeError, because a
   runner keeps its sources from the build, so each run takes a copy of
   the built runner. All 243
   cases passed in 90 s (standalone), and with the stale CP3 code of the
   faults check two cases failed, as before.

17. **Modulator multiply in clk_div.** The first flow run (clk_div at
    8.8 ns, 113.6 MHz, the ff oscillator's top over the calibration ratio of
    8) missed setup by 1.66 ns through depth x n x gain in the clk_div
    domain. The step is now formed on the reference side from the held word
    and captured beside it. The modulator's bit-for-bit test against the
    model and the logic bench pass unchanged.

18. **Ripple carries in the modulator.** The stage-1 sums then missed by
    1.2 to 2.8 ns: Yosys's generic abc pass ran with no delay target over
    the flattened block, and the adds became ripple carries. The sums are
    written as carry-save and Kogge-Stone trees, and synthesis maps each
    module on its own with abc given a 4 ns target, which took the slack
    after placement from about -2 to -0.1 ns.

19. **div_p after clk_div.** The routed logic then missed setup by 0.68 ns
    at the slow corner on three div_p outputs (flow bench under `signoff
    sim` on commit 33146a9): the path from the modulator's y through
    n + y - 1 to the port took 2.48 ns against the 2 ns that the divider
    allows, 0.74 ns of it in the clock tree. A budget of 1 ns, as far as the
    clockpath bench checks, cannot be met by any logic behind a 0.7 ns tree.
    While the modulator runs, div_p now comes from a register loaded with
    n - 1 + y beside y, and otherwise it is n itself, as before. The
    modulator stays bit for bit with the model, and the setup slack is
    0.012 ns (`make logic` on commit e3f9524). The flow took 10.4 minutes
    and 25.5 CPU minutes on three cores.

20. **Flow stages side by side.** In the clean-clone CI run of fcb3710 the
    flow bench stopped at once with make's "No rule to make target
    2_1_floorplan.sdc": CI runs the sign-off under make -j3, whose jobserver
    reached the flow's own make through MAKEFLAGS, so floorplan started
    before synthesis had written its netlist. The flow script clears make's
    jobserver flags (commit 1dcba18); with MAKEFLAGS=-j3 it then ran the
    whole flow on a clean clone, where the script before failed in seconds.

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
17. **d_osc at ff, the cause.** The stops of note 15 come from d_osc's own
   phase. It adds frequency times step to a phase that is never wrapped, so
   after 1000 divided cycles one unit of the last place of that phase is
   1.1e-13 of a cycle, 4.5e-21 s at 25 MHz. The next edge is recomputed from
   that phase at every analog call and queued again, and a copy that lands
   a few e-21 s after the edge that was just taken asks for a step of that
   size, which matches the 3 to 5e-21 s steps of the ff stops (read from
   ngspice's source and the stop times, not run apart). A slowly moving
   control input makes it likelier, so the runs in lock failed most. The
   fitted runs no longer use d_osc or any queued edge. The oscillator's phase
   over N is integrated against the reference time base on its own node
   (ph, 1 V for 1 ns of lead), which stays within the loop's phase error, and
   the running sum of the divider's ratios less N (skip) enters as a voltage
   that steps between divided edges. The divided clock is a smooth function
   of time, ph and skip with the slope of the reference's edge.
18. **An analog edge into the logic.** With the logic clocked from the
   fitted divider's smooth output through a bridge, the settling run stopped
   with timestep too small at a divided edge (415 ns at ss, schematic), as
   the runs of note 4 did. Clocked from a digital source file at the
   reference rate, with d_cosim in the run, it still stopped at 470 ns at ss
   with reltol 3e-3. The modulation logic takes nothing from the analog
   circuit (its clock runs at the reference rate, and its settings are
   fixed), so it now runs alone in d_cosim (loop_logic, under a second), and
   its outputs are replayed into the spreading run: the ratios as skip, the
   CP3 direction and enable through kit buffers. The fitted runs hold no
   XSPICE device, which also keeps trtol at 7 (an XSPICE file source for
   skip had doubled the time points, note 2).
19. **Divided pulses passed over.** Without breakpoints, a step could pass
   over a whole divided pulse: with a 1 ns pulse one 3.5 ns step did at
   248 ns at ss, the detector missed that edge and the loop slipped cycles
   (ph at 22 ns after 1.4 us, schematic). The fitted divider is now high for
   half a cycle, which no step can pass over. A capacitor on the logarithm of
   the time to the next divided edge, meant to shorten the steps as an edge
   nears, was passed over the same way when tried alone and was dropped.
20. **Detector set again after a reset.** With steps of up to 3 ns around
   the divided edges, the settling run at tt went the wrong way from the
   2 ns step: at 135.0 ns the dn flip-flop set itself again 2.4 ns after a
   reset, with its clock still high and no new edge, and held dn on until
   the next reference edge (schematic). With a 0.1 ns step limit the same
   deck did not. The flip-flops' inner nodes hold a few fC, under the floor
   that chgtol puts on the truncation error, so long steps went unchecked
   there; chgtol 1e-16 also cured it at four times the time points. The
   runs that behaved so were also the ones that stopped with timestep too
   small, at divided edges far from any breakpoint (0.13 to 4.7 us at tt and
   ss; vntol 1e-4, backward Euler, trap, rshunt, KLU and pivrel 1e-3 did not
   help). A zero-valued source now puts breakpoints 1 ns apart within
   3.5 ns of every reference edge, rising and falling, which keeps the steps
   under about 0.5 ns wherever the divided edges lie, and in lock both
   clocks fall together inside the reference's own breakpoints. Breakpoints
   0.5 ns apart gave the same phase errors within 10 ps at a third more
   time points. The detector also starts reset (.ic on its flip-flops'
   outputs): the operating point had left dn set, and each reference edge
   was then paired with the divided edge before it. With vntol 1e-4 as well,
   1 us of settling and 2 us of spreading ran through at tt with either
   breakpoint spacing, and without it the settling run stopped at 0.25 us,
   so it is kept. The stops were not cured: a later spreading run at tt
   stopped at 2.87 us, 1.1 ns before a reference edge fell, with nothing
   switching, and a settling run in 0.5 us segments stopped at 0.13 and
   0.61 us, at divided edges. The cause is still not known.
21. **Runs in segments.** The fitted runs now go in segments of 3 us. Each
   segment saves every node and prints their values at its last point, and
   the next one starts from them, held by .ic while ngspice solves the
   devices' inner nodes, with every source moved to the segment's time base.
   A segment that stops with timestep too small runs again from its own
   start with a step limit 10 % shorter, up to three times. In 1.2 us of
   settling at tt in 0.5 us segments, with two stops and two runs again, the
   phase errors matched the run without segments within 1 ps (schematic).
22. **Cost of a fitted microsecond.** Measured at ss before the breakpoints
   (iterations of 2 us of the spreading run, schematic, the machine shared):
   the d_osc deck 13.7 k a microsecond; reltol 3e-3 halved it but stopped
   runs with timestep too small; trap saved 16 % and stopped runs; chgtol
   1e-13 and 3e-14 stopped runs; trtol 12 saved 4 %. The PSP model takes 10
   to 14 us a device evaluation, which makes up 90 % of the time, and every
   one of the 404 devices of the fitted runs (CP3 122, detector 100, pumps
   67, filter 54, bias 44) is evaluated at every iteration. With the
   breakpoints of note 20 a microsecond took 18 k iterations and 81 s of
   settling, and 13 k iterations and 60 s of spreading, at tt (schematic,
   the machine shared). Kept: gear with ngspice's tolerances and the
   shortest runs: 14 us of settling (the linear loop's largest error over
   ten cycles is 107, 148 and 97 ps there at tt, ss and ff) and 1.11 spread
   periods, the least the spread reader takes.
23. **uic and the devices' inner nodes.** The transistor runs first started
   with uic from the static blocks' operating point. ngspice refuses an .ic
   on a device's inner node, so every gate's inner node starts at zero, and
   its first charge pulled the bias lines: ibias_vco stood at 1.58 V after
   20 fs and the ring ran at 488 MHz after 100 ns (tt, schematic). The runs
   now start from that point held by .ic, without uic, so ngspice only
   solves the devices' inner nodes and the drivers around the chip. With
   the divider and output buffer left out of the point, the op of one trim
   run at tt failed gmin and source stepping and had not left ngspice's
   transient op after 20 minutes, where its twin 5 mV away started at once.
   The point (loop_parts, 67 to 72 s at tt, after gmin stepping failed and
   source stepping passed) now holds every block, the ring off and the ratio
   at N, and is taken once at the first preset; each run moves vc, vx and
   the MIM capacitors' inner plates to its own preset.
24. **New ports.** CP3's switched-capacitor reference is clocked by the
   reference in every loop run, and starts where CP3's own bench left it
   running (its .ic state), because its amplifier slews for microseconds
   from an operating point. The transistor runs open the output gate through
   a kit buffer, so the output buffer drives its 0.5 pF as in lock.
25. **Parts point at ff.** Joined in one deck, the analog blocks' operating
   point at the preset failed gmin and source stepping at ff and had not
   left ngspice's transient op after 15 minutes (twice). With every net
   between blocks cut and held (the bias lines at the bias bench's point,
   the detector's outputs, ckp and fdiv at their reset levels) it still
   failed, because the whole deck steps gmin and sources together while
   the divider needs source stepping and the detector true gmin stepping.
   Each block now takes its point in a run of its own with its ports held,
   and the transistor runs start from the joined points: 18 s wall at ff
   for all eight, the divider's 8 s of CPU the longest (schematic).
26. **Trim runs too short.** Started from its own operating point, the
   divider counts a whole ratio before its first edge, which came at 40 ns
   at tt, so the 150 ns trim runs held three divided edges where four are
   read (tt and ss). They now run 200 ns.
27. **Correction gain against the open run's offset.** The trimmed vc still
   misses N x fref by the trim's error, and the linear loop compared with
   the ten cycles started at exactly N x fref, so part of the pumps' charge
   went to an offset the prediction did not have (section 2, note 12). The
   linear loop now starts with the open run's frequency offset, read from
   the drift of its phase errors.
28. **Spreading run length.** The spread reader takes 1.11 spread periods,
   35.6 us of spreading run, which at 60 to 80 s of CPU a microsecond is
   the longest chain of segments in the bench and sets its wall time. The
   loop's spread is now read over one falling half period and 4 us of the
   rise: the turns come from the replayed logic (CP3 enabled at the top
   turn, its direction changed at the bottom), a line is fitted to each side
   1 us clear of the turns, the top vertex is the falling line at the top
   turn and the bottom vertex the lines' crossing. The run is 20.6 us. The
   reader's tests take an ideal ramp, a halved depth with a lifted top, an
   inverted triangle, swapped turns, a short record and a NaN.
29. **R1 on the kit's rppd again.** With no d_osc and the runs in segments,
   the first 3 us settling segment at tt ran through with R1 as the kit's
   rppd, and its phase errors matched the plain-resistor segment within
   1 ps from the 25th cycle on (schematic). The fitted runs now take the
   filter as drawn.
30. **Stops at small inner nodes.** The fitted segments still stopped with
   timestep too small now and then, each time at a node of tiny capacitance
   inside a kit cell or the bias block (xbias.enb, xbias.nt,
   xpfd.xffup.net12, xrefbuf.net1), between 0.35 and 2.99 us into a
   segment. At ff the settling run's second segment stopped on all three
   step limits, so that corner printed nothing. The same segment with
   ngspice's cshunt option at 0.1 fF (or 1 fF) ran through on the last of
   those step limits (schematic). The fitted runs now take cshunt 0.1 fF,
   far below any wire, and a segment has five tries.
31. **Segments waiting for a slot.** The bench lets three ngspice runs go at
   once. In a clean-clone CI run the ten cycles and the open run held two
   slots for over 20 minutes, so the settling and spreading segments took
   turns in the third, and the bench ran far longer than its spreading
   chain. The loop bench now has four slots.
32. **cshunt on the phase node.** cshunt also put 0.1 fF on ph, the fitted
   oscillator's 1 fF phase integrator, so its phase ran 10 % slow and the
   loop drove vc 10 % further than the divider asked. In a clean-clone CI
   run the spreading run then read 0.565 % at tt and 0.568 % at ss where
   the same runs without cshunt read 0.507 % (schematic; the reader applied
   to the CI's records with the end cut as below). The integrator's own
   capacitor is now 0.9 fF, so the node holds 1 fF with cshunt.
33. **End of the replay.** The logic ran exactly as long as the spreading
   run, and its last outputs were not replayed, so over the last 150 ns the
   divider stopped stepping while CP3 still ramped, and the profile fell
   from -0.41 to -1.10 %. The ramp reader's rising line then crossed the
   falling one 1.69 us before the bottom turn and the bench stopped at tt.
   The logic now runs 1 us past the spreading run, and the read leaves out
   the run's last 0.3 us.
34. **Static phase error at ss.** In the same CI run the settling run at ss
   ended 278 ps off (lock_error_settle_ps), over the 250 ps of
   lock_corners, where the run before the filter's stiffer force switches
   (section 7, note 3) ended 112 ps off. The error stood at -280 ps from
   10 us on, a static offset. The released filter leaked 2.27 nA there
   with the wider switches, and in the dual-path filter a leak is returned
   by the net pump current, Ip1 - Ip2 = 0.625 uA, not by Ip1, so 2.3 to
   4.4 nA of leak gives 150 to 280 ps. The filter is back to its earlier
   switches (0.27 nA at ss and 125 C), and the force settling that the
   stiffer switches had cured (1.25 us at ss, row lf_force_settle) is open.
35. **Benches past their time limits.** In the clean-clone CI run the three
   loop benches, the blocks bench at three corners with five samples and
   the logic bench ran side by side, about 35 ngspice processes on 8 cores.
   The blocks bench did not finish in its 30 minutes at any corner, and the
   logic bench's log ends in the middle of its sweep, past its 15 minutes,
   with no failure count. Every bench now runs in about four times its time
   alone, so the blocks and logic benches may take 100 minutes and the loop
   bench 115.
36. **Block steps of the loop bench out of order.** Once the oscillator's
   runs took the filter's mid level from the pumps step, the loop bench,
   which ran bias, pumps with CP3, and the oscillator in three threads side
   by side, stopped at once at every corner (the oscillator step had no
   pumps results). The pumps now run first beside the bias block, then CP3
   beside the oscillator.

37. **Runs voided by stopped segments.** In a clean-clone CI run the loop
   bench printed every figure at all three corners (lock_error_ps 93.6,
   114.3 and 75.2 ps, correction_gain 1.037, 1.032 and 1.024,
   spread_pp_pct 0.508, 0.510 and 0.508 % at tt, ss and ff, schematic),
   but signoff voided the runs at tt and ff, because four segments had
   stopped with timestep too small and run again with a shorter step
   limit, and an ngspice error voids a run. Each stop was reported at a
   small inner node that was not moving (xrefbuf.net1, xbias.enb,
   xbias.nt), and each lay within 2 ns of a reference edge, where the
   fitted divider's edge falls in lock. Rerun alone from the CI's own
   decks at the first step limit, all four stopped again. One stopped at
   the same time point with a Newton limit of 100 (itl4), and another at
   the same point with vntol 1 uV, abstol 1 pA, pivtol 1e-10, KLU, all
   defaults, or a divided edge without its exponential tail, but ran
   through with the divider's output held low. Options
   that moved the trajectory ran those four through but stopped others of
   the 24 segments of the tt and ff runs: rshunt at 1 TOhm stopped two,
   a 200 ps raw divided edge two, backward Euler one. With trtol 1 in
   place of 7 every one of the 24 segments ran through (CI's decks at the
   first step limit, schematic), at 1.6 to 1.9 times the CPU time of a
   segment. The fitted runs now take trtol 1. The cause of the stops
   themselves is not found. In the next clean-clone CI run (trtol 1 and
   the filter switches of corner crossings note 10) no segment stopped,
   and the settling runs held 107.3, 151.3 and 86.8 ps over their last
   ten cycles at tt, ss and ff, against 93.6, 114.3 and 75.2 ps before,
   while model_error_pct fell from 3.5 to 5.1 % to 0.7 to 1.0 %. The two
   changes were not run apart. The settling and spreading runs took 1650
   to 1830 and 2490 to 2710 CPU seconds a corner.

38. **A stop under trtol 1.** The next clean-clone CI run (commit
   50bb39e, which differs from the run of note 37 in comments and
   documents only) stopped the third segment of the spreading run at ff
   with timestep too small, 1.887 us into it, reported
   at ibias_cp, so signoff voids that loop run again. trtol 1 lowered the
   rate of stops (none in 36 segments of one CI run, none in 24 rerun
   alone) but does not remove them, and their cause is still not found.
   Only a run with no ngspice error counts, so the loop rows at a corner
   pass or fail by chance until the cause is removed.

39. **Spread from the locked level, and the loop's G_m.** The loop's
   peak-to-peak cannot show the CP3 path. The divider path alone passes the
   triangle through a loop of about 115 kHz, so a dead CP3 still reads
   0.523 % and an inverted one 0.548 %, inside the 0.45 to 0.55 % of
   spread_loop (architecture, section 6). The spreading run now starts in
   lock, enables spreading at 1 us and lasts 25 us. loop_logic alone at tt
   puts the top turn (CP3 enabled) at 1.09 us and the bottom turn (CP3's
   direction changed) at 17.09 us, 400 reference cycles later, and the read
   ends at 24.7 us. spread_pp_pct is the mean frequency from 0.2 us to the
   top turn less the bottom vertex, where a line through the last three
   quarters of the descent crosses one through the ascent from 1 us after
   the turn. loop_spread_top_pct is that mean above N x fref. The phase
   error of the descent, less its mean before the top turn, is in
   proportion to 1 - G_m once the loop has followed the ramp. Its largest
   value with its sign is loop_spread_phase_error_ps, and loop_gain_match
   is 1 less its ratio to the same figure of the linear dual-path loop, run
   with loop_logic's ratios and CP3 dead. Each step of the modulator moves
   a divided edge by an oscillator period (1.7 ns), more than the 1 ns that
   tells G_m of 0.7 from 1. Read raw, the linear loop with the pumps,
   filter and oscillator gain of standalone block runs at tt gave 0.48,
   0.66 and 1.51 for G_m of 0.7, 1 and 1.3 (model). Both records are
   therefore read with each divided edge moved back by the running sum of
   the ratios less their means, which the modulator's model gives bit for
   bit from the replay. Read so, the same loop gave -3.48 ns with CP3 dead,
   and 0.691, 0.976, 1.282 and -0.989 for G_m of 0.7, 1, 1.3 and -1
   (model). The spreading run is a fifth longer than the 20.6 us of note
   28, and these readers have not yet run on a spreading run.

40. **Stops traced to divided edges, and the step governor.** With trtol
   back at 7, a settling run at tt stopped at 131.754 ns. Its rusage shows
   1212 Newton iterations at that last time point: twelve tries of about a
   hundred iterations each, from the first step down to 5e-21 s. The last
   accepted point lay just before a divided edge (fdiv_raw at 0.25 uV), and
   the failed step of 270 ps would have crossed it. Every stop read since
   then looks the same: steps of 0.1 to 4 ns that cross a divided edge, and
   after the first failure no shorter step converges. The node in ngspice's
   message is only the first in its order that missed its tolerance (ibias_cp,
   xbias.enb, xbias.nt, xbias.pg and xrefbuf.net1 all appeared), so it says
   nothing of the cause. The kit's transistors are OSDI devices, which start
   each Newton iteration from the last iterate and not from a prediction of
   the accepted states (read in ngspice's OSDI loader, not proven by a run),
   which would explain why no shorter step recovers. The reference's own
   edges never stopped a run: their source's breakpoints start the steps at
   5 ps there. The breakpoint source of note 20 kept the steps near a
   reference edge under about 0.5 ns, which a divided edge 1 to 4 ns away
   still could not use, and trtol 1 only shortened the steps that crossed.
   Tried on decks that had stopped (tt and ff, schematic): a capacitor on
   fdiv_raw, a 200 ps divided edge, and governors shaped as a Gaussian, a
   hyperbola and a logarithm of the time to the edge; each passed one stop
   and stopped at another. The fix is a step governor: a node that peaks at
   every divided edge, rising and falling, as 1 / (1 + (t / 50 ps)^2) of the
   time t to it, on a 10 nF capacitor. Its truncation error shortens the
   steps in proportion as an edge nears, so the edge is crossed in steps of
   15 to 25 ps, and with 10 nF its charge stands far above chgtol even 4 ns
   from an edge (with 1 pF a 4 ns step still crossed an edge unseen, at
   2.966 us of a spreading run at tt). The breakpoint source and trtol 1
   are gone, and the fitted runs are one run each, with no segments and no
   retries. Counts of the spreading run at tt (schematic, machine shared):
   with the breakpoint source and trtol 1, 3 us took 23627 time points,
   75503 iterations and 5023 rejected points; with the governor, 4 us took
   16515 time points, 56606 iterations and 3669 rejected points, 44 % fewer
   iterations for each simulated microsecond. The share of rejected points
   stays near a fifth (21 and 22 %).

41. **Counts of every run.** Every ngspice run ends its control block with
   rusage all (added where a deck has none), and the bench's log gives each
   run's time points, rejected points and Newton iterations beside its CPU
   time. The time points include the rejected ones, and ngspice 45 takes
   its own analysis time on the wall clock, so the CPU time comes from the
   process. A run whose log holds no counts fails.

42. **Trim runs without the pumps, tried and not taken.** A trim deck with
   the bias block, oscillator and divider alone ran 0.52 % slow at the same
   vc as the full chip (598.28 against 601.42 MHz at tt, schematic), and
   with the output buffer and its 0.5 pF added it matched (601.44 MHz), so
   such a deck must keep the output buffer. With it, the trimmed vc moved by
   0.24 mV at tt and 0.02 mV at ff, but the trims' gain fell by 4.6 and
   6.1 % for a cause not found, and the linear loop that correction_gain is
   read against takes that gain. The deck saved a third of the trims' CPU
   (257 against 389 s a run at tt), and the ten cycles were not run again
   from it, so the trims stay on the full chip.

43. **Cost of the ten cycles.** At tt the ten cycles took 965 s of CPU
   (20202 time points, 5421 rejected, 87070 iterations) and the open run
   949 s, standalone. The ring, divider and output buffer at 600 MHz set
   the step, about 1250 accepted points every 40 ns. Over the first 80 ns,
   holding the logic by sources in place of d_cosim saved under 1 % and a
   200 ps step limit nothing, while reltol 2e-3, trtol 14 and trap each
   saved 25 to 36 % of the iterations. trtol 14 over both whole runs moved
   the phase errors by 20 to 89 ps, lock_error_cycles_ps from 17.63 to
   15.39 ps and correction_gain from 1.031 to 1.057, so the tolerances
   stay. The pair still takes about 30 CPU minutes against the plan's 20.

44. **Longer steps in the fitted runs, tried and not taken.** In lock the
   settling run at tt of the clean-clone CI run of fd60dbc took 122 accepted
   points a reference cycle: about 45 within 2 ns of the rising edges, 35 at
   the falling edges, and the rest spaced in proportion to the time to the
   nearest divided edge, as the governor of note 40 sets them. The spreading
   deck of that run, cut to 5 us, was run standalone with variants, five at
   a time on the shared machine (tt, schematic):

   | Variant | Result | Time points | Iterations | CPU |
   |---|---|---|---|---|
   | as landed | ran through | 20819 | 72235 | 355 s |
   | governor at rising divided edges only | ran through | 17286 | 67772 | 297 s |
   | the same with reltol 2e-3 | stopped at 3.231 us | | | |
   | the same with trtol 10 | stopped at 2.849 us | | | |
   | no governor | stopped at 3.494 us | | | |
   | no governor, 1 ns step limit | stopped at 3.812 us | | | |
   | governor on 1 pF, 1 ns step limit | ran through | 18784 | 71624 | 309 s |
   | governor raised by 1 V | stopped at 4.210 us | 10527 | 102758 | |
   | governor raised by 10 V | stopped at 4.290 us | 10413 | 100376 | |
   | governor falling as 1 / t | stopped at 2.208 us | 6252 | 48668 | |

   The counts of a stopped run go up to its stop. Longer steps cost more
   Newton iterations a point (9.8 with the raised governor against 3.5),
   and every variant with longer steps stopped within 5 us, each on a node
   of the bias block or the reference buffer. The
   rising-edge governor ran through but is not taken: in the settling run
   the divided clock's falling edge stands up to 2 ns from the reference's
   breakpoints, where steps of 1 to 3 ns could cross it as in note 40, and
   it saved 6 % of the iterations. The fitted runs stay at about one CPU
   minute a simulated microsecond under CI's load, twice the plan's budget,
   so the CI time is won in the other runs and in the order of the jobs.
   Later runs without the governor and with 1 fF on every node (cshunt
   1e-15) ran through once at tt and at ff, but stopped at 5.370 us (tt,
   10 us), 2.208 us (ss), 0.212 us (the settling deck at tt), and with
   trtol 10 or 2 fF at 0.130 and 3.572 us; rshunt 1e12 stopped at
   3.412 us. With the governor, 1 fF on every node left the counts as they
   were (71750 iterations over 5 us at tt).

45. **Trim runs cut to the edges they read.** The ring, divider and output
   buffer set the step of every transistor run: about 31 accepted points a
   nanosecond, with steps from 8 ps at the ring's edges to the 60 ps limit.
   An itl4 of 40 left every count of a trim run unchanged, so every rejected
   point failed the truncation error test, not convergence. The trim runs
   read divided edges 1 to 3 of 200 ns (14 to 94 ns at tt and ss, 52 to
   132 ns at ff), and the rest went unread, so they now stop at 140 ns with
   the same reading.

   Reading one period (edges 1 and 2) and stopping at 100 ns halved the
   trims (loop_trim0 at tt 389 s, 8519 points, 2280 rejected and 36867
   iterations before, 199 s, 4276, 1140 and 18588 after, standalone), and
   each edge lies within 0.8 ps of a cubic through the four accepted points
   around it, but the two runs' periods still drift after start-up by a few
   ps a period, not alike. In the clean-clone CI run of commit 7838d30
   (schematic) kvco_trim_mhz_per_v read 420.0, 312.2 and 459.7 MHz/V at tt,
   ss and ff against 408.6, 335.7 and 479.4 from two periods (clean-clone CI
   run of commit fd60dbc), and
   lock_error_cycles_ps rose at ff from 24.1 to 52.4 ps and correction_gain
   from 1.024 to 1.045. With the trims in trap at trtol 14 and a 20 mV step
   they read 391.9 and 403.7 MHz/V at tt and ff, and in gear at trtol 14
   417.6 and 367.3 MHz/V (standalone, schematic), so one period does not
   hold the gain to the few percent that the linear loop needs.

   Two cuts of the ten cycles were tried and not taken. Starting them at
   the first reference edge, with the pumps enabled before it, and ending a
   quarter period after the last compared edge (423 against 473 ns at tt)
   saved 11 % of the iterations but raised lock_error_cycles_ps from 17.6
   to 32.0 ps at tt. Trap at trtol 14 halved the ten cycles and the open run
   (42569 and 42463 iterations at tt, against 87070 and 86517), but the
   trims cannot take it (their kvco read 347 MHz/V), and with the trims in
   gear the ring ran up to 0.15 % faster in trap than at its preset: the
   open run's offset read 896 kHz at ff against 198 kHz, lock_error_cycles_ps
   rose from 24.1 to 55.0 ps there and correction_gain from 1.024 to 1.083.
   Over the first 60 ns of loop_trim0 at tt, gear at trtol 14 or reltol
   2e-3 saved 24 to 26 % of the iterations and moved the period by up to
   19 ps against 39911.5 ps, so the ten cycles keep gear at trtol 7.

46. **Loop benches started last in CI.** In the clean-clone CI run of
   fd60dbc the loop benches began 8 minutes after the start: signoff
   orders its jobs by the rows that use their benches, the locked rows on
   the blocks bench come first, and the three blocks corners and five
   samples took all 8 job slots. The loop bench, the longest chain, then
   shared the cores with every other bench, and its spreading runs got 62 %
   of a core in the run of 7838d30. make test now runs signoff with 12 jobs,
   so every bench starts at once, and the runs off the longest chain run
   niced: the blocks bench at 10, the loop's trim, ten-cycle and open runs
   at 3 and its settling run at 1. In the run of 309ca06 the spreading runs
   got about 78 % of a core and the spec check took 2491 s against 2668 s.
   The ten cycles and open run at ff, at 3, were then the last to end.

47. **Faults check and the blocks bench.** signoff runs a fault on a row by
   running that row's bench again at every corner, so the fault on
   gain_match ran the whole blocks bench three times, and the divider and
   output buffer took about 490 of its 1000 CPU seconds at tt (clean-clone
   CI run of 34c1528). The faults check took 428 s. The divider and the
   output buffer are now a bench of their own, clockpath, with the same
   runs and rows. The plan (section 6) lists the divider among the blocks
   bench's runs. The divider's sweep runs at 1.05 times the top of the
   tuning table, which is band 0 at 0.8 V, so the clockpath bench runs
   band 0 alone (vco_top, 7 s of CPU at tt) exactly as the first band of
   the whole table. It read the same five frequencies to the last digit
   at tt, and the sweep again ran at 830.004 MHz. In the blocks bench the
   model now runs beside the spur and the band hold, because it takes only
   the bias, pumps, CP3 and oscillator. A standalone blocks bench at tt
   printed every figure as the CI run did.

   The loop bench needs only the band nearest 600 MHz at 0.6 V. It now
   runs the tuning groups in order and stops after the first group whose
   last band runs below 600 MHz there, since the frequency falls as the
   code rises. That is bands 0 to 10 at all three corners (band 10 reads
   448, 380 and 530 MHz at tt, ss and ff in the CI run of 34c1528), where
   the loop is fitted to bands 3, 0 and 7, so two of the three tuning runs
   (about 110 CPU s a corner) are saved. At ff the group read band 7 as in
   that run, to the last digit.

   In the clean-clone CI run of 3828eeb, with these changes, the band hold
   of note 15 (section 1) and the faster model step (section 8, note 8),
   the blocks bench took 389 to 433 CPU s a corner, the clockpath bench 457
   to 503 and a mismatch sample 297 to 317, against about 1000, none and
   300 before. The loop bench took 4130 to 4986 CPU s a corner, and every
   loop figure came out as in the run of 34c1528. The spec check took
   2430 s for 17775 CPU s of runs (18800 before), the faults check 276 s
   (428 before) and the whole run 2747 s, 46 minutes. The ten cycles and
   open run at ff ended last in the spec check: from 2290 s on they ran
   alone with six cores idle, and before that they got about half a core,
   at niceness 2 against many block runs at 10.

48. **Block benches starved at niceness 19.** With the block benches at
   niceness 19, so that they would fill the cores as the loop's runs end,
   they got almost no CPU while the loop's twelve runs were going (clean-clone
   CI run of fb6b209): after 30 minutes the blocks bench's pfd_sign runs
   had taken 25 s of CPU. outbuf_gate_0 at tt then ran past the bench's
   limit of 1800 s on one ngspice run, the clockpath bench failed at tt,
   and the verdict was SIGNOFF FAIL. The spec check took 2406 s against
   2430 s at niceness 10, since the machine was as full as before, so the
   order saved almost nothing. The same order with a limit of 5400 s on
   each ngspice run (clean-clone CI run of commit fb0cf95, kept on its own
   branch) passed, with SIGNOFF OPEN, in 2760 s: 2476 s of spec check and
   252 s of faults check, against 2747 s for the run of 3828eeb at
   niceness 10. The block benches are back at niceness 10.

49. **Transistor runs in trap.** The trims, ten cycles and open run ran in
   gear, while the oscillator's tuning runs, the divider and the output
   buffer run in trap. In gear the trims read the ring's gain well off the
   tuning table at ff: 479.4 MHz/V in the clean-clone CI run of fd60dbc and
   408.6 MHz/V at tt in a standalone loop bench of 3f24c0b, where the fit of
   the tuning table at the same bands gives 396.9, 332.5 and 417.8 MHz/V at
   tt, ss and ff. The same decks in trap, run standalone with the fitted
   runs left out (schematic), gave:

   | Corner | Trim gain (MHz/V) | Departure (ps) | correction_gain | power_mw | Trim, cycles, open CPU (s) |
   |---|---|---|---|---|---|
   | tt | 394.9 | 23.3 | 1.026 | 2.556 | 86, 246, 225 |
   | ss | 343.7 | 19.0 | 1.076 | 2.008 | 70, 209, 218 |
   | ff | 415.2 | 33.7 | 1.076 | 3.312 | 85, 294, 306 |

   against 17.6, 30.7 and 24.1 ps, 1.031, 1.029 and 1.024 and 2.55, 2.02
   and 3.30 mW in gear (clean-clone CI run of 3828eeb), and 130, 384 and
   385 s of CPU at tt in gear (standalone). The trims now agree with the
   tuning table within 3.4 % at every corner, where note 45's trap at trtol
   14 read 347 MHz/V, and the three runs cost about 0.6 of gear's CPU
   time, so they run in trap. A 150 ps step limit in place of 60 ps left
   the gear trims' cost as it was (6144 against 5977 time points at tt)
   and moved their gain to 397.5 MHz/V, so the limit does not bind and the
   gear trims' gain was good to a few percent only.

50. **CI time.** The clean-clone CI run of b962569 (the trap change alone)
   took 1314 s, 22 minutes, on 8 cores with nothing else running, and
   163 CPU minutes in all (user and system time of the whole run). Its spec
   check took 1166 s and its faults check 129 s. The CPU time of each job
   was:

   | Job | CPU (s) a corner or sample |
   |---|---|
   | loop bench | 2119, 1994 and 2343 at tt, ss and ff (settling 555, 542 and 576; spreading 765, 754 and 788; ten cycles 272, 238 and 343; open 265, 235 and 344) |
   | blocks bench | 246, 220 and 225 |
   | clockpath bench | 274, 254 and 290 |
   | mismatch sample | 154 to 167 |

   The loop bench ended last, after 1146 to 1166 s of wall time. The earlier
   runs of notes 46 to 48 ran on another machine, where the same work cost
   about twice the CPU time under load: the settling run at tt, whose deck
   has not changed since, took 1013 s of CPU in the run of 3828eeb against
   555 s here. Most of the fall from 46 to 22 minutes is that machine's, and
   the trap runs of note 49 saved about 20 CPU minutes of the rest. On a
   machine of two cores the 163 CPU minutes would take about 82 minutes, as
   the plan's budget of about 230 CPU minutes in all allows.

51. **CI time with the drawn oscillator.** make test now also draws the
   oscillator and runs its own configuration beside the sign-off of the
   chip. Its tuning bench took 1504 CPU s at the three corners on Magic's
   netlist as written (clean-clone CI run of 278d6e6) and 312 CPU s with
   the fingers merged (clean-clone CI run of f110299, section 1, note 16),
   and DRC, LVS, extraction and the layout fault took 13, 3, 3 and 9 s.
   The run of f110299 took 1270 s, 21 minutes, and 160 CPU minutes in all,
   against 1314 s and 163 CPU minutes for the run of b962569 without the
   drawn oscillator: the loop bench took 1907 to 2233 CPU s a corner, the
   blocks bench 200 to 225, the clockpath bench 240 to 263 and a mismatch
   sample 148 to 161. The spread between runs of the same benches is a few
   percent.

52. **CI time with the extracted oscillator.** Every bench now simulates the
   extracted oscillator with its fingers merged, and make builds that
   netlist before the sign-off (5 s). The clean-clone CI run of 350b753 took
   1590 s, 26.5 minutes, and 197 CPU minutes, against 1245 s and 159 CPU
   minutes for the run of 464a125 on the schematic with estimates. Other
   simulations shared the machine for about its first 15 minutes (up to six
   ngspice runs of the jitter step's development and of the bare
   schematic's tuning table), so its CPU times are high by about a quarter:

   | Job | CPU (s) a corner or sample, run of 350b753 | run of 464a125 |
   |---|---|---|
   | loop bench | 2487, 2419 and 2718 at tt, ss and ff | 1907 to 2233 |
   | settling and spreading runs | 653 and 884, 642 and 890, 679 and 893 | 542 to 576 and 754 to 788 |
   | blocks bench | 276, 251 and 268 | 200 to 225 |
   | clockpath bench | 305, 288 and 318 | 240 to 263 |
   | mismatch sample | 192 to 204 | 148 to 161 |

   The loop bench at tt alone beside three other ngspice runs
   (`signoff sim` on commit 35b70b3) took 1702 CPU s, so the extraction
   costs the transistor runs no more than the schematic with its estimated
   loads did. The jitter step adds 57 CPU s to the blocks bench at tt only
   (54 s of kick transient, 3 s of .noise), once in the sign-off and once
   in the CP3 fault's rerun. The clean-clone CI run of 94621a7, with the
   jitter step, took 1705 s and 171 CPU minutes beside a flow run on three
   cores: the loop bench 2062, 2007 and 2274 CPU s, the blocks bench 306,
   213 and 233, the clockpath bench 254, 242 and 271 and a mismatch sample
   155 to 168. The flow adds about 25 CPU minutes and 10 minutes of wall
   time beside the loop benches.

## 7 Corner crossings

The blocks bench was run once outside CI at the crossings that the
specification's ranges allow: ss at -40 C, ff at 125 C and 1.14 V (both under
signoff with --at), and tt at 27 C and 1.20 V with wcs and with bcs passives
(the standalone driver on a header of its own). `benches/crossings.py` runs
them and writes `doc/results/crossings.txt`.

1. **Figures of two crossings mixed.** The first script ran the two passive
   crossings in threads of one process, each under a redirect of stdout,
   which is process-wide. tt_wcs printed almost nothing, and tt_bcs could
   hold tt_wcs's figures. Each crossing now runs in a process of its own,
   the passive ones as a child of the script, with its output and its CPU
   and wall time in its own folder. A standalone rerun of the bias step
   showed that the tt_bcs bias figures of that run (ibias_cp_pvt_pct
   20.25 %, iref3_pvt_pct 18.31 %) were its own (note 7).
2. **signoff's folder.** signoff refuses an --out folder that holds files it
   did not write, so the script's own logs made both signoff crossings fail
   before they ran. signoff now writes into a folder of its own beside them.
3. **Force at ss, 1.14 V and -40 C.** The pumps step stopped in the lf_force
   run because vc was still 6 mV short of hi 2 us after the step from lo
   (0.656 against 0.662 V), where the bench needs 1 mV within 1.8 us. The
   hi level's nmos has 0.48 V of gate drive with 0.66 V of source above
   the substrate there and carries almost nothing (about 30 kohm for
   24 um), so the pair gave 5.2 kohm, and with the tap's 0.94 kohm the
   132 pF settled with a time constant of about 0.8 us. The same step took
   1.25 us at ss and 125 C and 1.37 us at tt, 1.14 V and -40 C, over the
   sequencer's 1 us (lf_force, standalone, schematic). The pmos is now 32 um
   (0.7 kohm there), the lo and mid nmos are doubled to 16 and 96 um, the vc
   switches follow at an eighth, and the string's units are halved to
   148 ohm (taps of 0.47 kohm at wcs, 0.66 mA while a level is forced),
   with its end switches doubled so that their share of hi - lo stays the
   same. The slowest forced step now takes 0.92 us at ss, -40 C and 1.14 V
   (lf_settle_us, blocks bench at the crossing). The pmos drain's junction
   leaks more into the released filter: 2.27 nA at ss and 125 C and 2.76 nA
   at ff, 125 C and 1.14 V, against 0.27 and 0.33 nA (lf_ac, standalone),
   which is about 45 ps of static phase offset against 2.5 uA and inside
   the plan's 5 nA. The own row lf_force_settle holds the slowest step under
   1 us at the locked corners, where ss at 125 C missed it before.
4. **Two figures of one name.** The new figure was first named
   force_settle_us, which the model step already prints for its own 0.1 V
   step, so the row would have judged both. The lf bench's figure is
   lf_settle_us, and the crossings record lists every value of a name.
5. **CP3's reference at ff, 125 C and 1.14 V.** The cp3 step stopped because
   the reference moved 3.51 % in its last cycle. The bench started the
   loop with MM's gate 0.48 V below vdd, where it settles 0.37 V below it
   there (0.44 to 0.49 V at the locked corners). The loop started at 2.5
   times its final current, slewed and rang at 1.6 us for about 4 us. Its
   margin is also least there: 43 degrees against 53 to 62 at the other
   points (AC analysis of the loop with Cs as its mean conductance, an
   exploration deck that is not kept), because gm falls at heat and the bcs
   rhigh puts the zero of Rz and Cc higher. The run now starts from MM's
   gate at the current that Cs will draw, from a DC sweep of MM alone
   (cp3_guess), which lands within 12 mV of where the loop settles, and it
   runs 2.4 us in place of 1.6. Cc is 6 pF in place of 4, which gives 53 degrees there and
   58 or more elsewhere. From no current the reference settles to 0.2 % in
   6.1 us at most (ss, 125 C), against 5.5 us with 4 pF, inside the 8 us
   bias wait (cp3_ref from its own operating point, standalone).
6. **CP3's down side at ff, 125 C and 1.14 V.** Once the reference settled,
   cp3_tracking_pct read +14.9 % there against the own row's 5 %: the down
   side gave 2.297 nA a code and the up side 1.991 (cp3_updown_pct 14.4 %).
   At that corner the NMOS mirror's gate nbias is only 0.096 V, and the
   1u/4u cascode diode MNCT carried its 2 nA with 10 mV across it, far out
   of saturation, so the saturated cascodes held the units' drains 57 mV
   above the diode's. The units then carried 17 % more than the diode. The
   up side was 6 % high, mostly for the same reason in the PMOS mirror,
   whose diode pbias sat 0.13 V from vdd. No cascode diode of a usable size
   saturates there: at 2 nA, 0.15u/28u has 50 mV across it and even a
   0.15u/100u unit only 0.11 V. The table gives the block before and five
   attempts (cp3 step alone at ff, 125 C and 1.14 V, standalone,
   schematic), each with the reference's cascodes MNRT and MNAC at 0.5u/8u
   in place of 2u/4u.

   | Attempt | NMOS cascodes | PMOS units | cp3_tracking_pct | cp3_updown_pct | cp3_turn_error_pct at tt |
   |---|---|---|---|---|---|
   | before | 1u/4u, 18 in the diode | 1u/10u | +14.9 | 14.4 | +1.6 |
   | 1 | 0.15u/14u, 18 | 1u/10u | +10.9 | 8.7 | +0.2 |
   | 2 | 0.5u/32u, 18 | 0.5u/20u | +5.3 | 4.3 | -4.5 |
   | 3 | 0.15u/14u, 18 | 0.5u/20u | +7.5 | 8.1 | +0.2 |
   | 4 | 0.15u/28u, 18 | 0.5u/20u | +6.0 | 5.4 | -1.2 |
   | 5 | 0.15u/28u, 24 | 0.5u/20u | +4.6 | 2.8 | -1.1 |

   Attempt 2's cascodes hang four times the gate area of the others on
   ncas, which likely made the kick at a turn fade more slowly. Attempt 5
   is kept: with 24 units in the cascode diode for 18 in the mirror, the
   diode out of saturation at heat
   holds the units' drains at its own drain, and elsewhere about 10 mV
   below it, where the units are saturated. CP3's figures at every corner
   are in the table of note 8.
7. **Bias currents at tt with bcs passives.** ibias_cp_pvt_pct read 20.3 %
   and iref3_pvt_pct 18.3 % at tt with bcs passives, over the own rows'
   15 %, and 9.8 and 10.8 % with wcs (blocks bench at the crossings). Both
   halves of every output are set by rppd, the PTAT one by n Ut ln K over
   R1 and the CTAT one by a Vgs over R2, so the outputs follow 1/R. rppd's
   -10 % at bcs lifts them by 14 % (ibias_cp 2.90 against 2.55 uA at 27 C
   and 1.20 V), and the box of temperature and supply adds up to 4 % more.
   At ff the same bcs passives are partly offset by the lower Vgs (9.1 %). From tt_wcs to tt_bcs the box spans
   -9.8 to +20.3 %, so no choice of unit counts puts both ends inside 15 %.
   The block would need a reference that does not follow rppd's sheet, such
   as a switched-capacitor reference like CP3's, or a trim. The miss is
   listed in the crossings record and not mended. The loop itself is less
   exposed than the row: R1 is rppd too, so the proportional gain
   Ip1 x R1 does not move with the resistor corner, the plan's phase margin
   grid already takes pump currents from -16 to +26 %, and the model gives
   71.5 degrees at tt with bcs passives. iref3 now only biases CP3's
   reference amplifier, whose loop keeps 62 degrees there.

8. **Locked corners after the changes.** The blocks bench was run again at
   the three locked corners (signoff sim, schematic) and compared with the
   bias, pumps, cp3, vco and model steps of the same bench before the
   changes (standalone driver). The rows and figures that moved are listed
   below, before and after. The tuning, bias, pump, divider and buffer
   figures did not move, and every other row was met. jitter and ref_spur
   are not printed yet.

   | Figure | tt_1v20_27C | ss_1v14_125C | ff_1v26_m40C |
   |---|---|---|---|
   | lf_settle_us, slowest forced step | 0.94 to 0.42 | 1.25 to 0.56 | 0.66 to 0.31 |
   | cp3_tracking_pct | -0.68 to -1.39 | +1.46 to -0.69 | -0.36 to -1.06 |
   | cp3_updown_pct | 1.43 to 1.88 | 0.50 to 1.74 | 2.42 to 3.01 |
   | cp3_turn_error_pct | +1.58 to -1.14 | +1.43 to -1.31 | +2.14 to -1.27 |
   | cp3_step_na | 2.183 to 2.173 | 2.301 to 2.269 | 2.083 to 2.074 |
   | gain_match | 1.008 to 1.000 | 1.016 to 0.995 | 1.003 to 0.957 |
   | spread_pp_pct | 0.5035 to 0.5038 | 0.5052 to 0.5056 | 0.5024 to 0.5055 |
   | spread_top_pct | 0.0019 to 0.0020 | 0.0027 to 0.0030 | 0.0013 to 0.0030 |
   | emission_reduction_db | 12.80 to 12.79 | 12.83 to 12.79 | 12.76 to 12.74 |
   | force_settle_us (model, 0.1 V step) | 0.80 to 0.39 | 1.08 to 0.52 | 0.58 to 0.29 |

   The lf_settle_us values before are the lo to hi step of the lf_force
   run alone. At ff the model's CP3 code fell from 26 to 25 with a count
   difference of 113 against 112, which moved gain_match by one code step.
   At the crossings every row that the bench prints was met except the two
   of note 7.
9. **Stiffer force switches undone.** The switches and string of note 3
   leaked enough into the released filter to hold the loop 278 ps off at
   ss (section 6, note 34), so the filter is back to its earlier switches.
   The force step at ss, -40 C and 1.14 V again does not settle inside the
   lf bench's window, and the slowest step at the locked ss corner takes
   1.25 us. The crossings record was made with the stiffer switches, so its
   filter figures, and the model figures that take their force levels and
   paths from the filter, are those of note 3. A switch that settles the force in 1 us and leaks well under
   1 nA at 125 C is still to be found.
10. **Force switches, third attempt.** With the switches of note 9 the
    slowest forced step took 1.25 us at ss_1v14_125C and did not settle in
    the window at ss, -40 C and 1.14 V. The hi pmos carries the level when
    cold, and its leak when hot sets its width. Single devices at ss and
    125 C (standalone, schematic) showed where the released filter leaks.
    The pmos drain junction leaks along its gate edge: doubling the drain
    area or perimeter of a 4 um pmos left its 0.28 nA unchanged, doubling
    its width doubled it, and it falls only from 71 to 45 pA per um when
    the reverse bias falls from 0.74 to 0.45 V. The nmos drains leak out
    of vx, mostly by tunnelling to their grounded gates, 2.6 pA per um at
    0.8 V at ff, 125 C and 1.14 V, so wider nmos raise the leak at 0.8 V
    and at the cold corners. A pmos well tied to fhi for good is
    forward-biased by a high vx while the released string sits near vdd/2
    (0.96 nA for 4 um at vx = 0.8 V, ss, 125 C), and a string parked at
    vdd to avoid that lets the off nmos channels leak. The variants are
    listed below (lf_ac and lf_force alone on each point's header,
    schematic, ff at 125 C and 1.14 V).

    | Variant | lf_settle_us at ss, 125 C | at ss, -40 C | leak at ss, 125 C (nA) | at ff, 125 C | at tt |
    |---|---|---|---|---|---|
    | switches of note 9 | 1.25 | not settled | 0.27 | 0.33 | 0.018 |
    | pmos 8 um, well at fhi, string parked at vdd, nmos 224 um on vx | 0.49 | 0.98 | 2.19 | 66 | 0.20 |
    | pmos 4 um, well switched between fhi and vdd, nmos 224 um | 0.51 | 1.26 | 0.24 | 0.39 | 0.050 |
    | pmos 5 um, well switched between fhi and vdd, nmos 80 um | 0.80 | 1.57 | 0.34 | 0.42 | 0.017 |
    | pmos 6 um, well switched between fhi and fpark, nmos 80 um | 0.70 | 1.37 | 0.26 | 0.39 | 0.017 |
    | pmos 8 um, as above | 0.71 | 1.25 | 0.35 | 0.52 | 0.017 |
    | pmos 8 um and a 2 um p+ dummy in an n-well on vx | 0.71 | 1.25 | 0.28 | 0.43 | 0.019 |

    The fifth is kept. Two 1 um pmos switch the hi pmos well to fhi while
    hi is forced, which halves its resistance at -40 C, and otherwise to
    fpark, the middle of the string's top 0.6 Mohm end, which sits at 3/4
    of vdd or above. The pmos is 6 um, the nmos on vx are 16, 36 and 28 um
    (80 um in all, as before) and those on vc 2, 4 and 4 um, and the string
    units are 148 ohm with the end switches doubled (0.66 mA while a level
    is forced). The dummy's leak rises with vx while the pmos's falls, so
    it at best halves the residual and was dropped. The pumps step gives
    lf_settle_us of 0.51, 0.70 and 0.36 us and lf_leak_na of 0.017, 0.26
    and 0.034 nA at tt_1v20_27C, ss_1v14_125C and ff_1v26_m40C, against
    0.94, 1.25 and 0.66 us and 0.018, 0.27 and 0.035 nA before (standalone
    driver, schematic). r1_kohm, c1_pf and c2_pf and the pump and detector
    figures did not move beyond 0.01 %, and hi - lo came 0.4 % nearer
    1/6 of vdd at ff (0.2080 to 0.2089 V) and less elsewhere. At the
    crossings (blocks bench under signoff with --at, schematic) the slowest
    step takes 1.37 us at ss, -40 C and 1.14 V, inside the window but over
    lf_force_settle's 1 us, with 0.002 nA of leak, and 0.34 us at ff,
    125 C and 1.14 V, where lf_leak_na is 0.39 nA, about 25 ps of static
    phase offset against the net pump current of 0.625 uA. Every other row
    that the bench prints was met at both. At ff, 125 C and 1.26 V, which is not a crossing of the
    record, the leak is 0.45 nA against 0.385 before (lf decks alone). The
    own row lf_released_leak holds lf_leak_na to 0.5 nA at the locked
    corners. The model step at the locked corners and the loop bench were
    not run with these switches.

## 8 Model

1. **Force levels behind 48 kohm.** The model put the N = 24 calibration
   counts at tt at 751 and 794 (D = 43) where a stiff level gives 728 and
   838 (D = 110). The force levels are taps of the bias block's rppd string,
   48 to 49 kohm each (bias_op), and the 132 pF filter follows them with a
   time constant of about 6.5 us: a forced 0.1 V step takes 30 us to settle
   to 1 mV at tt, 37 us at ss and 24 us at ff (model, force_settle_us),
   where the sequencer allows 1 us. The band search (from a discharged
   filter) and the calibration both count while vc is still moving. The lf
   bench drives its switches from ideal levels (0.2 to 0.4 us to 1 mV) and
   does not show it. The model then gave CP3 code 63 at N = 24 at tt and ss
   (range error, G_m 2.42 and 1.66) and 46 at ff (G_m 2.18), spreading at
   N = 24 only at ff (0.420 %), and no lock within the lock wait at N = 12
   at tt and ff and at N = 15 at ss (model, blocks runs at each corner). With the taps'
   source resistance set to 1 ohm in the same fits, the model gave spreads
   of 0.503, 0.507 and 0.499 %, G_m of 1.00, 1.00 and 1.06, emission
   reductions of 12.78, 12.86 and 12.85 dB and cold starts of 97.4, 92.3 and
   100.0 us at tt, ss and ff (model, diagnostic only). The levels needed a
   source of about 1.5 kohm or less (a time constant under 0.2 us on
   132 pF). The filter now makes its own levels (section 2, note 13), and
   the model takes the levels and each force path from the lf bench's
   forced steps, which run through that string. With it the model gives
   D = 99 at N = 24 at tt (81 at ss), spreads of 0.505 and 0.504 %, G_m of
   0.994 and 1.041 and cold starts of 97.4 and 94.8 us at tt and ss (model,
   blocks bench steps bias, pumps, cp3, vco and model, standalone driver).
2. **Held band lost in the pair count.** The window-edge cases hold the
   band that the search chose and scale the table so that its lock point
   sits at an edge. The pair count still compared the held band with itself
   and could keep the neighbour on a count one nearer, so the bottom-edge
   case at N = 24 placed x at -0.08 where -0.45 was meant (model, made-up
   blocks in the tests). A held band is now kept whatever the counts.
3. **Spreading runs chained.** The toggle case continued the loop that the
   spread run had left after four periods, with a fresh modulator at its top
   turn. Each spreading run now starts from a copy of the lock.
4. **Stop without the bleed.** The model's modulator copied sscg_mod
   without BLEED, so it still cleared up to half a VCO period at the stop
   that the logic now drains. It bleeds as sscg_ctrl sets sscg_mod. Its
   test compares it with sscg_mod bit for bit with BLEED on and off, and
   checks that stops leaving 0.37 to 0.77 of a period drain at 1/1024 of a
   period a cycle (0.328 of a period in 337 cycles at N = 13 and depth 47).
5. **Toggle case read the lock.** toggle_peak_pct read 0.083 % at tt from
   the first cycles after lock, where the loop was still settling, and not
   from the writes at the turns. It is now read from the gate's opening
   (note 15 of section 5) and gives 0.0038 % (model, tt).
6. **G_m against the count and the supply.** The count difference is
   small at N = 12 (D = 50 at tt, 41 at ss), and CP3's step follows vdd
   while D is kept from the calibration. The model step now prints G_m at
   N = 12 with D two counts off either way, G_m calibrated at one end of the
   supply and run at the other (levels and CP3's step scaled by the
   supplies, the corner's tuning table at both), and both together. At tt
   these are 1.062, 0.889 (1.26 V to 1.14 V), 1.127 (1.14 V to 1.26 V) and
   1.161, and at ss 1.068, 0.910, 1.160 and 1.193. G_m stays inside 0.7 to
   1.3, and the spread with the worst code is 0.4956 % at tt and 0.4965 % at
   ss (model, blocks bench steps bias, pumps, cp3, vco and model at tt; the
   same steps' block runs at ss, standalone). The four terms of the plan's
   budget (12 %) hold neither the count's 5 % nor the supply's 10 %, but
   the model holds every term together, so the count was not lengthened.
   The block runs at ff stopped in bias_op on a singular matrix at
   xcp3.xref.v2, so there are no model figures at ff.
7. **Window edges of the model.** With the placement window of section 5,
   note 14, the window-edge start-ups sit at x = 1.2 and -0.2, and the
   slowest cold start falls from 97.4 to 82.0 us at tt. The phase margin,
   which covered lock points in the old window (down to 0.38 V at 1.14 V),
   now covers every lock point in 0.4 to 0.8 V and the bands the search
   chose: 72.6 deg at tt and at ss (model, same runs as note 6).
8. **Model step time.** The model step took about 50 s of CPU at every
   corner, and it runs after every blocks run and mismatch sample. All of
   it is the cycle loop: 65 start-ups (13 cold starts, 26 window edges and
   26 supply cases) and 41 spreading runs, 0.22 million reference cycles
   in all. Every case still runs, with the same cycles. The cuts are listed
   below.

   - The gate case of each cold start reads the first 1081 cycles of the
     spreading run that the spread rows already made from the same lock,
     instead of running them again.
   - The supply case calibrated at the corner's own supply (1.14 V at ss,
     1.26 V at ff) has exactly the corner's levels, so it takes the cold
     start at the same N instead of repeating it. At tt no case repeats.
   - With the pumps off (bias wait, band search, calibration, forced
     level) the detector's reset changes no current, so a stretch runs
     through the end of the reset, and the detector clears at its next
     edge. At the loop's own ratio this removes a third of the stretches
     in those cycles.
   - A forced level's settled voltages and the band's curve are kept
     between stretches, where they were solved and looked up again for
     every stretch, and the forced stretch's mode weights are taken in
     plain floats instead of small numpy arrays.
   - An fdiv edge that Newton's method finds more than 1 ps inside its
     stretch is taken without the phase at the stretch's end, which only
     a stretch without an edge needs.

   The table below gives the CPU time and the cycle loop's counts of the
   model step before and after, on the same saved results of the blocks
   bench steps bias, pumps, cp3 and vco at each corner (schematic, model
   step alone). The CPU times come from runs one after the other at a
   load of about 4 on the 8 cores. Under a load of 30 to 45 both versions
   took 10 to 35 % longer, so the counts are the better measure.

   | Corner | CPU (s) | Reference cycles | Stretches | Phase evaluations |
   |---|---|---|---|---|
   | tt_1v20_27C | 48.0, 22.2 | 224188, 210135 | 703159, 554621 | 1109123, 690110 |
   | ss_1v14_125C | 44.9, 19.3 | 225312, 184596 | 703352, 491167 | 1111352, 617884 |
   | ff_1v26_m40C | 45.8, 22.9 | 223626, 183472 | 705231, 491793 | 1107643, 623633 |

   Every line that the step prints is unchanged at all three corners, the
   figures to their six digits and the per-N lines of band, counts, code
   and lock time. Of the full-precision values, 3 figures at tt and ff and
   6 at ss moved in their last digits, because the phase and the voltages
   are no longer split at the reset's end. The largest move is in
   gate_peak_pct, 6e-14 of the frequency (4e-9 of a reading of 0.0005 to
   0.005 %), and the others moved by 6e-12 of their value or less. No
   count, code or band changed.
