# ----------------------------------------------------------------------------
# fit.py: model parameters from the block runs
# ----------------------------------------------------------------------------
"""The model's parameters, taken only from the block runs at one corner.

| Parameter | Block run | Data keys |
|---|---|---|
| tuning table, every band at 0.4 to 0.8 V | vco_tuning | vc, freq_hz |
| CP1 and CP2 currents at 0.4, 0.6, 0.8 V | cp12_static | vc_levels, ip1_up_list and the other three |
| R1, C1, C2 | lf_ac | r1, c1, c2 |
| detector reset overlap | pfd_sign | pfd_reset |
| force levels and the settling of each | lf_force | forced |
| CP3 current of every code, up and down | cp3_dac | i_up, i_dn |

The filter makes its force levels from a string of its own, switched on
while a level is forced, and the lf bench forces through it. Each path's
resistance, the string's tap included, is estimated from its settling there
as tau / C over ln(step / band). The estimate ignores the coupling through R1
and the share of the tap between the two switches of a level.
"""
import math
from dataclasses import dataclass

import numpy as np

from .cycle_loop import CycleLoop
from .dual_path import Loop
from .oscillator import Oscillator

F_REF = 25e6
FORCE_LEVELS = ("lo", "mid", "hi")
# a step smaller than this in the lf bench gives no settling estimate
MIN_FORCE_STEP = 0.02


def _positive(values, name):
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"{name}: expected positive finite values, got {values!r}")
    return array


def _key(data, key, step):
    if key not in data:
        raise ValueError(f"{step} data has no {key}")
    return data[key]


def switch_resistances(forced, c1, c2, settle_band):
    """(R onto vc, R onto vx) of each force level from the lf bench's steps."""
    found = {}
    previous = None
    for entry in forced:
        level = entry.get("level")
        if previous is not None and level in FORCE_LEVELS and "settle_vx" in entry:
            resistances = []
            for node, capacitance in (("vc", c2), ("vx", c1)):
                step = abs(entry[node] - previous[node])
                settle = entry[f"settle_{node}"]
                if step < MIN_FORCE_STEP or settle <= 0:
                    break
                resistances.append(settle / math.log(step / settle_band) / capacitance)
            if len(resistances) == 2 and level not in found:
                found[level] = tuple(resistances)
        previous = entry
    missing = [level for level in FORCE_LEVELS if level not in found]
    if missing:
        raise ValueError(f"lf force run: no settling step for {', '.join(missing)}")
    return found


@dataclass
class Blocks:
    oscillator: Oscillator
    r1: float
    c1: float
    c2: float
    vc_levels: np.ndarray
    ip1_up: np.ndarray
    ip1_dn: np.ndarray
    ip2_up: np.ndarray
    ip2_dn: np.ndarray
    reset: float
    levels: dict
    switches: dict
    cp3_up: np.ndarray
    cp3_dn: np.ndarray
    f_ref: float = F_REF

    @classmethod
    def from_data(cls, bias, pumps, cp3, vco, settle_band=1e-3):
        """From the data of the bias, pumps, cp3 and vco steps at one corner."""
        oscillator = Oscillator.from_block(vco)
        r1, c1, c2 = (float(_positive(_key(pumps, k, "pumps"), k)) for k in ("r1", "c1", "c2"))
        vc_levels = np.asarray(_key(pumps, "vc_levels", "pumps"), dtype=float)
        currents = {name: _positive(_key(pumps, f"{name}_list", "pumps"), name)
                    for name in ("ip1_up", "ip1_dn", "ip2_up", "ip2_dn")}
        if any(values.shape != vc_levels.shape for values in currents.values()):
            raise ValueError("pumps: currents and vc_levels differ in length")
        reset = float(_key(pumps, "pfd_reset", "pumps"))
        if not 0 < reset < 5e-9:
            raise ValueError(f"pumps: detector reset overlap {reset:g} s is not plausible")

        forced = _key(pumps, "forced", "pumps")
        levels = {}
        for entry in forced:
            if entry.get("level") in FORCE_LEVELS and entry["level"] not in levels:
                levels[entry["level"]] = float(_key(entry, "target", "pumps forced"))
        missing = [level for level in FORCE_LEVELS if level not in levels]
        if missing:
            raise ValueError(f"lf force run: no level for {', '.join(missing)}")
        if not levels["lo"] < levels["mid"] < levels["hi"]:
            raise ValueError(f"lf: force levels {levels} are not rising")
        switches = {level: (1 / r_vc, 1 / r_vx, 0.0)
                    for level, (r_vc, r_vx) in switch_resistances(forced, c1, c2,
                                                                  settle_band).items()}

        cp3_up = np.asarray(_key(cp3, "i_up", "cp3"), dtype=float)
        cp3_dn = -np.asarray(_key(cp3, "i_dn", "cp3"), dtype=float)
        if cp3_up.shape != (64,) or cp3_dn.shape != (64,):
            raise ValueError("cp3: expected 64 codes up and down")
        if not (np.all(np.isfinite(cp3_up)) and np.all(np.isfinite(cp3_dn))):
            raise ValueError("cp3: table holds NaN or infinite values")
        if cp3_up[-1] <= 0 or cp3_dn[-1] <= 0:
            raise ValueError("cp3: the top code does not drive up into vx and down out of it")
        return cls(oscillator, r1, c1, c2, vc_levels, currents["ip1_up"], currents["ip1_dn"],
                   currents["ip2_up"], currents["ip2_dn"], reset, levels, switches,
                   cp3_up, cp3_dn)

    # ------------------------------------------------------------------------
    # Currents at an operating point
    # ------------------------------------------------------------------------
    def pumps_at(self, vc):
        """CP1 and CP2 currents at vc, interpolated between the measured levels."""
        return {name: float(np.interp(vc, self.vc_levels, getattr(self, name)))
                for name in ("ip1_up", "ip1_dn", "ip2_up", "ip2_dn")}

    def cp3_current(self, code, up):
        """CP3's current into vx (A) at a code, positive when up."""
        if int(code) != code or not 0 <= code <= 63:
            raise ValueError(f"CP3 code {code} outside 0 to 63")
        return float(self.cp3_up[int(code)]) if up else -float(self.cp3_dn[int(code)])

    # ------------------------------------------------------------------------
    # Loops
    # ------------------------------------------------------------------------
    def loop(self, vc, band, remaining, vx=None, time=0.0, pumps_vc=None):
        """The cycle loop with the pumps' currents at pumps_vc (vc unless given)."""
        return CycleLoop(self.oscillator, r1=self.r1, c1=self.c1, c2=self.c2,
                         reset=self.reset, levels=self.levels, force_conductance=self.switches,
                         f_ref=self.f_ref, band=band, vc=vc, vx=vx, remaining=remaining,
                         time=time, **self.pumps_at(vc if pumps_vc is None else pumps_vc))

    def linear(self, band, ratio, vc):
        """The linear dual-path loop at band, ratio and vc."""
        return Loop(r1=self.r1, c1=self.c1, c2=self.c2, ratio=ratio, f_ref=self.f_ref,
                    kvco=float(self.oscillator.gain(band, vc)), **self.pumps_at(vc))
