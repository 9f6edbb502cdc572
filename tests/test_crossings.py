# ----------------------------------------------------------------------------
# test_crossings.py: reading and judging of the crossings record
# ----------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweep"))

import crossings  # noqa: E402
from crossings import LogError, bench_result, figures_of, judge, judged_rows, table  # noqa: E402

CASES = ROOT / "tests" / "cases"

SETTLE = dict(name="lf_force_settle", bench="blocks", figure="lf_settle_us", unit="us",
              min=None, max=1.0, corners=None)
HIGH   = dict(name="range_high", bench="blocks", figure="vco_high_mhz", unit="MHz",
              min=600, max=None, corners=None)
SPREAD = dict(name="spread", bench="blocks", figure="spread_pp_pct", unit="%",
              min=0.45, max=0.55, corners=None)
JITTER = dict(name="jitter", bench="blocks", figure="jitter_rms_ps", unit="ps",
              min=None, max=7, corners=["tt_1v20_27C"])


def case(name="crossing_blocks.log"):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------
def test_figures_keep_every_value_and_its_run():
    found = figures_of(case(), "blocks", "ss_1v14_m40C")
    assert found["ibias_cp_ua"] == [(2.4456, "bias_op operating point (schematic)")]
    assert found["vco_low_mhz"] == [(296.1, "")]
    assert math.isnan(found["vco_high_mhz"][0][0])
    assert [value for value, _ in found["lf_settle_us"]] == pytest.approx([0.42, 0.95])
    assert "jitter" not in " ".join(found)


def test_a_garbled_figure_line_fails():
    with pytest.raises(LogError, match="iref3_pvt_pct = 18.3 %%"):
        figures_of(case("crossing_garbled.log"), "blocks", "ss_1v14_m40C")


@pytest.mark.parametrize("bench, crossing", [("blocks", "ff_1v14_125C"), ("clockpath", "ss_1v14_m40C")])
def test_a_log_of_another_run_fails(bench, crossing):
    with pytest.raises(LogError, match="is that of bench blocks at ss_1v14_m40C"):
        figures_of(case(), bench, crossing)


def test_a_log_without_its_first_line_fails():
    with pytest.raises(LogError, match="no line 'bench blocks at ss_1v14_m40C'"):
        figures_of(case().split("\n", 1)[1], "blocks", "ss_1v14_m40C")


# ----------------------------------------------------------------------------
# judging
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("row, value, verdict", [
    (SETTLE, 0.98, "met"), (SETTLE, 1.02, "missed"),
    (HIGH, 612.0, "met"), (HIGH, 596.0, "missed"),
    (SPREAD, 0.46, "met"), (SPREAD, 0.44, "missed"),
    (SPREAD, 0.54, "met"), (SPREAD, 0.56, "missed"),
])
def test_each_bound_is_met_and_missed(row, value, verdict):
    assert judge(row, {row["figure"]: [(value, "run")]}, False) == (value, verdict, "run")


@pytest.mark.parametrize("values", [[0.42, 1.02], [1.02, 0.42]])
def test_the_value_nearest_a_miss_is_kept(values):
    entries = [(value, f"run {value}") for value in values]
    assert judge(SETTLE, {"lf_settle_us": entries}, False) == (1.02, "missed", "run 1.02")


def test_nan_is_missed():
    found = figures_of(case(), "blocks", "ss_1v14_m40C")
    assert judge(HIGH, found, False)[1] == "missed"


def test_a_missing_figure_is_not_printed_or_a_failed_run():
    found = figures_of(case(), "blocks", "ss_1v14_m40C")
    assert judge(JITTER, found, False) == (None, "not printed", "")
    assert judge(JITTER, found, True) == (None, "failed run", "")
    assert judge(SETTLE, found, True)[1] == "failed run"


def test_rows_come_from_the_configuration(tmp_path):
    rows, left_out = judged_rows()
    names = [row["name"] for row in rows]
    assert {"range_low", "bias_cp_box", "lf_force_settle", "outbuf_rise", "lock_corners"} <= set(names)
    assert ("emission_reduction_stretch", "stretch row") in left_out
    assert ("ref_spur_mismatch", "mismatch row") in left_out
    assert "logic_bench" not in names
    empty = tmp_path / "empty.toml"
    empty.write_text('[[spec]]\nname = "x"\nfigure = "flow.setup_slack_ns"\nmin = 0\n')
    with pytest.raises(RuntimeError, match="no row"):
        judged_rows([empty])


# ----------------------------------------------------------------------------
# a finished run
# ----------------------------------------------------------------------------
def finished(tmp_path, monkeypatch, summary, exit_code=1):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "BUILD", tmp_path / "build")
    folder = tmp_path / "build" / "ss_1v14_m40C" / "blocks"
    run = folder / "sim" / "spec" / "blocks" / "ss_1v14_m40C"
    run.mkdir(parents=True)
    (run / "command.log").write_text(case())
    (folder / "record.json").write_text(json.dumps(dict(exit=exit_code)))
    (folder / "signoff.log").write_text(
        f"blocks ss_1v14_m40C: {summary}\n"
        "Not a sign-off. Extracted netlists; runs in build/ss_1v14_m40C/blocks/sim/spec\n")


def test_a_finished_run_names_its_netlists(tmp_path, monkeypatch):
    finished(tmp_path, monkeypatch, "ibias_cp_ua=2.4456, lf_settle_us=0.42")
    figures, failure, where = bench_result("ss_1v14_m40C", "blocks", "blocks")
    assert failure is None
    assert where == "extracted netlists, build/ss_1v14_m40C/blocks/sim/spec/blocks/ss_1v14_m40C"
    lines = table([SETTLE, JITTER], {("ss_1v14_m40C", "blocks"): {"blocks": (figures, failure, where)}})
    assert [line[8] for line in lines] == ["met", "not printed"]
    assert lines[1][1] == "jitter (held at tt_1v20_27C only)"


def test_a_failed_bench_is_a_failed_run(tmp_path, monkeypatch):
    finished(tmp_path, monkeypatch, "the command exited with 1; see command.log")
    result = bench_result("ss_1v14_m40C", "blocks", "blocks")
    assert result[1].startswith("the command exited with 1")
    lines = table([SETTLE], {("ss_1v14_m40C", "blocks"): {"blocks": result}})
    assert lines[0][8] == "failed run"
    assert lines[0][4] == "0.95"


def test_a_run_without_a_record_or_a_log_is_a_failed_run(tmp_path, monkeypatch):
    finished(tmp_path, monkeypatch, "ibias_cp_ua=2.4456")
    assert bench_result("ff_1v14_125C", "blocks", "blocks")[1] == "never ran"
    assert bench_result("ss_1v14_m40C", "blocks", "clockpath")[1] == "signoff printed 0 summaries of bench clockpath"


@pytest.mark.parametrize("named, netlists", [
    ("pfd, cp12, cp3, lf, mmd and 2 more", "schematic of pfd, cp12, cp3, lf, mmd and 2 more, vco extracted"),
    ("pfd, vco and bias", "schematic of pfd, vco and bias"),
])
def test_the_netlists_follow_signoff_closing_line(named, netlists):
    printed = f"row x, met\nNot a sign-off. Schematic of {named}; runs in build/spec\n"
    assert crossings.netlists_of(printed) == netlists
    assert crossings.netlists_of("row x, met\n") is None
