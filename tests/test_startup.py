# ----------------------------------------------------------------------------
# test_startup.py: cold start, calibration and spreading on made-up blocks
# ----------------------------------------------------------------------------
from dataclasses import replace

import numpy as np
import pytest

from model.fit import Blocks
from model.oscillator import Oscillator
from model.startup import Spreading, spread_run, start_up
from sscg import measure, model_step

VC = [0.4, 0.5, 0.6, 0.7, 0.8]
LEVELS = {"lo": 0.5, "mid": 0.6, "hi": 0.7}


def table(top=760e6, step=0.95, gain_over_f=0.7):
    """32 bands, band 0 fastest, each step slower, Kvco/f at 0.6 V as given."""
    x = np.array(VC) - 0.6
    return np.array([top / 1.12 * step ** band * (1 + gain_over_f * x) for band in range(32)])


def blocks(freq=None, cp3_scale=1.0, force_r=(5e3, 500.0)):
    switches = {level: (1 / force_r[0], 1 / force_r[1], 0.0) for level in LEVELS}
    codes = np.arange(64)
    return Blocks(oscillator=Oscillator(VC, table() if freq is None else freq),
                  r1=18e3, c1=120e-12, c2=12e-12, vc_levels=np.array([0.4, 0.6, 0.8]),
                  ip1_up=np.full(3, 2.5e-6), ip1_dn=np.full(3, 2.5e-6),
                  ip2_up=np.full(3, 1.875e-6), ip2_dn=np.full(3, 1.875e-6),
                  reset=500e-12, levels=dict(LEVELS), switches=switches,
                  cp3_up=2.2e-9 * codes * cp3_scale, cp3_dn=2.2e-9 * codes * cp3_scale)


@pytest.fixture(scope="module")
def locked():
    made = blocks()
    return made, start_up(made, 24)


def test_cold_start_locks_and_calibrates(locked):
    made, result = locked
    assert result.locked and not result.cal_error and result.accepted
    # four good windows after release at the earliest
    assert result.lock - result.release >= 4 * 64
    assert result.lock * 40e-9 < 150e-6
    # D counts Kvco over the 0.2 V force step: 0.2 x 0.7 f x 1.28 us
    f_band = made.oscillator.frequency(result.band, 0.6)
    assert result.diff == pytest.approx(0.2 * 0.7 * f_band * 1.28e-6, abs=2)
    assert result.code == round(2.4 * 24 * 50 / result.diff)
    assert model_step.gain_match(made, result) == pytest.approx(1.0, abs=0.08)


def test_spreads_half_a_percent(locked):
    made, result = locked
    figures = model_step.spread_figures(made, result)
    assert figures["spread_pp_pct"] == pytest.approx(0.5, abs=0.02)
    assert figures["spread_top_pct"] < 0.02
    run, start = figures["run"], figures["start"]
    spectrum = measure.emission(run.times[start:], run.phase[start:], 600e6, 31.25e3)
    assert spectrum["reduction_db"] == pytest.approx(12.7, abs=0.5)


def test_doubled_cp3_is_caught():
    made = blocks(cp3_scale=2.0)
    result = start_up(made, 24)
    assert model_step.gain_match(made, result) == pytest.approx(2.0, abs=0.2)


def test_slow_force_spoils_the_count():
    # 0.5 Mohm force paths leave vc far from the level after 25 cycles
    result = start_up(blocks(force_r=(500e3, 500e3)), 24)
    stiff = start_up(blocks(), 24)
    assert result.diff < 0.6 * stiff.diff


def test_no_band_holds_the_target():
    # every band ten times as fast: the slowest runs near 1.2 GHz at 0.4 V
    made = blocks(freq=table() * 10)
    result = start_up(made, 24)
    assert result.cal_error
    assert model_step.spread_figures(made, result)["spread_pp_pct"] == 0.0


def test_spreading_needs_a_lock():
    made = blocks(freq=table() * 10)
    result = start_up(made, 24)
    result.lock = -1
    with pytest.raises(ValueError, match="no lock"):
        spread_run(made, result, 10)
    assert model_step.cold_lock_us(result) == pytest.approx(result.cycles * 0.04)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_over_bands(order):
    # two bands holding 600 MHz, one with half the gain
    x = np.array(VC) - 0.6
    freq = np.array([600e6 * (1 + 0.7 * x), 600e6 * (1 + 0.35 * x)])[::order]
    made = replace(blocks(), oscillator=Oscillator(VC, freq))
    margins = model_step.phase_margins(made)
    least = min(margins)
    assert least[2] == (1 if order == 1 else 0)
    assert least[0] < max(margins)[0] - 3


def test_window_edge_cases(locked):
    made, result = locked
    cases = model_step.edge_cases(made, result)
    assert cases["top"].band == cases["bottom"].band == result.band
    # lock points 0.05 inside the window's top, and the spread's bottom 0.05
    # inside its bottom (the spread spans 0.036 at Kvco/f 0.7 /V)
    assert cases["top"].x == pytest.approx(1.2, abs=0.03)
    assert cases["bottom"].x == pytest.approx(-0.164, abs=0.03)
    assert (cases["top"].level, cases["bottom"].level) == ("hi", "lo")
    for case in cases.values():
        assert case.accepted and case.locked
        assert case.lock - case.release >= 4 * 64 and case.lock * 40e-9 < 150e-6


def test_toggles_at_the_turns_stay_below_the_carrier(locked):
    made, result = locked
    assert model_step.toggle_peak(made, result) < 0.01


def test_a_stop_at_the_bottom_turn_lifts_the_clock(locked):
    # spreading stopped at the bottom turn at once, divider and CP3 together,
    # which the logic must not do
    made, result = locked

    def stop_now(modulator):
        modulator.active = modulator.falling = False
        modulator.count = modulator.dev = 0
        modulator.en_pipe = [False] * len(modulator.en_pipe)

    steps = [(model_step.before_bottom, lambda m: m.set(m.n, m.depth, False)),
             (lambda m: m.active and m.count >= 399, stop_now)]
    # smoothed over 1 us, ten times the peak of writes that wait for the top turn
    assert model_step.toggle_peak(made, result, steps) > 0.03


# ----------------------------------------------------------------------------
# G_m against the count and the supply, and the clock at the open gate
# ----------------------------------------------------------------------------
def test_count_slips_bracket_the_counted_difference(locked):
    made, result = locked
    found = model_step.count_slips(made, result)
    assert [diff for _, diff, _ in found] == list(range(result.diff - 2, result.diff + 3))
    # code and G_m fall as D rises, and the counted D gives the calibrated G_m
    matches = [match for match, _, _ in found]
    assert matches == sorted(matches, reverse=True) and matches[0] > matches[-1]
    assert matches[2] == pytest.approx(model_step.gain_match(made, result))
    assert [code for _, _, code in found] == [round(2.4 * 24 * 50 / diff) for _, diff, _ in found]


def test_farthest_from_one_in_either_order():
    pair = [(0.9, "low"), (1.05, "high")]
    assert model_step.farthest(pair)[1] == "low"
    assert model_step.farthest(pair[::-1])[1] == "low"
    pair = [(1.2, "high"), (0.85, "low")]
    assert model_step.farthest(pair)[1] == "high"
    assert model_step.farthest(pair[::-1])[1] == "high"


@pytest.mark.parametrize("calibrated, running", [(1.26, 1.14), (1.14, 1.26)])
def test_supply_crossed_scales_the_match(locked, calibrated, running):
    # levels and CP3's step both follow vdd, so G_m goes as running / calibrated
    made, result = locked
    crossed, running_blocks = model_step.supply_crossed(made, 1.2, 24, calibrated, running)
    assert crossed.locked and crossed.accepted
    # D counts Kvco over the force step, 0.2 V x calibrated / 1.2 V
    f_band = made.oscillator.frequency(crossed.band, 0.6)
    assert crossed.diff == pytest.approx(0.2 * calibrated / 1.2 * 0.7 * f_band * 1.28e-6, abs=2)
    match = model_step.gain_match(running_blocks, crossed)
    assert match == pytest.approx(model_step.gain_match(made, result) * running / calibrated,
                                  rel=0.04)
    assert running_blocks.cp3_current(10, True) == pytest.approx(22e-9 * running / 1.2)


def test_supply_crossed_at_its_own_supply_takes_the_known_start(locked):
    made, result = locked
    crossed, _ = model_step.supply_crossed(made, 1.14, 24, 1.14, 1.26, known=result)
    assert crossed is result
    fresh, _ = model_step.supply_crossed(made, 1.14, 24, 1.14, 1.26)
    assert (fresh.count_lo, fresh.count_hi, fresh.code, fresh.lock) == (
        result.count_lo, result.count_hi, result.code, result.lock)
    # levels that move are never taken from the known start
    moved, _ = model_step.supply_crossed(made, 1.2, 24, 1.26, 1.14, known=result)
    fresh, _ = model_step.supply_crossed(made, 1.2, 24, 1.26, 1.14)
    assert moved is not result
    assert (moved.count_lo, moved.count_hi, moved.code) == (fresh.count_lo, fresh.count_hi,
                                                            fresh.code)


def test_smoothed_peak_of_a_known_run():
    times = np.arange(201) * 40e-9
    f = np.full(200, 600e6)
    f[20:70] *= 1.002              # 2 us 0.2 % high
    f[150:160] *= 1.01             # 0.4 us 1 % high, 0.4 % over 1 us
    run = Spreading(24, 0, times, np.concatenate([[0.0], np.cumsum(f * 40e-9)]), times)
    assert model_step.smoothed_peak_pct(run, 24) == pytest.approx(0.4, rel=1e-6)
    assert model_step.smoothed_peak_pct(run, 24, skip=100) == pytest.approx(0.4, rel=1e-6)
    f[150:160] /= 1.01
    run = Spreading(24, 0, times, np.concatenate([[0.0], np.cumsum(f * 40e-9)]), times)
    assert model_step.smoothed_peak_pct(run, 24) == pytest.approx(0.2, rel=1e-6)
    assert model_step.smoothed_peak_pct(run, 24, skip=100) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        model_step.smoothed_peak_pct(run, 24, skip=190)


def test_gate_opens_after_the_settling(locked):
    made, result = locked
    assert result.gate_delay == 256
    assert model_step.gate_peak(made, result) < 0.05


def test_gate_reads_the_start_of_a_longer_run(locked):
    made, result = locked
    longer = spread_run(made, result, result.gate_delay + 2 * model_step.period_cycles())
    assert model_step.gate_peak(made, result, longer) == model_step.gate_peak(made, result)
    # a run too short for the gate's span is not read
    short = replace(longer, times=longer.times[:100], phase=longer.phase[:100])
    assert model_step.gate_peak(made, result, short) == model_step.gate_peak(made, result)
