#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_phase_noise.py: phase noise by source from a blocks run
# ----------------------------------------------------------------------------
"""Usage: plot_phase_noise.py RUN_FOLDER [OUT_FOLDER]

RUN_FOLDER is the folder of one blocks bench run at the typical corner
(signoff's spec/blocks/tt_1v20_27C or the --dir of sscg_bench.py), whose
jitter step wrote vco_noise/phase_noise.npz. Writes phase_noise.png, which
names this script and the run folder.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [("vco_bias", "oscillator bias", "tab:red"),
           ("vco_white", "ring, white", "tab:blue"),
           ("vco_flicker", "ring, flicker", "tab:green"),
           ("r1", "R1", "tab:purple"),
           ("pumps", "pumps (estimate); R1 and pumps", "tab:brown")]


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    run = Path(sys.argv[1]).resolve()
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots"
    path = run / "vco_noise" / "phase_noise.npz"
    if not path.exists():
        raise SystemExit(f"{path} is missing: run the blocks bench's jitter step first")
    data = np.load(path)
    f = data["f"]
    shown = f <= 300e6

    plt.figure(figsize=(5, 3.6))
    for key, label, colour in SOURCES:
        share = {"r1": None, "pumps": "loop"}.get(key, key)
        if share:
            label = f"{label}, {float(data[f'jitter_{share}']) * 1e12:.2f} ps"
        locked = data[f"locked_{key}"][shown] / 2
        plt.semilogx(f[shown], 10 * np.log10(locked), color=colour, lw=0.9, label=label)
        if f"free_{key}" in data:
            free = data[f"free_{key}"][shown] / 2
            plt.semilogx(f[shown], 10 * np.log10(free), color=colour, lw=0.6, ls="--")
    total = sum(data[f"locked_{key}"] for key, _, _ in SOURCES)[shown] / 2
    plt.semilogx(f[shown], 10 * np.log10(total), color="0.6", lw=3, zorder=1,
                 label=f"total in lock, {float(data['jitter_total']) * 1e12:.2f} ps rms period jitter")
    plt.ylim(-200, -20)
    plt.xlabel("offset (Hz)")
    plt.ylabel("L(f) (dBc/Hz)")
    plt.legend(fontsize=6, loc="lower left")
    plt.title(f"Phase noise at 600 MHz by source, in lock (solid) and free-running (dashed)\n"
              f"estimate, extracted oscillator, loop at the {data['case']} of the spread; {run.name}",
              fontsize=7)
    plt.grid(True, which="major", lw=0.3)
    plt.tight_layout()
    plt.savefig(out / "phase_noise.png", dpi=110,
                metadata={"Software": "doc/plots/plot_phase_noise.py"})
    plt.close()


if __name__ == "__main__":
    main()
