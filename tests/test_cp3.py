# ----------------------------------------------------------------------------
# test_cp3.py: CP3 DAC measurements
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from sscg.cp3 import (_sweep, dnl_worst_lsb, gate_at, inl_lsb, level_pwl, monotonic,  # noqa: E402
                      ripple_pct, settled_pct, step_lsq, tracking_pct, updown_pct,
                      window_error_pct, window_means)
from sscg.spice import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 2.2e-9
CODE = np.arange(64)


# ----------------------------------------------------------------------------
# step
# ----------------------------------------------------------------------------
def test_step_ignores_codes_below_16():
    current = STEP * CODE + 3e-12
    current[:16] = 0.0                  # wildly wrong low codes must not count
    assert step_lsq(CODE, current) == pytest.approx(STEP, rel=1e-9)


def test_step_keeps_sign_and_scale():
    assert step_lsq(CODE, -2 * STEP * CODE) == pytest.approx(-2 * STEP, rel=1e-9)


def test_step_needs_two_codes_in_range():
    with pytest.raises(ValueError):
        step_lsq([10, 16], [1e-9, 2e-9])


def test_step_rejects_garbled_input():
    current = STEP * CODE
    current[30] = np.nan
    with pytest.raises(ValueError):
        step_lsq(CODE, current)
    with pytest.raises(ValueError):
        step_lsq(CODE[:10], STEP * CODE)
    with pytest.raises(ValueError):
        step_lsq(CODE + 0.5, STEP * CODE)
    with pytest.raises(ValueError):
        step_lsq(CODE[::-1], STEP * CODE)


# ----------------------------------------------------------------------------
# linearity and monotonicity
# ----------------------------------------------------------------------------
def bow(inl):
    """A symmetric parabola about code 31.5 whose best-line INL is exactly inl LSB."""
    shape = (CODE - 31.5) ** 2
    shape = shape - shape.mean()        # best line through it is flat and zero
    return STEP * CODE + inl * STEP * shape / np.max(np.abs(shape))


@pytest.mark.parametrize("inl", [0.25, 0.5, 1.0])
def test_inl_of_a_known_bow(inl):
    assert inl_lsb(CODE, bow(inl)) == pytest.approx(inl, rel=1e-9)


def test_inl_is_the_same_for_the_down_direction():
    assert inl_lsb(CODE, -bow(0.5)) == pytest.approx(0.5, rel=1e-9)


def test_inl_rejects_a_flat_transfer():
    with pytest.raises(ValueError):
        inl_lsb(CODE, np.zeros(64))


def test_dnl_of_one_wide_step():
    current = STEP * CODE.astype(float)
    current[32:] += 0.3 * STEP          # step 31 to 32 is 1.3 LSB
    mean = (current[-1] - current[0]) / 63
    expected = max(abs(1.3 * STEP / mean - 1), abs(STEP / mean - 1))
    assert dnl_worst_lsb(CODE, current) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.3 * 63 / 63.3 - 1, rel=1e-9)


def test_monotonic_both_directions():
    assert monotonic(CODE, STEP * CODE) == 1
    assert monotonic(CODE, -STEP * CODE) == 1


def test_monotonic_catches_one_reversal_either_way():
    up = STEP * CODE.astype(float)
    up[32] = up[31] - 1e-12
    assert monotonic(CODE, up) == 0
    assert monotonic(CODE, -up) == 0
    flat = STEP * CODE.astype(float)
    flat[40] = flat[39]
    assert monotonic(CODE, flat) == 0


def test_monotonic_needs_consecutive_codes():
    with pytest.raises(ValueError):
        monotonic(CODE[::2], STEP * CODE[::2])


# ----------------------------------------------------------------------------
# up against down
# ----------------------------------------------------------------------------
def test_updown_picks_the_worst_code_in_either_order():
    up = STEP * CODE.astype(float)
    down = -STEP * CODE.astype(float)
    up[20] *= 1.05                      # up larger by 5 %
    down[40] *= 1.03                    # down larger by 3 %
    expected = 100 * 0.05 / 1.025
    assert updown_pct(CODE, up, down) == pytest.approx(expected, rel=1e-9)
    assert updown_pct(CODE, -down, -up) == pytest.approx(expected, rel=1e-9)


def test_updown_ignores_codes_below_16():
    up = STEP * CODE.astype(float)
    down = -STEP * CODE.astype(float)
    up[5] *= 2
    assert updown_pct(CODE, up, down) == pytest.approx(0.0, abs=1e-12)


def test_updown_rejects_swapped_signs():
    with pytest.raises(ValueError):
        updown_pct(CODE, -STEP * CODE, STEP * CODE)


# ----------------------------------------------------------------------------
# window error
# ----------------------------------------------------------------------------
def test_window_error_takes_the_larger_departure():
    current = STEP * CODE.astype(float)
    current[16] *= 1.08
    current[63] *= 0.96
    assert window_error_pct(CODE, current) == pytest.approx(8.0, rel=1e-9)
    current[16] = STEP * 16 * 0.92
    current[63] = STEP * 63 * 1.04
    assert window_error_pct(CODE, -current) == pytest.approx(8.0, rel=1e-9)


def test_window_error_needs_a_judged_code():
    with pytest.raises(ValueError):
        window_error_pct([1, 2, 3], [1e-9, 2e-9, 3e-9])


# ----------------------------------------------------------------------------
# files
# ----------------------------------------------------------------------------
def test_sweep_file_gives_the_written_step():
    code, current = _sweep(CASES, "cp3_up_600", "v(code)")
    assert code.size == 64
    assert step_lsq(code, current) == pytest.approx(2.222e-9, rel=1e-6)


def test_garbled_sweep_file_fails():
    with pytest.raises(SimulationError):
        _sweep(CASES, "cp3_garbled", "v(code)")


def test_missing_sweep_file_fails():
    with pytest.raises(SimulationError):
        _sweep(CASES, "cp3_no_such_run", "v(code)")


# ----------------------------------------------------------------------------
# tracking of the MIM capacitance and the force step
# ----------------------------------------------------------------------------
def test_tracking_zero_at_the_nominal_point():
    assert tracking_pct(2.2e-9, 120e-12, 12e-12, 0.2) == pytest.approx(0.0, abs=1e-9)


def test_tracking_follows_capacitance_and_step():
    # 10 % more capacitance and 5 % less step need 4.5 % more current
    assert tracking_pct(2.2e-9 * 1.1 * 0.95, 132e-12, 13.2e-12, 0.19) == pytest.approx(0.0, abs=1e-9)
    # a step that stays put while the capacitance grows reads low
    assert tracking_pct(2.2e-9, 132e-12, 13.2e-12, 0.2) == pytest.approx(100 / 1.1 - 100, rel=1e-9)


def test_tracking_catches_a_factor_of_two_and_its_sign():
    assert tracking_pct(4.4e-9, 120e-12, 12e-12, 0.2) == pytest.approx(100.0)
    assert tracking_pct(1.1e-9, 120e-12, 12e-12, 0.2) == pytest.approx(-50.0)


def test_tracking_rejects_bad_input():
    for args in ((0.0, 120e-12, 12e-12, 0.2), (2.2e-9, -1.0, 12e-12, 0.2),
                 (2.2e-9, 120e-12, 12e-12, float("nan")), (-2.2e-9, 120e-12, 12e-12, 0.2)):
        with pytest.raises(ValueError):
            tracking_pct(*args)


# ----------------------------------------------------------------------------
# window means, ripple and settling of the running reference
# ----------------------------------------------------------------------------
PERIOD = 40e-9


def sawtooth(mean, peak_to_peak, cycles=4, points=400):
    t = np.linspace(0.0, cycles * PERIOD, cycles * points + 1)
    phase = np.mod(t / PERIOD, 1.0)
    return t, mean + peak_to_peak * (phase - 0.5)


def test_window_means_of_a_sawtooth():
    t, current = sawtooth(1e-6, 0.2e-6)
    means = window_means(t, current, [(0.0, PERIOD), (PERIOD, 3 * PERIOD)])
    assert means == pytest.approx([1e-6, 1e-6], rel=1e-3)


def test_ripple_is_peak_to_peak_over_mean():
    t, current = sawtooth(1e-6, 0.02e-6)
    assert ripple_pct(t, current, PERIOD, 2 * PERIOD) == pytest.approx(2.0, rel=1e-2)
    t, current = sawtooth(-1e-6, 0.04e-6)
    assert ripple_pct(t, current, PERIOD, 2 * PERIOD) == pytest.approx(4.0, rel=1e-2)


def test_ripple_window_must_hold_samples():
    t, current = sawtooth(1e-6, 0.02e-6)
    with pytest.raises(ValueError):
        ripple_pct(t, current, 1.0, 2.0)


@pytest.mark.parametrize("late", [True, False])
def test_settled_sees_a_moving_last_cycle(late):
    means = np.full(6, 1e-6)
    if late:
        means[-1] *= 1.01                       # last cycle 1 % off
        assert settled_pct(means) == pytest.approx(1.0, rel=1e-6)
    else:
        means[0] *= 1.5                         # an older excursion does not count
        assert settled_pct(means) == pytest.approx(0.0, abs=1e-9)


def test_settled_needs_five_cycles():
    with pytest.raises(ValueError):
        settled_pct([1e-6] * 4)
    with pytest.raises(ValueError):
        settled_pct([1e-6, 1e-6, np.nan, 1e-6, 1e-6])


def test_level_pwl_changes_only_where_the_level_does():
    text = level_pwl([1.2, 1.2, 0.0], [0.0, 1e-7, 2e-7], 80e-12)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    assert values[0, 1] == 1.2 and values[-1, 1] == 0.0
    assert np.count_nonzero(np.diff(values[:, 1])) == 1


# ----------------------------------------------------------------------------
# start guess of the reference
# ----------------------------------------------------------------------------
def pmos_sweep(vdd=1.2, slope=0.045, at=0.7, current=1.8e-6):
    """A weak-inversion PMOS: current grows e-fold every slope volts as the gate falls."""
    gate = np.arange(vdd - 0.8, vdd - 0.2 + 1e-9, 1e-3)
    return gate, -current * np.exp((at - gate) / slope)


def test_gate_at_a_known_current():
    gate, current = pmos_sweep()
    assert gate_at(gate, current, 1.8e-6) == pytest.approx(0.7, abs=1e-6)
    assert gate_at(gate, current, 3.6e-6) == pytest.approx(0.7 - 0.045 * np.log(2), abs=1e-6)
    assert gate_at(gate, current, 0.9e-6) == pytest.approx(0.7 + 0.045 * np.log(2), abs=1e-6)


def test_gate_at_either_sweep_direction():
    gate, current = pmos_sweep()
    assert gate_at(gate[::-1], current[::-1], 2.5e-6) == pytest.approx(gate_at(gate, current, 2.5e-6))


def test_gate_at_fails_outside_the_sweep_or_on_garbled_input():
    gate, current = pmos_sweep()
    with pytest.raises(ValueError, match="outside the sweep"):
        gate_at(gate, current, 1.0)
    with pytest.raises(ValueError, match="outside the sweep"):
        gate_at(gate, current, 1e-15)
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        gate_at(gate, bad, 1.8e-6)
    with pytest.raises(ValueError, match="grow"):
        gate_at(gate, -current[::-1], 1.8e-6)
    with pytest.raises(ValueError, match="equal length"):
        gate_at(gate[:-1], current, 1.8e-6)
    with pytest.raises(ValueError, match="positive"):
        gate_at(gate, current, -1.8e-6)
