#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py: block benches at the corner crossings
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

CONFIG = ROOT / "signoff" / "sscg.toml"
LIMITS = ROOT / "signoff" / "sscg.limits.toml"
RESULTS = ROOT / "doc" / "results" / "crossings.txt"
BUILD = ROOT / "build" / "crossings"
BENCHES = ("blocks", "clockpath")

# Temperature and supply crossings run under signoff at a locked corner with
# --at. The passives of a corner come from its locked definition, which --at
# cannot change, so the two passive crossings run the same driver outside
# signoff on a header of their own.
CROSSINGS = [
    dict(name="ss_m40C", what="ss process, wcs passives, 1.14 V, -40 C",
         corner="ss_1v14_125C", at=["temp=-40"]),
    dict(name="ff_125C_1v14", what="ff process, bcs passives, 1.14 V, 125 C",
         corner="ff_1v26_m40C", at=["temp=125", "vdd=1.14"]),
    dict(name="tt_wcs", what="tt process, wcs passives, 1.20 V, 27 C",
         standalone=dict(process="tt", vdd=1.20, temp=27, res="wcs", cap="wcs")),
    dict(name="tt_bcs", what="tt process, bcs passives, 1.20 V, 27 C",
         standalone=dict(process="tt", vdd=1.20, temp=27, res="bcs", cap="bcs")),
]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")
MADE_BY = re.compile(r"^\s+made by: (.+)$")


# ----------------------------------------------------------------------------
# Reading a bench's output
# ----------------------------------------------------------------------------
def figures_of(log):
    """Figures printed as 'name = value', each a list of (value, run) in the order printed.

    The run is the 'made by' line that follows a figure. A name printed twice
    keeps both values, because every value printed under a name is judged.
    """
    figures = {}
    last = None
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            last = [float(match.group(2)), ""]
            figures.setdefault(match.group(1), []).append(last)
            continue
        made = MADE_BY.match(line)
        if made and last is not None:
            last[1] = made.group(1)
        last = None
    return {name: [tuple(entry) for entry in entries] for name, entries in figures.items()}


def block_rows(paths=(LIMITS, CONFIG)):
    """(name, figure, min, max, corners) of every row that judges a block bench's figure."""
    rows = []
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench in BENCHES and not row.get("stretch") and not row.get("samples"):
                rows.append((row["name"], figure, row.get("min"), row.get("max"), row.get("corners")))
    if not rows:
        raise RuntimeError("no row judges a block bench's figure")
    return rows


def bound_lines(figures, rows):
    lines = []
    for name, figure, low, high, corners in rows:
        only = f"   (row held at {', '.join(corners)} only)" if corners else ""
        if figure not in figures:
            lines.append(f"  {name:26s} {figure:26s} {'not printed':>12s}{only}")
            continue
        values = [value for value, _ in figures[figure]]
        outside = any(value != value or (low is not None and value < low)
                      or (high is not None and value > high) for value in values)
        shown = " and ".join(f"{value:.6g}" for value in values)
        span = f"{'' if low is None else low} to {'' if high is None else high}"
        lines.append(f"  {name:26s} {figure:26s} {shown:>12s}   bound {span:14s}"
                     f"{' OUTSIDE' if outside else ''}{only}")
    return lines


# ----------------------------------------------------------------------------
# One crossing, each in a process of its own
# ----------------------------------------------------------------------------
def run_child(command, folder):
    """Run command with its output in folder; (exit code, output, errors, CPU s, wall s)."""
    folder.mkdir(parents=True, exist_ok=True)
    out_path, err_path = folder / "crossing.log", folder / "crossing.err"
    began = time.monotonic()
    with out_path.open("w") as out, err_path.open("w") as err:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=err)
        # wait4 gives this child's CPU time with that of the ngspice runs it waited for
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - began
    return (process.returncode, out_path.read_text(), err_path.read_text(),
            usage.ru_utime + usage.ru_stime, wall)


def last_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    failed = [line for line in lines if "failed" in line or "Error" in line]
    return (failed or lines or ["no output"])[-1][:300]


def under_signoff(crossing):
    # signoff wants a folder of its own, so the logs of this script sit beside it
    folder = BUILD / crossing["name"]
    out = (folder / "sim").relative_to(ROOT)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *BENCHES,
               "--corner", crossing["corner"], "--samples", "0", "--out", str(out)]
    for setting in crossing["at"]:
        command += ["--at", setting]
    code, out, err, cpu, wall = run_child(command, folder)
    result = dict(command=" ".join(command), cpu=cpu, wall=wall, figures={}, error=None,
                  signoff=[line for line in (out + err).splitlines()
                           if line.startswith(("row ",) + tuple(f"{b} " for b in BENCHES))])
    logs = [sorted(folder.glob(f"sim/spec/{bench}/*/command.log")) for bench in BENCHES]
    if any(len(found) != 1 for found in logs):
        result["error"] = (f"expected one command log a bench under {folder}, found "
                           f"{', '.join(str(len(found)) for found in logs)}; "
                           f"signoff exited {code}: {last_error(out + err)}")
        return result
    result["figures"] = figures_of("\n".join(found[0].read_text() for found in logs))
    stopped = [line for line in result["signoff"] if "exited with" in line]
    if stopped:
        result["error"] = stopped[0].split(": ", 1)[-1]
    elif not result["signoff"] and code != 0:
        result["error"] = f"signoff exited {code}: {last_error(out + err)}"
    return result


def standalone(crossing):
    folder = BUILD / crossing["name"]
    command = [sys.executable, str(Path(__file__).resolve()), "--standalone", crossing["name"],
               "--dir", str(folder)]
    code, out, err, cpu, wall = run_child(command, folder)
    result = dict(command=f"benches/sscg_bench.py blocks and clockpath on the header in "
                          f"{folder.relative_to(ROOT)}",
                  cpu=cpu, wall=wall, figures=figures_of(out), error=None, signoff=[])
    if code != 0:
        result["error"] = f"exited {code}: {last_error(err)}"
    return result


def run(crossing):
    try:
        if "standalone" in crossing:
            return crossing, standalone(crossing)
        return crossing, under_signoff(crossing)
    except Exception as exc:  # recorded as a failed crossing, never dropped
        return crossing, dict(command="", cpu=0.0, wall=0.0, figures={}, signoff=[],
                              error=f"{type(exc).__name__}: {exc}")


def standalone_child(name, folder):
    """The block benches at one passive crossing, in this process alone."""
    import sscg_bench
    from sscg import spice

    crossing = next(c for c in CROSSINGS if c["name"] == name and "standalone" in c)
    corner = f"tt_1v20_27C_{crossing['standalone']['res']}"
    spice.CORNERS[corner] = crossing["standalone"]
    ctx = spice.Context.standalone(corner, folder)
    print(f"benches blocks and clockpath at {corner}, runs in {ctx.workdir}", flush=True)
    try:
        sscg_bench.run_blocks(ctx)
        sscg_bench.run_clockpath(ctx)
    except Exception:
        traceback.print_exc()
        return 1
    return 0


# ----------------------------------------------------------------------------
# Result file
# ----------------------------------------------------------------------------
def report(outcomes, rows):
    lines = ["# generated by benches/crossings.py; do not edit",
             "# block benches, every block on its schematic, at the crossings of the",
             "# specification's ranges; figures as printed by the bench"]
    for crossing, result in outcomes:
        lines += ["", f"## {crossing['name']}: {crossing['what']}",
                  f"  run: {result['command']}",
                  f"  time: {result['cpu'] / 60:.1f} CPU minutes, {result['wall'] / 60:.1f} minutes wall"]
        if result["error"]:
            lines.append(f"  run failed: {result['error']}")
        if result["signoff"]:
            lines.append("  signoff sim printed:")
            lines += [f"    {line}" for line in result["signoff"]]
        lines.append("  rows on block bench figures:")
        lines += bound_lines(result["figures"], rows)
        lines.append("  every figure printed:")
        width = max((len(name) for name in result["figures"]), default=0)
        lines += [f"    {name:{width}s} = {value:<12.6g} {run}"
                  for name, entries in result["figures"].items() for value, run in entries]
    return lines


def main():
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("--only", nargs="*", choices=[c["name"] for c in CROSSINGS])
    parser.add_argument("--parallel", type=int, default=2, help="crossings run side by side")
    parser.add_argument("--standalone", help=argparse.SUPPRESS)
    parser.add_argument("--dir", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.standalone:
        return standalone_child(args.standalone, args.dir)
    if args.parallel < 1:
        parser.error("--parallel must be 1 or more")

    rows = block_rows()
    chosen = [c for c in CROSSINGS if not args.only or c["name"] in args.only]
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.parallel) as pool:
        outcomes = list(pool.map(run, chosen))

    # a partial run must not replace the record of all four
    lines = report(outcomes, rows)
    target = BUILD / "crossings.txt" if args.only else RESULTS
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if any(result["error"] for _, result in outcomes) else 0


if __name__ == "__main__":
    sys.exit(main())
