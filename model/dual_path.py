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
from scipy.linalg import expm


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
    def _segment_matrix(self, i_vc, i_vx, f_start, vc_start):
        """State [vc, vx, phase, 1]; phase in oscillator cycles."""
        matrix = np.zeros((4, 4))
        matrix[0, 0] = -1 / (self.r1 * self.c2)
        matrix[0, 1] = 1 / (self.r1 * self.c2)
        matrix[0, 3] = i_vc / self.c2
        matrix[1, 0] = 1 / (self.r1 * self.c1)
        matrix[1, 1] = -1 / (self.r1 * self.c1)
        matrix[1, 3] = i_vx / self.c1
        matrix[2, 0] = self.kvco
        matrix[2, 3] = f_start - self.kvco * vc_start
        return matrix

    def transient(self, offset, cycles, f_offset=0.0, reset=0.0, vc_start=0.0, samples_before=1e-9):
        """Phase error and vc of the linear loop started with fdiv lagging ref by OFFSET.

        A negative OFFSET starts with fdiv leading. The oscillator runs at
        ratio x f_ref + f_offset at vc_start. Each cycle the earlier edge turns
        its pump on, the later edge turns the other on, and both stay on for
        RESET after it, as in a tri-state detector. Returns the phase error
        (fdiv minus ref, s) at every reference edge and vc sampled
        SAMPLES_BEFORE ahead of every reference edge.
        """
        period = 1 / self.f_ref
        if abs(offset) >= period / 2 - reset - samples_before:
            raise ValueError("the start offset must lie well inside half a reference period")
        f_start = self.ratio * self.f_ref + f_offset
        up = (self.ip1_up, -self.ip2_up)
        down = (-self.ip1_dn, self.ip2_dn)
        both = (self.ip1_up - self.ip1_dn, self.ip2_dn - self.ip2_up)
        idle = (0.0, 0.0)

        def advance(state, duration, currents):
            if duration == 0:
                return state
            matrix = self._segment_matrix(currents[0], currents[1], f_start, vc_start)
            return expm(matrix * duration) @ state

        def time_to_phase(state, target, currents, horizon):
            """Time until the phase reaches target, or None beyond horizon."""
            if horizon <= 0 or advance(state, horizon, currents)[2] < target:
                return None
            low, high = 0.0, horizon
            for _ in range(80):
                mid = 0.5 * (low + high)
                if advance(state, mid, currents)[2] < target:
                    low = mid
                else:
                    high = mid
            return 0.5 * (low + high)

        # start half a period early; fdiv edge k is due when the phase reaches k x ratio
        time = -period / 2
        state = np.array([vc_start, vc_start, (time - offset) * f_start, 1.0])
        errors, vc_samples = [], []
        for k in range(cycles + 1):
            t_ref = k * period
            target = k * self.ratio
            sample_at = t_ref - samples_before
            lead = time_to_phase(state, target, idle, t_ref - time)
            if lead is None:
                # fdiv lags: coast to ref, then up until fdiv
                vc_samples.append(advance(state, sample_at - time, idle)[0])
                state = advance(state, t_ref - time, idle)
                wait = time_to_phase(state, target, up, period / 2)
                if wait is None:
                    raise ValueError(f"no fdiv edge within half a period after reference edge {k}")
                state = advance(state, wait, up)
                time = t_ref + wait
                errors.append(wait)
            else:
                # fdiv leads: coast to fdiv, then down until ref
                t_div = time + lead
                state = advance(state, lead, idle)
                if sample_at < t_div:
                    vc_samples.append(advance(state, sample_at - t_div, idle)[0])
                else:
                    vc_samples.append(advance(state, sample_at - t_div, down)[0])
                state = advance(state, t_ref - t_div, down)
                time = t_ref
                errors.append(t_div - t_ref)
            state = advance(state, reset, both)
            time += reset
        return np.array(errors), np.array(vc_samples)
