# ----------------------------------------------------------------------------
# phase_noise.py: oscillator phase noise and period jitter
# ----------------------------------------------------------------------------
"""Phase noise of the ring from its impulse sensitivity and device noise,
shaped by the dual-path loop, and the period jitter that it gives.

A charge q into a ring node at phase theta of the cycle shifts the phase by
h(theta) q, where h = Gamma / q_max (Hajimiri and Lee, "A General Theory of
Phase Noise in Electrical Oscillators", section III). With a noise current of
one-sided density S(theta, f) = W(theta) + K(theta) / f into each of M
equivalent nodes, the free-running phase noise (one-sided, rad^2/Hz) is

    S_white(f)   = M mean(h^2 W) / (2 pi f)^2
    S_flicker(f) = M mean(h sqrt(K))^2 / (f (2 pi f)^2)

the mean taken over the cycle (white noise through the rms of the effective
sensitivity, flicker through its DC term). Noise on the ring's bias, referred
to vc as S_v(f), modulates the frequency through Kvco:

    S_bias(f) = Kvco^2 S_v(f) / f^2

In the loop, with open-loop gain G(f), the oscillator's noise leaves as
S / |1 + G|^2. A current of density S_i into a filter node k gives
vc = Z_ck i and so S_i |Z_ck|^2 Kvco^2 / f^2 / |1 + G|^2. The divider's
phase error e (VCO cycles) leaves as 2 pi e G / (1 + G).

The period jitter is

    sigma_T^2 = integral S(f) 4 sin^2(pi f T0) df / (2 pi f0)^2

and L(f) = S(f) / 2.
"""
from dataclasses import dataclass

import numpy as np

from .modulator import Modulator, mean_ratios

BOLTZMANN = 1.380649e-23
CELSIUS   = 273.15
# period jitter band, and the grid's split between log and linear steps
F_LOW     = 1e3
F_TOP     = 50.0          # x f0
LINEAR_AT = 0.05          # x f0
# charge pump estimate: white drain noise of each switched source, its
# mirror input counted as much again, at the weak-inversion gm / Id and a
# noise factor of one
GM_OVER_ID = 1 / (1.4 * 0.02585)
GAMMA_NOISE = 1.0


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------
def fourier_fit(theta, values, harmonics):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a0 + sum a_k cos k theta + b_k sin k theta."""
    theta = np.asarray(theta, dtype=float)
    values = np.asarray(values, dtype=float)
    if theta.ndim != 1 or theta.shape != values.shape:
        raise ValueError("phases and values must be lists of equal length")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(values))):
        raise ValueError("phases and values must be finite")
    if theta.size < 2 * harmonics + 2:
        raise ValueError(f"{theta.size} points cannot fit {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(_fourier_basis(theta, harmonics), values, rcond=None)
    return coefficients


def _fourier_basis(theta, harmonics):
    columns = [np.ones_like(theta)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * theta), np.sin(k * theta)]
    return np.column_stack(columns)


def fourier_value(coefficients, theta):
    coefficients = np.asarray(coefficients, dtype=float)
    harmonics = (coefficients.size - 1) // 2
    theta = np.atleast_1d(np.asarray(theta, dtype=float))
    return _fourier_basis(theta, harmonics) @ coefficients


def gamma_terms(coefficients, q_max):
    """(rms, DC term) of Gamma = h q_max over the cycle."""
    coefficients = np.asarray(coefficients, dtype=float) * q_max
    dc = coefficients[0]
    rms = np.sqrt(dc ** 2 + 0.5 * np.sum(coefficients[1:] ** 2))
    return float(rms), float(dc)


# ----------------------------------------------------------------------------
# Noise spectra
# ----------------------------------------------------------------------------
def white_flicker(frequency, psd):
    """(W, K, largest relative misfit) of psd = W + K / f, fitted on relative errors."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 3:
        raise ValueError("a spectrum needs three or more (f, S) points")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0) and np.all(frequency > 0)):
        raise ValueError("a spectrum must be positive and finite")
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(psd), rcond=None)
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    misfit = float(np.max(np.abs((white + flicker / frequency) / psd - 1)))
    return float(white), float(flicker), misfit


@dataclass
class Ring:
    """Sensitivity of one node and its noise at instants of the cycle."""
    coefficients: np.ndarray   # h(theta), rad/C, as fourier_fit gives it
    theta: np.ndarray          # rad, instants of the noise analyses
    white: np.ndarray          # A^2/Hz at each instant
    flicker: np.ndarray        # A^2 at each instant (S = K / f)
    nodes: int = 4             # equivalent nodes with independent noise

    def white_coefficient(self):
        h = fourier_value(self.coefficients, self.theta)
        return self.nodes * float(np.mean(h ** 2 * self.white))

    def flicker_coefficient(self):
        h = fourier_value(self.coefficients, self.theta)
        return self.nodes * float(np.mean(h * np.sqrt(self.flicker))) ** 2

    def white_psd(self, f):
        return self.white_coefficient() / (2 * np.pi * np.asarray(f, dtype=float)) ** 2

    def flicker_psd(self, f):
        f = np.asarray(f, dtype=float)
        return self.flicker_coefficient() / (f * (2 * np.pi * f) ** 2)


@dataclass
class BiasNoise:
    """Noise on the ring's bias referred to vc, V^2/Hz at measured frequencies.

    Below the lowest point it rises as 1/f, above the highest it holds.
    """
    frequency: np.ndarray
    psd: np.ndarray

    def vc_psd(self, f):
        f = np.asarray(f, dtype=float)
        logs = np.interp(np.log(f), np.log(self.frequency), np.log(self.psd))
        below = f < self.frequency[0]
        logs = np.where(below, np.log(self.psd[0] * self.frequency[0] / np.maximum(f, 1e-30)), logs)
        return np.exp(logs)

    def phase_psd(self, f, kvco):
        f = np.asarray(f, dtype=float)
        return kvco ** 2 * self.vc_psd(f) / f ** 2


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
def filter_transimpedance(loop, f):
    """(Z_cc, Z_cx): vc per current into vc and per current into vx (ohm)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    g = 1 / loop.r1
    det = (s * loop.c2 + g) * (s * loop.c1 + g) - g * g
    return (s * loop.c1 + g) / det, g / det


def to_output(loop, f):
    """1 / (1 + G): the share of the oscillator's own phase that stays in lock."""
    return 1 / (1 + loop.open_loop(f))


def loop_psd(loop, f, temp, reset):
    """Output phase noise of R1 and the pumps (rad^2/Hz), by source."""
    f = np.asarray(f, dtype=float)
    kt = BOLTZMANN * (temp + CELSIUS)
    z_cc, z_cx = filter_transimpedance(loop, f)
    common = loop.kvco ** 2 / f ** 2 * np.abs(to_output(loop, f)) ** 2
    resistor = 4 * kt / loop.r1 * np.abs(z_cc - z_cx) ** 2 * common

    # both sources of each pump conduct only while the detector resets
    duty = reset * loop.f_ref
    ip2 = loop.k1 * loop.ip1
    per_ampere = duty * 2 * 2 * 4 * kt * GAMMA_NOISE * GM_OVER_ID
    pumps = (per_ampere * loop.ip1 * np.abs(z_cc) ** 2
             + per_ampere * ip2 * np.abs(z_cx) ** 2) * common
    return {"r1": resistor, "pumps": pumps}


def modulator_error(n, depth, periods=4, warm=1, half=400):
    """Divider phase error (VCO cycles) of the MASH-1-1 over whole spread
    periods after WARM, one sample a reference cycle."""
    modulator = Modulator(n, depth)
    cycles = (warm + periods) * 2 * half
    record = [modulator.clock() for _ in range(cycles)]
    means = mean_ratios(record, n, depth)
    error = np.cumsum(np.asarray(record, dtype=float) - np.asarray(means))
    kept = error[warm * 2 * half:]
    return kept - kept.mean()


def modulator_jitter(loop, error, f0):
    """rms period jitter (s) of the divider's phase error through the loop.

    The error is a whole number of spread periods, so its discrete spectrum
    is exact; the output is taken up to half the reference frequency.
    """
    error = np.asarray(error, dtype=float)
    count = error.size
    spectrum = np.fft.rfft(error) / count
    f = np.arange(spectrum.size) * loop.f_ref / count
    weight = np.full(spectrum.size, 2.0)
    weight[0] = 0.0
    if count % 2 == 0:
        weight[-1] = 1.0
    f_safe = np.where(f > 0, f, 1.0)
    closed = loop.open_loop(f_safe) / (1 + loop.open_loop(f_safe))
    phase = np.abs(2 * np.pi * spectrum * closed) ** 2
    variance = np.sum(weight * phase * 4 * np.sin(np.pi * f * (1 / f0)) ** 2) / (2 * np.pi * f0) ** 2
    return float(np.sqrt(variance))


# ----------------------------------------------------------------------------
# Period jitter
# ----------------------------------------------------------------------------
def frequency_grid(f0, f_low=F_LOW, top=F_TOP, linear_at=LINEAR_AT, per_decade=100, per_f0=400):
    """Log steps up to LINEAR_AT x f0, then steps of f0 / PER_F0 up to TOP x f0."""
    split = linear_at * f0
    logs = np.logspace(np.log10(f_low), np.log10(split),
                       int(per_decade * np.log10(split / f_low)) + 1)
    linear = np.arange(split, top * f0, f0 / per_f0)[1:]
    return np.concatenate([logs, linear])


def period_jitter(f, psd, f0):
    """rms period jitter (s) of the one-sided phase noise PSD on the grid F."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.shape != psd.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("the grid must rise and match the spectrum")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("the spectrum must be finite and not negative")
    integrand = psd * 4 * np.sin(np.pi * f / f0) ** 2
    return float(np.sqrt(np.trapezoid(integrand, f)) / (2 * np.pi * f0))


def worst(cases, key):
    """The case with the largest KEY."""
    cases = list(cases)
    if not cases:
        raise ValueError("no cases to choose from")
    return max(cases, key=key)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
def estimate(ring, bias, loops, f0, temp, reset, error=None):
    """Phase noise and period jitter by source, for each loop (a name and a
    Loop), and the worst of them by total random jitter.

    Gives, for each loop, the grid, the free-running and locked PSDs by
    source and the jitter by source (s).
    """
    f = frequency_grid(f0)
    results = []
    for name, loop in loops:
        free = {"vco_white": ring.white_psd(f), "vco_flicker": ring.flicker_psd(f),
                "vco_bias": bias.phase_psd(f, loop.kvco)}
        shaping = np.abs(to_output(loop, f)) ** 2
        locked = {source: psd * shaping for source, psd in free.items()}
        locked.update(loop_psd(loop, f, temp, reset))
        jitter = {source: period_jitter(f, psd, f0) for source, psd in locked.items()}
        jitter["loop"] = float(np.hypot(jitter.pop("r1"), jitter.pop("pumps")))
        jitter["total"] = float(np.sqrt(sum(value ** 2 for value in jitter.values())))
        if error is not None:
            jitter["modulator"] = modulator_jitter(loop, error, f0)
        results.append(dict(name=name, loop=loop, f=f, free=free, locked=locked, jitter=jitter))
    return worst(results, key=lambda r: r["jitter"]["total"]), results
