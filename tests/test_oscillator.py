# ----------------------------------------------------------------------------
# test_oscillator.py: banded oscillator from a tuning table
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model.oscillator import LinearOscillator, Oscillator

VC = [0.4, 0.5, 0.6, 0.7, 0.8]


def curve(f_mid, gain_over_f, bend=0.0):
    """f_mid (1 + g (vc - 0.6) + bend (vc - 0.6)^2) at the table's points."""
    x = np.array(VC) - 0.6
    return f_mid * (1 + gain_over_f * x + bend * x * x)


def table():
    # band 0 fastest, as on the chip
    return np.array([curve(700e6, 0.7, -0.3), curve(600e6, 0.7), curve(520e6, 0.6, 0.4)])


def test_quadratic_table_is_met_exactly():
    oscillator = Oscillator(VC, table())
    assert oscillator.bands == 3
    assert oscillator.residual < 1e-12
    assert oscillator.frequency(1, 0.6) == pytest.approx(600e6, rel=1e-12)
    assert oscillator.frequency(0, 0.45) == pytest.approx(700e6 * (1 - 0.7 * 0.15 - 0.3 * 0.15 ** 2), rel=1e-12)
    # gain is the curve's slope, not the frequency over vc
    assert oscillator.gain(1, 0.6) == pytest.approx(0.7 * 600e6, rel=1e-12)
    assert oscillator.gain(2, 0.7) == pytest.approx(520e6 * (0.6 + 0.8 * 0.1), rel=1e-12)


def test_straight_beyond_the_points():
    oscillator = Oscillator(VC, table())
    end = oscillator.frequency(0, 0.8)
    slope = oscillator.gain(0, 0.8)
    assert oscillator.frequency(0, 0.9) == pytest.approx(end + 0.1 * slope, rel=1e-12)
    assert oscillator.gain(0, 0.9) == pytest.approx(slope, rel=1e-12)
    below = oscillator.frequency(2, [0.3, 0.4])
    assert below[0] == pytest.approx(below[1] - 0.1 * oscillator.gain(2, 0.4), rel=1e-12)


@pytest.mark.parametrize("band", [0, 1, 2])
@pytest.mark.parametrize("vc", [0.35, 0.41, 0.6, 0.79, 0.85])
def test_lock_point_inverts_the_curve(band, vc):
    oscillator = Oscillator(VC, table())
    assert oscillator.lock_point(band, oscillator.frequency(band, vc)) == pytest.approx(vc, abs=1e-12)


def test_scaled_table():
    oscillator = Oscillator(VC, table()).scaled(1.05)
    assert oscillator.frequency(1, 0.6) == pytest.approx(630e6, rel=1e-12)
    assert oscillator.gain(1, 0.6) == pytest.approx(0.7 * 630e6, rel=1e-12)


def test_from_block_data():
    oscillator = Oscillator.from_block({"vc": VC, "freq_hz": table().tolist()})
    assert oscillator.frequency(1, 0.5) == pytest.approx(600e6 * 0.93, rel=1e-12)
    with pytest.raises(ValueError, match="freq_hz"):
        Oscillator.from_block({"vc": VC})


@pytest.mark.parametrize("change, message", [
    (lambda t: t[:, :4], "shape"),
    (lambda t: np.where(t == t[1, 2], np.nan, t), "missing"),
    (lambda t: -t, "non-positive"),
    (lambda t: t[:, ::-1], "does not rise"),
])
def test_bad_tables_fail(change, message):
    with pytest.raises(ValueError, match=message):
        Oscillator(VC, change(table()))


def test_bad_points_and_bands_fail():
    with pytest.raises(ValueError, match="rising"):
        Oscillator([0.4, 0.6, 0.5, 0.7, 0.8], table())
    oscillator = Oscillator(VC, table())
    for band in (-1, 3, 1.5):
        with pytest.raises(ValueError, match="band"):
            oscillator.frequency(band, 0.6)


def test_linear_oscillator():
    oscillator = LinearOscillator(600e6, 420e6, 0.55)
    assert oscillator.frequency(0, 0.65) == pytest.approx(642e6)
    assert oscillator.gain(0, 0.1) == pytest.approx(420e6)


def test_floor_far_below_the_points():
    oscillator = Oscillator(VC, table())
    assert oscillator.frequency(2, -5.0) == pytest.approx(0.2 * 520e6 * (1 - 0.6 * 0.2 + 0.4 * 0.04))
