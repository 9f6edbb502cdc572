# ----------------------------------------------------------------------------
# pumps.py: detector, pumps CP1 and CP2, loop filter
# ----------------------------------------------------------------------------
import math

import numpy as np

from .measure import checked_array, checked_series, edge_times
from .spice import WRDATA_OPTIONS, load_deck, read_measures, read_wrdata, run_deck

# ----------------------------------------------------------------------------
# bench settings
# ----------------------------------------------------------------------------
WINDOW        = (0.4, 0.8)      # control window, V
CENTRE        = 0.6             # V
HELD          = (0.4, 0.6, 0.8) # vc = vx for the listed currents, V
SWEEP_STEP    = 0.02            # V

PERIOD        = 40e-9           # reference period
EDGE          = 80e-12          # source edges ahead of the kit buffers
FIRST_EDGE    = 5e-9
GUARD         = 4e-9            # a cycle's window opens this long before its ref edge
LEAD          = 1e-9
MIDDLE_LEAD   = 300e-12
SMALL_LEAD    = 100e-12
# fdiv after ref, per cycle: the pulse run
DIVIDER_LAG   = (0.0, 0.0, LEAD, -LEAD, MIDDLE_LEAD, -MIDDLE_LEAD, SMALL_LEAD, -SMALL_LEAD, 0.0)
SETTLING      = 1               # leading cycles left out of the figures
GAIN_LIMITS   = (0.7, 1.3)      # width difference per lead, detector sign and size

AC_FREQUENCY  = 100e3
FORCE_WINDOW  = 2e-6
FORCE_CODES   = (("mid", 1, 0), ("lo", 0, 1), ("hi", 1, 1), ("mid", 1, 0), ("released", 0, 0))
SETTLE_BAND   = 1e-3            # V
READ_BEFORE   = 10e-9           # levels are read this long before the next code
SETTLED_BY    = 0.9             # share of a window by which a level must have settled
LEAKS         = ("leak_c_lo", "leak_x_lo", "leak_c_hi", "leak_x_hi")  # released, at 0.4 and 0.8 V

STATIC_RUN    = "cp12_static (schematic)"
DETECTOR_RUN  = "pfd_sign (schematic, PFD on cp12 into lf, bias block)"
PULSE_RUN     = "pfd_sign and cp12_static (schematic, PFD on cp12 into lf, bias block)"
FILTER_RUN    = "lf_ac (schematic)"
FORCE_RUN     = "lf_force (schematic, filter from its own force string)"


# ----------------------------------------------------------------------------
# input checks
# ----------------------------------------------------------------------------
def _windows(windows):
    windows = [(float(start), float(stop)) for start, stop in windows]
    if not windows:
        raise ValueError("no cycle windows")
    for start, stop in windows:
        if not stop > start:
            raise ValueError(f"window {start:g} to {stop:g} is empty")
    return windows


# ----------------------------------------------------------------------------
# detector: pulses and charge per cycle
# ----------------------------------------------------------------------------
def cycle_pulses(t, v, level, windows):
    """Start and width of the one pulse that rises in each window."""
    windows = _windows(windows)
    rises = edge_times(t, v, level, rising=True)
    falls = edge_times(t, v, level, rising=False)
    starts, widths = [], []
    for start, stop in windows:
        inside = rises[(rises >= start) & (rises < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} pulses rise between {start:.4g} and {stop:.4g} s, expected one")
        after = falls[falls > inside[0]]
        if after.size == 0 or after[0] >= stop:
            raise ValueError(f"the pulse rising at {inside[0]:.4g} s does not end in its window")
        starts.append(inside[0])
        widths.append(after[0] - inside[0])
    return np.array(starts), np.array(widths)


def complement_skew(t, true, complement, level, windows):
    """Largest time between each edge of true and the opposite edge of its complement."""
    t, true, complement = checked_series(t, true, complement)
    rise, width = cycle_pulses(t, true, level, windows)
    fall, width_low = cycle_pulses(t, 2 * level - complement, level, windows)
    return float(np.max(np.abs(np.concatenate((rise - fall, (rise + width) - (fall + width_low))))))


def detector_widths(t, up, dn, level, windows):
    """Widths of up, dn and of their overlap (the reset pulse) in each window."""
    t, up, dn = checked_series(t, up, dn)
    _, up_widths = cycle_pulses(t, up, level, windows)
    _, dn_widths = cycle_pulses(t, dn, level, windows)
    _, overlaps = cycle_pulses(t, np.minimum(up, dn), level, windows)
    return up_widths, dn_widths, overlaps


def detector_gain(up_widths, dn_widths, lags):
    """(up - dn) width per fdiv lag, for every cycle with a lag; +1 is a correct detector."""
    up_widths = np.asarray(up_widths, dtype=float)
    dn_widths = np.asarray(dn_widths, dtype=float)
    lags = np.asarray(lags, dtype=float)
    if not up_widths.shape == dn_widths.shape == lags.shape:
        raise ValueError("widths and lags differ in length")
    chosen = lags != 0
    if not np.any(chosen):
        raise ValueError("no cycle with a phase error")
    return (up_widths[chosen] - dn_widths[chosen]) / lags[chosen]


def cycle_charge(t, current, windows):
    """Charge of current over each window, trapezoidal."""
    t, current = checked_series(t, current)
    charges = []
    for start, stop in _windows(windows):
        if start < t[0] or stop > t[-1]:
            raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.concatenate(([np.interp(start, t, current)], current[inside],
                                 [np.interp(stop, t, current)]))
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))))
    return np.array(charges)


def charge_ratios(lags, charges, ip1_up, ip1_dn, reset):
    """Charge put on vc in each cycle with a lead, over the linear loop's charge.

    The linear loop of the correction-gain comparison puts ip1_up x lead on vc
    while fdiv lags (ip1_dn x lead, negative, while it leads) and
    (ip1_up - ip1_dn) x reset in the overlap after the later edge. The
    measured charge is taken whole: the charge of a zero-lead cycle is not
    taken off, because the linear loop has none beyond the overlap term, so
    any charge that the detector and pumps add at zero lead moves vc in the
    ten transistor cycles just as a lead error would and must count here.
    """
    lags = checked_array(lags, "lags")
    charges = checked_array(charges, "charges")
    if lags.shape != charges.shape:
        raise ValueError("lags and charges differ in length")
    values = [float(x) for x in (ip1_up, ip1_dn, reset)]
    if not all(math.isfinite(x) for x in values) or values[0] <= 0 or values[1] <= 0 or values[2] < 0:
        raise ValueError("pump currents must be positive and the reset not negative")
    chosen = lags != 0
    if not (np.any(lags > 0) and np.any(lags < 0)):
        raise ValueError("need leads of both signs")
    current = np.where(lags[chosen] > 0, ip1_up, ip1_dn)
    expected = current * lags[chosen] + (ip1_up - ip1_dn) * reset
    return charges[chosen] / expected


# ----------------------------------------------------------------------------
# pumps: currents, ratio and compliance
# ----------------------------------------------------------------------------
def currents_at(v, current, levels):
    """Current at each level of a DC sweep; a level outside the sweep fails."""
    v, current = checked_series(v, current)
    levels = np.asarray(levels, dtype=float)
    span = 1e-9 + 1e-6 * (v[-1] - v[0])
    if np.any(levels < v[0] - span) or np.any(levels > v[-1] + span):
        raise ValueError(f"levels {levels} outside the sweep {v[0]:g} to {v[-1]:g} V")
    return np.interp(levels, v, current)


def compliance_pct(v, current, window, centre):
    """Largest departure over the window from the value at centre, in percent."""
    v, current = checked_series(v, current)
    low, high = window
    reference = currents_at(v, current, [centre])[0]
    if reference == 0:
        raise ValueError("no current at the centre")
    inside = (v >= low - 1e-9) & (v <= high + 1e-9)
    if v[0] > low + 1e-9 or v[-1] < high - 1e-9 or not np.any(inside):
        raise ValueError(f"the sweep does not cover {low:g} to {high:g} V")
    values = np.concatenate((currents_at(v, current, [low, high]), current[inside]))
    return float(np.max(np.abs(values / reference - 1.0)) * 100.0)


def pump_currents(columns):
    """Magnitudes of the four pump currents from the meter columns, each checked for direction.

    The meters carry current from the held node into the pump, so a source reads
    negative and a sink positive.
    """
    signs = {"ip1_up": ("i(vmca)", -1), "ip2_up": ("i(vmxa)", +1),
             "ip1_dn": ("i(vmcb)", +1), "ip2_dn": ("i(vmxb)", -1)}
    currents = {}
    for name, (column, sign) in signs.items():
        if column not in columns:
            raise ValueError(f"no column {column}")
        values = sign * checked_array(columns[column], column)
        if np.any(values <= 0):
            raise ValueError(f"{name} flows the wrong way or not at all")
        currents[name] = values
    return currents


def pump_ratio(ip1_up, ip1_dn, ip2_up, ip2_dn):
    """K1 = Ip2 / Ip1, with each the mean of its up and down currents."""
    values = [float(x) for x in (ip1_up, ip1_dn, ip2_up, ip2_dn)]
    if any(not math.isfinite(x) or x <= 0 for x in values):
        raise ValueError("pump currents must be positive")
    return (values[2] + values[3]) / (values[0] + values[1])


# ----------------------------------------------------------------------------
# filter: elements and forced levels
# ----------------------------------------------------------------------------
def resistance_capacitance(conductance, susceptance, frequency):
    """R and C of a node held at the far end: Y = 1/R + j w C."""
    conductance, susceptance, frequency = float(conductance), float(susceptance), float(frequency)
    if not all(math.isfinite(x) for x in (conductance, susceptance, frequency)):
        raise ValueError("admittance not finite")
    if conductance <= 0 or susceptance <= 0 or frequency <= 0:
        raise ValueError("admittance must have positive real and imaginary parts")
    return 1.0 / conductance, susceptance / (2 * math.pi * frequency)


def settle_time(t, v, start, stop, band):
    """Time from start until v stays within band of its value at stop."""
    t, v = checked_series(t, v)
    slack = 1e-9 * (t[-1] - t[0])
    if not (t[0] - slack <= start < stop <= t[-1] + slack):
        raise ValueError(f"{start:g} to {stop:g} s is not inside the record")
    final = np.interp(stop, t, v)
    inside = (t >= start) & (t <= stop)
    outside = np.nonzero(np.abs(v[inside] - final) > band)[0]
    if outside.size == 0:
        return 0.0
    settled = float(t[inside][outside[-1]] - start)
    if settled > SETTLED_BY * (stop - start):
        raise ValueError("never settles inside the window")
    return settled


def force_settle_worst(forced):
    """Largest settling time of vc or vx over the forced windows of the lf_force run."""
    times = []
    for entry in forced:
        if entry.get("level") == "released":
            continue
        for key in ("settle_vc", "settle_vx"):
            value = float(entry.get(key, math.nan))
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"lf_force: level {entry.get('level')} has no {key}")
            times.append(value)
    if not times:
        raise ValueError("lf_force: no forced window")
    return max(times)


def leak_worst(found):
    """Largest leak into vc or vx of the released filter, in magnitude, at either window edge."""
    values = []
    for name in LEAKS:
        if name not in found:
            raise ValueError(f"lf_ac: no {name}")
        value = float(found[name])
        if not math.isfinite(value):
            raise ValueError(f"lf_ac: {name} is not finite")
        values.append(abs(value))
    return max(values)


def clock_pwl(rises, period, edge, vdd):
    """PWL points of a clock, high for half a period from each rise."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0 or np.any(np.diff(rises) < period / 2 + 2 * edge):
        raise ValueError("rises too close for a half-period pulse")
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd),
                   (rise + period / 2 + edge, 0.0)]
    return " ".join(f"{time:.9g} {value:.4g}" for time, value in points)


def force_level(forced, level):
    """Tap voltage of LEVEL at the end of its first window in the lf_force run."""
    for entry in forced:
        if entry.get("level") == level:
            value = float(entry.get("target", math.nan))
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"lf_force: level {level} has no positive target")
            return value
    raise ValueError(f"lf_force: level {level} was not forced")


FORCE_STRING = ("ftop", "fs1", "fs2", "fs3", "fs4", "fhi", "fmid", "flo",
                "fs8", "fs9", "fs10", "fs11", "fbot")


def force_nodeset(vdd):
    """.nodeset lines of the filter forced to mid: string taps at their fractions, decoder set."""
    taps = " ".join(f"v(xlf.{node})={vdd * (12 - k) / 12:.4g}" for k, node in enumerate(FORCE_STRING))
    decoder = {"lob": vdd, "midb": 0, "hib": vdd, "lo": 0, "mid": vdd, "hi": 0, "on": vdd, "onb": 0}
    levels = " ".join(f"v(xlf.{node})={value:.4g}" for node, value in decoder.items())
    return f".nodeset {taps}\n.nodeset {levels}"


def code_pwl(bits, window, edge, vdd):
    """PWL points of one control bit that takes each value for a window."""
    points = [(0.0, bits[0] * vdd)]
    for index in range(1, len(bits)):
        points += [(index * window, bits[index - 1] * vdd), (index * window + edge, bits[index] * vdd)]
    return " ".join(f"{time:.9g} {value:.4g}" for time, value in points)


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def _static(ctx):
    deck = load_deck("cp12_static", includes=ctx.includes(), vdd=ctx.vdd,
                     wrdata_options=WRDATA_OPTIONS, vstart=WINDOW[0], vstop=WINDOW[1],
                     vstep=SWEEP_STEP, out="cp12_static.txt")
    folder, _ = run_deck(ctx, "cp12_static", deck)
    columns = read_wrdata(folder / "cp12_static.txt")
    sweep = columns["v-sweep"]
    currents = pump_currents(columns)
    at = {name: currents_at(sweep, values, HELD) for name, values in currents.items()}
    centre = {name: float(currents_at(sweep, values, [CENTRE])[0]) for name, values in currents.items()}
    compliance = {name: compliance_pct(sweep, values, WINDOW, CENTRE) for name, values in currents.items()}
    idle = max(float(np.max(np.abs(columns[name]))) for name in ("i(vmcc)", "i(vmxc)"))
    disabled = max(float(np.max(np.abs(columns[name]))) for name in ("i(vmcd)", "i(vmxd)"))
    return dict(at=at, centre=centre, compliance=compliance, idle=idle, disabled=disabled)


def _detector(ctx):
    refs = FIRST_EDGE + PERIOD * np.arange(len(DIVIDER_LAG))
    divs = refs + np.array(DIVIDER_LAG)
    stop = FIRST_EDGE + PERIOD * len(DIVIDER_LAG)
    deck = load_deck("pfd_sign", includes=ctx.includes(), vdd=ctx.vdd,
                     wrdata_options=WRDATA_OPTIONS, vhold=CENTRE,
                     ref_pwl=clock_pwl(refs, PERIOD, EDGE, ctx.vdd),
                     div_pwl=clock_pwl(divs, PERIOD, EDGE, ctx.vdd),
                     tstep="10p", tstop=f"{stop:.9g}", tmax="500p", out="pfd_sign.txt")
    folder, _ = run_deck(ctx, "pfd_sign", deck)
    columns = read_wrdata(folder / "pfd_sign.txt")
    t = columns["time"]
    # The flip-flops may start in either state at the operating point (in a
    # mismatch sample up started high), so the leading cycles are not read.
    windows = [(ref - GUARD, ref - GUARD + PERIOD) for ref in refs][SETTLING:]
    up, dn, overlap = detector_widths(t, columns["v(up)"], columns["v(dn)"], ctx.vdd / 2, windows)
    skew = max(complement_skew(t, columns["v(up)"], columns["v(upb)"], ctx.vdd / 2, windows),
               complement_skew(t, columns["v(dn)"], columns["v(dnb)"], ctx.vdd / 2, windows))
    lags = np.array(DIVIDER_LAG)[SETTLING:]
    gain = detector_gain(up, dn, lags)
    if np.any(gain < GAIN_LIMITS[0]) or np.any(gain > GAIN_LIMITS[1]):
        raise ValueError(f"detector: width difference per lead {np.round(gain, 3)}, "
                         f"expected {GAIN_LIMITS[0]} to {GAIN_LIMITS[1]}")
    zero = np.nonzero(lags == 0)[0]
    q_vc = cycle_charge(t, columns["i(vmc)"], windows)
    q_vx = cycle_charge(t, columns["i(vmx)"], windows)
    return dict(lags=lags, up=up, dn=dn, skew=skew, overlap=overlap, gain=gain,
                reset=float(np.mean(overlap[zero])), q_vc=q_vc, q_vx=q_vx, zero=zero)


def _filter(ctx):
    deck = load_deck("lf_ac", includes=ctx.includes(), vdd=ctx.vdd, vhold=CENTRE,
                     freq=f"{AC_FREQUENCY:g}")
    _, log = run_deck(ctx, "lf_ac", deck)
    found = read_measures(log, ["g_c", "b_c", "g_x", "b_x", *LEAKS])
    r_c, c2 = resistance_capacitance(found["g_c"], found["b_c"], AC_FREQUENCY)
    r_x, c1 = resistance_capacitance(found["g_x"], found["b_x"], AC_FREQUENCY)

    bits1 = [code[1] for code in FORCE_CODES]
    bits0 = [code[2] for code in FORCE_CODES]
    stop = FORCE_WINDOW * len(FORCE_CODES)
    deck = load_deck("lf_force", includes=ctx.includes(), vdd=ctx.vdd,
                     wrdata_options=WRDATA_OPTIONS, window=f"{FORCE_WINDOW:g}",
                     nodeset=force_nodeset(ctx.vdd),
                     f1_pwl=code_pwl(bits1, FORCE_WINDOW, EDGE, ctx.vdd),
                     f0_pwl=code_pwl(bits0, FORCE_WINDOW, EDGE, ctx.vdd),
                     tstep="1n", tstop=f"{stop:.9g}", tmax="5n", out="lf_force.txt")
    folder, _ = run_deck(ctx, "lf_force", deck)
    columns = read_wrdata(folder / "lf_force.txt")
    t = columns["time"]
    forced = []
    for index, (name, bit1, bit0) in enumerate(FORCE_CODES):
        start, end = index * FORCE_WINDOW, (index + 1) * FORCE_WINDOW - READ_BEFORE
        entry = {"code": f"{bit1}{bit0}", "level": name,
                 "vc": float(np.interp(end, t, columns["v(vc)"])),
                 "vx": float(np.interp(end, t, columns["v(vx)"]))}
        if name != "released":
            entry["target"] = float(np.interp(end, t, columns[f"v(xlf.f{name})"]))
        if name != "released":
            entry["settle_vc"] = settle_time(t, columns["v(vc)"], start, end, SETTLE_BAND)
            entry["settle_vx"] = settle_time(t, columns["v(vx)"], start, end, SETTLE_BAND)
        forced.append(entry)
    leak_vc = max(abs(found["leak_c_lo"]), abs(found["leak_c_hi"]))
    leak_vx = max(abs(found["leak_x_lo"]), abs(found["leak_x_hi"]))
    return dict(r1=r_c, r1_from_vx=r_x, c1=c1, c2=c2, forced=forced, leak_vc=leak_vc,
                leak_vx=leak_vx, leak=found, leak_worst=leak_worst(found))


# ----------------------------------------------------------------------------
# step
# ----------------------------------------------------------------------------
def measure(ctx):
    pumps = _static(ctx)
    detector = _detector(ctx)
    lf = _filter(ctx)

    centre = pumps["centre"]
    k1 = pump_ratio(centre["ip1_up"], centre["ip1_dn"], centre["ip2_up"], centre["ip2_dn"])
    compliance = max(pumps["compliance"].values())
    ip1 = 0.5 * (centre["ip1_up"] + centre["ip1_dn"])
    ip2 = 0.5 * (centre["ip2_up"] + centre["ip2_dn"])
    lags = detector["lags"]
    lead = np.nonzero(lags == LEAD)[0][0]
    lag = np.nonzero(lags == -LEAD)[0][0]
    zero = detector["zero"]
    ratios = charge_ratios(lags, detector["q_vc"], centre["ip1_up"], centre["ip1_dn"],
                           detector["reset"])

    figures = {
        "ip1_up_ua":           (centre["ip1_up"] * 1e6, STATIC_RUN),
        "ip1_dn_ua":           (centre["ip1_dn"] * 1e6, STATIC_RUN),
        "ip2_up_ua":           (centre["ip2_up"] * 1e6, STATIC_RUN),
        "ip2_dn_ua":           (centre["ip2_dn"] * 1e6, STATIC_RUN),
        "k1":                  (k1, STATIC_RUN),
        "pump_compliance_pct": (compliance, STATIC_RUN),
        "pfd_reset_ps":        (detector["reset"] * 1e12, DETECTOR_RUN),
        "pump_charge_ratio_min": (float(np.min(ratios)), PULSE_RUN),
        "r1_kohm":             (lf["r1"] * 1e-3, FILTER_RUN),
        "c1_pf":               (lf["c1"] * 1e12, FILTER_RUN),
        "c2_pf":               (lf["c2"] * 1e12, FILTER_RUN),
        "lf_settle_us":        (force_settle_worst(lf["forced"]) * 1e6, FORCE_RUN),
        "lf_leak_na":          (lf["leak_worst"] * 1e9, FILTER_RUN),
    }
    data = {
        "ip1_up": centre["ip1_up"], "ip1_dn": centre["ip1_dn"],
        "ip2_up": centre["ip2_up"], "ip2_dn": centre["ip2_dn"],
        "k1": k1, "r1": lf["r1"], "c1": lf["c1"], "c2": lf["c2"],
        "pfd_reset": detector["reset"],
        "vc_levels": list(HELD),
        "ip1_up_list": [float(x) for x in pumps["at"]["ip1_up"]],
        "ip1_dn_list": [float(x) for x in pumps["at"]["ip1_dn"]],
        "ip2_up_list": [float(x) for x in pumps["at"]["ip2_up"]],
        "ip2_dn_list": [float(x) for x in pumps["at"]["ip2_dn"]],
        "compliance_pct": pumps["compliance"],
        "pump_idle_leak": pumps["idle"],
        "pump_disabled_leak": pumps["disabled"],
        "pfd_lags": [float(x) for x in lags],
        "pfd_up_widths": [float(x) for x in detector["up"]],
        "pfd_dn_widths": [float(x) for x in detector["dn"]],
        "pfd_overlaps": [float(x) for x in detector["overlap"]],
        "pfd_complement_skew": detector["skew"],
        "pfd_gain": [float(x) for x in detector["gain"]],
        "charge_vc": [float(x) for x in detector["q_vc"]],
        "charge_vx": [float(x) for x in detector["q_vx"]],
        "pump_charge_ratios": [float(x) for x in ratios],
        "charge_gain_vc": float((detector["q_vc"][lead] - detector["q_vc"][lag]) / (2 * LEAD * ip1)),
        "charge_gain_vx": float((detector["q_vx"][lag] - detector["q_vx"][lead]) / (2 * LEAD * ip2)),
        "offset_vc": float(np.mean(detector["q_vc"][zero]) / ip1),
        "offset_vx": float(-np.mean(detector["q_vx"][zero]) / ip2),
        "r1_from_vx": lf["r1_from_vx"],
        "forced": lf["forced"],
        "lf_leak_vc": lf["leak_vc"],
        "lf_leak_vx": lf["leak_vx"],
    }
    return {"figures": figures, "data": data}
