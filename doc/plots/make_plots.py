#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots.py: datasheet plots from loop and blocks bench runs
# ----------------------------------------------------------------------------
"""Draw the datasheet's loop and tuning plots.

LOOP_RUN is the folder of one loop bench run and BLOCKS_RUN that of one blocks
bench run at the same corner (signoff's spec/BENCH/CORNER), because the loop
bench runs the tuning table only up to the band that it is fitted to. Every
title names its bench, corner and the commit given with --commit.
"""
import argparse
import re
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

from sscg import measure, vco  # noqa: E402
from sscg.spice import read_wrdata  # noqa: E402


# ----------------------------------------------------------------------------
# Run folders and titles
# ----------------------------------------------------------------------------
OSCILLATOR  = "oscillator extracted with merged fingers"
FITTED      = ("transistor PFD, pumps, CP3, bias and filter (schematic), "
               "oscillator and divider fitted to the block runs")
TITLE_SIZE  = 7
TITLE_WIDTH = 80


def run_name(run, runs, commit):
    """The line of a title that names the run: bench, corner, decks, commit."""
    return f"{run.parent.name} bench at {run.name}, {runs}, signoff sim on {commit}"


def title(axes, *lines):
    text = "\n".join(textwrap.fill(line, TITLE_WIDTH) for line in lines)
    axes.set_title(text, fontsize=TITLE_SIZE)


def check_folder(run, needed):
    missing = [name for name in needed if not (run / name).is_dir()]
    if missing:
        raise SystemExit(f"{run} holds no {', '.join(missing)} run")


def supply(run):
    header = run / "header.spice"
    if not header.is_file():
        raise SystemExit(f"{header} is missing")
    found = re.search(r"\.param vdd=([-+0-9.eE]+)", header.read_text())
    if not found:
        raise SystemExit(f"{header} sets no vdd")
    return float(found.group(1))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def tuning_curves(run, out, vdd, commit):
    plt.figure(figsize=(5, 3.6))
    for k, chunk in enumerate(vco.CHUNKS):
        for code in chunk:
            row, _ = vco.read_band(run / f"vco_tuning_{k}" / f"vco_band_{code}", vdd)
            plt.plot(vco.VC, np.array(row) / 1e6, color="tab:blue", lw=0.8)
    plt.axhline(600, color="gray", lw=0.6, ls="--")
    plt.axhline(298.5, color="gray", lw=0.6, ls="--")
    plt.xlabel("vc (V)")
    plt.ylabel("frequency (MHz)")
    title(plt.gca(), f"Tuning curves, 32 bands ({OSCILLATOR}, capacitance only, bias schematic)",
          run_name(run, "vco_tuning_0 to 2", commit))
    plt.tight_layout()
    plt.savefig(out / "tuning_curves.png", dpi=110)
    plt.close()


def lock_transient(run, out, vdd, commit):
    wave = read_wrdata(run / "loop_settle" / "settle.dat")
    t = wave["time"]
    ref = measure.edge_times(t, wave["v(ref)"], vdd / 2)
    div = measure.edge_times(t, wave["v(fdiv)"], vdd / 2)
    errors, times = measure.phase_error(ref, div)
    fig, axes = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    axes[0].plot(times * 1e6, errors * 1e12, lw=0.8)
    axes[0].set_ylabel("phase error (ps)")
    axes[1].plot(t * 1e6, wave["v(vc)"] * 1e3, lw=0.6)
    axes[1].set_ylabel("vc (mV)")
    axes[1].set_xlabel("time (us)")
    title(axes[0], f"Settling from a 2 ns step, spreading off ({FITTED})",
          run_name(run, "loop_settle", commit))
    fig.tight_layout()
    fig.savefig(out / "lock_transient.png", dpi=110)
    plt.close(fig)


def spread_profile(run, out, vdd, vc0, slope, curve, commit):
    wave = read_wrdata(run / "loop_spread" / "settle.dat")
    t = wave["time"]
    ref = measure.edge_times(t, wave["v(ref)"], vdd / 2)
    dv = wave["v(vc)"] - vc0
    mid, f = measure.cycle_average(t, 600e6 + slope * dv + curve * dv * dv, ref)
    plt.figure(figsize=(5, 3.2))
    plt.plot(mid * 1e6, (f / 600e6 - 1) * 100, lw=0.8)
    plt.xlabel("time (us)")
    plt.ylabel("deviation from N x fref (%)")
    title(plt.gca(), f"Frequency profile from vc through the fitted oscillator, both paths on ({FITTED})",
          run_name(run, "loop_spread", commit))
    plt.tight_layout()
    plt.savefig(out / "spread_profile.png", dpi=110)
    plt.close()


def ten_cycles(run, out, vdd, commit):
    """Phase error of the ten transistor cycles beside the same start with the pumps off."""
    deck = (run / "loop_cycles" / "loop_cycles.spice").read_text()
    found = re.search(r"^vcpen\s+\S+\s+0\s+pwl\(0 0 ([-+0-9.eE]+) ", deck, re.M)
    if not found:
        raise SystemExit("no pump start in the cycles deck")
    pump_start = float(found.group(1))
    fig, axes = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for name, label in (("loop_cycles", "pumps on"), ("loop_open", "pumps off")):
        wave = read_wrdata(run / name / f"{name}.dat")
        t = wave["time"]
        ref = measure.edge_times(t, wave["v(ref)"], vdd / 2)
        div = measure.edge_times(t, wave["v(fdiv)"], vdd / 2)
        errors, times = measure.phase_error(ref, div)
        kept = times > pump_start
        axes[0].plot(times[kept] * 1e9, errors[kept] * 1e12, "o-", ms=3, lw=0.8, label=label)
        axes[1].plot(t * 1e9, wave["v(xtop.vc)"] * 1e3, lw=0.6, label=label)
    axes[0].set_ylabel("fdiv lag (ps)")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("vc (mV)")
    axes[1].set_xlabel("time (ns)")
    title(axes[0], f"Ten cycles at 600 MHz from a 1 ns start, every block on transistors "
                   f"({OSCILLATOR}, the other blocks schematic)",
          run_name(run, "loop_cycles and loop_open", commit))
    fig.tight_layout()
    fig.savefig(out / "ten_cycles.png", dpi=110)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("loop_run", type=Path, help="loop bench run folder")
    parser.add_argument("blocks_run", type=Path, help="blocks bench run folder")
    parser.add_argument("--commit", required=True, help="commit that the runs were made on")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()
    loop_run, blocks_run = args.loop_run.resolve(), args.blocks_run.resolve()

    check_folder(blocks_run, [f"vco_tuning_{k}" for k in range(len(vco.CHUNKS))])
    check_folder(loop_run, ["loop_settle", "loop_spread", "loop_cycles", "loop_open"])
    vdd = supply(loop_run)
    if supply(blocks_run) != vdd:
        raise SystemExit(f"{loop_run} and {blocks_run} differ in supply")

    tuning_curves(blocks_run, args.out, vdd, args.commit)
    lock_transient(loop_run, args.out, vdd, args.commit)

    deck = (loop_run / "loop_spread" / "loop_spread.spice").read_text()
    number = r"([-+0-9.eE]+)"
    found = re.search(rf"\({number} \+ {number} \* \(v\(vc\) - {number}\) \+ {number} \*", deck)
    if not found:
        raise SystemExit("no fitted oscillator in the spreading deck")
    _, f1, vc0, f2 = (float(x) for x in found.groups())
    spread_profile(loop_run, args.out, vdd, vc0, f1, f2, args.commit)
    ten_cycles(loop_run, args.out, vdd, args.commit)


if __name__ == "__main__":
    main()
