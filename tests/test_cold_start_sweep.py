# ----------------------------------------------------------------------------
# test_cold_start_sweep.py: cold-start sweep reader and record
# ----------------------------------------------------------------------------
import csv
import math
from pathlib import Path

import pytest

from sweep import cold_start

CASES = Path(__file__).resolve().parent / "cases"
LOG = (CASES / "cold_start_bench.log").read_text()


def rows(text=LOG):
    return cold_start.corner_rows("tt_1v20_27C", cold_start.read_figures(text), n_range=(12, 13))


def replaced(old, new):
    assert LOG.count(old) == 1
    return LOG.replace(old, new)


def row(**changes):
    made = dict(corner="ss_1v14_125C", n=18, band=5, count_lo=550, count_hi=612, cal_diff=62,
                cp3_code=35, range_error=0, cal_error=0, force_level="mid", cold_lock_us=82.04,
                locked=1, vc_settled_v=0.61, spread_pp_pct=0.505, edge_top_lock_us=93.28,
                edge_top_locked=1, edge_bottom_lock_us=104.52, edge_bottom_locked=1,
                run="model_cold_start at N = 18", error="")
    made.update(changes)
    return made


# ----------------------------------------------------------------------------
# Reading the bench's output
# ----------------------------------------------------------------------------
def test_rows_take_each_figure_of_their_own_n():
    first, second = rows()
    assert (first["n"], first["band"], second["band"]) == (12, 24, 21)
    assert (first["count_lo"], first["count_hi"], first["cal_diff"]) == (354, 406, 52)
    assert (first["force_level"], second["force_level"]) == ("mid", "hi")
    assert first["cold_lock_us"] == pytest.approx(82.04)
    assert second["cold_lock_us"] == pytest.approx(70.8)
    assert (first["edge_top_lock_us"], first["edge_bottom_lock_us"]) == pytest.approx((93.28, 104.52))
    assert second["vc_settled_v"] == pytest.approx(0.6631)
    assert first["run"].startswith("model_cold_start at N = 12: band 24 chosen")
    assert "extracted oscillator" in first["run"]


def test_a_missing_figure_fails():
    text = replaced("cold_lock_n13_us = 70.8\n", "")
    with pytest.raises(cold_start.FigureError, match="no figure cold_lock_n13_us"):
        rows(text)


def test_a_garbled_value_fails():
    with pytest.raises(cold_start.FigureError, match="vc_settled_n12_v"):
        rows(replaced("vc_settled_n12_v = 0.6112", "vc_settled_n12_v = 0.6l12"))


def test_a_figure_without_its_run_fails():
    text = replaced("cp3_code_n13 = 28\n  made by:", "cp3_code_n13 = 28\n  made:")
    with pytest.raises(cold_start.FigureError, match="cp3_code_n13 names no run"):
        rows(text)


def test_a_figure_printed_twice_fails():
    with pytest.raises(cold_start.FigureError, match="band_n12 printed twice"):
        cold_start.read_figures(LOG + "band_n12 = 25\n  made by: again\n")


@pytest.mark.parametrize("line, message", [("band_n12 = 24.5", "not a whole number"),
                                           ("force_level_n12 = 3", "no force level")])
def test_a_count_or_level_out_of_its_set_fails(line, message):
    stem = line.split(" = ")[0]
    old = next(text for text in LOG.splitlines() if text.startswith(stem + " = "))
    with pytest.raises(cold_start.FigureError, match=message):
        rows(replaced(old + "\n", line + "\n"))


# ----------------------------------------------------------------------------
# Judging the rows
# ----------------------------------------------------------------------------
def test_the_limit_comes_from_the_cold_lock_row(tmp_path):
    assert cold_start.lock_limit_us() == 150
    other = tmp_path / "limits.toml"
    other.write_text('[[spec]]\nname = "phase_margin"\nfigure = "blocks.phase_margin_deg"\nmin = 55\n')
    with pytest.raises(cold_start.FigureError, match="no single cold_lock row"):
        cold_start.lock_limit_us(other)


@pytest.mark.parametrize("order", [1, -1])
def test_only_the_start_over_the_limit_misses(order):
    found = cold_start.misses([row(n=12, cold_lock_us=149.9), row(n=13, cold_lock_us=150.1)][::order],
                              150)
    assert found == ["ss_1v14_125C N = 13: cold start locked at 150.1 us, over 150 us"]


@pytest.mark.parametrize("late, early", [("top", "bottom"), ("bottom", "top")])
def test_an_edge_over_the_limit_is_named(late, early):
    found = cold_start.misses([row(**{f"edge_{late}_lock_us": 151.0,
                                      f"edge_{early}_lock_us": 140.0})], 150)
    assert found == [f"ss_1v14_125C N = 18: {late} edge locked at 151.0 us, over 150 us"]


def test_no_lock_cal_error_and_failed_runs_miss():
    found = cold_start.misses([row(n=12, locked=0, cold_lock_us=105.0, vc_settled_v=math.nan),
                               row(n=13, cal_error=1, range_error=1),
                               row(n=14, edge_bottom_locked=0),
                               *cold_start.failed_rows("ff_1v26_m40C", "signoff exited 1", (12,))],
                              150)
    assert found == ["ss_1v14_125C N = 12: cold start gave no lock in 105.0 us",
                     "ss_1v14_125C N = 13: cal_error set (band 5, D = 62, range error)",
                     "ss_1v14_125C N = 14: bottom edge gave no lock in 104.5 us",
                     "ff_1v26_m40C N = 12: not run (signoff exited 1)"]


def test_an_unmeasured_lock_time_misses():
    found = cold_start.misses([row(cold_lock_us=math.nan)], 150)
    assert found == ["ss_1v14_125C N = 18: cold start locked at nan us, over 150 us"]


# ----------------------------------------------------------------------------
# Writing the record
# ----------------------------------------------------------------------------
def test_record_keeps_failed_corners_as_rows(tmp_path):
    path = tmp_path / "cold_start.csv"
    cold_start.write_rows(path, rows() + cold_start.failed_rows("ff_1v26_m40C", "no figure band_n12",
                                                                (12, 13)))
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by sweep/cold_start.py; do not edit"
    assert lines[1].startswith("# run on commit ")
    assert lines[2].startswith("corner,n,band,")
    for name in ("cp3_code", "cal_error", "locked", "cold_lock_us", "vc_settled_v", "run"):
        assert name in lines[2].split(",")
    table = list(csv.DictReader(lines[2:]))
    assert len(table) == 4
    assert (table[0]["cold_lock_us"], table[0]["vc_settled_v"], table[1]["force_level"]) == \
        ("82.04", "0.6112", "hi")
    failed = table[2]
    assert (failed["corner"], failed["n"], failed["error"]) == ("ff_1v26_m40C", "12",
                                                                "no figure band_n12")
    assert failed["band"] == failed["cold_lock_us"] == failed["run"] == ""


# ----------------------------------------------------------------------------
# A corner's run folder
# ----------------------------------------------------------------------------
def run_folder(tmp_path, text=LOG):
    folder = tmp_path / "spec" / "cold_start" / "tt_1v20_27C"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path


def test_a_finished_run_gives_its_rows(tmp_path):
    found, error = cold_start.read_corner("tt_1v20_27C", run_folder(tmp_path), 0, "", (12, 13))
    assert error == "" and [row["band"] for row in found] == [24, 21]


def test_a_run_that_signoff_failed_keeps_its_rows(tmp_path):
    printed = "cold_start tt_1v20_27C: exited with 1: simulation failed: vco_tuning_1\n"
    found, error = cold_start.read_corner("tt_1v20_27C", run_folder(tmp_path), 1, printed, (12, 13))
    assert error == "signoff exited 1: cold_start tt_1v20_27C: exited with 1: simulation " \
                    "failed: vco_tuning_1"
    assert [(row["n"], row["band"], row["error"]) for row in found] == [(12, "", error),
                                                                         (13, "", error)]


def test_a_run_without_its_log_fails(tmp_path):
    found, error = cold_start.read_corner("tt_1v20_27C", tmp_path, 0, "", (12,))
    assert error.startswith("0 command logs under") and found[0]["error"] == error


def test_a_log_cut_short_fails(tmp_path):
    cut = LOG[:LOG.index("edge_top_lock_n13_us")]
    found, error = cold_start.read_corner("tt_1v20_27C", run_folder(tmp_path, cut), 0, "", (12, 13))
    assert error == "tt_1v20_27C: no figure edge_top_lock_n13_us"
    assert all(row["cold_lock_us"] == "" for row in found)
