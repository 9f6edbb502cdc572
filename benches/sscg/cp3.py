# ----------------------------------------------------------------------------
# cp3.py: CP3 current DAC transfer at the corner
# ----------------------------------------------------------------------------
import numpy as np

from . import pumps
from .spice import WRDATA_OPTIONS, SimulationError, load_deck, read_wrdata, run_deck

CODES = 64
FIT_FIRST = 16                # codes below this are left out of the step fit
STEP_TARGET = 2.2e-9
RUN = "cp3_dac (schematic, bias block, 25 MHz reference running)"
REF_RUN = "cp3_ref (schematic, bias block, 25 MHz reference)"
TABLE_RUN = "cp3_table (schematic, first mirror held at the levels of cp3_ref)"
TRACK_RUN = "cp3_table, lf_ac and lf_force (schematic)"

# tracking target: 2.2 nA at C1 + C2 = 132 pF and a 0.2 V force step
TRACK_CAPACITANCE = 132e-12
TRACK_STEP = 0.2

# reference clock
PERIOD = 40e-9
EDGE = 80e-12
REF_DELAY = 5e-9
REF_SETTLE = 2.4e-6           # reference run, from a guess near its operating point
SHARE = 7 / 12                # of vdd, the level the reference holds s at
REF_CAPACITANCE = 109e-15     # Cs with its stray, for the start guess only
GUESS_DROP = (0.2, 0.8)       # MM's source-gate voltage swept for the guess, V
GUESS_STEP = 1e-3             # V
SETTLED_PCT = 0.2             # last cycle against the mean of four before it
READ_BEFORE = 1e-9            # state read this long before a reference edge

# running check at the top code, up then down, each read over its last
# two reference periods; the ripple is read over one of them
HOLD = 240e-9
READ_SPAN = 2 * PERIOD
CHECK_PCT = 1.0               # table against the running DAC, at most

# reference nodes handed from the reference run to the DAC run
STATE_NODES = ("s", "o", "oc", "vcm", "ld", "cs", "a")


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def _codes_and_current(code, current, name="current"):
    code = np.asarray(code, dtype=float)
    current = np.asarray(current, dtype=float)
    if code.ndim != 1 or current.ndim != 1 or code.size != current.size:
        raise ValueError(f"{name}: code and current must be one-dimensional and of equal length")
    if code.size < 2:
        raise ValueError(f"{name}: need at least two codes")
    if not (np.all(np.isfinite(code)) and np.all(np.isfinite(current))):
        raise ValueError(f"{name}: holds NaN or infinite values")
    if np.any(np.abs(code - np.round(code)) > 1e-6):
        raise ValueError(f"{name}: codes must be integers")
    code = np.round(code).astype(int)
    if np.any(np.diff(code) <= 0):
        raise ValueError(f"{name}: codes must be strictly increasing")
    return code, current


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def step_lsq(code, current, first=FIT_FIRST):
    """Least-squares slope of current against code over codes >= first (A per code)."""
    code, current = _codes_and_current(code, current)
    used = code >= first
    if np.count_nonzero(used) < 2:
        raise ValueError(f"fewer than two codes at or above {first}")
    slope, _ = np.polyfit(code[used], current[used], 1)
    return float(slope)


def inl_lsb(code, current):
    """Largest departure from the best straight line over all codes, in LSB of that line."""
    code, current = _codes_and_current(code, current)
    slope, offset = np.polyfit(code, current, 1)
    if slope == 0:
        raise ValueError("flat transfer: no LSB to refer to")
    return float(np.max(np.abs(current - (offset + slope * code))) / abs(slope))


def dnl_worst_lsb(code, current):
    """Largest departure of one code step from the mean step, in LSB."""
    code, current = _codes_and_current(code, current)
    if np.any(np.diff(code) != 1):
        raise ValueError("codes must be consecutive")
    steps = np.diff(current)
    mean = (current[-1] - current[0]) / (code[-1] - code[0])
    if mean == 0:
        raise ValueError("flat transfer: no LSB to refer to")
    return float(np.max(np.abs(steps / mean - 1.0)))


def monotonic(code, current):
    """1 if the current's magnitude grows at every code step, else 0."""
    code, current = _codes_and_current(code, current)
    if np.any(np.diff(code) != 1):
        raise ValueError("codes must be consecutive")
    sign = np.sign(current[-1] - current[0])
    if sign == 0:
        return 0
    return int(np.all(sign * np.diff(current) > 0))


def updown_pct(code, i_up, i_dn, first=FIT_FIRST):
    """Largest |up + down| over the mean magnitude, codes >= first, in percent.

    Both currents are signed as flowing into vx, so a matched pair sums to zero.
    """
    code, i_up = _codes_and_current(code, i_up, "i_up")
    _, i_dn = _codes_and_current(code, i_dn, "i_dn")
    used = code >= first
    if not np.any(used):
        raise ValueError(f"no code at or above {first}")
    up, dn = i_up[used], i_dn[used]
    if np.any(up <= 0) or np.any(dn >= 0):
        raise ValueError("up must flow into vx and down out of it at every judged code")
    mean = 0.5 * (up - dn)
    return float(100.0 * np.max(np.abs(up + dn) / mean))


def tracking_pct(step, c1, c2, force_step):
    """The step's departure from 2.2 nA x (C1 + C2) / 132 pF x force step / 0.2 V, in percent."""
    values = [float(x) for x in (step, c1, c2, force_step)]
    if not all(np.isfinite(values)) or any(x <= 0 for x in values):
        raise ValueError("step, capacitances and force step must be positive")
    target = STEP_TARGET * (values[1] + values[2]) / TRACK_CAPACITANCE * values[3] / TRACK_STEP
    return 100.0 * (values[0] / target - 1.0)


def window_means(t, current, windows):
    """Mean of current over each window."""
    charges = pumps.cycle_charge(t, current, windows)
    spans = np.array([stop - start for start, stop in windows])
    return charges / spans


def ripple_pct(t, current, start, stop):
    """Peak-to-peak of current over start to stop, as a share of its mean, in percent."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three samples in the ripple window")
    mean = window_means(t, current, [(start, stop)])[0]
    if mean == 0:
        raise ValueError("no mean current to refer the ripple to")
    return float(100.0 * np.ptp(current[inside]) / abs(mean))


def settled_pct(means):
    """Last cycle's mean against the mean of the four before it, in percent."""
    means = np.asarray(means, dtype=float)
    if means.size < 5 or not np.all(np.isfinite(means)):
        raise ValueError("need five finite cycle means")
    before = np.mean(means[-5:-1])
    if before == 0:
        raise ValueError("no current to refer to")
    return float(100.0 * abs(means[-1] / before - 1.0))


def gate_at(gate, current, target):
    """Gate voltage at which a swept PMOS carries target, by log interpolation.

    The sweep runs in either direction; the current's magnitude must grow as
    the gate falls, and a target outside the sweep fails.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if gate.ndim != 1 or gate.shape != current.shape or gate.size < 2:
        raise ValueError("gate and current must be one-dimensional, of equal length, two points or more")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))) or not np.isfinite(target):
        raise ValueError("gate, current or target holds NaN or infinite values")
    if target <= 0 or np.any(current <= 0):
        raise ValueError("currents and target must be positive")
    order = np.argsort(gate)[::-1]
    gate, current = gate[order], current[order]
    if np.any(np.diff(gate) >= 0) or np.any(np.diff(current) <= 0):
        raise ValueError("the current must grow at every step as the gate falls")
    if not current[0] <= target <= current[-1]:
        raise ValueError(f"{target:.4g} A lies outside the sweep's {current[0]:.4g} to {current[-1]:.4g} A")
    return float(np.interp(np.log(target), np.log(current), gate))


def window_error_pct(code, current, step=STEP_TARGET, first=FIT_FIRST):
    """Largest |current| departure from code x step, codes >= first, in percent."""
    code, current = _codes_and_current(code, current)
    used = code >= first
    if not np.any(used):
        raise ValueError(f"no code at or above {first}")
    ideal = code[used] * step
    return float(100.0 * np.max(np.abs(np.abs(current[used]) / ideal - 1.0)))


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def level_pwl(levels, starts, edge):
    """PWL points of a level that takes each value from its start time on."""
    points = [(0.0, levels[0])]
    for before, level, start in zip(levels[:-1], levels[1:], starts[1:]):
        if level != before:
            points += [(start, before), (start + edge, level)]
    points.append((starts[-1] + edge + 1e-9, levels[-1]))
    return " ".join(f"{time:.9g} {value:.4g}" for time, value in points)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def _clock(vdd, delay):
    return dict(ref_delay=f"{delay:.9g}", edge=f"{EDGE:g}", ref_width=f"{PERIOD / 2 - EDGE:.9g}",
                ref_period=f"{PERIOD:g}")


def _gate_guess(ctx):
    """MM's gate at the current that Cs draws from s each reference cycle."""
    level = SHARE * ctx.vdd
    deck = load_deck("cp3_guess", includes=ctx.includes(), vdd=ctx.vdd,
                     wrdata_options=WRDATA_OPTIONS, vs=f"{level:.6g}",
                     start=f"{ctx.vdd - GUESS_DROP[1]:.6g}", stop=f"{ctx.vdd - GUESS_DROP[0]:.6g}",
                     step=f"{GUESS_STEP:g}", out="cp3_guess.txt")
    folder, _ = run_deck(ctx, "cp3_guess", deck)
    sweep = read_wrdata(folder / "cp3_guess.txt")
    if "v-sweep" not in sweep or "i(vs)" not in sweep:
        raise SimulationError("cp3_guess.txt: missing v-sweep or i(vs)")
    return gate_at(sweep["v-sweep"], sweep["i(vs)"], REF_CAPACITANCE * level / PERIOD)


def _reference(ctx):
    """The reference settled into a copy of the DAC's first mirror, and its state.

    The run starts from MM's gate at the current that Cs will draw, because
    a fixed gate drop of 0.48 V was 0.11 V off at ff, 125 C and 1.14 V, and
    the loop then slewed and rang for 4 us.
    """
    gate = _gate_guess(ctx)
    deck = load_deck("cp3_ref", includes=ctx.includes(), vdd=ctx.vdd,
                     wrdata_options=WRDATA_OPTIONS, **_clock(ctx.vdd, REF_DELAY),
                     tstep="0.1n", tstop=f"{REF_SETTLE:.9g}", tmax="1n", out="cp3_ref.txt",
                     state_nodes=" ".join(f"v(xref.{node})" for node in STATE_NODES),
                     o_guess=f"{gate:.4g}", s_guess=f"{SHARE * ctx.vdd:.4g}")
    folder, _ = run_deck(ctx, "cp3_ref", deck)
    wave = read_wrdata(folder / "cp3_ref.txt")
    t = wave["time"]
    last = int((REF_SETTLE - REF_DELAY) / PERIOD) - 1
    cycles = [(REF_DELAY + k * PERIOD, REF_DELAY + (k + 1) * PERIOD) for k in range(last - 5, last)]
    means = window_means(t, wave["i(vmo)"], cycles)
    drift = settled_pct(means)
    if drift > SETTLED_PCT:
        raise SimulationError(f"cp3_ref: the reference moves {drift:.2f} % in its last cycle")
    at = REF_DELAY + last * PERIOD - READ_BEFORE
    # node names inside cp3, read just before a rising edge of ref
    state = {f"xref.{node}": float(np.interp(at, t, wave[f"v(xref.{node})"])) for node in STATE_NODES}
    state["nin"] = float(np.interp(at, t, wave["v(nin)"]))
    state["nref"] = float(np.interp(at, t, wave["v(nref)"]))
    start, stop = cycles[-1]
    inside = (t >= start) & (t <= stop)
    return dict(current=float(means[-1]), drift_pct=drift, state=state,
                iref3_ripple=float(np.ptp(wave["v(iref3)"][inside])),
                ripple_pct=ripple_pct(t, wave["i(vmo)"], start, stop))


def _running(ctx, state):
    """The DAC at code 63 with the reference running: up, then down after a turn, and the ripple."""
    deck = load_deck("cp3_dac", includes=ctx.includes(), vdd=ctx.vdd, wrdata_options=WRDATA_OPTIONS,
                     **_clock(ctx.vdd, READ_BEFORE),
                     up_pwl=level_pwl([ctx.vdd, 0.0], [0.0, HOLD], EDGE),
                     initial="\n".join(f".ic v(xdac.{node})={value:.9g}" for node, value in state.items()),
                     tstep="0.1n", tstop=f"{2 * HOLD:.9g}", tmax="1n", out="cp3_dac.txt")
    folder, _ = run_deck(ctx, "cp3_dac", deck)
    wave = read_wrdata(folder / "cp3_dac.txt")
    t, current = wave["time"], wave["i(vvx)"]
    up, down = window_means(t, current, [(HOLD - READ_SPAN, HOLD), (2 * HOLD - READ_SPAN, 2 * HOLD)])
    return dict(up=float(up), down=float(down), ripple=ripple_pct(t, current, HOLD - PERIOD, HOLD))


def _table(ctx, state):
    """Every code in DC, with the first mirror held where the reference left it."""
    held = ("xref.s", "xref.o", "xref.oc", "nin", "nref")
    holds = "\n".join(f"vhold{k} xdac.{node} 0 {state[node]:.9g}" for k, node in enumerate(held))
    deck = load_deck("cp3_table", includes=ctx.includes(), vdd=ctx.vdd,
                     wrdata_options=WRDATA_OPTIONS, holds=holds)
    folder, _ = run_deck(ctx, "cp3_table", deck)
    return folder


def _sweep(folder, name, column):
    data = read_wrdata(folder / f"{name}.dat")
    if column not in data or "i(vvx)" not in data:
        raise SimulationError(f"{name}.dat: missing {column} or i(vvx)")
    return data[column], data["i(vvx)"]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def measure(ctx):
    reference = _reference(ctx)
    running = _running(ctx, reference["state"])
    folder = _table(ctx, reference["state"])
    filter_ = pumps._filter(ctx)

    code, i_up = _sweep(folder, "up_600", "v(code)")
    code_dn, i_dn = _sweep(folder, "dn_600", "v(code)")
    if code.size != CODES or not np.array_equal(np.round(code), np.round(code_dn)):
        raise SimulationError(f"cp3_table: expected codes 0 to {CODES - 1} in both directions")
    code = np.round(code).astype(int)

    # The held table must agree with the DAC while the reference runs. Up is
    # read before any turn; down follows a turn, whose kick on the DAC's gate
    # lines takes microseconds to fade, and is reported apart.
    # A mismatch sample draws its devices in each deck's own order, so there
    # the table and the running DAC are two different draws and are not compared.
    check = 100.0 * abs(i_up[-1] / running["up"] - 1.0)
    if check > CHECK_PCT and not ctx.seed:
        raise SimulationError(f"cp3: the table's top code departs {check:.2f} % from the running DAC")
    check_run = RUN if not ctx.seed else (
        f"{RUN}; mismatch sample {ctx.seed}: table and running DAC are separate draws, "
        f"so the {CHECK_PCT:g} % check is not applied")
    turn = 100.0 * (running["down"] / i_dn[-1] - 1.0)

    step = step_lsq(code, i_up)
    step_dn = -step_lsq(code, i_dn)
    inl = max(inl_lsb(code, i_up), inl_lsb(code, i_dn))
    mono = min(monotonic(code, i_up), monotonic(code, i_dn))
    mismatch = updown_pct(code, i_up, i_dn)

    edges = {}
    for direction in ("up", "dn"):
        for level in ("400", "800"):
            edge_code, current = _sweep(folder, f"{direction}_{level}", "v(code)")
            edges[f"{direction}_{level}"] = dict(code=np.round(edge_code).astype(int).tolist(),
                                                 i=current.tolist(),
                                                 error_pct=window_error_pct(edge_code, current))
    off = np.concatenate([_sweep(folder, name, "v(vx)")[1] for name in ("off_up", "off_dn")])

    # The calibration counts the oscillator at the two forced levels, so the
    # step that CP3 must follow is the one forced onto vc in the lf run.
    forced = {entry["level"]: entry["vc"] for entry in filter_["forced"]}
    force_step = forced["hi"] - forced["lo"]
    tracking = tracking_pct(0.5 * (step + step_dn), filter_["c1"], filter_["c2"], force_step)

    figures = {
        "cp3_step_na":       (step * 1e9, TABLE_RUN),
        "cp3_max_na":        (i_up[-1] * 1e9, TABLE_RUN),
        "cp3_updown_pct":    (mismatch, TABLE_RUN),
        "cp3_inl_lsb":       (inl, TABLE_RUN),
        "cp3_monotonic":     (mono, TABLE_RUN),
        "cp3_tracking_pct":  (tracking, TRACK_RUN),
        "cp3_ripple_pct":    (running["ripple"], RUN),
        "cp3_table_check_pct": (check, check_run),
        "cp3_turn_error_pct":  (turn, RUN),
        "cp3_ref_ua":        (reference["current"] * 1e6, REF_RUN),
    }
    data = dict(code=code.tolist(), i_up=i_up.tolist(), i_dn=i_dn.tolist(), step=step,
                step_dn=step_dn, iref3=reference["current"], vx=0.6, edges=edges,
                window_error_pct=max(window_error_pct(code, i_up), window_error_pct(code, i_dn),
                                     *(edge["error_pct"] for edge in edges.values())),
                dnl_lsb=max(dnl_worst_lsb(code, i_up), dnl_worst_lsb(code, i_dn)),
                i_off_max=float(np.max(np.abs(off))),
                tracking_pct=tracking, force_step=force_step, c1=filter_["c1"], c2=filter_["c2"],
                reference_current=reference["current"],
                reference_ripple_pct=reference["ripple_pct"], reference_drift_pct=reference["drift_pct"],
                iref3_ripple_v=reference["iref3_ripple"],
                running_up=running["up"], running_down=running["down"], ripple_pct=running["ripple"],
                table_check_pct=check, turn_error_pct=turn, reference_state=reference["state"])
    return {"figures": figures, "data": data}
