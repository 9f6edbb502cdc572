# ----------------------------------------------------------------------------
# dual_path.py: linear dual-path charge-pump loop
# ----------------------------------------------------------------------------
"""Charge-pump loop with the dual-path filter of the two-point-modulation SSCG.

C2 sits on vc, R1 joins vc to vx, C1 sits on vx. CP1 drives vc, CP2 drives vx
with the opposite sign and K1 of the current, CP3 drives vx. The filter's
impedance seen by CP1 is

    F(s) = R1 C1/(C1 + C2) (s + (1 - K1)/(R1 C1)) / (s (1 + s R1 C1 C2/(C1 + C2)))

(Kao and Hsieh, "A Low-Power and High-Precision Spread Spectrum Clock Generator
for Serial Advanced Technology Attachment Applications Using Two-Point
Modulation", section II-D, equation (16)).
"""
from dataclasses import dataclass

import numpy as np

from .cycle_loop import CycleLoop
from .oscillator import LinearOscillator


@dataclass
class Loop:
    ip1_up: float          # A, CP1 into vc while up
    ip1_dn: float          # A, CP1 out of vc while dn
    ip2_up: float          # A, CP2 out of vx while up
    ip2_dn: float          # A, CP2 into vx while dn
    r1: float              # ohm
    c1: float              # F
    c2: float              # F
    kvco: float            # Hz/V at the operating point
    ratio: float           # division ratio
    f_ref: float = 25e6    # Hz

    # ------------------------------------------------------------------------
    # Small signal
    # ------------------------------------------------------------------------
    @property
    def ip1(self):
        return 0.5 * (self.ip1_up + self.ip1_dn)

    @property
    def k1(self):
        return 0.5 * (self.ip2_up + self.ip2_dn) / self.ip1

    def filter_impedance(self, s):
        c_sum = self.c1 + self.c2
        c_series = self.c1 * self.c2 / c_sum
        zero = (1 - self.k1) / (self.r1 * self.c1)
        return self.r1 * self.c1 / c_sum * (s + zero) / (s * (1 + s * self.r1 * c_series))

    def open_loop(self, f):
        """Loop gain at frequency f (Hz): PFD and pumps, filter, VCO, divider."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.ip1 / (2 * np.pi) * self.filter_impedance(s) * 2 * np.pi * self.kvco / (self.ratio * s)

    def crossover(self):
        f = np.logspace(3, 7, 4001)
        magnitude = np.abs(self.open_loop(f))
        index = np.argmax(magnitude < 1)
        if magnitude[0] < 1 or index == 0:
            raise ValueError("loop gain never crosses unity between 1 kHz and 10 MHz")
        # log interpolation across the crossing
        f0, f1 = f[index - 1], f[index]
        m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
        return float(np.exp(np.log(f0) + (0 - m0) / (m1 - m0) * (np.log(f1) - np.log(f0))))

    def phase_margin(self):
        fc = self.crossover()
        return float(180 + np.degrees(np.angle(self.open_loop(fc))))

    # ------------------------------------------------------------------------
    # Cycle by cycle, from a phase offset
    # ------------------------------------------------------------------------
    def transient(self, offset, cycles, f_offset=0.0, reset=0.0, vc_start=0.0, samples_before=1e-9):
        """Phase error and vc of the linear loop started with fdiv lagging ref by OFFSET.

        A negative OFFSET starts with fdiv leading. The oscillator runs at
        ratio x f_ref + f_offset at vc_start and its gain is kvco. Each cycle
        the earlier edge turns its pump on, the later edge turns the other on,
        and both stay on for RESET after it, as in a tri-state detector.
        Returns the phase error (fdiv minus ref, s) at every reference edge
        and vc sampled SAMPLES_BEFORE ahead of every reference edge. The loop
        is the cycle model of model.cycle_loop on a linear oscillator.
        """
        period = 1 / self.f_ref
        if abs(offset) >= period / 2 - reset - samples_before:
            raise ValueError("the start offset must lie well inside half a reference period")
        f_start = self.ratio * self.f_ref + f_offset
        oscillator = LinearOscillator(f_start, self.kvco, vc_start)

        # start half a period early with the detector clear; fdiv edge 0 comes at OFFSET
        start = -period / 2
        loop = CycleLoop(oscillator, r1=self.r1, c1=self.c1, c2=self.c2,
                         ip1_up=self.ip1_up, ip1_dn=self.ip1_dn,
                         ip2_up=self.ip2_up, ip2_dn=self.ip2_dn, reset=reset,
                         f_ref=self.f_ref, vc=vc_start, remaining=(offset - start) * f_start,
                         time=start)
        edges, _, probed = loop.run(0.0, self.ratio, probes=[-samples_before])
        edges, vc_samples = list(edges), [probed[0]]
        for k in range(cycles + 1):
            cycle = loop.step(self.ratio, probes=[period - samples_before])
            edges.extend(cycle.edges)
            if k < cycles:
                vc_samples.append(cycle.probes[0])
        if len(edges) < cycles + 1:
            raise ValueError(f"only {len(edges)} fdiv edges in {cycles + 1} reference cycles")
        errors = np.array(edges[:cycles + 1]) - period * np.arange(cycles + 1)
        if np.any(np.abs(errors) >= period / 2):
            slip = int(np.argmax(np.abs(errors) >= period / 2))
            raise ValueError(f"no fdiv edge within half a period of reference edge {slip}")
        return errors, np.array(vc_samples)

    # ------------------------------------------------------------------------
    # Cycle by cycle, with both modulation paths
    # ------------------------------------------------------------------------
    def modulated(self, ratios, cp3=None, reset=0.0, vc_start=0.0):
        """Phase error of the linear loop started in lock while the divider
        and CP3 are modulated.

        RATIOS[k] is the divider's ratio for the divided period that starts
        at the fdiv edge of reference cycle k (the divider path), and CP3[k]
        CP3's current into vx over reference cycle k (A, positive up; none
        when omitted). The loop starts with both edges at time zero and the
        oscillator at ratio x f_ref at vc_start. Returns the phase error
        (fdiv minus ref, s) at reference edges 0 to len(RATIOS) - 1.
        """
        ratios = np.asarray(ratios, dtype=float)
        cp3 = np.zeros(ratios.size) if cp3 is None else np.asarray(cp3, dtype=float)
        if ratios.ndim != 1 or ratios.size == 0 or cp3.shape != ratios.shape:
            raise ValueError(f"{ratios.size} ratios for {cp3.size} CP3 currents")
        if not np.all(np.isfinite(ratios)) or not np.all(np.isfinite(cp3)):
            raise ValueError("ratios and CP3 currents must be finite")

        period = 1 / self.f_ref
        f_start = self.ratio * self.f_ref
        oscillator = LinearOscillator(f_start, self.kvco, vc_start)
        start = -period / 2
        loop = CycleLoop(oscillator, r1=self.r1, c1=self.c1, c2=self.c2,
                         ip1_up=self.ip1_up, ip1_dn=self.ip1_dn,
                         ip2_up=self.ip2_up, ip2_dn=self.ip2_dn, reset=reset,
                         f_ref=self.f_ref, vc=vc_start, remaining=-start * f_start, time=start)

        # each fdiv edge loads the ratio of the period it starts; an edge
        # after the last reference cycle loads N
        loaded = iter(ratios)

        def next_ratio():
            return next(loaded, self.ratio)

        edges = list(loop.run(0.0, next_ratio)[0])
        for current in cp3:
            edges.extend(loop.step(next_ratio, cp3=current).edges)
        if len(edges) < ratios.size:
            raise ValueError(f"only {len(edges)} fdiv edges in {ratios.size} reference cycles")
        errors = np.array(edges[:ratios.size]) - period * np.arange(ratios.size)
        if np.any(np.abs(errors) >= period / 2):
            slip = int(np.argmax(np.abs(errors) >= period / 2))
            raise ValueError(f"no fdiv edge within half a period of reference edge {slip}")
        return errors
