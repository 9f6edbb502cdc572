# ----------------------------------------------------------------------------
# test_fit.py: model parameters from block data
# ----------------------------------------------------------------------------
import copy
import math

import numpy as np
import pytest

from model.fit import Blocks, switch_resistances

VC = [0.4, 0.5, 0.6, 0.7, 0.8]


def forced(tau_vc=50e-9, tau_vx=60e-9):
    """lf_force entries for switches of known time constants (1 mV band)."""
    entries = [dict(level="mid", vc=0.6, vx=0.6, target=0.6, settle_vc=0.0, settle_vx=0.0)]
    for level, value, step in (("lo", 0.5, 0.1), ("hi", 0.7, 0.2), ("mid", 0.6, 0.1)):
        entries.append(dict(level=level, vc=value, vx=value, target=value,
                            settle_vc=tau_vc * math.log(step / 1e-3),
                            settle_vx=tau_vx * math.log(step / 1e-3)))
    entries.append(dict(level="released", vc=0.6, vx=0.6))
    return entries


def data():
    x = np.array(VC) - 0.6
    bias = dict(ibias_cp=2.5e-6, ibias_vco=11e-6, iref3=1.0e-6)
    pumps = dict(r1=18e3, c1=120e-12, c2=12e-12, pfd_reset=500e-12, vc_levels=[0.4, 0.6, 0.8],
                 ip1_up_list=[2.4e-6, 2.5e-6, 2.6e-6], ip1_dn_list=[2.5e-6] * 3,
                 ip2_up_list=[1.875e-6] * 3, ip2_dn_list=[1.875e-6] * 3, forced=forced())
    cp3 = dict(i_up=list(2.2e-9 * np.arange(64)), i_dn=list(-2.1e-9 * np.arange(64)))
    vco = dict(vc=VC, freq_hz=[list(600e6 * (1 + 0.7 * x)), list(560e6 * (1 + 0.7 * x))])
    return dict(bias=bias, pumps=pumps, cp3=cp3, vco=vco)


def test_switches_from_their_settling():
    found = switch_resistances(forced(), 120e-12, 12e-12, 1e-3)
    assert found["lo"] == pytest.approx((50e-9 / 12e-12, 60e-9 / 120e-12))
    assert found["hi"] == pytest.approx((50e-9 / 12e-12, 60e-9 / 120e-12))


def test_missing_level_fails():
    entries = [entry for entry in forced() if entry["level"] != "hi"]
    with pytest.raises(ValueError, match="hi"):
        switch_resistances(entries, 120e-12, 12e-12, 1e-3)


def test_blocks_from_data():
    made = Blocks.from_data(**data())
    assert made.levels == {"lo": 0.5, "mid": 0.6, "hi": 0.7}
    assert made.switches["lo"] == pytest.approx((12e-12 / 50e-9, 120e-12 / 60e-9, 0.0))
    assert made.pumps_at(0.5)["ip1_up"] == pytest.approx(2.45e-6)
    assert made.cp3_current(27, True) == pytest.approx(27 * 2.2e-9)
    assert made.cp3_current(27, False) == pytest.approx(-27 * 2.1e-9)
    assert made.oscillator.bands == 2
    loop = made.linear(0, 24, 0.6)
    assert loop.kvco == pytest.approx(0.7 * 600e6)
    with pytest.raises(ValueError, match="code"):
        made.cp3_current(64, True)


@pytest.mark.parametrize("garble, message", [
    (lambda d: d["pumps"].pop("c1"), "c1"),
    (lambda d: d["pumps"].update(pfd_reset=1e-6), "reset"),
    (lambda d: d["pumps"]["forced"][2].update(target=0.55), "rising"),
    (lambda d: d["pumps"]["forced"][1].pop("target"), "target"),
    (lambda d: d["cp3"].update(i_up=d["cp3"]["i_up"][:32]), "64 codes"),
    (lambda d: d["pumps"].update(ip2_dn_list=[1e-6, float("nan"), 1e-6]), "ip2_dn"),
    (lambda d: d["vco"].pop("freq_hz"), "freq_hz"),
])
def test_garbled_data_fails(garble, message):
    broken = copy.deepcopy(data())
    garble(broken)
    with pytest.raises(ValueError, match=message):
        Blocks.from_data(**broken)
