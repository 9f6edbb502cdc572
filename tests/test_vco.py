# ----------------------------------------------------------------------------
# test_vco.py: oscillator tuning table readers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from sscg import vco
from sscg.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.2


def sine(freq, stop, points_per_cycle=30, phase=0.0):
    time = np.linspace(0.0, stop, int(stop * freq * points_per_cycle) + 1)
    return time, VDD / 2 * (1 + np.sin(2 * np.pi * freq * time + phase))


def square(edges, period, duty, rise=50e-12):
    """Trapezoid clock whose rising edges cross VDD/2 exactly at EDGES."""
    knots_t, knots_v = [0.0], [0.0]
    for edge in edges:
        fall = edge + duty * period
        knots_t += [edge - rise / 2, edge + rise / 2, fall - rise / 2, fall + rise / 2]
        knots_v += [0.0, VDD, VDD, 0.0]
    return np.array(knots_t), np.array(knots_v)


def staircase(start, segment, levels, step=0.1e-9):
    """vc held at each level, the first one also through the start-up."""
    time = np.arange(0.0, start + segment * len(levels), step)
    index = np.clip(np.floor((time - start) / segment), 0, len(levels) - 1).astype(int)
    return time, np.array(levels)[index]


# ----------------------------------------------------------------------------
# edges and frequency
# ----------------------------------------------------------------------------
def test_rising_edges_of_a_sine():
    freq = 600e6
    time, wave = sine(freq, 10e-9, phase=-np.pi / 3)
    edges = vco.rising_edges(time, wave, VDD / 2)
    expected = (np.arange(edges.size) + 1 / 6) / freq
    assert edges == pytest.approx(expected, abs=2e-12)


def test_rising_edges_not_falling():
    period = 2e-9
    time, wave = square([1e-9, 3e-9, 5e-9], period, duty=0.3)
    assert vco.rising_edges(time, wave, VDD / 2) == pytest.approx([1e-9, 3e-9, 5e-9], abs=1e-15)


def test_frequency_over_whole_cycles():
    time, wave = sine(600e6, 20e-9)
    found = vco.frequency(time, wave, VDD / 2, 2e-9, 18e-9)
    assert found == pytest.approx(600e6, rel=1e-4)
    time, wave = sine(300e6, 40e-9)
    assert vco.frequency(time, wave, VDD / 2, 2e-9, 38e-9) == pytest.approx(300e6, rel=1e-4)


def test_frequency_ignores_edges_outside_the_window():
    edges = [1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 5.5e-9, 6e-9, 6.5e-9, 7e-9]
    time, wave = square(edges, 0.5e-9, duty=0.4)
    assert vco.frequency(time, wave, VDD / 2, 0.5e-9, 4.2e-9) == pytest.approx(1e9, rel=1e-9)
    assert vco.frequency(time, wave, VDD / 2, 4.8e-9, 7.2e-9) == pytest.approx(2e9, rel=1e-9)


def test_frequency_needs_three_cycles():
    time, wave = sine(600e6, 20e-9)
    with pytest.raises(SimulationError):
        vco.frequency(time, wave, VDD / 2, 2e-9, 2e-9 + 2.5 / 600e6)


def test_flat_waveform_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(SimulationError):
        vco.frequency(time, np.full_like(time, VDD), VDD / 2, 0, 10e-9)


@pytest.mark.parametrize("garble", ["nan", "length", "order", "short"])
def test_garbled_waveform_raises(garble):
    time, wave = sine(600e6, 10e-9)
    if garble == "nan":
        wave[40] = np.nan
    elif garble == "length":
        wave = wave[:-1]
    elif garble == "order":
        time[[10, 11]] = time[[11, 10]]
    else:
        time, wave = time[:1], wave[:1]
    with pytest.raises(SimulationError):
        vco.rising_edges(time, wave, VDD / 2)


# ----------------------------------------------------------------------------
# control steps and power
# ----------------------------------------------------------------------------
def test_level_windows_skip_start_and_settling():
    time, vc = staircase(6e-9, 10e-9, vco.VC)
    windows = vco.level_windows(time, vc, vco.VC, 3e-9)
    starts = [start for start, _ in windows]
    stops = [stop for _, stop in windows]
    assert starts == pytest.approx([9e-9, 19e-9, 29e-9, 39e-9, 49e-9], abs=0.2e-9)
    assert stops == pytest.approx([16e-9, 26e-9, 36e-9, 46e-9, 56e-9], abs=0.2e-9)


def test_level_windows_missing_level_raises():
    time, vc = staircase(6e-9, 10e-9, [0.4, 0.5, 0.7, 0.8])
    with pytest.raises(SimulationError):
        vco.level_windows(time, vc, vco.VC, 3e-9)


def test_level_windows_repeated_level_raises():
    time, vc = staircase(6e-9, 10e-9, [0.4, 0.5, 0.6, 0.5, 0.7, 0.8])
    with pytest.raises(SimulationError):
        vco.level_windows(time, vc, vco.VC, 3e-9)


def test_level_windows_settling_longer_than_segment_raises():
    time, vc = staircase(6e-9, 2e-9, vco.VC)
    with pytest.raises(SimulationError):
        vco.level_windows(time, vc, vco.VC, 3e-9)


def test_average_power_sign_and_value():
    time = np.linspace(0, 10e-9, 201)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert vco.average_power(time, current, VDD, 0, 4e-9) == pytest.approx(1.2e-3, rel=1e-9)
    assert vco.average_power(time, current, VDD, 6e-9, 10e-9) == pytest.approx(3.6e-3, rel=1e-9)
    assert vco.average_power(time, -current, VDD, 0, 4e-9) == pytest.approx(-1.2e-3, rel=1e-9)


def test_average_power_empty_window_raises():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(SimulationError):
        vco.average_power(time, np.full_like(time, -1e-3), VDD, 3.1e-9, 3.9e-9)


# ----------------------------------------------------------------------------
# one band's run from a file
# ----------------------------------------------------------------------------
# vco_band_case.txt is a synthesised run: 500 to 660 MHz in 40 MHz steps
# while the supply draws 1.0 to 1.4 mA, segments of 12 ns after 6 ns of start.
def test_read_band_case():
    freq, power = vco.read_band(CASES / "vco_band_case.txt", VDD)
    assert freq == pytest.approx([500e6, 540e6, 580e6, 620e6, 660e6], rel=1e-6)
    assert power == pytest.approx([1.2e-3, 1.32e-3, 1.44e-3, 1.56e-3, 1.68e-3], rel=1e-6)


def test_read_band_missing_column_raises():
    with pytest.raises(SimulationError):
        vco.read_band(CASES / "vco_band_no_vc.txt", VDD)


def test_read_band_missing_file_raises(tmp_path):
    with pytest.raises(SimulationError):
        vco.read_band(tmp_path / "vco_band_7", VDD)


# ----------------------------------------------------------------------------
# bands
# ----------------------------------------------------------------------------
def test_band_overlap_known_value_both_orders():
    upper = [500, 520, 540, 560, 580]
    lower = [450, 470, 490, 510, 530]
    assert vco.band_overlap(upper, lower) == pytest.approx(37.5)
    assert vco.band_overlap(lower, upper) == pytest.approx(37.5)


def test_band_overlap_uses_the_narrower_band():
    wide = [400, 450, 500, 550, 600]
    narrow = [560, 570, 580, 590, 620]
    assert vco.band_overlap(wide, narrow) == pytest.approx(40 / 60 * 100)


def test_band_gap_is_negative():
    assert vco.band_overlap([500, 600], [400, 480]) == pytest.approx(-25.0)


def test_band_without_range_raises():
    with pytest.raises(SimulationError):
        vco.band_overlap([500, 500], [450, 520])


def test_band_overlap_garbled_raises():
    with pytest.raises(SimulationError):
        vco.band_overlap([500, np.nan, 600], [450, 520, 560])
    with pytest.raises(SimulationError):
        vco.band_overlap([500], [450, 520])


def test_least_overlap_finds_worst_pair_either_order():
    # pairs overlap by 20 %, 80 % and 60 %
    table = np.array([[700, 800], [620, 720], [560, 700], [500, 600]], dtype=float)
    assert vco.least_overlap(table) == (pytest.approx(20.0), 0)
    assert vco.least_overlap(table[::-1]) == (pytest.approx(20.0), 2)


def test_least_overlap_worst_pair_inside():
    # pairs overlap by 50 %, 83 % and 33 %
    table = np.array([[700, 800], [650, 750], [640, 700], [550, 660]], dtype=float)
    assert vco.least_overlap(table) == (pytest.approx(100 / 3), 2)
    assert vco.least_overlap(table[::-1]) == (pytest.approx(100 / 3), 0)


def test_least_overlap_garbled_table_raises():
    with pytest.raises(SimulationError):
        vco.least_overlap([[700, 800], [650, np.nan]])
    with pytest.raises(SimulationError):
        vco.least_overlap([[700, 800], [650, 0]])
    with pytest.raises(SimulationError):
        vco.least_overlap([700, 800, 650])


# ----------------------------------------------------------------------------
# gain and the 600 MHz band
# ----------------------------------------------------------------------------
def test_kvco_over_f_of_a_line():
    vc = np.array(vco.VC)
    band = 600e6 * (1 + 0.7 * (vc - 0.6))
    assert vco.kvco_over_f(vc, band) == pytest.approx(0.7, rel=1e-9)
    assert vco.kvco_over_f(vc, 600e6 * (1 + 0.35 * (vc - 0.6))) == pytest.approx(0.35, rel=1e-9)


def test_kvco_over_f_slope_at_centre_of_a_curve():
    vc = np.array(vco.VC)
    band = 500e6 + 300e6 * vc + 200e6 * vc ** 2
    slope = 300e6 + 400e6 * 0.6
    assert vco.kvco_over_f(vc, band) == pytest.approx(slope / band[2], rel=1e-9)


def test_kvco_over_f_sign():
    vc = np.array(vco.VC)
    assert vco.kvco_over_f(vc, 600e6 * (1 - 0.7 * (vc - 0.6))) == pytest.approx(-0.7, rel=1e-9)


def test_kvco_over_f_bad_input_raises():
    vc = np.array(vco.VC)
    band = 600e6 * (1 + 0.7 * (vc - 0.6))
    with pytest.raises(SimulationError):
        vco.kvco_over_f(vc[:-1], band)
    with pytest.raises(SimulationError):
        vco.kvco_over_f(vc + 0.05, band)
    band[3] = np.nan
    with pytest.raises(SimulationError):
        vco.kvco_over_f(vc, band)


def test_nearest_band_either_order():
    table = np.array([[700, 760, 820], [640, 615, 660], [560, 590, 630], [500, 540, 580]], dtype=float) * 1e6
    vc = [0.5, 0.6, 0.7]
    assert vco.nearest_band(table, vc, 600e6) == 2
    assert vco.nearest_band(table[::-1], vc, 600e6) == 1
    assert vco.nearest_band(table, vc, 560e6) == 3


def test_nearest_band_without_centre_column_raises():
    table = np.array([[700, 760], [640, 700]], dtype=float) * 1e6
    with pytest.raises(SimulationError):
        vco.nearest_band(table, [0.5, 0.7], 600e6)


# ----------------------------------------------------------------------------
# temperature, bias and the run's deck
# ----------------------------------------------------------------------------
def tuning_log(temps, off="1.5e-06"):
    lines = []
    for temp in temps:
        lines += [f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000", "No. of Data Rows : 812"]
    if off is not None:
        lines.append(f"off_current = {off}")
    return "\n".join(lines) + "\n"


def test_analysis_temperatures_in_order():
    log = tuning_log([-40, -40, 125])
    assert vco.analysis_temperatures(log) == [-40.0, -40.0, 125.0]
    assert vco.analysis_temperatures("no analysis here") == []


def test_check_temperature_passes_and_fails():
    vco.check_temperature(tuning_log([125, 125, 125]), 125, 3, "run")
    with pytest.raises(SimulationError):
        vco.check_temperature(tuning_log([125, 27, 125]), 125, 3, "run")
    with pytest.raises(SimulationError):
        vco.check_temperature(tuning_log([125, 125]), 125, 3, "run")
    with pytest.raises(SimulationError):
        vco.check_temperature(tuning_log([-40, -40, -40]), 40, 3, "run")


def test_off_current():
    assert vco.off_current(tuning_log([27], off="2.25e-07")) == pytest.approx(2.25e-7)
    with pytest.raises(SimulationError):
        vco.off_current(tuning_log([27], off=None))


def test_read_bias(tmp_path):
    path = tmp_path / "vco_band_3"
    path.write_text(" time v(ckp) vmib#branch\n"
                    " 0 0 1.0e-05\n 1e-9 1.2 1.05e-05\n 2e-9 0 1.1e-05\n")
    assert vco.read_bias(path) == pytest.approx(1.1e-5)
    with pytest.raises(SimulationError):
        vco.read_bias(CASES / "vco_band_case.txt")


def pumps_results(forced):
    return {"pumps": {"data": {"forced": forced}}}


def test_mid_level_from_the_pumps_step():
    forced = [{"level": "mid", "target": 0.5702}, {"level": "lo", "target": 0.4751},
              {"level": "hi", "target": 0.6653}, {"level": "released"}]
    assert vco.mid_level(pumps_results(forced)) == pytest.approx(0.5702)
    assert vco.mid_level(pumps_results(forced[::-1])) == pytest.approx(0.5702)


def test_mid_level_needs_the_pumps_step():
    with pytest.raises(SimulationError, match="pumps step"):
        vco.mid_level({"bias": {"data": {}}})
    with pytest.raises(SimulationError):
        vco.mid_level({"pumps": {"data": {}}})
    with pytest.raises(SimulationError):
        vco.mid_level(pumps_results([{"level": "lo", "target": 0.5}]))
    with pytest.raises(SimulationError):
        vco.mid_level(pumps_results([{"level": "mid", "target": "garbled"}]))


class FakeContext:
    def includes(self):
        return "* includes\n"


def test_tuning_deck_holds_the_point_and_bands():
    deck = vco.tuning_deck(FakeContext(), [12, 10, 11], [0.4, 0.6, 0.8], -40, 1.14)
    assert "option temp=-40" in deck
    assert "foreach name 10 11 12" in deck
    assert f"compose factors values 1 {vco.GROWTH:g} {vco.GROWTH:g} 1\n" in deck
    assert "Vvco  vdd_vco 0 1.14" in deck
    assert "v = 0.4 + 0.2 * min(2," in deck
    assert f"let period = {vco.period_guess(10)}" in deck


def test_period_factors_follow_the_growth_per_code():
    first, factors = vco.period_factors([3, 4, 7])
    assert first == pytest.approx(vco.period_guess(3))
    assert factors == pytest.approx([1.0, vco.GROWTH, vco.GROWTH ** 3])


def test_period_factors_from_a_table_across_a_gap():
    periods = {2: 2.0e-9, 3: 2.1e-9, 9: 3.0e-9}
    first, factors = vco.period_factors([2, 3, 9], periods)
    assert first == pytest.approx(2.0e-9)
    assert factors == pytest.approx([1.0, vco.MARGIN * 1.05, vco.MARGIN * 3.0 / 2.1])
    with pytest.raises(SimulationError, match="band 9"):
        vco.period_factors([2, 9], {2: 2.0e-9})
    with pytest.raises(SimulationError, match="band 2"):
        vco.period_factors([2, 3], {2: 0.0, 3: 2.1e-9})


def test_tuning_deck_takes_table_periods():
    deck = vco.tuning_deck(FakeContext(), [9, 2], [0.4, 0.6, 0.8], 125, 1.26,
                           {2: 2.0e-9, 9: 3.0e-9})
    assert "foreach name 2 9" in deck
    assert "let period = 2e-09" in deck
    assert f"compose factors values 1 {vco.MARGIN * 1.5:g} 1\n" in deck


def test_tuning_deck_rejects_bad_levels():
    for levels in ([0.4], [0.8, 0.6, 0.4], [0.4, 0.5, 0.7]):
        with pytest.raises(SimulationError):
            vco.tuning_deck(FakeContext(), [0, 1], levels, 27, 1.2)


def test_held_deck_holds_one_level():
    deck = vco.held_deck(FakeContext(), [25, 3], 0.5693267, 125, 1.14, {3: 2.0e-9, 25: 4.0e-9},
                         start=1e-9)
    assert "foreach name 3 25" in deck
    assert "v = 0.569327 + 0 * min(0," in deck
    assert "Vstart tstart 0 dc 1e-09" in deck
    assert "let tstop = 1e-09 + (0 + 1) * seg" in deck
    assert f"compose factors values 1 {vco.MARGIN * 2:g} 1\n" in deck
    for level in (0.0, 1.2, -0.3):
        with pytest.raises(SimulationError):
            vco.held_deck(FakeContext(), [3], level, 27, 1.2)


def test_tuning_deck_takes_its_release():
    assert "Vstart tstart 0 dc 4e-09" in vco.tuning_deck(FakeContext(), [1], [0.4, 0.6], 27, 1.2)
    deck = vco.tuning_deck(FakeContext(), [1], [0.4, 0.6], 27, 1.2, start=1e-9)
    assert "Vstart tstart 0 dc 1e-09" in deck


def test_period_guess_grows_from_band_0():
    assert vco.period_guess(0) == pytest.approx(vco.PERIOD0)
    assert vco.period_guess(10) == pytest.approx(vco.PERIOD0 * vco.GUESS_RATE ** 10)
    assert vco.period_guess(24) > vco.period_guess(13) > vco.period_guess(0)


def test_gain_at_the_window_edges():
    vc = np.array(vco.VC)
    band = 500e6 + 300e6 * vc + 200e6 * vc ** 2
    for at in vco.GAIN_AT:
        slope = 300e6 + 400e6 * at
        found = vco.kvco_over_f(vc, band, at)
        assert found == pytest.approx(slope / band[list(vc).index(at)], rel=1e-9)
    assert vco.kvco_over_f(vc, band, 0.4) < vco.kvco_over_f(vc, band, 0.8)


# ----------------------------------------------------------------------------
# the loop's part of the table
# ----------------------------------------------------------------------------
def fake_runs(monkeypatch, tmp_path, at_06):
    """Tuning runs that give each band AT_06[code] at 0.6 V, 10 % a level."""
    ran = []

    def run(ctx, runs):
        ran.extend(name for name, _ in runs)
        return [(tmp_path, "") for _ in runs]

    def band(path, vdd):
        code = int(path.name.rsplit("_", 1)[1])
        return [at_06[code] * (1 + 0.1 * (level - 0.6) / 0.1) for level in vco.VC], None

    monkeypatch.setattr(vco, "run_side_by_side", run)
    monkeypatch.setattr(vco, "read_band", band)
    monkeypatch.setattr(vco, "tuning_deck", lambda *args, **kwargs: "deck")
    monkeypatch.setattr(vco, "check_temperature", lambda *args: None)
    return ran


class Corner:
    temp, vdd = 27, VDD


def test_run_toward_stops_at_the_group_that_passes_the_target(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, tmp_path, [700e6 - 20e6 * code for code in range(vco.BANDS)])
    table = vco.run_toward(Corner(), 600e6)
    assert ran == ["vco_tuning_0"]
    assert len(table) == len(vco.CHUNKS[0])
    assert vco.nearest_band(table, vco.VC, 600e6) == 5


def test_run_toward_runs_on_while_the_group_stays_above(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, tmp_path, [900e6 - 20e6 * code for code in range(vco.BANDS)])
    table = vco.run_toward(Corner(), 600e6)
    assert ran == ["vco_tuning_0", "vco_tuning_1"]
    assert vco.nearest_band(table, vco.VC, 600e6) == 15


def test_run_toward_needs_falling_frequency(monkeypatch, tmp_path):
    at_06 = [700e6 - 20e6 * code for code in range(vco.BANDS)]
    at_06[3], at_06[4] = at_06[4], at_06[3]
    fake_runs(monkeypatch, tmp_path, at_06)
    with pytest.raises(SimulationError, match="does not fall"):
        vco.run_toward(Corner(), 600e6)


# ----------------------------------------------------------------------------
# Oscillator view named in the run labels
# ----------------------------------------------------------------------------
def view_context(tmp_path, text):
    from sscg.spice import Context

    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return Context(corner="tt_1v20_27C", vdd=1.2, temp=27, header=tmp_path / "h.spice",
                   netlist=netlist, workdir=tmp_path)


def test_view_of_extracted_netlist(tmp_path):
    from sscg.spice import oscillator_view, views

    ctx = view_context(tmp_path, "* pfd\n* vco, extracted by the project\n.subckt vco vc\n.ends\n")
    assert oscillator_view(ctx) == "extracted"
    assert views(ctx) == "schematic, oscillator extracted"
    assert "extracted oscillator" in vco.run_name(ctx)


def test_view_of_schematic_netlist(tmp_path):
    from sscg.spice import oscillator_view, views

    # a comment that only mentions extraction is not the heading
    ctx = view_context(tmp_path, "* vco\n.subckt vco vc\n* wire loads come from the extraction\n.ends\n")
    assert oscillator_view(ctx) == "schematic"
    assert views(ctx) == "schematic"
    assert vco.run_name(ctx) == "vco_tuning (schematic, fed by the bias block)"


def test_view_of_missing_netlist(tmp_path):
    from sscg.spice import oscillator_view

    ctx = view_context(tmp_path, "")
    ctx.netlist.unlink()
    with pytest.raises(FileNotFoundError):
        oscillator_view(ctx)
