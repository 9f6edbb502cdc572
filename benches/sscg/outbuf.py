# ----------------------------------------------------------------------------
# outbuf.py: output buffer edges, duty cycle and power
# ----------------------------------------------------------------------------
import numpy as np

from .measure import edge_times, power_mw
from .spice import WRDATA_OPTIONS, SimulationError, load_deck, read_wrdata, run_deck

# ----------------------------------------------------------------------------
# bench settings
# ----------------------------------------------------------------------------
FREQUENCY     = 600e6
LOAD          = 0.5e-12
EDGE          = 80e-12          # source edges ahead of the kit inverter
CYCLES        = 12
SKIP          = 4               # leading cycles left out
LOW, HIGH     = 0.2, 0.8        # transition levels, of the supply
STEPS         = 200             # time steps a cycle

RUN           = "outbuf_load (schematic)"


# ----------------------------------------------------------------------------
# measurements
# ----------------------------------------------------------------------------
def _edges(values, name, minimum=1):
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not numeric") from exc
    if edges.ndim != 1 or edges.size < minimum:
        raise ValueError(f"{name}: need at least {minimum} edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: not finite and strictly increasing")
    return edges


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
    rising = _edges(rising, "rising", minimum=2)
    falling = _edges(falling, "falling")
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


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------
def measure(ctx):
    period = 1.0 / FREQUENCY
    deck = load_deck("outbuf_load", includes=ctx.includes(), vdd=ctx.vdd, edge=EDGE,
                     width=period / 2 - EDGE, period=period, load=LOAD,
                     step=period / STEPS, stop=CYCLES * period, max_step=period / STEPS,
                     wrdata_options=WRDATA_OPTIONS, out="outbuf.txt")
    folder, _ = run_deck(ctx, "outbuf_load", deck)
    data = read_wrdata(folder / "outbuf.txt")

    # whole cycles after the start
    t = data["time"]
    keep = t >= SKIP * period
    t, out, ck, current = t[keep], data["v(clk_out)"][keep], data["v(ck)"][keep], data["i_out"][keep]
    vdd = ctx.vdd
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

    return {
        "figures": {
            "outbuf_rise_ps":  (rise * 1e12, RUN),
            "outbuf_fall_ps":  (fall * 1e12, RUN),
            "outbuf_duty_pct": (duty * 100, RUN),
            "outbuf_power_mw": (power * 1e3, RUN),
        },
        "data": {"rise": rise, "fall": fall, "duty": duty, "duty_in": duty_in,
                 "power_w": power, "frequency": FREQUENCY, "load": LOAD},
    }
