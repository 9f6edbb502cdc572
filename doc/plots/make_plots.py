#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots.py: datasheet plots from a loop bench run folder
# ----------------------------------------------------------------------------
"""Usage: make_plots.py RUN_FOLDER [OUT_FOLDER]

RUN_FOLDER is the folder of one loop bench run (signoff's spec/loop/CORNER or
the --dir of sscg_bench.py). The PNG files name that folder in their titles.
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

from sscg import measure, vco  # noqa: E402
from sscg.spice import read_wrdata  # noqa: E402


def tuning_curves(run, out, vdd):
    plt.figure(figsize=(5, 3.6))
    for code in range(vco.BANDS):
        folder = run / f"vco_tuning_{next(k for k, chunk in enumerate(vco.CHUNKS) if code in chunk)}"
        row, _ = vco.read_band(folder / f"vco_band_{code}", vdd)
        plt.plot(vco.VC, np.array(row) / 1e6, color="tab:blue", lw=0.8)
    plt.axhline(600, color="gray", lw=0.6, ls="--")
    plt.axhline(298.5, color="gray", lw=0.6, ls="--")
    plt.xlabel("vc (V)")
    plt.ylabel("frequency (MHz)")
    plt.title(f"Tuning curves, 32 bands (schematic, fed by the bias block)\n{run.name}", fontsize=8)
    plt.tight_layout()
    plt.savefig(out / "tuning_curves.png", dpi=110)
    plt.close()


def lock_transient(run, out, vdd):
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
    axes[0].set_title(f"Settling from a 2 ns step (schematic, fitted oscillator)\n{run.name}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "lock_transient.png", dpi=110)
    plt.close(fig)


def spread_profile(run, out, vdd, vc0, slope, curve):
    wave = read_wrdata(run / "loop_spread" / "settle.dat")
    t = wave["time"]
    ref = measure.edge_times(t, wave["v(ref)"], vdd / 2)
    dv = wave["v(vc)"] - vc0
    mid, f = measure.cycle_average(t, 600e6 + slope * dv + curve * dv * dv, ref)
    plt.figure(figsize=(5, 3.2))
    plt.plot(mid * 1e6, (f / 600e6 - 1) * 100, lw=0.8)
    plt.xlabel("time (us)")
    plt.ylabel("deviation from N x fref (%)")
    plt.title(f"Frequency profile, both paths on (schematic, fitted oscillator)\n{run.name}", fontsize=8)
    plt.tight_layout()
    plt.savefig(out / "spread_profile.png", dpi=110)
    plt.close()


def ten_cycles(run, out, vdd):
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
    axes[0].set_title(f"Ten cycles at 600 MHz from a 1 ns start (schematic, all transistors)\n{run.name}",
                      fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "ten_cycles.png", dpi=110)
    plt.close(fig)


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    run = Path(sys.argv[1]).resolve()
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots"
    if not (run / "vco_tuning_0").is_dir():
        raise SystemExit(f"{run} holds no vco_tuning run")
    header = (run / "header.spice").read_text()
    vdd = float(header.split(".param vdd=")[1].split()[0])
    tuning_curves(run, out, vdd)
    lock_transient(run, out, vdd)
    deck = (run / "loop_spread" / "loop_spread.spice").read_text()
    number = r"([-+0-9.eE]+)"
    found = re.search(rf"\({number} \+ {number} \* \(v\(vc\) - {number}\) \+ {number} \*", deck)
    if not found:
        raise SystemExit("no fitted oscillator in the spreading deck")
    _, f1, vc0, f2 = (float(x) for x in found.groups())
    spread_profile(run, out, vdd, vc0, f1, f2)
    ten_cycles(run, out, vdd)


if __name__ == "__main__":
    main()
