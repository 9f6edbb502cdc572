# ----------------------------------------------------------------------------
# test_loop.py: loop bench helpers
# ----------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model.dual_path import Loop
from model.modulator import Modulator, mean_ratios
from sscg import loop
from sscg.measure import divider_steps
from sscg.spice import SimulationError

CASES = Path(__file__).parent / "cases"
PUMPS = dict(ip1_up=2.5e-6, ip1_dn=2.5e-6, ip2_up=1.875e-6, ip2_dn=1.875e-6, r1=18e3,
             c1=120e-12, c2=12e-12, pfd_reset=0.5e-9)
OSCILLATOR = dict(kvco=420e6, vc0=0.6)


# ----------------------------------------------------------------------------
# logic's clock and replay
# ----------------------------------------------------------------------------
def test_control_rows_clock_reset_and_enable():
    rows = loop.control_lines(100e-9, 55e-9).splitlines()
    times = [float(row.split()[0]) for row in rows[1:]]
    states = [row.split()[1:] for row in rows[1:]]
    assert times == pytest.approx([0, 5e-9, 20e-9, 40e-9, 55e-9, 60e-9, 80e-9])
    assert states[0] == ["0s", "0s", "0s"]
    assert states[1] == ["0s", "1s", "0s"]          # reset released before the first clock
    assert states[2] == ["1s", "1s", "0s"]          # rises 10 ns after the reference edge
    assert states[3] == ["0s", "1s", "0s"]
    assert states[4] == ["0s", "1s", "1s"]          # spreading enabled
    assert states[5] == ["1s", "1s", "1s"]


def test_control_rows_reset_after_first_clock_fails():
    with pytest.raises(SimulationError):
        loop.control_lines(100e-9, 50e-9, reset_release=25e-9)


def test_skip_steps_by_each_ratio_less_n_between_edges():
    edges = np.array([20e-9, 60e-9, 100e-9, 140e-9])
    points = np.array(loop.skip_pwl(edges, [24, 23, 26, 24]).split(), dtype=float).reshape(-1, 2)
    # ramps start 20 ns and end 30 ns after each reference edge
    assert points.ravel().tolist() == pytest.approx([0, 0, 70e-9, 0, 80e-9, -1, 110e-9, -1,
                                                     120e-9, 1])
    # unequal ratios in the other order give the other sign
    points = np.array(loop.skip_pwl(edges, [24, 26, 23, 24]).split(), dtype=float).reshape(-1, 2)
    assert points[2, 1] == 2 and points[-1, 1] == 1


def test_skip_needs_one_ratio_an_edge():
    with pytest.raises(ValueError):
        loop.skip_pwl([20e-9, 60e-9], [24])
    with pytest.raises(ValueError):
        loop.skip_pwl([20e-9, 60e-9], [24, float("nan")])


def test_step_pwl_changes_only_where_the_level_does():
    text = loop.step_pwl(np.array([20e-9, 60e-9, 100e-9]), [0, 1, 1], 1.2)
    points = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert points.ravel().tolist() == pytest.approx([0, 0, 60e-9, 0, 60.05e-9, 1.2])


# ----------------------------------------------------------------------------
# fitted divider
# ----------------------------------------------------------------------------
def test_divider_shape_crosses_half_supply_on_whole_cycles():
    shape = loop.divider_shape(3.4e-9)
    assert 2 * shape["half_duty"] == pytest.approx(3.4e-9 * loop.F_REF)

    def output(x):
        return 0.5 * (1 + np.tanh(shape["sharpness"] * (np.cos(2 * np.pi * (x - shape["half_duty"]))
                                                         - shape["cos_duty"])))
    assert output(0.0) == pytest.approx(0.5)
    assert output(2 * shape["half_duty"]) == pytest.approx(0.5)
    assert output(shape["half_duty"]) > 0.999 and output(0.5) < 1e-3
    # slope at the rising edge that of a linear edge of EDGE
    dx = 1e-7
    slope = (output(dx) - output(-dx)) / (2 * dx) * loop.F_REF
    assert slope == pytest.approx(1 / loop.EDGE, rel=1e-3)


def test_divider_shape_rejects_pulses_out_of_range():
    for pulse in (0.0, 30e-9, -1e-9, 1e-12):
        with pytest.raises(SimulationError):
            loop.divider_shape(pulse)


def _fitted_deck(replay=None):
    ctx = SimpleNamespace(vdd=1.2, includes=lambda: "* includes\n")
    oscillator = dict(f0=600e6, f1=400e6, f2=3e7, vc0=0.6)
    cp3 = dict(reference_state={"xref.s": 0.7})
    return loop.fitted_deck(ctx, dict(oscillator=oscillator, code=27, cp3=cp3, phase_step=2e-9,
                                      replay=replay), 20e-6)


def _expression(deck, name):
    """The value expression of B-source NAME in DECK, continuation lines joined."""
    lines = deck.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f"{name} "))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    return text.split("v =", 1)[1]


def _evaluate(expression, time, ph, skip):
    code = expression.replace("^", "**").replace("v(ph)", "ph").replace("v(skip)", "skip")
    return eval(code, {"sin": np.sin, "cos": np.cos, "tanh": np.tanh},
                {"time": time, "ph": ph, "skip": skip})


def test_fitted_deck_fills_every_field_and_sets_no_step_breakpoints():
    deck = _fitted_deck()
    assert "@" not in deck
    assert "vsteps" not in deck and "rusage all" in deck


def test_divided_edges_and_governor_peaks_line_up():
    deck = _fitted_deck()
    divider, governor = _expression(deck, "bdiv"), _expression(deck, "bgov")
    edge = loop.REF_DELAY + 5 / loop.F_REF
    # rising edge on the reference edge, falling edge half a cycle later
    assert _evaluate(divider, edge, 0.0, 0.0) == pytest.approx(0.6, abs=1e-6)
    assert _evaluate(divider, edge + 0.2e-9, 0.0, 0.0) > 1.19
    assert _evaluate(divider, edge + 0.5 / loop.F_REF, 0.0, 0.0) == pytest.approx(0.6, abs=1e-6)
    # 1 V of ph is 1 ns of lead; one cycle of skip delays by an oscillator period
    assert _evaluate(divider, edge - 1e-9, 1.0, 0.0) == pytest.approx(0.6, abs=1e-6)
    late = edge + 1 / (loop.N_LOOP * loop.F_REF)
    assert _evaluate(divider, late, 0.0, 1.0) == pytest.approx(0.6, abs=1e-6)
    assert _evaluate(divider, late, 0.0, -1.0) > 1.19
    # governor: 1 at both edges, a half GOV_WIDTH away, small between the edges
    for at in (edge, edge + 0.5 / loop.F_REF, late):
        skip = 1.0 if at == late else 0.0
        assert _evaluate(governor, at, 0.0, skip) == pytest.approx(1.0, abs=1e-6)
        assert _evaluate(governor, at + loop.GOV_WIDTH, 0.0, skip) == pytest.approx(0.5, rel=1e-3)
        assert _evaluate(governor, at - loop.GOV_WIDTH, 0.0, skip) == pytest.approx(0.5, rel=1e-3)
    assert _evaluate(governor, edge + 0.25 / loop.F_REF, 0.0, 0.0) < 1e-4


# ----------------------------------------------------------------------------
# start of the transistor runs
# ----------------------------------------------------------------------------
def test_analog_top_ports_and_instances():
    ports, instances = loop.analog_top(CASES / "loop_top.spice")
    assert ports[:3] == ["ref", "fdiv", "en"]
    names = [name for name, _, _ in instances]
    assert names == ["xbias", "xpfd", "xcp", "xcp3", "xvco", "xmmd"]
    assert instances[3] == ("xcp3", ["cp3_code1", "cp3_code0", "vc", "iref", "vdd", "vss"], "cp3")


def test_parts_blocks_hold_ports_and_keep_the_divider_free(monkeypatch):
    levels = loop.held_levels(0b000010, 0b00001)
    monkeypatch.setattr(loop, "held_levels", lambda code, band: {
        **levels, "cp3_code1": "vdd", "cp3_code0": "low", "band1": "low", "band0": "vdd"})
    lines = [text for _, text in loop.parts_blocks(2, 1, CASES / "loop_top.spice")]
    assert lines[1] == "xpfd low fdiv up dn vdd 0 pfd"
    assert lines[3] == "xcp3 vdd low vc iref vdd 0 cp3"
    assert lines[4] == "xvco vc low vdd vdd ckp vdd 0 vco"
    # the divider drives fdiv itself
    assert lines[5] == "xmmd ckp fdiv vdd 0 mmd"


def test_held_levels_ratio_and_codes():
    levels = loop.held_levels(0b101101, 0b01010)
    assert [levels[f"p{k}"] for k in range(4, -1, -1)] == ["vdd", "vdd", "low", "low", "low"]
    assert [levels[f"cp3_code{k}"] for k in range(5, -1, -1)] == ["vdd", "low", "vdd", "vdd", "low", "vdd"]
    assert [levels[f"band{k}"] for k in range(4, -1, -1)] == ["low", "vdd", "low", "vdd", "low"]
    assert levels["ref"] == "low" and levels["en"] == "vdd" and levels["fdiv"] == "fdiv"


def test_parts_blocks_fail_on_a_port_without_a_level(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text((CASES / "loop_top.spice").read_text().replace("band0 vdd vss", "band0 newport vdd vss")
                   .replace("xvco    vc band1 band0 en", "xvco    vc band1 band0 newport"))
    with pytest.raises(SimulationError):
        loop.parts_blocks(0, 0, top)


def test_analog_top_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SimulationError):
        loop.analog_top(tmp_path / "absent.spice")
    garbled = tmp_path / "top.spice"
    garbled.write_text(".subckt sscg_analog a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(SimulationError):
        loop.analog_top(garbled)
    garbled.write_text(".subckt sscg_analog a b\nx1 a b cell\n")
    with pytest.raises(SimulationError):
        loop.analog_top(garbled)


def test_initial_lines_preset_ring_and_parts():
    start = {"vdd": 1.2, "low": 0.0, "vc": 0.6, "vx": 0.6, "xbias.nt": 0.58, "ibias_cp": 0.55,
             "xvco.q0": 0.5, "xvco.q1": 0.5, "xlf.xc2.1": 0.6, "xlf.mid": 0.0, "fdiv": 1.2}
    lines = loop.initial_lines(start, 0.61, 1.2).splitlines()
    values = {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines}
    assert values["xtop.vc"] == values["xtop.vx"] == 0.61
    # the MIM plate at the preset moves with it, the rest of the filter stays
    assert values["xtop.xlf.xc2.1"] == 0.61 and values["xtop.xlf.mid"] == 0.0
    assert "xtop.fdiv" not in values
    assert values["xtop.xbias.nt"] == 0.58 and values["xtop.ibias_cp"] == 0.55
    assert (values["xtop.xvco.q0"], values["xtop.xvco.q1"]) == (0.0, 1.2)
    assert (values["xtop.xvco.q2"], values["xtop.xvco.q3"]) == (1.2, 0.0)
    assert not any(name in values for name in ("xtop.vdd", "xtop.low"))


# ----------------------------------------------------------------------------
# model against the settling run
# ----------------------------------------------------------------------------
def linear_errors(step=2e-9, cycles=60):
    model = Loop(**{k: v for k, v in PUMPS.items() if k != "pfd_reset"}, kvco=OSCILLATOR["kvco"],
                 ratio=loop.N_LOOP)
    errors, _ = model.transient(step, cycles, reset=PUMPS["pfd_reset"], vc_start=OSCILLATOR["vc0"])
    return errors, 10e-9 + np.arange(cycles + 1) / loop.F_REF


def test_model_error_zero_for_the_model_itself():
    # the model starts from the first measured error, which the pumps have
    # already moved by a fraction of a picosecond
    errors, times = linear_errors()
    found = loop.model_error(dict(errors=errors, ref_times=times), PUMPS, OSCILLATOR)
    assert found["error"] == pytest.approx(0, abs=5e-4)


def test_model_error_is_the_largest_difference_over_the_step():
    errors, times = linear_errors()
    shifted = errors.copy()
    shifted[30] += 100e-12
    shifted[40] -= 50e-12
    found = loop.model_error(dict(errors=shifted, ref_times=times), PUMPS, OSCILLATOR)
    assert found["error"] == pytest.approx(100e-12 / loop.PHASE_STEP, abs=5e-4)
    assert found["worst_at"] == pytest.approx(times[30])
    # a missing cycle keeps the pairing by reference edge
    keep = np.arange(times.size) != 20
    found = loop.model_error(dict(errors=shifted[keep], ref_times=times[keep]), PUMPS, OSCILLATOR)
    assert found["error"] == pytest.approx(100e-12 / loop.PHASE_STEP, abs=5e-4)


def test_open_frequency_offset_sign_and_size():
    # fdiv lags 10 ps more each 40 ns cycle: the oscillator is slow by
    # N x fref x 10 ps / 40 ns = 150 kHz at N = 24
    times = np.arange(12) / 25e6
    errors = 1e-9 + 10e-12 * np.arange(12)
    offset = loop.open_frequency_offset(times, errors)
    assert offset == pytest.approx(-600e6 * 2.5e-4 / (1 + 2.5e-4), rel=1e-6)
    # leading more each cycle: fast, by the same amount
    assert loop.open_frequency_offset(times, 2e-9 - errors) == pytest.approx(600e6 * 2.5e-4 / (1 - 2.5e-4), rel=1e-6)


def test_open_frequency_offset_refuses_bad_input():
    with pytest.raises(ValueError):
        loop.open_frequency_offset([0.0, 4e-8], [0.0, 1e-12])
    with pytest.raises(ValueError):
        loop.open_frequency_offset([0.0, 4e-8, 8e-8], [0.0, float("nan"), 1e-12])


def test_parts_blocks_cut_nets_between_blocks(monkeypatch):
    levels = loop.held_levels(0b000010, 0b00001)
    monkeypatch.setattr(loop, "held_levels", lambda code, band: {
        **levels, "cp3_code1": "vdd", "cp3_code0": "low", "band1": "low", "band0": "vdd"})
    cut = {"ibias": 0.7, "up": 0.0, "ckp": 0.0, "fdiv": 0.0}
    blocks = dict(loop.parts_blocks(2, 1, CASES / "loop_top.spice", cut=cut))
    # the bias line is held on both sides, the detector keeps its own output
    assert blocks["xbias"].splitlines() == ["xbias vdd ibias_held_xbias iref vdd 0 bias",
                                            "vibias_held_xbias ibias_held_xbias 0 0.7"]
    assert blocks["xpfd"].splitlines() == ["xpfd low fdiv_held_xpfd up dn vdd 0 pfd",
                                           "vfdiv_held_xpfd fdiv_held_xpfd 0 0"]
    assert blocks["xcp"].splitlines()[0] == "xcp up_held_xcp dn low vc ibias_held_xcp vdd 0 cp12"
    assert blocks["xvco"] == "xvco vc low vdd vdd ckp vdd 0 vco"
    # the divider drives fdiv itself and reads its own copy of ckp
    assert blocks["xmmd"].splitlines() == ["xmmd ckp_held_xmmd fdiv vdd 0 mmd",
                                           "vckp_held_xmmd ckp_held_xmmd 0 0"]


def test_spread_turns_from_the_replay():
    edges = loop.REF_DELAY + loop.LOGIC_CLOCK_DELAY + np.arange(420) / loop.F_REF
    enable = [0] * 5 + [1] * 415
    up = [0] * 405 + [1] * 15
    top, bottom = loop.spread_turns(dict(edges=edges, enable=enable, up=up))
    assert top == pytest.approx(edges[5] - loop.LOGIC_CLOCK_DELAY)
    assert bottom == pytest.approx(edges[405] - loop.LOGIC_CLOCK_DELAY)


def test_spread_turns_fail_without_spreading_or_a_steady_turn():
    edges = 40e-9 * np.arange(4)
    with pytest.raises(SimulationError, match="never enabled"):
        loop.spread_turns(dict(edges=edges, enable=[0, 0, 0, 0], up=[0, 0, 0, 0]))
    with pytest.raises(SimulationError, match="no bottom turn"):
        loop.spread_turns(dict(edges=edges, enable=[0, 1, 1, 1], up=[1, 1, 1, 1]))
    edges = 40e-9 * np.arange(420)
    with pytest.raises(SimulationError, match="399 reference cycles"):
        loop.spread_turns(dict(edges=edges, enable=[0] * 5 + [1] * 415, up=[0] * 404 + [1] * 16))


# ----------------------------------------------------------------------------
# G_m from the descent's phase error
# ----------------------------------------------------------------------------
IDLE = 27                    # logic clocks before spreading starts, as in loop_logic
SPREAD_CYCLES = 470          # past the bottom turn


def spread_replay():
    """The modulation logic's outputs at each clock edge, from its model."""
    modulator = Modulator(loop.N_LOOP, round(loop.DEPTH * 1e4))
    ratio, up, enable = [loop.N_LOOP] * IDLE, [0] * IDLE, [0] * IDLE
    for _ in range(SPREAD_CYCLES - IDLE):
        ratio.append(modulator.clock())
        up.append(int(modulator.cp3_up))
        enable.append(int(modulator.cp3_en))
    edges = loop.REF_DELAY + loop.LOGIC_CLOCK_DELAY + np.arange(SPREAD_CYCLES) / loop.F_REF
    return dict(edges=edges, ratio=np.array(ratio), up=np.array(up), enable=np.array(enable))


def linear_loop():
    return Loop(ip1_up=PUMPS["ip1_up"], ip1_dn=PUMPS["ip1_dn"], ip2_up=PUMPS["ip2_up"],
                ip2_dn=PUMPS["ip2_dn"], r1=PUMPS["r1"], c1=PUMPS["c1"], c2=PUMPS["c2"],
                kvco=OSCILLATOR["kvco"], ratio=loop.N_LOOP)


def spread_record(replay, gain):
    """Phase errors of the linear loop with both paths, CP3 at GAIN of the
    two-point match, at reference edges 60 ps late (the buffer)."""
    matched = (loop.DEPTH * loop.F_OUT * 2 * loop.F_MOD * (PUMPS["c1"] + PUMPS["c2"])
               / OSCILLATOR["kvco"])
    direction = np.where(replay["up"] == 1, 1.0, -1.0) * (replay["enable"] == 1)
    errors = linear_loop().modulated(replay["ratio"], gain * matched * direction,
                                     reset=PUMPS["pfd_reset"], vc_start=OSCILLATOR["vc0"])
    times = loop.REF_DELAY + np.arange(errors.size) / loop.F_REF + 60e-12
    return errors, times


def read_gain(replay, errors, times):
    return loop.spread_gain(errors, times, replay, linear_loop(), OSCILLATOR["vc0"],
                            PUMPS["pfd_reset"])


@pytest.fixture(scope="module")
def replay():
    return spread_replay()


def test_spread_gain_reads_a_matched_cp3_as_one(replay):
    found = read_gain(replay, *spread_record(replay, 1.0))
    assert found["gain"] == pytest.approx(1.0, abs=0.05)
    # the linear loop's own error with CP3 dead: the divided edges lead
    assert -4.5e-9 < found["dead_error"] < -2.5e-9
    assert abs(found["error"]) < 0.05 * abs(found["dead_error"])


@pytest.mark.parametrize("gain", [0.7, 1.3])
def test_spread_gain_reads_the_ends_of_the_row(replay, gain):
    found = read_gain(replay, *spread_record(replay, gain))
    assert found["gain"] == pytest.approx(gain, abs=0.05)
    assert np.sign(found["error"]) == np.sign(found["dead_error"] * (1 - gain))


def test_spread_gain_reads_dead_and_inverted_cp3_far_outside_the_row(replay):
    dead = read_gain(replay, *spread_record(replay, 0.0))
    inverted = read_gain(replay, *spread_record(replay, -1.0))
    assert dead["gain"] == pytest.approx(0.0, abs=0.05)
    assert inverted["gain"] == pytest.approx(-1.0, abs=0.05)


def test_spread_gain_reads_twice_the_error_apart(replay):
    errors, times = spread_record(replay, 0.7)
    steps = divider_steps(replay["ratio"], mean_ratios(replay["ratio"], loop.N_LOOP, 50), loop.F_OUT)
    # the phase departure doubled, the divider's own steps kept
    doubled = steps + 2 * (errors - steps)
    found = read_gain(replay, doubled, times)
    assert found["gain"] == pytest.approx(0.4, abs=0.05)
    assert not 0.7 <= found["gain"] <= 1.3


def test_spread_gain_refuses_missing_or_garbled_input(replay):
    errors, times = spread_record(replay, 1.0)
    bad = errors.copy()
    bad[200] = np.nan
    for args in [(bad, times), (None, times), (errors, None), (errors[:-1], times)]:
        with pytest.raises(ValueError):
            read_gain(replay, *args)
    # a record that ends before the bottom turn, or misses an edge
    with pytest.raises(ValueError, match="no phase error"):
        read_gain(replay, errors[:300], times[:300])
    with pytest.raises(ValueError, match="no phase error"):
        read_gain(replay, np.delete(errors, 250), np.delete(times, 250))
    # a replay the modulator does not give
    altered = dict(replay, ratio=replay["ratio"].copy())
    altered["ratio"][300] += 1
    with pytest.raises(ValueError, match="modulator"):
        read_gain(altered, errors, times)
