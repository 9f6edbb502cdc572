# ----------------------------------------------------------------------------
# test_outbuf.py: output buffer edge and duty readers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from sscg.outbuf import (CLOSED, CYCLE, FINE_MARGIN, FINE_REACH, FINE_STEP, SKEW_PHASES, SKEW_START,
                         TAIL, buffer_skews, closed_windows, duty_cycle, edge_phases, gate_figures,
                         inverted_clock_pwl, largest_gap, level_pwl, missing_pulses, pin_phases,
                         open_windows, peak_in, pulse_widths, runt_pulses, schedule, skew_schedule,
                         skew_span, sweep_phases, transition_times, worst)
from sscg.measure import edge_times
from sscg.spice import SimulationError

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


# ----------------------------------------------------------------------------
# gate: pulse widths, closed and open spans
# ----------------------------------------------------------------------------
PERIOD = 1 / 600e6


def train(highs, stop, edge=20e-12):
    """A waveform high over each span, with linear edges centred on the span ends."""
    t, v = [0.0], [0.0]
    for start, end in highs:
        t += [start - edge / 2, start + edge / 2, end - edge / 2, end + edge / 2]
        v += [0.0, VDD, VDD, 0.0]
    t.append(stop)
    v.append(0.0)
    return np.array(t), np.array(v)


def regular(count, skip=(), short=None, width=0.5):
    highs = []
    for k in range(count):
        if k in skip:
            continue
        high = short[1] if short and short[0] == k else width
        highs.append(((k + 0.25) * PERIOD, (k + 0.25 + high) * PERIOD))
    return highs


@pytest.mark.parametrize("where", [1, 6])
def test_short_high_pulse_found_anywhere(where):
    t, v = train(regular(8, short=(where, 0.3)), 8.5 * PERIOD)
    highs, lows = pulse_widths(t, v, 0.5 * VDD)
    assert highs.size == 8 and lows.size == 7
    assert np.min(highs) == pytest.approx(0.3 * PERIOD, rel=1e-6)
    assert np.max(highs) == pytest.approx(0.5 * PERIOD, rel=1e-6)
    # the pulse after the short one starts its low early, so one low is longer
    assert np.min(lows) == pytest.approx(0.5 * PERIOD, rel=1e-6)
    assert np.max(lows) == pytest.approx(0.7 * PERIOD, rel=1e-6)


def test_missing_pulse_gives_a_long_low():
    t, v = train(regular(6, skip=(3,)), 6.5 * PERIOD)
    highs, lows = pulse_widths(t, v, 0.5 * VDD)
    assert highs.size == 5
    assert np.max(lows) == pytest.approx(1.5 * PERIOD, rel=1e-6)


def test_pulse_widths_of_garbled_waveform_fail():
    t, v = train(regular(4), 4.5 * PERIOD)
    v[5] = np.nan
    with pytest.raises(ValueError):
        pulse_widths(t, v, 0.5 * VDD)


def test_closed_and_open_spans():
    enable_t = np.array([0, 10, 10.1, 30, 30.1, 60]) * PERIOD
    enable_v = np.array([VDD, VDD, 0, 0, VDD, VDD])
    closed = closed_windows(enable_t, enable_v, 0.5 * VDD, PERIOD)
    assert len(closed) == 1
    assert closed[0][0] == pytest.approx((10.05 + 3.25) * PERIOD, rel=1e-9)
    assert closed[0][1] == pytest.approx((30.05 + 1.0) * PERIOD, rel=1e-9)
    opened = open_windows(enable_t, enable_v, 0.5 * VDD, PERIOD)
    assert len(opened) == 1
    assert opened[0] == pytest.approx(((30.05 + 3.5) * PERIOD, 60 * PERIOD), rel=1e-9)


def test_enable_that_never_falls_fails():
    t = np.array([0.0, 10 * PERIOD])
    with pytest.raises(ValueError):
        closed_windows(t, np.array([VDD, VDD]), 0.5 * VDD, PERIOD)
    with pytest.raises(ValueError):
        open_windows(t, np.array([0.0, 0.0]), 0.5 * VDD, PERIOD)


@pytest.mark.parametrize("first", [True, False])
def test_peak_in_windows_any_order(first):
    t = np.linspace(0, 10e-9, 1001)
    v = np.zeros_like(t)
    v[(t > 2e-9) & (t < 2.5e-9)] = 0.3 if first else 0.1
    v[(t > 6e-9) & (t < 6.5e-9)] = 0.1 if first else 0.3
    v[(t > 8.5e-9) & (t < 9e-9)] = VDD                  # outside every window
    assert peak_in(t, v, [(1e-9, 3e-9), (5e-9, 7e-9)]) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        peak_in(t, v, [(9e-9, 11e-9)])


def test_missing_pulses_counted():
    t, v = train(regular(10, skip=(4, 7)), 10.5 * PERIOD)
    assert missing_pulses(t, v, 0.5 * VDD, PERIOD, [(0.0, 10 * PERIOD)]) == 2
    t, v = train(regular(10), 10.5 * PERIOD)
    assert missing_pulses(t, v, 0.5 * VDD, PERIOD, [(0.0, 10 * PERIOD)]) == 0


def test_enable_low_from_the_start_is_a_closed_span():
    enable_t = np.array([0, 5, 5.1, 20]) * PERIOD
    enable_v = np.array([0, 0, VDD, VDD])
    closed = closed_windows(enable_t, enable_v, 0.5 * VDD, PERIOD)
    assert closed == [pytest.approx((0.0, (5.05 + 1.0) * PERIOD), rel=1e-9)]


# ----------------------------------------------------------------------------
# gate: runts and phases
# ----------------------------------------------------------------------------
def bumps(spans, stop, edge=20e-12):
    """Waveform of trapezoids given as (start, end, peak) in periods and volts."""
    t, v = [0.0], [0.0]
    for start, end, peak in spans:
        t += [start * PERIOD - edge / 2, start * PERIOD + edge / 2,
              end * PERIOD - edge / 2, end * PERIOD + edge / 2]
        v += [0.0, peak, peak, 0.0]
    t.append(stop * PERIOD)
    v.append(0.0)
    return np.array(t), np.array(v)


def test_whole_pulses_are_no_runts():
    t, v = bumps([(k + 0.25, k + 0.75, VDD) for k in range(6)], 7)
    assert runt_pulses(t, v, VDD, PERIOD) == []


@pytest.mark.parametrize("runt", [(3.25, 3.55, VDD),      # short, 30 % of the period
                                  (3.25, 3.75, 0.5),      # half swing
                                  (3.25, 3.75, 0.3)])     # never reaches half the supply
def test_runt_found_among_whole_pulses(runt):
    spans = [(k + 0.25, k + 0.75, VDD) for k in range(6) if k != 3] + [runt]
    t, v = bumps(sorted(spans), 7)
    runts = runt_pulses(t, v, VDD, PERIOD)
    assert runts == [pytest.approx(runt[0] * PERIOD, abs=20e-12)]


def test_pulse_of_forty_six_percent_passes_and_forty_four_fails():
    t, v = bumps([(1.25, 1.71, VDD)], 3)
    assert runt_pulses(t, v, VDD, PERIOD) == []
    t, v = bumps([(1.25, 1.69, VDD)], 3)
    assert len(runt_pulses(t, v, VDD, PERIOD)) == 1


def test_double_bump_is_a_runt():
    t = np.array([0, 1.0, 1.05, 1.3, 1.35, 1.4, 1.45, 1.9, 1.95, 3]) * PERIOD
    v = np.array([0, 0, VDD, VDD, 0.4, 0.4, VDD, VDD, 0, 0])
    assert len(runt_pulses(t, v, VDD, PERIOD)) == 1


def test_runts_of_garbled_waveform_fail():
    t, v = bumps([(1.25, 1.75, VDD)], 3)
    v[3] = np.nan
    with pytest.raises(ValueError):
        runt_pulses(t, v, VDD, PERIOD)


@pytest.mark.parametrize("offset", [-30e-12, 0.0, 45e-12, 0.49 * PERIOD])
def test_phase_from_the_nearest_rising_edge(offset):
    ck = 0.1e-9 + np.arange(20) * PERIOD
    edges = ck[[3, 8, 12]] + offset
    assert edge_phases(ck, edges, PERIOD) == pytest.approx(np.full(3, offset), abs=1e-15)


def test_phase_outside_the_clock_record_fails():
    ck = np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        edge_phases(ck, [20 * PERIOD], PERIOD)
    with pytest.raises(ValueError):
        edge_phases(ck[::-1], [2 * PERIOD], PERIOD)


@pytest.mark.parametrize("skew", [-20e-12, 48e-12])
def test_pin_phases_follow_the_median_skew(skew):
    planned = np.arange(-100, 101, 2) * 1e-12
    wobble = np.tile([-1.5e-12, 0.0, 1.5e-12], planned.size)[:planned.size]
    measured = planned + skew + wobble
    assert pin_phases(planned, measured, PERIOD) == pytest.approx(planned + skew, abs=1e-15)


def test_pin_phases_across_the_period_wrap():
    planned = np.array([0.49, -0.49]) * PERIOD
    measured = planned + 30e-12
    measured[0] -= PERIOD                       # read from the next edge
    assert pin_phases(planned, measured, PERIOD) == pytest.approx(planned + 30e-12, abs=1e-15)


def test_pin_phases_of_the_wrong_edges_fail():
    planned = np.arange(-10, 11, 2) * 1e-12
    with pytest.raises(ValueError):
        pin_phases(planned, planned[::-1] + 40e-12, PERIOD)
    with pytest.raises(ValueError):
        pin_phases(planned, planned[:-1], PERIOD)
    with pytest.raises(ValueError):
        pin_phases([], [], PERIOD)


def test_largest_gap_counts_the_window_ends():
    phases = np.arange(-80, 81, 2) * 1e-12
    assert largest_gap(phases, 80e-12) == pytest.approx(2e-12)
    # steps of 4 ps, or a span moved by 20 ps, are caught
    assert largest_gap(np.arange(-80, 81, 4) * 1e-12, 80e-12) == pytest.approx(4e-12)
    assert largest_gap(phases + 20e-12, 80e-12) == pytest.approx(20e-12)
    assert largest_gap([], 80e-12) == pytest.approx(160e-12)
    with pytest.raises(ValueError):
        largest_gap([np.nan], 80e-12)


# ----------------------------------------------------------------------------
# gate stimulus
# ----------------------------------------------------------------------------
def test_sweep_phases_fine_near_the_edge_and_coarse_elsewhere():
    phases = sweep_phases(PERIOD, centre=0.0)
    assert np.all(np.abs(phases) <= 0.5 * PERIOD) and np.all(np.diff(phases) > 0)
    near = phases[np.abs(phases) <= FINE_REACH + 1e-15]
    assert np.diff(near) == pytest.approx(np.full(near.size - 1, FINE_STEP), abs=1e-15)
    assert near.size == int(round(2 * FINE_REACH / FINE_STEP)) + 1
    assert np.max(np.diff(phases)) < 0.05 * PERIOD


# ----------------------------------------------------------------------------
# skew run
# ----------------------------------------------------------------------------
def skew_edges(rise_skew, fall_skew, phases=SKEW_PHASES, ck_delay=30e-12):
    ck = ck_delay + np.arange(12) * PERIOD
    sources = [(SKEW_START + k) * PERIOD + phase for k, phase in enumerate(phases)]
    rises = np.array(sources[0::2]) + ck_delay + rise_skew
    falls = np.array(sources[1::2]) + ck_delay + fall_skew
    return ck, rises, falls


@pytest.mark.parametrize("rise_skew, fall_skew", [(45e-12, 49e-12), (68e-12, 61e-12)])
def test_buffer_skews_of_known_edges(rise_skew, fall_skew):
    ck, rises, falls = skew_edges(rise_skew, fall_skew)
    rise, fall = buffer_skews(ck, rises, falls, SKEW_PHASES, PERIOD)
    assert rise == pytest.approx(rise_skew, abs=1e-15)
    assert fall == pytest.approx(fall_skew, abs=1e-15)


def test_buffer_skews_with_a_missing_or_extra_edge_fail():
    ck, rises, falls = skew_edges(45e-12, 49e-12)
    with pytest.raises(ValueError):
        buffer_skews(ck, rises[:-1], falls, SKEW_PHASES, PERIOD)
    with pytest.raises(ValueError):
        buffer_skews(ck, rises, np.append(falls, falls[-1] + PERIOD), SKEW_PHASES, PERIOD)
    with pytest.raises(ValueError):
        buffer_skews(ck, rises, [], SKEW_PHASES, PERIOD)


def test_skew_span_moves_early_by_the_mean_skew():
    centre, margin = skew_span(45e-12, 49e-12)
    assert centre == pytest.approx(-47e-12, abs=1e-16)
    assert margin == pytest.approx(FINE_MARGIN + 2e-12, abs=1e-16)
    assert skew_span(49e-12, 45e-12) == pytest.approx((centre, margin), abs=1e-16)
    with pytest.raises(ValueError):
        skew_span(np.nan, 45e-12)


@pytest.mark.parametrize("rise_skew, fall_skew", [(34e-12, 38e-12), (72e-12, 66e-12)])
def test_span_from_the_skew_run_covers_the_pins(rise_skew, fall_skew):
    phases = sweep_phases(PERIOD, *skew_span(rise_skew, fall_skew))
    # the gate runs may read a skew a few ps off the skew run's
    for skew in (rise_skew, fall_skew):
        for drift in (-FINE_MARGIN, 0.0, FINE_MARGIN):
            at_pins = (phases + skew + drift + 0.5 * PERIOD) % PERIOD - 0.5 * PERIOD
            assert largest_gap(at_pins, FINE_REACH) <= FINE_STEP + 1e-15


def test_skew_schedule_toggles_clk_en_once_a_period():
    highs, changes, ring, stop = skew_schedule(PERIOD)
    levels = [level for _, level in changes]
    assert levels == [0, 1, 0, 1, 0, 1]
    times = np.array([time for time, _ in changes[1:]])
    expected = (SKEW_START + np.arange(len(SKEW_PHASES))) * PERIOD + np.array(SKEW_PHASES)
    assert times == pytest.approx(expected, abs=1e-18)
    # a clock edge on each side of every change
    starts = np.array([start for start, _ in highs])
    assert starts[0] < times[0] - 0.5 * PERIOD and starts[-1] > times[-1] + 0.5 * PERIOD
    assert stop > highs[-1][1]
    with pytest.raises(ValueError):
        skew_schedule(PERIOD, [0.6 * PERIOD])


def test_schedule_closes_and_opens_at_each_phase():
    phases = np.array([-0.4, -40e-12 / PERIOD, 0.0, 0.3]) * PERIOD
    highs, changes, ring, stop = schedule(PERIOD, phases)
    levels = [level for _, level in changes]
    assert all(a != b for a, b in zip(levels[:-1], levels[1:]))
    closes = np.array([time for time, level in changes[2:-2] if level == 0])
    opens = np.array([time for time, level in changes[2:-2] if level == 1])
    assert closes / PERIOD % 1.0 == pytest.approx(phases / PERIOD % 1.0, abs=1e-9)
    assert (opens - closes) == pytest.approx(np.full(4, CLOSED * PERIOD), rel=1e-9)
    assert np.diff(closes) / PERIOD == pytest.approx(CYCLE + np.diff(phases) / PERIOD, abs=1e-9)
    assert stop > changes[-1][0]


def test_schedule_stops_the_ring_with_the_gate_closed():
    highs, changes, ring, stop = schedule(PERIOD, np.array([0.0]))
    starts = np.array([start for start, _ in highs])
    ends = np.array([end for _, end in highs])
    assert np.all(np.diff(starts) > 0)
    (_, first_up), (ring_down, _), (ring_up, _) = ring[1], ring[2], ring[3]
    assert first_up == 1 and ring[2][1] == 0 and ring[3][1] == 1
    # no clock while the ring is stopped, and the first after it is a runt
    assert not np.any((starts > ring_down) & (starts < ring_up))
    assert np.all(starts > ring[1][0])
    restart = starts[starts > ring_up][0]
    assert ends[starts == restart][0] - restart == pytest.approx(0.2 * PERIOD)
    # clk_en is low from before the stop until after the restart
    last_close = [time for time, level in changes if level == 0][-1]
    last_open = changes[-1][0]
    assert last_close < ring_down and last_open > restart + PERIOD
    # the record ends with the clock, so the last open span misses no edge
    assert 0 < stop - ends[-1] < 0.5 * PERIOD


def test_schedule_without_restart_runs_the_clock_past_the_last_cycle():
    phases = np.array([-0.4, -40e-12 / PERIOD, 0.0, 0.3]) * PERIOD
    full = schedule(PERIOD, phases)
    highs, changes, ring, stop = schedule(PERIOD, phases, restart=False)
    assert changes == full[1][:-2]
    assert ring == full[2][:2]
    starts = np.array([start for start, _ in highs])
    assert np.diff(starts) == pytest.approx(np.full(starts.size - 1, PERIOD), rel=1e-9)
    # the last cycle's open span holds a whole period inside the record
    t = np.linspace(0.0, stop, 200001)
    enable = np.interp(t, *np.array(level_pwl(changes, 80e-12, VDD, stop).split(),
                                    dtype=float).reshape(-1, 2).T)
    last = open_windows(t, enable, 0.5 * VDD, PERIOD)[-1]
    assert last[0] > changes[-1][0] and last[1] - last[0] >= PERIOD
    assert stop - highs[-1][1] < 0.5 * PERIOD
    assert starts[-1] > changes[-1][0] + (TAIL + 1) * PERIOD


def gated_run(phases, restart, skew=45e-12, delay=150e-12):
    """Bench signals of a gate that passes the pulse at a rising edge of ck
    when clk_en was high two edges before, as two flip-flops and a latch do."""
    highs, changes, _, stop = schedule(PERIOD, phases, restart=restart)
    t = np.arange(0.0, stop, 2e-12)
    points = np.array(inverted_clock_pwl(highs, 20e-12, VDD, stop).split(), dtype=float)
    ck = VDD - np.interp(t - 30e-12, *points.reshape(-1, 2).T)
    points = np.array(level_pwl(changes, 20e-12, VDD, stop).split(), dtype=float)
    enable = np.interp(t - skew, *points.reshape(-1, 2).T)
    rises = edge_times(t, ck, 0.5 * VDD, rising=True)
    falls = edge_times(t, ck, 0.5 * VDD, rising=False)
    sampled = np.interp(rises, t, enable) > 0.5 * VDD
    out = np.zeros_like(t)
    for k in range(2, rises.size):
        fall = falls[falls > rises[k]]
        if sampled[k - 2] and fall.size:
            out[(t > rises[k] + delay) & (t < fall[0] + delay)] = VDD
    return {"time": t, "v(ck)": ck, "v(clk_en)": enable, "v(clk_out)": out}


def test_gate_figures_with_one_run_restarted():
    planned = [np.array([-0.3, 0.1]) * PERIOD, np.array([-0.2, 0.2]) * PERIOD]
    runs = [gated_run(planned[0], False), gated_run(planned[1], True)]
    found = gate_figures(runs, planned, VDD, PERIOD)
    assert found["closes"] == 4 and found["opens"] == 4
    assert found["missing_pulses"] == 0 and found["runts"] == []
    assert found["closed_peak"] == pytest.approx(0.0, abs=1e-12)
    assert found["min_pulse"] == pytest.approx(1.0, abs=0.01)
    # a run read with the wrong ending has one close and one open too many or few
    with pytest.raises(SimulationError):
        gate_figures(runs, planned, VDD, PERIOD, restarts=[True, False])
    with pytest.raises(SimulationError):
        gate_figures(runs, planned, VDD, PERIOD, restarts=[False, True, False])


def test_gate_figures_counts_a_pulse_lost_while_open():
    planned = [np.array([-0.3, 0.1]) * PERIOD]
    run = gated_run(planned[0], True)
    t, out = run["time"], run["v(clk_out)"]
    # every pulse from the first test cycle's open span to the next close
    opened = 11 + CLOSED - 0.3
    out[(t > (opened + 3.0) * PERIOD) & (t < (opened + 5.6) * PERIOD)] = 0.0
    found = gate_figures([run], planned, VDD, PERIOD)
    assert found["missing_pulses"] == 1


def test_schedule_refuses_phases_out_of_order_or_range():
    with pytest.raises(ValueError):
        schedule(PERIOD, np.array([0.1, 0.0]) * PERIOD)
    with pytest.raises(ValueError):
        schedule(PERIOD, np.array([0.6]) * PERIOD)
    with pytest.raises(ValueError):
        schedule(PERIOD, np.array([]))


def test_stimulus_pwl_times_increase():
    highs, changes, ring, stop = schedule(PERIOD)
    for text in (inverted_clock_pwl(highs, 80e-12, VDD, stop),
                 level_pwl(changes, 80e-12, VDD, stop),
                 level_pwl(ring, 80e-12, VDD, stop)):
        times = np.array(text.split()[0::2], dtype=float)
        assert np.all(np.diff(times) > 0)
