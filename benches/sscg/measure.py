# ----------------------------------------------------------------------------
# measure.py: edge, frequency, spread and power readers
# ----------------------------------------------------------------------------
import numpy as np

# shortest window that the spread reader accepts, in modulation periods
MIN_SPREAD_PERIODS = 1.1
# shortest cut half period that gets its own line, in half periods
MIN_SEGMENT_SPAN = 0.25


# ----------------------------------------------------------------------------
# input checks
# ----------------------------------------------------------------------------
def checked_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not a numeric array") from exc
    if array.ndim != 1:
        raise ValueError(f"{name}: expected one dimension, got {array.ndim}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return array


def _increasing(array, name, minimum):
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} values, need at least {minimum}")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return array


def checked_series(t, *columns):
    """Time and waveform columns of one run, checked."""
    t = _increasing(checked_array(t, "t"), "t", 2)
    checked = []
    for index, column in enumerate(columns):
        column = checked_array(column, f"column {index + 1}")
        if column.size != t.size:
            raise ValueError(f"column {index + 1}: {column.size} samples for {t.size} times")
        checked.append(column)
    return (t, *checked)


def checked_edges(edges, name="edges", minimum=2):
    return _increasing(checked_array(edges, name), name, minimum)


def _scalar(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not a number") from exc
    if not np.isfinite(value):
        raise ValueError(f"{name}: not finite")
    if positive and value <= 0:
        raise ValueError(f"{name}: must be positive, got {value}")
    return value


# ----------------------------------------------------------------------------
# edges and periods
# ----------------------------------------------------------------------------
def edge_times(t, v, level, rising=True):
    """Times where v crosses level, interpolated linearly between samples."""
    t, v = checked_series(t, v)
    level = _scalar(level, "level")
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(edges):
    """Mid-times and lengths of the cycles between consecutive edges."""
    edges = checked_edges(edges)
    return 0.5 * (edges[:-1] + edges[1:]), np.diff(edges)


def frequency(edges):
    """Mid-times and frequencies of the cycles between consecutive edges."""
    middle, period = periods(edges)
    return middle, 1.0 / period


def phase_error(ref_edges, div_edges):
    """div - ref at each reference edge with a divided edge within half a
    reference period (positive when the divided clock lags), and those
    reference edge times, in that order."""
    ref_edges = checked_edges(ref_edges, "ref_edges")
    div_edges = checked_edges(div_edges, "div_edges", minimum=1)
    half = 0.5 * np.median(np.diff(ref_edges))

    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, div_edges.size - 1)
    before = np.clip(after - 1, 0, div_edges.size - 1)
    error_after = div_edges[after] - ref_edges
    error_before = div_edges[before] - ref_edges
    error = np.where(np.abs(error_before) < np.abs(error_after), error_before, error_after)

    keep = np.abs(error) < half
    return error[keep], ref_edges[keep]


# ----------------------------------------------------------------------------
# averages
# ----------------------------------------------------------------------------
def _integral_at(t, y, times):
    """Integral of the piecewise-linear y(t) from t[0] to each of times."""
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f"times outside the waveform's span {t[0]:.6g} to {t[-1]:.6g}")
    running = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    index = np.clip(np.searchsorted(t, times, side="right") - 1, 0, t.size - 2)
    step = times - t[index]
    slope = (y[index + 1] - y[index]) / (t[index + 1] - t[index])
    y_at = y[index] + slope * step
    return running[index] + 0.5 * (y[index] + y_at) * step


def cycle_average(t, y, edges):
    """Mid-times and time averages of y over each interval between consecutive edges."""
    t, y = checked_series(t, y)
    edges = checked_edges(edges)
    area = _integral_at(t, y, edges)
    return 0.5 * (edges[:-1] + edges[1:]), np.diff(area) / np.diff(edges)


def power_mw(t, i_supply, vdd, t_start, t_stop):
    """Mean supply power in mW from t_start to t_stop.

    i_supply is the current drawn from the supply, positive. ngspice counts a
    source's current positive into its + terminal, so pass -i(vdd). vdd is a
    number or a waveform on the same time points.
    """
    t, i_supply = checked_series(t, i_supply)
    if np.ndim(vdd) == 0:
        v_supply = np.full_like(t, _scalar(vdd, "vdd", positive=True))
    else:
        (v_supply,) = checked_series(t, vdd)[1:]
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"window ends at {t_stop:.6g} before it starts at {t_start:.6g}")

    energy = np.diff(_integral_at(t, v_supply * i_supply, np.array([t_start, t_stop])))[0]
    power = energy / (t_stop - t_start)
    # A supply never delivers net power back, so a negative mean is a sign slip.
    if power < 0:
        raise ValueError(f"mean power {power * 1e3:.6g} mW is negative; pass the current "
                         "drawn, which is -i(vdd) in ngspice")
    return power * 1e3


# ----------------------------------------------------------------------------
# spread
# ----------------------------------------------------------------------------
def _segment_sums(x, y):
    zero = np.zeros(1)
    return {key: np.concatenate((zero, np.cumsum(values))) for key, values in
            (("n", np.ones_like(x)), ("x", x), ("xx", x * x),
             ("y", y), ("xy", x * y), ("yy", y * y))}


def _segment_fits(sums, first, last):
    """Least-squares lines over samples first..last-1: count, mean x, mean y,
    slope and residual sum of squares."""
    part = {key: values[last] - values[first] for key, values in sums.items()}
    count = part["n"]
    safe = np.maximum(count, 1)
    mean_x = part["x"] / safe
    mean_y = part["y"] / safe
    sxx = part["xx"] - part["x"] * mean_x
    sxy = part["xy"] - part["x"] * mean_y
    syy = part["yy"] - part["y"] * mean_y
    valid = (count >= 3) & (sxx > 0)
    slope = np.where(valid, sxy / np.where(valid, sxx, 1), 0.0)
    residual = np.where(valid, np.maximum(syy - slope * sxy, 0.0), 0.0)
    return count, mean_x, mean_y, slope, residual


def _turns(x, sums):
    """Phase of the turns, in half periods, that best fits a line to each half period."""
    end = x[-1]
    fractions = np.unique(np.mod(x, 1.0))
    # SSE only changes when a turn crosses a sample, so try one phase between each pair
    candidates = 0.5 * (fractions + np.roll(fractions, -1))
    candidates[-1] = 0.5 * (fractions[-1] + fractions[0] + 1.0)
    candidates = np.mod(candidates, 1.0)

    count = int(np.ceil(end)) + 1
    breaks = candidates[:, None] + np.arange(count)[None, :]
    inside = breaks < end
    index = np.searchsorted(x, np.where(inside, breaks, end + 1.0))
    bounds = np.concatenate((np.zeros((candidates.size, 1), int), index,
                             np.full((candidates.size, 1), x.size)), axis=1)
    residual = _segment_fits(sums, bounds[:, :-1], bounds[:, 1:])[4].sum(axis=1)
    return candidates[np.argmin(residual)]


def spread(t, f, f_nominal, f_mod):
    """Triangle depth from lines fitted to each half period of a frequency profile.

    Returns spread_pp_pct, spread_top_pct and mean_offset_pct (all of
    f_nominal) and the top and bottom vertices as rows of (time, frequency).
    """
    t, f = checked_series(t, f)
    f_nominal = _scalar(f_nominal, "f_nominal", positive=True)
    f_mod = _scalar(f_mod, "f_mod", positive=True)
    period = 1.0 / f_mod
    span = t[-1] - t[0]
    if span < MIN_SPREAD_PERIODS * period:
        raise ValueError(f"window of {span / period:.3g} modulation periods, "
                         f"need at least {MIN_SPREAD_PERIODS}")

    # work in half periods and relative deviation, centred for the running sums
    x = (t - t[0]) * 2.0 * f_mod
    deviation = f / f_nominal - 1.0
    centre = deviation.mean()
    y = deviation - centre
    sums = _segment_sums(x, y)

    phase = _turns(x, sums)
    turns = phase + np.arange(int(np.ceil(x[-1])) + 1)
    turns = turns[turns < x[-1]]
    bounds = np.concatenate(([0], np.searchsorted(x, turns), [x.size]))
    count, mean_x, mean_y, slope, _ = _segment_fits(sums, bounds[:-1], bounds[1:])
    last = np.maximum(bounds[1:] - 1, bounds[:-1])
    fitted = (count >= 3) & (x[last] - x[bounds[:-1]] >= MIN_SEGMENT_SPAN)

    # rising and falling halves alternate; choose the parity that the slopes favour
    sign = np.where(np.arange(slope.size) % 2 == 0, 1.0, -1.0)
    even_rising = np.sum(sign[fitted] * slope[fitted]) >= 0

    def line(segment, at):
        return mean_y[segment] + slope[segment] * (at - mean_x[segment])

    def crossing(left, right):
        difference = slope[left] - slope[right]
        if difference == 0:
            return None
        at = (mean_y[right] - mean_y[left] + slope[left] * mean_x[left]
              - slope[right] * mean_x[right]) / difference
        # A flat or garbled profile can put the crossing far away, so it is
        # used only near its own turn.
        return at if abs(at - turns[left]) < 0.5 else None

    # interior turns first, whose crossings also place the one-sided turns
    places = {}
    for k in range(turns.size):
        if fitted[k] and fitted[k + 1]:
            places[k] = crossing(k, k + 1)
    shifts = [at - turns[k] for k, at in places.items() if at is not None]
    shift = float(np.mean(shifts)) if shifts else 0.0

    tops, bottoms = [], []
    for k, turn in enumerate(turns):
        left, right = k, k + 1
        if places.get(k) is not None:
            turn_x = places[k]
            value = line(left, turn_x)
        elif fitted[left] and fitted[right]:
            turn_x = turn + shift
            value = 0.5 * (line(left, turn_x) + line(right, turn_x))
        elif fitted[left] or fitted[right]:
            turn_x = turn + shift
            value = line(left if fitted[left] else right, turn_x)
        else:
            continue
        vertex = (t[0] + turn_x / (2.0 * f_mod), f_nominal * (1.0 + centre + value))
        rising_before = (left % 2 == 0) == even_rising
        (tops if rising_before else bottoms).append(vertex)

    if not tops or not bottoms:
        raise ValueError(f"found {len(tops)} top and {len(bottoms)} bottom vertices, "
                         "need one of each")
    tops = np.array(tops)
    bottoms = np.array(bottoms)

    # mean over the whole periods from the start of the window
    whole = min(np.floor(span / period + 1e-9) * period, span)
    area = np.diff(_integral_at(t, f, np.array([t[0], t[0] + whole])))[0]
    mean_f = area / whole

    return {
        "spread_pp_pct":   float((tops[:, 1].mean() - bottoms[:, 1].mean()) / f_nominal * 100.0),
        "spread_top_pct":  float((tops[:, 1].max() - f_nominal) / f_nominal * 100.0),
        "mean_offset_pct": float((mean_f - f_nominal) / f_nominal * 100.0),
        "top_vertices":    tops,
        "bottom_vertices": bottoms,
    }


def _line(t, f, start, stop, name):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"{name}: {np.count_nonzero(inside)} samples between "
                         f"{start * 1e6:.3g} and {stop * 1e6:.3g} us, need at least 3")
    slope, offset = np.polyfit(t[inside], f[inside], 1)
    return float(slope), float(offset)


def _locked_level(t, y, settle, top, name):
    before = (t >= settle) & (t < top)
    if np.count_nonzero(before) < 3:
        raise ValueError(f"{name}: {np.count_nonzero(before)} samples from {settle * 1e6:.3g} us "
                         f"to the top turn at {top * 1e6:.3g} us, need at least 3")
    return float(np.mean(y[before]))


def _ordered_turns(settle, top, bottom, guard=0.0):
    settle, top, bottom, guard = (_scalar(v, name) for v, name in (
        (settle, "settle"), (top, "top"), (bottom, "bottom"), (guard, "guard")))
    if guard < 0 or not settle < top < bottom:
        raise ValueError("expected the locked span's start, the top turn and the bottom turn "
                         "in that order")
    return settle, top, bottom, guard


def ramp_spread(t, f, f_nominal, settle, top, bottom, guard):
    """Down-spread from the locked level and one descent with the start of the ascent.

    The locked level is the mean of f from SETTLE to TOP, the turn where
    spreading starts. One line is fitted to the last three quarters of the
    descent (TOP to BOTTOM), the other from BOTTOM + GUARD to the end, and
    the bottom vertex is their crossing. Returns spread_pp_pct (the level
    less the vertex) and spread_top_pct (the level above f_nominal), both of
    f_nominal, the level and the vertex.
    """
    t, f = checked_series(t, f)
    f_nominal = _scalar(f_nominal, "f_nominal", positive=True)
    settle, top, bottom, guard = _ordered_turns(settle, top, bottom, guard)
    if t[-1] < bottom + 2 * guard:
        raise ValueError(f"the profile ends {(t[-1] - bottom) * 1e6:.3g} us after the bottom "
                         f"turn, need {2 * guard * 1e6:.3g} us")
    level = _locked_level(t, f, settle, top, "locked level")
    fall, fall_at_zero = _line(t, f, top + 0.25 * (bottom - top), bottom, "descent")
    rise, rise_at_zero = _line(t, f, bottom + guard, t[-1], "ascent")
    if not (fall < 0 < rise):
        raise ValueError(f"not a down-spread triangle: slopes {fall:.3g} and {rise:.3g} Hz/s")
    turn = (rise_at_zero - fall_at_zero) / (fall - rise)
    if abs(turn - bottom) > guard:
        raise ValueError(f"the lines cross {(turn - bottom) * 1e6:.3g} us from the bottom turn")
    f_bottom = fall * turn + fall_at_zero
    return {
        "spread_pp_pct":  float((level - f_bottom) / f_nominal * 100.0),
        "spread_top_pct": float((level - f_nominal) / f_nominal * 100.0),
        "locked_hz":      level,
        "bottom_vertex":  (float(turn), float(f_bottom)),
    }


# ----------------------------------------------------------------------------
# phase error of the descent and the CP3 path's gain
# ----------------------------------------------------------------------------
# dead-CP3 phase error below which no gain is read from it
MIN_DEAD_ERROR = 10e-12


def divider_steps(ratios, means, f_out):
    """Time (s) by which the divider's whole steps move each divided edge
    against a divider that counts its mean ratio, positive late.

    Cycle k of RATIOS and MEANS starts at divided edge k, and edge k is moved
    by the sum of ratio less mean over the cycles before it, in periods of
    f_out.
    """
    ratios = checked_array(ratios, "ratios")
    means = checked_array(means, "means")
    if ratios.size != means.size:
        raise ValueError(f"{ratios.size} ratios for {means.size} means")
    f_out = _scalar(f_out, "f_out", positive=True)
    return np.concatenate(([0.0], np.cumsum(ratios - means)[:-1])) / f_out


def descent_phase_error(times, errors, settle, top, bottom):
    """Largest phase error of a descent, with its sign, against the locked level.

    The locked level is the mean of ERRORS at the reference edges from SETTLE
    to before TOP, and the descent holds those from TOP to before BOTTOM.
    Returns the level, the largest departure from it (s) and its time.
    """
    times, errors = checked_series(times, errors)
    settle, top, bottom, _ = _ordered_turns(settle, top, bottom)
    level = _locked_level(times, errors, settle, top, "locked phase error")
    descent = (times >= top) & (times < bottom)
    if np.count_nonzero(descent) < 3:
        raise ValueError(f"{np.count_nonzero(descent)} reference edges in the descent, "
                         "need at least 3")
    departure = errors[descent] - level
    worst = int(np.argmax(np.abs(departure)))
    return {"level": level, "peak": float(departure[worst]),
            "peak_at": float(times[descent][worst])}


def gain_match(error, dead_error):
    """G_m of the CP3 path from the descent's phase error and the linear
    loop's with CP3 dead: the error is in proportion to 1 - G_m."""
    error = _scalar(error, "error")
    dead_error = _scalar(dead_error, "dead_error")
    if abs(dead_error) < MIN_DEAD_ERROR:
        raise ValueError(f"the dead-CP3 error of {dead_error * 1e12:.3g} ps is too small to "
                         "scale by")
    return 1.0 - error / dead_error


# ----------------------------------------------------------------------------
# frequency profile and spectrum from the oscillator's phase
# ----------------------------------------------------------------------------
RBW = 100e3                  # resolution bandwidth, -3 dB, Gaussian
ANALYZER_STEP = 0.05         # analyzer frequency step, in RBW
ANALYZER_MARGIN = 3.0        # analyzer span beyond the outermost line, in RBW
LINE_FLOOR = 1e-12           # lines below this share of the power are left out of the span
OCCUPIED_DB = 10.0           # band edges: RBW power within this of its maximum
SPECTRUM_CHUNK = 64          # analyzer frequencies per inverse transform


def phase_profile(t, phase):
    """Mid-times and mean frequencies between samples of an oscillator's phase (cycles)."""
    t, phase = checked_series(t, phase)
    step = np.diff(phase)
    if np.any(step <= 0):
        raise ValueError("phase must rise at every sample")
    return 0.5 * (t[:-1] + t[1:]), step / np.diff(t)


def _whole_periods(t, f_mod):
    span = t[-1] - t[0]
    periods = span * f_mod
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"record spans {periods:.6g} modulation periods, need a whole number")
    dt = np.diff(t)
    if np.max(np.abs(dt / dt.mean() - 1)) > 1e-6:
        raise ValueError("samples must be evenly spaced")
    return int(round(periods)), float(dt.mean())


def gaussian_rbw(offset, rbw=RBW):
    """Power response of a Gaussian resolution filter, 3 dB down at rbw / 2."""
    return np.exp2(-(2.0 * np.asarray(offset, dtype=float) / rbw) ** 2)


def emission(t, phase, f_carrier, f_mod, rbw=RBW):
    """Emission reduction of a clock against its unspread carrier, from its phase.

    t holds evenly spaced times over whole modulation periods, both ends
    included, and phase the oscillator's phase there (cycles). The clock's
    fundamental is analysed as a spectrum analyzer with a Gaussian
    resolution filter of rbw (3 dB) would: reduction_db from the average
    detector over the whole record, peak_hold_db from a swept peak-hold (the
    highest filter output at any instant). Both are the drop of the highest
    reading below that of the unspread carrier. Also returns the offset of
    the highest average reading and the band whose readings lie within
    OCCUPIED_DB of it, in % of f_carrier.
    """
    t, phase = checked_series(t, phase)
    f_carrier = _scalar(f_carrier, "f_carrier", positive=True)
    f_mod = _scalar(f_mod, "f_mod", positive=True)
    rbw = _scalar(rbw, "rbw", positive=True)
    if np.any(np.diff(phase) <= 0):
        raise ValueError("phase must rise at every sample")
    _, dt = _whole_periods(t, f_mod)

    # envelope about the record's mean frequency, periodic over the record
    span = t[-1] - t[0]
    f_mean = (phase[-1] - phase[0]) / span
    residual = (phase - phase[0]) - f_mean * (t - t[0])
    envelope = np.exp(2j * np.pi * residual[:-1])
    lines = np.fft.fft(envelope) / envelope.size
    offsets = f_mean - f_carrier + np.fft.fftfreq(envelope.size, dt)
    power = np.abs(lines) ** 2

    strong = power > LINE_FLOOR * power.sum()
    analyzer = np.arange(offsets[strong].min() - ANALYZER_MARGIN * rbw,
                         offsets[strong].max() + ANALYZER_MARGIN * rbw,
                         ANALYZER_STEP * rbw)

    average = np.empty(analyzer.size)
    held = np.empty(analyzer.size)
    for first in range(0, analyzer.size, SPECTRUM_CHUNK):
        tuned = analyzer[first:first + SPECTRUM_CHUNK]
        response = gaussian_rbw(offsets[None, :] - tuned[:, None], rbw)
        average[first:first + SPECTRUM_CHUNK] = response @ power
        # filter output in time, over the record taken as periodic
        output = np.fft.ifft(np.sqrt(response) * lines[None, :], axis=1) * envelope.size
        held[first:first + SPECTRUM_CHUNK] = np.max(np.abs(output) ** 2, axis=1)

    best = int(np.argmax(average))
    occupied = analyzer[average >= average[best] * 10 ** (-OCCUPIED_DB / 10)]
    return {
        "reduction_db":    float(-10 * np.log10(average[best])),
        "peak_hold_db":    float(-10 * np.log10(held.max())),
        "peak_offset_pct": float(analyzer[best] / f_carrier * 100),
        "band_low_pct":    float(occupied.min() / f_carrier * 100),
        "band_high_pct":   float(occupied.max() / f_carrier * 100),
    }
