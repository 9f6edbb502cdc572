# ----------------------------------------------------------------------------
# loop.py: settling run and ten transistor cycles
# ----------------------------------------------------------------------------
import sys
import threading

import numpy as np

from model.dual_path import Loop
from . import logic
from . import measure as readers
from .spice import (ROOT, WRDATA_OPTIONS, SimulationError, initial_solution, load_deck, nodeset_lines,
                    read_print_all, read_wrdata, run_deck)

F_REF = 25e6
N_LOOP = 24
F_OUT = N_LOOP * F_REF
DEPTH = 0.005
F_MOD = F_REF / 800
REF_DELAY = 10e-9
SETTLE_STOP = 40e-6          # settling from the phase step, spreading off
SPREAD_START = 1e-6          # spreading run: enable, then a spread period and a bit
SPREAD_STOP = SPREAD_START + 1.15 / F_MOD
PHASE_STEP = 2e-9
CYCLE_OFFSET = 1e-9
TRIM_STEP = 5e-3


# ----------------------------------------------------------------------------
# Fits from the block runs
# ----------------------------------------------------------------------------
def fit_oscillator(vco):
    """Quadratic f(vc) of the band nearest 600 MHz, centred where it gives F_OUT."""
    band = vco["band_600"]
    vc = np.asarray(vco["vc"], dtype=float)
    freq = np.asarray(vco["freq_hz"][band], dtype=float)
    c2, c1, c0 = np.polyfit(vc, freq, 2)
    roots = np.roots([c2, c1, c0 - F_OUT])
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and vc[0] - 0.2 <= r.real <= vc[-1] + 0.2]
    if not roots:
        raise SimulationError(f"band {band} does not reach {F_OUT / 1e6:.0f} MHz near the window")
    vc0 = min(roots, key=lambda r: abs(r - 0.6))
    slope = 2 * c2 * vc0 + c1
    residual = np.max(np.abs(np.polyval([c2, c1, c0], vc) - freq) / freq)
    return dict(band=band, vc0=float(vc0), f0=F_OUT, f1=float(slope), f2=float(c2),
                kvco=float(slope), fit_residual=float(residual))


def cp3_preset(cp3, pumps, kvco):
    """CP3 code whose up and down currents come nearest the two-point match."""
    target = DEPTH * F_OUT * 2 * F_MOD * (pumps["c1"] + pumps["c2"]) / kvco
    up = np.abs(np.asarray(cp3["i_up"], dtype=float))
    down = np.abs(np.asarray(cp3["i_dn"], dtype=float))
    code = int(np.argmin(np.abs(0.5 * (up + down) - target)))
    return code, float(target), float(0.5 * (up[code] + down[code]))


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def setting_sources(vdd):
    """Divider setting and depth of the loop runs, as supply-level sources."""
    lines = []
    for name, value, width in (("n", N_LOOP, 5), ("depth", round(DEPTH * 1e4), 8)):
        for k, bit in zip(reversed(range(width)), bits(value, width)):
            lines.append(f"v{name}{k} {name}{k} 0 {vdd if bit else 0}")
    return "\n".join(lines)


def logic_nodes():
    return dict(clk_div="fdiv", rst_n="rst_n", spread_en="spread_en",
                n=[f"n{k}" for k in reversed(range(5))],
                depth=[f"depth{k}" for k in reversed(range(8))],
                div_p=[f"p{k}_raw" for k in reversed(range(5))],
                cp3_up="cp3_up_raw", cp3_en="cp3_en_raw")


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
def filter_with_plain_r1(r1):
    """lf as drawn, with R1 as a plain resistor of the value measured at the corner.

    The kit's rppd stops the settling runs with timestep too small at detector
    events (see the design notes), so these runs alone take R1 from the lf
    bench. The MIM capacitors and force switches stay the kit's.
    """
    text = (ROOT / "circuits" / "lf.spice").read_text()
    lines = [line for line in text.splitlines() if line.split()[:1] and line.split()[0].upper() == "XR1"]
    if len(lines) != 1 or "rppd" not in lines[0]:
        raise SimulationError("lf.spice: expected one rppd line XR1 for R1")
    parts = lines[0].split()
    plain = f"R1 {parts[1]} {parts[2]} {r1:.6g}"
    text = text.replace(lines[0], plain)
    text = text.replace(".subckt lf ", ".subckt lf_plain_r1 ").replace(".ends lf", ".ends lf_plain_r1")
    if "lf_plain_r1" not in text:
        raise SimulationError("lf.spice: no subcircuit lf")
    return text


def settle_deck(ctx, oscillator, code, mmd, r1, phase_step, spread_start, stop):
    nodes = logic_nodes()
    # The logic is clocked by the fitted divider's event output. Through a
    # bridge with one threshold the clock could flip between Newton
    # iterations, and the runs stopped with timestep too small. The fitted
    # divider reads div_p before the kit buffers.
    nodes["div_p"] = [f"p{k}" for k in reversed(range(5))]
    duty = mmd["pulse"] * F_REF
    # first fdiv edge phase_step after the first reference edge; the
    # oscillator rises at the phase 1 - duty
    first = REF_DELAY + phase_step
    phase_start = ((1.0 - duty) - first * F_REF) % 1.0
    return load_deck(
        "loop_settle", includes=ctx.includes(), vdd=ctx.vdd, ref_delay=REF_DELAY,
        f0=oscillator["f0"], f1=oscillator["f1"], f2=oscillator["f2"], vc0=oscillator["vc0"],
        mmd_delay=mmd["delay"], duty=duty, phase_deg=360 * phase_start, n=N_LOOP,
        ratio_valid=REF_DELAY / 2,
        reset_release=5e-9, spread_start=spread_start,
        settings=setting_sources(ctx.vdd),
        logic=logic.netlist_lines(ctx, nodes, ctx.vdd,
                                  folder_name=f"logic_{'spread' if spread_start < stop else 'settle'}",
                                  digital={"clk_div": "fdiv_d"}),
        cp3_code_nodes=" ".join("vdd" if b else "0" for b in bits(code, 6)),
        vc_start=oscillator["vc0"], stop=stop, max_step=STEP_FIELD,
        filter=filter_with_plain_r1(r1), wrdata_options=WRDATA_OPTIONS)


def settle_waves(ctx, folder):
    wave = read_wrdata(folder / "settle.dat")
    t = wave["time"]
    half = ctx.vdd / 2
    ref_edges = readers.edge_times(t, wave["v(ref)"], half)
    div_edges = readers.edge_times(t, wave["v(fdiv)"], half)
    errors, ref_times = readers.phase_error(ref_edges, div_edges)
    return wave, ref_edges, errors, ref_times


def settle_result(ctx, folder):
    """Largest phase error over the last ten cycles of the settling run."""
    _, _, errors, ref_times = settle_waves(ctx, folder)
    if len(errors) < 20:
        raise SimulationError(f"settling run: only {len(errors)} compared cycles")
    return dict(lock_error=float(np.max(np.abs(errors[-10:]))), errors=errors,
                ref_times=ref_times, start_error=float(errors[0]))


def spread_result(ctx, folder, oscillator):
    """Frequency profile of the fitted oscillator with both modulation paths on."""
    wave, ref_edges, errors, ref_times = settle_waves(ctx, folder)
    t = wave["time"]
    dv = wave["v(vc)"] - oscillator["vc0"]
    f_vco = oscillator["f0"] + oscillator["f1"] * dv + oscillator["f2"] * dv * dv
    mid, f_avg = readers.cycle_average(t, f_vco, ref_edges)
    spreading = mid > SPREAD_START
    read = readers.spread(mid[spreading], f_avg[spreading], F_OUT, F_MOD)
    return dict(spread=read, profile=(mid, f_avg), errors=errors, ref_times=ref_times)


# ----------------------------------------------------------------------------
# Ten transistor cycles
# ----------------------------------------------------------------------------
# the logic's outputs in reset, which the operating point sees before its first event
LOGIC_RESET = {"div_p": N_LOOP, "cp3_up": 0, "cp3_en": 0}
CLEAR_START = 3e-9           # reference pulse that clears the detector after power-up


def cycles_deck(ctx, name, vc_start, band, code, pump_start, pump_level, ref_delay, stop, nodeset):
    if ref_delay < CLEAR_START + 4e-9:
        raise SimulationError(f"{name}: first reference edge at {ref_delay * 1e9:.1f} ns, "
                              f"too close to the clearing pulse at {CLEAR_START * 1e9:.0f} ns")
    return load_deck(
        "loop_cycles", includes=ctx.includes(), root=ROOT, vdd=ctx.vdd, data=name,
        ref_delay=ref_delay, clear_start=CLEAR_START, pump_start=pump_start, pump_level=pump_level,
        settings=setting_sources(ctx.vdd),
        cp3_code_nodes=" ".join("vdd" if b else "0" for b in bits(code, 6)),
        band_nodes=" ".join("vdd" if b else "0" for b in bits(band, 5)),
        reset_release=1e-9,
        logic=logic.netlist_lines(ctx, logic_nodes(), ctx.vdd, folder_name=f"logic_{name}",
                                  reset=LOGIC_RESET),
        vc_start=vc_start, stop=stop, nodeset=nodeset, wrdata_options=WRDATA_OPTIONS)


# nodes that each transistor run sets by .ic, left out of the handed-on guess
IC_NODES = ["xtop.vc", "xtop.vx", "xtop.xvco.q0", "xtop.xvco.q1", "xtop.xvco.q2", "xtop.xvco.q3"]
BIAS_OUTPUTS = ["ibias_cp", "ibias_vco", "iref3", "vlo", "vmid", "vhi"]
OP_STOP = 10e-12


def bias_guess(ctx):
    """The bias bench's operating point at this corner, named as in the analog top.

    Without it the full chip's operating point failed gmin and source stepping
    and took minutes in the transient operating point, or failed it at ff.
    """
    values = read_print_all(ctx.workdir / "bias_op" / "bias_nodes.txt")
    guess = {f"xtop.{name}": value for name, value in values.items()
             if name.startswith("xbias.") or name in BIAS_OUTPUTS}
    missing = [name for name in BIAS_OUTPUTS if f"xtop.{name}" not in guess]
    if missing:
        raise SimulationError(f"bias_nodes.txt: no {', '.join(missing)}")
    return guess


OP_TIMEOUT = 900


def operating_point(ctx, oscillator, code):
    """The full chip's operating point, solved once and handed to every transistor run.

    ngspice's own sequence (Newton, gmin and source stepping, then a 10 us
    pseudo-transient) starts from the bias bench's node voltages. The runs
    that follow start from all of this run's node voltages and converge at
    the first Newton iteration (tt and ff). At ss the pseudo-transient has not
    finished within the time allowed here (design notes, loop).
    """
    deck = cycles_deck(ctx, "loop_op", oscillator["vc0"], oscillator["band"], code, 1.0, 0,
                       REF_DELAY, OP_STOP, nodeset_lines(bias_guess(ctx)))
    _, log = run_deck(ctx, "loop_op", deck, timeout=OP_TIMEOUT)
    return nodeset_lines(initial_solution(log), exclude=IC_NODES)


def edges_of(ctx, folder, name):
    wave = read_wrdata(folder / f"{name}.dat")
    t = wave["time"]
    half = ctx.vdd / 2
    return wave, readers.edge_times(t, wave["v(ref)"], half), readers.edge_times(t, wave["v(fdiv)"], half)


CYCLES = 10                  # reference cycles compared after the pumps start
TRIM_SKIP = 1                # divided cycles left for start-up
TRIM_PERIODS = 2             # periods averaged for the trim
TRIM_STOP = 150e-9


def trim_runs(ctx, oscillator, code, nodeset):
    """Two short open-loop runs a few millivolts apart place vc for N x fref."""
    joins = []
    for k, vc in enumerate((oscillator["vc0"], oscillator["vc0"] + TRIM_STEP)):
        name = f"loop_trim{k}"
        deck = cycles_deck(ctx, name, vc, oscillator["band"], code, 1.0, 0, REF_DELAY, TRIM_STOP,
                           nodeset)
        joins.append((name, vc, start(ctx, name, deck)))
    runs = []
    for name, vc, join in joins:
        folder = join()
        wave, ref_edges, div_edges = edges_of(ctx, folder, name)
        if len(div_edges) < TRIM_SKIP + TRIM_PERIODS + 1:
            raise SimulationError(f"{name}: only {len(div_edges)} fdiv edges")
        used = div_edges[TRIM_SKIP:TRIM_SKIP + TRIM_PERIODS + 1]
        period = (used[-1] - used[0]) / TRIM_PERIODS
        runs.append(dict(vc=vc, period=period, edges=div_edges, ref_edges=ref_edges))
    f_a, f_b = (N_LOOP / r["period"] for r in runs)
    kvco = (f_b - f_a) / TRIM_STEP
    if kvco <= 0:
        raise SimulationError(f"trim runs: oscillator gain {kvco:.3g} Hz/V is not positive")
    vc_trim = runs[0]["vc"] + (F_OUT - f_a) / kvco
    share = (vc_trim - runs[0]["vc"]) / TRIM_STEP
    # first edges at the trimmed vc, between the two runs
    count = min(len(runs[0]["edges"]), len(runs[1]["edges"]))
    edges = runs[0]["edges"][:count] + share * (runs[1]["edges"][:count] - runs[0]["edges"][:count])
    # the reference buffer's delay, from the edge nearest the source's first
    # (the clearing pulse comes before it)
    ref_edges = runs[0]["ref_edges"]
    ref_lag = ref_edges[np.argmin(np.abs(ref_edges - REF_DELAY))] - REF_DELAY
    if not 0 < ref_lag < 1e-9:
        raise SimulationError(f"trim runs: reference buffer delay {ref_lag * 1e12:.0f} ps")
    return dict(vc=float(vc_trim), kvco=float(kvco), f_a=f_a, f_b=f_b, edges=edges,
                ref_lag=float(ref_lag), runs=runs)


def ten_cycles(ctx, oscillator, code, trim, pumps, nodeset):
    """Ten cycles with the pumps on, beside the same start left open."""
    period = 1 / F_REF
    first = trim["edges"][TRIM_SKIP]
    ref_delay = first - CYCLE_OFFSET - trim["ref_lag"]
    pump_start = first + 0.5 * period
    # the ring's first divided edge comes later at some corners (27 ns at ff
    # against 14 ns at tt), so the run's end follows the start
    stop = ref_delay + (CYCLES + 1.5) * period
    closed = start(ctx, "loop_cycles", cycles_deck(ctx, "loop_cycles", trim["vc"], oscillator["band"],
                                                   code, pump_start, ctx.vdd, ref_delay, stop,
                                                   nodeset))
    opened = start(ctx, "loop_open", cycles_deck(ctx, "loop_open", trim["vc"], oscillator["band"],
                                                 code, pump_start, 0, ref_delay, stop,
                                                 nodeset))
    wave, ref_edges, div_edges = edges_of(ctx, closed(), "loop_cycles")
    _, open_ref, open_div = edges_of(ctx, opened(), "loop_open")

    errors, ref_times = readers.phase_error(ref_edges, div_edges)
    open_errors, open_times = readers.phase_error(open_ref, open_div)
    # the ten cycles start at the first reference edge with the pumps on
    counted = ref_times > pump_start
    errors, ref_times = errors[counted][:CYCLES + 1], ref_times[counted][:CYCLES + 1]
    if len(errors) < CYCLES + 1:
        raise SimulationError(f"ten cycles: only {len(errors)} compared edges after the pumps started")
    index = [int(np.argmin(np.abs(open_times - r))) for r in ref_times]
    if np.max(np.abs(open_times[index] - ref_times)) > 1e-12 * 100:
        raise SimulationError("ten cycles: the open run's reference edges do not pair")
    open_errors = open_errors[index]
    t = wave["time"]
    vc_before = np.interp(ref_times - 1e-9, t, wave["v(xtop.vc)"])

    loop = Loop(ip1_up=pumps["ip1_up"], ip1_dn=pumps["ip1_dn"], ip2_up=pumps["ip2_up"],
                ip2_dn=pumps["ip2_dn"], r1=pumps["r1"], c1=pumps["c1"], c2=pumps["c2"],
                kvco=trim["kvco"], ratio=N_LOOP)
    linear, vc_linear = loop.transient(errors[0], CYCLES, reset=pumps["pfd_reset"],
                                       vc_start=vc_before[0])
    # superposition: the open run's drift plus the linear loop's correction
    predicted = open_errors + (linear - linear[0])
    departure = float(np.max(np.abs(errors - predicted)))
    change = vc_before[-1] - vc_before[0]
    change_predicted = vc_linear[-1] - vc_linear[0]
    if change_predicted == 0:
        raise SimulationError("linear loop predicts no change of vc")
    power = readers.power_mw(t, -wave["i(vdd)"], ctx.vdd, ref_times[0], ref_times[-1])
    return dict(errors=errors, predicted=predicted, open_errors=open_errors, departure=departure,
                vc=vc_before, vc_predicted=vc_linear, gain=float(change / change_predicted),
                power_mw=power, ref_times=ref_times, phase_margin=loop.phase_margin(),
                start_offset=float(errors[0]))


# ----------------------------------------------------------------------------
# Bench step
# ----------------------------------------------------------------------------
SETTLE_RUN = ("loop_settle (schematic: transistor PFD, pumps, CP3, bias and filter switches, "
              "kit MIMs, R1 plain at its measured value; fitted oscillator and divider; "
              "logic in d_cosim; 2 ns step, spreading off)")
SPREAD_RUN = ("loop_spread (schematic: as loop_settle, started in lock, "
              "spreading on for a spread period)")
CYCLES_RUN = "loop_cycles (schematic: every analog block on transistors, 600 MHz, 1 ns start)"
TRIM_RUN = "loop_trim0 and loop_trim1 (schematic: open loop, 5 mV apart)"
OPEN_RUN = "loop_open (schematic: every block on transistors, pumps off, same start)"


# ngspice stops these runs now and then with timestep too small at a detector
# event; the same run with another step limit goes through
MAX_STEPS = ("4n", "3.3n", "2.7n")
STEP_FIELD = "max_step_of_this_attempt"


def start(ctx, name, deck, retry=False):
    """An ngspice run in a thread of its own; join() gives its folder or raises."""
    outcome = {}

    def work():
        steps = MAX_STEPS if retry else MAX_STEPS[:1]
        for attempt, step in enumerate(steps, 1):
            try:
                outcome["folder"], _ = run_deck(ctx, name, deck.replace(STEP_FIELD, step),
                                                timeout=6000)
                outcome["attempts"] = attempt
                return
            except SimulationError as exc:
                outcome["error"] = exc
                if "timestep too small" not in str(exc).lower() or attempt == len(steps):
                    return
                print(f"{name}: attempt {attempt} with a {step}s step limit stopped ({exc}); "
                      f"run again with {steps[attempt]}s", file=sys.stderr, flush=True)
            except Exception as exc:  # re-raised in the caller's thread
                outcome["error"] = exc
                return

    thread = threading.Thread(target=work, name=name)
    thread.start()

    def join():
        thread.join()
        if "folder" not in outcome:
            raise outcome["error"]
        return outcome["folder"]
    return join


def measure(ctx, blocks):
    """Loop runs from the block results: the fitted runs beside the transistor runs."""
    for step in ("vco", "pumps", "cp3", "mmd_timing"):
        if step not in blocks:
            raise SimulationError(f"the loop needs the {step} block results")
    vco, pumps, cp3, mmd = (blocks[s]["data"] for s in ("vco", "pumps", "cp3", "mmd_timing"))
    oscillator = fit_oscillator(vco)
    code, target, chosen = cp3_preset(cp3, pumps, oscillator["kvco"])

    # the two fitted runs go on in their own threads, one ngspice thread each
    settle = settle_deck(ctx, oscillator, code, mmd, pumps["r1"], PHASE_STEP,
                         SETTLE_STOP + 1e-6, SETTLE_STOP)
    spread = settle_deck(ctx, oscillator, code, mmd, pumps["r1"], 0.0, SPREAD_START, SPREAD_STOP)
    settle_join = start(ctx, "loop_settle", settle, retry=True)
    spread_join = start(ctx, "loop_spread", spread, retry=True)

    nodeset = operating_point(ctx, oscillator, code)
    trim = trim_runs(ctx, oscillator, code, nodeset)
    cycles = ten_cycles(ctx, oscillator, code, trim, pumps, nodeset)
    settle = settle_result(ctx, settle_join())
    spread = spread_result(ctx, spread_join(), oscillator)

    lock_error = max(settle["lock_error"], cycles["departure"])
    figures = {
        "lock_error_ps": (lock_error * 1e12, f"larger of {SETTLE_RUN} and {CYCLES_RUN}"),
        "lock_error_settle_ps": (settle["lock_error"] * 1e12, SETTLE_RUN),
        "lock_error_cycles_ps": (cycles["departure"] * 1e12, CYCLES_RUN),
        "correction_gain": (cycles["gain"], CYCLES_RUN),
        "spread_pp_pct": (spread["spread"]["spread_pp_pct"], SPREAD_RUN),
        "loop_spread_top_pct": (spread["spread"]["spread_top_pct"], SPREAD_RUN),
        "power_mw": (cycles["power_mw"], CYCLES_RUN + ", analog blocks only"),
        "loop_phase_margin_deg": (cycles["phase_margin"],
                                  "linear dual-path loop from the measured pumps and filter and the trim runs' gain (model)"),
        "cp3_code": (code, "CP3 DAC table and oscillator fit (schematic)"),
        "vc_trim_v": (trim["vc"], TRIM_RUN),
        "kvco_trim_mhz_per_v": (trim["kvco"] / 1e6, TRIM_RUN),
    }
    return dict(figures=figures, data=dict(oscillator=oscillator, settle=settle, spread=spread,
                                           trim=trim, cycles=cycles, cp3_target=target,
                                           cp3_chosen=chosen))
