# ----------------------------------------------------------------------------
# cycle_loop.py: the loop one reference cycle at a time
# ----------------------------------------------------------------------------
"""Charge-pump loop stepped one reference cycle at a time, with exact edges.

The filter is the dual-path filter of "A Low-Power and High-Precision Spread
Spectrum Clock Generator for Serial Advanced Technology Attachment
Applications Using Two-Point Modulation", section II-D (Fig. 7, equation
(16)): C2 on vc, R1 from vc to vx, C1 on vx. CP1 drives vc, CP2 drives vx
with the opposite sign and K1 of the current, and CP3 drives vx (equation
(14)). Between events every current is constant, so with Ct = C1 + C2 and
tau = R1 C1 C2 / Ct the filter is solved exactly:

    vm = (C1 vx + C2 vc) / Ct           dvm/dt = (i_vc + i_vx) / Ct
    d  = vc - vx                        dd/dt  = i_vc / C2 - i_vx / C1 - d / tau
    vc = vm + C1 d / Ct                 vx     = vm - C2 d / Ct

A forced level pulls both nodes through the force switches' conductances,
which makes the system a plain two-pole one, solved from its eigenvalues.

The oscillator's phase is the integral of f(band, vc(t)), and an fdiv edge
comes when the phase reaches the divider's count. The tri-state detector sets
up at the reference edge and dn at the fdiv edge; once both are set they
clear together after the reset overlap, and an edge that arrives while they
are being reset is lost.

A plant for a logic bench is made from block data and stepped once for each
reference edge, for example:

    loop = model.fit.Blocks.from_data(bias, pumps, cp3, vco).loop(vc=0.0, band=16, remaining=24)
    cycle = loop.step(ratio, band=band, pumps=cp_en, force="mid", cp3=0.0)
    count += cycle.edges.size
"""
import math
from dataclasses import dataclass, field

import numpy as np

GAUSS_NODES, GAUSS_WEIGHTS = (tuple(x) for x in np.polynomial.legendre.leggauss(8))
NEWTON_STEPS = 30
EDGE_TOLERANCE = 1e-18      # s
EDGE_MARGIN    = 1e-12      # s


@dataclass
class Cycle:
    """What one reference cycle did."""
    start: float            # reference edge that opened the cycle, s
    edges: np.ndarray       # fdiv edges inside the cycle, s
    vc: float               # control voltage at the cycle's end, V
    vx: float               # C1 voltage at the cycle's end, V
    advance: float          # oscillator cycles run during the cycle
    probes: np.ndarray = field(default_factory=lambda: np.zeros(0))  # vc at the asked times


@dataclass
class LoopState:
    time: float
    vc: float
    vx: float
    band: int
    remaining: float        # oscillator cycles left to the next fdiv edge
    up: bool
    dn: bool
    reset_end: float        # end of the detector's reset in progress, or nan


def _exp_integrals(mu, t):
    """Integrals from 0 to t of exp(mu s) and of s exp(mu s)."""
    x = mu * t
    if abs(x) < 1e-4:
        zero = t * (1 + x / 2 + x * x / 6 + x * x * x / 24)
        one = t * t * (0.5 + x / 3 + x * x / 8 + x * x * x / 30)
        return zero, one
    grown = math.exp(x)
    return math.expm1(x) / mu, (grown * (x - 1) + 1) / (mu * mu)


def _exp_integral(mu, t):
    """Integral from 0 to t of exp(mu s), as the first of _exp_integrals."""
    x = mu * t
    if abs(x) < 1e-4:
        return t * (1 + x / 2 + x * x / 6 + x * x * x / 24)
    return math.expm1(x) / mu


class _Stretch:
    """vc(t), vx(t) = p + q t + sum r_i exp(lam_i t) while the currents hold.

    Inside the table's points the oscillator is f = (a vc + b) vc + c, so its
    phase is integrated in closed form; a stretch that may leave the points
    is integrated by Gauss-Legendre on the curve with its straight ends.
    """

    def __init__(self, p, q, r, lam, curve):
        self.p, self.q, self.r, self.lam = p, q, r, lam
        self.a, self.b, self.c, self.low, self.high, self.floor = curve
        self.terms = [(r_vc, lam_i) for (r_vc, _), lam_i in zip(r, lam)]

    def voltages(self, t):
        vc, vx = self.p[0] + self.q[0] * t, self.p[1] + self.q[1] * t
        for (r_vc, r_vx), lam in zip(self.r, self.lam):
            decay = math.exp(lam * t)
            vc += r_vc * decay
            vx += r_vx * decay
        return vc, vx

    def vc(self, t):
        value = self.p[0] + self.q[0] * t
        for (r_vc, _), lam in zip(self.r, self.lam):
            value += r_vc * math.exp(lam * t)
        return value

    def frequency(self, t):
        v = self.vc(t)
        a, b = self.a, self.b
        if v < self.low:
            end = self.low
        elif v > self.high:
            end = self.high
        else:
            return (a * v + b) * v + self.c
        return max((a * end + b) * end + self.c + (2 * a * end + b) * (v - end), self.floor)

    def _inside(self, horizon):
        """True when vc cannot leave the table's points before horizon."""
        drift = self.q[0] * horizon
        dips, rises = 0.0, 0.0
        for r_vc, _ in self.terms:
            dips += min(0.0, r_vc)
            rises += max(0.0, r_vc)
        below = self.p[0] + min(0.0, drift) + dips
        above = self.p[0] + max(0.0, drift) + rises
        return below >= self.low and above <= self.high

    def phase(self, t):
        """Oscillator cycles run from the stretch's start to t."""
        if t <= 0:
            return 0.0
        if not self.closed:
            return 0.5 * t * sum(w * self.frequency(0.5 * t * (x + 1.0))
                                 for w, x in zip(GAUSS_WEIGHTS, GAUSS_NODES))
        p, q = self.p[0], self.q[0]
        linear = p * t + q * t * t / 2
        square = p * p * t + p * q * t * t + q * q * t * t * t / 3
        for r_i, lam_i in self.terms:
            # a forced stretch has no ramp, so its s exp(mu s) integral is not needed
            zero, one = _exp_integrals(lam_i, t) if q else (_exp_integral(lam_i, t), 0.0)
            linear += r_i * zero
            square += 2 * r_i * (p * zero + q * one)
            for r_j, lam_j in self.terms:
                square += r_i * r_j * _exp_integral(lam_i + lam_j, t)
        return self.a * square + self.b * linear + self.c * t

    def time_to(self, cycles, horizon):
        """Time at which the phase reaches cycles, or None, and the phase at
        horizon where no edge comes first (None where one does)."""
        self.closed = self._inside(horizon)
        start = min(max(cycles / self.frequency(0.0), 0.0), horizon)

        # An edge found well inside the horizon needs no phase at the horizon,
        # since the closed-form phase rises by far more than the edge's
        # tolerance over EDGE_MARGIN.
        if self.closed and start < horizon - EDGE_MARGIN:
            edge = self._edge(cycles, start, horizon)
            if edge is not None and edge < horizon - EDGE_MARGIN:
                return edge, None

        at_horizon = self.phase(horizon)
        if at_horizon < cycles:
            return None, at_horizon
        edge = self._edge(cycles, start, horizon)
        if edge is None:
            raise ArithmeticError(f"fdiv edge not found within {NEWTON_STEPS} steps")
        return edge, at_horizon

    def _edge(self, cycles, t, horizon):
        """Newton's method from t, kept inside 0 to horizon by bisection; None
        where it does not settle."""
        low, high = 0.0, horizon
        for _ in range(NEWTON_STEPS):
            error = self.phase(t) - cycles
            if error < 0:
                low = t
            else:
                high = t
            following = t - error / self.frequency(t)
            if not low <= following <= high:
                following = 0.5 * (low + high)
            if abs(following - t) < EDGE_TOLERANCE:
                return following
            t = following
        return None


class CycleLoop:
    """The loop of oscillator, divider, detector, pumps, CP3 and filter.

    oscillator has frequency(band, vc) and gain(band, vc) (model.oscillator).
    Pump currents are magnitudes in A: CP1 drives vc up by ip1_up while up is
    set and down by ip1_dn while dn is set; CP2 drives vx the other way by
    ip2_up and ip2_dn. reset is the detector's reset overlap (s). levels maps
    the force levels ('lo', 'mid', 'hi') to volts, and force_conductance maps
    each level to the conductances (S) from the level onto vc and onto vx,
    and optionally a third between vc and vx (the share of a level's source
    resistance that both switches have in common). leak_vc and leak_vx are
    constant currents into the nodes (A).

    The loop starts at time, the instant of a reference edge, with the
    detector clear and the next fdiv edge remaining oscillator cycles away.
    """

    def __init__(self, oscillator, *, r1, c1, c2, ip1_up, ip1_dn, ip2_up, ip2_dn,
                 reset=0.0, levels=None, force_conductance=None, leak_vc=0.0, leak_vx=0.0,
                 f_ref=25e6, band=0, vc=0.6, vx=None, remaining=24.0, time=0.0):
        for name, value in (("r1", r1), ("c1", c1), ("c2", c2), ("f_ref", f_ref)):
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value}")
        for name, value in (("ip1_up", ip1_up), ("ip1_dn", ip1_dn),
                            ("ip2_up", ip2_up), ("ip2_dn", ip2_dn), ("reset", reset)):
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be zero or positive, got {value}")
        self.oscillator = oscillator
        self.r1, self.c1, self.c2 = float(r1), float(c1), float(c2)
        self.ip1_up, self.ip1_dn = float(ip1_up), float(ip1_dn)
        self.ip2_up, self.ip2_dn = float(ip2_up), float(ip2_dn)
        self.reset = float(reset)
        self.levels = dict(levels or {})
        self.force_conductance = dict(force_conductance or {})
        self.leak_vc, self.leak_vx = float(leak_vc), float(leak_vx)
        self.period = 1.0 / float(f_ref)

        self.time = float(time)
        self.vc = float(vc)
        self.vx = float(vc if vx is None else vx)
        self.band = int(band)
        self.remaining = float(remaining)
        self.up = self.dn = False
        self.reset_end = None
        self.cycles_run = 0.0

        c_sum = self.c1 + self.c2
        self._tau = self.r1 * self.c1 * self.c2 / c_sum
        self._shares = (c_sum, self.c1 / c_sum, -self.c2 / c_sum)
        self._forced = {}
        self._settled = {}
        self._curve = (None, None, None)

    # ------------------------------------------------------------------------
    # State
    # ------------------------------------------------------------------------
    def state(self):
        return LoopState(self.time, self.vc, self.vx, self.band, self.remaining, self.up, self.dn,
                         math.nan if self.reset_end is None else self.reset_end)

    def _pump_currents(self, pumps):
        if not pumps:
            return 0.0, 0.0
        i_vc = (self.ip1_up if self.up else 0.0) - (self.ip1_dn if self.dn else 0.0)
        i_vx = (self.ip2_dn if self.dn else 0.0) - (self.ip2_up if self.up else 0.0)
        return i_vc, i_vx

    def _forced_modes(self, level):
        if level not in self._forced:
            if level not in self.levels or level not in self.force_conductance:
                raise ValueError(f"no force level {level!r}; known: {', '.join(self.levels)}")
            g_vc, g_vx, *rest = self.force_conductance[level]
            g_between = 1 / self.r1 + (rest[0] if rest else 0.0)
            matrix = np.array([[-(g_between + g_vc) / self.c2, g_between / self.c2],
                               [g_between / self.c1, -(g_between + g_vx) / self.c1]])
            lam, vectors = np.linalg.eig(matrix)
            if np.any(np.abs(lam.imag) > 0) or np.any(lam.real >= 0):
                raise ValueError(f"force level {level!r}: switch conductances give no decay")
            self._forced[level] = (matrix, tuple(lam.real.tolist()), vectors.real.tolist(),
                                   np.linalg.inv(vectors.real).tolist(), (g_vc, g_vx))
        return self._forced[level]

    def _forced_settling(self, level, i_vc, i_vx):
        """Settled vc and vx of a forced level under constant currents."""
        key = (level, self.levels.get(level), i_vc, i_vx)
        if key not in self._settled:
            matrix, _, _, _, (g_vc, g_vx) = self._forced_modes(level)
            value = self.levels[level]
            drive = np.array([(i_vc + g_vc * value) / self.c2, (i_vx + g_vx * value) / self.c1])
            self._settled[key] = tuple((-np.linalg.solve(matrix, drive)).tolist())
        return self._settled[key]

    def _band_curve(self):
        oscillator, band, curve = self._curve
        if oscillator is not self.oscillator or band != self.band:
            curve = self.oscillator.curve(self.band)
            self._curve = (self.oscillator, self.band, curve)
        return curve

    def force_time_constant(self, level):
        """Slowest time constant (s) of vc and vx while level is forced."""
        _, lam, _, _, _ = self._forced_modes(level)
        return float(-1.0 / np.max(lam))

    def _stretch(self, i_vc, i_vx, force):
        i_vc += self.leak_vc
        i_vx += self.leak_vx
        if force is None:
            c_sum, share_vc, share_vx = self._shares
            mean = (self.c1 * self.vx + self.c2 * self.vc) / c_sum
            slope = (i_vc + i_vx) / c_sum
            d_end = (i_vc / self.c2 - i_vx / self.c1) * self._tau
            d_left = self.vc - self.vx - d_end
            p = (mean + share_vc * d_end, mean + share_vx * d_end)
            q = (slope, slope)
            r = ((share_vc * d_left, share_vx * d_left),)
            lam = (-1.0 / self._tau,)
        else:
            _, lam, vectors, inverse, _ = self._forced_modes(force)
            p = self._forced_settling(force, i_vc, i_vx)
            away = (self.vc - p[0], self.vx - p[1])
            weights = [inverse[k][0] * away[0] + inverse[k][1] * away[1] for k in range(2)]
            q = (0.0, 0.0)
            r = tuple((vectors[0][k] * weights[k], vectors[1][k] * weights[k]) for k in range(2))
        return _Stretch(p, q, r, lam, self._band_curve())

    # ------------------------------------------------------------------------
    # Detector events
    # ------------------------------------------------------------------------
    def _resetting(self):
        if self.reset_end is not None and self.reset_end <= self.time:
            self.up = self.dn = False
            self.reset_end = None
        return self.reset_end is not None

    def _reference_edge(self):
        if self._resetting():
            return
        self.up = True
        if self.dn:
            self.reset_end = self.time + self.reset

    def _divider_edge(self):
        if self._resetting():
            return
        self.dn = True
        if self.up:
            self.reset_end = self.time + self.reset

    # ------------------------------------------------------------------------
    # Running
    # ------------------------------------------------------------------------
    @staticmethod
    def _next_ratio(ratio):
        value = ratio() if callable(ratio) else ratio
        if value < 1 or int(value) != value:
            raise ValueError(f"divider ratio {value} is not a positive integer")
        return float(value)

    def run(self, until, ratio, pumps=True, force=None, cp3=0.0, probes=()):
        """Run from the present time to until with no reference edge.

        Returns the fdiv edges, the oscillator cycles run and vc at the probe
        times (absolute, inside the span).
        """
        edges, advance = [], 0.0
        probes = [float(t) for t in probes]
        probed = [math.nan] * len(probes)
        while True:
            if self.reset_end is not None and self.reset_end <= self.time:
                self.up = self.dn = False
                self.reset_end = None
            if self.time >= until:
                break
            i_vc, i_vx = self._pump_currents(pumps)
            stretch = self._stretch(i_vc, i_vx + cp3, force)
            to_until = until - self.time
            # With the pumps off the reset's end changes no current, so the
            # stretch runs through it and the detector clears at its next event.
            to_reset = math.inf if self.reset_end is None or not pumps else self.reset_end - self.time
            horizon = min(to_until, to_reset)
            to_edge, ran = stretch.time_to(self.remaining, horizon)
            span = horizon if to_edge is None else to_edge

            for index, at in enumerate(probes):
                if self.time <= at <= self.time + span and math.isnan(probed[index]):
                    probed[index] = stretch.vc(at - self.time)
            self.vc, self.vx = stretch.voltages(span)
            if to_edge is None:
                self.remaining -= ran
                self.time = until if to_until <= to_reset else self.reset_end
            else:
                ran = self.remaining
                self.time += span
                edges.append(self.time)
                self.remaining = self._next_ratio(ratio)
                self._divider_edge()
            advance += ran
        self.cycles_run += advance
        if any(math.isnan(value) for value in probed):
            raise ValueError("a probe time lies outside the span run")
        return np.array(edges), advance, np.array(probed)

    def step(self, ratio, band=None, pumps=True, force=None, cp3=0.0, probes=()):
        """One reference cycle from the reference edge at the present time.

        ratio is the divider ratio loaded at every fdiv edge of the cycle, or
        a function called at each fdiv edge for the ratio of the period that
        it starts; the period in progress keeps the ratio it was loaded with.
        band switches the oscillator's band at the reference edge. pumps
        turns CP1 and CP2 on; force names a level to hold vc and vx at, or
        None to release them; cp3 is CP3's current into vx (A, positive for
        up). probes are times after the reference edge at which vc is read.
        """
        if band is not None:
            if int(band) != band or not 0 <= band < self.oscillator.bands:
                raise ValueError(f"band {band} outside 0 to {self.oscillator.bands - 1}")
            self.band = int(band)
        start = self.time
        self._reference_edge()
        probes = [start + t for t in probes]
        edges, advance, probed = self.run(start + self.period, ratio, pumps, force, cp3, probes)
        return Cycle(start=start, edges=edges, vc=self.vc, vx=self.vx, advance=advance,
                     probes=probed)
