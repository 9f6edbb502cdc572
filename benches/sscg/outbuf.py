# ----------------------------------------------------------------------------
# outbuf.py: output gate, edges, duty cycle and power
# ----------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .measure import checked_edges, checked_series, edge_times, power_mw
from .spice import WRDATA_OPTIONS, SimulationError, load_deck, read_wrdata, run_deck

# ----------------------------------------------------------------------------
# bench settings
# ----------------------------------------------------------------------------
FREQUENCY     = 600e6
LOAD          = 0.5e-12
EDGE          = 80e-12          # source edges ahead of the kit cells
CYCLES        = 12              # open cycles for the edges and power
SKIP          = 4               # leading cycles left out
LOW, HIGH     = 0.2, 0.8        # transition levels, of the supply
STEPS         = 200             # time steps a cycle for the edges
GATE_STEPS    = 40              # time steps a cycle for the gate run

# Gate runs, in clock periods. The ring starts from its stopped state. Each
# test cycle then closes and opens the gate at one phase of the clock, swept
# finely near the rising edge and split over the runs. Last, in the last
# run only, the gate closes, the ring stops and restarts with a runt, and the
# gate opens again. The other runs end TAIL periods after their last cycle.
GATE_RUNS     = 3
RING_START    = 1.5
CLOCK_START   = 2
FIRST_OPEN    = 4.3
SWEEP_START   = 10
CYCLE         = 8               # periods a test cycle
CLOSED        = 3               # periods from a close to its open
FINE_STEP     = 2e-12
FINE_REACH    = 80e-12          # fine steps within this of ck's rising edge at the pins
# clk_en reaches the block 34 to 68 ps after ck through the bench's buffers
# (ff to ss). A short skew run at the corner measures it, and the source's
# fine span is moved early by that skew and widened by FINE_MARGIN and half
# the difference between the rising and falling skews.
FINE_CENTRE   = -50e-12         # nominal, where no skew run is given
FINE_MARGIN   = 6e-12
SKEW_SPREAD   = 5e-12           # largest departure of one edge's skew from the median
SKEW_PHASES   = (-130e-12, -90e-12, -50e-12, -10e-12, 30e-12)
SKEW_START    = 4               # first clk_en change, in periods
COARSE_STEP   = 50e-12
STOP_CLOSE    = 0.3             # periods into the last cycle
STOP_RING     = 3.6
STOP_START    = 10
RUNT_HIGH     = 0.2
RUNT_LOW      = 0.4
STOP_OPEN     = 15.3
STOP_END      = 22
END_MARGIN    = 0.2
TAIL          = 2

CLOSE_AFTER   = 3.25            # periods from clk_en falling until clk_out must be low
OPEN_BEFORE   = 1.0             # periods after clk_en rises that clk_out must still be low
OPEN_LATENCY  = 3.5             # periods after clk_en rises by which pulses must pass
MIN_PULSE     = 0.9             # shortest pulse, of a half period
CLOSED_LEVEL  = 0.1             # highest clk_out while closed, of the supply
RUNT_LEVEL    = 0.1             # a high excursion starts here, of the supply
FULL_LEVEL    = 0.9             # and a whole pulse reaches this

RUN           = "outbuf_load (schematic)"
GATE_RUN      = "outbuf_gate_0 to _2 (schematic)"
SKEW_RUN      = "outbuf_skew (schematic)"


# ----------------------------------------------------------------------------
# measurements
# ----------------------------------------------------------------------------
def transition_times(t, v, low, high, rising=True):
    """Duration of each full transition between low and high, in time order.

    A rising transition runs from a rising crossing of low to the next rising
    crossing of high; a falling one from high down to low. Crossings without a
    partner inside the record are left out.
    """
    if not high > low:
        raise ValueError(f"high level {high} is not above low level {low}")
    first, second = (low, high) if rising else (high, low)
    starts = edge_times(t, v, first, rising=rising)
    ends = edge_times(t, v, second, rising=rising)
    durations = []
    for k, start in enumerate(starts):
        index = np.searchsorted(ends, start, side="right")
        if index == ends.size:
            break
        # a restart before the far level is reached is a runt, not a transition
        if k + 1 < starts.size and starts[k + 1] < ends[index]:
            continue
        durations.append(ends[index] - start)
    return np.array(durations)


def duty_cycle(rising, falling):
    """Mean fraction of each whole cycle, rising edge to rising edge, spent high."""
    rising = checked_edges(rising, "rising", minimum=2)
    falling = checked_edges(falling, "falling")
    highs, periods = [], []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the cycle from {start:.6g} s")
        highs.append(inside[0] - start)
        periods.append(stop - start)
    return float(np.sum(highs) / np.sum(periods))


def worst(values, name):
    """Largest of values; an empty set fails."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError(f"no {name} to take the worst of")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return float(values.max())


def pulse_widths(t, v, level):
    """Widths of the whole high and whole low pulses, crossing to crossing.

    Pulses cut by the ends of the record are left out.
    """
    rises = edge_times(t, v, level, rising=True)
    falls = edge_times(t, v, level, rising=False)
    times = np.concatenate((rises, falls))
    kinds = np.concatenate((np.ones(rises.size), np.zeros(falls.size)))
    order = np.argsort(times)
    times, kinds = times[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("crossings of the same direction follow one another")
    widths = np.diff(times)
    high = kinds[:-1] == 1
    return widths[high], widths[~high]


def closed_windows(t, enable, level, period, close_after=CLOSE_AFTER, open_before=OPEN_BEFORE):
    """Spans over which the gate must hold its output low.

    Each runs from a fall of the enable plus close_after periods to its next
    rise plus open_before periods, or to the end of the record. A record
    that starts with the enable low starts with a closed span.
    """
    t, enable = checked_series(t, enable)
    if period <= 0:
        raise ValueError("period must be positive")
    falls = edge_times(t, enable, level, rising=False)
    rises = edge_times(t, enable, level, rising=True)
    windows = []
    if enable[0] < level and rises.size:
        windows.append((t[0], min(rises[0] + open_before * period, t[-1])))
    for fall in falls:
        later = rises[rises > fall]
        stop = later[0] + open_before * period if later.size else t[-1]
        start = fall + close_after * period
        if stop > start:
            windows.append((start, min(stop, t[-1])))
    if not windows:
        raise ValueError("the enable never closes: no closed span to check")
    return windows


def open_windows(t, enable, level, period, latency=OPEN_LATENCY):
    """Spans over which the gate must pass the clock: rise plus latency to the next fall."""
    t, enable = checked_series(t, enable)
    falls = edge_times(t, enable, level, rising=False)
    rises = edge_times(t, enable, level, rising=True)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        stop = later[0] if later.size else t[-1]
        start = rise + latency * period
        if stop - start >= period:
            windows.append((start, stop))
    if not windows:
        raise ValueError("the enable never rises for long: no open span to check")
    return windows


def peak_in(t, v, windows):
    """Highest value of v over the windows, ends interpolated."""
    t, v = checked_series(t, v)
    peaks = []
    for start, stop in windows:
        if not (t[0] <= start < stop <= t[-1]):
            raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
        inside = v[(t > start) & (t < stop)]
        ends = np.interp([start, stop], t, v)
        peaks.append(float(np.max(np.concatenate((inside, ends)))))
    if not peaks:
        raise ValueError("no window")
    return max(peaks)


def missing_pulses(t, v, level, period, windows):
    """Whole periods in the windows less the rising edges of v found there, summed."""
    rises = edge_times(t, v, level, rising=True)
    missing = 0
    for start, stop in windows:
        expected = int(np.floor((stop - start) / period))
        found = int(np.count_nonzero((rises >= start) & (rises < stop)))
        missing += max(expected - found, 0)
    return missing


def runt_pulses(t, v, vdd, period, minimum=MIN_PULSE / 2, low=RUNT_LEVEL, full=FULL_LEVEL):
    """Start times of the high excursions of v that are not whole pulses.

    An excursion runs from a rising crossing of low x vdd to the next falling
    one. It is a whole pulse when it reaches full x vdd and crosses half the
    supply once each way, at least minimum periods apart. Excursions cut by
    the ends of the record are left out.
    """
    t, v = checked_series(t, v)
    if not 0 < low < 0.5 < full < 1:
        raise ValueError("levels must lie in 0 < low < 0.5 < full < 1")
    starts = edge_times(t, v, low * vdd, rising=True)
    ends = edge_times(t, v, low * vdd, rising=False)
    runts = []
    for start in starts:
        later = ends[ends > start]
        if not later.size:
            break
        stop = later[0]
        first = np.searchsorted(t, start) - 1
        last = np.searchsorted(t, stop) + 1
        peak = np.max(v[first:last])
        up = edge_times(t[first:last], v[first:last], 0.5 * vdd, rising=True)
        down = edge_times(t[first:last], v[first:last], 0.5 * vdd, rising=False)
        whole = (peak >= full * vdd and up.size == 1 and down.size == 1
                 and down[0] - up[0] >= minimum * period)
        if not whole:
            runts.append(float(start))
    return runts


def edge_phases(ck_rises, edges, period):
    """Time of each edge from the nearest rising edge of ck, within half a period."""
    ck_rises = checked_edges(ck_rises, "ck rising edges", minimum=2)
    edges = checked_edges(edges, "edges")
    if period <= 0:
        raise ValueError("period must be positive")
    if edges[0] < ck_rises[0] - 0.5 * period or edges[-1] > ck_rises[-1] + 0.5 * period:
        raise ValueError("edges outside the span of the ck edges")
    index = np.clip(np.searchsorted(ck_rises, edges), 1, ck_rises.size - 1)
    before, after = ck_rises[index - 1], ck_rises[index]
    nearest = np.where(edges - before <= after - edges, before, after)
    return edges - nearest


def pin_phases(planned, measured, period, spread=SKEW_SPREAD):
    """Planned source phases moved by the median skew of the bench's buffers.

    Each measured pin phase belongs to the planned phase at the same index.
    A skew that departs from the median by more than spread fails, because
    the edges are then not the planned ones.
    """
    planned = np.asarray(planned, dtype=float).ravel()
    measured = np.asarray(measured, dtype=float).ravel()
    if planned.size == 0 or planned.size != measured.size:
        raise ValueError(f"{measured.size} measured phases for {planned.size} planned")
    if not (np.all(np.isfinite(planned)) and np.all(np.isfinite(measured))):
        raise ValueError("phases: hold NaN or infinite values")
    skews = (measured - planned + 0.5 * period) % period - 0.5 * period
    skew = float(np.median(skews))
    if np.any(np.abs(skews - skew) > spread):
        raise ValueError(f"skews from {skews.min() * 1e12:.1f} to {skews.max() * 1e12:.1f} ps")
    return planned + skew


def largest_gap(phases, reach):
    """Widest stretch of -reach to +reach that holds no phase, window ends included."""
    if reach <= 0:
        raise ValueError("reach must be positive")
    phases = np.asarray(phases, dtype=float).ravel()
    if not np.all(np.isfinite(phases)):
        raise ValueError("phases: holds NaN or infinite values")
    inside = np.sort(phases[np.abs(phases) <= reach])
    points = np.concatenate(([-reach], inside, [reach]))
    return float(np.max(np.diff(points)))


# ----------------------------------------------------------------------------
# stimulus
# ----------------------------------------------------------------------------
def sweep_phases(period, centre=FINE_CENTRE, margin=FINE_MARGIN):
    """Offsets of the enable's changes from a rising edge of the clock source.

    Fine steps cover FINE_REACH and margin about centre, coarse steps the
    rest of the period. All lie within half a period of the edge.
    """
    if margin < 0:
        raise ValueError("margin must not be negative")
    count = int(np.ceil((FINE_REACH + margin) / FINE_STEP - 1e-9))
    fine = centre + FINE_STEP * np.arange(-count, count + 1)
    coarse = np.arange(fine[-1] + COARSE_STEP, fine[0] + period - 0.5 * COARSE_STEP, COARSE_STEP)
    phases = np.concatenate((fine, coarse))
    return np.sort((phases + 0.5 * period) % period - 0.5 * period)


def schedule(period, phases=None, restart=True):
    """Clock high spans at the block's input, and the changes of clk_en and of en.

    Test cycle k closes the gate at phases[k] from a rising edge of the
    source and opens it CLOSED periods later at the same phase. Phases in
    rising order keep every open span at least CYCLE - CLOSED periods long.
    Without restart the clock runs on for TAIL periods after the last cycle.
    """
    phases = sweep_phases(period) if phases is None else np.asarray(phases, dtype=float)
    if phases.size == 0 or np.any(np.abs(phases) > 0.5 * period):
        raise ValueError("phases must lie within half a period of the edge")
    if np.any(np.diff(phases) < 0):
        raise ValueError("phases must rise")
    last = SWEEP_START + CYCLE * phases.size
    changes = [(0.0, 0), (FIRST_OPEN * period, 1)]
    for k, phase in enumerate(phases):
        edge = SWEEP_START + CYCLE * k + 1
        changes += [(edge * period + phase, 0), ((edge + CLOSED) * period + phase, 1)]

    if not restart:
        highs = [(k * period, (k + 0.5) * period) for k in range(CLOCK_START, last + TAIL)]
        ring = [(0.0, 0), (RING_START * period, 1)]
        return highs, changes, ring, highs[-1][1] + END_MARGIN * period

    highs = [(k * period, (k + 0.5) * period)
             for k in range(CLOCK_START, int(np.floor(last + STOP_RING - 0.5)) + 1)]
    resume = last + STOP_START
    highs.append((resume * period, (resume + RUNT_HIGH) * period))
    begin = resume + RUNT_HIGH + RUNT_LOW
    k = 0
    while begin + k + 0.5 <= last + STOP_END:
        highs.append(((begin + k) * period, (begin + k + 0.5) * period))
        k += 1

    changes += [((last + STOP_CLOSE) * period, 0), ((last + STOP_OPEN) * period, 1)]

    ring = [(0.0, 0), (RING_START * period, 1), ((last + STOP_RING) * period, 0),
            ((resume - 0.5) * period, 1)]
    # the record ends with the clock, so that the last open span holds no
    # period without a clock edge
    return highs, changes, ring, highs[-1][1] + END_MARGIN * period


def skew_schedule(period, phases=SKEW_PHASES):
    """Clock, clk_en and ring of the skew run: clk_en toggled once a period at each phase."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or np.any(np.abs(phases) > 0.5 * period):
        raise ValueError("phases must lie within half a period of the edge")
    last = SKEW_START + phases.size
    highs = [(k * period, (k + 0.5) * period) for k in range(CLOCK_START, last + 2)]
    changes = [(0.0, 0)]
    for k, phase in enumerate(phases):
        changes.append(((SKEW_START + k) * period + phase, 1 - changes[-1][1]))
    ring = [(0.0, 0), (RING_START * period, 1)]
    return highs, changes, ring, highs[-1][1] + END_MARGIN * period


def buffer_skews(ck_rises, rises, falls, planned, period):
    """Median skew of clk_en's rising and of its falling edges at the pins over the source.

    planned holds the source phases of the changes in time order, rising
    first. A change that is missing or extra fails.
    """
    planned = np.asarray(planned, dtype=float).ravel()
    rises = checked_edges(rises, "clk_en rising edges", minimum=1)
    falls = checked_edges(falls, "clk_en falling edges", minimum=1)
    if rises.size != (planned.size + 1) // 2 or falls.size != planned.size // 2:
        raise ValueError(f"{rises.size} rises and {falls.size} falls of clk_en "
                         f"for {planned.size} changes")
    skews = []
    for edges, sources in ((rises, planned[0::2]), (falls, planned[1::2])):
        found = edge_phases(ck_rises, edges, period) - sources
        skews.append(float(np.median((found + 0.5 * period) % period - 0.5 * period)))
    return tuple(skews)


def skew_span(rise, fall, margin=FINE_MARGIN):
    """Centre and margin of the source's fine span for the measured skews."""
    if not (np.isfinite(rise) and np.isfinite(fall)):
        raise ValueError("skews must be finite")
    return -0.5 * (rise + fall), margin + 0.5 * abs(rise - fall)


def inverted_clock_pwl(highs, edge, vdd, stop):
    """PWL points of the complement of a clock that is high over the given spans."""
    points = [(0.0, 0.0 if highs[0][0] <= 0 else vdd)]
    for start, end in highs:
        if start > 0:
            points += [(start, vdd), (start + edge, 0.0)]
        points += [(end, 0.0), (end + edge, vdd)]
    points.append((stop, vdd))
    return " ".join(f"{time:.9g} {value:.4g}" for time, value in points)


def level_pwl(changes, edge, vdd, stop):
    points = [(0.0, changes[0][1] * vdd)]
    for (time, level), (_, before) in zip(changes[1:], changes[:-1]):
        points += [(time, before * vdd), (time + edge, level * vdd)]
    points.append((stop, changes[-1][1] * vdd))
    return " ".join(f"{time:.9g} {value:.4g}" for time, value in points)


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------
def _deck(ctx, name, highs, changes, ring, stop, steps):
    period = 1.0 / FREQUENCY
    return load_deck("outbuf_load", includes=ctx.includes(), vdd=ctx.vdd, load=LOAD,
                     ck_pwl=inverted_clock_pwl(highs, EDGE, ctx.vdd, stop),
                     en_pwl=level_pwl(changes, EDGE, ctx.vdd, stop),
                     ring_pwl=level_pwl(ring, EDGE, ctx.vdd, stop),
                     step=period / steps, stop=stop, max_step=period / steps,
                     wrdata_options=WRDATA_OPTIONS, out=f"{name}.txt")


def _run_read(ctx, name, deck):
    folder, _ = run_deck(ctx, name, deck)
    return read_wrdata(folder / f"{name}.txt")


def skew_run(ctx):
    """Skews of clk_en's rising and falling edges at the block's pins, from the skew run."""
    period = 1.0 / FREQUENCY
    highs, changes, ring, stop = skew_schedule(period)
    data = _run_read(ctx, "outbuf_skew", _deck(ctx, "outbuf_skew", highs, changes, ring, stop,
                                                GATE_STEPS))
    t, half = data["time"], 0.5 * ctx.vdd
    try:
        return buffer_skews(edge_times(t, data["v(ck)"], half, rising=True),
                            edge_times(t, data["v(clk_en)"], half, rising=True),
                            edge_times(t, data["v(clk_en)"], half, rising=False),
                            SKEW_PHASES, period)
    except ValueError as exc:
        raise SimulationError(f"outbuf_skew: {exc}") from exc


def load_figures(data, vdd, period):
    """Edges, duty cycle and power over the open gate's whole cycles."""
    t = data["time"]
    keep = t >= SKIP * period
    t, out, ck, current = t[keep], data["v(clk_out)"][keep], data["v(ck)"][keep], data["i_out"][keep]
    rise = worst(transition_times(t, out, LOW * vdd, HIGH * vdd, rising=True), "rising edges")
    fall = worst(transition_times(t, out, LOW * vdd, HIGH * vdd, rising=False), "falling edges")
    up = edge_times(t, out, 0.5 * vdd, rising=True)
    down = edge_times(t, out, 0.5 * vdd, rising=False)
    if up.size < 3:
        raise SimulationError(f"outbuf_load: {up.size} rising edges at clk_out")
    duty = duty_cycle(up, down)
    duty_in = duty_cycle(edge_times(t, ck, 0.5 * vdd, rising=True),
                         edge_times(t, ck, 0.5 * vdd, rising=False))
    power = float(power_mw(t, current, vdd, up[0], up[-1])) * 1e-3
    return {"rise": rise, "fall": fall, "duty": duty, "duty_in": duty_in, "power_w": power}


def gate_figures(runs, planned, vdd, period, restarts=None):
    """Whole pulses only, low while closed or stopped, pulses while open, phases swept.

    planned holds each run's sweep phases at the source, and restarts tells
    which runs end with the ring stopped and restarted (the last only, by
    default).
    """
    if restarts is None:
        restarts = [k == len(runs) - 1 for k in range(len(runs))]
    if not runs or len(runs) != len(planned) or len(runs) != len(restarts):
        raise SimulationError(f"outbuf_gate: {len(runs)} runs for {len(planned)} phase lists "
                              f"and {len(restarts)} restart flags")
    shortest, runts, closed_peak, missing = [], [], [], 0
    closes, opens = [], []
    for data, phases, restart in zip(runs, planned, restarts):
        t, out, enable, ck = data["time"], data["v(clk_out)"], data["v(clk_en)"], data["v(ck)"]
        late = t >= CLOCK_START * period
        highs_out, lows_out = pulse_widths(t[late], out[late], 0.5 * vdd)
        if highs_out.size == 0 or lows_out.size == 0:
            raise SimulationError("outbuf_gate: no whole pulse at clk_out")
        shortest.append(min(np.min(highs_out), np.min(lows_out)) / (0.5 * period))
        runts += runt_pulses(t, out, vdd, period)
        closed_peak.append(peak_in(t, out, closed_windows(t, enable, 0.5 * vdd, period)) / vdd)
        missing += missing_pulses(t, out, 0.5 * vdd, period,
                                  open_windows(t, enable, 0.5 * vdd, period))

        # phases at the block's pins; the first open, and the close and open
        # around the restart, are outside the sweep
        ck_rises = edge_times(t, ck, 0.5 * vdd, rising=True)
        falls = edge_phases(ck_rises, edge_times(t, enable, 0.5 * vdd, rising=False), period)
        rises = edge_phases(ck_rises, edge_times(t, enable, 0.5 * vdd, rising=True), period)
        extra = 1 if restart else 0
        if falls.size != phases.size + extra or rises.size != phases.size + 1 + extra:
            raise SimulationError(f"outbuf_gate: {falls.size} falls and {rises.size} rises of "
                                  f"clk_en for {phases.size} test cycles")
        closes.append(falls[:phases.size])
        opens.append(rises[1:phases.size + 1])

    # one skew for every run, as they share the bench's buffers
    planned = np.concatenate(planned)
    try:
        closes = pin_phases(planned, np.concatenate(closes), period)
        opens = pin_phases(planned, np.concatenate(opens), period)
    except ValueError as exc:
        raise SimulationError(f"outbuf_gate: clk_en at the pins: {exc}") from exc
    gap = max(largest_gap(closes, FINE_REACH), largest_gap(opens, FINE_REACH))
    return {"min_pulse": float(min(shortest)), "runts": runts, "closed_peak": float(max(closed_peak)),
            "missing_pulses": missing, "phase_gap": gap, "closes": closes.size, "opens": opens.size}


def measure(ctx):
    period = 1.0 / FREQUENCY
    highs = [(k * period, (k + 0.5) * period) for k in range(CYCLES)]
    load_deck_text = _deck(ctx, "outbuf_load", highs, [(0.0, 1)], [(0.0, 1)],
                           CYCLES * period, STEPS)

    # the skew run beside the load run, then the gate runs on the measured skew
    with ThreadPoolExecutor(max_workers=GATE_RUNS) as pool:
        load = pool.submit(_run_read, ctx, "outbuf_load", load_deck_text)
        rise, fall = skew_run(ctx)
        centre, margin = skew_span(rise, fall)
        phases = sweep_phases(period, centre, margin)
        planned = [phases[k::GATE_RUNS] for k in range(GATE_RUNS)]
        gate = []
        for k in range(GATE_RUNS):
            highs, changes, ring, stop = schedule(period, planned[k], restart=k == GATE_RUNS - 1)
            gate.append(pool.submit(_run_read, ctx, f"outbuf_gate_{k}",
                                    _deck(ctx, f"outbuf_gate_{k}", highs, changes, ring, stop,
                                          GATE_STEPS)))
        gate = [future.result() for future in gate]
        load = load.result()
    found = load_figures(load, ctx.vdd, period)
    found.update(gate_figures(gate, planned, ctx.vdd, period))
    found.update(frequency=FREQUENCY, load=LOAD, skew_rise=rise, skew_fall=fall,
                 phases=phases.size)

    return {
        "figures": {
            "outbuf_rise_ps":         (found["rise"] * 1e12, RUN),
            "outbuf_fall_ps":         (found["fall"] * 1e12, RUN),
            "outbuf_duty_pct":        (found["duty"] * 100, RUN),
            "outbuf_power_mw":        (found["power_w"] * 1e3, RUN),
            "outbuf_min_pulse_pct":   (found["min_pulse"] * 100, GATE_RUN),
            "outbuf_runt_pulses":     (len(found["runts"]), GATE_RUN),
            "outbuf_closed_peak_pct": (found["closed_peak"] * 100, GATE_RUN),
            "outbuf_missing_pulses":  (found["missing_pulses"], GATE_RUN),
            "outbuf_phase_gap_ps":    (found["phase_gap"] * 1e12, GATE_RUN),
            "outbuf_skew_rise_ps":    (rise * 1e12, SKEW_RUN),
            "outbuf_skew_fall_ps":    (fall * 1e12, SKEW_RUN),
        },
        "data": found,
    }
