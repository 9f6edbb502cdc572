# ----------------------------------------------------------------------------
# cp3.py: CP3 current DAC transfer at the corner
# ----------------------------------------------------------------------------
import numpy as np

from .spice import WRDATA_OPTIONS, SimulationError, load_deck, read_wrdata, run_deck

CODES = 64
FIT_FIRST = 16                # codes below this are left out of the step fit
STEP_TARGET = 2.2e-9
IREF3 = 1.0e-6
RUN = "cp3_dac (schematic)"


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def _codes_and_current(code, current, name="current"):
    code = np.asarray(code, dtype=float)
    current = np.asarray(current, dtype=float)
    if code.ndim != 1 or current.ndim != 1 or code.size != current.size:
        raise ValueError(f"{name}: code and current must be one-dimensional and of equal length")
    if code.size < 2:
        raise ValueError(f"{name}: need at least two codes")
    if not (np.all(np.isfinite(code)) and np.all(np.isfinite(current))):
        raise ValueError(f"{name}: holds NaN or infinite values")
    if np.any(np.abs(code - np.round(code)) > 1e-6):
        raise ValueError(f"{name}: codes must be integers")
    code = np.round(code).astype(int)
    if np.any(np.diff(code) <= 0):
        raise ValueError(f"{name}: codes must be strictly increasing")
    return code, current


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def step_lsq(code, current, first=FIT_FIRST):
    """Least-squares slope of current against code over codes >= first (A per code)."""
    code, current = _codes_and_current(code, current)
    used = code >= first
    if np.count_nonzero(used) < 2:
        raise ValueError(f"fewer than two codes at or above {first}")
    slope, _ = np.polyfit(code[used], current[used], 1)
    return float(slope)


def inl_lsb(code, current):
    """Largest departure from the best straight line over all codes, in LSB of that line."""
    code, current = _codes_and_current(code, current)
    slope, offset = np.polyfit(code, current, 1)
    if slope == 0:
        raise ValueError("flat transfer: no LSB to refer to")
    return float(np.max(np.abs(current - (offset + slope * code))) / abs(slope))


def dnl_worst_lsb(code, current):
    """Largest departure of one code step from the mean step, in LSB."""
    code, current = _codes_and_current(code, current)
    if np.any(np.diff(code) != 1):
        raise ValueError("codes must be consecutive")
    steps = np.diff(current)
    mean = (current[-1] - current[0]) / (code[-1] - code[0])
    if mean == 0:
        raise ValueError("flat transfer: no LSB to refer to")
    return float(np.max(np.abs(steps / mean - 1.0)))


def monotonic(code, current):
    """1 if the current's magnitude grows at every code step, else 0."""
    code, current = _codes_and_current(code, current)
    if np.any(np.diff(code) != 1):
        raise ValueError("codes must be consecutive")
    sign = np.sign(current[-1] - current[0])
    if sign == 0:
        return 0
    return int(np.all(sign * np.diff(current) > 0))


def updown_pct(code, i_up, i_dn, first=FIT_FIRST):
    """Largest |up + down| over the mean magnitude, codes >= first, in percent.

    Both currents are signed as flowing into vx, so a matched pair sums to zero.
    """
    code, i_up = _codes_and_current(code, i_up, "i_up")
    _, i_dn = _codes_and_current(code, i_dn, "i_dn")
    used = code >= first
    if not np.any(used):
        raise ValueError(f"no code at or above {first}")
    up, dn = i_up[used], i_dn[used]
    if np.any(up <= 0) or np.any(dn >= 0):
        raise ValueError("up must flow into vx and down out of it at every judged code")
    mean = 0.5 * (up - dn)
    return float(100.0 * np.max(np.abs(up + dn) / mean))


def window_error_pct(code, current, step=STEP_TARGET, first=FIT_FIRST):
    """Largest |current| departure from code x step, codes >= first, in percent."""
    code, current = _codes_and_current(code, current)
    used = code >= first
    if not np.any(used):
        raise ValueError(f"no code at or above {first}")
    ideal = code[used] * step
    return float(100.0 * np.max(np.abs(np.abs(current[used]) / ideal - 1.0)))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def _sweep(folder, name, column):
    data = read_wrdata(folder / f"{name}.dat")
    if column not in data or "i(vvx)" not in data:
        raise SimulationError(f"{name}.dat: missing {column} or i(vvx)")
    return data[column], data["i(vvx)"]


def measure(ctx):
    deck = load_deck("cp3_dac", includes=ctx.includes(), vdd=ctx.vdd,
                     wrdata_options=WRDATA_OPTIONS)
    folder, _ = run_deck(ctx, "cp3_dac", deck)

    code, i_up = _sweep(folder, "up_600", "v(code)")
    code_dn, i_dn = _sweep(folder, "dn_600", "v(code)")
    if code.size != CODES or not np.array_equal(np.round(code), np.round(code_dn)):
        raise SimulationError(f"cp3_dac: expected codes 0 to {CODES - 1} in both directions")
    code = np.round(code).astype(int)

    step = step_lsq(code, i_up)
    step_dn = -step_lsq(code, i_dn)
    inl = max(inl_lsb(code, i_up), inl_lsb(code, i_dn))
    mono = min(monotonic(code, i_up), monotonic(code, i_dn))
    mismatch = updown_pct(code, i_up, i_dn)

    edges = {}
    for direction in ("up", "dn"):
        for level in ("400", "800"):
            edge_code, current = _sweep(folder, f"{direction}_{level}", "v(code)")
            edges[f"{direction}_{level}"] = dict(code=np.round(edge_code).astype(int).tolist(),
                                                 i=current.tolist(),
                                                 error_pct=window_error_pct(edge_code, current))
    off = np.concatenate([_sweep(folder, name, "v(vx)")[1] for name in ("off_up", "off_dn")])

    figures = {
        "cp3_step_na":    (step * 1e9, RUN),
        "cp3_max_na":     (i_up[-1] * 1e9, RUN),
        "cp3_updown_pct": (mismatch, RUN),
        "cp3_inl_lsb":    (inl, RUN),
        "cp3_monotonic":  (mono, RUN),
    }
    data = dict(code=code.tolist(), i_up=i_up.tolist(), i_dn=i_dn.tolist(), step=step,
                step_dn=step_dn, iref3=IREF3, vx=0.6, edges=edges,
                window_error_pct=max(window_error_pct(code, i_up), window_error_pct(code, i_dn),
                                     *(edge["error_pct"] for edge in edges.values())),
                dnl_lsb=max(dnl_worst_lsb(code, i_up), dnl_worst_lsb(code, i_dn)),
                i_off_max=float(np.max(np.abs(off))))
    return {"figures": figures, "data": data}
