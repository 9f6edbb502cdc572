# ----------------------------------------------------------------------------
# calibration.py: the logic's calibration arithmetic on the counts
# ----------------------------------------------------------------------------
"""Two-point gain calibration and placement, in the logic's integers.

fdiv is counted at a divider ratio of 8 over 256 reference cycles, once with
vc forced to lo and once to hi, so a count is 32 f / fref and N x fref counts
32 N. The count difference D measures Kvco over the force step. CP3's current
that matches the divider path follows from "A Low-Power and High-Precision
Spread Spectrum Clock Generator for Serial Advanced Technology Attachment
Applications Using Two-Point Modulation", section II-D, equation (15):

    Ip3 = delta x fout x 2 fm x (C1 + C2) / Kvco

With the CP3 step tracking (C1 + C2) / 132 pF x (vhi - vlo) / 0.2 V x 2.2 nA,
that is code = round(2.4 x N x depth / D) with depth in 0.01 %.
"""
from fractions import Fraction

CAL_RATIO  = 8
CAL_WINDOW = 256
COUNT_PER_N = CAL_WINDOW // CAL_RATIO      # 32 counts for each unit of N
CODE_MAX   = 63
LEVELS     = ("lo", "mid", "hi")
# placement window in x, lo at 0 and hi at 1
BOTTOM_X   = Fraction(-1, 4)
TOP_X      = Fraction(5, 4)


def cp3_code(n, depth, diff):
    """(code, error): floor((24 N depth + 5 D) / (10 D)); D of 0 or a code
    above 63 is an error and gives the end code 63."""
    if diff <= 0:
        return CODE_MAX, True
    code = (24 * n * depth + 5 * diff) // (10 * diff)
    if code > CODE_MAX:
        return CODE_MAX, True
    return code, False


def placement(n, depth, count_lo, diff):
    """(accepted, level, x) of the target N x fref between the force levels.

    x = (32 N - C_lo) / D places the target with lo at 0 and hi at 1. The band
    is accepted when the spread's top lies at x <= 5/4 and its bottom,
    32 N (1 - depth x 1e-4), at x >= -1/4. With the levels at 5/12 and 7/12
    of vdd that is 0.43 V at 1.14 V and 0.79 V at 1.26 V. The level forced
    before release is lo below x = 0.25, mid below 0.75, else hi.
    """
    target = COUNT_PER_N * n
    above = target - count_lo
    bottom = above - Fraction(target * depth, 10000)
    accepted = diff > 0 and above <= TOP_X * diff and bottom >= BOTTOM_X * diff
    if 4 * above < diff:
        level = "lo"
    elif 4 * above < 3 * diff:
        level = "mid"
    else:
        level = "hi"
    x = Fraction(above, diff) if diff > 0 else None
    return accepted, level, x
