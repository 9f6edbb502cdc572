# ----------------------------------------------------------------------------
# spur.py: reference spur from the detector and pumps in lock
# ----------------------------------------------------------------------------
import math

import numpy as np

from .loop import BIAS_OUTPUTS, bias_guess, cp3_preset, cp3_state_lines, fit_oscillator, bits
from .measure import _scalar, checked_array, checked_series, edge_times
from .vco import run_name as tuning_run
from .spice import WRDATA_OPTIONS, SimulationError, load_deck, nodeset_lines, read_wrdata, run_deck

# ----------------------------------------------------------------------------
# bench settings
# ----------------------------------------------------------------------------
F_REF         = 25e6
PERIOD        = 1 / F_REF
EDGE          = 80e-12          # source edges ahead of the kit buffers
REF_DELAY     = 1e-9            # CP3's reference state is read 1 ns before a ref edge
SETTLE_CYCLES = 2               # left out of the read; the tone holds within 2 % from the first
READ_CYCLES   = 4
GRID          = 1024            # samples a cycle for the read
OFFSET_SPAN   = 300e-12         # pulse-run leads used for the static offset
CP3_UP        = 1               # CP3 sources into vx, as on the ascent
RELOCK_LAG    = 100e-12         # a run whose net charge is worth more lag than this runs again

RUN        = "ref_spur (schematic, PFD, CP1/CP2, CP3 at its calibrated code and bias block into lf)"
OFFSET_RUN = "pfd_sign (schematic, PFD on cp12 into lf, bias block)"


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------
def lock_offset(lags, charge_vc, charge_vx, span=OFFSET_SPAN):
    """fdiv lag at which the pumps put no net charge on the filter in a cycle.

    A line through the pulse run's cycles with leads within SPAN gives the
    zero of the charge on vc and vx together. Returns the lag, the line's
    slope (A, the net pump current Ip1 - Ip2) and the charge on vc alone at
    that lag.
    """
    lags = checked_array(lags, "lags")
    charge_vc = checked_array(charge_vc, "charge_vc")
    charge_vx = checked_array(charge_vx, "charge_vx")
    if not lags.shape == charge_vc.shape == charge_vx.shape:
        raise ValueError("lags and charges differ in length")
    near = np.abs(lags) <= span
    if not (np.any(lags[near] > 0) and np.any(lags[near] < 0)):
        raise ValueError(f"need leads of both signs within {span * 1e12:.0f} ps")
    total = charge_vc + charge_vx
    slope, intercept = np.polyfit(lags[near], total[near], 1)
    if slope <= 0:
        raise ValueError(f"the net charge falls as fdiv lags ({slope:.3g} A): the loop's sign is wrong")
    offset = -intercept / slope
    if abs(offset) > PERIOD / 4:
        raise ValueError(f"static offset {offset * 1e9:.3g} ns is beyond a quarter cycle")
    vc_slope, vc_intercept = np.polyfit(lags[near], charge_vc[near], 1)
    return float(offset), float(slope), float(vc_intercept + vc_slope * offset)


def ripple_amplitude(t, v, f_ref, start, cycles, grid=GRID):
    """Amplitude of v's component at f_ref over whole cycles from start.

    The record is sampled evenly, its linear drift (the slope of the cycle
    means) is taken out, and the amplitude is read at the fundamental.
    Returns the amplitude and the drift (V/s).
    """
    t, v = checked_series(t, v)
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    start = _scalar(start, "start")
    if cycles != int(cycles) or cycles < 2:
        raise ValueError(f"need two or more whole cycles, got {cycles}")
    cycles = int(cycles)
    period = 1.0 / f_ref
    stop = start + cycles * period
    slack = 1e-6 * period
    if start < t[0] - slack or stop > t[-1] + slack:
        covered = max(0.0, (t[-1] - max(start, t[0])) * f_ref)
        raise ValueError(f"the record holds {covered:.3f} cycles from {start:.4g} s, "
                         f"{cycles} whole cycles needed")
    points = start + period / grid * np.arange(cycles * grid)
    samples = np.interp(points, t, v)
    means = samples.reshape(cycles, grid).mean(axis=1)
    drift = np.polyfit(np.arange(cycles) * period, means, 1)[0]
    residual = samples - drift * (points - start)
    phase = 2 * np.pi * f_ref * (points - start)
    return float(2 * abs(np.mean(residual * np.exp(-1j * phase)))), float(drift)


def spur_dbc(kvco, amplitude, f_ref):
    """Sideband of a narrow-band FM by a tone of AMPLITUDE (V) at f_ref, against the carrier."""
    kvco = _scalar(kvco, "kvco", positive=True)
    amplitude = _scalar(amplitude, "amplitude", positive=True)
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


def relocked_offset(offset, excess, slope):
    """fdiv lag that takes out EXCESS net charge a cycle (C) at SLOPE (A), the
    pumps' net charge per lag; a positive excess means fdiv lags too far."""
    offset = _scalar(offset, "offset")
    excess = _scalar(excess, "excess")
    slope = _scalar(slope, "slope", positive=True)
    return offset - excess / slope


def read_ripple(path, f_ref, start, cycles):
    """Ripple on vc in a ref_spur record: amplitude at f_ref and drift."""
    wave = read_wrdata(path)
    if "time" not in wave or "v(vc)" not in wave:
        raise SimulationError(f"{path}: no time or v(vc) column")
    try:
        return ripple_amplitude(wave["time"], wave["v(vc)"], f_ref, start, cycles)
    except ValueError as exc:
        raise SimulationError(f"{path}: {exc}") from exc


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------
def _run(ctx, name, spec, offset):
    """One locked run at OFFSET; its ripple, drift, lock check and inputs' lag."""
    div_delay = (REF_DELAY + offset) % PERIOD
    stop = (SETTLE_CYCLES + READ_CYCLES) * PERIOD + REF_DELAY
    deck = load_deck("ref_spur", includes=ctx.includes(), vdd=ctx.vdd,
                     wrdata_options=WRDATA_OPTIONS, ref_delay=f"{REF_DELAY:.9g}",
                     div_delay=f"{div_delay:.9g}", edge=f"{EDGE:g}",
                     width=f"{PERIOD / 2 - EDGE:.9g}", period=f"{PERIOD:.9g}",
                     cp3_up=ctx.vdd * CP3_UP,
                     cp3_code_nodes=" ".join("vdd" if bit else "0" for bit in bits(spec["code"], 6)),
                     nodeset=nodeset_lines(bias_guess(ctx)),
                     initial=cp3_state_lines(spec["cp3"], "xcp3."),
                     vc=f"{spec['vc']:.9g}", vx=f"{spec['vx']:.9g}",
                     tstep="10p", tstop=f"{stop:.9g}", tmax="500p", out=f"{name}.txt")
    folder, _ = run_deck(ctx, name, deck)
    start = SETTLE_CYCLES * PERIOD + REF_DELAY
    amplitude, drift = read_ripple(folder / f"{name}.txt", F_REF, start, READ_CYCLES)

    # lock check: the filter's charge, vc and vx weighted by C2 and C1, ramps
    # with CP3's current alone when the pumps put no net charge on it
    wave = read_wrdata(folder / f"{name}.txt")
    stored = spec["c2"] * wave["v(vc)"] + spec["c1"] * wave["v(vx)"]
    _, ramp = ripple_amplitude(wave["time"], stored, F_REF, start, READ_CYCLES)
    excess = (ramp - spec["i_cp3"]) * PERIOD
    # the V2I's bias line carries the bias block's share of CP3's kicks, apart from vc
    bias_tone, _ = ripple_amplitude(wave["time"], wave["v(ibias_vco)"], F_REF, start, READ_CYCLES)
    ref_edges = edge_times(wave["time"], wave["v(ref)"], ctx.vdd / 2)
    div_edges = edge_times(wave["time"], wave["v(fdiv)"], ctx.vdd / 2)
    if ref_edges.size < 2 or div_edges.size < 2:
        raise SimulationError(f"{name}: the detector's inputs do not switch")
    lag = float(np.median([div_edges[np.argmin(np.abs(div_edges - edge))] - edge for edge in ref_edges]))
    return dict(name=name, offset=offset, amplitude=amplitude, drift=drift, excess=excess,
                bias_tone=bias_tone, input_lag=lag)


def measure(ctx, results):
    missing = [step for step in ("pumps", "cp3", "vco") if step not in results]
    if missing:
        raise SimulationError(f"spur: needs the results of {', '.join(missing)}")
    pumps, cp3, vco = (results[step]["data"] for step in ("pumps", "cp3", "vco"))

    oscillator = fit_oscillator(vco)
    kvco = oscillator["kvco"]
    code, _, i_cp3 = cp3_preset(cp3, pumps, kvco)
    offset, slope, charge_vc = lock_offset(pumps["pfd_lags"], pumps["charge_vc"], pumps["charge_vx"])

    # R1 carries the pumps' mean current on vc less C2's share of CP3's ramp
    vc = oscillator["vc0"]
    through_r1 = charge_vc / PERIOD - i_cp3 * pumps["c2"] / (pumps["c1"] + pumps["c2"])
    vx = vc - pumps["r1"] * through_r1
    spec = dict(code=code, cp3=cp3, vc=vc, vx=vx, c1=pumps["c1"], c2=pumps["c2"], i_cp3=i_cp3)

    # A mismatch sample draws the pulse run and this run apart, so the pulse
    # run's offset can miss this run's lock; one more run at the lag that
    # its own net charge gives then places it.
    found = _run(ctx, "ref_spur", spec, offset)
    source = f"from {OFFSET_RUN}"
    if abs(found["excess"] / slope) > RELOCK_LAG:
        first = found
        moved = relocked_offset(offset, first["excess"], slope)
        # R1 then carries CP1's share of the move as well
        ip1 = 0.5 * (pumps["ip1_up"] + pumps["ip1_dn"])
        spec["vx"] = vx - pumps["r1"] * ip1 * (moved - offset) / PERIOD
        found = _run(ctx, "ref_spur_relock", spec, moved)
        source = (f"moved from {offset * 1e12:.0f} ps of {OFFSET_RUN} by the "
                  f"{first['excess'] * 1e15:.3g} fC a cycle of a first run")
    spur = spur_dbc(kvco, found["amplitude"], F_REF)

    run = (f"{RUN}, {READ_CYCLES} cycles after {SETTLE_CYCLES}, fdiv {found['offset'] * 1e12:.0f} ps "
           f"after ref ({source}), CP3 code {code}, drift {found['drift'] * 1e-3:.3g} mV/us taken out, "
           f"net charge beyond CP3's {found['excess'] * 1e15:.3g} fC a cycle")
    figures = {
        "ref_spur_dbc":        (spur, run),
        "ref_spur_ripple_uv":  (found["amplitude"] * 1e6, run),
        "ref_spur_kvco_mhz_v": (kvco * 1e-6, f"{tuning_run(ctx)}, slope of band {oscillator['band']} "
                                             f"at vc = {vc:.3f} V"),
    }
    data = dict(found, kvco=kvco, band=oscillator["band"], vc=vc, vx=spec["vx"], code=code, i_cp3=i_cp3,
                spur_dbc=spur, first_offset=offset)
    return {"figures": figures, "data": data}
