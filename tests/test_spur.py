# ----------------------------------------------------------------------------
# test_spur.py: reference spur readers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from sscg.spice import SimulationError
from sscg.spur import lock_offset, read_ripple, relocked_offset, ripple_amplitude, spur_dbc

F_REF  = 25e6
PERIOD = 1 / F_REF
KVCO   = 270e6
START  = 160e-9
CYCLES = 8


def ripple_record(amplitude, drift=2e3, cycles=CYCLES, seed=1):
    """vc with a tone at f_ref, two harmonics, a drift and an uneven time step."""
    rng = np.random.default_rng(seed)
    stop = START + cycles * PERIOD
    t = np.sort(np.concatenate(([0.0, stop], rng.uniform(0.0, stop, 40000))))
    w = 2 * np.pi * F_REF
    v = (0.6 + drift * t + amplitude * np.cos(w * t + 0.7)
         + 0.8 * amplitude * np.cos(2 * w * t - 0.3) + 0.5 * amplitude * np.sin(3 * w * t))
    return t, v


def test_amplitude_within_a_tenth_of_a_db():
    t, v = ripple_record(20e-6)
    amplitude, drift = ripple_amplitude(t, v, F_REF, START, CYCLES)
    assert abs(20 * math.log10(amplitude / 20e-6)) < 0.1
    assert drift == pytest.approx(2e3, rel=1e-3)


def test_spur_follows_the_formula_and_doubles_by_six_db():
    t, v = ripple_record(20e-6)
    small = spur_dbc(KVCO, ripple_amplitude(t, v, F_REF, START, CYCLES)[0], F_REF)
    assert small == pytest.approx(20 * math.log10(KVCO * 20e-6 / (2 * F_REF)), abs=0.1)
    t, v = ripple_record(40e-6)
    large = spur_dbc(KVCO, ripple_amplitude(t, v, F_REF, START, CYCLES)[0], F_REF)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_drift_alone_reads_no_tone():
    t, v = ripple_record(0.0, drift=5e3)
    amplitude, _ = ripple_amplitude(t, v, F_REF, START, CYCLES)
    assert amplitude < 1e-9


def test_short_record_fails():
    t, v = ripple_record(20e-6, cycles=CYCLES - 1)
    v = v[t <= START + (CYCLES - 0.5) * PERIOD]
    t = t[t <= START + (CYCLES - 0.5) * PERIOD]
    with pytest.raises(ValueError, match="whole cycles needed"):
        ripple_amplitude(t, v, F_REF, START, CYCLES)
    with pytest.raises(ValueError, match="whole cycles"):
        ripple_amplitude(t, v, F_REF, START, 2.5)


def test_nan_fails():
    t, v = ripple_record(20e-6)
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        ripple_amplitude(t, v, F_REF, START, CYCLES)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SimulationError, match="was not written"):
        read_ripple(tmp_path / "ref_spur.txt", F_REF, START, CYCLES)
    path = tmp_path / "garbled.txt"
    path.write_text("time v(vx)\n0 0.6\n1e-6 0.6\n")
    with pytest.raises(SimulationError, match="v\\(vc\\)"):
        read_ripple(path, F_REF, START, CYCLES)


def test_record_file_reads_the_tone(tmp_path):
    t, v = ripple_record(20e-6)
    path = tmp_path / "ref_spur.txt"
    np.savetxt(path, np.column_stack((t, v)), header="time v(vc)", comments="")
    amplitude, _ = read_ripple(path, F_REF, START, CYCLES)
    assert abs(20 * math.log10(amplitude / 20e-6)) < 0.1


def test_spur_rejects_no_ripple():
    with pytest.raises(ValueError, match="positive"):
        spur_dbc(KVCO, 0.0, F_REF)
    with pytest.raises(ValueError, match="not finite"):
        spur_dbc(KVCO, float("nan"), F_REF)


def test_lock_offset_finds_the_zero_of_the_net_charge():
    lags = np.array([0.0, 1e-9, -1e-9, 300e-12, -300e-12, 100e-12, -100e-12, 0.0])
    net = 0.625e-6
    # vc takes Ip1 x lag, vx loses Ip2 x lag; the pumps' own offset sits at +150 ps
    charge_vc = 2.5e-6 * (lags - 150e-12) + 0.1e-15
    charge_vx = -1.875e-6 * (lags - 150e-12) - 0.1e-15
    offset, slope, at_vc = lock_offset(lags, charge_vc, charge_vx)
    assert offset == pytest.approx(150e-12, rel=1e-6)
    assert slope == pytest.approx(net, rel=1e-6)
    assert at_vc == pytest.approx(0.1e-15, rel=1e-6)
    # an offset of the other sign
    offset, _, _ = lock_offset(lags, 2.5e-6 * (lags + 80e-12), -1.875e-6 * (lags + 80e-12))
    assert offset == pytest.approx(-80e-12, rel=1e-6)


def test_lock_offset_rejects_a_wrong_sign_and_one_sided_leads():
    lags = np.array([0.0, 100e-12, -100e-12, 300e-12, -300e-12])
    with pytest.raises(ValueError, match="sign"):
        lock_offset(lags, -2.5e-6 * lags, 1.875e-6 * lags)
    with pytest.raises(ValueError, match="both signs"):
        lock_offset(np.array([0.0, 100e-12, 300e-12]), np.zeros(3), np.zeros(3))
    with pytest.raises(ValueError, match="differ"):
        lock_offset(lags, np.zeros(4), np.zeros(5))


def test_relock_moves_against_the_excess_charge():
    # 0.26 fC a cycle too much at a net gain of 0.64 uA is 406 ps too late
    assert relocked_offset(382e-12, 0.26e-15, 0.64e-6) == pytest.approx(-24.2e-12, abs=0.1e-12)
    assert relocked_offset(-20e-12, -0.064e-15, 0.64e-6) == pytest.approx(80e-12, abs=0.1e-12)
    with pytest.raises(ValueError, match="positive"):
        relocked_offset(0.0, 0.1e-15, -0.64e-6)
