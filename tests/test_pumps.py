# ----------------------------------------------------------------------------
# test_pumps.py: detector, pump and filter measurements
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from sscg.measure import edge_times
from sscg.pumps import (charge_ratios, clock_pwl, code_pwl, compliance_pct,  # noqa: E402
                        complement_skew, currents_at, cycle_charge, cycle_pulses, detector_gain,
                        detector_widths, force_level, force_nodeset, force_settle_worst,
                        LEAKS, leak_worst, pump_currents, pump_ratio,
                        resistance_capacitance, settle_time)
from sscg.spice import SimulationError, read_measures, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"

VDD    = 1.2
HALF   = 0.6
PERIOD = 40e-9
EDGE   = 40e-12
STEP   = 2e-12


# ----------------------------------------------------------------------------
# synthesised waveforms
# ----------------------------------------------------------------------------
def pulses(t, starts, widths, edge=EDGE, high=VDD):
    """Trapezoid pulses whose half-level crossings fall at start and start + width."""
    knots_t, knots_v = [t[0]], [0.0]
    for start, width in zip(starts, widths):
        knots_t += [start - edge / 2, start + edge / 2,
                    start + width - edge / 2, start + width + edge / 2]
        knots_v += [0.0, high, high, 0.0]
    knots_t.append(t[-1])
    knots_v.append(0.0)
    return np.interp(t, knots_t, knots_v)


def time_axis(cycles=3):
    return np.arange(0.0, cycles * PERIOD, STEP)


def windows(cycles=3, guard=4e-9, first=5e-9):
    return [(first + k * PERIOD - guard, first + k * PERIOD - guard + PERIOD) for k in range(cycles)]


# ----------------------------------------------------------------------------
# crossings and pulses
# ----------------------------------------------------------------------------
def test_edges_rising_and_falling_are_apart():
    t = time_axis(1)
    v = pulses(t, [5e-9], [2e-9])
    assert edge_times(t, v, HALF, rising=True) == pytest.approx([5e-9], abs=1e-13)
    assert edge_times(t, v, HALF, rising=False) == pytest.approx([7e-9], abs=1e-13)


def test_cycle_pulses_width_and_start():
    t = time_axis()
    starts = [5.2e-9, 45.1e-9, 85.3e-9]
    widths = [0.5e-9, 1.5e-9, 0.25e-9]
    found_starts, found_widths = cycle_pulses(t, pulses(t, starts, widths), HALF, windows())
    assert found_starts == pytest.approx(starts, abs=1e-13)
    assert found_widths == pytest.approx(widths, abs=1e-13)


def test_cycle_pulses_missing_pulse_fails():
    t = time_axis()
    v = pulses(t, [5.2e-9, 85.3e-9], [0.5e-9, 0.5e-9])
    with pytest.raises(ValueError, match="0 pulses"):
        cycle_pulses(t, v, HALF, windows())


def test_cycle_pulses_two_pulses_in_a_window_fail():
    t = time_axis()
    v = pulses(t, [5.2e-9, 7e-9, 45e-9, 85e-9], [0.5e-9] * 4)
    with pytest.raises(ValueError, match="2 pulses"):
        cycle_pulses(t, v, HALF, windows())


def test_cycle_pulses_stuck_high_fails():
    t = time_axis()
    v = pulses(t, [5e-9, 45e-9, 85e-9], [0.5e-9, 0.5e-9, 60e-9])
    with pytest.raises(ValueError, match="does not end"):
        cycle_pulses(t, v, HALF, windows())


def test_detector_widths_overlap_is_the_reset():
    t = time_axis()
    # ref leads by 1 ns in the middle cycle, fdiv leads by 1 ns in the last
    up = pulses(t, [5e-9, 45e-9, 86e-9], [0.5e-9, 1.5e-9, 0.5e-9])
    dn = pulses(t, [5e-9, 46e-9, 85e-9], [0.5e-9, 0.5e-9, 1.5e-9])
    up_widths, dn_widths, overlaps = detector_widths(t, up, dn, HALF, windows())
    assert up_widths == pytest.approx([0.5e-9, 1.5e-9, 0.5e-9], abs=1e-13)
    assert dn_widths == pytest.approx([0.5e-9, 0.5e-9, 1.5e-9], abs=1e-13)
    assert overlaps == pytest.approx([0.5e-9] * 3, abs=1e-13)


def test_detector_widths_reject_garbled_input():
    t = time_axis()
    up = pulses(t, [5e-9, 45e-9, 85e-9], [0.5e-9] * 3)
    with pytest.raises(ValueError, match="samples"):
        detector_widths(t, up, up[:-1], HALF, windows())
    broken = up.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        detector_widths(t, up, broken, HALF, windows())
    with pytest.raises(ValueError, match="increasing"):
        detector_widths(t[::-1], up, up, HALF, windows())


def test_detector_gain_sign():
    lags = [0.0, 1e-9, -1e-9]
    up = [0.5e-9, 1.5e-9, 0.5e-9]
    dn = [0.5e-9, 0.5e-9, 1.5e-9]
    assert detector_gain(up, dn, lags) == pytest.approx([1.0, 1.0])
    # swapped outputs read as a detector of the wrong sign
    assert detector_gain(dn, up, lags) == pytest.approx([-1.0, -1.0])
    # a detector of half the gain is not mistaken for a good one
    assert detector_gain([0.5e-9, 1.0e-9, 0.5e-9], [0.5e-9, 0.5e-9, 1.0e-9], lags) == pytest.approx([0.5, 0.5])


def test_detector_gain_needs_a_lag_and_equal_lengths():
    with pytest.raises(ValueError, match="no cycle"):
        detector_gain([1e-9], [1e-9], [0.0])
    with pytest.raises(ValueError, match="length"):
        detector_gain([1e-9, 1e-9], [1e-9], [1e-9, 0.0])


def test_complement_skew():
    t = time_axis()
    starts = [5e-9, 45e-9, 85e-9]
    true = pulses(t, starts, [0.5e-9] * 3)
    late = VDD - pulses(t, [s + 20e-12 for s in starts], [0.5e-9] * 3)
    assert complement_skew(t, true, late, HALF, windows()) == pytest.approx(20e-12, abs=1e-13)
    aligned = VDD - true
    assert complement_skew(t, true, aligned, HALF, windows()) == pytest.approx(0.0, abs=1e-13)


# ----------------------------------------------------------------------------
# charge
# ----------------------------------------------------------------------------
def test_cycle_charge_of_pulses():
    t = time_axis(4)
    current = 2.5e-6 * pulses(t, [5e-9, 45e-9, 85e-9], [1e-9, 2e-9, 0.5e-9], high=1.0)
    current -= 1.875e-6 * pulses(t, [5e-9, 45e-9, 85e-9], [1e-9, 1e-9, 1e-9], high=1.0)
    charges = cycle_charge(t, current, windows())
    expected = [2.5e-15 - 1.875e-15, 5.0e-15 - 1.875e-15, 1.25e-15 - 1.875e-15]
    assert charges == pytest.approx(expected, rel=1e-3)


def test_cycle_charge_window_outside_record_fails():
    t = time_axis(1)
    with pytest.raises(ValueError, match="outside"):
        cycle_charge(t, np.zeros_like(t), [(-1e-9, 10e-9)])


# ----------------------------------------------------------------------------
# pump currents, ratio and compliance
# ----------------------------------------------------------------------------
def test_currents_at_levels_and_range():
    v = np.linspace(0.4, 0.8, 21)
    current = 2.5e-6 * (1 + 0.01 * (v - 0.6))
    assert currents_at(v, current, [0.4, 0.6, 0.8]) == pytest.approx(
        2.5e-6 * np.array([0.998, 1.0, 1.002]))
    with pytest.raises(ValueError, match="outside"):
        currents_at(v, current, [0.3])


def test_compliance_worst_end_in_both_orders():
    v = np.linspace(0.4, 0.8, 21)
    low_worst = 2.5e-6 * np.interp(v, [0.4, 0.6, 0.8], [0.97, 1.0, 1.01])
    high_worst = 2.5e-6 * np.interp(v, [0.4, 0.6, 0.8], [1.01, 1.0, 0.97])
    assert compliance_pct(v, low_worst, (0.4, 0.8), 0.6) == pytest.approx(3.0, rel=1e-6)
    assert compliance_pct(v, high_worst, (0.4, 0.8), 0.6) == pytest.approx(3.0, rel=1e-6)


def test_compliance_sees_a_dip_inside_the_window():
    v = np.linspace(0.4, 0.8, 21)
    current = 2.5e-6 * np.ones_like(v)
    current[5] *= 0.9
    assert compliance_pct(v, current, (0.4, 0.8), 0.6) == pytest.approx(10.0, rel=1e-6)


def test_compliance_needs_the_whole_window():
    v = np.linspace(0.5, 0.8, 16)
    with pytest.raises(ValueError, match="does not cover"):
        compliance_pct(v, np.ones_like(v), (0.4, 0.8), 0.6)
    with pytest.raises(ValueError, match="no current"):
        compliance_pct(np.linspace(0.4, 0.8, 5), np.zeros(5), (0.4, 0.8), 0.6)


def test_pump_currents_from_a_written_sweep():
    columns = read_wrdata(CASES / "pumps_static.txt")
    currents = pump_currents(columns)
    v = columns["v-sweep"]
    assert currents_at(v, currents["ip1_up"], [0.6])[0] == pytest.approx(2.5e-6)
    assert currents_at(v, currents["ip2_up"], [0.6])[0] == pytest.approx(1.875e-6)
    assert currents_at(v, currents["ip1_dn"], [0.4])[0] == pytest.approx(2.45e-6)
    assert compliance_pct(v, currents["ip1_dn"], (0.4, 0.8), 0.6) == pytest.approx(2.0)
    assert compliance_pct(v, currents["ip2_dn"], (0.4, 0.8), 0.6) == pytest.approx(0.0)


def test_pump_currents_missing_column_fails():
    columns = read_wrdata(CASES / "pumps_static_missing.txt")
    with pytest.raises(ValueError, match="i\\(vmxa\\)"):
        pump_currents(columns)


def test_pump_currents_wrong_direction_fails():
    columns = read_wrdata(CASES / "pumps_static.txt")
    columns["i(vmca)"] = -columns["i(vmca)"]
    with pytest.raises(ValueError, match="ip1_up"):
        pump_currents(columns)


def test_garbled_sweep_file_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "pumps_no_such_file.txt")


def test_pump_ratio():
    assert pump_ratio(2.5e-6, 2.5e-6, 1.875e-6, 1.875e-6) == pytest.approx(0.75)
    assert pump_ratio(2.5e-6, 2.4e-6, 1.9e-6, 1.8e-6) == pytest.approx(3.7 / 4.9)
    # CP1 and CP2 swapped is caught
    assert pump_ratio(1.875e-6, 1.875e-6, 2.5e-6, 2.5e-6) == pytest.approx(4 / 3)
    with pytest.raises(ValueError):
        pump_ratio(2.5e-6, 0.0, 1.875e-6, 1.875e-6)
    with pytest.raises(ValueError):
        pump_ratio(2.5e-6, float("nan"), 1.875e-6, 1.875e-6)


# ----------------------------------------------------------------------------
# filter
# ----------------------------------------------------------------------------
def test_resistance_capacitance_from_admittance():
    frequency = 100e3
    r1, c2 = 18e3, 12e-12
    resistance, capacitance = resistance_capacitance(1 / r1, 2 * math.pi * frequency * c2, frequency)
    assert resistance == pytest.approx(r1)
    assert capacitance == pytest.approx(c2)
    with pytest.raises(ValueError):
        resistance_capacitance(-1 / r1, 1e-6, frequency)
    with pytest.raises(ValueError):
        resistance_capacitance(1 / r1, -1e-6, frequency)
    with pytest.raises(ValueError):
        resistance_capacitance(float("inf"), 1e-6, frequency)


def test_settle_time_of_an_exponential():
    tau = 150e-9
    t = np.linspace(0, 2e-6, 20001)
    v = 0.5 + 0.1 * np.exp(-t / tau)
    assert settle_time(t, v, 0.0, 2e-6, 1e-3) == pytest.approx(tau * math.log(100), rel=1e-3)
    rising = 0.7 - 0.2 * np.exp(-t / (2 * tau))
    final = 0.2 * math.exp(-2e-6 / (2 * tau))
    expected = 2 * tau * math.log(0.2 / (1e-3 + final))
    assert settle_time(t, rising, 0.0, 2e-6, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_time_fails_when_never_settled_or_outside():
    t = np.linspace(0, 1e-6, 1001)
    ramp = 0.5 + 0.1 * t / 1e-6
    with pytest.raises(ValueError, match="never settles"):
        settle_time(t, ramp, 0.0, 1e-6, 1e-3)
    with pytest.raises(ValueError, match="inside the record"):
        settle_time(t, ramp, 0.0, 2e-6, 1e-3)


FORCED = [{"level": "mid", "target": 0.6005}, {"level": "lo", "target": 0.5008},
          {"level": "hi", "target": 0.6992}, {"level": "mid", "target": 0.6001},
          {"level": "released"}]


def test_force_level_reads_the_first_window_of_a_level():
    assert force_level(FORCED, "mid") == pytest.approx(0.6005)
    assert force_level(FORCED, "lo") == pytest.approx(0.5008)
    assert force_level(FORCED[::-1][1:], "mid") == pytest.approx(0.6001)


def test_force_level_fails_on_a_missing_or_garbled_level():
    with pytest.raises(ValueError, match="not forced"):
        force_level(FORCED[1:3], "mid")
    with pytest.raises(ValueError, match="no positive target"):
        force_level([{"level": "mid"}], "mid")
    with pytest.raises(ValueError, match="no positive target"):
        force_level([{"level": "mid", "target": float("nan")}], "mid")
    with pytest.raises(ValueError, match="no positive target"):
        force_level([{"level": "mid", "target": -0.6}], "mid")


def settled(level, vc, vx):
    return {"level": level, "target": 0.6, "settle_vc": vc, "settle_vx": vx}


def test_force_settle_worst_takes_the_slowest_node_and_window():
    forced = [settled("mid", 0.0, 0.0), settled("lo", 0.50e-6, 0.52e-6),
              settled("hi", 0.92e-6, 0.90e-6), settled("mid", 0.31e-6, 0.30e-6),
              {"level": "released"}]
    assert force_settle_worst(forced) == pytest.approx(0.92e-6)
    assert force_settle_worst(forced[::-1]) == pytest.approx(0.92e-6)
    forced[2] = settled("hi", 0.40e-6, 0.95e-6)
    assert force_settle_worst(forced) == pytest.approx(0.95e-6)


def test_force_settle_worst_fails_on_a_missing_or_garbled_time():
    with pytest.raises(ValueError, match="no settle_vx"):
        force_settle_worst([{"level": "lo", "settle_vc": 0.5e-6}])
    with pytest.raises(ValueError, match="no settle_vc"):
        force_settle_worst([settled("hi", float("nan"), 0.5e-6)])
    with pytest.raises(ValueError, match="no settle_vc"):
        force_settle_worst([settled("hi", -1e-7, 0.5e-6)])
    with pytest.raises(ValueError, match="no forced window"):
        force_settle_worst([{"level": "released"}])


def test_leak_worst_takes_the_largest_magnitude_of_either_sign():
    found = {"leak_c_lo": 4e-11, "leak_x_lo": 2.6e-10, "leak_c_hi": 2e-12, "leak_x_hi": -3.1e-10}
    assert leak_worst(found) == pytest.approx(3.1e-10)
    found["leak_x_lo"], found["leak_x_hi"] = 3.1e-10, -2.6e-10
    assert leak_worst(found) == pytest.approx(3.1e-10)
    found["leak_c_lo"] = -4.5e-10
    assert leak_worst(found) == pytest.approx(4.5e-10)


def test_leak_worst_fails_on_a_missing_or_garbled_value():
    found = {"leak_c_lo": 4e-11, "leak_x_lo": 2.6e-10, "leak_c_hi": 2e-12, "leak_x_hi": -3.1e-10}
    with pytest.raises(ValueError, match="no leak_c_hi"):
        leak_worst({k: v for k, v in found.items() if k != "leak_c_hi"})
    with pytest.raises(ValueError, match="not finite"):
        leak_worst(dict(found, leak_x_lo=float("nan")))
    with pytest.raises(ValueError, match="not finite"):
        leak_worst(dict(found, leak_x_hi=float("-inf")))
    with pytest.raises(ValueError):
        leak_worst(dict(found, leak_c_lo="0.2n"))


def test_leak_worst_from_the_lf_ac_log():
    text = (CASES / "lf_ac_released.log").read_text()
    assert leak_worst(read_measures(text, LEAKS)) == pytest.approx(3.102193e-10)
    with pytest.raises(SimulationError, match="no value for leak_c_hi"):
        read_measures((CASES / "lf_ac_garbled.log").read_text(), LEAKS)


def test_clock_and_code_pwl():
    text = clock_pwl([5e-9, 45e-9], PERIOD, 80e-12, VDD)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert times[2] == pytest.approx(5e-9 + 80e-12) and levels[2] == VDD
    assert times[3] == pytest.approx(25e-9) and levels[4] == 0.0
    with pytest.raises(ValueError):
        clock_pwl([5e-9, 10e-9], PERIOD, 80e-12, VDD)
    code = [float(x) for x in code_pwl([1, 0, 1], 2e-6, 80e-12, VDD).split()]
    assert code[1] == VDD and code[5] == 0.0 and code[-1] == VDD


# ----------------------------------------------------------------------------
# charge a cycle against the linear loop
# ----------------------------------------------------------------------------
UP, DOWN, RESET = 2.5e-6, 2.4e-6, 0.4e-9
LAGS = np.array([0.0, 1e-9, -1e-9, 0.3e-9, -0.3e-9, 0.1e-9, -0.1e-9])


def linear_charges(lags, offset=0.0, gain=1.0):
    """Charges of an ideal detector and pumps, the same overlap, and an offset a cycle."""
    current = np.where(lags > 0, UP, DOWN)
    return gain * current * lags + (UP - DOWN) * RESET + offset


def test_ideal_pumps_give_one():
    ratios = charge_ratios(LAGS, linear_charges(LAGS), UP, DOWN, RESET)
    assert ratios.size == 6
    assert ratios == pytest.approx(np.ones(6), rel=1e-9)


def test_half_the_charge_is_caught():
    ratios = charge_ratios(LAGS, linear_charges(LAGS, gain=0.5), UP, DOWN, RESET)
    assert np.min(ratios) < 0.55


def test_zero_lead_charge_counts_against_the_small_leads():
    # 0.05 fC a cycle taken from vc: a fifth of the 0.1 ns lead's charge
    ratios = charge_ratios(LAGS, linear_charges(LAGS, offset=-0.05e-15), UP, DOWN, RESET)
    worst = int(np.argmin(ratios))
    assert LAGS[LAGS != 0][worst] == pytest.approx(0.1e-9)
    assert np.min(ratios) == pytest.approx(1 - 0.05e-15 / (UP * 0.1e-9 + (UP - DOWN) * RESET),
                                           rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_wrong_sign_found_in_either_order(order):
    lags = LAGS[::order]
    charges = linear_charges(lags)
    charges[lags == -0.3e-9] *= -1
    ratios = charge_ratios(lags, charges, UP, DOWN, RESET)
    assert np.min(ratios) < 0


def test_charge_ratios_reject_bad_input():
    with pytest.raises(ValueError):
        charge_ratios(LAGS[:3], linear_charges(LAGS), UP, DOWN, RESET)
    with pytest.raises(ValueError):
        charge_ratios(np.abs(LAGS), linear_charges(np.abs(LAGS)), UP, DOWN, RESET)
    bad = linear_charges(LAGS)
    bad[2] = np.nan
    with pytest.raises(ValueError):
        charge_ratios(LAGS, bad, UP, DOWN, RESET)
    with pytest.raises(ValueError):
        charge_ratios(LAGS, linear_charges(LAGS), -UP, DOWN, RESET)


def test_force_nodeset_puts_the_taps_at_their_fractions():
    text = force_nodeset(1.2)
    assert "v(xlf.flo)=0.5 " in text and "v(xlf.fmid)=0.6 " in text and "v(xlf.fhi)=0.7 " in text
    assert "v(xlf.mid)=1.2" in text and "v(xlf.lo)=0" in text
