# ----------------------------------------------------------------------------
# bias.py: bias currents and start-up at the corner
# ----------------------------------------------------------------------------
import re

import numpy as np

from .measure import checked_series
from .spice import WRDATA_OPTIONS, SimulationError, load_deck, read_measures, read_wrdata, run_deck

T_EN = 200e-9
T_STOP = 3e-6
T_STEP = 1e-9
SETTLE_BAND = 0.05
END_TOLERANCE = 0.02          # transient end against the operating point
RUN_OP = "bias_op operating point (schematic)"
RUN_START = "bias_op start-up transient (schematic)"
RUN_BOX = "bias_op operating points over -40 to 125 C and 1.14 to 1.26 V (schematic)"

# temperature and supply box at the corner's process
BOX_TEMPS    = [-40, 0, 27, 60, 90, 125]
BOX_SUPPLIES = [1.14, 1.20, 1.26]
ROOM         = (27, 1.20)
NOMINAL      = {"ibias_cp": 2.5e-6, "iref3": 1.0e-6}

MEASURES = ["op_icp", "op_ivco", "op_ir3", "op_idd", "off_idd", "off_iout"]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def crossing_time(t, v, level, rising=True):
    """First time v crosses level in the given direction, interpolated."""
    t, v = checked_series(t, v)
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
    t, y = checked_series(t, y)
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


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_box(log, temps=BOX_TEMPS, supplies=BOX_SUPPLIES):
    """Output currents of the box sweep in LOG, by (temperature, supply).

    Each 'box_point T V icp ir3 ivco' line must follow an analysis that
    ngspice logged at temperature T, and every point of the box must be there
    once.
    """
    box = {}
    temp = None
    for line in log.splitlines():
        logged = re.match(rf"\s*Doing analysis at TEMP\s*=\s*({_NUMBER})", line)
        if logged:
            temp = float(logged.group(1))
            continue
        if not line.startswith("box_point"):
            continue
        parts = line.split()
        if len(parts) != 6 or not all(re.fullmatch(_NUMBER, part) for part in parts[1:]):
            raise SimulationError(f"garbled box line: {line.strip()[:80]}")
        point = (float(parts[1]), float(parts[2]))
        if temp is None or abs(temp - point[0]) > 1e-6:
            raise SimulationError(f"box point at {point[0]:g} C ran at "
                                  f"{'no logged temperature' if temp is None else f'{temp:g} C'}")
        if point in box:
            raise SimulationError(f"box point {point} appears twice")
        box[point] = dict(zip(("ibias_cp", "iref3", "ibias_vco"), map(float, parts[3:])))
        temp = None
    wanted = {(float(t), float(v)) for t in temps for v in supplies}
    if set(box) != wanted:
        missing = sorted(wanted - set(box))
        raise SimulationError(f"box sweep: {len(missing)} points missing, first {missing[:1]}, "
                              f"{len(set(box) - wanted)} unexpected")
    return box


def departure_pct(values, reference):
    """Largest departure of VALUES from REFERENCE, in percent of REFERENCE."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SimulationError("departure needs one or more finite values")
    if not np.isfinite(reference) or reference <= 0:
        raise SimulationError("the reference must be finite and positive")
    return float(100.0 * np.max(np.abs(values / reference - 1.0)))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def measure(ctx):
    deck = load_deck("bias_op", includes=ctx.includes(), vdd=ctx.vdd,
                     wrdata_options=WRDATA_OPTIONS, t_en=f"{T_EN:g}",
                     step=f"{T_STEP:g}", stop=f"{T_STOP:g}",
                     box_temps=" ".join(f"{t:g}" for t in BOX_TEMPS),
                     box_supplies=" ".join(f"{v:.2f}" for v in BOX_SUPPLIES))
    folder, log = run_deck(ctx, "bias_op", deck)
    op = read_measures(log, MEASURES)

    for name in ("op_icp", "op_ivco", "op_ir3"):
        if op[name] <= 0:
            raise SimulationError(f"bias_op: {name} = {op[name]:g} A, no current into the load")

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

    box = read_box(log)
    spread = {}
    for name in ("ibias_cp", "iref3"):
        values = [point[name] for point in box.values()]
        spread[name] = dict(tc=departure_pct(values, box[ROOM][name]),
                            pvt=departure_pct(values, NOMINAL[name]))
    cold = box[(BOX_TEMPS[0], ROOM[1])]["ibias_vco"]
    hot = box[(BOX_TEMPS[-1], ROOM[1])]["ibias_vco"]

    power = ctx.vdd * op["op_idd"]
    figures = {
        "ibias_cp_ua":   (op["op_icp"] * 1e6, RUN_OP),
        "ibias_vco_ua":  (op["op_ivco"] * 1e6, RUN_OP),
        "iref3_ua":      (op["op_ir3"] * 1e6, RUN_OP),
        "bias_power_uw": (power * 1e6, RUN_OP),
        "bias_start_us": (start * 1e6, RUN_START),
        "ibias_cp_tc_pct": (spread["ibias_cp"]["tc"], RUN_BOX),
        "iref3_tc_pct": (spread["iref3"]["tc"], RUN_BOX),
        "ibias_cp_pvt_pct": (spread["ibias_cp"]["pvt"], RUN_BOX),
        "iref3_pvt_pct": (spread["iref3"]["pvt"], RUN_BOX),
        "ibias_vco_cold_ua": (cold * 1e6, RUN_BOX + ", -40 C"),
        "ibias_vco_hot_ua": (hot * 1e6, RUN_BOX + ", 125 C"),
    }
    data = dict(ibias_cp=op["op_icp"], ibias_vco=op["op_ivco"], iref3=op["op_ir3"],
                power=power, supply_current=op["op_idd"], start=start,
                off_supply_current=op["off_idd"],
                off_output_current=op["off_iout"],
                box={f"{t:g}C_{v:.2f}V": point for (t, v), point in box.items()},
                spread_pct=spread)
    return {"figures": figures, "data": data}
