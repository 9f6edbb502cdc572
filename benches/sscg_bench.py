#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sscg_bench.py: block and loop benches of point-spread
# ----------------------------------------------------------------------------
import argparse
import importlib
import inspect
import os
import sys
import threading
import time
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sscg import spice  # noqa: E402
from sscg.spice import Context, SimulationError  # noqa: E402

# ngspice runs at once in the loop bench
LOOP_SLOTS = 4

# Under CI every corner's benches share the machine, with more runs than
# cores. The loop's spreading run is the longest single run, and the
# settling run and the chain of trim, ten-cycle and open runs (longest at
# ff) come close behind it, so they give way in that order. The block
# benches have the most time in hand, but at the lowest priority they
# starve (design notes, section 6, note 29).
LOOP_NICE   = {"loop_settle": 1, "loop_parts": 2, "loop_trim": 2, "loop_cycles": 2,
               "loop_open": 2}
BLOCKS_NICE = 10

# block measurements in the order they print
BLOCK_STEPS = ["bias", "pumps", "cp3", "vco", "spur", "band_hold", "jitter"]
# Steps of a stage run side by side, sharing the bench's ngspice slots; each
# takes only the results of earlier stages. The oscillator's runs take the
# filter's mid level from the pumps, and the pumps and CP3 run the filter's
# decks in one folder, so they are a stage apart. The model takes the bias,
# pumps, CP3 and oscillator, the jitter estimate the pumps and oscillator.
BLOCK_STAGES = [["bias", "pumps"], ["cp3", "vco"], ["spur", "band_hold", "jitter", "model"]]
# A mismatch sample measures where matching matters: the bias, CP1 and CP2
# with their ratio, the CP3 DAC and the reference spur (the specification's
# mismatch rows), and the tuning table, because the model behind the
# mismatch rows and the spur's gain need it.
MISMATCH_STEPS = ["bias", "pumps", "cp3", "vco", "spur"]
# The divider and the output buffer form a bench of their own, so that a
# fault on a row of the blocks bench does not run them again.
CLOCK_STEPS = ["mmd", "outbuf"]


def emit(name, value, run):
    """One figure for signoff, and the run that made it on its own line."""
    print(f"{name} = {value:.6g}")
    print(f"  made by: {run}")
    sys.stdout.flush()


def emit_all(found):
    for name, (value, run) in found.get("figures", {}).items():
        emit(name, value, run)


def measure_step(module, ctx, results):
    """A step's measure, given the results so far where it takes them."""
    if len(inspect.signature(module.measure).parameters) > 1:
        return module.measure(ctx, results)
    return module.measure(ctx)


def block_measure(step):
    if step == "model":
        from sscg import model_step
        return model_step.measure
    module = importlib.import_module(f"sscg.{step}")
    return lambda ctx, known: measure_step(module, ctx, known)


def run_blocks(ctx, only=None):
    from concurrent.futures import ThreadPoolExecutor

    results = {}
    steps = BLOCK_STEPS
    if ctx.seed:
        steps = MISMATCH_STEPS
        print(f"mismatch sample {ctx.seed}: runs {', '.join(steps)} only; "
              f"{', '.join(s for s in BLOCK_STEPS if s not in steps)} are not run")
    steps = [step for step in steps + ["model"] if not only or step in only]
    with ThreadPoolExecutor(max_workers=max(len(stage) for stage in BLOCK_STAGES)) as pool:
        for stage in BLOCK_STAGES:
            known = dict(results)
            futures = {step: pool.submit(block_measure(step), ctx, known)
                       for step in stage if step in steps}
            results.update({step: future.result() for step, future in futures.items()})
    for step in steps:
        emit_all(results[step])
    return results


def run_cold_start(ctx, only=None):
    """The block runs that the model is fitted to, then the model's cold start
    at every N."""
    from concurrent.futures import ThreadPoolExecutor

    from sscg import model_step

    # the blocks bench's stages, cut to the steps that the model takes
    stages = [[step for step in stage if step in model_step.MODEL_BLOCKS] for stage in BLOCK_STAGES]
    stages = [stage for stage in stages if stage]
    results = {}
    with ThreadPoolExecutor(max_workers=max(len(stage) for stage in stages)) as pool:
        for stage in stages:
            known = dict(results)
            futures = {step: pool.submit(block_measure(step), ctx, known) for step in stage}
            results.update({step: future.result() for step, future in futures.items()})
    print(f"cold_start bench: block runs of {', '.join(model_step.MODEL_BLOCKS)} only, "
          f"then the model at N = {model_step.N_RANGE.start} to {model_step.N_RANGE.stop - 1}")
    found = model_step.cold_start_measure(ctx, results)
    emit_all(found)
    return found


def run_clockpath(ctx, only=None):
    """The divider at every ratio above the tuning table's top, and the
    output buffer with its gate, side by side."""
    from concurrent.futures import ThreadPoolExecutor

    from sscg import mmd, outbuf, vco

    def divider():
        return mmd.measure(ctx, {"vco": vco.measure_top(ctx)})

    steps = [step for step in CLOCK_STEPS if not only or step in only]
    work = {"mmd": divider, "outbuf": lambda: outbuf.measure(ctx)}
    with ThreadPoolExecutor(max_workers=len(steps) or 1) as pool:
        futures = {step: pool.submit(work[step]) for step in steps}
        results = {step: future.result() for step, future in futures.items()}
    for step in steps:
        emit_all(results[step])
    return results


def run_tuning(ctx, only=None):
    """The drawn oscillator's whole tuning table. Its configuration lists the
    oscillator alone, so the bias block that feeds it comes from its schematic."""
    from sscg import vco

    ctx.extra.append(spice.CIRCUITS / "bias.spice")
    figures, _ = vco.table_figures(ctx)
    emit_all({"figures": figures})


def loop_step(name):
    """A block step's measure as the loop bench runs it: the oscillator's
    table only as far as the band that the loop is fitted to."""
    if name == "vco":
        from sscg import vco
        return vco.measure_near
    return lambda ctx, known: measure_step(importlib.import_module(f"sscg.{name}"), ctx, known)


def run_loop(ctx):
    """The block runs that the loop is fitted to, then the loop runs.

    The divider's and output buffer's runs belong to the blocks bench; the
    loop's fitted divider takes nothing from them. The block steps run side
    by side, sharing the bench's ngspice slots, and print their figures in the
    usual order once all have finished.
    """
    from concurrent.futures import ThreadPoolExecutor

    from sscg import loop

    began = time.monotonic()
    steps = ["bias", "pumps", "cp3", "vco"]
    # The oscillator's runs take the filter's mid level from the pumps, and
    # pumps and cp3 run the filter's decks in one folder, so the pumps go
    # first beside the bias block, then CP3 beside the oscillator.
    stages = [["bias", "pumps"], ["cp3", "vco"]]
    blocks = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for stage in stages:
            known = dict(blocks)
            futures = {name: pool.submit(loop_step(name), ctx, known) for name in stage}
            blocks.update({name: future.result() for name, future in futures.items()})
    for step in steps:
        for name, (value, run) in blocks[step].get("figures", {}).items():
            emit(name, value, run)
    print(f"loop bench: tuning table of bands 0 to {blocks['vco']['data']['bands_run'] - 1} only, "
          f"up to the band groups that pass 600 MHz; the blocks bench runs every band")
    found = loop.measure(ctx, blocks)
    for name, (value, run) in found["figures"].items():
        emit(name, value, run)
    emit("loop_bench_cpu_s", sum(ctx.cpu.values()),
         "loop bench (CPU time of all its ngspice runs, blocks included)")
    emit("loop_bench_wall_s", time.monotonic() - began, "loop bench (wall time)")
    return found


POWER_BLOCKS = ["pfd", "cp12", "cp3", "lf", "vco", "mmd", "bias", "outbuf"]


def run_power(ctx, only=None):
    """Each analog block's power in lock at 600 MHz, from one transistor run of
    the loop with a supply source per block, after the block runs and trims
    that place it."""
    from concurrent.futures import ThreadPoolExecutor

    from sscg import loop

    blocks = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for stage in (["bias", "pumps"], ["cp3", "vco"]):
            known = dict(blocks)
            futures = {name: pool.submit(loop_step(name), ctx, known) for name in stage}
            blocks.update({name: future.result() for name, future in futures.items()})
    found = loop.power_by_block(ctx, blocks)

    missing = [name for name in POWER_BLOCKS if name not in found["power_mw"]]
    if missing:
        raise SimulationError(f"loop_power: no supply of its own for {', '.join(missing)}")
    run = loop.POWER_RUN.format(views=spice.views(ctx), cycles=loop.POWER_CYCLES,
                                mhz=found["frequency"] / 1e6)
    for name in POWER_BLOCKS:
        emit(f"power_{name}_uw", found["power_mw"][name] * 1e3, run)
    total = sum(found["power_mw"].values())
    emit("power_sum_uw", total * 1e3, run + ", sum of the blocks")
    emit("power_total_uw", found["total_mw"] * 1e3, run + ", the deck's whole supply, kit drivers included")
    emit("power_frequency_mhz", found["frequency"] / 1e6, run + ", 24 x the divided clock over the window")
    emit("power_phase_error_ps", found["phase_error"] * 1e12, run + ", largest over the window")
    return found


def run_periods(ctx):
    """The loop's block runs, then the fitted loop over whole spread periods."""
    from concurrent.futures import ThreadPoolExecutor

    from sscg import loop

    began = time.monotonic()
    blocks = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for stage in [["bias", "pumps"], ["cp3", "vco"]]:
            known = dict(blocks)
            futures = {name: pool.submit(loop_step(name), ctx, known) for name in stage}
            blocks.update({name: future.result() for name, future in futures.items()})
    for step in ["bias", "pumps", "cp3", "vco"]:
        emit_all(blocks[step])
    found = loop.periods(ctx, blocks)
    emit_all(found)
    emit("periods_bench_cpu_s", sum(ctx.cpu.values()),
         "periods bench (CPU time of all its ngspice runs, blocks included)")
    emit("periods_bench_wall_s", time.monotonic() - began, "periods bench (wall time)")
    return found


def main():
    parser = argparse.ArgumentParser(description="point-spread block and loop benches")
    parser.add_argument("bench", choices=["blocks", "clockpath", "cold_start", "loop", "periods",
                                          "power", "tuning"])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--only", nargs="*", help="block steps to run (outside signoff)")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ and not args.corner:
        ctx = Context.from_signoff()
    else:
        corner = args.corner or "tt_1v20_27C"
        ctx = Context.standalone(corner, args.dir or f"build/dev/{args.bench}_{corner}")
    print(f"bench {args.bench} at {ctx.corner}, runs in {ctx.workdir}")

    try:
        if args.bench == "loop":
            # The spreading and settling runs' segments follow one another, so
            # they keep a slot each beside the two transistor runs.
            if "SSCG_NGSPICE_SLOTS" not in os.environ:
                spice.RUN_SLOTS = threading.BoundedSemaphore(LOOP_SLOTS)
            spice.NICE = dict(LOOP_NICE)
            run_loop(ctx)
        elif args.bench == "periods":
            run_periods(ctx)
        else:
            os.nice(BLOCKS_NICE)
            bench = {"blocks": run_blocks, "clockpath": run_clockpath, "cold_start": run_cold_start,
                     "tuning": run_tuning, "power": run_power}
            bench[args.bench](ctx, args.only)
    except SimulationError as exc:
        print(f"simulation failed: {exc}", file=sys.stderr)
        return 1
    except Exception:
        traceback.print_exc()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
