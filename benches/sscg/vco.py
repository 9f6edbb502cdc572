# ----------------------------------------------------------------------------
# vco.py: oscillator tuning table, gain and power
# ----------------------------------------------------------------------------
import numpy as np

from .spice import SimulationError, load_deck, read_wrdata, run_deck

RUN       = "vco_tuning (schematic)"
BANDS     = 32
VC        = [0.4, 0.5, 0.6, 0.7, 0.8]
TARGET_HZ = 600e6

# ----------------------------------------------------------------------------
# run schedule
# ----------------------------------------------------------------------------
# 30 steps a cycle keep the 32 bands near two minutes. Bands 0 and 1 came
# out within 0.4 % of a 100-step run at ff.
START     = 6e-9      # enable to the first 0.4 V segment
SETTLE    = 3e-9      # V2I settling after each vc step
CYCLES    = 4         # measured cycles a segment, at the band's lowest frequency
STEPS     = 30        # time steps a cycle
PERIOD0   = 2.2e-9    # first guess for band 0
GROWTH    = 1.1       # next band is slower by up to the bank step
MIN_EDGES = 4         # three whole cycles at least


# ----------------------------------------------------------------------------
# waveform readers
# ----------------------------------------------------------------------------

def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise SimulationError("time and signal must be 1-D and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise SimulationError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise SimulationError("time is not strictly increasing")
    return time, signal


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

def read_band(path, vdd, levels=VC, settle=SETTLE):
    """Frequency and supply power at each control level of one band's run,
    and the supply power at its operating point, which has en low."""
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
    return row, row_power, -vdd * wave["vvco#branch"][0]


def measure(ctx):
    deck = load_deck("vco_tuning", includes=ctx.includes(), vdd=ctx.vdd, half=ctx.vdd / 2,
                     start=START, settle=SETTLE, cycles=CYCLES, steps=STEPS,
                     period0=PERIOD0, growth=GROWTH)
    folder, _ = run_deck(ctx, "vco_tuning", deck)

    freq, power, off_power = [], [], []
    for code in range(BANDS):
        row, row_power, row_off = read_band(folder / f"vco_band_{code}", ctx.vdd)
        freq.append(row)
        power.append(row_power)
        off_power.append(row_off)

    table = np.array(freq)
    overlap, pair = least_overlap(table)
    gains = [kvco_over_f(VC, table[code]) for code in range(BANDS)]
    band_600 = nearest_band(table, VC, TARGET_HZ)
    power_w = power[band_600][VC.index(0.6)]

    figures = {
        "vco_low_mhz": (float(table[:, 0].min() / 1e6), RUN),
        "vco_high_mhz": (float(table[:, -1].max() / 1e6), RUN),
        "band_overlap_pct": (float(overlap), RUN),
        "kvco_over_f_min": (float(min(gains)), RUN),
        "kvco_over_f_max": (float(max(gains)), RUN),
        "vco_power_mw": (float(power_w * 1e3), RUN),
    }
    data = {
        "vc": list(VC),
        "freq_hz": table.tolist(),
        "power_w": float(power_w),
        "band_600": band_600,
        "kvco_over_f": [float(gain) for gain in gains],
        "overlap_pair": (pair, pair + 1),
        "off_power_w": float(max(off_power)),
    }
    return {"figures": figures, "data": data}
