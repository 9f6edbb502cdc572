# ----------------------------------------------------------------------------
# test_jitter.py: impulse sensitivity reader and jitter arithmetic
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from model import phase_noise as pn
from model.dual_path import Loop
from sscg import jitter
from sscg.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 1 / 600e6
CHARGE = 3e-15
H_DC   = 1.0e12        # rad/C
H_SIN  = 5.0e12        # rad/C


def sensitivity(theta):
    return H_DC + H_SIN * np.sin(theta)


def kicked_edges(kicks, charges, cycles, drift=0.0, start=1e-9):
    """Rising edges of a ring whose phase jumps by h(theta) q at each kick,
    with the period growing by DRIFT a cycle."""
    edges, offset, pending = [], 0.0, 0
    for n in range(cycles):
        nominal = start + n * PERIOD + 0.5 * drift * n * n
        while pending < len(kicks) and kicks[pending] < nominal + offset:
            last = edges[-1] if edges else start
            theta = 2 * np.pi * ((kicks[pending] - last) / PERIOD % 1.0)
            offset -= sensitivity(theta) * charges[pending] * PERIOD / (2 * np.pi)
            pending += 1
        edges.append(nominal + offset)
    return np.array(edges)


def record(drift=0.0):
    kicks = jitter.kick_schedule(1e-9 + 12.3 * PERIOD, PERIOD)
    charges = np.full(kicks.size, CHARGE)
    charges[jitter.KICKS:] *= 2
    edges = kicked_edges(kicks, charges, int((kicks[-1] - 1e-9) / PERIOD) + 8, drift)
    return edges, kicks, charges


# ----------------------------------------------------------------------------
# impulse sensitivity
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("drift", [0.0, 2e-15])
def test_kicks_give_the_known_sensitivity(drift):
    edges, kicks, charges = record(drift)
    found = jitter.kick_sensitivity(edges, kicks, charges)
    expected = sensitivity(found["theta"])
    assert np.allclose(found["sensitivity"], expected, rtol=0, atol=0.01 * H_SIN)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-4)

    coefficients = pn.fourier_fit(found["theta"], found["sensitivity"], 3)
    assert coefficients[0] == pytest.approx(H_DC, rel=0.02)
    assert coefficients[2] == pytest.approx(H_SIN, rel=0.02)


def test_phase_of_each_kick_covers_the_cycle():
    edges, kicks, charges = record()
    theta = jitter.kick_sensitivity(edges, kicks, charges)["theta"][:jitter.KICKS]
    gaps = np.diff(np.sort(theta))
    assert gaps.max() < 2 * (2 * np.pi / jitter.KICKS)


def test_a_halved_or_inverted_response_is_seen():
    edges, kicks, charges = record()
    found = jitter.kick_sensitivity(edges, kicks, 2 * charges)
    assert not np.allclose(found["sensitivity"], sensitivity(found["theta"]), atol=0.1 * H_SIN)
    found = jitter.kick_sensitivity(edges, kicks, -charges)
    assert not np.allclose(found["sensitivity"], sensitivity(found["theta"]), atol=0.1 * H_SIN)


def test_garbled_kick_records_fail():
    edges, kicks, charges = record()
    with pytest.raises(SimulationError, match="charges"):
        jitter.kick_sensitivity(edges, kicks, charges[:-1])
    broken = edges.copy()
    broken[40] = np.nan
    with pytest.raises(SimulationError, match="finite"):
        jitter.kick_sensitivity(broken, kicks, charges)
    with pytest.raises(SimulationError, match="missing or doubled"):
        jitter.kick_sensitivity(np.delete(edges, 60), kicks, charges)
    with pytest.raises(SimulationError, match="before the first kick"):
        jitter.kick_sensitivity(edges[edges > kicks[0]], kicks, charges)


def test_instants_span_one_clean_cycle():
    edges = 1e-9 + PERIOD * np.arange(20)
    instants, theta = jitter.sample_instants(edges, edges[10] + 0.3 * PERIOD, 12)
    assert instants[0] == pytest.approx(edges[9])
    assert np.allclose(np.diff(instants), PERIOD / 12)
    assert theta[3] == pytest.approx(np.pi / 2)


def test_gamma_terms():
    rms, dc = pn.gamma_terms([1.0, 3.0, 4.0], 0.1)
    assert dc == pytest.approx(0.1)
    assert rms == pytest.approx(0.1 * np.sqrt(1 + 12.5))


# ----------------------------------------------------------------------------
# noise files
# ----------------------------------------------------------------------------
def test_garbled_or_missing_noise_files_fail():
    with pytest.raises(SimulationError):
        jitter.read_spectrum(CASES / "vco_noise_garbled.txt", "onoise_spectrum")
    with pytest.raises(SimulationError, match="not written"):
        jitter.read_spectrum(CASES / "no_such_file.txt", "onoise_spectrum")
    with pytest.raises(SimulationError, match="not written"):
        jitter.read_admittance(CASES / "no_such_file.txt", 10e6)


def test_node_capacitance_from_the_holding_current():
    capacitance = jitter.read_admittance(CASES / "vco_admittance.txt", 10e6)
    assert capacitance == pytest.approx(1.4129e-5 / (2 * np.pi * 10e6), rel=1e-4)
    with pytest.raises(SimulationError, match="expected"):
        jitter.read_admittance(CASES / "vco_admittance.txt", 1e6)


def test_white_and_flicker_are_separated():
    f = np.logspace(3, 7, 17)
    white, flicker, misfit = pn.white_flicker(f, 1e-22 + 4e-17 / f)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(4e-17, rel=1e-6)
    assert misfit < 1e-6
    with pytest.raises(ValueError):
        pn.white_flicker(f, -np.ones_like(f))


# ----------------------------------------------------------------------------
# phase noise and period jitter
# ----------------------------------------------------------------------------
def test_white_phase_noise_gives_sqrt_c_t():
    f0, c = 600e6, 1e-19
    f = pn.frequency_grid(f0)
    # L(f) = c f0^2 / f^2, so that the one-sided S_phi is twice that
    sigma = pn.period_jitter(f, 2 * c * f0 ** 2 / f ** 2, f0)
    assert sigma == pytest.approx(np.sqrt(c / f0), rel=0.02)


def test_ring_white_and_flicker_coefficients():
    theta = 2 * np.pi * np.arange(12) / 12
    ring = pn.Ring(np.array([2e12, 0.0, 3e12]), theta, np.full(12, 1e-22), np.full(12, 1e-16))
    h = 2e12 + 3e12 * np.sin(theta)
    assert ring.white_coefficient() == pytest.approx(4 * np.mean(h ** 2) * 1e-22)
    assert ring.flicker_coefficient() == pytest.approx(4 * (2e12 * 1e-8) ** 2)


def loop(kvco=390e6, ratio=24):
    return Loop(ip1_up=2.5e-6, ip1_dn=2.5e-6, ip2_up=1.875e-6, ip2_dn=1.875e-6,
                r1=18e3, c1=120e-12, c2=12e-12, kvco=kvco, ratio=ratio)


def test_filter_transimpedance_matches_the_loop_filter():
    made = loop()
    f = np.logspace(3, 7, 9)
    z_cc, z_cx = pn.filter_transimpedance(made, f)
    assert np.allclose(z_cc - made.k1 * z_cx, made.filter_impedance(2j * np.pi * f), rtol=1e-9)


def test_modulator_tone_far_inside_the_loop():
    made, f0 = loop(), 600e6
    count, amplitude = 3200, 0.1
    f_tone = made.f_ref / count
    error = amplitude * np.sin(2 * np.pi * np.arange(count) / count)
    closed = abs(made.open_loop(f_tone) / (1 + made.open_loop(f_tone)))
    expected = (2 * np.pi * amplitude * closed / np.sqrt(2) * 2 * np.sin(np.pi * f_tone / f0)
                / (2 * np.pi * f0))
    assert pn.modulator_jitter(made, error, f0) == pytest.approx(expected, rel=1e-6)


def test_worst_takes_the_larger_in_either_order():
    low, high = {"total": 1.0}, {"total": 2.0}
    assert pn.worst([low, high], key=lambda c: c["total"]) is high
    assert pn.worst([high, low], key=lambda c: c["total"]) is high
    with pytest.raises(ValueError):
        pn.worst([], key=lambda c: c["total"])


def test_estimate_takes_the_worse_end_of_the_spread():
    theta = 2 * np.pi * np.arange(12) / 12
    ring = pn.Ring(np.array([1e12, 0.0, 5e12]), theta, np.full(12, 1e-22), np.full(12, 1e-16))
    bias = pn.BiasNoise(np.logspace(3, 9, 7), np.full(7, 1e-14))
    for order in ([("low", loop(300e6)), ("high", loop(500e6))],
                  [("high", loop(500e6)), ("low", loop(300e6))]):
        chosen, cases = pn.estimate(ring, bias, order, 600e6, 27.0, 500e-12)
        assert chosen["name"] == "high"
        assert chosen["jitter"]["total"] == max(c["jitter"]["total"] for c in cases)


def test_bias_takes_the_larger_gate_spectrum_in_either_order():
    f = np.array([1e3, 1e6, 1e9])
    # power gains from vc of 0.01 and 0.04; the referred spectra cross
    vbn = (f, np.array([4e-14, 1e-16, 1e-18]), np.array([4e-12, 1e-14, 1e-16]))
    vbp = (f, np.array([8e-14, 2e-17, 8e-18]), np.array([2e-12, 5e-16, 2e-16]))
    expected = np.array([4e-12, 1e-14, 2e-16])
    for order in ([vbn, vbp], [vbp, vbn]):
        frequency, psd = jitter.bias_referred(order)
        assert np.allclose(psd, expected, rtol=1e-12)
    with pytest.raises(SimulationError):
        jitter.bias_referred([])
