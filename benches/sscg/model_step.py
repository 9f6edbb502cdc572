# ----------------------------------------------------------------------------
# model_step.py: the phase-domain model's figures at the corner
# ----------------------------------------------------------------------------
import sys
import time
from dataclasses import replace

import numpy as np

from model.calibration import BOTTOM_X, TOP_X, cp3_code
from model.fit import Blocks
from model.startup import DEPTH, period_cycles, scaled_blocks, spread_run, start_up
from . import measure as readers
from . import rtl_cal
from .pumps import SETTLE_BAND
from .spice import SimulationError
from .spice import views

F_REF   = 25e6
F_MOD   = F_REF / 800
N_RANGE = range(12, 25)
N_MAIN  = 24
WARM_PERIODS = 1             # spread periods left for the loop to settle
READ_PERIODS = 3             # spread periods read
SMOOTH  = 25                 # reference cycles averaged for the toggle case's peak
# lock points of the window-edge cases, in x (lo at 0, hi at 1), just
# inside the placement window
EDGE_TOP_X    = float(TOP_X) - 0.05
EDGE_BOTTOM_X = float(BOTTOM_X) + 0.05
CONTROL_WINDOW = (0.4, 0.8)  # V, where the pumps are cascoded
SUPPLY  = (1.14, 1.26)       # V
N_SLIP  = 12                 # least count difference, so the largest share a count
COUNT_SLIP = 2               # one count each way on each of the two counts

FITTED = "fitted to the block runs at this corner"


def run_name(what):
    return f"{what} (model, {FITTED})"


# ----------------------------------------------------------------------------
# Figures of one start-up and its spreading
# ----------------------------------------------------------------------------
def gain_match(blocks, result, code=None):
    """G_m: oscillator path over divider path at the calibrated code (or CODE)
    and the lock point."""
    code = result.code if code is None else code
    vc = blocks.oscillator.lock_point(result.band, result.n * F_REF)
    kvco = float(blocks.oscillator.gain(result.band, vc))
    ip3 = 0.5 * (blocks.cp3_up[code] + blocks.cp3_dn[code])
    oscillator_path = ip3 * kvco / (2 * F_MOD * (blocks.c1 + blocks.c2))
    divider_path = result.depth * 1e-4 * result.n * F_REF
    return oscillator_path / divider_path


def spread_figures(blocks, result):
    """Spread, and the spreading run, over whole periods after the warm-up."""
    if not result.locked or result.cal_error:
        # the logic closes the loop without spreading after a calibration error
        return dict(spread_pp_pct=0.0, spread_top_pct=0.0, run=None)
    period = period_cycles()
    run = spread_run(blocks, result, (WARM_PERIODS + READ_PERIODS) * period)
    start = WARM_PERIODS * period
    mid, f = readers.phase_profile(run.times[start:], run.phase[start:])
    found = readers.spread(mid, f, result.n * F_REF, F_MOD)
    return dict(spread_pp_pct=found["spread_pp_pct"], spread_top_pct=found["spread_top_pct"],
                run=run, start=start)


def before_bottom(modulator):
    return modulator.active and modulator.falling and modulator.count == period_cycles() // 2 - 3


def before_top(modulator):
    return modulator.active and not modulator.falling and modulator.count == 3


def toggle_writes():
    """(condition, write) pairs: enable and depth written just before the turns."""
    return [
        (before_bottom,          lambda m: m.set(m.n, m.depth, False)),
        (lambda m: not m.active, lambda m: m.set(m.n, m.depth, True)),
        (before_top,             lambda m: m.set(m.n, DEPTH // 2, True)),
        (before_bottom,          lambda m: m.set(m.n, DEPTH, True)),
        (before_top,             lambda m: m.set(m.n, m.depth, False)),
    ]


def smoothed_peak_pct(run, n, skip=0):
    """Highest SMOOTH-cycle average of the clock over N x fref, in %, from
    SKIP cycles into a spreading run."""
    cycle_f = (np.diff(run.phase) / np.diff(run.times))[skip:]
    if cycle_f.size < SMOOTH:
        raise ValueError(f"{cycle_f.size} cycles after the first {skip}, {SMOOTH} needed")
    smooth = np.convolve(cycle_f, np.ones(SMOOTH) / SMOOTH, mode="valid")
    return float((smooth.max() / (n * F_REF) - 1) * 100)


def toggle_peak(blocks, result, steps=None):
    """Highest smoothed frequency above N x fref while enable and depth are
    written just before the turns, in %, with the output gate open."""
    steps = toggle_writes() if steps is None else steps
    ahead = list(steps)

    def writer(modulator):
        if ahead and ahead[0][0](modulator):
            ahead.pop(0)[1](modulator)
            return True
        return False

    run = spread_run(blocks, result, 7 * period_cycles(), writer)
    if ahead:
        raise SimulationError(f"model toggle case: {len(ahead)} of {len(steps)} writes not reached")
    return smoothed_peak_pct(run, result.n, result.gate_delay)


def gate_peak(blocks, result, longer=None):
    """Highest smoothed frequency above N x fref over the first spread period
    after the output gate opens, in %.

    A spreading run from the same lock is the same cycle for cycle whatever
    its length, so the start of a LONGER one, where given, is read instead of
    running the cycles again.
    """
    cycles = result.gate_delay + period_cycles() + SMOOTH
    if longer is None or longer.times.size <= cycles:
        run = spread_run(blocks, result, cycles)
    else:
        run = replace(longer, times=longer.times[:cycles + 1], phase=longer.phase[:cycles + 1],
                      vc=longer.vc[:cycles + 1])
    return smoothed_peak_pct(run, result.n, result.gate_delay)


def edge_blocks(blocks, result):
    """Blocks for start-ups with the lock point at the top and bottom of the window.

    The band that the search chose is held, and the whole table is scaled so
    that this band runs at N x fref at the edge, so the release level is the
    farthest from the lock point that placement allows.
    """
    lo, hi = blocks.levels["lo"], blocks.levels["hi"]
    band, n = result.band, result.n
    oscillator = blocks.oscillator
    found = {}
    for name, x in (("top", EDGE_TOP_X), ("bottom", EDGE_BOTTOM_X)):
        vc = lo + x * (hi - lo)
        if name == "bottom":
            # the spread's bottom at the edge, so the lock point lies above it
            gain = float(oscillator.gain(band, vc) / oscillator.frequency(band, vc))
            vc += DEPTH * 1e-4 / gain
        found[name] = scaled_blocks(blocks, n * F_REF / float(oscillator.frequency(band, vc)))
    return found


def edge_cases(blocks, result):
    """Start-ups of the edge_blocks, with the band the search chose held."""
    return {name: start_up(made, result.n, held_band=result.band)
            for name, made in edge_blocks(blocks, result).items()}


# ----------------------------------------------------------------------------
# G_m against the count and the supply
# ----------------------------------------------------------------------------
def count_slips(blocks, result):
    """(G_m, D, code) for every count difference the two count windows can
    give around the one counted, D - 2 to D + 2."""
    found = []
    for diff in range(max(result.diff - COUNT_SLIP, 1), result.diff + COUNT_SLIP + 1):
        code, error = cp3_code(result.n, result.depth, diff)
        if not error:
            found.append((gain_match(blocks, result, code), diff, code))
    if not found:
        raise SimulationError(f"model: N = {result.n} gives no code near D = {result.diff}")
    return found


def supply_crossed(blocks, vdd, n, calibrated, running, known=None):
    """Start-up with the force levels at the supply CALIBRATED, and the blocks
    with CP3's step at the supply RUNNING.

    The levels are shares of vdd and CP3's reference charges a MIM to a share
    of vdd, so both scale with the supply. The tuning table stays the
    corner's, since the oscillator is measured at one supply only. KNOWN, a
    start-up of BLOCKS at N, is taken where the levels come out exactly
    unchanged (calibrated at the corner's own supply).
    """
    levels = {name: value * calibrated / vdd for name, value in blocks.levels.items()}
    if known is not None and levels == blocks.levels:
        result = known
    else:
        result = start_up(replace(blocks, levels=levels), n)
    scale = running / vdd
    return result, replace(blocks, cp3_up=blocks.cp3_up * scale, cp3_dn=blocks.cp3_dn * scale)


def supply_tag(volts):
    return f"{volts:.2f}".replace(".", "v")


def farthest(found):
    return max(found, key=lambda item: abs(item[0] - 1))


def cold_lock_us(result):
    """Cold start to lock in us; a start-up with no lock gives the time it gave up."""
    return (result.lock if result.locked else result.cycles) / F_REF * 1e6


# ----------------------------------------------------------------------------
# Phase margin over every band and N
# ----------------------------------------------------------------------------
def phase_margins(blocks, starts=()):
    """(margin, N, band, vc) of every band and N whose lock point lies in the
    control window, and of the band that each start-up chose, wherever it locks."""
    low, high = CONTROL_WINDOW
    pairs = {(r.n, r.band) for r in starts if r.band >= 0}
    for n in N_RANGE:
        for band in range(blocks.oscillator.bands):
            if low <= blocks.oscillator.lock_point(band, n * F_REF) <= high:
                pairs.add((n, band))
    if not pairs:
        raise SimulationError("model: no band holds any N inside the control window")
    found = []
    for n, band in sorted(pairs):
        vc = blocks.oscillator.lock_point(band, n * F_REF)
        found.append((blocks.linear(band, n, vc).phase_margin(), n, band, vc))
    return found


# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------
def check_codes(results):
    """The model's codes and placements against the logic's on the same counts (Icarus)."""
    results = list(results)
    try:
        logic_codes = rtl_cal.codes([(r.n, r.depth, r.diff) for r in results])
        logic_places = rtl_cal.placements([(r.n, r.depth, r.count_lo, r.diff) for r in results])
    except Exception as exc:
        raise SimulationError(f"model: the logic's calibration arithmetic did not run: {exc}") from exc
    wrong = [(r.n, r.depth, r.count_lo, r.diff, (r.code, r.code_error, r.accepted, r.level),
              code + place) for r, code, place in zip(results, logic_codes, logic_places)
             if (r.code, r.code_error, r.accepted, r.level) != code + place]
    if wrong:
        raise SimulationError(f"model: calibration differs from the logic's at (N, depth, C_lo, D), "
                              f"model, logic: {wrong[:3]}")
    return len(results)


def measure(ctx, blocks_results):
    began = time.process_time()
    missing = [step for step in ("bias", "pumps", "cp3", "vco") if step not in blocks_results]
    if missing:
        raise SimulationError(f"model: needs the {', '.join(missing)} block results")
    data = {step: blocks_results[step]["data"] for step in ("bias", "pumps", "cp3", "vco")}
    blocks = Blocks.from_data(data["bias"], data["pumps"], data["cp3"], data["vco"],
                              settle_band=SETTLE_BAND)

    # cold start at every N, then spreading from its lock
    starts = {n: start_up(blocks, n) for n in N_RANGE}
    checked = check_codes(starts.values())
    spreads = {n: spread_figures(blocks, starts[n]) for n in N_RANGE}
    main = starts[N_MAIN]

    for n, result in starts.items():
        print(f"model N = {n}: band {result.band}, counts {result.count_lo} and {result.count_hi}, "
              f"D = {result.diff}, code {result.code}{' (range error)' if result.code_error else ''}, "
              f"x = {result.x:.3f}, force {result.level}, "
              f"{'accepted' if result.accepted else 'not accepted'}, "
              f"{'cal_error, ' if result.cal_error else ''}"
              f"lock at {cold_lock_us(result):.1f} us{'' if result.locked else ' (none)'}, "
              f"spread {spreads[n]['spread_pp_pct']:.4f} %", flush=True)

    # emission at 600 MHz over the read periods
    if spreads[N_MAIN]["run"] is not None:
        run, start = spreads[N_MAIN]["run"], spreads[N_MAIN]["start"]
        spectrum = readers.emission(run.times[start:], run.phase[start:], N_MAIN * F_REF, F_MOD)
        toggled = toggle_peak(blocks, main)
    else:
        spectrum = dict(reduction_db=0.0, peak_hold_db=0.0)
        toggled = None

    # cold start: every N, then each N's band with the lock point at both window edges
    edges = {n: edge_cases(blocks, starts[n]) for n in N_RANGE}
    def outcome(r):
        return f"force {r.level}" + ("" if r.locked else ", no lock when the model stopped")

    times = [(cold_lock_us(r), f"N = {n}, band {r.band} chosen, {outcome(r)}")
             for n, r in starts.items()]
    times += [(cold_lock_us(r), f"N = {n}, band {r.band} held, lock point at the {name} edge, "
               f"{outcome(r)}") for n, cases in edges.items() for name, r in cases.items()]
    slowest = max(times)

    # clock with the gate open, every start-up and window edge
    opened = [(gate_peak(blocks, r, spreads[n]["run"]), f"N = {n}, band {r.band} chosen")
              for n, r in starts.items() if r.locked and not r.cal_error]
    for n in N_RANGE:
        made = edge_blocks(blocks, starts[n])
        opened += [(gate_peak(made[name], r), f"N = {n}, band {r.band} held, lock point at "
                    f"the {name} edge") for name, r in edges[n].items()
                   if r.locked and not r.cal_error]
    highest = max(opened)

    margins = phase_margins(blocks, starts.values())
    least = min(margins)

    # settling of a forced 0.1 V step to 1 mV, slowest level
    probe = blocks.loop(vc=blocks.levels["mid"], band=0, remaining=1.0)
    force_settle = max(probe.force_time_constant(level) for level in blocks.levels) * np.log(100)

    worst_spread = max(N_RANGE, key=lambda n: abs(spreads[n]["spread_pp_pct"] - 0.5))
    matches = {n: gain_match(blocks, r) for n, r in starts.items()}
    worst_match = max(N_RANGE, key=lambda n: abs(matches[n] - 1))

    # G_m with the counts a count off, and calibrated at one end of the
    # supply and run at the other; then the two together
    calibrated_n = [n for n in N_RANGE if starts[n].locked and not starts[n].cal_error]
    if not calibrated_n:
        raise SimulationError("model: no N gave a calibrated lock")
    slip_n = min(calibrated_n, key=lambda n: abs(n - N_SLIP))
    slipped = farthest(count_slips(blocks, starts[slip_n]))
    crossed, stacked, refused = {}, [], []
    for calibrated, running in ((SUPPLY[1], SUPPLY[0]), (SUPPLY[0], SUPPLY[1])):
        found = []
        for n in N_RANGE:
            result, running_blocks = supply_crossed(blocks, ctx.vdd, n, calibrated, running,
                                                     starts[n])
            if not result.locked or result.cal_error:
                refused.append(f"N = {n} at {calibrated} V")
                continue
            found.append((gain_match(running_blocks, result), n, result))
            stacked += [(match, n, result, running_blocks, diff, code, calibrated, running)
                        for match, diff, code in count_slips(running_blocks, result)]
        if not found:
            raise SimulationError(f"model: no calibrated lock with the levels at {calibrated} V")
        crossed[(calibrated, running)] = farthest(found)
    stack = farthest(stacked)
    left_out = f", cal_error (left out) at {', '.join(refused)}" if refused else ""
    stack_spread = spread_figures(stack[3], replace(stack[2], code=stack[5]))

    spread_run_name = run_name(f"model_spread (cold start, calibration and {READ_PERIODS} "
                               f"spread periods after {WARM_PERIODS}, N = {N_MAIN})")
    figures = {
        "spread_pp_pct":         (spreads[N_MAIN]["spread_pp_pct"], spread_run_name),
        "spread_top_pct":        (spreads[N_MAIN]["spread_top_pct"], spread_run_name),
        "spread_pp_n13_pct":     (spreads[13]["spread_pp_pct"], run_name("model_spread at N = 13")),
        "spread_pp_n14_pct":     (spreads[14]["spread_pp_pct"], run_name("model_spread at N = 14")),
        "spread_pp_worst_pct":   (spreads[worst_spread]["spread_pp_pct"],
                                  run_name(f"model_spread, farthest from 0.5 % over N = 12 to 24, "
                                           f"at N = {worst_spread}")),
        "spread_top_worst_pct":  (max(s["spread_top_pct"] for s in spreads.values()),
                                  run_name("model_spread, highest over N = 12 to 24")),
        "gain_match":            (matches[N_MAIN], run_name(
                                  f"model_calibration at N = {N_MAIN}: CP3 code {main.code}, "
                                  f"band {main.band}")),
        "gain_match_worst":      (matches[worst_match], run_name(
                                  f"model_calibration, farthest from 1 over N = 12 to 24, "
                                  f"at N = {worst_match}")),
        "gain_match_count_n12":  (slipped[0], run_name(
                                  f"model_calibration at N = {slip_n}, D of {slipped[1]} where "
                                  f"{starts[slip_n].diff} was counted (code {slipped[2]}), "
                                  f"farthest from 1 over D - {COUNT_SLIP} to D + {COUNT_SLIP}")),
        "emission_reduction_db": (spectrum["reduction_db"], run_name(
                                  "model_spectrum, average detector, 100 kHz Gaussian RBW, "
                                  f"{READ_PERIODS} spread periods at 600 MHz")),
        "emission_peak_hold_db": (spectrum["peak_hold_db"], run_name(
                                  "model_spectrum, swept peak-hold, 100 kHz Gaussian RBW, 600 MHz")),
        "phase_margin_deg":      (least[0], run_name(
                                  f"model_margin, least over every band and N with its lock point "
                                  f"in 0.4 to 0.8 V and the bands the search chose: "
                                  f"N = {least[1]}, band {least[2]}, "
                                  f"vc = {least[3]:.3f} V")),
        "cold_lock_us":          (slowest[0], run_name(
                                  f"model_cold_start, slowest: {slowest[1]}; the output gate "
                                  f"opens {main.gate_delay / F_REF * 1e6:.2f} us after lock")),
        "cp3_code_model":        (main.code, run_name(
                                  f"model_calibration at N = {N_MAIN}, {checked} codes and "
                                  f"placements equal to the logic's (Icarus)")),
        "cal_diff_count":        (main.diff, run_name(f"model_calibration at N = {N_MAIN}")),
        "force_settle_us":       (force_settle * 1e6, run_name(
                                  "model_force: a 0.1 V step of vc and vx to 1 mV, slowest level, "
                                  "through the switches and the level's source")),
    }
    for (calibrated, running), (match, n, result) in crossed.items():
        name = f"gain_match_cal_{supply_tag(calibrated)}_run_{supply_tag(running)}"
        figures[name] = (match, run_name(
            f"model_calibration with the force levels at {calibrated} V and CP3's step at "
            f"{running} V, tuning table of this corner at both, farthest from 1 over "
            f"N = 12 to 24, at N = {n}: band {result.band}, D = {result.diff}, code {result.code}"
            f"{left_out}"))
    figures["gain_match_supply_count_worst"] = (stack[0], run_name(
        f"model_calibration with the force levels at {stack[6]} V, CP3's step at {stack[7]} V "
        f"and D of {stack[4]} where {stack[2].diff} was counted (code {stack[5]}), N = {stack[1]}, "
        f"farthest from 1 over both supply ends, N = 12 to 24 and D - {COUNT_SLIP} to "
        f"D + {COUNT_SLIP}{left_out}"))
    figures["spread_pp_supply_count_worst_pct"] = (stack_spread["spread_pp_pct"], run_name(
        f"model_spread at N = {stack[1]} with the code and CP3 step of "
        f"gain_match_supply_count_worst"))
    figures["gate_peak_pct"] = (highest[0], run_name(
        f"model_gate: highest {SMOOTH}-cycle average over N x fref in the first spread period "
        f"after the gate opens, over every start-up and window edge, at {highest[1]}"))
    if toggled is not None:
        figures["toggle_peak_pct"] = (toggled, run_name(
            f"model_toggle at N = {N_MAIN}: enable and depth written just before the turns, "
            f"{SMOOTH}-cycle average with the gate open"))
    print(f"model: {time.process_time() - began:.0f} s of CPU", file=sys.stderr, flush=True)
    return {"figures": figures, "data": dict(starts=starts, spreads=spreads, edges=edges,
                                             margins=margins, spectrum=spectrum,
                                             matches=matches, blocks=blocks)}


# ----------------------------------------------------------------------------
# Cold start at every N, as figures
# ----------------------------------------------------------------------------
MODEL_BLOCKS = ("bias", "pumps", "cp3", "vco")
FORCE_CODES  = {"lo": 0, "mid": 1, "hi": 2}
# (stem, unit) of each figure a start-up gives; the figure at N = 12 of
# ("cold_lock", "us") is cold_lock_n12_us
COLD_START_FIGURES = [
    ("band",               ""),
    ("count_lo",           ""),
    ("count_hi",           ""),
    ("cal_diff",           ""),
    ("cp3_code",           ""),
    ("range_error",        ""),
    ("cal_error",          ""),
    ("force_level",        ""),
    ("cold_lock",          "us"),
    ("locked",             ""),
    ("vc_settled",         "v"),
    ("spread_pp",          "pct"),
    ("edge_top_lock",      "us"),
    ("edge_top_locked",    ""),
    ("edge_bottom_lock",   "us"),
    ("edge_bottom_locked", ""),
]


def figure_name(stem, unit, n):
    return f"{stem}_n{n}_{unit}" if unit else f"{stem}_n{n}"


def fitted_blocks(blocks_results):
    missing = [step for step in MODEL_BLOCKS if step not in blocks_results]
    if missing:
        raise SimulationError(f"model: needs the {', '.join(missing)} block results")
    data = [blocks_results[step]["data"] for step in MODEL_BLOCKS]
    return Blocks.from_data(*data, settle_band=SETTLE_BAND)


def cold_starts(blocks, n_range=N_RANGE):
    """Start-ups, spreading from their lock and window-edge cases at every N,
    with the same keys as the data of measure."""
    starts = {n: start_up(blocks, n) for n in n_range}
    check_codes(starts.values())
    spreads = {n: spread_figures(blocks, starts[n]) for n in n_range}
    edges = {n: edge_cases(blocks, starts[n]) for n in n_range}
    return dict(starts=starts, spreads=spreads, edges=edges, blocks=blocks)


def settled_vc(blocks, result, spread):
    """Mean vc over the read spread periods from lock, or over the same
    cycles held without spreading after a calibration error; nan with no lock."""
    if not result.locked:
        return float("nan")
    period = period_cycles()
    start, end = WARM_PERIODS * period, (WARM_PERIODS + READ_PERIODS) * period
    run = spread.get("run")
    if run is None:
        run = spread_run(blocks, result, end)
    return float(np.mean(run.vc[start:end]))


def fitted_on(view):
    """The run's origin as the blocks bench names it, from views() of the context."""
    fitted = "model, fitted to the block runs at this corner on the schematic"
    return f"{fitted} and the extracted oscillator" if "extracted" in view else fitted


def cold_start_figures(data, view):
    """{name: (value, run)} of every start-up in DATA (cold_starts or measure)."""
    blocks = data["blocks"]
    origin = fitted_on(view)
    figures = {}
    for n, result in data["starts"].items():
        edges = data["edges"][n]
        spread = data["spreads"][n]
        locked = "locked" if result.locked else "no lock when the model stopped"
        start = (f"model_cold_start at N = {n}: band {result.band} chosen, force {result.level}, "
                 f"{locked}{', cal_error' if result.cal_error else ''} ({origin})")
        calibration = f"model_calibration at N = {n}, band {result.band} ({origin})"
        settled = (f"model_spread at N = {n}: mean vc over {READ_PERIODS} spread periods after "
                   f"{WARM_PERIODS}{', spreading off' if result.cal_error else ''} ({origin})")
        if not result.locked:
            settled = f"model_spread at N = {n}: no lock to settle from ({origin})"
        spread_pp = spread["spread_pp_pct"] if result.locked else float("nan")

        def edge(name):
            case = edges[name]
            return (f"model_cold_start at N = {n}: band {case.band} held, lock point at the "
                    f"{name} edge (x = {case.x:.3f}), force {case.level}, "
                    f"{'locked' if case.locked else 'no lock when the model stopped'} ({origin})")

        values = {
            "band":               (result.band, start),
            "count_lo":           (result.count_lo, calibration),
            "count_hi":           (result.count_hi, calibration),
            "cal_diff":           (result.diff, calibration),
            "cp3_code":           (result.code, calibration),
            "range_error":        (int(result.code_error), calibration),
            "cal_error":          (int(result.cal_error), start),
            "force_level":        (FORCE_CODES[result.level], f"{start}; 0 lo, 1 mid, 2 hi"),
            "cold_lock":          (cold_lock_us(result), start),
            "locked":             (int(result.locked), start),
            "vc_settled":         (settled_vc(blocks, result, spread), settled),
            "spread_pp":          (spread_pp, settled),
            "edge_top_lock":      (cold_lock_us(edges["top"]), edge("top")),
            "edge_top_locked":    (int(edges["top"].locked), edge("top")),
            "edge_bottom_lock":   (cold_lock_us(edges["bottom"]), edge("bottom")),
            "edge_bottom_locked": (int(edges["bottom"].locked), edge("bottom")),
        }
        for stem, unit in COLD_START_FIGURES:
            figures[figure_name(stem, unit, n)] = values[stem]
    return figures


def cold_start_measure(ctx, blocks_results):
    """The model fitted to the block runs, and its cold start at every N."""
    began = time.process_time()
    data = cold_starts(fitted_blocks(blocks_results))
    figures = cold_start_figures(data, views(ctx))
    print(f"model: {time.process_time() - began:.0f} s of CPU", file=sys.stderr, flush=True)
    return {"figures": figures, "data": data}


# ----------------------------------------------------------------------------
# Phase-step response against the loop bench's settling run
# ----------------------------------------------------------------------------
N_SETTLE   = 24
SETTLE_DAT = ("loop_settle", "settle.dat")


def settling_errors(folder, vdd):
    """Phase errors (fdiv - ref, s) of a settling run of the loop bench, and their times."""
    path = folder.joinpath(*SETTLE_DAT)
    if not path.exists():
        raise SimulationError(f"no settling run at {path}; run the loop bench at this corner "
                              "first (benches/sscg_bench.py loop --corner CORNER) or give LOOP_RUN")
    from .spice import read_wrdata
    wave = read_wrdata(path)
    for column in ("time", "v(ref)", "v(fdiv)"):
        if column not in wave:
            raise SimulationError(f"{path}: no column {column}")
    ref = readers.edge_times(wave["time"], wave["v(ref)"], vdd / 2)
    div = readers.edge_times(wave["time"], wave["v(fdiv)"], vdd / 2)
    errors, times = readers.phase_error(ref, div)
    if errors.size < 20:
        raise SimulationError(f"{path}: only {errors.size} compared cycles")
    return errors, times


def step_response(blocks, vco, start, cycles):
    """The model's phase errors after a phase step, at the oscillator the settling run fits.

    The settling run's oscillator is the band nearest 600 MHz, fitted by the
    same quadratic, and the linear dual-path loop at its gain is the cycle
    loop of model.cycle_loop, so this is the same model as the loop bench's.
    """
    band = int(vco["band_600"])
    vc0 = blocks.oscillator.lock_point(band, N_SETTLE * F_REF)
    errors, _ = blocks.linear(band, N_SETTLE, vc0).transient(start, cycles, reset=blocks.reset,
                                                             vc_start=vc0)
    return errors


def model_error_pct(model, run):
    """Largest difference between the model's and the run's phase errors, in % of the step."""
    model = readers.checked_array(model, "model errors")
    run = readers.checked_array(run, "run errors")
    if model.size != run.size:
        raise ValueError(f"{model.size} model cycles against {run.size} run cycles")
    step = run[0]
    if step == 0:
        raise ValueError("the run starts with no phase step")
    return float(np.max(np.abs(model - run)) / abs(step) * 100)


def compare(corner, workdir, loop_run):
    """Block runs, the model's figures, and the step response against a settling run."""
    from pathlib import Path
    from .spice import Context, views
    import importlib

    ctx = Context.standalone(corner, workdir)
    errors, times = settling_errors(Path(loop_run).resolve(), ctx.vdd)
    print(f"model at {corner}, block runs in {ctx.workdir}")
    results = {}
    for step in ("bias", "pumps", "cp3"):
        results[step] = importlib.import_module(f"sscg.{step}").measure(ctx)
    results["vco"] = importlib.import_module("sscg.vco").measure(ctx, results)
    found = measure(ctx, results)
    for name, (value, run) in found["figures"].items():
        print(f"{name} = {value:.6g}\n  made by: {run}")

    window = times <= times[0] + 40e-6
    errors = errors[window]
    model = step_response(found["data"]["blocks"], results["vco"]["data"], errors[0],
                          errors.size - 1)
    worst = model_error_pct(model, errors)
    k = int(np.argmax(np.abs(model - errors)))
    print(f"model_error_pct = {worst:.6g}\n  made by: model step response (model) against "
          f"loop_settle in {loop_run} ({views(ctx)}), {errors.size} cycles after a "
          f"{errors[0] * 1e9:.3f} ns step, largest at cycle {k}")
    shown = [min(k, errors.size - 1) for k in (0, 125, 250, 999)]
    print("  phase error at 0, 5, 10 and 40 us: run "
          + ", ".join(f"{errors[k] * 1e12:.1f}" for k in shown) + " ps, model "
          + ", ".join(f"{model[k] * 1e12:.1f}" for k in shown) + " ps")
    return worst


def main():
    import argparse
    parser = argparse.ArgumentParser(
        description="model fitted at a corner, against the settling run")
    parser.add_argument("--corner", default="tt_1v20_27C")
    parser.add_argument("--dir", required=True, help="run folder of the block runs")
    parser.add_argument("--loop-run", required=True,
                        help="run folder of a loop bench at the same corner (holds loop_settle)")
    args = parser.parse_args()
    try:
        compare(args.corner, args.dir, args.loop_run)
    except (SimulationError, ValueError) as exc:
        print(f"model comparison failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
