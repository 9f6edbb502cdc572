# ----------------------------------------------------------------------------
# test_model_compare.py: model against a settling run
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from sscg import model_step
from sscg.spice import SimulationError
from test_startup import blocks

VDD = 1.2


def clock(t, edges, high=5e-9, edge=50e-12):
    """Pulses of height VDD rising at each of edges, high for high."""
    knots_t, knots_v = [0.0], [0.0]
    for rise in edges:
        knots_t += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        knots_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, knots_t, knots_v)


def write_settling(folder, lags, columns=("time", "v(ref)", "v(fdiv)")):
    ref = 10e-9 + 40e-9 * np.arange(len(lags))
    t = np.arange(0.0, ref[-1] + 20e-9, 20e-12)
    waves = {"time": t, "v(ref)": clock(t, ref), "v(fdiv)": clock(t, ref + np.array(lags)),
             "v(vc)": np.full(t.size, 0.6)}
    path = folder / "loop_settle"
    path.mkdir(parents=True)
    data = np.column_stack([waves[name] for name in columns])
    np.savetxt(path / "settle.dat", data, header=" ".join(columns), comments="")


def test_settling_errors_read_the_lag(tmp_path):
    lags = 2e-9 * np.exp(-np.arange(30) / 8.0)
    write_settling(tmp_path, lags)
    errors, times = model_step.settling_errors(tmp_path, VDD)
    assert errors == pytest.approx(lags, abs=1e-12)
    assert times[0] == pytest.approx(10e-9, abs=1e-11)


def test_leading_divider_reads_negative(tmp_path):
    write_settling(tmp_path, [-1e-9] * 25)
    errors, _ = model_step.settling_errors(tmp_path, VDD)
    assert np.all(errors == pytest.approx(-1e-9, abs=1e-12))


def test_missing_run_or_column_fails(tmp_path):
    with pytest.raises(SimulationError, match="no settling run"):
        model_step.settling_errors(tmp_path, VDD)
    write_settling(tmp_path, [1e-9] * 25, columns=("time", "v(ref)", "v(vc)"))
    with pytest.raises(SimulationError, match="v\\(fdiv\\)"):
        model_step.settling_errors(tmp_path, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_error_is_the_largest_difference(order):
    run = np.array([2e-9, 1.5e-9, 1e-9, 0.5e-9])
    model = run + np.array([0, 0.1e-9, -0.3e-9, 0.05e-9])[::order]
    assert model_step.model_error_pct(model, run) == pytest.approx(15.0)


def test_error_needs_matching_runs():
    with pytest.raises(ValueError, match="cycles"):
        model_step.model_error_pct([1e-9, 0.5e-9], [1e-9, 0.5e-9, 0.2e-9])
    with pytest.raises(ValueError, match="no phase step"):
        model_step.model_error_pct([0.0, 0.0], [0.0, 0.0])


def test_step_response_of_the_model_against_itself_and_a_weaker_loop():
    made = blocks()
    vco = {"band_600": 2}
    own = model_step.step_response(made, vco, 2e-9, 300)
    assert own[0] == pytest.approx(2e-9)
    assert abs(own[-1]) < 0.2e-9
    assert model_step.model_error_pct(own, own) == 0.0
    weak = made.__class__(**{**made.__dict__, "ip1_up": made.ip1_up / 2, "ip1_dn": made.ip1_dn / 2,
                             "ip2_up": made.ip2_up / 2, "ip2_dn": made.ip2_dn / 2})
    slower = model_step.step_response(weak, vco, 2e-9, 300)
    assert model_step.model_error_pct(slower, own) > 20
