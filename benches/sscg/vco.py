# ----------------------------------------------------------------------------
# vco.py: oscillator tuning table, gain and power
# ----------------------------------------------------------------------------
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import pumps
from .measure import checked_series
from .spice import SimulationError, load_deck, oscillator_view, read_wrdata, run_deck

RUN = {"schematic": "vco_tuning (schematic, fed by the bias block)",
       "extracted": "vco_tuning (extracted oscillator, capacitance only, fed by the bias block)"}
BANDS     = 32
VC        = [0.4, 0.5, 0.6, 0.7, 0.8]
GAIN_AT   = [0.4, 0.6, 0.8]
TARGET_HZ = 600e6
WORKERS   = 3
# contiguous band groups, one ngspice run each; a band costs about the same
# whatever its code
CHUNKS    = [range(0, 11), range(11, 22), range(22, 32)]

# ----------------------------------------------------------------------------
# run schedule
# ----------------------------------------------------------------------------
# 30 steps a cycle. Bands 0 and 1 came out within 0.4 % of a 100-step run
# at ff. The ring's edges, not this limit, set most time points, so 15 steps
# saved little time (bands 3, 10 and 25 at tt: 32 s against 39 s for 60;
# bands 29 to 31 at tt: 2887 points against 3083 for 30).
# A 1 ns release moved the table by up to 0.7 % and changed the band that
# the loop fits at ff, where bands 6 and 7 lie nearly equally far from
# 600 MHz, so the release stays at 4 ns.
START      = 4e-9     # ring released to the first segment
SETTLE     = 3e-9     # V2I settling after each vc step
CYCLES     = 4        # measured cycles a segment, at the band's lowest frequency
STEPS      = 30       # time steps a cycle
PERIOD0    = 2.2e-9   # first guess for band 0
GROWTH     = 1.1      # a band is slower than the one below it by up to this
GUESS_RATE = 1.04     # first guess of a later group, per code from band 0
MARGIN     = 1.04     # on a band-to-band ratio taken from an earlier table
MIN_EDGES  = 4        # three whole cycles at least


# ----------------------------------------------------------------------------
# waveform readers
# ----------------------------------------------------------------------------

def _checked(time, signal):
    try:
        return checked_series(time, signal)
    except ValueError as exc:
        raise SimulationError(f"waveform: {exc}") from exc


def rising_edges(time, signal, threshold):
    """Times where SIGNAL rises through THRESHOLD, interpolated linearly."""
    time, signal = _checked(time, signal)
    index = np.nonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, threshold, start, stop, min_edges=MIN_EDGES):
    """Mean frequency over the whole cycles between START and STOP."""
    edges = rising_edges(time, signal, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < min_edges:
        raise SimulationError(f"{edges.size} rising edges between {start:.4g} and {stop:.4g} s, "
                              f"{min_edges} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def level_windows(time, vc, levels, settle):
    """Measurement window (start, stop) for each stepped level of VC.

    Every level lasts one segment except the first, which also holds the
    start-up; each window is the last segment less SETTLE.
    """
    time, vc = _checked(time, vc)
    spans = []
    for level in levels:
        held = np.nonzero(np.abs(vc - level) < 1e-3)[0]
        if held.size < 2:
            raise SimulationError(f"vc never holds {level} V")
        if np.any(np.diff(held) != 1):
            raise SimulationError(f"vc holds {level} V more than once")
        spans.append((time[held[0]], time[held[-1]]))
    if len(spans) < 3:
        raise SimulationError("at least three levels are needed to find the segment length")
    segment = float(np.median([stop - start for start, stop in spans[1:-1]]))
    windows = []
    for start, stop in spans:
        begin = max(start, stop - segment) + settle
        if begin >= stop:
            raise SimulationError(f"segment of {segment:.3g} s is shorter than the settling time")
        windows.append((begin, stop))
    return windows


def average_power(time, current, supply, start, stop):
    """Mean power drawn from SUPPLY between START and STOP (current into the source's + node)."""
    time, current = _checked(time, current)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SimulationError("power window holds fewer than two samples")
    return -supply * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


# ----------------------------------------------------------------------------
# table readers
# ----------------------------------------------------------------------------

def _table(freq):
    table = np.asarray(freq, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise SimulationError("frequency table must be bands x control voltages")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise SimulationError("frequency table holds a missing or non-positive entry")
    return table


def band_overlap(band_a, band_b):
    """Shared frequency range of two bands, in % of the narrower band's range.

    A gap between the bands gives a negative value.
    """
    bands = []
    for band in (band_a, band_b):
        band = np.asarray(band, dtype=float)
        if band.ndim != 1 or band.size < 2 or not np.all(np.isfinite(band)):
            raise SimulationError("a band needs two or more finite frequencies")
        bands.append((band.min(), band.max()))
    (low_a, high_a), (low_b, high_b) = bands
    narrower = min(high_a - low_a, high_b - low_b)
    if narrower <= 0:
        raise SimulationError("a band without tuning range has no overlap")
    return 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / narrower


def least_overlap(freq):
    """Smallest overlap of adjacent bands, and the lower code of that pair."""
    table = _table(freq)
    overlaps = [band_overlap(table[code], table[code + 1]) for code in range(table.shape[0] - 1)]
    code = int(np.argmin(overlaps))
    return overlaps[code], code


def kvco_over_f(vc, freq_band, at=0.6):
    """Slope of a quadratic fit at AT, divided by the measured frequency there (per volt)."""
    vc = np.asarray(vc, dtype=float)
    freq_band = np.asarray(freq_band, dtype=float)
    if vc.shape != freq_band.shape or vc.size < 4:
        raise SimulationError("a band needs four or more (vc, f) points")
    if not (np.all(np.isfinite(freq_band)) and np.all(freq_band > 0)):
        raise SimulationError("band holds a missing or non-positive frequency")
    match = np.nonzero(np.abs(vc - at) < 1e-9)[0]
    if match.size != 1:
        raise SimulationError(f"no point at vc = {at} V")
    slope = np.polyval(np.polyder(np.polyfit(vc, freq_band, 2)), at)
    return slope / freq_band[match[0]]


def nearest_band(freq, vc, target, at=0.6):
    """Band whose frequency at AT is nearest TARGET."""
    table = _table(freq)
    column = np.nonzero(np.abs(np.asarray(vc, dtype=float) - at) < 1e-9)[0]
    if column.size != 1 or len(vc) != table.shape[1]:
        raise SimulationError(f"no column at vc = {at} V")
    return int(np.argmin(np.abs(table[:, column[0]] - target)))


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

def analysis_temperatures(log):
    """Temperatures that ngspice reports for each analysis in LOG, in order."""
    found = re.findall(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)", log)
    return [float(value) for value in found]


def check_temperature(log, temp, runs, name):
    """Fail unless LOG shows exactly RUNS analyses, every one at TEMP."""
    temps = analysis_temperatures(log)
    if len(temps) != runs:
        raise SimulationError(f"{name}: {len(temps)} analyses logged a temperature, {runs} expected")
    wrong = [t for t in temps if abs(t - temp) > 1e-6]
    if wrong:
        raise SimulationError(f"{name}: ran at {wrong[0]:g} C, {temp:g} C set")


def period_guess(code):
    """First segment period of a run that starts at band CODE."""
    return PERIOD0 * GUESS_RATE ** code


def period_factors(bands, periods=None):
    """First band's period guess, and the factor from each band's measured
    period to the next one's guess.

    Without PERIODS a band may be up to GROWTH a code slower than the band
    below it. With PERIODS (a guess for every band in BANDS, from an earlier
    table) the factor is their ratio with MARGIN on top.
    """
    if periods is None:
        return period_guess(bands[0]), [1.0] + [GROWTH ** (b - a) for a, b in zip(bands, bands[1:])]
    missing = [code for code in bands if not periods.get(code, 0) > 0]
    if missing:
        raise SimulationError(f"no period guess for band {missing[0]}")
    factors = [MARGIN * periods[b] / periods[a] for a, b in zip(bands, bands[1:])]
    return periods[bands[0]], [1.0] + factors


def _deck(ctx, bands, vc_low, step, steps, temp, vdd, periods, start):
    bands = sorted(bands)
    period0, factors = period_factors(bands, periods)
    return load_deck("vco_tuning", includes=ctx.includes(), vdd=vdd, half=vdd / 2, temp=temp,
                     bands=" ".join(str(code) for code in bands), vc_low=vc_low,
                     vc_step=step, vc_steps=steps, start=start, settle=SETTLE,
                     cycles=CYCLES, steps=STEPS, period0=period0,
                     factors=" ".join(f"{factor:.6g}" for factor in factors + [1.0]))


def tuning_deck(ctx, bands, levels, temp, vdd, periods=None, start=START):
    """One run of BANDS (ascending) stepped through LEVELS, at TEMP and VDD."""
    if len(levels) < 2:
        raise SimulationError("two control levels or more are needed")
    step = round(levels[1] - levels[0], 9)
    if step <= 0 or any(abs(b - a - step) > 1e-9 for a, b in zip(levels, levels[1:])):
        raise SimulationError("control levels must rise in even steps")
    return _deck(ctx, bands, levels[0], step, len(levels) - 1, temp, vdd, periods, start)


def held_deck(ctx, bands, level, temp, vdd, periods=None, start=START):
    """One run of BANDS (ascending) at the single control level LEVEL, one segment each."""
    if not 0 < level < vdd:
        raise SimulationError(f"control level {level:g} V lies outside the supply {vdd:g} V")
    return _deck(ctx, bands, round(level, 6), 0, 0, temp, vdd, periods, start)


def run_side_by_side(ctx, runs, workers=WORKERS):
    """Run each (name, deck) with at most WORKERS at once; folders and logs in order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_deck, ctx, name, deck) for name, deck in runs]
        return [future.result() for future in futures]


def read_band(path, vdd, levels=VC, settle=SETTLE):
    """Frequency and supply power at each control level of one band's run."""
    wave = read_wrdata(path)
    for name in ("time", "v(ckp)", "vvco#branch", "v(vc)"):
        if name not in wave:
            raise SimulationError(f"{path}: no column {name}")
    time, ckp = wave["time"], wave["v(ckp)"]
    edges = rising_edges(time, ckp, vdd / 2)
    row, row_power = [], []
    for start, stop in level_windows(time, wave["v(vc)"], levels, settle):
        row.append(frequency(time, ckp, vdd / 2, start, stop))
        inside = edges[(edges >= start) & (edges <= stop)]
        row_power.append(average_power(time, wave["vvco#branch"], vdd, inside[0], inside[-1]))
    return row, row_power


def off_current(log):
    """Oscillator supply current with en low, as the tuning run prints it."""
    match = re.search(r"^\s*off_current\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise SimulationError("no off_current in the tuning log")
    return float(match.group(1))


def read_bias(path):
    """Bias current into the ring's V2I, from the end of one band's run."""
    wave = read_wrdata(path)
    if "vmib#branch" not in wave:
        raise SimulationError(f"{path}: no column vmib#branch")
    return float(wave["vmib#branch"][-1])


def mid_level(results):
    """The filter's mid force level at the corner, from the pumps step's lf_force run."""
    if "pumps" not in results:
        raise SimulationError("the filter's mid force level needs the pumps step, which runs first")
    try:
        return pumps.force_level(results["pumps"]["data"]["forced"], "mid")
    except (KeyError, TypeError, ValueError) as exc:
        raise SimulationError(f"pumps results: {exc}") from exc


def run_tuning(ctx):
    """The corner's tuning runs, side by side; their folders by band."""
    runs = [(f"vco_tuning_{k}", tuning_deck(ctx, list(chunk), VC, ctx.temp, ctx.vdd))
            for k, chunk in enumerate(CHUNKS)]
    done = run_side_by_side(ctx, runs)
    folders, off = {}, []
    for chunk, (name, _), (folder, log) in zip(CHUNKS, runs, done):
        check_temperature(log, ctx.temp, len(chunk) + 1, name)
        folders.update({code: folder for code in chunk})
        off.append(off_current(log))
    return folders, max(off) * ctx.vdd


def measure_top(ctx):
    """Band 0 alone, the fastest band and so the top of the tuning table, run
    exactly as the first band of the whole table."""
    [(folder, log)] = run_side_by_side(ctx, [("vco_top", tuning_deck(ctx, [0], VC, ctx.temp,
                                                                      ctx.vdd))])
    check_temperature(log, ctx.temp, 2, "vco_top")
    row, _ = read_band(folder / "vco_band_0", ctx.vdd)
    return {"figures": {}, "data": {"vc": list(VC), "freq_hz": [row]}}


def run_toward(ctx, target=TARGET_HZ, at=0.6):
    """Tuning runs of the band groups in order, up to the first group whose
    last band runs below TARGET at AT; the table of the bands run, by code.

    Each group is the same run as in the whole table, so its figures are the
    same. Frequency falls as the code rises, so no later band is nearer.
    """
    column = VC.index(at)
    table = []
    for k, chunk in enumerate(CHUNKS):
        name = f"vco_tuning_{k}"
        [(folder, log)] = run_side_by_side(ctx, [(name, tuning_deck(ctx, list(chunk), VC, ctx.temp,
                                                                        ctx.vdd))])
        check_temperature(log, ctx.temp, len(chunk) + 1, name)
        table += [read_band(folder / f"vco_band_{code}", ctx.vdd)[0] for code in chunk]
        if table[-1][column] < target:
            break
    table = np.array(table)
    if np.any(np.diff(table[:, column]) >= 0):
        raise SimulationError(f"tuning: frequency at {at} V does not fall with the band code")
    return table


def measure_near(ctx, results, target=TARGET_HZ):
    """The bands up to the one nearest TARGET at 0.6 V, for a loop fitted there."""
    vmid = mid_level(results)
    table = run_toward(ctx, target)
    band = nearest_band(table, VC, target)
    return {"figures": {}, "data": {"vc": list(VC), "freq_hz": table.tolist(), "band_600": band,
                                    "bands_run": len(table), "vmid": vmid}}


def tuning_folders(ctx):
    """Folders of this corner's tuning runs, which must exist already."""
    folders = {}
    for k, chunk in enumerate(CHUNKS):
        folder = ctx.workdir / f"vco_tuning_{k}"
        if not folder.is_dir():
            raise SimulationError(f"{folder} is missing: the vco step runs first")
        folders.update({code: folder for code in chunk})
    return folders


def read_table(ctx, folders):
    """Frequency and power tables of every band, with the bias they ran at."""
    freq, power = [], []
    for code in range(BANDS):
        row, row_power = read_band(folders[code] / f"vco_band_{code}", ctx.vdd)
        freq.append(row)
        power.append(row_power)
    return np.array(freq), power, read_bias(folders[0] / "vco_band_0")


def run_name(ctx):
    return RUN[oscillator_view(ctx)]


def table_figures(ctx):
    """The whole tuning table of the corner and its range, gain and power figures."""
    run = run_name(ctx)
    folders, off_power = run_tuning(ctx)
    table, power, ibias = read_table(ctx, folders)

    overlap, pair = least_overlap(table)
    gains = {at: [kvco_over_f(VC, table[code], at) for code in range(BANDS)] for at in GAIN_AT}
    band_600 = nearest_band(table, VC, TARGET_HZ)
    power_w = power[band_600][VC.index(0.6)]

    figures = {
        "vco_low_mhz": (float(table[:, 0].min() / 1e6), run),
        "vco_high_mhz": (float(table[:, -1].max() / 1e6), run),
        "band_overlap_pct": (float(overlap), run),
        "kvco_over_f_min": (float(min(gains[0.6])), run),
        "kvco_over_f_max": (float(max(gains[0.6])), run),
        "kvco_over_f_0v4_min": (float(min(gains[0.4])), run),
        "kvco_over_f_0v4_max": (float(max(gains[0.4])), run),
        "kvco_over_f_0v8_min": (float(min(gains[0.8])), run),
        "kvco_over_f_0v8_max": (float(max(gains[0.8])), run),
        "vco_power_mw": (float(power_w * 1e3), run),
        "vco_ibias_ua": (ibias * 1e6, run),
    }
    return figures, dict(table=table, power_w=float(power_w), band_600=band_600, gains=gains,
                         pair=pair, off_power=float(off_power), ibias=ibias)


def measure(ctx, results):
    vmid = mid_level(results)
    figures, found = table_figures(ctx)
    table, gains, pair = found["table"], found["gains"], found["pair"]
    data = {
        "vc": list(VC),
        "freq_hz": table.tolist(),
        "power_w": found["power_w"],
        "band_600": found["band_600"],
        "kvco_over_f": [float(gain) for gain in gains[0.6]],
        "kvco_over_f_0v4": [float(gain) for gain in gains[0.4]],
        "kvco_over_f_0v8": [float(gain) for gain in gains[0.8]],
        "overlap_pair": (pair, pair + 1),
        "off_power_w": found["off_power"],
        "ibias": found["ibias"],
        "vmid": vmid,
    }
    return {"figures": figures, "data": data}
