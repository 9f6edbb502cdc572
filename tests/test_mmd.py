# ----------------------------------------------------------------------------
# test_mmd.py: divider ratio, latency and delay readers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from sscg.mmd import (CHAINS, F_FLOOR, INITIAL, RATIOS, WRITE_AFTER, WRITE_GUARD, WRITE_LIMIT,
                      bit_changes, chain_values, check_ratios, ck_to_div_delay, count_ratios,
                      decode, fit_latency, merge_chains, merge_timing, misplaced_writes,
                      plan_writes, pwl_bits, ratio_errors, register_slack, settled_anchor,
                      sweep_frequency, write_offsets)

CASES = Path(__file__).resolve().parent / "cases"

VDD    = 1.2
PERIOD = 1 / 660e6
DELAY  = 190e-12


def divider(ratios, first=3, period=PERIOD, offset=0.2e-9, delay=DELAY):
    """ck and fdiv rising edges of an ideal divider stepping through ratios."""
    index = np.cumsum([first] + list(ratios))
    ck = offset + np.arange(index[-1] + 5) * period
    return ck, ck[index] + delay


def load_case():
    lines = (CASES / "mmd_fdiv_edges.txt").read_text().splitlines()
    ratios = [int(word) for word in lines[2].split()[2:]]
    edges = np.array([float(line) for line in lines if not line.startswith("#")])
    return ratios, edges


def pwl_waves(lists, t):
    """Sampled waveforms of PWL point lists as written into the deck."""
    waves = []
    for text in lists:
        numbers = np.array(text.split(), dtype=float)
        waves.append(np.interp(t, numbers[0::2], numbers[1::2]))
    return waves


# ----------------------------------------------------------------------------
# counting and delay
# ----------------------------------------------------------------------------
def test_case_file_ratios():
    ratios, div = load_case()
    ck = 0.2e-9 + np.arange(400) * PERIOD
    assert count_ratios(ck, div).tolist() == ratios


def test_counts_every_ratio():
    ratios = list(RATIOS)
    ck, div = divider(ratios)
    assert count_ratios(ck, div).tolist() == ratios


def test_delay_longer_than_a_ck_cycle_counts_the_same():
    ck, div = divider([8, 31, 9], delay=1.3 * PERIOD)
    assert count_ratios(ck, div).tolist() == [8, 31, 9]


def test_fdiv_outside_the_ck_record_fails():
    ck, div = divider([8, 9])
    with pytest.raises(ValueError):
        count_ratios(ck[5:], div)
    with pytest.raises(ValueError):
        count_ratios(ck, div[::-1])
    with pytest.raises(ValueError):
        count_ratios(ck, [div[0]])


def test_delay_from_the_last_ck_edge():
    ck, div = divider([8, 24, 31], delay=DELAY)
    assert ck_to_div_delay(ck, div) == pytest.approx(np.full(4, DELAY), abs=1e-15)
    # a delay longer than one ck cycle is read modulo the cycle
    ck, div = divider([8, 24], delay=PERIOD + DELAY)
    assert ck_to_div_delay(ck, div) == pytest.approx(np.full(3, DELAY), abs=1e-15)


def test_delay_before_the_first_ck_edge_fails():
    with pytest.raises(ValueError):
        ck_to_div_delay([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(ValueError):
        ck_to_div_delay([1e-9, np.nan], [1.5e-9])


# ----------------------------------------------------------------------------
# decoding p
# ----------------------------------------------------------------------------
def test_decode_is_msb_first():
    t = np.array([0.0, 1.0])
    bits = [np.full(2, VDD * b) for b in (1, 0, 1, 1, 0)]
    assert decode(t, bits, VDD, [0.5]).tolist() == [22]


def test_decode_without_bits_fails():
    t = np.array([0.0, 1.0])
    with pytest.raises(ValueError):
        decode(t, [], VDD, [0.5])
    with pytest.raises(ValueError):
        decode(t, [np.zeros(3)], VDD, [0.5])
    with pytest.raises(ValueError):
        decode(t, [np.zeros(2)], VDD, [2.0])


def test_bit_changes_in_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    rising = np.array([0.0, 0.0, VDD, VDD, VDD])
    falling = np.array([VDD, VDD, VDD, 0.0, 0.0])
    assert bit_changes(t, [rising, falling], VDD) == pytest.approx([1.5e-9, 2.5e-9], abs=1e-15)


def test_late_write_marks_its_interval():
    div = np.array([0.0, 10e-9, 20e-9, 30e-9])
    changes = [0.5e-9, 10e-9 + 1.5 * WRITE_LIMIT, 20e-9 + 0.9 * WRITE_LIMIT]
    assert misplaced_writes(changes, div).tolist() == [False, True, False]


def test_write_at_the_budget_passes_the_guard():
    div = np.array([0.0, 10e-9, 20e-9, 30e-9])
    changes = [WRITE_LIMIT + 40e-12, 10e-9 + WRITE_GUARD + 40e-12, 20e-9 + 0.2e-9]
    assert WRITE_LIMIT == pytest.approx(2e-9)
    assert misplaced_writes(changes, div).tolist() == [False, True, False]


def test_write_offsets_from_the_edge_before():
    div = np.array([0.0, 10e-9, 20e-9])
    changes = [-1e-9, 2e-9, 10.2e-9, 25e-9]
    assert write_offsets(changes, div) == pytest.approx([2e-9, 0.2e-9], abs=1e-15)
    with pytest.raises(ValueError):
        write_offsets(changes, div[::-1])


# ----------------------------------------------------------------------------
# slack to the p register's clock
# ----------------------------------------------------------------------------
def test_register_slack_of_known_writes():
    div = np.array([0.0, 8e-9, 39e-9, 47e-9])
    clock = np.array([6.3e-9, 37.3e-9, 45.3e-9])
    changes = [2.0e-9, 8.2e-9, 41.0e-9]
    intervals, slack = register_slack(changes, div, clock)
    assert intervals.tolist() == [0, 1, 2]
    assert slack == pytest.approx([4.3e-9, 29.1e-9, 4.3e-9], abs=1e-15)


def test_register_slack_takes_the_last_change_and_clock():
    div = np.array([0.0, 20e-9])
    clock = np.array([3e-9, 18e-9])
    intervals, slack = register_slack([1e-9, 5e-9], div, clock)
    assert intervals.tolist() == [0]
    assert slack == pytest.approx([13e-9], abs=1e-15)


def test_write_after_the_register_clock_is_negative_slack():
    div = np.array([0.0, 8e-9])
    intervals, slack = register_slack([7e-9], div, [6.3e-9])
    assert slack[0] == pytest.approx(-0.7e-9, abs=1e-15)


def test_register_slack_without_clock_or_change_fails():
    div = np.array([0.0, 8e-9, 16e-9])
    with pytest.raises(ValueError):
        register_slack([9e-9], div, [6e-9])
    with pytest.raises(ValueError):
        register_slack([], div, [6e-9, 14e-9])
    with pytest.raises(ValueError):
        register_slack([20e-9], div, [6e-9, 14e-9])


@pytest.mark.parametrize("order", [1, -1])
def test_chain_timing_takes_the_least_slack(order):
    timings = [{"latest_write": 2.01e-9, "slack": 4.4e-9, "slack_ratio": 8},
               {"latest_write": 2.03e-9, "slack": 4.1e-9, "slack_ratio": 9}][::order]
    merged = merge_timing(timings)
    assert merged == {"latest_write": 2.03e-9, "slack": 4.1e-9, "slack_ratio": 9}
    with pytest.raises(ValueError):
        merge_timing([])


# ----------------------------------------------------------------------------
# ratio check and latency
# ----------------------------------------------------------------------------
def shifted(written, latency, first=8):
    """Intervals of a divider that applies each written value latency intervals later."""
    return np.array([written[k - latency] if k >= latency else first
                     for k in range(len(written))])


WRITTEN = np.array([r for r in RATIOS for _ in range(2)] + [24, 24, 24])


@pytest.mark.parametrize("latency", [0, 1, 2])
def test_latency_found_either_way(latency):
    measured = shifted(WRITTEN, latency)
    late = np.zeros(WRITTEN.size, dtype=bool)
    assert fit_latency(measured, WRITTEN, late) == latency
    checked, missed = check_ratios(measured, WRITTEN, late, latency)
    assert sum(missed.values()) == 0
    assert ratio_errors(checked, missed) == []


def test_one_wrong_interval_is_one_ratio_error():
    measured = shifted(WRITTEN, 1)
    wrong = int(np.nonzero(WRITTEN == 17)[0][1]) + 1
    measured[wrong] = 16
    late = np.zeros(WRITTEN.size, dtype=bool)
    checked, missed = check_ratios(measured, WRITTEN, late, 1)
    assert ratio_errors(checked, missed) == [17]
    assert missed[17] == 1 and missed[16] == 0


def test_late_write_counts_against_its_ratio():
    measured = shifted(WRITTEN, 1)
    late = np.zeros(WRITTEN.size, dtype=bool)
    late[int(np.nonzero(WRITTEN == 30)[0][0])] = True
    checked, missed = check_ratios(measured, WRITTEN, late, 1)
    assert ratio_errors(checked, missed) == [30]


def test_ratio_seen_fewer_times_than_held_is_an_error():
    written = np.array([8, 8, 9, 10, 10])
    measured = shifted(written, 0)
    late = np.zeros(written.size, dtype=bool)
    checked, missed = check_ratios(measured, written, late, 0)
    errors = ratio_errors(checked, missed, hold=2)
    assert 9 in errors
    assert 8 not in errors and 10 not in errors


def test_ratio_never_seen_is_an_error():
    written = np.array([8, 9, 10])
    measured = shifted(written, 0)
    late = np.zeros(written.size, dtype=bool)
    checked, missed = check_ratios(measured, written, late, 0)
    errors = ratio_errors(checked, missed)
    assert 11 in errors and 31 in errors
    assert 8 not in errors and 9 not in errors and 10 not in errors


def test_written_value_that_is_no_ratio_fails():
    written = np.array([8, 8, 3, 3])
    with pytest.raises(ValueError):
        check_ratios(written, written, np.zeros(4, dtype=bool), 0)
    with pytest.raises(ValueError):
        check_ratios(written[:3], written, np.zeros(4, dtype=bool), 0)


def chain_result(latency, missed_ratio=None, ratios=RATIOS):
    checked = {ratio: 0 for ratio in RATIOS}
    missed = {ratio: 0 for ratio in RATIOS}
    for ratio in ratios:
        checked[ratio] = 2
    if missed_ratio:
        missed[missed_ratio] = 1
    return latency, checked, missed


@pytest.mark.parametrize("bad_chain", [0, 2])
def test_chains_merge_into_one_check(bad_chain):
    results = [chain_result(1, ratios=chain) for chain in CHAINS]
    latency, checked, missed = merge_chains(results)
    assert latency == 1 and ratio_errors(checked, missed) == []
    results[bad_chain] = chain_result(1, missed_ratio=CHAINS[bad_chain][-1], ratios=CHAINS[bad_chain])
    assert ratio_errors(*merge_chains(results)[1:]) == [CHAINS[bad_chain][-1]]


def test_chains_cover_every_ratio_once():
    ratios = sorted(ratio for chain in CHAINS for ratio in chain)
    assert ratios == list(RATIOS)
    # a chain left out leaves its ratios unchecked
    results = [chain_result(1, ratios=chain) for chain in CHAINS[:2]]
    assert ratio_errors(*merge_chains(results)[1:]) == sorted(CHAINS[2])


def test_chains_that_disagree_on_the_latency_fail():
    with pytest.raises(ValueError):
        merge_chains([chain_result(1, ratios=CHAINS[0]), chain_result(2, ratios=CHAINS[1])])
    with pytest.raises(ValueError):
        merge_chains([])


# ----------------------------------------------------------------------------
# sweep frequency and the start run's anchor
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("where", [0, -1])
def test_sweep_frequency_above_the_table_top(where):
    table = np.full((32, 5), 300e6)
    table[where, where] = 912e6
    assert sweep_frequency(table) == pytest.approx(957.6e6, rel=1e-9)


def test_sweep_frequency_never_below_the_floor():
    table = np.array([[250e6, 400e6], [300e6, 600e6]])
    assert sweep_frequency(table) == pytest.approx(F_FLOOR)
    assert sweep_frequency([[700e6]]) == pytest.approx(735e6, rel=1e-9)


def test_garbled_tuning_table_fails():
    for table in ([], [[600e6, np.nan]], [[600e6, -1.0]], "table"):
        with pytest.raises(ValueError):
            sweep_frequency(table)


def test_anchor_is_the_first_settled_edge():
    ck, div = divider([9, 8, 8, 8], first=3)
    assert settled_anchor(ck, div, INITIAL) == pytest.approx(div[1])
    ck, div = divider([8, 8, 8], first=3)
    assert settled_anchor(ck, div, INITIAL) == pytest.approx(div[0])


def test_anchor_after_a_late_slip():
    ck, div = divider([8, 9, 8, 8], first=3)
    assert settled_anchor(ck, div, INITIAL) == pytest.approx(div[2])


def test_start_that_never_settles_fails():
    ck, div = divider([9, 8, 9], first=3)
    with pytest.raises(ValueError):
        settled_anchor(ck, div, INITIAL)
    ck, div = divider([10, 8], first=3)
    with pytest.raises(ValueError):
        settled_anchor(ck, div, INITIAL)


# ----------------------------------------------------------------------------
# schedule, read back through the same readers
# ----------------------------------------------------------------------------
def test_planned_edges_and_writes():
    edges, writes = plan_writes(100e-9, PERIOD, 8, [31, 31, 9])
    steps = np.round(np.diff(edges) / PERIOD).astype(int).tolist()
    assert steps == [8, 31, 31, 9]
    offsets = writes - edges[:3]
    assert np.all(offsets > 0) and np.all(offsets <= WRITE_LIMIT + 1e-15)
    assert offsets[0] != offsets[1]


def test_late_writes_fall_in_intervals_of_eight():
    # the first interval of every chain, and the one after 31 in the first
    for chain in CHAINS:
        edges, writes = plan_writes(0.0, PERIOD, INITIAL, chain_values(chain))
        assert writes[0] - edges[0] == pytest.approx(WRITE_LIMIT, abs=1e-15)
        assert round((edges[1] - edges[0]) / PERIOD) == 8
    edges, writes = plan_writes(0.0, PERIOD, INITIAL, chain_values(CHAINS[0]))
    assert round((edges[3] - edges[2]) / PERIOD) == 8
    assert writes[2] - edges[2] == pytest.approx(WRITE_LIMIT, abs=1e-15)


def test_plan_refuses_a_ratio_out_of_range():
    with pytest.raises(ValueError):
        plan_writes(0.0, PERIOD, 8, [32])
    with pytest.raises(ValueError):
        plan_writes(0.0, PERIOD, 7, [9])


def test_schedule_round_trip():
    values = [r for r in (8, 31, 9, 30, 24) for _ in range(2)]
    anchor = 20e-9 + DELAY
    edges, writes = plan_writes(anchor, PERIOD, 8, values)
    lists = pwl_bits(8, values, writes, VDD)
    assert len(lists) == 5

    t = np.linspace(0, edges[-1] + 5e-9, 200001)
    waves = pwl_waves(lists, t)
    written = decode(t, waves, VDD, edges[1:] - 10e-12)
    assert written.tolist() == values + [24]
    ck = anchor - DELAY + np.arange(-20, int((edges[-1] - anchor) / PERIOD) + 20) * PERIOD
    measured = count_ratios(ck, edges)
    assert measured.tolist() == [8] + values
    late = misplaced_writes(writes, edges)
    assert not late.any()
    assert fit_latency(measured, written, late) == 1


@pytest.mark.parametrize("chain", range(len(CHAINS)))
def test_every_write_of_a_chain_changes_p_at_both_placements(chain):
    values = chain_values(CHAINS[chain])
    edges, writes = plan_writes(50e-9, PERIOD, INITIAL, values)
    lists = pwl_bits(INITIAL, values, writes, VDD)
    t = np.linspace(0, edges[-1] + 5e-9, 400001)
    changes = bit_changes(t, pwl_waves(lists, t), VDD)
    # one change of p per write, whichever bits move
    moved = np.unique(np.round(changes / 1e-10)) * 1e-10
    assert moved.size == len(values)
    assert np.allclose(moved, writes, atol=1e-10)
    offsets = np.round((writes - edges[:len(values)]) / 1e-12)
    assert set(offsets.tolist()) == {round(after / 1e-12) for after in WRITE_AFTER}


def test_chain_values_refuse_a_ratio_out_of_range():
    assert chain_values((9, 30), hold=2) == [9, 9, 30, 30]
    with pytest.raises(ValueError):
        chain_values((9, 32))


# ----------------------------------------------------------------------------
# fdiv pulse width
# ----------------------------------------------------------------------------
def test_pulse_width_of_known_pulses():
    from sscg.mmd import pulse_width
    rising = np.array([10e-9, 50e-9, 90e-9])
    falling = rising + 3.3e-9
    assert pulse_width(falling, rising) == pytest.approx(3.3e-9, rel=1e-9)


def test_pulse_width_swapped_edges_reads_the_low_time():
    from sscg.mmd import pulse_width
    rising = np.array([10e-9, 50e-9, 90e-9])
    falling = rising + 3.3e-9
    # swapping the edge lists gives the low time, far from the high time
    assert pulse_width(rising[1:], falling) == pytest.approx(36.7e-9, rel=1e-9)


def test_pulse_width_without_falling_edge_raises():
    from sscg.mmd import pulse_width
    with pytest.raises(ValueError):
        pulse_width(np.array([5e-9]), np.array([10e-9]))
    with pytest.raises(ValueError):
        pulse_width(np.array([]), np.array([10e-9]))
