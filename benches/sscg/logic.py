# ----------------------------------------------------------------------------
# logic.py: modulation logic in ngspice through d_cosim
# ----------------------------------------------------------------------------
import shutil
import subprocess
import time

import numpy as np

from . import measure
from .spice import ROOT, WRDATA_OPTIONS, SimulationError, load_deck, read_wrdata, run_deck

RTL = ROOT / "rtl"
SOURCES = ["sscg_mod_cosim.sv", "sscg_mod.sv"]
TOP = "sscg_mod_cosim"

# ports of the wrapper's vectors, MSB first, as (name, width)
INPUTS = [("clk_div", 1), ("rst_n", 1), ("spread_en", 1), ("n", 5), ("depth", 8)]
OUTPUTS = [("div_p", 5), ("cp3_up", 1), ("cp3_en", 1)]

# XSPICE bridges and d_cosim default to 1 ns
BRIDGE_DELAY = 10e-12
BRIDGE_EDGE = 10e-12

F_REF = 25e6
HALF = 400
WINDOW = 32


# ----------------------------------------------------------------------------
# Build and hook-up
# ----------------------------------------------------------------------------
def build(ctx, folder_name="logic"):
    """Compile the wrapper and its RTL for Icarus; the path is d_cosim's sim_args."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise SimulationError("iverilog is not on PATH, so the logic cannot run in d_cosim")
    folder = ctx.workdir / folder_name
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "sscg_mod.vvp"
    if target.exists():
        target.unlink()
    sources = [RTL / name for name in SOURCES]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise SimulationError(f"missing RTL: {', '.join(missing)}")
    done = subprocess.run([iverilog, "-g2012", "-s", TOP, "-o", str(target)] + [str(p) for p in sources],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise SimulationError(f"iverilog failed ({done.returncode}): {done.stderr.strip()}")
    return target


def _port_nodes(nodes, ports):
    found = []
    for name, width in ports:
        if name not in nodes:
            raise SimulationError(f"logic hook-up: no node given for {name}")
        value = nodes[name]
        listed = [value] if isinstance(value, str) else list(value)
        if len(listed) != width or not all(isinstance(node, str) and node for node in listed):
            raise SimulationError(f"logic hook-up: {name} needs {width} node names, MSB first")
        found.extend(listed)
    return found


def netlist_lines(ctx, nodes, vdd=None, prefix="logic", delay=BRIDGE_DELAY, edge=BRIDGE_EDGE,
                  folder_name="logic", digital=None, reset=None):
    """Bridges and the d_cosim instance that tie the deck's nodes to sscg_mod.

    DIGITAL maps an input port to an event node of the deck that drives it
    directly, with no bridge (a digital oscillator's output, for example).
    RESET maps every output port to its value in reset; the output bridges
    then give those levels before the logic's first event, in place of half
    the supply, so that the operating point does not change when the logic's
    outputs first become known.
    """
    vdd = ctx.vdd if vdd is None else float(vdd)
    digital = dict(digital or {})
    unknown = set(digital) - {name for name, _ in INPUTS}
    if unknown:
        raise SimulationError(f"logic hook-up: no input port {', '.join(sorted(unknown))}")
    nodes = dict(nodes)
    for name in digital:
        nodes.setdefault(name, digital[name])
    inputs = _port_nodes(nodes, INPUTS)
    outputs = _port_nodes(nodes, OUTPUTS)
    # ngspice lowercases the netlist, quoted strings too, so the image is
    # named from the folder in which run_deck runs every deck (workdir/deck).
    image = build(ctx, folder_name).relative_to(ctx.workdir)
    sim_path = f"../{image.as_posix()}"
    if sim_path != sim_path.lower():
        raise SimulationError(f"logic image path {sim_path} is not lower case")
    digital_in = [f"{prefix}_d{k}" for k in range(len(inputs))]
    digital_out = [f"{prefix}_q{k}" for k in range(len(outputs))]
    # event inputs given directly replace their bridge
    direct = {}
    index = 0
    for name, width in INPUTS:
        if name in digital:
            direct[index] = digital[name]
        index += width
    for position, node in direct.items():
        digital_in[position] = node
    bridged = [(node, event) for position, (node, event) in enumerate(zip(inputs, digital_in))
               if position not in direct]
    # One threshold at mid-supply: an unknown state between two thresholds
    # would reach Icarus as x, and 0 -> x is already a rising clock edge.
    lines = [
        f"a{prefix}_in [{' '.join(n for n, _ in bridged)}] [{' '.join(e for _, e in bridged)}] {prefix}_adc",
        f"a{prefix} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {prefix}_cosim",
    ]
    models = [
        f".model {prefix}_adc adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
        f"rise_delay={delay:.3g} fall_delay={delay:.3g}",
        f'.model {prefix}_cosim d_cosim simulation="ivlng" sim_args=["{sim_path}"] delay={delay:.3g}',
    ]
    dac = f"dac_bridge out_low=0 out_high={vdd:.6g} input_load=1e-15 t_rise={edge:.3g} t_fall={edge:.3g}"
    if reset is None:
        lines.append(f"a{prefix}_out [{' '.join(digital_out)}] [{' '.join(outputs)}] {prefix}_dac")
        models.append(f".model {prefix}_dac {dac} out_undef={vdd / 2:.6g}")
    else:
        levels = _reset_bits(reset)
        for bit in (0, 1):
            chosen = [k for k, level in enumerate(levels) if level == bit]
            if not chosen:
                continue
            lines.append(f"a{prefix}_out{bit} [{' '.join(digital_out[k] for k in chosen)}] "
                         f"[{' '.join(outputs[k] for k in chosen)}] {prefix}_dac{bit}")
            models.append(f".model {prefix}_dac{bit} {dac} out_undef={bit * vdd:.6g}")
    return "\n".join(lines + models)


def _reset_bits(reset):
    """Reset level of every output bit, in the order of OUTPUTS, MSB first."""
    unknown = set(reset) - {name for name, _ in OUTPUTS}
    missing = {name for name, _ in OUTPUTS} - set(reset)
    if unknown or missing:
        raise SimulationError(f"logic reset values: unknown {sorted(unknown)}, missing {sorted(missing)}")
    levels = []
    for name, width in OUTPUTS:
        value = reset[name]
        if not isinstance(value, int) or not 0 <= value < 2 ** width:
            raise SimulationError(f"logic reset value of {name}: {value!r} does not fit {width} bits")
        levels.extend((value >> k) & 1 for k in reversed(range(width)))
    return levels


# ngspice reports a co-simulation that did not load only as a warning, and
# the deck then runs with the logic's outputs held low.
COSIM_FAILURES = ("mismatched XSPICE/co-simulator", "Unable to open input file")


def check_log(log, name):
    """Raise where the log of a deck shows that the logic did not load."""
    for pattern in COSIM_FAILURES:
        if pattern in log:
            line = next(line for line in log.splitlines() if pattern in line)
            raise SimulationError(f"{name}: logic not loaded: {line.strip()}")


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def sample_words(t, columns, edges, delay, vdd):
    """Binary words of the columns (MSB first) at each edge plus delay."""
    t = np.asarray(t, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time must be one increasing column of two or more samples")
    if not columns:
        raise ValueError("no bit columns")
    if edges.size == 0:
        raise ValueError("no edges to sample at")
    when = edges + delay
    if when[0] < t[0] or when[-1] > t[-1]:
        raise ValueError("sampling times fall outside the waveform")
    words = np.zeros(edges.size, dtype=int)
    for column in columns:
        column = np.asarray(column, dtype=float)
        if column.shape != t.shape:
            raise ValueError("a bit column does not match the time column")
        level = np.interp(when, t, column)
        if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
            raise ValueError("a bit is between levels at its sampling time")
        words = 2 * words + (level > vdd / 2)
    return words


def moving_average(values, width):
    values = np.asarray(values, dtype=float)
    if width < 1 or values.size < width:
        raise ValueError(f"need at least {width} values for a {width}-point average")
    return np.convolve(values, np.ones(width) / width, mode="valid")


def ideal_ratio(up, en, n, depth):
    """Ratio of the ideal triangle, placed by the slicer's own turns."""
    up = np.asarray(up, dtype=int)
    en = np.asarray(en, dtype=int)
    if up.shape != en.shape or up.ndim != 1:
        raise ValueError("cp3_up and cp3_en must be columns of one length")
    count = np.zeros(up.size)
    for k in range(1, up.size):
        if en[k] and en[k - 1]:
            count[k] = count[k - 1] + (-1 if up[k - 1] else 1)
    if np.any(count < 0) or np.any(count > HALF):
        raise ValueError("the slicer does not trace a triangle of 400 steps")
    return n * (1.0 - depth * 1e-4 * count / HALF), count


def triangle_figures(ratio, up, en, n, depth, periods=2):
    """Mean ratio, half-period sums and spread of whole spread periods."""
    ratio = np.asarray(ratio, dtype=float)
    up = np.asarray(up, dtype=int)
    en = np.asarray(en, dtype=int)
    if not (ratio.shape == up.shape == en.shape) or ratio.ndim != 1:
        raise ValueError("ratio, cp3_up and cp3_en must be columns of one length")
    on = np.nonzero(en)[0]
    if on.size == 0:
        raise ValueError("spreading never starts")
    start = on[0]
    stop = start + periods * 2 * HALF
    if stop > ratio.size or not np.all(en[start:stop]):
        raise ValueError(f"fewer than {periods} whole spread periods")
    ideal, count = ideal_ratio(up, en, n, depth)

    turns = start + np.nonzero(np.diff(up[start:stop + 1]))[0] + 1
    lengths = np.diff(np.concatenate(([start], turns)))
    if lengths.size < 2 * periods - 1 or np.any(lengths != HALF):
        raise ValueError(f"half periods of {lengths.tolist()} cycles, not {HALF}")

    halves = []
    for first in range(start, stop, HALF):
        part = slice(first, first + HALF)
        middle = first + HALF // 2
        slope = ratio[middle:first + HALF].mean() - ratio[first:middle].mean()
        halves.append(dict(error=float(np.sum(ratio[part] - ideal[part])),
                           up=int(up[first]), rises=bool(slope > 0)))

    # 32-cycle average taken twice, over windows inside the spread periods
    smooth = moving_average(moving_average(ratio[start:stop], WINDOW), WINDOW)
    smooth_ideal = moving_average(moving_average(ideal[start:stop], WINDOW), WINDOW)
    spread = np.ptp(smooth) / n * 100
    spread_ideal = np.ptp(smooth_ideal) / n * 100
    return dict(mean_ratio=float(ratio[start:stop].mean()),
                ideal_mean=float(ideal[start:stop].mean()),
                halves=halves, spread_pct=float(spread), ideal_spread_pct=float(spread_ideal),
                start=int(start), count=count)


def judge_triangle(found, n):
    """Raise where the figures leave the modulator's bounds."""
    # A sum of y over any run of cycles stays within 2 of the sum of u.
    cycles = len(found["halves"]) * HALF
    error = found["mean_ratio"] - found["ideal_mean"]
    if abs(error) > 2.01 / cycles:
        raise ValueError(f"mean ratio {found['mean_ratio']:.5f}, ideal {found['ideal_mean']:.5f}")
    for index, half in enumerate(found["halves"]):
        if abs(half["error"]) > 2.01:
            raise ValueError(f"half period {index} sums {half['error']:.2f} off the ideal")
        if half["rises"] != bool(half["up"]):
            raise ValueError(f"half period {index} has cp3_up {half['up']} against the divider's slope")
    tolerance = 4.0 / WINDOW ** 2 / n * 100 + 1e-3
    if abs(found["spread_pct"] - found["ideal_spread_pct"]) > tolerance:
        raise ValueError(f"spread {found['spread_pct']:.4f} %, ideal {found['ideal_spread_pct']:.4f} %")


# ----------------------------------------------------------------------------
# Smoke run
# ----------------------------------------------------------------------------
SMOKE_N = 24
SMOKE_DEPTH = 50
SMOKE_RESET = 100e-9
SMOKE_CYCLES = 2 * 2 * HALF + 12


def _bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def smoke(ctx):
    """Two spread periods at N = 24 and 0.5 % through d_cosim at 25 MHz."""
    began = time.monotonic()
    nodes = dict(clk_div="fdiv", rst_n="rst_n", spread_en="spread_en",
                 n=[f"n{k}" for k in reversed(range(5))],
                 depth=[f"depth{k}" for k in reversed(range(8))],
                 div_p=[f"p{k}" for k in reversed(range(5))], cp3_up="cp3_up", cp3_en="cp3_en")
    settings = []
    for name, value, width in (("n", SMOKE_N, 5), ("depth", SMOKE_DEPTH, 8)):
        for k, bit in zip(reversed(range(width)), _bits(value, width)):
            settings.append(f"v{name}{k} {name}{k} 0 {ctx.vdd if bit else 0}")
    stop = SMOKE_RESET + SMOKE_CYCLES / F_REF
    deck = load_deck("cosim_smoke", includes=ctx.includes(), vdd=ctx.vdd,
                     reset_release=SMOKE_RESET, settings="\n".join(settings),
                     logic=netlist_lines(ctx, nodes, ctx.vdd), stop=stop,
                     wrdata_options=WRDATA_OPTIONS)
    folder, log = run_deck(ctx, "cosim_smoke", deck)
    check_log(log, "cosim_smoke")
    wave = read_wrdata(folder / "cosim_smoke.dat")
    t = wave["time"]

    edges = measure.edge_times(t, wave["v(fdiv)"], ctx.vdd / 2)
    edges = edges[edges > SMOKE_RESET]
    edges = edges[edges + 0.5 / F_REF < t[-1]]
    try:
        ratio = sample_words(t, [wave[f"v(p{k})"] for k in reversed(range(5))],
                             edges, 0.5 / F_REF, ctx.vdd)
        up = sample_words(t, [wave["v(cp3_up)"]], edges, 0.5 / F_REF, ctx.vdd)
        en = sample_words(t, [wave["v(cp3_en)"]], edges, 0.5 / F_REF, ctx.vdd)
        found = triangle_figures(ratio, up, en, SMOKE_N, SMOKE_DEPTH)
        judge_triangle(found, SMOKE_N)
    except ValueError as exc:
        raise SimulationError(f"cosim_smoke: {exc}") from exc

    run = "cosim_smoke (RTL in d_cosim)"
    return {"figures": {"logic_mean_ratio": (found["mean_ratio"], run),
                        "logic_mean_error": (found["mean_ratio"] - found["ideal_mean"], run),
                        "logic_spread_pct": (found["spread_pct"], run)},
            "data": dict(found, ratio=ratio, up=up, en=en, edges=edges,
                         seconds=time.monotonic() - began)}


if __name__ == "__main__":
    import argparse

    from .spice import Context

    parser = argparse.ArgumentParser(description="d_cosim smoke run of the modulation logic")
    parser.add_argument("--corner", default="tt_1v20_27C")
    parser.add_argument("--dir", default="build/dev/logic_smoke")
    args = parser.parse_args()
    result = smoke(Context.standalone(args.corner, args.dir))
    for name, (value, run) in result["figures"].items():
        print(f"{name} = {value:.6g}")
        print(f"  made by: {run}")
    print(f"run time {result['data']['seconds']:.1f} s")
