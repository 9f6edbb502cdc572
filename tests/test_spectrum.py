# ----------------------------------------------------------------------------
# test_spectrum.py: frequency profile and emission readers on synthesised FM
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from sscg.measure import emission, gaussian_rbw, phase_profile, spread

F_CARRIER = 600e6
F_MOD     = 31.25e3
PERIOD    = 1 / F_MOD
SAMPLE    = 40e-9
DEPTH     = 0.005


def triangle_phase(t, depth=DEPTH, sign=-1.0, shift=0.0):
    """Phase (cycles) of a clock spread by a triangle from the carrier down by depth
    (up with sign +1), starting shift periods into the triangle."""
    def integral(time):
        position = time * F_MOD + shift
        whole = np.floor(position)
        p = position - whole
        # integral of the 0-1-0 triangle over p periods
        part = np.where(p < 0.5, p * p, 0.25 + 2 * (p - 0.5) - (p * p - 0.25))
        return (whole * 0.5 + part) * PERIOD
    return F_CARRIER * t + sign * depth * F_CARRIER * (integral(t) - integral(0.0))


def record(periods=1, **shape):
    t = np.arange(int(round(periods * PERIOD / SAMPLE)) + 1) * SAMPLE
    return t, triangle_phase(t, **shape)


# ----------------------------------------------------------------------------
# emission
# ----------------------------------------------------------------------------
def test_resolution_filter_is_3_db_at_half_its_width():
    assert gaussian_rbw(50e3) == pytest.approx(0.5)
    assert gaussian_rbw(0.0) == 1.0


@pytest.mark.parametrize("shift", [0.0, 0.13, 0.5, 0.77])
def test_ideal_triangle(shift):
    found = emission(*record(shift=shift), F_CARRIER, F_MOD)
    assert found["reduction_db"] == pytest.approx(12.7, abs=0.3)
    assert found["peak_hold_db"] == pytest.approx(4.9, abs=0.3)
    assert found["band_low_pct"] == pytest.approx(-0.5, abs=0.03)
    assert found["band_high_pct"] == pytest.approx(0.0, abs=0.03)


def test_whole_periods_agree():
    one = emission(*record(periods=1), F_CARRIER, F_MOD)
    three = emission(*record(periods=3), F_CARRIER, F_MOD)
    assert three["reduction_db"] == pytest.approx(one["reduction_db"], abs=1e-6)
    assert three["peak_hold_db"] == pytest.approx(one["peak_hold_db"], abs=1e-6)


def test_unspread_carrier_reads_zero():
    t = np.arange(801) * SAMPLE
    found = emission(t, F_CARRIER * t, F_CARRIER, F_MOD)
    assert found["reduction_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["peak_hold_db"] == pytest.approx(0.0, abs=1e-9)


def test_halved_depth_is_caught():
    found = emission(*record(depth=DEPTH / 2), F_CARRIER, F_MOD)
    assert found["reduction_db"] < 12.7 - 2
    assert found["peak_hold_db"] < 4.9 - 1.5
    assert found["band_low_pct"] == pytest.approx(-0.25, abs=0.03)


def test_inverted_triangle_is_caught():
    found = emission(*record(sign=+1.0), F_CARRIER, F_MOD)
    assert found["band_low_pct"] == pytest.approx(0.0, abs=0.03)
    assert found["band_high_pct"] == pytest.approx(0.5, abs=0.03)


@pytest.mark.parametrize("first, second", [(0.7, 0.3), (0.3, 0.7)])
def test_stronger_of_two_tones_is_read(first, second):
    # the clock dwells at -1 MHz for first of each period and at -2 MHz for the rest
    t = np.arange(801) * SAMPLE
    position = np.mod(t * F_MOD, 1.0)
    offset = np.where(position < first, -1e6, -2e6)
    phase = F_CARRIER * t + np.concatenate(([0.0], np.cumsum(offset[:-1] * SAMPLE)))
    found = emission(t, phase, F_CARRIER, F_MOD)
    stronger = -1e6 if first > second else -2e6
    assert found["peak_offset_pct"] == pytest.approx(stronger / F_CARRIER * 100, abs=0.01)


@pytest.mark.parametrize("garble, message", [
    (lambda t, p: (t[:-200], p), "samples"),
    (lambda t, p: (t, np.where(np.arange(p.size) == 300, np.nan, p)), "NaN"),
    (lambda t, p: (t[:-100], p[:-100]), "whole number"),
    (lambda t, p: (t + np.where((t > 0) & (t < t[-1]), 5e-9, 0.0), p), "evenly"),
    (lambda t, p: (t, -p), "rise"),
    (lambda t, p: ([], []), "empty"),
    (lambda t, p: (t, ["x"] * t.size), "numeric"),
])
def test_garbled_input_fails(garble, message):
    t, phase = record()
    with pytest.raises(ValueError, match=message):
        emission(*garble(t, phase), F_CARRIER, F_MOD)


def test_missing_carrier_fails():
    with pytest.raises(ValueError, match="f_carrier"):
        emission(*record(), None, F_MOD)


# ----------------------------------------------------------------------------
# frequency profile from the phase
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("shift", [0.0, 0.3, 0.61])
def test_profile_of_the_ideal_triangle(shift):
    t, phase = record(periods=2, shift=shift)
    mid, f = phase_profile(t, phase)
    found = spread(mid, f, F_CARRIER, F_MOD)
    assert found["spread_pp_pct"] == pytest.approx(0.5, abs=0.005)
    assert found["spread_top_pct"] == pytest.approx(0.0, abs=0.005)


def test_profile_catches_half_depth_and_inversion():
    mid, f = phase_profile(*record(periods=2, depth=DEPTH / 2))
    assert spread(mid, f, F_CARRIER, F_MOD)["spread_pp_pct"] == pytest.approx(0.25, abs=0.005)
    mid, f = phase_profile(*record(periods=2, sign=+1.0))
    found = spread(mid, f, F_CARRIER, F_MOD)
    assert found["spread_top_pct"] == pytest.approx(0.5, abs=0.005)


def test_profile_needs_a_rising_phase():
    t, phase = record()
    with pytest.raises(ValueError, match="rise"):
        phase_profile(t, phase[::-1])
    with pytest.raises(ValueError, match="samples"):
        phase_profile(t, phase[:-1])
