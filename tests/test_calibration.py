# ----------------------------------------------------------------------------
# test_calibration.py: calibration arithmetic against the logic's
# ----------------------------------------------------------------------------
import itertools

import pytest

from model.calibration import BOTTOM_X, TOP_X, cp3_code, placement
from sscg import rtl_cal


def test_code_rounds_to_nearest():
    # 2.4 x 24 x 50 / 107 = 26.92
    assert cp3_code(24, 50, 107) == (27, False)
    # 2.4 x 12 x 50 / 144 = 10.0 exactly, and 9.5 rounds up
    assert cp3_code(12, 50, 144) == (10, False)
    assert cp3_code(19, 25, 120) == (10, False)


def test_code_errors():
    assert cp3_code(24, 50, 0) == (63, True)
    assert cp3_code(24, 50, 45) == (63, True)     # 64.0
    assert cp3_code(24, 50, 46) == (63, False)    # 62.6
    assert cp3_code(24, 0, 100) == (0, False)


def test_codes_match_the_logic():
    vectors = [(n, depth, diff) for n, depth, diff in itertools.product(
        range(12, 25), (0, 1, 25, 49, 50), (0, 1, 20, 44, 45, 46, 60, 99, 107, 250, 4095))]
    assert rtl_cal.codes(vectors) == [cp3_code(*row) for row in vectors]


@pytest.mark.parametrize("count_lo, level", [(690, "hi"), (700, "mid"), (743, "mid"), (744, "lo"), (790, "lo")])
def test_level_nearest_the_target(count_lo, level):
    # N = 24 counts 768; D = 100
    accepted, found, x = placement(24, 50, count_lo, 100)
    assert found == level
    assert float(x) == pytest.approx((768 - count_lo) / 100)


def test_window_edges():
    # top at x = 1.25 exactly is accepted, beyond it is not
    assert placement(24, 50, 643, 100)[0]
    assert not placement(24, 50, 642, 100)[0]
    # bottom 768 x 0.995 = 764.16 at x >= -0.25: C_lo up to 789.16
    assert placement(24, 50, 789, 100)[0]
    assert not placement(24, 50, 790, 100)[0]
    # no spread: the bottom is the target, C_lo up to 793
    assert placement(24, 0, 793, 100)[0]
    assert not placement(24, 0, 794, 100)[0]
    assert not placement(24, 50, 700, 0)[0]


def test_window_inside_the_control_window_at_every_supply():
    # levels at 5/12 and 7/12 of vdd, one count off on D = 33 either way
    for vdd in (1.14, 1.20, 1.26):
        lo, step = 5 / 12 * vdd, vdd / 6
        slack = 1.5 / 33
        assert lo + (float(BOTTOM_X) - slack) * step > 0.4
        assert lo + (float(TOP_X) + slack) * step < 0.8


def test_placements_match_the_logic():
    vectors = [(n, depth, lo, diff) for n, depth, lo, diff in itertools.product(
        (12, 13, 24), (0, 25, 50), (0, 300, 350, 400, 410, 420, 640, 643, 700, 744, 789, 790, 4095),
        (0, 1, 33, 40, 100, 4095))]
    expected = [placement(*row)[:2] for row in vectors]
    assert rtl_cal.placements(vectors) == expected
    # both verdicts and every level occur
    assert {accepted for accepted, _ in expected} == {True, False}
    assert {level for _, level in expected} == {"lo", "mid", "hi"}


def test_placements_refuse_bad_vectors():
    for bad in ([(24, 50, 700)], [(24, 50, 4096, 100)], [(24, 50, -1, 100)], []):
        with pytest.raises(ValueError):
            rtl_cal.placements(bad)
