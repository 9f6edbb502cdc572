# ----------------------------------------------------------------------------
# test_band_hold.py: band drift and band-hold readers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from sscg import band_hold as hold
from sscg import vco
from sscg.spice import SimulationError

LEVELS = [0.4, 0.6, 0.8]
CASES  = Path(__file__).parent / "cases"


def line(f0, gain=0.7, levels=LEVELS):
    """Band whose frequency is f0 at 0.6 V with Kvco/f = gain."""
    return [f0 * (1 + gain * (vc - 0.6)) for vc in levels]


# ----------------------------------------------------------------------------
# curves
# ----------------------------------------------------------------------------
def test_frequency_at_a_line_and_a_parabola():
    assert hold.frequency_at(LEVELS, line(600e6), 0.57) == pytest.approx(600e6 * (1 - 0.7 * 0.03))
    curve = [500e6 + 300e6 * v + 200e6 * v * v for v in LEVELS]
    assert hold.frequency_at(LEVELS, curve, 0.5) == pytest.approx(500e6 + 150e6 + 50e6)


def test_control_voltage_of_a_line():
    curve = line(600e6)
    assert hold.control_voltage(LEVELS, curve, 600e6) == pytest.approx(0.6)
    assert hold.control_voltage(LEVELS, curve, 597e6) == pytest.approx(0.6 - 0.005 / 0.7)
    # halving the gain doubles the step
    assert hold.control_voltage(LEVELS, line(600e6, 0.35), 597e6) == pytest.approx(0.6 - 0.01 / 0.7)


def test_control_voltage_of_a_parabola():
    curve = [500e6 + 300e6 * v + 200e6 * v * v for v in LEVELS]
    assert hold.control_voltage(LEVELS, curve, 500e6 + 150e6 + 50e6) == pytest.approx(0.5)


def test_control_voltage_extrapolates_past_the_window():
    assert hold.control_voltage(LEVELS, line(600e6), 600e6 * (1 - 0.7 * 0.25)) == pytest.approx(0.35)
    assert hold.control_voltage(LEVELS, line(600e6), 600e6 * (1 + 0.7 * 0.3)) == pytest.approx(0.9)


def test_control_voltage_out_of_reach_fails():
    with pytest.raises(SimulationError):
        hold.control_voltage(LEVELS, line(600e6), 300e6)


@pytest.mark.parametrize("levels, freqs", [
    ([0.4, 0.6, 0.8], [660e6, 600e6, 540e6]),        # falls with vc
    ([0.8, 0.6, 0.4], [540e6, 600e6, 660e6]),        # levels out of order
    ([0.4, 0.6, 0.8], [540e6, np.nan, 660e6]),
    ([0.4, 0.6, 0.8], [540e6, 600e6]),
    ([0.4], [600e6]),
])
def test_garbled_curves_fail(levels, freqs):
    with pytest.raises(SimulationError):
        hold.control_voltage(levels, freqs, 600e6)
    with pytest.raises(SimulationError):
        hold.frequency_at(levels, freqs, 0.6)


# ----------------------------------------------------------------------------
# drift
# ----------------------------------------------------------------------------
def test_drift_known_ratio_in_any_order():
    assert hold.drift_pct([600e6, 630e6]) == pytest.approx(5.0)
    assert hold.drift_pct([630e6, 600e6, 615e6]) == pytest.approx(5.0)
    assert hold.drift_pct([615e6, 600e6, 630e6]) == pytest.approx(5.0)
    assert hold.drift_pct([300e6, 600e6]) == pytest.approx(100.0)
    assert hold.drift_pct([450e6, 450e6]) == pytest.approx(0.0)


@pytest.mark.parametrize("freqs", [[600e6], [600e6, np.nan], [600e6, 0.0], [600e6, -1.0], []])
def test_drift_garbled_fails(freqs):
    with pytest.raises(SimulationError):
        hold.drift_pct(freqs)


# ----------------------------------------------------------------------------
# the band the search picks
# ----------------------------------------------------------------------------
def test_chosen_band_inside_the_run():
    bands = [9, 10, 11, 12]
    assert hold.chosen_band(bands, [470e6, 452e6, 437e6, 421e6], 450e6) == 10
    assert hold.chosen_band(bands, [470e6, 460e6, 444e6, 421e6], 450e6) == 11


def test_chosen_band_at_an_edge_asks_for_the_next():
    with pytest.raises(hold.BandNotRun) as low:
        hold.chosen_band([9, 10, 11], [455e6, 440e6, 425e6], 450e6)
    assert low.value.code == 8 and low.value.target == 450e6
    with pytest.raises(hold.BandNotRun) as high:
        hold.chosen_band([9, 10, 11], [490e6, 470e6, 452e6], 450e6)
    assert high.value.code == 12


def test_chosen_band_at_the_ends_of_the_bank():
    assert hold.chosen_band([0, 1, 2], [610e6, 580e6, 550e6], 620e6) == 0
    last = vco.BANDS - 1
    assert hold.chosen_band([last - 2, last - 1, last], [320e6, 312e6, 305e6], 300e6) == last


def test_chosen_band_garbled_fails():
    with pytest.raises(SimulationError):
        hold.chosen_band([9, 11, 12], [470e6, 452e6, 437e6], 450e6)
    with pytest.raises(SimulationError):
        hold.chosen_band([9, 10, 11], [470e6, 452e6], 450e6)
    with pytest.raises(SimulationError):
        hold.chosen_band([9, 10, 11], [470e6, np.nan, 437e6], 450e6)


# ----------------------------------------------------------------------------
# picks and the vc they need across the box
# ----------------------------------------------------------------------------
COLD, HOT = (-40, 1.14), (125, 1.26)


def box_case(hot_shift):
    """Bands 0 to 4 at 4 % steps, 600 MHz band 2 at 0.6 V cold; hot runs
    HOT_SHIFT faster. vmid is 0.57 V cold and 0.63 V hot."""
    curves = {}
    for point, shift in ((COLD, 0.0), (HOT, hot_shift)):
        curves[point] = {b: line(600e6 * 1.04 ** (2 - b) * (1 + shift)) for b in range(5)}
    vmid = {COLD: 0.57, HOT: 0.63}
    return curves, vmid


def tried(codes, points=(COLD, HOT), target=600e6):
    return {(target, point): list(codes) for point in points}


def test_picks_follow_vmid_and_temperature():
    curves, vmid = box_case(0.0)
    run = tried(range(5))
    picks, missing = hold.choices([COLD, HOT], run, LEVELS, curves, vmid, [600e6])
    assert not missing
    # cold at 0.57 V: band 1 610.9, band 2 587.4 MHz; hot at 0.63 V: band 2 612.6, band 3 589.0
    assert picks[600e6, COLD] == 1
    assert picks[600e6, HOT] == 3
    curves, vmid = box_case(-0.06)
    picks, _ = hold.choices([COLD, HOT], run, LEVELS, curves, vmid, [600e6])
    assert picks[600e6, HOT] == 1


def test_picks_report_bands_not_run_by_point():
    curves, vmid = box_case(0.0)
    _, missing = hold.choices([COLD, HOT], tried([2, 3]), LEVELS, curves, vmid, [600e6])
    assert missing == {(600e6, COLD): {1}, (600e6, HOT): {4}}
    _, missing = hold.choices([COLD, HOT], tried([1, 2, 3]), LEVELS, curves, vmid, [600e6])
    assert missing == {(600e6, COLD): {0}, (600e6, HOT): {4}}


def test_picks_use_each_points_own_bands():
    curves, vmid = box_case(0.0)
    run = {(600e6, COLD): [0, 1, 2], (600e6, HOT): [2, 3, 4]}
    picks, missing = hold.choices([COLD, HOT], run, LEVELS, curves, vmid, [600e6])
    assert not missing
    assert picks == {(600e6, COLD): 1, (600e6, HOT): 3}


def test_picks_take_probes_where_a_band_has_no_curve():
    curves, vmid = box_case(0.0)
    run = tried(range(5))
    probed = {COLD: {0: curves[COLD][0][1] * (1 - 0.7 * 0.03)}}
    del curves[COLD][0]
    picks, missing = hold.choices([COLD, HOT], run, LEVELS, curves, vmid, [600e6], probed)
    assert not missing
    assert picks == {(600e6, COLD): 1, (600e6, HOT): 3}
    # band 0 read at vmid 1 % above 600 MHz is nearer than band 1 (610.9 MHz)
    probed[COLD][0] = 606e6
    picks, _ = hold.choices([COLD, HOT], run, LEVELS, curves, vmid, [600e6], probed)
    assert picks[600e6, COLD] == 0
    with pytest.raises(SimulationError, match="band 0"):
        hold.choices([COLD, HOT], run, LEVELS, curves, vmid, [600e6])


# vco_held_case.txt is a synthesised held run at 0.57 V: 300 MHz until 4 ns,
# then 500 MHz to the end at 19 ns.
def test_held_frequency_skips_release_and_settling():
    path = CASES / "vco_held_case.txt"
    assert hold.held_frequency(path, 1.2, 0.57, 1e-9, 3e-9) == pytest.approx(500e6, rel=1e-9)
    # a window opened at 3 ns takes the last start-up edge
    assert hold.held_frequency(path, 1.2, 0.57, 0.0, 3e-9) == pytest.approx(
        8 / (18.2e-9 - 0.3e-9 - 1 / 300e6), rel=1e-9)


def test_held_frequency_garbled_runs_fail(tmp_path):
    path = CASES / "vco_held_case.txt"
    with pytest.raises(SimulationError, match="leaves"):
        hold.held_frequency(path, 1.2, 0.6, 1e-9, 3e-9)
    with pytest.raises(SimulationError):
        hold.held_frequency(path, 1.2, 0.57, 1e-9, 14e-9)
    with pytest.raises(SimulationError):
        hold.held_frequency(tmp_path / "vco_band_3", 1.2, 0.57)
    lines = path.read_text().splitlines()
    (tmp_path / "no_vc").write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    with pytest.raises(SimulationError, match="v\\(vc\\)"):
        hold.held_frequency(tmp_path / "no_vc", 1.2, 0.57)


def test_corner_point_of_the_box():
    assert hold.corner_point(27, 1.20) == (27, 1.20)
    assert hold.corner_point(125, 1.14) == (125, 1.14)
    assert hold.corner_point(-40, 1.26) == (-40, 1.26)
    assert hold.corner_point(27, 1.14) is None
    assert hold.corner_point(125, 1.20) is None


def test_table_curves_take_the_hold_levels():
    table = np.array([[1.0, 2.0, 3.0, 4.0, 5.0], [10.0, 20.0, 30.0, 40.0, 50.0]])
    assert vco.VC == [0.4, 0.5, 0.6, 0.7, 0.8]
    assert hold.table_curves(table) == {0: [1.0, 3.0, 5.0], 1: [10.0, 30.0, 50.0]}
    with pytest.raises(SimulationError, match="0.45"):
        hold.table_curves(table, [0.4, 0.45])


def test_period_guesses_from_the_lowest_level():
    table = np.array([[500e6, 600e6], [250e6, 300e6]])
    guesses = hold.period_guesses(table, 1.1)
    assert guesses == {0: pytest.approx(2.2e-9), 1: pytest.approx(4.4e-9)}


def test_period_guesses_at_a_held_level():
    table = np.array([[500e6, 550e6, 600e6, 650e6, 700e6], [250e6, 275e6, 300e6, 325e6, 350e6]])
    guesses = hold.period_guesses(table, 1.1, level=0.6)
    assert guesses == {0: pytest.approx(1.1 / 600e6), 1: pytest.approx(1.1 / 300e6)}
    guesses = hold.period_guesses(table, 1.0, level=0.65)
    assert guesses[0] == pytest.approx(1 / 625e6)


def test_hold_span_known_answer_both_orders():
    curves, vmid = box_case(0.02)
    picks = {(600e6, COLD): 2, (600e6, HOT): 3}
    low, high, cases = hold.hold_span([COLD, HOT], picks, LEVELS, curves)
    f2_hot = 600e6 * 1.02
    f3_cold = 600e6 / 1.04
    # band 2 run hot needs the lowest vc, band 3 run cold the highest
    assert low == pytest.approx(0.6 + (0.995 * 600e6 / f2_hot - 1) / 0.7)
    assert high == pytest.approx(0.6 + (600e6 / f3_cold - 1) / 0.7)
    assert len(cases) == 4
    swapped = {(600e6, HOT): 3, (600e6, COLD): 2}
    assert hold.hold_span([HOT, COLD], swapped, LEVELS, curves)[:2] == pytest.approx((low, high))


def test_hold_span_without_picks_fails():
    curves, _ = box_case(0.0)
    with pytest.raises(SimulationError):
        hold.hold_span([COLD, HOT], {}, LEVELS, curves)


def test_first_bands_follow_each_points_vmid():
    # 32 bands 3 % apart, 600 MHz at band 5 at 0.6 V, Kvco/f 0.7 /V
    table = np.array([line(600e6 * 1.03 ** (5 - b), levels=vco.VC) for b in range(vco.BANDS)])
    bands = hold.first_bands(table, {COLD: 0.57, HOT: 0.63}, targets=[600e6])
    # vmid 0.57 V picks band 4, 0.63 V band 6; each with a neighbour
    assert bands == {(600e6, COLD): [3, 4, 5], (600e6, HOT): [5, 6, 7]}
    top = 600e6 * 1.03 ** 5
    assert hold.first_bands(table, {COLD: 0.6}, targets=[top]) == {(top, COLD): [0, 1]}


def test_first_bands_scale_with_the_bands_run_at_a_point():
    table = np.array([line(600e6 * 1.03 ** (5 - b), levels=vco.VC) for b in range(vco.BANDS)])
    # bands 3 and 9 run 4 % fast at HOT: 600 MHz at 0.63 V moves from band 6 to 7,
    # and 4 % slow to band 4
    curves = {HOT: {b: [f * 1.04 for f in line(600e6 * 1.03 ** (5 - b))] for b in (3, 9)}}
    bands = hold.first_bands(table, {COLD: 0.57, HOT: 0.63}, [600e6], curves)
    assert bands == {(600e6, COLD): [3, 4, 5], (600e6, HOT): [6, 7, 8]}
    curves = {HOT: {b: [f / 1.04 for f in line(600e6 * 1.03 ** (5 - b))] for b in (3, 9)}}
    bands = hold.first_bands(table, {HOT: 0.63}, [600e6], curves)
    assert bands == {(600e6, HOT): [3, 4, 5]}


def test_box_levels_follow_the_supply_alone():
    levels = hold.box_levels(0.57, 1.14)
    assert levels[(-40, 1.14)] == pytest.approx(0.57)
    assert levels[(125, 1.14)] == pytest.approx(0.57)
    assert levels[(-40, 1.26)] == pytest.approx(0.63)
    assert levels[(27, 1.20)] == pytest.approx(0.60)
    assert hold.box_levels(0.63, 1.26) == pytest.approx(levels)
    for corner_vmid, vdd in ((0.0, 1.2), (1.3, 1.2), (float("nan"), 1.2), (0.6, -1.2)):
        with pytest.raises(SimulationError):
            hold.box_levels(corner_vmid, vdd)
