# ----------------------------------------------------------------------------
# loop.py: settling run and ten transistor cycles
# ----------------------------------------------------------------------------
import re
import sys
import threading
from pathlib import Path

import numpy as np

from model.dual_path import Loop
from model.modulator import mean_ratios
from . import logic
from . import measure as readers
from .spice import (ROOT, WRDATA_OPTIONS, SimulationError, initial_solution, load_deck, nodeset_lines,
                    read_print_all, read_wrdata, run_deck, views)

F_REF = 25e6
N_LOOP = 24
F_OUT = N_LOOP * F_REF
DEPTH = 0.005
F_MOD = F_REF / 800
REF_DELAY = 10e-9
SETTLE_STOP = 20e-6          # settling from the phase step, spreading off
SPREAD_START = 1e-6          # spreading run: enable, after the locked span
SPREAD_SETTLE = 0.2e-6       # start of the spreading run left out of the locked level
SPREAD_GUARD = 1e-6          # left out of the ascent's line after the bottom turn
REPLAY_MARGIN = 1e-6         # logic run beyond the spreading run
SPREAD_END = 0.3e-6          # end of the spreading run left out of the read
SPREAD_STOP = 25e-6          # the first descent, the bottom turn and about 8 us of the ascent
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


def fitted_blocks(blocks, who):
    """The oscillator fitted to the block runs, the pumps, CP3 and the preset
    CP3 code with its target and the code chosen."""
    for step in ("vco", "pumps", "cp3"):
        if step not in blocks:
            raise SimulationError(f"{who} needs the {step} block results")
    vco, pumps, cp3 = (blocks[s]["data"] for s in ("vco", "pumps", "cp3"))
    oscillator = fit_oscillator(vco)
    return oscillator, pumps, cp3, cp3_preset(cp3, pumps, oscillator["kvco"])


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


# the logic's outputs in reset, which the operating point sees before its first event
LOGIC_RESET = {"div_p": N_LOOP, "cp3_up": 0, "cp3_en": 0}


def logic_nodes():
    return dict(clk_div="fdiv", rst_n="rst_n", spread_en="spread_en",
                n=[f"n{k}" for k in reversed(range(5))],
                depth=[f"depth{k}" for k in reversed(range(8))],
                div_p=[f"p{k}_raw" for k in reversed(range(5))],
                cp3_up="cp3_up_raw", cp3_en="cp3_en_raw")


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
EDGE = 50e-12                 # ramp of the reference source; the fitted divider matches its slope
LOGIC_CLOCK_DELAY = 10e-9    # logic clock edge after the reference edge
RESET_RELEASE = 5e-9
SKIP_RAMP = (20e-9, 30e-9)   # skip steps over this span after each reference edge
MAX_STEP = 4e-9             # step limit between the windows


GOV_WIDTH = 50e-12           # step governor's half width at each divided edge


def divider_shape(pulse):
    """Sharpness, half duty and threshold of the fitted divider's output.

    The output is 0.5 (1 + tanh(k (cos(2 pi (x - d / 2)) - cos(pi d)))) of
    the divided phase x: high for a share d of each cycle, crossing half
    supply where x is whole, and as steep there as a linear EDGE.
    """
    duty = pulse * F_REF
    if not 2 * EDGE * F_REF < duty <= 0.5:
        raise SimulationError(f"divider pulse width {pulse * 1e9:.3g} ns is out of range")
    slope = 2 * np.pi * np.sin(np.pi * duty)
    sharpness = 2 / (slope * EDGE * F_REF)
    return dict(sharpness=sharpness, half_duty=duty / 2, cos_duty=np.cos(np.pi * duty))


def control_lines(stop, spread_start, reset_release=RESET_RELEASE):
    """d_source rows of the logic's clock, reset and spread enable up to STOP.

    The clock runs at the reference rate, rising LOGIC_CLOCK_DELAY after
    each reference edge, with a 50 % duty cycle.
    """
    if not 0 < reset_release < REF_DELAY + LOGIC_CLOCK_DELAY:
        raise SimulationError("the logic's reset must end before its first clock")
    changes = {0.0: {}, reset_release: {"rst": 1}, spread_start: {"spread": 1}}
    for rise in clock_edges(stop):
        changes.setdefault(rise, {})["clk"] = 1
        changes.setdefault(rise + 0.5 / F_REF, {})["clk"] = 0
    state = {"clk": 0, "rst": 0, "spread": 0}
    rows = ["* time clk rst_n spread_en"]
    for when in sorted(changes):
        if when > stop:
            break
        state.update(changes[when])
        rows.append(f"{when:.12e} " + " ".join(f"{state[k]}s" for k in ("clk", "rst", "spread")))
    return "\n".join(rows) + "\n"


def clock_edges(stop):
    """Rising edges of the logic's clock before STOP."""
    first = REF_DELAY + LOGIC_CLOCK_DELAY
    return first + np.arange(int(np.ceil((stop - first) * F_REF))) / F_REF


def logic_run(ctx, name, stop, spread_start):
    """The modulation logic alone over the spreading run: ratio, CP3 direction
    and enable after each of its clock edges."""
    folder = ctx.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "control.txt").write_text(control_lines(stop, spread_start))
    nodes = logic_nodes()
    nodes.update(div_p=[f"p{k}" for k in reversed(range(5))], cp3_up="cp3_up", cp3_en="cp3_en")
    digital = {"clk_div": "logic_clk", "rst_n": "rst_n", "spread_en": "spread_en"}
    deck = load_deck("loop_logic", vdd=ctx.vdd, control_file="control.txt",
                     settings=setting_sources(ctx.vdd), stop=stop, wrdata_options=WRDATA_OPTIONS,
                     logic=logic.netlist_lines(ctx, nodes, ctx.vdd, folder_name=f"logic_{name}",
                                               digital=digital, reset=LOGIC_RESET))
    folder, log = run_deck(ctx, name, deck)
    logic.check_log(log, name)
    wave = read_wrdata(folder / "logic.dat")
    edges = clock_edges(stop)
    edges = edges[edges + 0.5 / F_REF < wave["time"][-1]]
    try:
        ratio = logic.sample_words(wave["time"], [wave[f"v(p{k})"] for k in reversed(range(5))],
                                   edges, 0.5 / F_REF, ctx.vdd)
        up = logic.sample_words(wave["time"], [wave["v(cp3_up)"]], edges, 0.5 / F_REF, ctx.vdd)
        enable = logic.sample_words(wave["time"], [wave["v(cp3_en)"]], edges, 0.5 / F_REF, ctx.vdd)
    except ValueError as exc:
        raise SimulationError(f"{name}: {exc}") from exc
    return dict(edges=edges, ratio=ratio, up=up, enable=enable)


def skip_pwl(edges, ratio, n=N_LOOP):
    """PWL points of skip: after the clock edge at each of EDGES, a ramp over
    SKIP_RAMP of the reference cycle by that edge's ratio less N."""
    edges = readers.checked_array(edges, "edges")
    ratio = readers.checked_array(ratio, "ratio")
    if edges.size != ratio.size:
        raise ValueError(f"{edges.size} clock edges for {ratio.size} ratios")
    points = [(0.0, 0.0)]
    total = 0.0
    for edge, value in zip(edges, ratio):
        if value == n:
            continue
        reference = edge - LOGIC_CLOCK_DELAY
        points.append((reference + SKIP_RAMP[0], total))
        total += value - n
        points.append((reference + SKIP_RAMP[1], total))
    return " ".join(f"{t:.12e} {v:.12g}" for t, v in points)


def step_pwl(edges, levels, vdd, edge=50e-12):
    """PWL points of a logic output given at each clock edge, as supply levels."""
    edges = np.asarray(edges, dtype=float)
    level = levels[0]
    points = []
    for when, before, after in zip(edges[1:], levels[:-1], levels[1:]):
        if after == before:
            continue
        points += [(when, vdd * before), (when + edge, vdd * after)]
    return " ".join(f"{t:.12e} {v:.6g}" for t, v in [(0.0, vdd * level)] + points)


def divided_phase(n=N_LOOP):
    """The fitted divider's phase in cycles, as a B-source expression: whole
    at every rising edge of its output."""
    return f"({F_REF!r} * (time - {REF_DELAY!r} + 1e-9 * v(ph)) - v(skip) / {n})"


def fitted_deck(ctx, spec, stop):
    """Deck of a fitted run from its start to STOP."""
    oscillator, replay = spec["oscillator"], spec["replay"]
    shape = divider_shape(0.5 / F_REF)
    if replay is None:
        skip = "vskip   skip 0 0"
        sources = "vcpup   cp3_up_raw 0 0\nvcpen   cp3_en_raw 0 0"
    else:
        # a B-source sets no breakpoints, which would cost steps at every ramp
        points = skip_pwl(replay["edges"], replay["ratio"]).split()
        rows = [", ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
        skip = "bskip   skip 0 v = pwl(time, " + ",\n+       ".join(rows) + ")"
        sources = (f"vcpup   cp3_up_raw 0 pwl({step_pwl(replay['edges'], replay['up'], ctx.vdd)})\n"
                   f"vcpen   cp3_en_raw 0 pwl({step_pwl(replay['edges'], replay['enable'], ctx.vdd)})")
    return load_deck(
        "loop_settle", includes=ctx.includes(), vdd=ctx.vdd, fref=F_REF,
        ref_start=f"{REF_DELAY - EDGE / 2:.12e}", edge=EDGE, ref_width=0.5 / F_REF - EDGE,
        f0=oscillator["f0"], f1=oscillator["f1"], f2=oscillator["f2"], vc0=oscillator["vc0"],
        sharpness=f"{shape['sharpness']:.6g}", half_duty=f"{shape['half_duty']:.9g}",
        cos_duty=f"{shape['cos_duty']:.12g}", n=N_LOOP, skip=skip, cp3_sources=sources,
        divided_phase=divided_phase(), gov_width_ns=f"{GOV_WIDTH * 1e9:.6g}",
        radians_per_ns=f"{2 * np.pi * F_REF * 1e-9!r}",
        cp3_code_nodes=" ".join("vdd" if b else "0" for b in bits(spec["code"], 6)),
        stop=f"{stop:.12e}", max_step=f"{MAX_STEP:.4g}", initial=first_initial(spec),
        wrdata_options=WRDATA_OPTIONS)


def cp3_state_lines(cp3, prefix):
    """.ic lines of CP3's reference state from its own bench, under PREFIX."""
    state = cp3.get("reference_state")
    if not state:
        raise SimulationError("the CP3 results hold no reference state")
    return "\n".join(f".ic v({prefix}{node})={value:.9g}" for node, value in sorted(state.items()))


def first_initial(spec):
    """.ic lines of a fitted run's start."""
    vc = spec["oscillator"]["vc0"]
    return "\n".join([
        f".ic v(vc)={vc!r} v(vx)={vc!r} v(ph)={-spec['phase_step'] * 1e9:.6g}",
        "* CP3's switched-capacitor reference where its own bench left it running;",
        "* its amplifier would slew for microseconds from an operating point",
        cp3_state_lines(spec["cp3"], "xcp3."),
        "* the detector starts reset: a flip-flop left set by the operating point",
        "* would pair each reference edge with the divided edge before it",
        ".ic v(xpfd.qup)=0 v(xpfd.qdn)=0"])


def fitted_run(ctx, name, spec, stop):
    """A fitted run in one piece; its waveform lands in NAME/settle.dat.

    A run that ngspice stops fails the bench: a retry's error text would
    void the run all the same.
    """
    folder, _ = run_deck(ctx, name, fitted_deck(ctx, spec, stop))
    return folder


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


def spread_turns(replay):
    """Reference times of the top turn where spreading starts (CP3 enabled)
    and of the bottom turn after it (CP3's direction changes), a steady half
    period apart."""
    edges = np.asarray(replay["edges"], dtype=float) - LOGIC_CLOCK_DELAY
    enable = np.asarray(replay["enable"])
    up = np.asarray(replay["up"])
    on = np.flatnonzero(enable == 1)
    if on.size == 0:
        raise SimulationError("spreading run: CP3 is never enabled")
    first = on[0]
    turned = np.flatnonzero(up[first + 1:] != up[first:-1])
    if turned.size == 0:
        raise SimulationError("spreading run: no bottom turn")
    top, bottom = float(edges[first]), float(edges[first + 1 + turned[0]])
    half = round(0.5 * F_REF / F_MOD)
    if round((bottom - top) * F_REF) != half:
        raise SimulationError(f"spreading run: the bottom turn comes {(bottom - top) * F_REF:.0f} "
                              f"reference cycles after the top, not {half}")
    return top, bottom


def spread_gain(errors, ref_times, replay, linear, vc_start, reset):
    """Largest phase error of the descent and the G_m that the linear loop
    gives for it, from the run's errors (fdiv minus ref) at its reference edges.

    Each divided edge is first moved back by the divider's whole steps
    against its mean ratio: the modulator's steps of 1.7 ns would otherwise
    outweigh the 1 ns that tells G_m of 0.7 from 1. The linear loop then runs
    with the same ratios and CP3 dead, and both records are read alike.
    """
    top, bottom = spread_turns(replay)
    ratios = np.asarray(replay["ratio"], dtype=float)
    steps = readers.divider_steps(ratios, mean_ratios(replay["ratio"], N_LOOP, round(DEPTH * 1e4)),
                                  F_OUT)
    # edges from the top turn's on and before the bottom turn's, whatever
    # the reference buffer's delay
    window = (SPREAD_SETTLE, top - 0.25 / F_REF, bottom - 0.25 / F_REF)

    errors = readers.checked_array(errors, "errors")
    ref_times = readers.checked_array(ref_times, "ref_times")
    if errors.size != ref_times.size:
        raise ValueError(f"{errors.size} phase errors for {ref_times.size} reference edges")
    cycle = np.rint((ref_times - REF_DELAY) * F_REF).astype(int)
    needed = np.arange(int(np.ceil((SPREAD_SETTLE - REF_DELAY) * F_REF)),
                       int(round((bottom - REF_DELAY) * F_REF)))
    missing = np.setdiff1d(needed, cycle)
    if missing.size:
        raise ValueError(f"no phase error at {missing.size} reference edges up to the bottom turn, "
                         f"the first at {(REF_DELAY + missing[0] / F_REF) * 1e6:.3f} us")
    inside = (cycle >= 0) & (cycle < steps.size)
    measured = readers.descent_phase_error(ref_times[inside],
                                           errors[inside] - steps[cycle[inside]], *window)

    cycles = int(np.ceil((bottom - REF_DELAY) * F_REF)) + 1
    if cycles > ratios.size:
        raise ValueError(f"the replay ends {cycles - ratios.size} cycles before the bottom turn")
    dead = linear.modulated(ratios[:cycles], reset=reset, vc_start=vc_start) - steps[:cycles]
    model = readers.descent_phase_error(REF_DELAY + np.arange(cycles) / F_REF, dead, *window)

    # With CP3 dead the divided edges lead through the descent (about -3.5 ns
    # in the linear loop at tt), because the oscillator trails the falling
    # ratio. A CP3 path stronger than the divider's makes them lag, so the
    # error has the sign of 1 - G_m against the dead-CP3 error.
    return dict(error=measured["peak"], error_at=measured["peak_at"], level=measured["level"],
                dead_error=model["peak"], dead_at=model["peak_at"],
                gain=readers.gain_match(measured["peak"], model["peak"]))


def spread_result(ctx, folder, oscillator, replay, pumps):
    """Spread and G_m of the spreading run: the fitted oscillator's frequency
    profile and the phase error over the locked span, the first descent and
    the start of the ascent."""
    wave, ref_edges, errors, ref_times = settle_waves(ctx, folder)
    t = wave["time"]
    dv = wave["v(vc)"] - oscillator["vc0"]
    f_vco = oscillator["f0"] + oscillator["f1"] * dv + oscillator["f2"] * dv * dv
    mid, f_avg = readers.cycle_average(t, f_vco, ref_edges)
    top, bottom = spread_turns(replay)
    kept = mid < t[-1] - SPREAD_END
    linear = Loop(ip1_up=pumps["ip1_up"], ip1_dn=pumps["ip1_dn"], ip2_up=pumps["ip2_up"],
                  ip2_dn=pumps["ip2_dn"], r1=pumps["r1"], c1=pumps["c1"], c2=pumps["c2"],
                  kvco=oscillator["kvco"], ratio=N_LOOP)
    try:
        read = readers.ramp_spread(mid[kept], f_avg[kept], F_OUT, SPREAD_SETTLE, top, bottom,
                                   SPREAD_GUARD)
        gain = spread_gain(errors, ref_times, replay, linear, oscillator["vc0"], pumps["pfd_reset"])
    except ValueError as exc:
        raise SimulationError(f"spreading run: {exc}") from exc
    return dict(spread=read, gain=gain, profile=(mid, f_avg), errors=errors, ref_times=ref_times,
                turns=(top, bottom))


# ----------------------------------------------------------------------------
# Ten transistor cycles
# ----------------------------------------------------------------------------
CLEAR_START = 3e-9           # reference pulse that clears the detector after power-up


def cycles_deck(ctx, name, vc_start, band, code, start, pump_start, pump_level, ref_delay, stop):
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
        vc_start=vc_start, stop=stop,
        initial=initial_lines(start, vc_start, ctx.vdd),
        wrdata_options=WRDATA_OPTIONS)


# ----------------------------------------------------------------------------
# Start of the transistor runs
# ----------------------------------------------------------------------------
TOP = ROOT / "circuits" / "sscg_analog.spice"
DYNAMIC_BLOCKS = ()         # blocks left out of the parts operating point
RING_OFF = {"xvco.q0": 0, "xvco.q1": 1, "xvco.q2": 1, "xvco.q3": 0}   # share of vdd
BIAS_OUTPUTS = ["ibias_cp", "ibias_vco", "iref3"]
HELD = ("vdd", "low", "vc", "vx", "0", "fdiv", "clk_out")


def analog_top(path=TOP):
    """Ports and instances (name, nodes, subcircuit) of the analog top."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt sscg_analog ")]
    if len(heads) != 1:
        raise SimulationError(f"{path.name}: expected one .subckt sscg_analog")
    ports = lines[heads[0]].split()[2:]
    instances = []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = [w for w in line.split() if "=" not in w]
        if not words[0].lower().startswith("x") or len(words) < 3:
            raise SimulationError(f"{path.name}: unexpected line in the analog top: {line[:60]}")
        instances.append((words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()))
    else:
        raise SimulationError(f"{path.name}: no .ends")
    return [p.lower() for p in ports], instances


def held_levels(code, band, n=N_LOOP):
    """Level of every port of the analog top during the parts operating point."""
    levels = {"vdd": "vdd", "vss": "0", "en": "vdd", "clk_en": "vdd"}
    # the divider's outputs stay free, the ratio is N as in the logic's reset
    levels.update({"fdiv": "fdiv", "clk_out": "clk_out"})
    levels.update({f"p{k}": "vdd" if b else "low" for k, b in zip(range(4, -1, -1), bits(n, 5))})
    levels.update({f"cp3_code{k}": "vdd" if b else "low" for k, b in zip(range(5, -1, -1), bits(code, 6))})
    levels.update({f"band{k}": "vdd" if b else "low" for k, b in zip(range(4, -1, -1), bits(band, 5))})
    # clocks, pump enables, CP3 steering and the force code start low
    for name in ("ref", "cp_en", "cp3_en", "cp3_up", "force1", "force0"):
        levels[name] = "low"
    return levels


# Nets between blocks that the parts point cuts: each block that reads one
# sees its own copy held at the level below (share of vdd), and the block
# that drives it keeps it free. The bias lines are held on both sides at the
# bias bench's operating point. Each block then has every port held and its
# operating point is found alone (design notes, section 6, note 10).
DRIVERS = {"up": "xpfd", "upb": "xpfd", "dn": "xpfd", "dnb": "xpfd", "ckp": "xvco", "ckn": "xvco",
           "fdiv": "xmmd"}
READ_LEVELS = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "ckp": 0, "ckn": 0, "fdiv": 0}
HELD_COPY = "_held_"


def parts_blocks(code, band, path=TOP, cut=None):
    """Each static block of the analog top with its ports held: a list of
    (instance, lines), the instance line and the sources of its cut nets.

    CUT maps a net to the voltage its readers see; the instance named in
    DRIVERS for that net keeps the net itself.
    """
    ports, instances = analog_top(path)
    levels = held_levels(code, band)
    cut = cut or {}
    blocks = []
    for name, nodes, subckt in instances:
        if subckt in DYNAMIC_BLOCKS:
            continue
        mapped, sources = [], []
        for node in nodes:
            if node in cut and DRIVERS.get(node) != name:
                copy = f"{node}{HELD_COPY}{name}"
                mapped.append(copy)
                sources.append(f"v{copy} {copy} 0 {cut[node]:.9g}")
            elif node in ports:
                if node not in levels:
                    raise SimulationError(f"port {node} of the analog top has no level for the "
                                          f"parts operating point ({name})")
                mapped.append(levels[node])
            else:
                mapped.append(node)
        blocks.append((name, "\n".join([f"{name} {' '.join(mapped)} {subckt}"] + sources)))
    return blocks


def bias_guess(ctx):
    """The bias bench's operating point at this corner, as in the analog top."""
    values = read_print_all(ctx.workdir / "bias_op" / "bias_nodes.txt")
    guess = {name: value for name, value in values.items()
             if name.startswith("xbias.") or name in BIAS_OUTPUTS}
    missing = [name for name in BIAS_OUTPUTS if name not in guess]
    if missing:
        raise SimulationError(f"bias_nodes.txt: no {', '.join(missing)}")
    return guess


def parts_point(ctx, name, vc_start, band, code, cp3):
    """Node voltages of the analog top's static blocks at the preset.

    Each block sees its inputs held as at the start of the transistor runs
    and is solved in a run of its own, so no loop closes and no whole-chip
    solution is needed. The transistor runs start from the joined points,
    every node held by .ic while ngspice solves the devices' inner nodes.
    """
    guess = bias_guess(ctx)
    cut = {net: guess[net] for net in BIAS_OUTPUTS}
    cut.update({net: level * ctx.vdd for net, level in READ_LEVELS.items()})
    joins = []
    for instance, lines in parts_blocks(code, band, cut=cut):
        ring = " ".join(f"v({node})={level * ctx.vdd:g}" for node, level in RING_OFF.items()) \
            if instance == "xvco" else ""
        deck = load_deck("loop_parts", includes=ctx.includes(), vdd=ctx.vdd, vc_start=vc_start,
                         blocks=lines,
                         nodeset=nodeset_lines(guess, exclude=BIAS_OUTPUTS) if instance == "xbias" else "",
                         ring_off=f".ic {ring}" if ring else "",
                         cp3_state=cp3_state_lines(cp3, "xcp3.") if instance == "xcp3" else "")
        run = f"{name}_{instance}"
        joins.append((run, start(ctx, run, deck)))
    point = {}
    for run, join in joins:
        solved = initial_solution((join() / f"{run}.log").read_text())
        point.update({node: value for node, value in solved.items() if HELD_COPY not in node})
    point.update({net: guess[net] for net in BIAS_OUTPUTS})
    ctx.cpu[name] = sum(cpu for run, cpu in ctx.cpu.items() if run.startswith(f"{name}_"))
    return point


def initial_lines(start, vc_start, vdd):
    """.ic lines of a transistor run: the parts point, the preset and the ring off.

    The point is taken once at the first preset. The filter's nodes that sat
    at it (vc, vx and the MIM capacitors' inner plates) move to this run's.
    """
    preset = start["vc"]
    values = {f"xtop.{name}": value for name, value in start.items()
              if name not in HELD and name not in RING_OFF}
    values.update({f"xtop.{name}": vc_start for name, value in start.items()
                   if name.startswith("xlf.") and abs(value - preset) < 1e-9})
    values.update({f"xtop.{name}": level * vdd for name, level in RING_OFF.items()})
    values.update({"xtop.vc": vc_start, "xtop.vx": vc_start})
    return "\n".join(f".ic v({name})={value:.9g}" for name, value in sorted(values.items()))


def edges_of(ctx, folder, name):
    wave = read_wrdata(folder / f"{name}.dat")
    t = wave["time"]
    half = ctx.vdd / 2
    return wave, readers.edge_times(t, wave["v(ref)"], half), readers.edge_times(t, wave["v(fdiv)"], half)


CYCLES = 10                  # reference cycles compared after the pumps start
TRIM_SKIP = 1                # divided cycles left for start-up
TRIM_PERIODS = 2             # periods averaged for the trim
# The divided edges that the trim reads come at 14 to 94 ns at tt and ss and
# at 52 to 132 ns at ff, where the divider counts a whole ratio first.
TRIM_STOP = 140e-9


def trim_runs(ctx, oscillator, code, start_point):
    """Two short open-loop runs a few millivolts apart place vc for N x fref."""
    joins = []
    for k, vc in enumerate((oscillator["vc0"], oscillator["vc0"] + TRIM_STEP)):
        name = f"loop_trim{k}"
        deck = cycles_deck(ctx, name, vc, oscillator["band"], code, start_point, 1.0, 0, REF_DELAY,
                           TRIM_STOP)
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


def open_frequency_offset(times, errors, ratio=N_LOOP, f_ref=F_REF):
    """Oscillator frequency less N x fref in a run with the pumps off, from the
    drift of its phase errors (fdiv minus ref): a divided edge that lags more
    each cycle comes from a slower oscillator."""
    times = readers.checked_array(times, "times")
    errors = readers.checked_array(errors, "errors")
    if times.size != errors.size or times.size < 3:
        raise ValueError(f"{times.size} times and {errors.size} errors: need three or more pairs")
    drift = np.polyfit(times - times[0], errors, 1)[0]
    return float(-ratio * f_ref * drift / (1 + drift))


def ten_cycles(ctx, oscillator, code, start_point, trim, pumps):
    """Ten cycles with the pumps on, beside the same start left open."""
    period = 1 / F_REF
    first = trim["edges"][TRIM_SKIP]
    ref_delay = first - CYCLE_OFFSET - trim["ref_lag"]
    pump_start = first + 0.5 * period
    # the ring's first divided edge comes later at some corners (27 ns at ff
    # against 14 ns at tt), so the run's end follows the start
    stop = ref_delay + (CYCLES + 1.5) * period
    closed = start(ctx, "loop_cycles", cycles_deck(ctx, "loop_cycles", trim["vc"], oscillator["band"],
                                                   code, start_point, pump_start, ctx.vdd, ref_delay,
                                                   stop))
    opened = start(ctx, "loop_open", cycles_deck(ctx, "loop_open", trim["vc"], oscillator["band"],
                                                 code, start_point, pump_start, 0, ref_delay, stop))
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
    # The open run's divided edges drift as far as the trimmed vc misses
    # N x fref; the linear loop starts with that frequency offset, so that the
    # phase errors that drive its pumps are the ones the closed run sees.
    f_offset = open_frequency_offset(open_times[index], open_errors)
    _, vc_linear = loop.transient(errors[0], CYCLES, f_offset=f_offset, reset=pumps["pfd_reset"],
                                  vc_start=vc_before[0])
    # superposition for the phase: the open run's drift plus the linear
    # loop's correction without the offset
    linear, _ = loop.transient(errors[0], CYCLES, reset=pumps["pfd_reset"], vc_start=vc_before[0])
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
SETTLE_RUN = ("loop_settle ({views}: transistor PFD, pumps, CP3, bias and filter switches, "
              "filter as drawn; oscillator and divider fitted to their runs; "
              "2 ns step, spreading off)")
SPREAD_RUN = ("loop_spread ({views}: as loop_settle, started in lock, spreading enabled after "
              "1 us, through the first descent and about 8 us of the ascent, the logic's outputs "
              "replayed from loop_logic in d_cosim)")
GAIN_RUN = (SPREAD_RUN + " against the linear dual-path loop (model) with loop_logic's ratios and "
            "CP3 dead, from the measured pumps, filter and the fitted oscillator's gain")
MODEL_RUN = ("loop_settle against the linear dual-path loop (model) from the measured pumps, "
             "filter, detector reset overlap and the fitted oscillator's gain")
LOOP_RUNS = ["loop_logic", "loop_settle", "loop_spread", "loop_trim0", "loop_trim1", "loop_cycles",
             "loop_open"]
CYCLES_RUN = "loop_cycles ({views}: every analog block on transistors, 600 MHz, 1 ns start)"
TRIM_RUN = "loop_trim0 and loop_trim1 ({views}: open loop, 5 mV apart)"


def start(ctx, name, deck=None, work=None):
    """An ngspice run, or WORK, in a thread of its own; join() gives its
    folder or raises."""
    outcome = {}

    def target():
        try:
            if work is not None:
                outcome["folder"] = work()
            else:
                outcome["folder"], _ = run_deck(ctx, name, deck)
        except Exception as exc:  # re-raised in the caller's thread
            outcome["error"] = exc

    thread = threading.Thread(target=target, name=name)
    thread.start()

    def join():
        thread.join()
        if "folder" not in outcome:
            raise outcome["error"]
        return outcome["folder"]
    return join


def model_error(settle, pumps, oscillator):
    """Largest difference between the linear loop and the settling run's phase
    error after the step, as a share of the step."""
    errors, ref_times = settle["errors"], settle["ref_times"]
    cycles = int(round((ref_times[-1] - ref_times[0]) * F_REF))
    index = np.rint((ref_times - ref_times[0]) * F_REF).astype(int)
    loop = Loop(ip1_up=pumps["ip1_up"], ip1_dn=pumps["ip1_dn"], ip2_up=pumps["ip2_up"],
                ip2_dn=pumps["ip2_dn"], r1=pumps["r1"], c1=pumps["c1"], c2=pumps["c2"],
                kvco=oscillator["kvco"], ratio=N_LOOP)
    predicted, _ = loop.transient(errors[0], cycles, reset=pumps["pfd_reset"],
                                  vc_start=oscillator["vc0"])
    difference = np.abs(errors - predicted[index])
    return dict(error=float(np.max(difference) / PHASE_STEP), predicted=predicted[index],
                worst_at=float(ref_times[np.argmax(difference)]))


def measure(ctx, blocks):
    """Loop runs from the block results: the fitted runs beside the transistor runs."""
    oscillator, pumps, cp3, (code, target, chosen) = fitted_blocks(blocks, "the loop")

    # the spreading run is the longest, so it starts first; every run holds
    # one of the bench's ngspice slots while it runs
    # the logic runs past the spreading run, so that its replay covers every
    # reference cycle of it
    replay = logic_run(ctx, "loop_logic", SPREAD_STOP + REPLAY_MARGIN, SPREAD_START)
    common = dict(oscillator=oscillator, code=code, cp3=cp3)
    spread_spec = dict(common, phase_step=0.0, replay=replay)
    settle_spec = dict(common, phase_step=PHASE_STEP, replay=None)
    spread_join = start(ctx, "loop_spread",
                        work=lambda: fitted_run(ctx, "loop_spread", spread_spec, SPREAD_STOP))
    settle_join = start(ctx, "loop_settle",
                        work=lambda: fitted_run(ctx, "loop_settle", settle_spec, SETTLE_STOP))
    start_point = parts_point(ctx, "loop_parts", oscillator["vc0"], oscillator["band"], code, cp3)
    trim = trim_runs(ctx, oscillator, code, start_point)
    cycles = ten_cycles(ctx, oscillator, code, start_point, trim, pumps)
    settle = settle_result(ctx, settle_join())
    spread = spread_result(ctx, spread_join(), oscillator, replay, pumps)
    model = model_error(settle, pumps, oscillator)

    lock_error = max(settle["lock_error"], cycles["departure"])
    made_of = views(ctx)
    settle_run, spread_run, gain_run, cycles_run, trim_run = (
        run.format(views=made_of) for run in (SETTLE_RUN, SPREAD_RUN, GAIN_RUN, CYCLES_RUN, TRIM_RUN))
    figures = {
        "lock_error_ps": (lock_error * 1e12, f"larger of {settle_run} and {cycles_run}"),
        "lock_error_settle_ps": (settle["lock_error"] * 1e12, settle_run),
        "lock_error_cycles_ps": (cycles["departure"] * 1e12, cycles_run),
        "correction_gain": (cycles["gain"], cycles_run),
        "spread_pp_pct": (spread["spread"]["spread_pp_pct"], spread_run),
        "loop_spread_top_pct": (spread["spread"]["spread_top_pct"], spread_run),
        "loop_spread_phase_error_ps": (spread["gain"]["error"] * 1e12, spread_run),
        "loop_gain_match": (spread["gain"]["gain"], gain_run),
        "power_mw": (cycles["power_mw"], cycles_run + ", analog blocks only"),
        "model_error_pct": (model["error"] * 100, MODEL_RUN),
        "loop_phase_margin_deg": (cycles["phase_margin"],
                                  "linear dual-path loop from the measured pumps and filter and the trim runs' gain (model)"),
        "cp3_code": (code, f"CP3 DAC table and oscillator fit ({made_of})"),
        "vc_trim_v": (trim["vc"], trim_run),
        "kvco_trim_mhz_per_v": (trim["kvco"] / 1e6, trim_run),
    }
    for name in LOOP_RUNS:
        if name in ctx.cpu:
            figures[f"{name}_cpu_s"] = (ctx.cpu[name], f"{name} (CPU time of its ngspice run)")
    return dict(figures=figures, data=dict(oscillator=oscillator, settle=settle, spread=spread,
                                           trim=trim, cycles=cycles, cp3_target=target,
                                           cp3_chosen=chosen, model=model, replay=replay))


# ----------------------------------------------------------------------------
# Power by block
# ----------------------------------------------------------------------------
POWER_CYCLES = 3             # reference cycles read, in lock
SPLIT_TOP = "sscg_analog_split"
POWER_RUN = ("loop_power ({views}: every analog block on transistors, as loop_cycles but "
             "started in lock, each block on a supply source of its own, {cycles} reference "
             "cycles at {mhz:.2f} MHz, output into 0.5 pF)")


def split_top(path=TOP, name=SPLIT_TOP):
    """The analog top as subcircuit NAME with each instance on a supply port of
    its own (vdd_<block>), and the list of (block, port) in port order."""
    ports, instances = analog_top(path)
    if "vdd" not in ports:
        raise SimulationError(f"{Path(path).name}: the analog top has no vdd port")
    supplies = [(subckt, f"vdd_{subckt}") for _, _, subckt in instances]
    if len({port for _, port in supplies}) != len(supplies):
        raise SimulationError(f"{Path(path).name}: two instances of one block; supplies would merge")
    index = ports.index("vdd")
    split_ports = ports[:index] + [port for _, port in supplies] + ports[index + 1:]
    lines = [f".subckt {name} {' '.join(split_ports)}"]
    for (instance, nodes, subckt), (_, port) in zip(instances, supplies):
        nodes = [port if node == "vdd" else node for node in nodes]
        lines.append(f"{instance} {' '.join(nodes)} {subckt}")
    lines.append(f".ends {name}")
    return "\n".join(lines), supplies, ports


def split_deck(deck, path=TOP):
    """A loop_cycles deck with the analog top on a supply source per block.

    Each block's supply pin goes through a 0 V source from the deck's vdd
    (vpower_<block>), whose current is saved and written beside i(vdd).
    """
    text, supplies, ports = split_top(path)
    statement = re.search(r"^xtop\b[^\n]*(?:\n\+[^\n]*)*", deck, re.M | re.I)
    if not statement:
        raise SimulationError("loop_cycles deck: no xtop line")
    words = statement.group(0).replace("\n+", " ").split()
    nodes, subckt = words[1:-1], words[-1]
    if subckt.lower() != "sscg_analog" or len(nodes) != len(ports):
        raise SimulationError(f"loop_cycles deck: xtop has {len(nodes)} nodes for {len(ports)} ports")
    supply_node = nodes[ports.index("vdd")]
    mapped = []
    for port, node in zip(ports, nodes):
        mapped += [deck_port for _, deck_port in supplies] if port == "vdd" else [node]
    sources = "\n".join(f"vpower_{block} {supply_node} {port} 0" for block, port in supplies)
    xtop = f"xtop {' '.join(mapped)} {SPLIT_TOP}\n{sources}"
    deck = deck[:statement.start()] + f"{text}\n\n{xtop}" + deck[statement.end():]

    currents = " ".join(f"i(vpower_{block})" for block, _ in supplies)
    for command in ("save", "wrdata"):
        line = re.search(rf"^{command}\b.*i\(vdd\)[ \t]*$", deck, re.M)
        if not line:
            raise SimulationError(f"loop_cycles deck: no {command} line with i(vdd)")
        deck = deck[:line.end()] + f" {currents}" + deck[line.end():]
    return deck, [block for block, _ in supplies]


def power_by_block(ctx, blocks):
    """Mean power of each analog block over POWER_CYCLES reference cycles in lock."""
    oscillator, pumps, cp3, (code, _, _) = fitted_blocks(blocks, "the power run")
    start_point = parts_point(ctx, "loop_parts", oscillator["vc0"], oscillator["band"], code, cp3)
    trim = trim_runs(ctx, oscillator, code, start_point)

    # the reference edge on the trimmed divided edge, so the run starts in lock
    period = 1 / F_REF
    first = trim["edges"][TRIM_SKIP]
    ref_delay = first - trim["ref_lag"]
    pump_start = first + 0.5 * period
    stop = ref_delay + (POWER_CYCLES + 1.5) * period
    deck = cycles_deck(ctx, "loop_power", trim["vc"], oscillator["band"], code, start_point,
                       pump_start, ctx.vdd, ref_delay, stop)
    deck, names = split_deck(deck)
    folder = start(ctx, "loop_power", deck)()
    wave, ref_edges, div_edges = edges_of(ctx, folder, "loop_power")

    errors, ref_times = readers.phase_error(ref_edges, div_edges)
    counted = ref_times > pump_start
    errors, ref_times = errors[counted][:POWER_CYCLES + 1], ref_times[counted][:POWER_CYCLES + 1]
    if len(ref_times) < POWER_CYCLES + 1:
        raise SimulationError(f"loop_power: only {len(ref_times)} reference edges after the pumps started")
    near = (div_edges >= ref_times[0] - 0.5 * period) & (div_edges <= ref_times[-1] + 0.5 * period)
    inside = div_edges[near]
    if inside.size < 2:
        raise SimulationError("loop_power: fewer than two divided edges in the window")
    t = wave["time"]
    power = {name: readers.power_mw(t, wave[f"i(vpower_{name})"], ctx.vdd, ref_times[0], ref_times[-1])
             for name in names}
    total = readers.power_mw(t, -wave["i(vdd)"], ctx.vdd, ref_times[0], ref_times[-1])
    frequency = N_LOOP * (inside.size - 1) / (inside[-1] - inside[0])
    return dict(power_mw=power, total_mw=float(total), frequency=float(frequency),
                phase_error=float(np.max(np.abs(errors))),
                window=(float(ref_times[0]), float(ref_times[-1])), trim=trim)

# Whole spread periods
# ----------------------------------------------------------------------------
PERIODS_READ = 2
PERIODS_GUARD = 1e-6         # run beyond the end of the read periods
PERIODS_STOP = SPREAD_START + PERIODS_READ / F_MOD + PERIODS_GUARD
PERIODS_RUN = ("loop_periods ({views}: transistor PFD, pumps, CP3, bias and filter switches, "
               "filter as drawn; oscillator and divider fitted to their runs; started in lock, "
               "spreading enabled after 1 us, {periods} whole spread periods read from the top "
               "turn, the logic's outputs replayed from loop_periods_logic in d_cosim)")
PERIODS_COLUMNS = ("time", "v(ref)", "v(vc)", "v(ph)")


def oscillator_frequency(oscillator, vc):
    dv = np.asarray(vc, dtype=float) - oscillator["vc0"]
    return oscillator["f0"] + oscillator["f1"] * dv + oscillator["f2"] * dv * dv


def read_periods(t, vc, ph, ref_edges, oscillator, start, periods=PERIODS_READ):
    """Spread and emission of a fitted run over whole spread periods from START.

    The frequency profile is the fitted oscillator's f(vc) averaged over each
    reference cycle whose middle lies in the window. The phase (cycles) is
    N x fref (t + ph), with ph in ns as the deck integrates it, taken once a
    reference cycle from START to the window's end.
    """
    t, vc, ph = readers.checked_series(t, vc, ph)
    ref_edges = readers.checked_edges(ref_edges, "ref_edges")
    if periods < 1 or periods != int(periods):
        raise ValueError(f"{periods} spread periods: need a whole number, one or more")
    end = start + periods / F_MOD
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"the run spans {t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us, the "
                         f"{periods} spread periods {start * 1e6:.3f} to {end * 1e6:.3f} us")

    # frequency profile
    mid, f_avg = readers.cycle_average(t, oscillator_frequency(oscillator, vc), ref_edges)
    inside = (mid >= start) & (mid <= end)
    profile = (mid[inside], f_avg[inside])
    if profile[0].size < 2 or profile[0][0] - start > 1 / F_REF or end - profile[0][-1] > 1 / F_REF:
        raise ValueError(f"the reference edges do not cover {start * 1e6:.3f} to {end * 1e6:.3f} us")
    found = readers.spread(*profile, F_OUT, F_MOD)

    # phase once a reference cycle
    samples = start + np.arange(int(round(periods * F_REF / F_MOD)) + 1) / F_REF
    phase = N_LOOP * F_REF * (samples + 1e-9 * np.interp(samples, t, ph))
    spectrum = readers.emission(samples, phase, F_OUT, F_MOD)
    return dict(spread=found, emission=spectrum, profile=profile, window=(start, end))


def periods_result(ctx, folder, oscillator, replay, periods=PERIODS_READ):
    """The periods' spread and emission from the top turn of a fitted run."""
    wave = read_wrdata(folder / "settle.dat")
    missing = [name for name in PERIODS_COLUMNS if name not in wave]
    if missing:
        raise SimulationError(f"{folder.name}/settle.dat: no {', '.join(missing)}")
    top, _ = spread_turns(replay)
    try:
        ref_edges = readers.edge_times(wave["time"], wave["v(ref)"], ctx.vdd / 2)
        return read_periods(wave["time"], wave["v(vc)"], wave["v(ph)"], ref_edges, oscillator,
                            top, periods)
    except ValueError as exc:
        raise SimulationError(f"{folder.name}: {exc}") from exc


def write_profile(path, profile):
    """Frequency profile of the read periods, in us and % of N x fref."""
    mid, f_avg = profile
    rows = [f"{a * 1e6:.5f},{(b / F_OUT - 1) * 100:.6f}" for a, b in zip(mid, f_avg)]
    Path(path).write_text("time_us,offset_pct\n" + "\n".join(rows) + "\n")


def periods(ctx, blocks, stop=PERIODS_STOP):
    """The fitted loop from lock over whole spread periods."""
    oscillator, pumps, cp3, (code, _, _) = fitted_blocks(blocks, "the loop")

    replay = logic_run(ctx, "loop_periods_logic", stop + REPLAY_MARGIN, SPREAD_START)
    spec = dict(oscillator=oscillator, code=code, cp3=cp3, phase_step=0.0, replay=replay)
    folder = fitted_run(ctx, "loop_periods", spec, stop)
    found = periods_result(ctx, folder, oscillator, replay)
    write_profile(ctx.workdir / "periods_profile.csv", found["profile"])

    run = PERIODS_RUN.format(views=views(ctx), periods=PERIODS_READ)
    spread, spectrum = found["spread"], found["emission"]
    figures = {
        "loop_periods_spread_pp_pct":         (spread["spread_pp_pct"], run),
        "loop_periods_spread_top_pct":        (spread["spread_top_pct"], run),
        "loop_periods_emission_reduction_db": (spectrum["reduction_db"],
                                               run + ", average detector, 100 kHz Gaussian RBW"),
        "loop_periods_emission_peak_hold_db": (spectrum["peak_hold_db"],
                                               run + ", swept peak-hold, 100 kHz Gaussian RBW"),
        "loop_periods_read":                  (PERIODS_READ, run),
    }
    for name in ("loop_periods_logic", "loop_periods"):
        figures[f"{name}_cpu_s"] = (ctx.cpu[name], f"{name} (CPU time of its ngspice run)")
    return dict(figures=figures, data=dict(oscillator=oscillator, code=code, replay=replay,
                                           **found))
