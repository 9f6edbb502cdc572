# ----------------------------------------------------------------------------
# test_cold_start.py: the model step's per-N cold-start figures
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model.startup import Spreading, StartUp, period_cycles
from sscg import model_step
from test_startup import blocks, table

EXTRACTED = "schematic, oscillator extracted"


def made_up(n=12, lock=2051, **fields):
    return StartUp(n=n, depth=50, band=24, count_lo=354, count_hi=406, diff=52, code=28,
                   accepted=True, level="mid", x=0.577, release=1795, lock=lock,
                   cycles=max(lock, 0), **fields)


def data(start, top_lock=2332, bottom_lock=2613, vc=None):
    period = period_cycles()
    if vc is None:
        # a warm-up period far off, then three periods about 0.6 V
        vc = np.concatenate([np.full(period, 0.3), 0.6 + 0.01 * np.sin(
            2 * np.pi * np.arange(3 * period + 1) / period)])
    run = Spreading(start.n, start.code, np.arange(vc.size) * 40e-9, np.arange(vc.size) * 12.0, vc)
    spread = dict(spread_pp_pct=0.5045, spread_top_pct=0.001, run=run, start=period)
    if not start.locked:
        spread = dict(spread_pp_pct=0.0, spread_top_pct=0.0, run=None)
    edges = {"top": made_up(start.n, top_lock), "bottom": made_up(start.n, bottom_lock)}
    edges["top"].level, edges["bottom"].level = "hi", "lo"
    return dict(starts={start.n: start}, spreads={start.n: spread}, edges={start.n: edges},
                blocks=None)


# ----------------------------------------------------------------------------
# Figures from known start-ups
# ----------------------------------------------------------------------------
def test_figures_of_a_locked_start():
    figures = model_step.cold_start_figures(data(made_up()), EXTRACTED)
    values = {name: value for name, (value, _) in figures.items()}
    assert len(figures) == len(model_step.COLD_START_FIGURES)
    assert (values["band_n12"], values["count_lo_n12"], values["count_hi_n12"]) == (24, 354, 406)
    assert (values["cal_diff_n12"], values["cp3_code_n12"], values["force_level_n12"]) == (52, 28, 1)
    assert (values["cal_error_n12"], values["range_error_n12"], values["locked_n12"]) == (0, 0, 1)
    assert values["cold_lock_n12_us"] == pytest.approx(82.04)
    assert values["edge_top_lock_n12_us"] == pytest.approx(93.28)
    assert values["edge_bottom_lock_n12_us"] == pytest.approx(104.52)
    # the warm-up period is left out of the mean
    assert values["vc_settled_n12_v"] == pytest.approx(0.6, abs=1e-4)
    assert values["spread_pp_n12_pct"] == 0.5045


def test_runs_name_the_model_and_its_views():
    extracted = model_step.cold_start_figures(data(made_up()), EXTRACTED)
    schematic = model_step.cold_start_figures(data(made_up()), "schematic")
    assert extracted["cold_lock_n12_us"][1] == (
        "model_cold_start at N = 12: band 24 chosen, force mid, locked (model, fitted to the "
        "block runs at this corner on the schematic and the extracted oscillator)")
    assert "top edge" in extracted["edge_top_lock_n12_us"][1]
    assert "bottom edge" in extracted["edge_bottom_lock_n12_us"][1]
    assert all("extracted" not in run for _, run in schematic.values())


def test_a_start_without_lock_keeps_its_row():
    start = made_up(lock=-1, cal_error=True)
    start.cycles = 5000
    figures = model_step.cold_start_figures(data(start), EXTRACTED)
    values = {name: value for name, (value, _) in figures.items()}
    assert (values["locked_n12"], values["cal_error_n12"]) == (0, 1)
    assert values["cold_lock_n12_us"] == pytest.approx(200.0)
    assert math.isnan(values["vc_settled_n12_v"]) and math.isnan(values["spread_pp_n12_pct"])
    assert "no lock when the model stopped" in figures["cold_lock_n12_us"][1]


# ----------------------------------------------------------------------------
# The model's cold start on made-up blocks
# ----------------------------------------------------------------------------
def test_cold_start_on_tunable_blocks():
    made = blocks()
    found = model_step.cold_starts(made, n_range=(24,))
    result = found["starts"][24]
    values = {name: value for name, (value, _) in
              model_step.cold_start_figures(found, "schematic").items()}
    assert values["locked_n24"] == 1 and values["cal_error_n24"] == 0
    assert values["cold_lock_n24_us"] == pytest.approx(result.lock * 0.04)
    assert values["cold_lock_n24_us"] < 150
    lock_point = made.oscillator.lock_point(result.band, 600e6)
    assert values["vc_settled_n24_v"] == pytest.approx(lock_point, abs=0.01)
    assert values["spread_pp_n24_pct"] == pytest.approx(0.5, abs=0.02)
    # the top edge is forced from hi and the bottom from lo, so they differ
    assert found["edges"][24]["top"].level == "hi" and found["edges"][24]["bottom"].level == "lo"


def test_untunable_blocks_set_cal_error():
    found = model_step.cold_starts(blocks(freq=table() * 10), n_range=(24,))
    values = {name: value for name, (value, _) in
              model_step.cold_start_figures(found, "schematic").items()}
    assert values["cal_error_n24"] == 1 and values["locked_n24"] == 0
    assert math.isnan(values["vc_settled_n24_v"])


def test_blocks_missing_fail():
    with pytest.raises(model_step.SimulationError, match="needs the cp3, vco block results"):
        model_step.fitted_blocks({"bias": {}, "pumps": {}})


def test_a_calibration_error_settles_without_spreading():
    made = blocks()
    result = model_step.start_up(made, 24)
    result.cal_error = True
    spread = model_step.spread_figures(made, result)
    assert spread["run"] is None and spread["spread_pp_pct"] == 0.0
    lock_point = made.oscillator.lock_point(result.band, 600e6)
    assert model_step.settled_vc(made, result, spread) == pytest.approx(lock_point, abs=0.005)
