# ----------------------------------------------------------------------------
# test_cycle_loop.py: loop stepped one reference cycle at a time
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model.cycle_loop import CycleLoop
from model.oscillator import LinearOscillator

PERIOD = 40e-9
C1, C2, R1 = 120e-12, 12e-12, 18e3
LEVELS = {"lo": 0.5, "mid": 0.6, "hi": 0.7}
# 1 kohm onto vx, 8 kohm onto vc
SWITCHES = {name: (1 / 8e3, 1 / 1e3) for name in LEVELS}


def make(vc=0.6, kvco=420e6, **changes):
    values = dict(r1=R1, c1=C1, c2=C2, ip1_up=2.5e-6, ip1_dn=2.5e-6, ip2_up=1.875e-6,
                  ip2_dn=1.875e-6, reset=400e-12, levels=LEVELS, force_conductance=SWITCHES,
                  vc=vc, remaining=24.0)
    values.update(changes)
    return CycleLoop(LinearOscillator(600e6, kvco, 0.6), **values)


def test_open_loop_edges_follow_the_frequency():
    loop = make(vc=0.65, remaining=8.0)
    f = 600e6 + 420e6 * 0.05
    cycle = loop.step(8, pumps=False)
    assert cycle.edges.size == 3
    assert np.diff(cycle.edges) == pytest.approx(8 / f, rel=1e-12)
    assert cycle.edges[0] == pytest.approx(8 / f, rel=1e-12)
    assert cycle.advance == pytest.approx(f * PERIOD, rel=1e-12)
    assert cycle.vc == pytest.approx(0.65)


def test_count_at_ratio_8_over_256_cycles():
    # 32 N counts at N x 25 MHz
    loop = make(vc=0.6, remaining=4.0)
    count = sum(loop.step(8, pumps=False).edges.size for _ in range(256))
    assert count == 32 * 24


def test_ratio_from_a_function_is_asked_at_each_edge():
    ratios = iter([9, 10, 11, 12])
    loop = make(remaining=1.0)
    cycle = loop.step(lambda: next(ratios), pumps=False)
    assert np.diff(cycle.edges) * 600e6 == pytest.approx([9, 10], rel=1e-9)


def test_force_pulls_both_nodes_to_the_level():
    loop = make(vc=0.62)
    for _ in range(50):
        cycle = loop.step(24, pumps=False, force="lo")
    assert cycle.vc == pytest.approx(0.5, abs=1e-6)
    assert cycle.vx == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(ValueError, match="force level"):
        loop.step(24, pumps=False, force="top")


def test_cp3_ramps_vc_at_its_current_over_both_capacitors():
    loop = make(remaining=1e9)
    for _ in range(100):
        loop.step(24, pumps=False, cp3=60e-9)
    start = loop.vc
    for _ in range(100):
        loop.step(24, pumps=False, cp3=60e-9)
    assert (loop.vc - start) / (100 * PERIOD) == pytest.approx(60e-9 / (C1 + C2), rel=1e-6)
    for _ in range(300):
        loop.step(24, pumps=False, cp3=-60e-9)
    assert loop.vc < start


def test_lagging_divider_pumps_up_by_its_lag():
    # one cycle with fdiv 1 ns late: CP1 puts ip1 x 1 ns on vc, CP2 takes
    # ip2 x 1 ns from vx; with the reset overlap both flow and cancel
    loop = make(remaining=600e6 * 1e-9)
    charge = C2 * loop.vc + C1 * loop.vx
    cycle = loop.step(24)
    assert cycle.edges[0] == pytest.approx(1e-9, rel=1e-9)
    assert C2 * cycle.vc + C1 * cycle.vx - charge == pytest.approx((2.5e-6 - 1.875e-6) * 1e-9, rel=1e-6)
    assert cycle.vc > 0.6


def test_leading_divider_pumps_down():
    # fdiv 1 ns ahead of the reference edge, the detector clear before it
    loop = make(remaining=600e6 * 19e-9, time=-20e-9)
    charge = C2 * loop.vc + C1 * loop.vx
    edges, _, _ = loop.run(0.0, 24)
    assert edges == pytest.approx([-1e-9], rel=1e-9)
    loop.step(24)
    assert C2 * loop.vc + C1 * loop.vx - charge == pytest.approx(-(2.5e-6 - 1.875e-6) * 1e-9, rel=1e-3)
    assert loop.vc < 0.6


def test_unequal_up_and_down_currents_during_reset():
    # fdiv at the reference edge: only the reset overlap flows
    loop = make(remaining=1e-6, ip1_up=2.6e-6, ip2_up=1.8e-6)
    charge = C2 * loop.vc + C1 * loop.vx
    loop.step(24, pumps=False)
    loop.remaining = 0.0
    state = loop.state()
    assert not state.up and not state.dn
    loop.step(24)
    net = ((2.6e-6 - 2.5e-6) + (1.875e-6 - 1.8e-6)) * 400e-12
    assert C2 * loop.vc + C1 * loop.vx - charge == pytest.approx(net, rel=1e-6)


def test_probes_and_state():
    loop = make(vc=0.7)
    cycle = loop.step(24, pumps=False, force="mid", probes=[0.0, 20e-9])
    assert cycle.probes[0] == pytest.approx(0.7)
    assert 0.6 < cycle.probes[1] < 0.7
    state = loop.state()
    assert state.time == pytest.approx(PERIOD)
    assert state.vc == pytest.approx(cycle.vc)


def test_bad_inputs_fail():
    with pytest.raises(ValueError, match="ip1_up"):
        make(ip1_up=-1e-6)
    with pytest.raises(ValueError, match="r1"):
        make(r1=0.0)
    loop = make()
    with pytest.raises(ValueError, match="band"):
        loop.step(24, band=1)
    loop = make(remaining=1.0)
    with pytest.raises(ValueError, match="ratio"):
        loop.step(0)


def test_force_time_constant():
    # 1 kohm onto 120 pF dominates; vc follows through its own 8 kohm and R1
    loop = make()
    assert loop.force_time_constant("lo") == pytest.approx(1e3 * 120e-12, rel=0.15)
    slow = make(force_conductance={name: (1 / 80e3, 1 / 10e3) for name in LEVELS})
    assert slow.force_time_constant("lo") > 8 * loop.force_time_constant("lo")
