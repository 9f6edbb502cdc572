# ----------------------------------------------------------------------------
# test_crossings.py: figures and bounds of the crossings record
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from crossings import block_rows, bound_lines, figures_of  # noqa: E402

CASES = ROOT / "tests" / "cases"

ROWS = [("bias_iref3_box", "iref3_pvt_pct", None, 15, None),
        ("range_low", "vco_low_mhz", None, 298.5, None),
        ("range_high", "vco_high_mhz", 600, None, None),
        ("lf_force_settle", "lf_settle_us", None, 1.0, None),
        ("jitter", "jitter_rms_ps", None, 7, ["tt_1v20_27C"])]


def figures():
    return figures_of((CASES / "crossing_blocks.log").read_text())


def line_of(lines, name):
    found = [line for line in lines if line.split()[0] == name]
    assert len(found) == 1
    return found[0]


def test_figures_keep_their_runs_and_every_value():
    found = figures()
    assert found["ibias_cp_ua"] == [(2.55, "bias_op operating point (schematic)")]
    assert found["vco_low_mhz"] == [(296.1, "")]
    assert found["force_settle_us"] == [(0.81, "model_force (model)")]
    assert [value for value, _ in found["lf_settle_us"]] == pytest.approx([0.42, 0.95])
    assert "mismatch" not in " ".join(found)


def test_bounds_flag_a_miss_on_either_side():
    found = figures()
    lines = bound_lines(found, ROWS)
    assert line_of(lines, "bias_iref3_box").endswith("OUTSIDE")
    assert "OUTSIDE" not in line_of(lines, "range_low")
    found["vco_low_mhz"] = [(300.0, "")]
    assert line_of(bound_lines(found, ROWS), "range_low").endswith("OUTSIDE")


@pytest.mark.parametrize("values", [[0.42, 1.02], [1.02, 0.42]])
def test_every_value_of_a_name_is_judged(values):
    found = figures()
    assert "OUTSIDE" not in line_of(bound_lines(found, ROWS), "lf_force_settle")
    found["lf_settle_us"] = [(value, "") for value in values]
    line = line_of(bound_lines(found, ROWS), "lf_force_settle")
    assert line.endswith("OUTSIDE")
    assert "0.42 and 1.02" in line or "1.02 and 0.42" in line


def test_a_nan_or_missing_figure_is_never_inside():
    lines = bound_lines(figures(), ROWS)
    assert line_of(lines, "range_high").endswith("OUTSIDE")
    assert "not printed" in line_of(lines, "jitter")
    assert "held at tt_1v20_27C only" in line_of(lines, "jitter")


def test_rows_come_from_the_configuration(tmp_path):
    names = [row[0] for row in block_rows()]
    assert "range_low" in names and "bias_cp_box" in names and "lf_force_settle" in names
    assert "emission_reduction_stretch" not in names
    empty = tmp_path / "empty.toml"
    empty.write_text('[[spec]]\nname = "x"\nfigure = "loop.lock_error_ps"\nmax = 1\n')
    with pytest.raises(RuntimeError, match="no row"):
        block_rows([empty])
