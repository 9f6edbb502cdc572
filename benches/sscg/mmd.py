# ----------------------------------------------------------------------------
# mmd.py: divider ratios, latency, delay and power
# ----------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .measure import checked_edges, edge_times, power_mw
from .spice import WRDATA_OPTIONS, SimulationError, load_deck, oscillator_view, read_wrdata, run_deck

# ----------------------------------------------------------------------------
# bench settings
# ----------------------------------------------------------------------------
F_FLOOR       = 660e6           # 110 % of 600 MHz, the least the sweep runs at
F_MARGIN      = 1.05            # over the highest frequency of the corner's tuning table
F_POWER       = 600e6
POWER_RATIO   = 24
RATIOS        = tuple(range(8, 32))
# Every ratio once, in three chains that run side by side after the start
# run, with large steps both ways and across the three- and four-cell
# ranges. Each chain starts from ratio 8, and every write changes p, so
# both write placements are taken. The last is the shortest because it
# waits for the power run.
# The late placement comes first, so that it falls in the first interval of
# every chain and in the first chain's intervals of 8 to 11. The p register's
# clock comes soonest after fdiv there (ratio 8 is the worst).
CHAINS        = ((31, 8, 30, 9, 29, 10, 28, 11, 12),
                 (27, 13, 25, 14, 23, 15, 19, 16, 17),
                 (22, 18, 26, 20, 24, 21))
INITIAL       = 8
WORKERS       = 3
HOLD          = 1               # intervals checked per ratio
PLAN_LATENCY  = 1               # latency assumed when the writes are placed
LATENCIES     = (0, 1, 2, 3)
WRITE_AFTER   = (2.0e-9, 0.2e-9)  # p changes this long after fdiv rises, alternately
WRITE_LIMIT   = 2e-9            # the logic's budget for div_p after clk_div
P_EDGE        = 60e-12
START_CYCLES  = 32              # start run, enough for power-up and two settled intervals of 8
SETTLED       = 2
END_AFTER     = 2e-9            # the sweep stops this long after its last planned edge
POWER_STOP    = 2.6             # power run, in intervals of 24: power-up (7 to 10 cycles) and two more
PRINT_STEP    = 50e-12
# The start and sweep runs only count edges, so their step is bounded at
# 100 ps and the edges are placed to some 20 ps. The power run keeps 50
# steps a cycle for the delay.
SWEEP_STEP    = 100e-12
POWER_STEPS   = 50

# A write is taken as misplaced only beyond the budget and one sweep step,
# because the sweep reads fdiv at up to 100 ps steps.
WRITE_GUARD   = WRITE_LIMIT + SWEEP_STEP

SWEEP_RUN     = "mmd_sweep_0 to _2 (schematic, {mhz:.0f} MHz)"
POWER_RUN     = "mmd_power (schematic, 600 MHz, ratio 24)"
TABLE_RUN     = "vco_top ({view} oscillator, band 0 of the tuning table, fed by the bias block)"


# ----------------------------------------------------------------------------
# input checks
# ----------------------------------------------------------------------------
def _ratio(value, name="ratio"):
    if isinstance(value, bool) or int(value) != value or not RATIOS[0] <= value <= RATIOS[-1]:
        raise ValueError(f"{name}: {value!r} is not a ratio from {RATIOS[0]} to {RATIOS[-1]}")
    return int(value)


# ----------------------------------------------------------------------------
# measurements
# ----------------------------------------------------------------------------
def count_ratios(ck_edges, div_edges):
    """Number of ck rising edges in each interval between fdiv rising edges."""
    ck_edges = checked_edges(ck_edges, "ck_edges")
    div_edges = checked_edges(div_edges, "div_edges")
    if div_edges[0] < ck_edges[0] or div_edges[-1] > ck_edges[-1]:
        raise ValueError("fdiv edges outside the span of the ck edges")
    after = np.searchsorted(ck_edges, div_edges, side="right")
    return np.diff(after)


def ck_to_div_delay(ck_edges, div_edges):
    """Delay of each fdiv rising edge from the last ck rising edge before it."""
    ck_edges = checked_edges(ck_edges, "ck_edges", minimum=1)
    div_edges = checked_edges(div_edges, "div_edges", minimum=1)
    before = np.searchsorted(ck_edges, div_edges, side="left") - 1
    if np.any(before < 0):
        raise ValueError("an fdiv edge comes before the first ck edge")
    return div_edges - ck_edges[before]


def decode(t, bits, vdd, times):
    """Binary value of the bit waveforms (MSB first) at each of times."""
    t = checked_edges(t, "t")
    if not bits:
        raise ValueError("no bit waveforms")
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("decode times outside the waveform")
    value = np.zeros(times.size, dtype=int)
    for bit in bits:
        bit = np.asarray(bit, dtype=float)
        if bit.shape != t.shape:
            raise ValueError(f"bit waveform of {bit.size} samples for {t.size} times")
        value = 2 * value + (np.interp(times, t, bit) > 0.5 * vdd)
    return value


def misplaced_writes(change_times, div_edges, limit=WRITE_GUARD):
    """For each fdiv interval, whether p changed in it later than limit after its edge."""
    div_edges = checked_edges(div_edges, "div_edges")
    changes = np.asarray(change_times, dtype=float).ravel()
    late = np.zeros(div_edges.size - 1, dtype=bool)
    for time in changes:
        k = np.searchsorted(div_edges, time, side="right") - 1
        if 0 <= k < late.size and time - div_edges[k] > limit:
            late[k] = True
    return late


def write_offsets(change_times, div_edges):
    """Delay of each change of p from the fdiv rising edge before it; changes
    outside the edges are left out."""
    div_edges = checked_edges(div_edges, "div_edges")
    changes = np.asarray(change_times, dtype=float).ravel()
    k = np.searchsorted(div_edges, changes, side="right") - 1
    inside = (k >= 0) & (k < div_edges.size - 1)
    return changes[inside] - div_edges[k[inside]]


def register_slack(change_times, div_edges, clock_edges):
    """Per fdiv interval with a change of p, the time from its last change to
    the last rising edge of the p register's clock in that interval, and the
    interval's index. The slack is negative where p changed after the clock."""
    div_edges = checked_edges(div_edges, "div_edges")
    clock_edges = np.asarray(clock_edges, dtype=float).ravel()
    changes = np.sort(np.asarray(change_times, dtype=float).ravel())
    if changes.size == 0:
        raise ValueError("no change of p")
    intervals, slack = [], []
    for k in range(div_edges.size - 1):
        begin, end = div_edges[k], div_edges[k + 1]
        inside = changes[(changes > begin) & (changes < end)]
        if not inside.size:
            continue
        clocks = clock_edges[(clock_edges > begin) & (clock_edges < end)]
        if not clocks.size:
            raise ValueError(f"no rising edge of the p register's clock in fdiv interval {k}")
        intervals.append(k)
        slack.append(clocks[-1] - inside[-1])
    if not intervals:
        raise ValueError("no change of p inside an fdiv interval")
    return np.array(intervals), np.array(slack)


def check_ratios(measured, written, late, latency, first=0):
    """Per ratio, the intervals checked and those that missed, for one latency.

    Interval k is expected to divide by the value written after edge
    k - latency; intervals before first + latency are not checked.
    """
    measured = np.asarray(measured, dtype=int)
    written = np.asarray(written, dtype=int)
    late = np.asarray(late, dtype=bool)
    if not measured.size == written.size == late.size:
        raise ValueError("measured, written and late differ in length")
    if latency < 0:
        raise ValueError("latency must not be negative")
    checked = {ratio: 0 for ratio in RATIOS}
    missed = {ratio: 0 for ratio in RATIOS}
    for k in range(first + latency, measured.size):
        source = k - latency
        expected = int(written[source])
        if expected not in checked:
            raise ValueError(f"written value {expected} after edge {source} is not a ratio")
        checked[expected] += 1
        if late[source] or measured[k] != expected:
            missed[expected] += 1
    return checked, missed


def fit_latency(measured, written, late, latencies=LATENCIES, first=0):
    """Latency with the fewest missed intervals, compared over the same intervals."""
    latencies = sorted(latencies)
    start = first + latencies[-1]
    scores = []
    for latency in latencies:
        _, missed = check_ratios(measured, written, late, latency, first=start - latency)
        scores.append(sum(missed.values()))
    return latencies[int(np.argmin(scores))]


def ratio_errors(checked, missed, hold=HOLD):
    """Ratios that missed an interval or were checked fewer than hold times."""
    return sorted(ratio for ratio in RATIOS if missed[ratio] or checked[ratio] < hold)


def sweep_frequency(table, floor=F_FLOOR, margin=F_MARGIN):
    """Sweep frequency: margin over the tuning table's highest entry, never below floor."""
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError("tuning table: not numeric") from exc
    if table.size == 0:
        raise ValueError("tuning table: empty")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("tuning table: holds values that are not positive and finite")
    return max(floor, margin * float(table.max()))


def settled_anchor(ck_edges, div_edges, ratio, settled=SETTLED):
    """First fdiv edge from which every interval divides by ratio, at least settled of them."""
    counts = count_ratios(ck_edges, div_edges)
    wrong = np.nonzero(counts != ratio)[0]
    start = wrong[-1] + 1 if wrong.size else 0
    if counts.size - start < settled:
        raise ValueError(f"intervals {counts.tolist()} hold fewer than {settled} of {ratio} at the end")
    return float(np.asarray(div_edges, dtype=float)[start])


# ----------------------------------------------------------------------------
# p schedule
# ----------------------------------------------------------------------------
def plan_writes(anchor, period, initial, values, latency=PLAN_LATENCY):
    """Predicted fdiv edges from anchor and the change time after each of them.

    Value j is written after edge j, and the interval after edge k divides by
    the value written after edge k - latency (initial before the first).
    Returns the edges up to the end of the first interval that divides by the
    last value, and the write times.
    """
    initial = _ratio(initial, "initial")
    values = [_ratio(value) for value in values]
    if period <= 0:
        raise ValueError("period must be positive")
    edges = [float(anchor)]
    for k in range(len(values) + latency):
        ratio = values[k - latency] if k >= latency else initial
        edges.append(edges[-1] + ratio * period)
    writes = [edges[j] + WRITE_AFTER[j % len(WRITE_AFTER)] for j in range(len(values))]
    return np.array(edges), np.array(writes)


def pwl_bits(initial, values, writes, vdd, width=5):
    """PWL point lists of each p bit, MSB first, changing at the write times."""
    lists = []
    for bit in reversed(range(width)):
        level = (initial >> bit) & 1
        points = [(0.0, level)]
        for value, time in zip(values, writes):
            new = (value >> bit) & 1
            if new != level:
                points += [(time - P_EDGE / 2, level), (time + P_EDGE / 2, new)]
                level = new
        points.append((points[-1][0] + 1.0, level))
        lists.append(" ".join(f"{time:.6e} {level * vdd:g}" for time, level in points))
    return lists


def bit_changes(t, bits, vdd):
    """Times where any bit waveform crosses half the supply."""
    times = []
    for bit in bits:
        times += list(edge_times(t, bit, 0.5 * vdd, rising=True))
        times += list(edge_times(t, bit, 0.5 * vdd, rising=False))
    return np.sort(np.array(times))


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def _run(ctx, name, frequency, initial, values=(), writes=(), stop=None, max_step=SWEEP_STEP):
    pwl = pwl_bits(initial, list(values), list(writes), ctx.vdd)
    fields = {f"pwl{4 - k}": text for k, text in enumerate(pwl)}
    deck = load_deck("mmd_divider", includes=ctx.includes(), vdd=ctx.vdd,
                     half=ctx.vdd / 2, frequency=frequency,
                     step=PRINT_STEP, stop=stop, max_step=max_step,
                     wrdata_options=WRDATA_OPTIONS, out="mmd.txt", **fields)
    folder, _ = run_deck(ctx, name, deck)
    data = read_wrdata(folder / "mmd.txt")
    t = data["time"]
    half = 0.5 * ctx.vdd
    ck = edge_times(t, data["v(ck)"], half)
    div = edge_times(t, data["v(fdiv)"], half)
    # only edges inside the ck record can be counted
    div = div[(div > ck[0]) & (div < ck[-1])] if ck.size else div[:0]
    if div.size < SETTLED + 1:
        raise SimulationError(f"{name}: fdiv has {div.size} rising edges")
    bits = [data[f"v(p{k}_raw)"] for k in reversed(range(5))]
    return t, data, ck, div, bits


def _settled(name, ck, div, ratio):
    counts = count_ratios(ck, div)
    if counts.size < SETTLED or np.any(counts[-SETTLED:] != ratio):
        raise SimulationError(f"{name}: intervals {counts.tolist()} do not settle at {ratio}")


def start(ctx, frequency):
    """fdiv phase after power-up at ratio INITIAL, which every chain repeats up to its first write."""
    _, _, ck, div, _ = _run(ctx, "mmd_start", frequency, INITIAL, stop=START_CYCLES / frequency)
    try:
        return settled_anchor(ck, div, INITIAL)
    except ValueError as exc:
        raise SimulationError(f"mmd_start: {exc}") from exc


def chain_values(ratios, hold=HOLD):
    """Values written in a chain, each ratio for hold intervals."""
    return [_ratio(ratio) for ratio in ratios for _ in range(hold)]


def sweep_chain(ctx, name, frequency, anchor, ratios):
    """Ratios for HOLD intervals each from the anchor on, p changed up to 2 ns
    after fdiv, with the latest write and the least slack to the p register."""
    values = chain_values(ratios)
    period = 1.0 / frequency
    planned, writes = plan_writes(anchor, period, INITIAL, values)
    t, data, ck, div, bits = _run(ctx, name, frequency, INITIAL, values, writes,
                                  stop=planned[-1] + END_AFTER)
    first = int(np.argmin(np.abs(div - anchor)))
    if abs(div[first] - anchor) > 0.25 * period:
        raise SimulationError(f"{name}: no fdiv edge where the start run had its anchor")

    measured = count_ratios(ck, div)
    written = decode(t, bits, ctx.vdd, div[1:] - 10e-12)
    changes = bit_changes(t, bits, ctx.vdd)
    late = misplaced_writes(changes, div)
    latency = fit_latency(measured, written, late, first=first)
    checked, missed = check_ratios(measured, written, late, latency, first=first)

    clock = edge_times(t, data["v(xmmd.pclk)"], 0.5 * ctx.vdd)
    try:
        intervals, slack = register_slack(changes, div[first:], clock)
    except ValueError as exc:
        raise SimulationError(f"{name}: {exc}") from exc
    worst = int(np.argmin(slack))
    timing = {"latest_write": float(write_offsets(changes, div[first:]).max()),
              "slack": float(slack[worst]),
              "slack_ratio": int(measured[first + intervals[worst]])}
    return latency, checked, missed, timing


def merge_chains(results):
    """One latency and the checked and missed counts summed over the chains."""
    if not results:
        raise ValueError("no chain to merge")
    latencies = sorted({result[0] for result in results})
    if len(latencies) != 1:
        raise ValueError(f"the chains disagree on the latency: {latencies}")
    checked = {ratio: 0 for ratio in RATIOS}
    missed = {ratio: 0 for ratio in RATIOS}
    for _, chain_checked, chain_missed, *_ in results:
        for ratio in RATIOS:
            checked[ratio] += chain_checked[ratio]
            missed[ratio] += chain_missed[ratio]
    return latencies[0], checked, missed


def merge_timing(timings):
    """Latest write and least register slack over the chains, with the slack's ratio."""
    if not timings:
        raise ValueError("no chain timing to merge")
    worst = min(timings, key=lambda timing: timing["slack"])
    return {"latest_write": max(timing["latest_write"] for timing in timings),
            "slack": worst["slack"], "slack_ratio": worst["slack_ratio"]}


def tuning_table(ctx, vco=None):
    """The corner's tuning table, from the vco step's results or its run folders."""
    if vco is not None:
        return np.asarray(vco["data"]["freq_hz"], dtype=float)
    from . import vco as oscillator
    table, _, _ = oscillator.read_table(ctx, oscillator.tuning_folders(ctx))
    return table


def power(ctx):
    """Delay and mean power over the last whole interval at ratio 24 and F_POWER."""
    period = 1.0 / F_POWER
    t, data, ck, div, _ = _run(ctx, "mmd_power", F_POWER, POWER_RATIO,
                               stop=POWER_STOP * POWER_RATIO * period,
                               max_step=period / POWER_STEPS)
    _settled("mmd_power", ck, div, POWER_RATIO)
    delay = float(np.mean(ck_to_div_delay(ck, div[-2:])))
    watts = float(power_mw(t, data["i_mmd"], ctx.vdd, div[-2], div[-1])) * 1e-3
    pulse = pulse_width(edge_times(t, data["v(fdiv)"], 0.5 * ctx.vdd, rising=False), div[-2:])
    return delay, watts, pulse


def pulse_width(falling, rising):
    """High time of fdiv after each rising edge, averaged."""
    falling = checked_edges(falling, "falling edges", minimum=1)
    rising = checked_edges(rising, "rising edges", minimum=1)
    widths = []
    for edge in rising:
        later = falling[falling > edge]
        if later.size:
            widths.append(later[0] - edge)
    if not widths:
        raise ValueError("no falling edge follows a rising edge")
    return float(np.mean(widths))


def measure(ctx, results=None):
    frequency = sweep_frequency(tuning_table(ctx, (results or {}).get("vco")))

    # the start run beside the power run, then the chains as workers free up
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        power_run = pool.submit(power, ctx)
        anchor = pool.submit(start, ctx, frequency).result()
        chains = [pool.submit(sweep_chain, ctx, f"mmd_sweep_{k}", frequency, anchor, ratios)
                  for k, ratios in enumerate(CHAINS)]
        delay, watts, pulse = power_run.result()
        found = [chain.result() for chain in chains]
    try:
        latency, checked, missed = merge_chains(found)
        timing = merge_timing([result[3] for result in found])
    except ValueError as exc:
        raise SimulationError(f"mmd_sweep: {exc}") from exc
    errors = ratio_errors(checked, missed)

    sweep_run = SWEEP_RUN.format(mhz=frequency / 1e6)
    return {
        "figures": {
            "mmd_sweep_mhz":      (frequency / 1e6, f"{sweep_run}: 1.05 x the top of "
                                                f"{TABLE_RUN.format(view=oscillator_view(ctx))}, 660 MHz at least"),
            "mmd_ratio_errors":   (len(errors), sweep_run),
            "mmd_latency_cycles": (latency, sweep_run),
            "mmd_write_latest_ns": (timing["latest_write"] * 1e9,
                                    f"{sweep_run}: latest change of p after fdiv"),
            "mmd_write_slack_ns": (timing["slack"] * 1e9,
                                   f"{sweep_run}: least time from a change of p to the rising edge of "
                                   f"the p register's clock, in an interval of {timing['slack_ratio']}"),
            "mmd_delay_ps":       (delay * 1e12, POWER_RUN),
            "mmd_power_mw":       (watts * 1e3, POWER_RUN),
            "mmd_pulse_ps":       (pulse * 1e12, POWER_RUN),
        },
        "data": {
            "delay": delay,
            "pulse": pulse,
            "latency": latency,
            "latest_write": timing["latest_write"],
            "write_slack": timing["slack"],
            "write_slack_ratio": timing["slack_ratio"],
            "ratios_checked": sorted(r for r in RATIOS if checked[r] >= HOLD),
            "ratios_failed": errors,
            "power_w": watts,
            "f_sweep": frequency,
            "f_power": F_POWER,
        },
    }
