# ----------------------------------------------------------------------------
# bias.py: bias currents, force levels and start-up at the corner
# ----------------------------------------------------------------------------
import numpy as np

from .spice import WRDATA_OPTIONS, SimulationError, load_deck, read_measures, read_wrdata, run_deck

T_EN = 200e-9
T_STOP = 3e-6
T_STEP = 1e-9
TEST_LOAD = 1e-6              # tap test current in the deck
SETTLE_BAND = 0.05
END_TOLERANCE = 0.02          # transient end against the operating point
RUN_OP = "bias_op operating point (schematic)"
RUN_START = "bias_op start-up transient (schematic)"

MEASURES = ["op_icp", "op_ivco", "op_ir3", "op_vlo", "op_vmid", "op_vhi", "op_idd",
            "load_vlo", "load_vmid", "load_vhi", "off_idd", "off_iout"]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def crossing_time(t, v, level, rising=True):
    """First time v crosses level in the given direction, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be one-dimensional, of equal length, two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    if index.size == 0:
        raise ValueError(f"v never crosses {level:g}")
    k = index[0]
    return float(t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


def settle_time(t, y, final, band=SETTLE_BAND, start=None):
    """Time after start from which y stays within band x |final| of final.

    Returns the interpolated instant where y last enters the band. Fails if y
    is outside the band at the end of the record or never leaves it after start.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError("t and y must be one-dimensional, of equal length, two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("t or y holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    if final == 0 or not np.isfinite(final) or not 0 < band < 1:
        raise ValueError("final must be finite and non-zero, band between 0 and 1")
    start = t[0] if start is None else float(start)
    if not t[0] <= start < t[-1]:
        raise ValueError("start lies outside the record")
    tolerance = band * abs(final)
    outside = np.abs(y - final) > tolerance
    if outside[-1]:
        raise ValueError("not settled at the end of the record")
    after = np.nonzero(t >= start)[0]
    late = after[outside[after]]
    if late.size == 0:
        raise ValueError("already within the band at start: nothing to time")
    k = late[-1]
    edge = final + np.sign(y[k] - final) * tolerance
    return float(t[k] + (edge - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k]) - start)


def source_resistance(v_open, v_loaded, current=TEST_LOAD):
    """Thevenin resistance of a tap from its open and loaded voltages."""
    if current <= 0:
        raise ValueError("test current must be positive")
    drop = v_open - v_loaded
    if drop <= 0:
        raise ValueError("the tap did not fall under load")
    return drop / current


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def measure(ctx):
    deck = load_deck("bias_op", includes=ctx.includes(), vdd=ctx.vdd,
                     wrdata_options=WRDATA_OPTIONS, t_en=f"{T_EN:g}",
                     step=f"{T_STEP:g}", stop=f"{T_STOP:g}")
    folder, log = run_deck(ctx, "bias_op", deck)
    op = read_measures(log, MEASURES)

    for name in ("op_icp", "op_ivco", "op_ir3"):
        if op[name] <= 0:
            raise SimulationError(f"bias_op: {name} = {op[name]:g} A, no current into the load")
    rth = {tap: source_resistance(op[f"op_{tap}"], op[f"load_{tap}"])
           for tap in ("vlo", "vmid", "vhi")}

    wave = read_wrdata(folder / "start.dat")
    for column in ("time", "v(en)", "i(vmcp)"):
        if column not in wave:
            raise SimulationError(f"start.dat: missing {column}")
    t, icp = wave["time"], wave["i(vmcp)"]
    if abs(icp[-1] / op["op_icp"] - 1) > END_TOLERANCE:
        raise SimulationError(f"bias_op: ibias_cp ends at {icp[-1]:.4g} A, "
                              f"operating point {op['op_icp']:.4g} A")
    t_en = crossing_time(t, wave["v(en)"], 0.5 * ctx.vdd)
    start = settle_time(t, icp, op["op_icp"], start=t_en)

    power = ctx.vdd * op["op_idd"]
    figures = {
        "ibias_cp_ua":   (op["op_icp"] * 1e6, RUN_OP),
        "ibias_vco_ua":  (op["op_ivco"] * 1e6, RUN_OP),
        "iref3_ua":      (op["op_ir3"] * 1e6, RUN_OP),
        "vlo_v":         (op["op_vlo"], RUN_OP),
        "vmid_v":        (op["op_vmid"], RUN_OP),
        "vhi_v":         (op["op_vhi"], RUN_OP),
        "bias_power_uw": (power * 1e6, RUN_OP),
        "bias_start_us": (start * 1e6, RUN_START),
    }
    data = dict(ibias_cp=op["op_icp"], ibias_vco=op["op_ivco"], iref3=op["op_ir3"],
                vlo=op["op_vlo"], vmid=op["op_vmid"], vhi=op["op_vhi"],
                power=power, supply_current=op["op_idd"], start=start,
                force_rth=rth, off_supply_current=op["off_idd"],
                off_output_current=op["off_iout"])
    return {"figures": figures, "data": data}
