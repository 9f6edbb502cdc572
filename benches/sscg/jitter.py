# ----------------------------------------------------------------------------
# jitter.py: random period jitter estimate of the oscillator
# ----------------------------------------------------------------------------
import time
from pathlib import Path

import numpy as np

from model import phase_noise as pn
from model.dual_path import Loop
from model.oscillator import Oscillator
from . import vco
from .spice import SimulationError, load_deck, oscillator_view, read_wrdata, run_deck

TYPICAL   = "tt_1v20_27C"
TARGET_HZ = 600e6
RATIO     = 24
SPREAD    = 0.005
NODE      = "q0"
RING      = ["q0", "q1", "q2", "q3"]

# kicks
# The charge is about 1 % of q_max; kicks of twice the charge land within
# a few % of the fit, which the run checks.
KICKS         = 30        # over one cycle of phase
GAP_CYCLES    = 4         # whole cycles from one kick to the next
CHARGE        = 3e-15     # C
CHECK_KICKS   = 4         # at CHECK_FACTOR x CHARGE, a quarter cycle apart
CHECK_FACTOR  = 2
HALF_WIDTH    = 10e-12    # s, of the triangular pulse
WARM_CYCLES   = 12        # after the release, before the first kick
SETTLE        = 1.2       # cycles after a kick before its edges count
DRIFT_ORDER   = 3         # polynomial terms above the linear one
STEPS         = 200       # time steps a cycle
HARMONICS     = 5
LINEARITY_PCT = 10.0

# noise
INSTANTS      = 12
PER_DECADE    = 4
F_LOW         = 1e3       # Hz, ring and bias spectra
F_HIGH        = 10e6      # Hz, ring spectra, fitted as W + K / f
F_BIAS        = 1e9       # Hz, bias spectra, used as measured
F_CAP         = 10e6      # Hz, node capacitance
MISFIT        = 0.2       # largest relative departure from W + K / f

RUN = "vco_isf and vco_noise (estimate, {netlist} oscillator, fed by the bias block)"


# ----------------------------------------------------------------------------
# Impulse sensitivity from edge times
# ----------------------------------------------------------------------------
def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise SimulationError(f"{name}: expected a finite list of numbers")
    return array


def kick_schedule(first, period, kicks=KICKS, gap=GAP_CYCLES, checks=CHECK_KICKS):
    """Kick centres: KICKS advancing by 1/KICKS of a cycle, then CHECKS a quarter apart."""
    base = first + np.arange(kicks) * (gap + 1.0 / kicks) * period
    start = base[-1] + (gap + 1.0 / kicks) * period
    extra = start + np.arange(checks) * (gap + 0.25) * period
    return np.concatenate([base, extra])


def kick_pwl(times, charges, half_width=HALF_WIDTH):
    """PWL points of triangular current pulses of CHARGES centred at TIMES."""
    points = ["0 0"]
    for centre, charge in zip(times, charges):
        peak = charge / half_width
        points += [f"{centre - half_width:.6e} 0", f"{centre:.6e} {peak:.6e}",
                   f"{centre + half_width:.6e} 0"]
    return " ".join(points)


def kick_sensitivity(edges, kicks, charges, settle=SETTLE, half_width=HALF_WIDTH):
    """Phase shift per charge of each kick, from the rising edges of a ring node.

    Every edge time is fitted as t0 + n T plus the shift of every earlier
    kick, leaving out the edges from a kick's start to SETTLE cycles after
    it. A kick that advances the edges has a positive phase shift. Gives the
    phase of each kick after the node's rising edge (rad), the phase shift
    per charge (rad/C), the period and the fit's rms residual (s).
    """
    edges = _finite(edges, "edges")
    kicks = _finite(kicks, "kick times")
    charges = _finite(charges, "kick charges")
    if kicks.size != charges.size:
        raise SimulationError(f"{kicks.size} kick times for {charges.size} charges")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise SimulationError("edge and kick times must rise")
    if np.any(charges == 0):
        raise SimulationError("a kick without charge")
    if edges.size < 3 or kicks[0] <= edges[1] or kicks[-1] >= edges[-1]:
        raise SimulationError("the edges must start two cycles before the first kick and end "
                              "after the last")
    period0 = float(np.median(np.diff(edges)))
    if np.any(np.diff(edges) > 1.5 * period0) or np.any(np.diff(edges) < 0.5 * period0):
        raise SimulationError("an edge is missing or doubled")

    n = np.arange(edges.size)
    after = edges[:, None] > kicks[None, :]
    hidden = np.any((edges[:, None] > kicks[None, :] - half_width)
                    & (edges[:, None] < kicks[None, :] + settle * period0), axis=1)
    counted = ~hidden
    segment = np.sum(after, axis=1)
    missing = sorted(set(range(kicks.size + 1)) - set(segment[counted]))
    if missing:
        raise SimulationError(f"no settled edge after kick {missing[0] - 1}; the kicks are "
                              "too close")
    # The ring's period still drifts slowly after its release (the bank's
    # floating plates and the bias settle over microseconds), so a smooth
    # drift of the period is fitted beside the kicks' steps.
    x = 2 * n / (edges.size - 1) - 1
    drift = np.column_stack([x ** k for k in range(2, DRIFT_ORDER + 2)] or [np.empty((n.size, 0))])
    design = np.column_stack([np.ones(edges.size), n, drift, after.astype(float)])
    solution, *_ = np.linalg.lstsq(design[counted], edges[counted], rcond=None)
    period, shifts = solution[1], solution[2 + DRIFT_ORDER:]
    residual = float(np.sqrt(np.mean((design[counted] @ solution - edges[counted]) ** 2)))

    # the edge train just before each kick carries the earlier kicks' shifts
    base = design[:, :2 + DRIFT_ORDER] @ solution[:2 + DRIFT_ORDER]
    index = np.clip(np.searchsorted(edges, kicks) - 1, 0, edges.size - 1)
    before = base[index] + np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    theta = 2 * np.pi * np.mod((kicks - before) / period, 1.0)
    sensitivity = -2 * np.pi * shifts / period / charges
    return dict(theta=theta, sensitivity=sensitivity, period=float(period),
                residual=residual, shifts=shifts)


def sample_instants(edges, first_kick, count=INSTANTS):
    """COUNT instants evenly over the last whole cycle before FIRST_KICK, from
    a rising edge; their phases are 2 pi j / COUNT."""
    edges = _finite(edges, "edges")
    clean = edges[edges < first_kick]
    if clean.size < 2:
        raise SimulationError("no whole cycle before the first kick")
    start, stop = clean[-2], clean[-1]
    return start + (stop - start) * np.arange(count) / count, 2 * np.pi * np.arange(count) / count


# ----------------------------------------------------------------------------
# Noise spectra
# ----------------------------------------------------------------------------
def read_spectrum(path, column):
    """(frequency, one-sided PSD) from a wrdata file of a noise analysis."""
    wave = read_wrdata(path)
    if "frequency" not in wave or column not in wave:
        raise SimulationError(f"{path}: no columns frequency and {column}")
    frequency = np.asarray(wave["frequency"])
    density = np.asarray(wave[column])
    if frequency.size < 3 or not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise SimulationError(f"{path}: noise density missing, non-positive or too short")
    # ngspice gives V/sqrt(Hz)
    return frequency, density ** 2


def read_admittance(path, frequency):
    """Capacitance seen by the holding source (F), from its AC current.

    wrdata writes a complex vector as its real and imaginary columns under
    one name, so the file is read by position.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        names = lines[0].split()
        values = [float(x) for x in lines[1].split()]
    except (IndexError, ValueError) as exc:
        raise SimulationError(f"{path}: unreadable AC current") from exc
    if len(names) != 3 or len(values) != 3 or names[1] != names[2]:
        raise SimulationError(f"{path}: expected the frequency and one complex current")
    if abs(values[0] - frequency) > 1e-6 * frequency:
        raise SimulationError(f"{path}: written at {values[0]:g} Hz, {frequency:g} Hz expected")
    # the source's current flows into its + node, so the node's admittance is -i
    capacitance = -values[2] / (2 * np.pi * frequency)
    if not capacitance > 0:
        raise SimulationError(f"{path}: node capacitance {capacitance:g} F is not positive")
    return capacitance


def bias_referred(spectra):
    """Bias noise referred to vc: (frequency, PSD), the larger of the starve
    gates' spectra at each frequency.

    Each spectrum is (frequency, PSD at the gate, PSD referred to vc by
    ngspice). The gate's own PSD over the gain from vc at the lowest
    frequency keeps the roll-off of the bias path above its poles, which
    the referred PSD would take out again. vbp carries every source
    upstream and its own mirror's, and a vc step moves both gates, so the
    larger of the two stands for both.
    """
    if not spectra:
        raise SimulationError("no bias noise spectra")
    frequency = spectra[0][0]
    referred = []
    for f, out_psd, in_psd in spectra:
        if f.shape != frequency.shape or not np.allclose(f, frequency):
            raise SimulationError("bias noise spectra at different frequencies")
        referred.append(out_psd * in_psd[0] / out_psd[0])
    return frequency, np.max(referred, axis=0)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def band_levels(band, vdd):
    return {f"b{bit}": vdd * ((band >> bit) & 1) for bit in range(5)}


def operating_point(data, target=TARGET_HZ, spread=SPREAD):
    """Band the loop locks TARGET in, and vc and Kvco at the top and bottom of the spread."""
    for key in ("vc", "freq_hz", "band_600"):
        if key not in data:
            raise SimulationError(f"vco results have no {key}")
    try:
        oscillator = Oscillator(data["vc"], data["freq_hz"])
        band = int(data["band_600"])
        top = oscillator.lock_point(band, target)
        bottom = oscillator.lock_point(band, target * (1 - spread))
        gains = {"top": float(oscillator.gain(band, top)),
                 "bottom": float(oscillator.gain(band, bottom))}
    except ValueError as exc:
        raise SimulationError(f"vco results: {exc}") from exc
    return dict(band=band, vc=float(top), vc_bottom=float(bottom), kvco=gains)


def run_isf(ctx, point, period):
    times = kick_schedule(vco.START + WARM_CYCLES * period, period)
    charges = np.full(times.size, CHARGE)
    charges[KICKS:] *= CHECK_FACTOR
    stop = times[-1] + (GAP_CYCLES + 1) * period
    deck = load_deck("vco_isf", includes=ctx.includes(), vdd=ctx.vdd, temp=ctx.temp,
                     vc=f"{point['vc']:.6f}", node=NODE, kicks=kick_pwl(times, charges),
                     tstep=f"{period / STEPS:.6e}", tstop=f"{stop:.6e}",
                     **band_levels(point["band"], ctx.vdd))
    folder, _ = run_deck(ctx, "vco_isf", deck)
    wave = read_wrdata(folder / "isf")
    for name in ["time"] + [f"v(xdut.{node})" for node in RING + ["vbn", "vbp"]]:
        if name not in wave:
            raise SimulationError(f"vco_isf: no column {name}")
    return wave, times, charges


def run_noise(ctx, point, held):
    values = {key: " ".join(f"{v:.6f}" for v in held[key]) for key in held}
    deck = load_deck("vco_noise", includes=ctx.includes(), vdd=ctx.vdd, temp=ctx.temp,
                     vc=f"{point['vc']:.6f}", node=NODE, instants=" ".join(map(str, range(INSTANTS))),
                     per_decade=PER_DECADE, f_low=F_LOW, f_high=F_HIGH, f_bias=F_BIAS, f_cap=F_CAP,
                     q0=values["q0"], q1=values["q1"], q2=values["q2"], q3=values["q3"],
                     vbn=values["vbn"], vbp=values["vbp"], **band_levels(point["band"], ctx.vdd))
    folder, _ = run_deck(ctx, "vco_noise", deck)
    ring = [read_spectrum(folder / f"ring_noise_{j}", "onoise_spectrum") for j in range(INSTANTS)]
    capacitance = [read_admittance(folder / f"ring_admittance_{j}", F_CAP) for j in range(INSTANTS)]
    bias = []
    for node in ("vbn", "vbp"):
        f, out_psd = read_spectrum(folder / f"bias_noise_{node}", "onoise_spectrum")
        _, in_psd = read_spectrum(folder / f"bias_noise_{node}", "inoise_spectrum")
        bias.append((f, out_psd, in_psd))
    return ring, capacitance, bias


# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------
def spread_loops(pumps, point, ratio=RATIO, spread=SPREAD):
    """The linear loop at the top and the bottom of the spread."""
    try:
        currents = {name: float(np.interp(vc, pumps["vc_levels"], pumps[f"{name}_list"]))
                    for vc in [point["vc"]] for name in ("ip1_up", "ip1_dn", "ip2_up", "ip2_dn")}
        common = dict(r1=float(pumps["r1"]), c1=float(pumps["c1"]), c2=float(pumps["c2"]))
    except (KeyError, TypeError, ValueError) as exc:
        raise SimulationError(f"pumps results: {exc}") from exc
    return [("top", Loop(kvco=point["kvco"]["top"], ratio=ratio, **currents, **common)),
            ("bottom", Loop(kvco=point["kvco"]["bottom"], ratio=ratio * (1 - spread),
                            **currents, **common))]


def ring_model(ctx, wave, kicks, charges, point, period):
    """Sensitivity and noise of the ring from the kick run and the noise run."""
    time_axis, node = wave["time"], wave[f"v(xdut.{NODE})"]
    edges = vco.rising_edges(time_axis, node, ctx.vdd / 2)
    edges = edges[edges > vco.START + 2 * period]
    found = kick_sensitivity(edges, kicks, charges)
    base = slice(0, KICKS)
    coefficients = pn.fourier_fit(found["theta"][base], found["sensitivity"][base], HARMONICS)
    # the larger kicks' departure from the fit, in % of the fit's peak
    checked = pn.fourier_value(coefficients, found["theta"][KICKS:])
    peak = np.max(np.abs(pn.fourier_value(coefficients, np.linspace(0, 2 * np.pi, 73))))
    linearity = float(np.max(np.abs(found["sensitivity"][KICKS:] - checked)) / peak * 100)
    if linearity > LINEARITY_PCT:
        raise SimulationError(f"vco_isf: kicks of {CHECK_FACTOR}x the charge differ by "
                              f"{linearity:.1f} % from the fit, {LINEARITY_PCT} % allowed")

    instants, theta = sample_instants(edges, kicks[0])
    held = {name: np.interp(instants, time_axis, wave[f"v(xdut.{name})"])
            for name in RING + ["vbn", "vbp"]}
    spectra, capacitance, bias_spectra = run_noise(ctx, point, held)
    fits = [pn.white_flicker(f, psd) for f, psd in spectra]
    worst_fit = max(fits, key=lambda fit: fit[2])
    if worst_fit[2] > MISFIT:
        raise SimulationError(f"vco_noise: a ring noise spectrum departs {worst_fit[2]:.0%} from "
                              "white plus 1/f")
    # Every ring node carries the same waveform a quarter or half cycle on,
    # with the same devices, so the node kicked stands for all four with
    # independent noise. Kicks into q1 gave q0's rms sensitivity within 1 %
    # and its DC term within 0.1 % of the peak (tt, extracted).
    ring = pn.Ring(coefficients, theta, np.array([fit[0] for fit in fits]),
                   np.array([fit[1] for fit in fits]), nodes=len(RING))

    bias = pn.BiasNoise(*bias_referred(bias_spectra))
    swing = float(node.max() - node[time_axis > vco.START].min())
    q_max = float(np.mean(capacitance)) * swing
    return dict(ring=ring, bias=bias, found=found, linearity=linearity, fits=fits,
                capacitance=capacitance, swing=swing, q_max=q_max, spectra=spectra)


def measure(ctx, results):
    if ctx.corner != TYPICAL:
        print(f"jitter: not run at {ctx.corner}; the specification states random jitter at the "
              f"typical corner ({TYPICAL}) only")
        return {"figures": {}, "data": {}}
    began = time.thread_time()
    for step in ("pumps", "vco"):
        if step not in results:
            raise SimulationError(f"jitter: needs the {step} step, which runs first")
    point = operating_point(results["vco"]["data"])
    period = 1 / TARGET_HZ
    wave, kicks, charges = run_isf(ctx, point, period)
    made = ring_model(ctx, wave, kicks, charges, point, period)
    pumps = results["pumps"]["data"]
    loops = spread_loops(pumps, point)
    try:
        error = pn.modulator_error(RATIO, round(SPREAD * 1e4))
        chosen, _ = pn.estimate(made["ring"], made["bias"], loops, TARGET_HZ, ctx.temp,
                                    float(pumps["pfd_reset"]), error)
    except ValueError as exc:
        raise SimulationError(f"jitter model: {exc}") from exc
    write_spectra(ctx.workdir / "vco_noise" / "phase_noise.npz", chosen)

    ring, jitter = made["ring"], chosen["jitter"]
    gamma_rms, gamma_dc = pn.gamma_terms(ring.coefficients, made["q_max"])
    free_1m = float(sum(np.interp(1e6, chosen["f"], psd) for psd in chosen["free"].values()))
    locked_1m = float(sum(np.interp(1e6, chosen["f"], psd) for psd in chosen["locked"].values()))
    white = np.array([fit[0] for fit in made["fits"]])
    flicker = np.array([fit[1] for fit in made["fits"]])
    cpu = sum(ctx.cpu.get(name, 0.0) for name in ("vco_isf", "vco_noise"))
    cpu += time.thread_time() - began

    named = RUN.format(netlist=oscillator_view(ctx))
    where = (f"band {point['band']}, vc {point['vc']:.4f} V for {TARGET_HZ / 1e6:.0f} MHz; "
             f"loop at the {chosen['name']} of the spread, the worse")
    run = f"{named}, {where}"
    band = f"period jitter over {pn.F_LOW / 1e3:.0f} kHz to {pn.F_TOP:.0f} f0"
    figures = {
        "jitter_rms_ps":          (jitter["total"] * 1e12, f"{run}; {band}"),
        "jitter_vco_white_ps":    (jitter["vco_white"] * 1e12, run),
        "jitter_vco_flicker_ps":  (jitter["vco_flicker"] * 1e12, run),
        "jitter_vco_bias_ps":     (jitter["vco_bias"] * 1e12, run),
        "jitter_loop_ps":         (jitter["loop"] * 1e12, f"{run}; R1 thermal and a pump "
                                   "estimate from their currents, reference taken as noiseless"),
        "jitter_modulator_ps":    (jitter["modulator"] * 1e12, f"{run}; MASH-1-1 quantisation "
                                   "through the divider path, deterministic, not in jitter_rms_ps"),
        "isf_gamma_rms":          (gamma_rms, f"{named}, node {NODE}, q_max {made['q_max'] * 1e15:.0f} fC, "
                                   f"edge fit residual {made['found']['residual'] * 1e15:.0f} fs"),
        "isf_gamma_dc":           (gamma_dc, f"{named}, node {NODE}"),
        "isf_linearity_pct":      (made["linearity"], f"{named}, {CHECK_KICKS} kicks at "
                                   f"{CHECK_FACTOR}x the charge against the fit"),
        "ring_node_cap_ff":       (float(np.mean(made["capacitance"])) * 1e15, f"{named}, node {NODE}"),
        "ring_noise_white_pa":    (float(np.sqrt(np.mean(white))) * 1e12,
                                   f"{named}, rms over {INSTANTS} instants, pA/sqrt(Hz)"),
        "ring_noise_corner_mhz":  (float(np.mean(flicker) / np.mean(white)) / 1e6,
                                   f"{named}, mean over {INSTANTS} instants"),
        "vco_phase_noise_1mhz_dbc": (10 * np.log10(free_1m / 2), f"{named}, free-running"),
        "phase_noise_1mhz_dbc":   (10 * np.log10(locked_1m / 2), f"{run}, in lock"),
        "jitter_cpu_s":           (cpu, f"{named} (CPU time of both runs and the model)"),
    }
    return {"figures": figures, "data": dict(point=point, jitter=jitter)}


def write_spectra(path, chosen):
    """Phase noise by source of the worse loop, for the plot."""
    fields = {"f": chosen["f"]}
    fields.update({f"free_{k}": v for k, v in chosen["free"].items()})
    fields.update({f"locked_{k}": v for k, v in chosen["locked"].items()})
    fields.update({f"jitter_{k}": v for k, v in chosen["jitter"].items()})
    np.savez(path, case=chosen["name"], **fields)
