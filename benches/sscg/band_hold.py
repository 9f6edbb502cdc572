# ----------------------------------------------------------------------------
# band_hold.py: band drift over temperature and supply
# ----------------------------------------------------------------------------
import numpy as np

from . import vco
from .spice import SimulationError, oscillator_view, read_wrdata

RUN      = ("vco_hold, with vco_tuning at the corner's own point ({view}, fed by the bias "
            "block, vmid from lf_force)")
TARGETS  = [300e6, 450e6, 600e6]
LEVELS   = [0.4, 0.6, 0.8]
DRIFT_VC = 0.6
SPREAD   = 0.005
# A band the search may pick at a point of the box but that was not run
# there is added and run, up to this many times.
ROUNDS   = 5
# A band's period anywhere in the box over its period at the corner, at the
# lowest level, is taken to be at most this
DRIFT_MARGIN = 1.1
# The hold's own runs release the ring 1 ns before the first segment. The
# tuning table keeps 4 ns because the loop fits its oscillator to it; here
# the shorter release moved no reading by more than 0.2 %.
HOLD_START   = 1e-9

# (temperature C, supply V): the four extremes of the box and its middle
BOX = [(-40, 1.14), (-40, 1.26), (125, 1.14), (125, 1.26), (27, 1.20)]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def _curve(levels, freqs):
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if levels.ndim != 1 or levels.shape != freqs.shape or levels.size < 2:
        raise SimulationError("a curve needs two or more (vc, f) points of equal count")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise SimulationError("a curve holds a missing or non-positive point")
    if np.any(np.diff(levels) <= 0):
        raise SimulationError("control levels must rise")
    if np.any(np.diff(freqs) <= 0):
        raise SimulationError("frequency does not rise with vc")
    return levels, freqs


def frequency_at(levels, freqs, vc):
    """Frequency at VC from a polynomial of degree up to two through the curve."""
    levels, freqs = _curve(levels, freqs)
    fit = np.polyfit(levels, freqs, min(2, levels.size - 1))
    return float(np.polyval(fit, vc))


def control_voltage(levels, freqs, target, reach=0.4):
    """vc at which the curve's fit meets TARGET, within REACH of the measured levels.

    Outside the levels the fit is extrapolated, so a band that needs more
    than the window still gives a figure. A target it cannot reach fails.
    """
    levels, freqs = _curve(levels, freqs)
    fit = np.polyfit(levels, freqs, min(2, levels.size - 1))
    low, high = levels[0] - reach, levels[-1] + reach
    shifted = fit.copy()
    shifted[-1] -= target
    roots = [r.real for r in np.roots(shifted) if abs(r.imag) < 1e-9 and low <= r.real <= high]
    rising = [r for r in roots if np.polyval(np.polyder(fit), r) > 0]
    if not rising:
        raise SimulationError(f"no vc within {low:.2f} to {high:.2f} V gives {target / 1e6:.2f} MHz")
    middle = 0.5 * (levels[0] + levels[-1])
    return float(min(rising, key=lambda r: abs(r - middle)))


def drift_pct(freqs):
    """Largest ratio between any two frequencies, in percent above 1."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 2:
        raise SimulationError("drift needs two or more frequencies")
    if not (np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise SimulationError("drift: missing or non-positive frequency")
    return float(100.0 * (freqs.max() / freqs.min() - 1.0))


class BandNotRun(SimulationError):
    """The search may pick a band outside those run."""

    def __init__(self, target, code):
        super().__init__(f"band {code} may be the nearest to {target / 1e6:.0f} MHz and was not run")
        self.target = target
        self.code = code


def chosen_band(bands, freqs, target, edges=(0, vco.BANDS - 1)):
    """Band of BANDS whose frequency in FREQS is nearest TARGET, as the search picks it.

    BANDS is a run of adjacent codes. If the nearest is the first or last of
    the run, the band beyond it may be nearer still, which raises BandNotRun
    unless that end is an end of the bank (EDGES).
    """
    bands = list(bands)
    freqs = np.asarray(freqs, dtype=float)
    if not bands or freqs.shape != (len(bands),) or not np.all(np.isfinite(freqs)):
        raise SimulationError("one finite frequency a band is needed")
    if any(b - a != 1 for a, b in zip(bands, bands[1:])):
        raise SimulationError("the bands must be adjacent codes in rising order")
    index = int(np.argmin(np.abs(freqs - target)))
    code = bands[index]
    if index == 0 and code != edges[0]:
        raise BandNotRun(target, code - 1)
    if index == len(bands) - 1 and code != edges[1]:
        raise BandNotRun(target, code + 1)
    return code


def choices(points, bands, levels, curves, vmid, targets, probes=None):
    """Band the search picks for each target at each point, from each band's
    frequency at that point's vmid.

    bands[target, point] is the run of adjacent codes tried for that target
    at that point. A band without a curve at a point takes its frequency
    from probes[point][band], measured at vmid itself. Gives the picks by
    (target, point) and, by (target, point), the bands not run there that
    may be picked.
    """
    probes = probes or {}

    def at_mid(point, band):
        if band in curves[point]:
            return frequency_at(levels, curves[point][band], vmid[point])
        if band in probes.get(point, {}):
            return probes[point][band]
        raise SimulationError(f"band {band} was not run at {point[0]} C {point[1]} V")

    picks, missing = {}, {}
    for target in targets:
        for point in points:
            codes = bands[target, point]
            at_mid_codes = [at_mid(point, b) for b in codes]
            try:
                picks[target, point] = chosen_band(codes, at_mid_codes, target)
            except BandNotRun as outside:
                missing.setdefault((target, point), set()).add(outside.code)
    return picks, missing


def hold_span(points, picks, levels, curves, spread=SPREAD):
    """vc needed for each target (top) and SPREAD below it (bottom), when the
    band picked at one point runs at every point.

    picks[target, point] is the band picked, curves[p][b] band b's frequency
    at LEVELS at point p. Gives the lowest bottom, the highest top, and the
    cases as (target, picked at, run at, band, bottom, top).
    """
    cases = []
    for (target, chooser), band in picks.items():
        for runner in points:
            curve = curves[runner][band]
            top = control_voltage(levels, curve, target)
            bottom = control_voltage(levels, curve, target * (1 - spread))
            cases.append((target, chooser, runner, band, bottom, top))
    if not cases:
        raise SimulationError("no band-hold cases")
    return min(c[4] for c in cases), max(c[5] for c in cases), cases


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def held_frequency(path, vdd, level, start=HOLD_START, settle=vco.SETTLE):
    """Frequency of one band's run held at LEVEL, over its one segment less
    the release and SETTLE."""
    wave = read_wrdata(path)
    for name in ("time", "v(ckp)", "v(vc)"):
        if name not in wave:
            raise SimulationError(f"{path}: no column {name}")
    time, ckp, vc = wave["time"], wave["v(ckp)"], wave["v(vc)"]
    if vc.size < 2 or np.any(np.abs(vc - level) > 1e-3):
        raise SimulationError(f"{path}: vc leaves {level:g} V")
    return vco.frequency(time, ckp, vdd / 2, start + settle, time[-1])


def run_points(ctx, jobs, curves, probes, ibias, first, table):
    """Run each (point, codes, level) of JOBS, one run each, and add their
    readings: curves at LEVELS where LEVEL is None, else probes at LEVEL.

    Every band's window is guessed from TABLE, so that codes far apart
    share a run without a long window for the band after a gap.
    """
    runs = []
    for k, (point, codes, level) in enumerate(jobs):
        guesses = period_guesses(table, level=level)
        if level is None:
            deck = vco.tuning_deck(ctx, codes, LEVELS, *point, guesses, start=HOLD_START)
        else:
            deck = vco.held_deck(ctx, codes, level, *point, guesses, start=HOLD_START)
        runs.append((f"vco_hold_{first + k}", deck))
    done = vco.run_side_by_side(ctx, runs)
    for (point, codes, level), (name, _), (folder, log) in zip(jobs, runs, done):
        vco.check_temperature(log, point[0], len(codes) + 1, name)
        for code in codes:
            path = folder / f"vco_band_{code}"
            if level is None:
                curves[point][code], _ = vco.read_band(path, point[1], LEVELS)
            else:
                probes[point][code] = held_frequency(path, point[1], level)
        if level is None:
            ibias.setdefault(point, vco.read_bias(folder / f"vco_band_{min(codes)}"))
    return len(runs)


def corner_point(temp, vdd, points=BOX):
    """The point of the box at the corner's own temperature and supply, or None."""
    for point in points:
        if abs(point[0] - temp) < 1e-6 and abs(point[1] - vdd) < 1e-6:
            return point
    return None


def table_curves(table, levels=LEVELS):
    """Every band's frequencies at LEVELS, read from the tuning table."""
    missing = [level for level in levels if not any(abs(level - v) < 1e-9 for v in vco.VC)]
    if missing:
        raise SimulationError(f"the tuning table has no column at {missing[0]} V")
    columns = [min(range(len(vco.VC)), key=lambda i: abs(vco.VC[i] - level)) for level in levels]
    return {code: [float(table[code][i]) for i in columns] for code in range(len(table))}


def period_guesses(table, margin=DRIFT_MARGIN, level=None):
    """Period guess of each band anywhere in the box, at LEVEL or else at the
    lowest level."""
    if level is None:
        return {code: margin / float(row[0]) for code, row in enumerate(table)}
    return {code: margin / float(np.interp(level, vco.VC, row)) for code, row in enumerate(table)}


def first_bands(table, vmid, targets=TARGETS, curves=None):
    """Bands to try for each target at each point: the band that the search
    would pick at that point's vmid, with one neighbour on each side.

    Each band's frequency is the corner's table at vmid, scaled at each
    point by the ratio of the bands already run there at all levels
    (CURVES) to the table, taken at the nearest code.
    """
    levels = np.asarray(vco.VC, dtype=float)
    bands = {}
    for point, level in vmid.items():
        at = np.asarray([float(np.interp(level, levels, row)) for row in table])
        run = sorted((curves or {}).get(point, {}))
        if run:
            ratios = [frequency_at(LEVELS, curves[point][code], level) / at[code] for code in run]
            at = at * np.interp(np.arange(len(at)), run, ratios)
        for target in targets:
            code = int(np.argmin(np.abs(at - target)))
            bands[target, point] = list(range(max(0, code - 1), min(vco.BANDS - 1, code + 1) + 1))
    return bands


def box_levels(corner_vmid, vdd, points=BOX):
    """vmid at each point of the box, from its value at the corner's supply VDD.

    The filter's force string is twelve equal rppd units switched across
    the supply, so vmid is a ratio of vdd that moves with the supply alone.
    """
    if not (np.isfinite(corner_vmid) and np.isfinite(vdd)) or not 0 < corner_vmid < vdd:
        raise SimulationError(f"vmid {corner_vmid:g} V does not lie inside the supply {vdd:g} V")
    return {point: corner_vmid * point[1] / vdd for point in points}


def measure(ctx, results):
    corner_vmid = vco.mid_level(results)
    vmid = box_levels(corner_vmid, ctx.vdd)
    folders = vco.tuning_folders(ctx)
    table, _, table_ibias = vco.read_table(ctx, folders)
    drift_bands = {t: vco.nearest_band(table, vco.VC, t, DRIFT_VC) for t in TARGETS}
    tried = first_bands(table, vmid)

    # the tuning runs already hold the corner's own point of the box
    curves = {point: {} for point in BOX}
    probes = {point: {} for point in BOX}
    ibias = {}
    corner = corner_point(ctx.temp, ctx.vdd)
    if corner:
        curves[corner] = table_curves(table)
        ibias[corner] = table_ibias
    others = [point for point in BOX if point != corner]

    # Picked bands and the drift bands run at every point at all LEVELS. A
    # neighbour that only proves a pick is read at that point's vmid alone,
    # in a run held at that level. The bands likely to be picked are run
    # first, and the picks are guessed again from them, so that few bands
    # are read at vmid that turn out to be picked elsewhere.
    everywhere = set(drift_bands.values())
    everywhere |= {codes[len(codes) // 2] for codes in tried.values()}
    jobs = [(point, sorted(everywhere), None) for point in others]
    count = run_points(ctx, jobs, curves, probes, ibias, 0, table) if jobs else 0
    tried = first_bands(table, vmid, curves=curves)
    everywhere |= {codes[len(codes) // 2] for codes in tried.values()}
    for _ in range(ROUNDS):
        jobs = []
        for point in others:
            codes = sorted(everywhere - set(curves[point]))
            if codes:
                jobs.append((point, codes, None))
            near = set().union(*(tried[t, point] for t in TARGETS))
            codes = sorted(near - everywhere - set(curves[point]) - set(probes[point]))
            if codes:
                jobs.append((point, codes, vmid[point]))
        if jobs:
            count += run_points(ctx, jobs, curves, probes, ibias, count, table)
        picks, missing = choices(BOX, tried, LEVELS, curves, vmid, TARGETS, probes)
        everywhere |= set(picks.values())
        if not missing and all(everywhere <= set(curves[p]) for p in others):
            break
        for (target, point), codes in missing.items():
            tried[target, point] = sorted(set(tried[target, point]) | codes)
    else:
        raise SimulationError(f"the search still picks bands not run after {ROUNDS} rounds")
    low, high, cases = hold_span(BOX, picks, LEVELS, curves)

    at = LEVELS.index(DRIFT_VC)
    drifts = {t: drift_pct([curves[p][b][at] for p in BOX]) for t, b in drift_bands.items()}
    worst_low = min(cases, key=lambda c: c[4])
    worst_high = max(cases, key=lambda c: c[5])

    def case(c):
        return (f"{c[0] / 1e6:.0f} MHz, band {c[3]} chosen at {c[1][0]} C {c[1][1]} V, "
                f"run at {c[2][0]} C {c[2][1]} V")

    run = RUN.format(view=oscillator_view(ctx) + " oscillator")
    figures = {
        "vco_drift_pct": (max(drifts.values()), run),
        "band_hold_vc_min_v": (low, f"{run}, {case(worst_low)}"),
        "band_hold_vc_max_v": (high, f"{run}, {case(worst_high)}"),
    }
    for target, value in drifts.items():
        figures[f"vco_drift_{target / 1e6:.0f}_pct"] = (value, f"{run}, band {drift_bands[target]}")
    data = {
        "box": BOX,
        "from_table": corner,
        "levels": LEVELS,
        "bands": {f"{t / 1e6:.0f}MHz_{p[0]}C_{p[1]}V": b for (t, p), b in tried.items()},
        "runs": {f"{p[0]}C_{p[1]}V": sorted(int(b) for b in c) for p, c in curves.items()
                 if p != corner},
        "probes_hz": {f"{p[0]}C_{p[1]}V": {b: float(f) for b, f in c.items()}
                      for p, c in probes.items() if c},
        "picks": {f"{t / 1e6:.0f}MHz_{p[0]}C_{p[1]}V": b for (t, p), b in picks.items()},
        "drift_bands": {int(t): b for t, b in drift_bands.items()},
        "drift_pct": {int(t): d for t, d in drifts.items()},
        "curves_hz": {f"{p[0]}C_{p[1]}V": {b: list(map(float, f)) for b, f in c.items()}
                      for p, c in curves.items()},
        "vmid": {f"{p[0]}C_{p[1]}V": v for p, v in vmid.items()},
        "ibias_vco": {f"{p[0]}C_{p[1]}V": v for p, v in ibias.items()},
        "cases": cases,
    }
    return {"figures": figures, "data": data}
