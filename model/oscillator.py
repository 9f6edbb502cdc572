# ----------------------------------------------------------------------------
# oscillator.py: banded oscillator from its tuning table
# ----------------------------------------------------------------------------
"""Ring oscillator with a switched-capacitor band bank, from its tuning table.

The vco bench measures the frequency of every band at a few control voltages
(0.4 to 0.8 V). Each band is fitted with a quadratic f(vc) over those points,
the same fit that the loop bench gives its behavioural oscillator, so that
one curve serves the loop runs and the model. Beyond the measured points the
curve goes on as the straight line of its end point, which keeps it rising
and positive where a parabola would turn.
"""
import numpy as np

# a fitted band must rise everywhere inside its points by at least this share
# of its mean frequency a volt
MIN_GAIN_OVER_F = 0.01
# far below the points the straight end stops at this share of the band's
# lowest measured frequency, so that a discharged filter never stops the ring
FLOOR_SHARE = 0.2


class Oscillator:
    """Frequency and gain of every band at any control voltage.

    vc_points are the control voltages of the table (V, rising), freq_hz the
    table itself, one row a band, one column a control voltage (Hz).
    """

    def __init__(self, vc_points, freq_hz):
        vc = np.asarray(vc_points, dtype=float)
        table = np.asarray(freq_hz, dtype=float)
        if vc.ndim != 1 or vc.size < 3:
            raise ValueError("the tuning table needs three or more control voltages")
        if not np.all(np.isfinite(vc)) or np.any(np.diff(vc) <= 0):
            raise ValueError("control voltages must be finite and rising")
        if table.ndim != 2 or table.shape[1] != vc.size or table.shape[0] < 1:
            raise ValueError(f"tuning table must be bands x {vc.size} control voltages, "
                             f"got shape {table.shape}")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError("tuning table holds a missing or non-positive frequency")

        self.vc_points = vc
        self.table = table
        self.low = float(vc[0])
        self.high = float(vc[-1])
        self.coefficients = np.array([np.polyfit(vc, row, 2) for row in table])

        # each band must rise over its own points
        grid = np.linspace(self.low, self.high, 41)
        for band, (a, b, _) in enumerate(self.coefficients):
            slope = 2 * a * grid + b
            if np.min(slope) <= MIN_GAIN_OVER_F * table[band].mean():
                raise ValueError(f"band {band}: fitted frequency does not rise over "
                                 f"{self.low:g} to {self.high:g} V")
        self.floor = FLOOR_SHARE * table.min(axis=1)
        self.residual = float(np.max(np.abs(
            np.array([np.polyval(c, vc) for c in self.coefficients]) / table - 1)))

    @classmethod
    def from_block(cls, vco):
        """From the vco step's data (keys vc and freq_hz)."""
        for key in ("vc", "freq_hz"):
            if key not in vco:
                raise ValueError(f"vco data has no {key}")
        return cls(vco["vc"], vco["freq_hz"])

    @property
    def bands(self):
        return self.table.shape[0]

    def scaled(self, factor):
        """The same oscillator with every frequency times factor."""
        if not np.isfinite(factor) or factor <= 0:
            raise ValueError("scale factor must be positive")
        return Oscillator(self.vc_points, self.table * factor)

    def curve(self, band):
        """(a, b, c, low, high, floor): f = (a vc + b) vc + c from low to high,
        straight beyond, and never below floor."""
        a, b, c = self._band(band)
        return float(a), float(b), float(c), self.low, self.high, float(self.floor[int(band)])

    def _band(self, band):
        if int(band) != band or not 0 <= band < self.bands:
            raise ValueError(f"band {band} outside 0 to {self.bands - 1}")
        return self.coefficients[int(band)]

    # ------------------------------------------------------------------------
    # Curve
    # ------------------------------------------------------------------------
    def frequency(self, band, vc):
        """Frequency (Hz) of band at vc (V); vc may be an array."""
        a, b, c = self._band(band)
        v = np.asarray(vc, dtype=float)
        inside = np.clip(v, self.low, self.high)
        f = (a * inside + b) * inside + c
        slope = 2 * a * inside + b
        return np.maximum(f + slope * (v - inside), self.floor[int(band)])

    def gain(self, band, vc):
        """Kvco (Hz/V) of band at vc (V); vc may be an array."""
        a, b, _ = self._band(band)
        inside = np.clip(np.asarray(vc, dtype=float), self.low, self.high)
        return 2 * a * inside + b

    def lock_point(self, band, f_target):
        """Control voltage at which band runs at f_target (Hz)."""
        a, b, c = self._band(band)
        f_low = self.frequency(band, self.low)
        f_high = self.frequency(band, self.high)
        if f_target < f_low:
            return self.low - (f_low - f_target) / self.gain(band, self.low)
        if f_target > f_high:
            return self.high + (f_target - f_high) / self.gain(band, self.high)
        # root on the rising side, about the middle of the points, in the
        # form that stays exact as the curvature goes to zero
        middle = 0.5 * (self.low + self.high)
        slope = 2 * a * middle + b
        offset = f_target - self.frequency(band, middle)
        root = middle + 2 * offset / (slope + np.sqrt(max(slope * slope + 4 * a * offset, 0.0)))
        return float(np.clip(root, self.low, self.high))


class LinearOscillator:
    """One band with a constant gain: f = f0 + kvco (vc - vc0).

    The linear dual-path loop runs on it, so that the cycle model and the
    linear loop are the same equations.
    """

    bands = 1

    def __init__(self, f0, kvco, vc0):
        self.f0, self.kvco, self.vc0 = float(f0), float(kvco), float(vc0)
        if self.f0 <= 0 or not np.isfinite(self.kvco):
            raise ValueError("a linear oscillator needs a positive frequency and a finite gain")

    def curve(self, band):
        return 0.0, self.kvco, self.f0 - self.kvco * self.vc0, -np.inf, np.inf, 0.0

    def frequency(self, band, vc):
        return self.f0 + self.kvco * (np.asarray(vc, dtype=float) - self.vc0)

    def gain(self, band, vc):
        return np.full_like(np.asarray(vc, dtype=float), self.kvco)
