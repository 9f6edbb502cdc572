# ----------------------------------------------------------------------------
# test_dual_path.py: linear dual-path loop
# ----------------------------------------------------------------------------
import itertools

import numpy as np
import pytest

from model.dual_path import Loop


def plan_loop(**changes):
    values = dict(ip1_up=2.5e-6, ip1_dn=2.5e-6, ip2_up=1.875e-6, ip2_dn=1.875e-6,
                  r1=18e3, c1=120e-12, c2=12e-12, kvco=0.7 * 600e6, ratio=24)
    values.update(changes)
    return Loop(**values)


def test_filter_zero_and_pole():
    loop = plan_loop()
    # zero at (1 - K1) / (2 pi R1 C1), pole at 1 / (2 pi R1 C1 C2 / (C1 + C2))
    zero = 0.25 / (2 * np.pi * 18e3 * 120e-12)
    pole = 1 / (2 * np.pi * 18e3 * 120e-12 * 12e-12 / 132e-12)
    z_at_zero = loop.filter_impedance(2j * np.pi * zero)
    z_low = loop.filter_impedance(2j * np.pi * zero / 1000)
    # at the zero the numerator has a 45 degree lead over the integrator
    assert np.degrees(np.angle(z_at_zero)) == pytest.approx(-90 + 45 - np.degrees(np.arctan(zero / pole)), abs=0.5)
    assert np.degrees(np.angle(z_low)) == pytest.approx(-90, abs=0.5)


def test_crossover_and_margin_of_the_plan():
    loop = plan_loop()
    assert loop.crossover() == pytest.approx(114e3, rel=0.03)
    assert loop.phase_margin() == pytest.approx(73, abs=1.5)


def test_crossover_scales_with_pump_current():
    base = plan_loop().crossover()
    doubled = plan_loop(ip1_up=5e-6, ip1_dn=5e-6, ip2_up=3.75e-6, ip2_dn=3.75e-6).crossover()
    assert doubled / base == pytest.approx(2, rel=0.15)
    assert doubled / base > 1.6


def test_lagging_divider_raises_vc_and_closes_the_error():
    errors, vc = plan_loop().transient(1e-9, 10, reset=200e-12)
    assert errors[0] == pytest.approx(1e-9, rel=1e-3)
    assert np.all(np.diff(vc) > 0)
    assert np.all(np.diff(errors) < 0)
    assert 0.5e-9 < errors[-1] < 1e-9


def test_correction_is_proportional_to_the_offset():
    _, vc_one = plan_loop().transient(1e-9, 10)
    _, vc_two = plan_loop().transient(2e-9, 10)
    ratio = (vc_two[-1] - vc_two[0]) / (vc_one[-1] - vc_one[0])
    assert ratio == pytest.approx(2, rel=0.05)


def test_weaker_pump_gives_less_correction():
    _, vc_full = plan_loop().transient(1e-9, 10)
    _, vc_half = plan_loop(ip1_up=1.25e-6, ip2_up=0.9375e-6).transient(1e-9, 10)
    ratio = (vc_half[-1] - vc_half[0]) / (vc_full[-1] - vc_full[0])
    assert ratio == pytest.approx(0.5, rel=0.1)


def test_leading_divider_lowers_vc():
    errors, vc = plan_loop().transient(-1e-9, 10, reset=200e-12)
    assert errors[0] == pytest.approx(-1e-9, rel=1e-3)
    assert np.all(np.diff(vc) < 0)
    assert -1e-9 < errors[-1] < -0.5e-9


def test_start_beyond_half_a_period_is_refused():
    with pytest.raises(ValueError):
        plan_loop().transient(25e-9, 10)


def test_no_crossing_is_refused():
    with pytest.raises(ValueError):
        plan_loop(kvco=1e-3).crossover()


def test_margin_over_the_plan_grid():
    # Kvco/f 0.45 to 0.9 /V, R and C +-10 %, pump current -16 to +26 %, K1 +-5 %
    margins = []
    for gain, r, c, current, k1 in itertools.product((0.45, 0.9), (0.9, 1.1), (0.9, 1.1),
                                                      (0.84, 1.26), (0.95, 1.05)):
        ip1, ip2 = 2.5e-6 * current, 2.5e-6 * current * 0.75 * k1
        loop = plan_loop(ip1_up=ip1, ip1_dn=ip1, ip2_up=ip2, ip2_dn=ip2, r1=18e3 * r,
                         c1=120e-12 * c, c2=12e-12 * c, kvco=gain * 600e6)
        margins.append(loop.phase_margin())
    assert min(margins) == pytest.approx(63, abs=1)
    assert min(margins) > 55


# ----------------------------------------------------------------------------
# with the modulation paths
# ----------------------------------------------------------------------------
def test_locked_loop_keeps_its_edges():
    errors = plan_loop().modulated([24] * 50, vc_start=0.6)
    assert errors.size == 50
    assert np.max(np.abs(errors)) < 1e-15


def test_short_divided_cycle_moves_the_next_edge_a_period_early():
    ratios = [24] * 300
    ratios[1] = 23
    errors = plan_loop().modulated(ratios, reset=200e-12, vc_start=0.6)
    assert errors[1] == pytest.approx(0.0, abs=1e-15)
    assert errors[2] == pytest.approx(-1 / 600e6, rel=1e-3)
    # the loop takes the step back
    assert abs(errors[-1]) < 0.2 * abs(errors[2])
    # a long cycle, the other way
    ratios[1] = 25
    assert plan_loop().modulated(ratios, vc_start=0.6)[2] == pytest.approx(1 / 600e6, rel=1e-3)


def test_cp3_up_makes_the_divided_edges_lead():
    up = plan_loop().modulated([24] * 100, cp3=[60e-9] * 100, reset=200e-12, vc_start=0.6)
    down = plan_loop().modulated([24] * 100, cp3=[-60e-9] * 100, reset=200e-12, vc_start=0.6)
    assert up[-1] < -0.1e-9 and down[-1] > 0.1e-9
    assert up[-1] == pytest.approx(-down[-1], rel=0.02)


def test_modulated_refuses_bad_input():
    with pytest.raises(ValueError):
        plan_loop().modulated([24] * 10, cp3=[0.0] * 9)
    with pytest.raises(ValueError):
        plan_loop().modulated([24] * 9 + [np.nan])
    with pytest.raises(ValueError):
        plan_loop().modulated([])
    with pytest.raises(ValueError, match="ratio"):
        plan_loop().modulated([24, 23.5, 24])
