# ----------------------------------------------------------------------------
# test_datasheet.py: datasheet margins, readers and area estimate
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
import record_signoff  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def row(name, low=None, high=None, corners=None, unit="V"):
    return dict(name=name, bench="blocks", figure="x", low=low, high=high, unit=unit,
                about="a test row", stretch=False, corners=corners, samples=0, reason="")


def body_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
def test_margin_sign_at_a_min_bound():
    assert datasheet.margin(0.45, 0.4, None) == pytest.approx(0.05)
    assert datasheet.margin(0.35, 0.4, None) == pytest.approx(-0.05)


def test_margin_sign_at_a_max_bound():
    assert datasheet.margin(0.7, None, 0.8) == pytest.approx(0.1)
    assert datasheet.margin(0.9, None, 0.8) == pytest.approx(-0.1)


def test_margin_of_a_range_takes_the_nearer_end():
    assert datasheet.margin(0.54, 0.45, 0.55) == pytest.approx(0.01)
    assert datasheet.margin(0.46, 0.45, 0.55) == pytest.approx(0.01)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_place_in_both_orders(order):
    figures = {"a": 0.62, "b": 0.41}
    figures = {name: figures[name] for name in order}
    assert datasheet.worst(figures, 0.4, None) == "b"
    assert datasheet.worst(figures, None, 0.8) == "a"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def test_corner_table_margin_and_sign():
    values = datasheet.read_signoff_values(CASES / "datasheet_signoff_values.csv")
    text = datasheet.corner_table(values, "sscg", [row("low_row", low=0.45)])
    cells = body_line(text, "low_row")
    assert cells[3:6] == ["0.62", "0.41", "0.55"]
    assert cells[6] == "-0.04 V (ss)"
    assert cells[7] == "extracted oscillator, vco_hold"


def test_row_held_at_one_corner():
    values = datasheet.read_signoff_values(CASES / "datasheet_signoff_values.csv")
    held = row("typical_row", high=7, corners=["tt_1v20_27C"], unit="ps")
    cells = body_line(datasheet.corner_table(values, "sscg", [held]), "typical_row")
    assert cells[3:6] == ["3.2", "not held", "not held"]
    assert cells[6] == "+3.8 ps (tt)"
    assert cells[7].startswith("estimate")


def test_row_without_figures_is_not_measured():
    values = datasheet.read_signoff_values(CASES / "datasheet_signoff_values.csv")
    cells = body_line(datasheet.corner_table(values, "sscg", [row("absent_row", high=1)]),
                      "absent_row")
    assert cells[3:6] == ["not measured"] * 3
    assert cells[7] == "not measured"


def test_row_unmeasured_in_two_configurations_is_named_once():
    values = datasheet.read_signoff_values(CASES / "datasheet_signoff_values.csv")
    rows = {"spec": [row("absent_row", high=1)], "oscillator": [row("absent_row", high=1)],
            "own": []}
    line = next(line for line in datasheet.kinds_text(values, rows).splitlines()
                if "not measured" in line)
    assert line.count("absent_row") == 1


def test_unmeasured_row_names_the_row_that_holds_its_figure():
    values = datasheet.read_signoff_values(CASES / "datasheet_signoff_values.csv")
    measured = next(name for kind, config, name in values if kind == "row" and config == "sscg")
    spec = dict(row(measured), figure="shared")
    rows = {"spec": [dict(row("new_row"), figure="shared"), spec], "oscillator": [], "own": []}
    text = datasheet.kinds_text(values, rows)
    assert "no figure of new_row (sscg)" in text
    assert f"is given under {measured}." in text
    rows["spec"][0]["figure"] = "other"
    assert "no figure of new_row" not in datasheet.kinds_text(values, rows)


def test_unmeasured_own_row_finds_its_figure_under_a_specification_row():
    values = datasheet.read_signoff_values(CASES / "datasheet_signoff_values.csv")
    measured = next(name for kind, config, name in values if kind == "row" and config == "sscg")
    rows = {"spec": [dict(row(measured), figure="shared")], "oscillator": [],
            "own": [dict(row("new_own_row"), figure="shared")]}
    assert (f"no figure of new_own_row (sscg), a row that came into the configuration after "
            f"it; its figure shared is given under {measured}."
            in " ".join(datasheet.kinds_text(values, rows).split()))


# ----------------------------------------------------------------------------
# Results files
# ----------------------------------------------------------------------------
def test_missing_results_file_fails():
    with pytest.raises(DatasheetError, match="missing results file .*no_such.csv"):
        datasheet.read_signoff_values(CASES / "datasheet_no_such.csv")


def test_garbled_line_fails():
    with pytest.raises(DatasheetError, match="line 4: value '0.4l' is not a number"):
        datasheet.read_signoff_values(CASES / "datasheet_garbled.csv")


def test_short_line_fails():
    with pytest.raises(DatasheetError, match="line 4: 4 fields"):
        datasheet.read_sweep("spread_periods", CASES / "datasheet_short_line.csv")


def test_file_without_generated_line_fails():
    with pytest.raises(DatasheetError, match="generated by"):
        datasheet.read_sweep("power", CASES / "datasheet_no_header.csv")


def test_absent_sweep_says_so():
    text = datasheet.cold_start_section(CASES / "datasheet_no_such.csv")
    assert "has not been run" in text


def test_cold_start_takes_the_slowest_lock():
    text = datasheet.cold_start_section(CASES / "datasheet_cold_start.csv")
    assert body_line(text, "ss_1v14_125C")[1:5] == ["2", "2", "0", "95.1 (N = 24)"]
    assert body_line(text, "tt_1v20_27C")[1:5] == ["2", "2", "0", "82 (N = 12)"]
    assert body_line(text, "ff_1v26_m40C")[1:7] == ["2", "1", "1", "88 (N = 24)", "0.49", "0.49"]
    assert "on commit 1234567" in text


def test_sweep_without_its_commit_fails(tmp_path):
    lines = (CASES / "datasheet_cold_start.csv").read_text().splitlines()
    bare = tmp_path / "cold_start.csv"
    bare.write_text("\n".join(line for line in lines if "run on commit" not in line) + "\n")
    with pytest.raises(DatasheetError, match="run on commit"):
        datasheet.cold_start_section(bare)


def test_crossings_list_what_was_not_met():
    text = datasheet.crossings_section(CASES / "datasheet_crossings.csv")
    assert "1 of 4 figures met" in text and "on commit 1234567" in text
    assert "| ss_1v14_m40C | lf_force_settle | blocks | 1.37 | us | at most 1 | missed |" in text
    assert "| tt_1v20_27C_bcs | jitter | blocks | not measured |" in text


def test_readme_outside_the_markers_is_kept():
    text = (f"before\n{datasheet.README_BEGIN}\nold table\n{datasheet.README_END}\nafter\n")
    out = datasheet.rewrite_readme(text, "| new |", "test run")
    assert out.startswith("before\n") and out.endswith(f"{datasheet.README_END}\nafter\n")
    assert "old table" not in out and "| new |" in out
    with pytest.raises(DatasheetError, match="markers"):
        datasheet.rewrite_readme("no markers\n", "| new |", "test run")


# ----------------------------------------------------------------------------
# Area estimate
# ----------------------------------------------------------------------------
def areas_of(text, name, cells=None):
    return datasheet.device_areas_um2(datasheet.subcircuits(text, "case"), name, cells or {})


def test_area_of_two_devices():
    text = (CASES / "datasheet_two_devices.spice").read_text()
    # (2 + 0.3) x (0.5 + 0.9) um twice, and 10 x 10 um of MIM
    assert areas_of(text, "pair") == pytest.approx((6.44, 0.0, 100.0))
    assert areas_of(text, "two") == pytest.approx((25.76, 0.0, 400.0))
    assert datasheet.estimate_area_um2(text, "pair", {}, factor=1.0) == pytest.approx(106.44)


def test_area_of_a_standard_cell_from_its_size():
    text = ".subckt one a y vdd vss\nXi1 y a vdd vss sg13g2_inv_1 m=2\n.ends one\n"
    assert areas_of(text, "one", {"sg13g2_inv_1": 5.4432}) == pytest.approx((10.8864, 0, 0))


def test_factor_from_the_drawn_block():
    # 1000 um2 drawn, 10 of resistors at 1.5 and 100 of MIM at 1.2 leave 865
    factor = datasheet.active_factor((86.5, 10.0, 100.0), 1000.0)
    assert factor == pytest.approx(10.0)
    with pytest.raises(DatasheetError, match="no area"):
        datasheet.active_factor((86.5, 10.0, 1000.0), 1000.0)


def test_area_of_an_unknown_device_fails():
    text = (CASES / "datasheet_unknown_device.spice").read_text()
    with pytest.raises(DatasheetError, match="dantenna"):
        areas_of(text, "odd")


# ----------------------------------------------------------------------------
# Recorder
# ----------------------------------------------------------------------------
def test_bench_log_figures_with_their_runs():
    figures = record_signoff.log_figures(CASES / "datasheet_bench.log")
    assert figures["bias_power_uw"] == ("29.8216", "bias_op operating point (schematic)")
    assert figures["vco_power_mw"][1].startswith("vco_tuning (extracted oscillator")
    assert figures["cp3_monotonic"] == ("1", "")


def test_garbled_bench_log_fails():
    with pytest.raises(record_signoff.RecordError, match="line 2: '29.8.216'"):
        record_signoff.log_figures(CASES / "datasheet_bench_garbled.log")


def test_missing_bench_log_fails():
    with pytest.raises(record_signoff.RecordError, match="missing bench log"):
        record_signoff.log_figures(CASES / "datasheet_no_such.log")


def test_power_by_block_in_microwatts():
    values = datasheet.read_signoff_values(CASES / "datasheet_signoff_values.csv")
    text, logic = datasheet.power_section(values, CASES / "datasheet_power.csv")
    assert "| vco | 1789 |" in text
    assert "| bias | 29.8 |" in text
    assert "in uW" in text and "loop_cycles; bias_op" in text
    assert logic["value"] == pytest.approx(16.6)
