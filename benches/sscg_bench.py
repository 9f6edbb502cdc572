#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sscg_bench.py: block and loop benches of point-spread
# ----------------------------------------------------------------------------
import argparse
import importlib
import os
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sscg.spice import Context, SimulationError  # noqa: E402

# block measurements in the order they run
BLOCK_STEPS = ["bias", "pumps", "cp3", "vco", "mmd", "outbuf"]
# A mismatch sample measures where matching matters: the bias, CP1 and CP2
# with their ratio, and the CP3 DAC (the specification's mismatch rows).
MISMATCH_STEPS = ["bias", "pumps", "cp3"]


def emit(name, value, run):
    """One figure for signoff, and the run that made it on its own line."""
    print(f"{name} = {value:.6g}")
    print(f"  made by: {run}")
    sys.stdout.flush()


def run_blocks(ctx, only=None):
    results = {}
    steps = BLOCK_STEPS
    if ctx.seed:
        steps = MISMATCH_STEPS
        print(f"mismatch sample {ctx.seed}: runs {', '.join(steps)} only; "
              f"{', '.join(s for s in BLOCK_STEPS if s not in steps)} are not run")
    for step in steps:
        if only and step not in only:
            continue
        module = importlib.import_module(f"sscg.{step}")
        found = module.measure(ctx)
        results[step] = found
        for name, (value, run) in found.get("figures", {}).items():
            emit(name, value, run)
    return results


def run_step(ctx, step, results):
    module = importlib.import_module(f"sscg.{step}")
    found = module.measure(ctx)
    results[step] = found
    for name, (value, run) in found.get("figures", {}).items():
        emit(name, value, run)


def run_loop(ctx):
    """The block runs that the loop is fitted to, then the loop runs.

    The divider's ratio sweep and the output buffer's load run belong to the
    blocks bench; the loop needs only the divider's delay and pulse width.
    """
    from sscg import loop, mmd
    blocks = {}
    for step in ["bias", "pumps", "cp3", "vco"]:
        run_step(ctx, step, blocks)
    delay, _, pulse = mmd.power(ctx)
    blocks["mmd_timing"] = {"data": {"delay": delay, "pulse": pulse}}
    found = loop.measure(ctx, blocks)
    for name, (value, run) in found["figures"].items():
        emit(name, value, run)
    return found


def main():
    parser = argparse.ArgumentParser(description="point-spread block and loop benches")
    parser.add_argument("bench", choices=["blocks", "loop"])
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
            run_loop(ctx)
        else:
            run_blocks(ctx, args.only)
    except SimulationError as exc:
        print(f"simulation failed: {exc}", file=sys.stderr)
        return 1
    except Exception:
        traceback.print_exc()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
