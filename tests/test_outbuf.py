# ----------------------------------------------------------------------------
# test_outbuf.py: output buffer edge and duty readers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from sscg.outbuf import duty_cycle, transition_times, worst
from sscg.measure import edge_times

CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.2


def clock(edges_full, high=0.5, period=1 / 600e6, cycles=4, rise_full=None, fall_full=None):
    """Trapezoid knots, with rising and falling full-swing times per cycle."""
    t, v = [0.0], [0.0]
    for k in range(cycles):
        rise = rise_full[k] if rise_full else edges_full
        fall = fall_full[k] if fall_full else edges_full
        start = k * period + 0.2e-9
        stop = start + high * period
        t += [start - rise / 2, start + rise / 2, stop - fall / 2, stop + fall / 2]
        v += [0.0, VDD, VDD, 0.0]
    t.append(cycles * period + 0.3e-9)
    v.append(0.0)
    return np.array(t), np.array(v)


def load_case():
    data = np.loadtxt(CASES / "outbuf_clock.csv", delimiter=",", comments="#", skiprows=2)
    return data[:, 0], data[:, 1]


# ----------------------------------------------------------------------------
# transitions
# ----------------------------------------------------------------------------
def test_case_file_rise_and_fall_apart():
    t, v = load_case()
    rise = transition_times(t, v, 0.2 * VDD, 0.8 * VDD, rising=True)
    fall = transition_times(t, v, 0.2 * VDD, 0.8 * VDD, rising=False)
    assert rise.size == 4 and fall.size == 4
    assert rise == pytest.approx(np.full(4, 90e-12), abs=0.1e-12)
    assert fall == pytest.approx(np.full(4, 60e-12), abs=0.1e-12)


def test_twenty_to_eighty_is_sixty_percent_of_a_linear_edge():
    t, v = clock(200e-12)
    rise = transition_times(t, v, 0.2 * VDD, 0.8 * VDD, rising=True)
    assert rise == pytest.approx(np.full(4, 120e-12), rel=1e-6)


def test_runt_is_not_a_transition():
    t = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-10
    v = np.array([0, 0.5, 0.1, 0.0, 1.2, 1.2, 1.2])   # up to 0.5 V and back, then a full edge
    rise = transition_times(t, v, 0.24, 0.96, rising=True)
    assert rise.size == 1
    assert rise[0] == pytest.approx((0.96 - 0.24) / 1.2 * 1e-10, rel=1e-6)


def test_levels_out_of_order_fail():
    t, v = clock(100e-12)
    with pytest.raises(ValueError):
        transition_times(t, v, 0.8 * VDD, 0.2 * VDD)


def test_garbled_waveform_fails():
    t, v = clock(100e-12)
    v[3] = np.nan
    with pytest.raises(ValueError):
        transition_times(t, v, 0.2 * VDD, 0.8 * VDD)
    with pytest.raises(ValueError):
        transition_times(t[::-1], v, 0.2 * VDD, 0.8 * VDD)


# ----------------------------------------------------------------------------
# worst
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(100e-12, 300e-12, 100e-12, 100e-12),
                                   (300e-12, 100e-12, 100e-12, 100e-12),
                                   (100e-12, 100e-12, 100e-12, 300e-12)])
def test_worst_edge_in_any_order(order):
    t, v = clock(100e-12, rise_full=list(order), fall_full=list(order[::-1]))
    rise = worst(transition_times(t, v, 0.2 * VDD, 0.8 * VDD, rising=True), "rise")
    fall = worst(transition_times(t, v, 0.2 * VDD, 0.8 * VDD, rising=False), "fall")
    assert rise == pytest.approx(180e-12, rel=1e-6)
    assert fall == pytest.approx(180e-12, rel=1e-6)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([], "rise")
    with pytest.raises(ValueError):
        worst([1e-10, np.nan], "rise")


# ----------------------------------------------------------------------------
# duty cycle
# ----------------------------------------------------------------------------
def test_case_file_duty():
    t, v = load_case()
    up = edge_times(t, v, 0.5 * VDD, rising=True)
    down = edge_times(t, v, 0.5 * VDD, rising=False)
    assert duty_cycle(up, down) == pytest.approx(0.40, abs=1e-6)


@pytest.mark.parametrize("high", [0.3, 0.5, 0.7])
def test_duty_is_the_high_share(high):
    t, v = clock(80e-12, high=high, cycles=6)
    up = edge_times(t, v, 0.5 * VDD, rising=True)
    down = edge_times(t, v, 0.5 * VDD, rising=False)
    assert duty_cycle(up, down) == pytest.approx(high, abs=1e-6)


def test_duty_with_a_missing_falling_edge_fails():
    rising = np.array([0.0, 1.0, 2.0, 3.0])
    falling = np.array([0.5, 2.5])
    with pytest.raises(ValueError):
        duty_cycle(rising, falling)


def test_duty_without_edges_fails():
    with pytest.raises(ValueError):
        duty_cycle([0.0], [0.5])
    with pytest.raises(ValueError):
        duty_cycle([0.0, 1.0], [])
    with pytest.raises(ValueError):
        duty_cycle([1.0, 0.0], [0.5])
