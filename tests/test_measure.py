# ----------------------------------------------------------------------------
# test_measure.py: tests of the loop's measurement readers
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from sscg.measure import (cycle_average, descent_phase_error, divider_steps,  # noqa: E402
                          edge_times, frequency, gain_match, periods, phase_error, power_mw,
                          ramp_spread, spread)

CASES = ROOT / "tests" / "cases"

F_NOMINAL = 600e6
F_MOD     = 31.25e3
PERIOD    = 1.0 / F_MOD
SAMPLE    = 40e-9
DEPTH     = 0.005


# ----------------------------------------------------------------------------
# synthesised waveforms
# ----------------------------------------------------------------------------
def square_wave(t, period, high_start, high_stop, edge, low=0.0, high=1.2):
    """Trapezoid clock whose 50 % crossings fall at high_start and high_stop of each period."""
    count = int(np.ceil(t[-1] / period)) + 1
    knots_t, knots_v = [], []
    for k in range(-1, count):
        start = k * period + high_start
        stop = k * period + high_stop
        knots_t += [start - edge / 2, start + edge / 2, stop - edge / 2, stop + edge / 2]
        knots_v += [low, high, high, low]
    return np.interp(t, knots_t, knots_v)


def triangle(t, phase):
    """0 at the top of a down-spread, 1 at its bottom, phase in periods."""
    position = np.mod(t / PERIOD + phase, 1.0)
    return 1.0 - np.abs(2.0 * position - 1.0)


def windows(periods_long):
    t = np.arange(0.0, periods_long * PERIOD, SAMPLE)
    for step in range(20):
        yield 0.05 * step, t


def noisy(t, f, rng):
    ripple = 1e-4 * np.sin(2 * np.pi * 1e6 * t + 0.4)
    return f * (1.0 + ripple + 2e-4 * rng.standard_normal(t.size))


# ----------------------------------------------------------------------------
# edges, periods and frequency
# ----------------------------------------------------------------------------
def test_square_wave_edges():
    period = 1.0 / 600e6
    t = np.arange(0.0, 20 * period, 7e-12) + 3e-12
    v = square_wave(t, period, 0.3e-9, 0.3e-9 + 0.4 * period, 60e-12)
    k = np.arange(20)
    rising = edge_times(t, v, 0.6, rising=True)
    falling = edge_times(t, v, 0.6, rising=False)
    expected_rising = k * period + 0.3e-9
    expected_falling = expected_rising + 0.4 * period
    expected_falling = expected_falling[expected_falling < t[-1]]
    assert rising == pytest.approx(expected_rising, abs=1e-15)
    assert falling == pytest.approx(expected_falling, abs=1e-15)


def test_sine_edges():
    f = 25e6
    theta = 0.7
    t = np.arange(0.0, 10 / f, 2e-12)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * f * t + theta)
    k = np.arange(1, 11)
    rising = edge_times(t, v, 0.6)
    falling = edge_times(t, v, 0.6, rising=False)
    assert rising == pytest.approx((k - theta / (2 * np.pi)) / f, abs=1e-14)
    assert falling == pytest.approx((k - 0.5 - theta / (2 * np.pi)) / f, abs=1e-14)


def test_chirp_frequency():
    f_start, rate = 100e6, 100e6 / 1e-6
    t = np.arange(0.0, 1e-6, 5e-12)
    v = np.sin(2 * np.pi * (f_start * t + 0.5 * rate * t * t))
    middle, f = frequency(edge_times(t, v, 0.0))
    assert f.size > 100
    assert f == pytest.approx(f_start + rate * middle, rel=1e-5)
    middle_p, period = periods(edge_times(t, v, 0.0))
    assert middle_p == pytest.approx(middle)
    assert period == pytest.approx(1.0 / f)


def test_edge_inputs_raise():
    t = np.linspace(0.0, 1e-9, 11)
    v = np.linspace(0.0, 1.2, 11)
    for bad_t, bad_v in [(t, v[:-1]), ([], []), (t[::-1], v), (np.r_[t[:5], t[4:-1]], v),
                         (t, np.where(t > 5e-10, np.nan, v)), (None, v), (t, "garbled")]:
        with pytest.raises(ValueError):
            edge_times(bad_t, bad_v, 0.6)
    with pytest.raises(ValueError):
        edge_times(t, v, np.nan)
    for bad_edges in [[1e-9], [], [2e-9, 1e-9], [1e-9, np.nan, 3e-9]]:
        with pytest.raises(ValueError):
            periods(bad_edges)
        with pytest.raises(ValueError):
            frequency(bad_edges)


# ----------------------------------------------------------------------------
# phase error
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("delay", [1.3e-9, -0.7e-9])
def test_phase_error_sign(delay):
    ref = np.arange(50) * 40e-9 + 5e-9
    error, times = phase_error(ref, ref + delay)
    assert times == pytest.approx(ref)
    assert error == pytest.approx(np.full(ref.size, delay), abs=1e-15)


def test_phase_error_skips_unmatched_edges():
    ref = np.arange(10) * 40e-9 + 5e-9
    div = np.r_[ref[:3] + 2e-9, ref[5:] - 3e-9, ref[-1] + 30e-9]
    error, times = phase_error(ref, div)
    assert times == pytest.approx(np.r_[ref[:3], ref[5:]])
    assert error == pytest.approx(np.r_[np.full(3, 2e-9), np.full(5, -3e-9)], abs=1e-15)

    # a divided clock 25 ns late is nearer the next reference edge, 15 ns early
    error, times = phase_error(ref, ref + 25e-9)
    assert error == pytest.approx(np.full(times.size, -15e-9), abs=1e-15)


def test_phase_error_inputs_raise():
    ref = np.arange(10) * 40e-9
    for bad_ref, bad_div in [(ref, []), ([], ref), (ref[:1], ref), (ref[::-1], ref),
                             (ref, np.r_[ref[:4], np.nan]), (ref, None)]:
        with pytest.raises(ValueError):
            phase_error(bad_ref, bad_div)


# ----------------------------------------------------------------------------
# cycle average
# ----------------------------------------------------------------------------
def test_cycle_average_of_ramp_and_steps():
    t = np.linspace(0.0, 10e-9, 101)
    ramp = 3.0 * t / 1e-9
    edges = np.array([0.25e-9, 1.33e-9, 4.07e-9, 9.5e-9])
    middle, average = cycle_average(t, ramp, edges)
    assert middle == pytest.approx(0.5 * (edges[:-1] + edges[1:]))
    assert average == pytest.approx(3.0 * middle / 1e-9, rel=1e-12)

    # piecewise-linear current, 2 mA for the first 3 ns and 0.5 mA after
    t = np.array([0.0, 3e-9, 3e-9 + 1e-15, 8e-9])
    current = np.array([2e-3, 2e-3, 0.5e-3, 0.5e-3])
    _, average = cycle_average(t, current, [1e-9, 3e-9, 7e-9])
    assert average == pytest.approx([2e-3, 0.5e-3], rel=1e-5)
    _, average = cycle_average(t, current, [0.0, 6e-9])
    assert average == pytest.approx([(6e-12 + 1.5e-12) / 6e-9], rel=1e-5)


def test_cycle_average_inputs_raise():
    t = np.linspace(0.0, 10e-9, 11)
    y = np.ones(11)
    for bad in [[2e-9], [1e-9, 11e-9], [-1e-9, 2e-9], [3e-9, 2e-9], [1e-9, np.nan]]:
        with pytest.raises(ValueError):
            cycle_average(t, y, bad)
    with pytest.raises(ValueError):
        cycle_average(t, y[:-1], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        cycle_average(t, np.r_[y[:-1], np.nan], [1e-9, 2e-9])


# ----------------------------------------------------------------------------
# power
# ----------------------------------------------------------------------------
def supply_case():
    data = np.loadtxt(CASES / "measure_supply_current.csv", delimiter=",", comments="#")
    return data[:, 0], data[:, 1]


def test_power_of_known_current():
    t, i_vdd = supply_case()
    # mean drawn current over 0 to 4 ns is 2 mA, over 0.5 to 3.5 ns 2.25 mA
    assert power_mw(t, -i_vdd, 1.2, 0.0, 4e-9) == pytest.approx(2.4, rel=1e-12)
    assert power_mw(t, -i_vdd, 1.2, 0.5e-9, 3.5e-9) == pytest.approx(2.7, rel=1e-12)
    assert power_mw(t, -i_vdd, np.full(t.size, 1.2), 0.0, 4e-9) == pytest.approx(2.4, rel=1e-12)
    assert power_mw(t, -i_vdd, 1.26, 0.0, 4e-9) == pytest.approx(2.52, rel=1e-12)


def test_power_sign_and_inputs_raise():
    t, i_vdd = supply_case()
    with pytest.raises(ValueError, match="negative"):
        power_mw(t, i_vdd, 1.2, 0.0, 4e-9)
    for window in [(3e-9, 1e-9), (0.0, 6e-9), (-1e-9, 2e-9), (1e-9, np.nan)]:
        with pytest.raises(ValueError):
            power_mw(t, -i_vdd, 1.2, *window)
    with pytest.raises(ValueError):
        power_mw(t, -i_vdd[:-1], 1.2, 0.0, 4e-9)
    with pytest.raises(ValueError):
        power_mw(t, -i_vdd, np.full(t.size - 1, 1.2), 0.0, 4e-9)
    with pytest.raises(ValueError):
        power_mw(t, -i_vdd, -1.2, 0.0, 4e-9)
    with pytest.raises(ValueError):
        power_mw(t, np.r_[-i_vdd[:-1], np.nan], 1.2, 0.0, 4e-9)


# ----------------------------------------------------------------------------
# spread
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("periods_long", [1.25, 2.5])
def test_spread_ideal_down_spread(periods_long):
    for phase, t in windows(periods_long):
        f = F_NOMINAL * (1.0 - DEPTH * triangle(t, phase))
        found = spread(t, f, F_NOMINAL, F_MOD)
        assert found["spread_pp_pct"] == pytest.approx(0.5, abs=0.005), phase
        assert found["spread_top_pct"] == pytest.approx(0.0, abs=0.005), phase
        assert found["mean_offset_pct"] == pytest.approx(-0.25, abs=0.005), phase
        assert found["top_vertices"][:, 1] == pytest.approx(F_NOMINAL, rel=1e-7)
        assert found["bottom_vertices"][:, 1] == pytest.approx(F_NOMINAL * (1 - DEPTH), rel=1e-7)


def test_spread_vertex_times():
    t = np.arange(0.0, 2.5 * PERIOD, SAMPLE)
    f = F_NOMINAL * (1.0 - DEPTH * triangle(t, 0.1))
    found = spread(t, f, F_NOMINAL, F_MOD)
    # tops at 0.9 and 1.9 periods, bottoms at 0.4, 1.4 and 2.4
    assert found["top_vertices"][:, 0] / PERIOD == pytest.approx([0.9, 1.9], abs=1e-6)
    assert found["bottom_vertices"][:, 0] / PERIOD == pytest.approx([0.4, 1.4, 2.4], abs=1e-6)


@pytest.mark.parametrize("top_values", [(1.001, 1.0), (1.0, 1.001)])
def test_spread_top_is_the_highest_vertex(top_values):
    # tops at 0.5 and 1.5 periods, one of them 0.1 % above nominal
    t = np.arange(0.0, 2.5 * PERIOD, SAMPLE)
    corner_t = np.array([0.0, 0.5, 1.0, 1.5, 2.0, 2.5]) * PERIOD
    corner_f = F_NOMINAL * np.array([1 - DEPTH, top_values[0], 1 - DEPTH, top_values[1],
                                     1 - DEPTH, 1.0])
    found = spread(t, np.interp(t, corner_t, corner_f), F_NOMINAL, F_MOD)
    assert found["spread_top_pct"] == pytest.approx(0.1, abs=1e-6)
    assert found["spread_pp_pct"] == pytest.approx(0.55, abs=1e-6)


@pytest.mark.parametrize("periods_long", [1.25, 2.5])
def test_spread_with_ripple_and_noise(periods_long):
    # 0.02 % rms white noise gives each window a spread error of about
    # 0.003 % rms at 1.25 periods, so single windows get 0.01 and the mean
    # over every phase is held to 0.002.
    rng = np.random.default_rng(20240)
    spreads, tops = [], []
    for phase, t in windows(periods_long):
        f = noisy(t, F_NOMINAL * (1.0 - DEPTH * triangle(t, phase)), rng)
        found = spread(t, f, F_NOMINAL, F_MOD)
        assert found["spread_pp_pct"] == pytest.approx(0.5, abs=0.01), phase
        assert found["spread_top_pct"] == pytest.approx(0.0, abs=0.01), phase
        assert found["mean_offset_pct"] == pytest.approx(-0.25, abs=0.005), phase
        spreads.append(found["spread_pp_pct"])
        tops.append(found["spread_top_pct"])
    assert np.mean(spreads) == pytest.approx(0.5, abs=0.002)
    assert np.mean(tops) == pytest.approx(0.0, abs=0.002)


@pytest.mark.parametrize("periods_long", [1.25, 2.5])
def test_spread_halved_depth_fails_the_limit(periods_long):
    rng = np.random.default_rng(7)
    for phase, t in windows(periods_long):
        f = noisy(t, F_NOMINAL * (1.0 - 0.5 * DEPTH * triangle(t, phase)), rng)
        found = spread(t, f, F_NOMINAL, F_MOD)
        assert found["spread_pp_pct"] == pytest.approx(0.25, abs=0.01), phase
        assert not 0.45 <= found["spread_pp_pct"] <= 0.55


@pytest.mark.parametrize("periods_long", [1.25, 2.5])
def test_spread_inverted_triangle(periods_long):
    for phase, t in windows(periods_long):
        f = F_NOMINAL * (1.0 + DEPTH * triangle(t, phase))
        found = spread(t, f, F_NOMINAL, F_MOD)
        assert found["spread_pp_pct"] == pytest.approx(0.5, abs=0.005), phase
        assert found["spread_top_pct"] == pytest.approx(0.5, abs=0.005), phase
        assert found["mean_offset_pct"] == pytest.approx(0.25, abs=0.005), phase


def test_spread_flat_profile_reads_zero():
    rng = np.random.default_rng(11)
    t = np.arange(0.0, 2.5 * PERIOD, SAMPLE)
    found = spread(t, noisy(t, np.full(t.size, F_NOMINAL), rng), F_NOMINAL, F_MOD)
    assert found["spread_pp_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["spread_top_pct"] == pytest.approx(0.0, abs=0.01)


def test_spread_inputs_raise():
    for periods_long in [0.9, 1.05]:
        t = np.arange(0.0, periods_long * PERIOD, SAMPLE)
        f = F_NOMINAL * (1.0 - DEPTH * triangle(t, 0.3))
        with pytest.raises(ValueError, match="periods"):
            spread(t, f, F_NOMINAL, F_MOD)

    t = np.arange(0.0, 1.5 * PERIOD, SAMPLE)
    f = F_NOMINAL * (1.0 - DEPTH * triangle(t, 0.3))
    bad_f = f.copy()
    bad_f[100] = np.nan
    for args in [(t, bad_f, F_NOMINAL, F_MOD), ([], [], F_NOMINAL, F_MOD),
                 (t, f[:-1], F_NOMINAL, F_MOD), (t[::-1], f, F_NOMINAL, F_MOD),
                 (t, f, 0.0, F_MOD), (t, f, F_NOMINAL, -F_MOD), (t, f, np.nan, F_MOD),
                 (None, f, F_NOMINAL, F_MOD)]:
        with pytest.raises(ValueError):
            spread(*args)


# ----------------------------------------------------------------------------
# spread from the locked level, one descent and the start of the ascent
# ----------------------------------------------------------------------------
TOP, BOTTOM, SETTLE, GUARD = 1.09e-6, 17.09e-6, 0.2e-6, 1e-6


def ramp_profile(depth=0.005, f0=600e6, top=TOP, half=16e-6, stop=24.7e-6, lead=0.0):
    t = np.arange(0.0, stop, 40e-9)
    x = np.clip(t - top, 0.0, None)
    falling = np.minimum(x, half) / half
    rising = np.clip(x - half, 0.0, None) / half
    f = f0 * (1.0 + lead - depth * (falling - rising))
    return t, f


def test_ramp_spread_reads_depth_and_vertex():
    t, f = ramp_profile()
    read = ramp_spread(t, f, 600e6, SETTLE, TOP, BOTTOM, GUARD)
    assert read["spread_pp_pct"] == pytest.approx(0.5, abs=0.005)
    assert read["spread_pp_pct"] == pytest.approx(0.5, rel=1e-6)
    assert read["spread_top_pct"] == pytest.approx(0.0, abs=1e-9)
    assert read["bottom_vertex"][0] == pytest.approx(BOTTOM, abs=1e-9)


def test_ramp_spread_catches_halved_depth_and_lifted_level():
    t, f = ramp_profile(depth=0.0025, lead=0.001)
    read = ramp_spread(t, f, 600e6, SETTLE, TOP, BOTTOM, GUARD)
    assert read["spread_pp_pct"] == pytest.approx(0.25, rel=1e-6)
    assert read["spread_top_pct"] == pytest.approx(0.1, rel=1e-6)


def test_ramp_spread_takes_the_level_before_the_top_turn():
    # a start transient before SETTLE is left out; a descent that lags the
    # turn (the loop's transient) does not lower the level
    t, f = ramp_profile()
    f[t < SETTLE] += 600e6 * 0.01
    f[(t >= TOP) & (t < TOP + 2e-6)] = 600e6
    read = ramp_spread(t, f, 600e6, SETTLE, TOP, BOTTOM, GUARD)
    assert read["spread_pp_pct"] == pytest.approx(0.5, abs=0.005)
    assert read["locked_hz"] == pytest.approx(600e6, rel=1e-12)
    # the same transient inside the locked span moves the level
    read = ramp_spread(t, f, 600e6, 0.0, TOP, BOTTOM, GUARD)
    assert read["spread_top_pct"] > 0.05


def test_ramp_spread_refuses_an_inverted_triangle():
    t, f = ramp_profile()
    with pytest.raises(ValueError, match="down-spread"):
        ramp_spread(t, 1.2e9 - f, 600e6, SETTLE, TOP, BOTTOM, GUARD)


def test_ramp_spread_refuses_swapped_turns_and_short_missing_or_garbled_input():
    t, f = ramp_profile()
    with pytest.raises(ValueError, match="order"):
        ramp_spread(t, f, 600e6, SETTLE, BOTTOM, TOP, GUARD)
    with pytest.raises(ValueError, match="order"):
        ramp_spread(t, f, 600e6, TOP + 1e-6, TOP, BOTTOM, GUARD)
    with pytest.raises(ValueError, match="ends"):
        ramp_spread(t[t < 18e-6], f[t < 18e-6], 600e6, SETTLE, TOP, BOTTOM, GUARD)
    with pytest.raises(ValueError, match="locked level"):
        ramp_spread(t[t > 1e-6], f[t > 1e-6], 600e6, SETTLE, TOP, BOTTOM, GUARD)
    for args in [(None, f), (t, None), (t, f[:-1]), ([], [])]:
        with pytest.raises(ValueError):
            ramp_spread(*args, 600e6, SETTLE, TOP, BOTTOM, GUARD)
    with pytest.raises(ValueError):
        ramp_spread(t, f, 600e6, SETTLE, None, BOTTOM, GUARD)
    f[300] = np.nan
    with pytest.raises(ValueError):
        ramp_spread(t, f, 600e6, SETTLE, TOP, BOTTOM, GUARD)


def test_ramp_spread_refuses_turns_far_from_the_crossing():
    t, f = ramp_profile()
    with pytest.raises(ValueError, match="cross"):
        ramp_spread(t, f, 600e6, SETTLE, TOP, BOTTOM - 2e-6, 0.5e-6)


# ----------------------------------------------------------------------------
# phase error of the descent and the CP3 path's gain
# ----------------------------------------------------------------------------
def test_divider_steps_move_the_edges_after_each_step():
    # one cycle of N - 1 against a mean of N: the next edge comes a period early
    steps = divider_steps([24, 23, 24, 25, 24], [24.0] * 5, 600e6)
    assert steps == pytest.approx(np.array([0, 0, -1, -1, 0]) / 600e6, abs=1e-18)
    # against a fractional mean the steps stay within a period
    steps = divider_steps([24, 24, 23, 24], [23.75] * 4, 600e6)
    assert steps * 600e6 == pytest.approx([0, 0.25, 0.5, -0.25])


def test_divider_steps_refuse_bad_input():
    for args in [([24, 24], [24.0], 600e6), ([24, np.nan], [24.0, 24.0], 600e6),
                 (None, [24.0], 600e6), ([24], [24.0], 0.0)]:
        with pytest.raises(ValueError):
            divider_steps(*args)


def descent_record(peak, level=20e-12, at=12e-6, noise=0.0):
    times = 10e-9 + np.arange(700) / 25e6
    errors = np.full(times.size, level)
    errors[:3] = 1e-9                                   # start left out
    errors += peak * np.clip((times - TOP) / (at - TOP), 0, 1) * (times < BOTTOM)
    return times, errors + noise * np.sin(np.arange(times.size))


@pytest.mark.parametrize("peak", [-3.3e-9, 1.0e-9])
def test_descent_error_keeps_its_sign_and_drops_the_level(peak):
    times, errors = descent_record(peak)
    found = descent_phase_error(times, errors, SETTLE, TOP, BOTTOM)
    assert found["level"] == pytest.approx(20e-12, abs=1e-15)
    assert found["peak"] == pytest.approx(peak, rel=1e-3)
    assert TOP + 10e-6 < found["peak_at"] < BOTTOM


def test_descent_error_picks_the_larger_of_either_sign_in_both_orders():
    times, errors = descent_record(-1e-9)
    errors[(times > 14e-6) & (times < 15e-6)] += 3e-9     # +2 ns beats -1 ns
    assert descent_phase_error(times, errors, SETTLE, TOP, BOTTOM)["peak"] == pytest.approx(2e-9, rel=1e-3)
    times, errors = descent_record(1e-9)
    errors[(times > 4e-6) & (times < 5e-6)] -= 3e-9
    assert descent_phase_error(times, errors, SETTLE, TOP, BOTTOM)["peak"] < -2e-9
    # past the bottom turn nothing counts
    times, errors = descent_record(-1e-9)
    errors[times > BOTTOM + 0.1e-6] = -9e-9
    assert descent_phase_error(times, errors, SETTLE, TOP, BOTTOM)["peak"] == pytest.approx(-1e-9, rel=1e-3)


def test_descent_error_refuses_bad_input():
    times, errors = descent_record(-1e-9)
    with pytest.raises(ValueError, match="order"):
        descent_phase_error(times, errors, SETTLE, BOTTOM, TOP)
    with pytest.raises(ValueError, match="locked"):
        descent_phase_error(times[times > TOP], errors[times > TOP], SETTLE, TOP, BOTTOM)
    with pytest.raises(ValueError, match="descent"):
        descent_phase_error(times[times < TOP], errors[times < TOP], SETTLE, TOP, BOTTOM)
    for args in [(None, errors), (times, errors[:-1]), (times[::-1], errors)]:
        with pytest.raises(ValueError):
            descent_phase_error(*args, SETTLE, TOP, BOTTOM)
    errors[200] = np.nan
    with pytest.raises(ValueError):
        descent_phase_error(times, errors, SETTLE, TOP, BOTTOM)


def test_gain_match_from_the_dead_cp3_error():
    assert gain_match(-1e-9, -3.3e-9) == pytest.approx(0.697, abs=1e-3)
    assert gain_match(1e-9, -3.3e-9) == pytest.approx(1.303, abs=1e-3)
    assert gain_match(-3.3e-9, -3.3e-9) == pytest.approx(0.0, abs=1e-12)
    assert gain_match(-6.6e-9, -3.3e-9) == pytest.approx(-1.0, abs=1e-12)
    for error, dead in [(np.nan, -3.3e-9), (-1e-9, np.nan), (None, -3.3e-9), (-1e-9, 0.0), (-1e-9, 1e-12)]:
        with pytest.raises(ValueError):
            gain_match(error, dead)
